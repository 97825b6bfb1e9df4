#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py    The datasheet's curves from recorded runs
# -----------------------------------------------------------------------------
"""python3 doc/plots.py KIND FOLDER... [--label TEXT]

  load   RUN           load step (load.txt of a load run)              -> doc/load_tt.png
  eff    RECORDS...    efficiency against load and VIN (eff_load runs) -> doc/eff.png
  psrr   RUN           VIN tone and VOUT (psrr.txt of a psrr run)      -> doc/psrr_tt.png
  phases RECORDS LOG   ripple against active phases (ripple_phases runs, the model's --phases output)
                                                                       -> doc/ripple_phases.png

Each plot names the run it was drawn from in its title.
"""
import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from measure import waveform as M  # noqa: E402

def run_params(folder):
    """Corner and parameters of a sweep folder named like ss_cold_iload_0.001_vdd_1.2."""
    name = os.path.basename(folder.rstrip("/"))
    for corner in ("ss_cold", "ff_hot", "tt"):
        if name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_")
            break
    else:
        raise M.MeasureError(f"{name}: no known corner")
    params, key = {}, []
    for w in words:
        try:
            params["_".join(key)] = float(w)
            key = []
        except ValueError:
            key.append(w)
    if key or not params:
        raise M.MeasureError(f"{name}: not a sweep folder name")
    return corner, params


def title(ax, text, label):
    ax.set_title(f"{text}\n{label}", fontsize=8)


def save(fig, name):
    fig.tight_layout()
    out = os.path.join(HERE, name)
    fig.savefig(out)
    print(f"wrote {out}")


#---- Load step -----------------------------------------------------------------
def plot_load(run, label):
    w = M.read_wrdata(os.path.join(run, "load.txt"), ["vout", "iload", "imp", "imn"])
    t = w["t"] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    a1.plot(t, w["vout"] * 1e3, lw=0.6, color="C0")
    a1.axhline(550, color="k", lw=0.5, ls=":")
    a1.set_ylabel("VOUT (mV)")
    title(a1, "Load step, tt, 1.2 V, extracted LDO core", label)
    a2.plot(t, w["iload"] * 1e3, lw=0.8, color="k", label="load")
    a2.plot(t, abs(w["imp"]) * 1e3, lw=0.8, color="C3", label="source MP")
    a2.plot(t, abs(w["imn"]) * 1e3, lw=0.8, color="C2", label="sink MN")
    a2.set_ylabel("current (mA)")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=8, loc="upper right")
    save(fig, "load_tt.png")


#---- Efficiency ----------------------------------------------------------------
def eff_points(records):
    points = []
    for rec in records:
        for run in sorted(glob.glob(os.path.join(rec, "spec", "eff_load", "*"))):
            corner, p = run_params(run)
            eff = M.read_figures(os.path.join(run, "post.log"))["eff_pct"]
            points.append((corner, p["vdd"], p["iload"], eff))
    if not points:
        raise M.MeasureError(f"no eff_load runs under {records}")
    return points


def plot_eff(records, label):
    points = eff_points(records)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    names = {"tt": "tt, 27 °C", "ss_cold": "ss, −20 °C", "ff_hot": "ff, 85 °C"}
    for k, corner in enumerate(names):
        pts = sorted((i, e) for c, v, i, e in points if c == corner and abs(v - 1.2) < 1e-6)
        if pts:
            a1.plot([i * 1e3 for i, _ in pts], [e for _, e in pts], "o-", color=f"C{k}", label=names[corner])
    a1.axhline(45, color="k", lw=0.5, ls=":")
    a1.set_xlabel("load (mA)")
    a1.set_ylabel("efficiency (%)")
    a1.legend(fontsize=8)
    title(a1, "VIN 1.2 V", label)
    for k, load in enumerate((0.5e-3, 1e-3, 1.5e-3)):
        pts = sorted((v, e) for c, v, i, e in points if c == "tt" and abs(i - load) < 1e-9)
        if pts:
            a2.plot([v for v, _ in pts], [e for _, e in pts], "o-", color=f"C{k + 3}", label=f"{load * 1e3:g} mA")
    a2.set_xlabel("VIN (V)")
    a2.legend(fontsize=8)
    title(a2, "tt, 27 °C", label)
    save(fig, "eff.png")


#---- Rejection -----------------------------------------------------------------
def plot_psrr(run, label):
    w = M.read_wrdata(os.path.join(run, "psrr.txt"), ["vout", "vin", "vsrc"])
    t = w["t"]
    # from 1 us before the tone, which starts where the supply source first leaves its level
    moving = abs(w["vsrc"] - w["vsrc"][0]) > 1e-4
    if not moving.any():
        raise M.MeasureError(f"no tone on the supply source in {run}/psrr.txt")
    keep = t > t[moving.argmax()] - 1e-6
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.8), dpi=100)
    a1.plot(t[keep] * 1e6, w["vin"][keep] * 1e3, lw=0.6, color="k")
    a1.set_ylabel("VIN (mV)")
    title(a1, "20 mV, 1 MHz tone on VIN at 1 mA, tt, extracted LDO core", label)
    a2.plot(t[keep] * 1e6, w["vout"][keep] * 1e3, lw=0.6, color="C0")
    a2.set_ylabel("VOUT (mV)")
    a2.set_xlabel("time (us)")
    save(fig, "psrr_tt.png")


#---- Ripple against active phases ----------------------------------------------
def plot_phases(records, model_log, label):
    pts = []
    for run in sorted(glob.glob(os.path.join(records, "spec", "ripple_phases", "*"))):
        corner, p = run_params(run)
        pts.append((int(p["phases"]), M.read_figures(os.path.join(run, "post.log"))["ripple_mv"]))
    if not pts:
        raise M.MeasureError(f"no ripple_phases runs under {records}")
    pts.sort()
    model = M.read_figures(model_log)
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    ax.plot([n for n, _ in pts], [r for _, r in pts], "o-", label="transistors (ripple_phases)")
    ax.plot([n for n, _ in pts], [model[f"ripple_{n}ph_mv"] for n, _ in pts], "s--",
            label="model (python3 -m model --phases)")
    ax.set_xlabel("active phases")
    ax.set_ylabel("ripple at 1 mA (mV pp)")
    ax.set_xticks([1, 2, 3, 4])
    ax.set_ylim(bottom=0)
    ax.legend(fontsize=7)
    title(ax, "tt, 1.2 V, extracted LDO core", label)
    save(fig, "ripple_phases.png")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=["load", "eff", "psrr", "phases"])
    ap.add_argument("folders", nargs="+")
    ap.add_argument("--label", default=None)
    a = ap.parse_args()
    label = a.label or " ".join(a.folders)
    if a.kind == "load":
        plot_load(a.folders[0], label)
    elif a.kind == "eff":
        plot_eff(a.folders, label)
    elif a.kind == "psrr":
        plot_psrr(a.folders[0], label)
    else:
        plot_phases(a.folders[0], a.folders[1], label)


if __name__ == "__main__":
    main()
