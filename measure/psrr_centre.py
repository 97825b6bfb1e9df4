#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# psrr_centre.py    Rejection where the converter alone centres VOUT
# -----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

from measure import post
from measure import waveform as M

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["cells/cr_conv.sp", "cells/cr_top.sp"]
PSRR_DECK = "benches/psrr.sp"
T_ON = 6e-6                      # the psrr deck's tone start; post.psrr checks it
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
ELEMENTS = set("XRCDM")          # what a transistor netlist may hold
FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|^error", re.I | re.M)


# ---- Netlist check -------------------------------------------------------------

def subckts(path):
    """{name: [element lines]} of every subcircuit in a SPICE file, continuations joined."""
    with open(path) as f:
        lines = []
        for raw in f:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    cells, body = {}, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            body = cells.setdefault(line.split()[1].lower(), [])
        elif word == ".ends":
            body = None
        elif body is not None:
            body.append(line)
    return cells


def instance_of(line):
    """The subcircuit or device an X line places: its last word that is not a parameter."""
    return [w for w in line.split() if "=" not in w][-1].lower()


def check_netlist(netlist):
    """Every cell below cr_top must come from the netlist, as kit devices only."""
    levels = {}
    for path in LEVELS:
        levels.update(subckts(os.path.join(ROOT, path)))
    cells = subckts(netlist)
    seen, todo, devices = set(), ["cr_top"], 0
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        if name in levels:
            body = levels[name]
        elif name in cells:
            body = cells[name]
        else:
            raise M.MeasureError(f"{netlist} does not hold {name}, which cr_top needs")
        for line in body:
            kind = line[0].upper()
            if name not in levels and kind not in ELEMENTS:
                raise M.MeasureError(f"{name} in {netlist} is not transistors: {line[:60]}")
            if kind == "X":
                inst = instance_of(line)
                if inst in DEVICES:
                    devices += 1
                else:
                    todo.append(inst)
            devices += kind == "M"
    if devices == 0:
        raise M.MeasureError(f"{netlist} holds no kit devices")
    return sorted(seen - set(levels))


# ---- Runs ----------------------------------------------------------------------

def ngspice(folder, name, text):
    """Run one deck in the run folder; its log is name.log. A run that stops, or logs an error,
    is a failed simulation."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, name + ".log")) as log:
        bad = FAILED.search(log.read())
    if rc != 0 or bad:
        raise M.MeasureError(f"{name}: ngspice failed ({bad.group(0) if bad else f'exit {rc}'}), see {name}.log")


def thevenin_deck(header, netlist, vdd):
    # The converter alone on 2 nF settles in a tenth of the time it takes on the 9 nF of cr_top's
    # decap; its Thevenin source is the same. VOUT starts near the 0.5 mA level (50 ohm assumed).
    start = vdd / 2 - 0.5e-3 * 50
    return f"""* psrr_centre thevenin: cr_conv alone, two load plateaus
.include {header}
.include {netlist}
.include cells/cr_conv.sp
.ic v(xconv.xs0.top)={start:.4f} v(xconv.xs0.bot)=0 v(xconv.xs1.top)={start:.4f} v(xconv.xs1.bot)=0
.ic v(xconv.xs2.top)={start:.4f} v(xconv.xs2.bot)=0 v(xconv.xs3.top)={start:.4f} v(xconv.xs3.bot)=0
.ic v(vout)={start:.4f}

vsup   vin_src  0        {{vdd}}
rvin   vin_src  vin      1
vclk   clk_src  0        pulse(0 {{vdd}} 0 100p 100p 9.9n 20n)
rclk   clk_src  clk      50
vconv  conv_src 0        pwl(0 0 5n 0 5.1n {{vdd}})
rconv  conv_src conv_en  50
ven    en_src   0        {{vdd}}
ren    en_src   en       50
xconv  vin 0 vout clk conv_en en en en en cr_conv
cout   vout     0        2n
vml    vout     vl       0
iload  vl       0        pwl(0 0.5m  1.6u 0.5m  1.601u 1.5m)

.save v(vout) i(vml)
.control
tran 0.2n 3.2u 0 1n
wrdata thevenin.txt v(vout) i(vml)
.endc
.end
"""


def psrr_deck(header, netlist, vin):
    return f"""* psrr_centre psrr: the psrr bench at VIN = {vin:.5f} V
.include {header}
.include {netlist}
.param vdd={vin:.5f}
.include {PSRR_DECK}
.end
"""


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"psrr_centre: needs signoff's environment ({e})")
        sys.exit(2)

    try:
        cells = check_netlist(netlist)
        print(f"netlist: {', '.join(cells)} as transistors")

        ngspice(folder, "thevenin", thevenin_deck(header, netlist, vdd))
        voc, rout = post.thevenin(folder)
        vin = post.centre_vin(vdd, voc, rout)
        print(f"voc_v = {voc:.5f}")
        print(f"rout_ohm = {rout:.3f}")
        print(f"vin_centre_v = {vin:.5f}")

        ngspice(folder, "psrr", psrr_deck(header, netlist, vin))
        post.psrr(folder, T_ON)
    except (M.MeasureError, OSError) as e:
        print(f"psrr_centre: {e}")
        sys.exit(1)


if __name__ == "__main__":
    main()
