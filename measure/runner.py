# -----------------------------------------------------------------------------
# runner.py    signoff's environment, ngspice runs and the netlist check
# -----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from collections import namedtuple

from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["cells/cr_conv.sp", "cells/cr_top.sp"]
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
ELEMENTS = set("XRCDM")          # what a transistor netlist may hold
FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|^error", re.I | re.M)

Run = namedtuple("Run", "folder header netlist vdd")


# ---- signoff's environment -----------------------------------------------------

def run_folder(default="."):
    """The folder signoff runs a bench in, or default outside signoff."""
    return os.environ.get("SIGNOFF_DIR") or default


def environment(bench):
    """Folder, header, netlist and supply that signoff gives a command bench. Without them the
    bench cannot run, and it exits with 2."""
    try:
        return Run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as e:
        print(f"{bench}: needs signoff's environment ({e})")
        sys.exit(2)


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
            raise MeasureError(f"{netlist} does not hold {name}, which cr_top needs")
        for line in body:
            kind = line[0].upper()
            if name not in levels and kind not in ELEMENTS:
                raise MeasureError(f"{name} in {netlist} is not transistors: {line[:60]}")
            if kind == "X":
                inst = instance_of(line)
                if inst in DEVICES:
                    devices += 1
                else:
                    todo.append(inst)
            devices += kind == "M"
    if devices == 0:
        raise MeasureError(f"{netlist} holds no kit devices")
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
        raise MeasureError(f"{name}: ngspice failed ({bad.group(0) if bad else f'exit {rc}'}), see {name}.log")
