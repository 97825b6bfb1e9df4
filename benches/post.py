#!/usr/bin/env python3
"""Post scripts of cumreg's top-level benches: read the waveforms a deck wrote with `wrdata` in
$SIGNOFF_DIR (or the folder given with --dir) and print its figures as "name = number".

    python3 benches/post.py load|ldo_dc|eff|psrr|iq|loop|startup [--dir DIR]

Each figure comes from benches/measure.py; a figure that cannot be measured is not printed, and
the script exits non-zero with the reason.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as M  # noqa: E402

VREF = 0.55          # the output the specification asks for
PERIOD = 80e-9       # one full four-phase cycle of the converter (12.5 MHz)
FSTEP = 0.2e-3       # smallest load step the benches make
WINDOW_AFTER_STEP = 2e-6


def plateau_windows(t, i_load, t_end):
    """(start, end, level) of each load plateau, from the load current's own steps."""
    st = M.steps(t, i_load, FSTEP)
    edges = [float(t[0])] + [s[0] for s in st] + [t_end]
    levels = [st[0][1]] + [s[2] for s in st] if st else [float(i_load[0])]
    return [(edges[k] + 5e-9, edges[k + 1] - 5e-9, levels[k]) for k in range(len(levels))]


def settled_average(t, v, t0, t1, min_periods=4):
    ts = M.settled_start(t, v, t0, t1, PERIOD)
    n = int((t1 - ts) / PERIOD)
    if n < min_periods:
        raise M.MeasureError(f"only {n} settled periods in {t0:.3g}..{t1:.3g} s, need {min_periods}")
    return ts, ts + n * PERIOD, M.average(t, v, ts, ts + n * PERIOD)


def load(d):
    w = M.read_wrdata(os.path.join(d, "load.txt"), ["vout", "iload", "imp", "imn"])
    t, v = w["t"], w["vout"]
    plats = plateau_windows(t, w["iload"], float(t[-1]))
    if len(plats) != 3:
        raise M.MeasureError(f"expected three load plateaus, found {len(plats)}")
    avgs, wins = [], []
    for t0, t1, _lvl in plats:
        a, b, avg = settled_average(t, v, t0, t1)
        avgs.append(avg)
        wins.append((a, b))
        print(f"vout_{_lvl * 1e6:.0f}ua_v = {avg:.6f}")
    err = M.worst_error(avgs, VREF)
    t_step = plats[1][0] - 5e-9
    seg = (t >= t_step) & (t <= t_step + WINDOW_AFTER_STEP)
    under = avgs[0] - float(np.min(v[seg]))
    # ripple: the 1 mA plateau, over its settled whole periods
    i1 = min(range(3), key=lambda k: abs(plats[k][2] - 1e-3))
    rip = M.ripple_pp(t, v, *wins[i1])
    # crossing: the source device's current rising 0.1 mA above its level before the step
    # (where the converter alone carries 1.5 mA above the dead zone, as at fast corners and high VIN,
    # the source never conducts: then there is no crossing, and the script says so instead)
    pre = M.average(t, np.abs(w["imp"]), max(t_step - 0.4e-6, plats[0][0]), t_step)
    try:
        t_x = M.first_crossing(t, np.abs(w["imp"]), pre + 0.1e-3, t_step, rising=True)
    except M.MeasureError:
        t_x = None
    print(f"vout_err_mv = {err * 1e3:.3f}")
    print(f"undershoot_mv = {under * 1e3:.3f}")
    print(f"ripple_mv = {rip * 1e3:.3f}")
    if t_x is None:
        print("t_cross: none, the source device never takes 0.1 mA more after the step (the converter carries it)")
    else:
        print(f"t_cross_ns = {(t_x - t_step) * 1e9:.2f}")
    print(f"overlap_ua = {M.overlap(w['imp'], w['imn']) * 1e6:.3f}")


def ldo_dc(d):
    """The larger regulation error, signed, of the source-only and the sink-only operating points."""
    w = M.read_wrdata(os.path.join(d, "ldo_dc.txt"), ["src_mv", "snk_mv"])
    if len(w["t"]) != 1:
        raise M.MeasureError(f"expected one row of two operating points, found {len(w['t'])} rows")
    print(f"vout_err_mv = {M.worst_error([w['src_mv'][0], w['snk_mv'][0]], 0.0):.4f}")


