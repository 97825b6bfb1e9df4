# -----------------------------------------------------------------------------
# __init__.py    cumreg model package
# -----------------------------------------------------------------------------
from .params import ModelError, Params, from_dict, load, save  # noqa: F401
from .cumreg_model import *  # noqa: F401,F403
