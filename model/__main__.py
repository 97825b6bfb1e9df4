# -----------------------------------------------------------------------------
# __main__.py    python3 -m model: the model without a simulation
# -----------------------------------------------------------------------------
import argparse
import sys

from . import cumreg_model as C
from .params import ModelError, describe, load

LOOP_CURRENTS = (0.25e-3, 0.5e-3, 1.5e-3)


def show(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model",
        description="cumreg's model from a parameter file (params.json of a model bench run), with changes",
        epilog="changes are NAME=VALUE in SI units:\n" + describe(),
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("params", help="parameter file")
    parser.add_argument("changes", nargs="*", metavar="NAME=VALUE")
    parser.add_argument("--phases", action="store_true", help="ripple and VOUT with 1 to cells_total phases")
    parser.add_argument("--loop", action="store_true", help="crossover and phase margin of both loops")
    args = parser.parse_args(argv)

    try:
        p = load(args.params)
        changes = {}
        for item in args.changes:
            name, sep, value = item.partition("=")
            if not sep or not name:
                raise ModelError(f"{item!r} is not NAME=VALUE")
            changes[name.strip()] = value
        p = p.replace(**changes)

        figures = C.summary(p)
        for name in ("rout_ohm", "rssl_ohm", "rfsl_ohm", "rout_quadrature_ohm", "voc_v", "vout_v", "iconv_ma",
                     "isrc_ma", "isnk_ma", "ripple_mv", "eff_pct"):
            show(name, figures[name])
        print(f"regime: {figures['regime']}")
        for name, value in figures["loss_uw"].items():
            show(f"loss_{name}_uw", value)

        if args.phases:
            for n in range(1, p.cells_total + 1):
                each = C.summary(p.replace(cells=n))
                show(f"ripple_{n}ph_mv", each["ripple_mv"])
                show(f"vout_{n}ph_v", each["vout_v"])
                show(f"isrc_{n}ph_ma", each["isrc_ma"])
        if args.loop:
            for side in ("src", "snk"):
                for running in (False, True):
                    for i in LOOP_CURRENTS:
                        fc, pm = C.loop_margins(p, i, side, running)
                        tag = f"{side}{'_run' if running else ''}_{i * 1e3:g}ma".replace(".", "p")
                        show(f"fc_{tag}_mhz", fc / 1e6)
                        show(f"pm_{tag}_deg", pm)
    except ModelError as e:
        print(f"model: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