def eff(d):
    w = M.read_wrdata(os.path.join(d, "eff.txt"), ["vout", "iload", "vin", "iin"])
    t = w["t"]
    a, b, _ = settled_average(t, w["vout"], float(t[0]), float(t[-1]))
    p_out = M.average(t, w["vout"] * w["iload"], a, b)
    p_in = M.average(t, w["vin"] * w["iin"], a, b)
    if p_in <= 0 or p_out <= 0:
        raise M.MeasureError(f"powers must be positive: P_in {p_in:.4g} W, P_out {p_out:.4g} W")
    print(f"pout_uw = {p_out * 1e6:.3f}")
    print(f"pin_uw = {p_in * 1e6:.3f}")
    print(f"eff_pct = {100 * p_out / p_in:.3f}")


def psrr(d, t_on, f_tone=1e6, skip=1e-6, window=2e-6, drift=0.5e-3):
    w = M.read_wrdata(os.path.join(d, "psrr.txt"), ["vout", "vin", "vsrc"])
    t, v = w["t"], w["vout"]
    # the tone must start where this script is told: the source is still before t_on, toned after
    if M.ripple_pp(t, w["vsrc"], float(t[0]), t_on) > 1e-4:
        raise M.MeasureError("the supply source moves before t_on: the deck's tone start and --t-on disagree")
    # ...and it starts at t_on: a sine from rest reaches its 20 mV peak a quarter period later
    if M.ripple_pp(t, w["vsrc"], t_on, t_on + 0.25 / f_tone) < 0.018:
        raise M.MeasureError("the supply tone does not start at t_on: the deck's tone start and --t-on disagree")
    a_src = abs(M.fourier(t, w["vsrc"], f_tone, t_on + skip, t_on + skip + window))
    if not 0.018 < a_src < 0.022:
        raise M.MeasureError(f"the supply tone is {a_src * 1e3:.2f} mV, not 20 mV")
    # settled with the tone off: the two 2 us averages before the tone agree within the drift
    a1 = M.average(t, v, t_on - 2 * window, t_on - window)
    a2 = M.average(t, v, t_on - window, t_on)
    if abs(a2 - a1) >= drift:
        raise M.MeasureError(f"not settled before the tone: 2 us averages differ by {abs(a2 - a1) * 1e3:.3f} mV")
    t0 = t_on + skip
    print(f"psrr_db = {M.rejection_db(t, w['vin'], v, f_tone, t0, t0 + window):.3f}")


def iq(d, window=2e-6):
    w = M.read_wrdata(os.path.join(d, "iq.txt"), ["iin"])
    t = w["t"]
    print(f"iin_ua = {M.average(t, w['iin'], float(t[-1]) - window, float(t[-1])) * 1e6:.3f}")


def loop(d):
    w = M.read_wrdata(os.path.join(d, "loop.txt"), ["re", "im"])
    fc, pm = M.loop_margin(w["t"], w["re"] + 1j * w["im"])
    print(f"fc_hz = {fc:.6g}")
    print(f"pm_deg = {pm:.3f}")


def startup(d, vin_ok=1.08, band=0.025):
    """Settling after the supply enters its specified range (VIN >= 1.08 V): the time from then
    until VOUT enters 0.55 V +/- 25 mV for good (0 when it is already there and stays)."""
    w = M.read_wrdata(os.path.join(d, "startup.txt"), ["vout", "vin"])
    t, v = w["t"], w["vout"]
    t_ok = M.first_crossing(t, w["vin"], vin_ok - 1e-3, float(t[0]), rising=True)
    out = np.abs(v - VREF) > band
    late = np.nonzero(out & (t >= t_ok))[0]
    if out[-1]:
        raise M.MeasureError(f"VOUT ends at {v[-1]:.4f} V, outside 0.55 V +/- 25 mV")
    t_in = float(t[late[-1] + 1]) if len(late) else t_ok
    print(f"t_settle_us = {(t_in - t_ok) * 1e6:.4f}")


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("what", choices=["load", "ldo_dc", "eff", "psrr", "iq", "loop", "startup"])
    p.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    p.add_argument("--t-on", type=float, default=None, help="psrr: when the tone starts (s)")
    a = p.parse_args()
    try:
        if a.what == "psrr":
            if a.t_on is None:
                raise M.MeasureError("psrr needs --t-on")
            psrr(a.dir, a.t_on)
        else:
            globals()[a.what](a.dir)
    except M.MeasureError as e:
        print(f"post {a.what}: {e}")
        sys.exit(1)


if __name__ == "__main__":
    main()
