# -----------------------------------------------------------------------------
# params.py    Model parameters, their checks and their file
# -----------------------------------------------------------------------------
"""The model's parameters. measure/model_bench.py takes every one from block runs at a corner and writes
them to params.json in its run folder; `python3 -m model` reads such a file and takes changes on
the command line. A missing, unknown or garbled parameter raises ModelError."""
import dataclasses
import json
import math


class ModelError(Exception):
    """The model cannot be evaluated: a parameter is missing or garbled, or no solution exists."""


# name, unit, least value (exclusive unless None), description
SCALARS = [
    ("vin",          "V",   0.0,  "input at the source, before the supply wiring"),
    ("load",         "A",   None, "load current drawn from VOUT"),
    ("r_in",         "ohm", None, "supply wiring between the source and VIN"),
    ("cells",        "",    0,    "active cells (phases), enabled in the order 0, 1, 2, 3"),
    ("cells_total",  "",    0,    "cells on VOUT; those not active are parked"),
    ("c_fly",        "F",   0.0,  "flying capacitor of one cell"),
    ("top_fraction", "",    None, "top-plate parasitic to ground, a fraction of c_fly"),
    ("bot_fraction", "",    None, "bottom-plate parasitic to ground, a fraction of c_fly"),
    ("f_sw",         "Hz",  0.0,  "switching frequency of each cell"),
    ("t_dead",       "s",   None, "dead time between the phases"),
    ("t_skew",       "s",   None, "lead of P1B, P2B on P1, P2"),
    ("r_s1",         "ohm", 0.0,  "S1, VIN to the top plate, phase 1"),
    ("r_s2",         "ohm", 0.0,  "S2, bottom plate to VOUT, phase 1"),
    ("r_s3",         "ohm", 0.0,  "S3, top plate to VOUT, phase 2"),
    ("r_s4",         "ohm", 0.0,  "S4, bottom plate to ground, phase 2"),
    ("r_s3_lead",    "ohm", 0.0,  "S3's PMOS alone from a top plate at VIN, as phase 2 opens"),
    ("c_gate",       "F",   None, "drivers' charge per cell and period over VIN"),
    ("i_ctrl",       "A",   None, "clock gate and counter"),
    ("c_node",       "F",   0.0,  "VOUT to ground with the converter parked"),
    ("i_leak",       "A",   None, "decap leakage at VOUT"),
    ("i_q",          "A",   None, "LDO core and bias from VIN"),
    ("vref",         "V",   0.0,  "reference"),
    ("ea_rest",      "V",   None, "EA with FB at VREF"),
    ("a0",           "",    0.0,  "OTA gain, dEA/d(VREF - FB)"),
    ("vm_p",         "V",   None, "EA at which the source carries 10 uA"),
    ("vm_n",         "V",   None, "EA at which the sink carries 10 uA"),
    ("gm1",          "S",   0.0,  "OTA transconductance"),
    ("r_z",          "ohm", 0.0,  "compensation resistor"),
    ("c_c",          "F",   0.0,  "compensation capacitor"),
    ("c_ea",         "F",   None, "EA's own capacitance"),
]
# Measured tables: (EA, current, G_eff = dI/dEA) of each pass device, and its inverter's output
# pole against the device's current.
# The gates' coupling: one row each for P1, P1B, P2, P2B, numbered 0 to 3, with its capacitance to
# the top plate, the bottom plate and VOUT.
TABLES = {"src_curve": 3, "snk_curve": 3, "src_pole": 2, "snk_pole": 2, "couple": 4}
INTEGERS = {"cells", "cells_total"}
ALIASES = {"r_sw": ("r_s1", "r_s2", "r_s3", "r_s4")}


@dataclasses.dataclass(frozen=True)
class Params:
    vin: float
    load: float
    r_in: float
    cells: int
    cells_total: int
    c_fly: float
    top_fraction: float
    bot_fraction: float
    f_sw: float
    t_dead: float
    t_skew: float
    r_s1: float
    r_s2: float
    r_s3: float
    r_s4: float
    r_s3_lead: float
    c_gate: float
    i_ctrl: float
    c_node: float
    i_leak: float
    i_q: float
    vref: float
    ea_rest: float
    a0: float
    vm_p: float
    vm_n: float
    gm1: float
    r_z: float
    c_c: float
    c_ea: float
    src_curve: tuple
    snk_curve: tuple
    src_pole: tuple
    snk_pole: tuple
    couple: tuple

    def replace(self, **changes):
        return from_dict({**as_dict(self), **changes})


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        try:
            value = float(str(value).strip())
        except ValueError:
            raise ModelError(f"parameter {name}: {value!r} is not a number") from None
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {name}: {value} is not finite")
    return value


def table(name, rows, width):
    if not isinstance(rows, (list, tuple)) or len(rows) < 2:
        raise ModelError(f"parameter {name}: a table of at least two rows is needed")
    out = []
    for row in rows:
        if not isinstance(row, (list, tuple)) or len(row) != width:
            raise ModelError(f"parameter {name}: every row holds {width} numbers, got {row!r}")
        out.append(tuple(number(name, x) for x in row))
    first = [r[0] for r in out]
    if any(b <= a for a, b in zip(first, first[1:])):
        raise ModelError(f"parameter {name}: the first column must increase")
    return tuple(out)


def from_dict(values):
    """Check every parameter and build a Params; raises ModelError on any fault."""
    values = dict(values)
    for alias, names in ALIASES.items():
        if alias in values:
            for name in names:
                values[name] = values[alias]
            del values[alias]
    known = {name for name, *_ in SCALARS} | set(TABLES)
    unknown = sorted(set(values) - known)
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)}")
    missing = [name for name in [n for n, *_ in SCALARS] + list(TABLES) if name not in values]
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    out = {}
    for name, _unit, least, _ in SCALARS:
        value = number(name, values[name])
        if least is not None and not value > least:
            raise ModelError(f"parameter {name}: {value:g} must be above {least:g}")
        if name in INTEGERS:
            if value != int(value):
                raise ModelError(f"parameter {name}: {value:g} is not a whole number")
            value = int(value)
        out[name] = value
    for name, width in TABLES.items():
        out[name] = table(name, values[name], width)
    if [row[0] for row in out["couple"]] != [0.0, 1.0, 2.0, 3.0]:
        raise ModelError("parameter couple: one row for each of P1, P1B, P2, P2B (0 to 3)")
    if out["cells"] > out["cells_total"]:
        raise ModelError(f"{out['cells']} active cells of {out['cells_total']}")
    return Params(**out)


def as_dict(p):
    return {field.name: getattr(p, field.name) for field in dataclasses.fields(p)}


def load(path):
    try:
        with open(path) as f:
            values = json.load(f)
    except OSError as e:
        raise ModelError(f"cannot read parameters {path}: {e}") from None
    except json.JSONDecodeError as e:
        raise ModelError(f"{path}: not a parameter file ({e})") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path}: not a parameter file")
    return from_dict(values)


def save(p, path):
    with open(path, "w") as f:
        json.dump(as_dict(p), f, indent=1)
        f.write("\n")


def describe():
    """The parameters, their units and meanings, for the command's help."""
    lines = [f"  {name:<13} {unit:<4} {text}" for name, unit, _, text in SCALARS]
    lines.append("  r_sw          ohm  all four switches at once")
    lines.append("  src_curve, snk_curve, src_pole, snk_pole, couple: measured tables, from the parameter file")
    return "\n".join(lines)
