#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post.py    Figures of the top-level benches from their waveforms
# -----------------------------------------------------------------------------
"""Post scripts of cumreg's top-level benches (python3 -m measure.post WHAT [--dir DIR]).

A figure that cannot be measured is not printed, and the script exits non-zero with the reason.
"""
import argparse
import os
import sys

import numpy as np

from measure import waveform as M
from measure.runner import run_folder

VREF = 0.55          # the output the specification asks for
PERIOD = 80e-9       # one full four-phase cycle of the converter (12.5 MHz)
FSTEP = 0.2e-3       # smallest load step the benches make
WINDOW_AFTER_STEP = 2e-6
HELD_DRIFT = 0.2e-3  # a plateau run from a typed state: its two halves agree within this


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


def held_average(t, v, t0, t1, drift=HELD_DRIFT):
    """Settled average of a plateau that the deck starts from a typed steady state. The state
    must be the settled one, so the averages over the two halves of its settled periods agree
    within the drift."""
    a, b, avg = settled_average(t, v, t0, t1)
    half = (int(round((b - a) / PERIOD)) // 2) * PERIOD
    moved = M.average(t, v, b - half, b) - M.average(t, v, a, a + half)
    if abs(moved) >= drift:
        raise M.MeasureError(f"VOUT moves {moved * 1e3:.3f} mV across the plateau before the step: "
                             f"the typed state is not the settled one")
    return a, b, avg


def load(d):
    w = M.read_wrdata(os.path.join(d, "load.txt"), ["vout", "iload", "imp", "imn"])
    imp, imn = np.abs(w["imp"]), np.abs(w["imn"])
    t, v = w["t"], w["vout"]
    plats = plateau_windows(t, w["iload"], float(t[-1]))
    if len(plats) != 3:
        raise M.MeasureError(f"expected three load plateaus, found {len(plats)}")
    if not plats[1][2] > plats[0][2]:
        raise M.MeasureError("the first load step falls: the undershoot needs a rising one")
    avgs, wins = [], []
    for k, (t0, t1, _lvl) in enumerate(plats):
        a, b, avg = held_average(t, v, t0, t1) if k == 0 else settled_average(t, v, t0, t1)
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
    pre = M.average(t, imp, max(t_step - 0.4e-6, plats[0][0]), t_step)
    try:
        t_x = M.first_crossing(t, imp, pre + 0.1e-3, t_step, rising=True)
    except M.MeasureError:
        t_x = None
    print(f"vout_err_mv = {err * 1e3:.3f}")
    print(f"undershoot_mv = {under * 1e3:.3f}")
    print(f"ripple_mv = {rip * 1e3:.3f}")
    if t_x is None:
        print("t_cross: none, the source device never takes 0.1 mA more after the step (the converter carries it)")
    else:
        print(f"t_cross_ns = {(t_x - t_step) * 1e9:.2f}")
    print(f"overlap_ua = {M.overlap(imp, imn) * 1e6:.3f}")


def step(d):
    """Undershoot of one load step: the settled average before it, which must hold still, less
    the least VOUT in the 2 us after it."""
    w = M.read_wrdata(os.path.join(d, "step.txt"), ["vout", "iload"])
    t, v = w["t"], w["vout"]
    plats = plateau_windows(t, w["iload"], float(t[-1]))
    if len(plats) != 2 or not plats[1][2] > plats[0][2]:
        raise M.MeasureError(f"expected one rising load step, found {len(plats)} plateaus")
    _, _, before = held_average(t, v, plats[0][0], plats[0][1])
    t_step = plats[1][0] - 5e-9
    if t[-1] < t_step + WINDOW_AFTER_STEP:
        raise M.MeasureError("the run ends less than 2 us after the step")
    seg = (t >= t_step) & (t <= t_step + WINDOW_AFTER_STEP)
    print(f"vout_before_v = {before:.6f}")
    print(f"undershoot_mv = {(before - float(np.min(v[seg]))) * 1e3:.3f}")


def ldo_dc(d):
    """The larger regulation error, signed, of the source-only and the sink-only operating points."""
    w = M.read_wrdata(os.path.join(d, "ldo_dc.txt"), ["src_mv", "snk_mv"])
    if len(w["t"]) != 1:
        raise M.MeasureError(f"expected one row of two operating points, found {len(w['t'])} rows")
    print(f"vout_err_mv = {M.worst_error([w['src_mv'][0], w['snk_mv'][0]], 0.0):.4f}")


def settled_powers(t, vout, iload, vin, iin, power_drift=2.5e-3):
    """Output and input power averaged from where VOUT and the input power have both settled:
    per-period averages of the input power moving by less than power_drift of their mean. A run
    from a typed state holds VOUT at once while the converter's first periods still draw extra
    charge."""
    t0, t1 = float(t[0]), float(t[-1])
    p_in_t = vin * iin
    a_v, _, _ = settled_average(t, vout, t0, t1)
    scale = abs(M.average(t, p_in_t, t0, t1))
    a_p = M.settled_start(t, p_in_t, t0, t1, PERIOD, drift=power_drift * scale)
    a = max(a_v, a_p)
    n = int((t1 - a) / PERIOD)
    if n < 4:
        raise M.MeasureError(f"only {n} periods with VOUT and the input power settled, need 4")
    b = a + n * PERIOD
    p_out = M.average(t, vout * iload, a, b)
    p_in = M.average(t, p_in_t, a, b)
    if p_in <= 0 or p_out <= 0:
        raise M.MeasureError(f"powers must be positive: P_in {p_in:.4g} W, P_out {p_out:.4g} W")
    return p_out, p_in


def eff(d):
    """Output over input power, both settled (settled_powers)."""
    w = M.read_wrdata(os.path.join(d, "eff.txt"), ["vout", "iload", "vin", "iin"])
    p_out, p_in = settled_powers(w["t"], w["vout"], w["iload"], w["vin"], w["iin"])
    print(f"pout_uw = {p_out * 1e6:.3f}")
    print(f"pin_uw = {p_in * 1e6:.3f}")
    print(f"eff_pct = {100 * p_out / p_in:.3f}")


def psrr(d, t_on, f_tone=1e6, skip=1e-6, window=2e-6, settle_window=6 * PERIOD, drift=0.12e-3):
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
    # settled with the tone off: the two averages of whole periods before the tone agree within
    # the drift, 0.25 mV/us as a slope
    a1 = M.average(t, v, t_on - 2 * settle_window, t_on - settle_window)
    a2 = M.average(t, v, t_on - settle_window, t_on)
    if abs(a2 - a1) >= drift:
        raise M.MeasureError(f"not settled before the tone: {settle_window * 1e9:.0f} ns averages differ by "
                             f"{abs(a2 - a1) * 1e3:.3f} mV")
    t0 = t_on + skip
    print(f"psrr_db = {M.rejection_db(t, w['vin'], v, f_tone, t0, t0 + window):.3f}")


def iq(d, window=2e-6, settle=1e-6, drift=0.25e-3, no_load=0.1e-6):
    """Input current averaged over the last window, which must start `settle` after the sequencer
    is in END (DONE high, from the start or from its rise), keep DONE high and the tester's load
    off, and hold VOUT within `drift` from its first to its last tenth: 0.25 mV on ~9 nF over
    2 us is 1 uA of charging current."""
    w = M.read_wrdata(os.path.join(d, "iq.txt"), ["iin", "vout", "done", "iload"])
    t, v, done = w["t"], w["vout"], w["done"]
    high = float(np.max(done))
    if high < 0.5:
        raise M.MeasureError(f"DONE never rises (peak {high:.3f} V): the sequencer is not in END")
    t_done = float(t[0]) if done[0] >= 0.5 * high else M.first_crossing(t, done, 0.5 * high, float(t[0]))
    t1 = float(t[-1])
    t0 = t1 - window
    if t0 < t_done + settle:
        raise M.MeasureError(f"the window starts {(t0 - t_done) * 1e9:.0f} ns after DONE, "
                             f"less than {settle * 1e9:.0f} ns")
    if np.min(done[t >= t_done]) < 0.5 * high:
        raise M.MeasureError("DONE falls after it rose: the sequencer left END")
    if np.max(np.abs(w["iload"][t >= t0])) > no_load:
        raise M.MeasureError("the tester loads VOUT inside the window")
    moved = M.average(t, v, t1 - window / 10, t1) - M.average(t, v, t0, t0 + window / 10)
    if abs(moved) >= drift:
        raise M.MeasureError(f"VOUT moves {moved * 1e3:.3f} mV across the window")
    print(f"iin_ua = {M.average(t, w['iin'], t0, t1) * 1e6:.3f}")


def loop(d):
    w = M.read_wrdata(os.path.join(d, "loop.txt"), ["re", "im"])
    fc, pm = M.loop_margin(w["t"], w["re"] + 1j * w["im"])
    print(f"fc_hz = {fc:.6g}")
    print(f"pm_deg = {pm:.3f}")


def loops(d):
    """Loop margins at several load points of one run (files loop_<point>.txt): each point's, then
    the worst, so that one mismatch sample is judged at all of them."""
    names = sorted(f for f in os.listdir(d) if f.startswith("loop_") and f.endswith(".txt"))
    if not names:
        raise M.MeasureError(f"no loop_<point>.txt files in {d}")
    pms, fcs = [], []
    for name in names:
        w = M.read_wrdata(os.path.join(d, name), ["re", "im"])
        fc, pm = M.loop_margin(w["t"], w["re"] + 1j * w["im"])
        point = name[len("loop_"):-len(".txt")].replace(".", "p")
        print(f"fc_{point}_hz = {fc:.6g}")
        print(f"pm_{point}_deg = {pm:.3f}")
        pms.append(pm)
        fcs.append(fc)
    print(f"fc_hz = {min(fcs):.6g}")
    print(f"pm_deg = {min(pms):.3f}")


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


# ---- Test-mode states (benches/modes.sp) ---------------------------------------

WINDOW_LO, WINDOW_HI = 0.525, 0.575
MODES = [("src", "11"), ("snk", "11"), ("off_src", "10"), ("off", "01")]
VERDICT_DELAY = 25e-9   # strobe rise to reading the latched verdicts
NORMAL_PERIODS = 4      # normal-mode periods judged before SRC starts
NORMAL_DRIFT = 0.5e-3   # largest step between their 80 ns averages


def settle_time(t, v, t0, t1, target=VREF, band=0.010):
    """Time from t0 until v enters target +/- band and stays there up to t1. Refused when the
    settled stretch before t1 is shorter than the settling itself: the dwell was too short to tell."""
    seg = np.nonzero((t >= t0) & (t <= t1))[0]
    if len(seg) < 2:
        raise M.MeasureError(f"no samples in {t0:.4g}..{t1:.4g} s")
    out = np.abs(v[seg] - target) > band
    if out[-1]:
        raise M.MeasureError(f"{v[seg[-1]]:.4f} V at {t1:.4g} s, outside {target} V +/- {band * 1e3:.0f} mV")
    late = np.nonzero(out)[0]
    t_in = float(t[seg[late[-1] + 1]]) if len(late) else t0
    if t1 - t_in < t_in - t0:
        raise M.MeasureError(f"inside the band for {(t1 - t_in) * 1e9:.0f} ns only, after {(t_in - t0) * 1e9:.0f} ns of settling")
    return t_in - t0


def slope(t, v, t0, t1):
    """Least-squares slope of v over [t0, t1], on a uniform grid so that dense simulator steps
    do not weigh more."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise M.MeasureError(f"slope window {t0:.4g}..{t1:.4g} s lies outside the run")
    tg = np.linspace(t0, t1, 1000)
    return float(np.polyfit(tg, np.interp(tg, t, v), 1)[0])


def strobes(t, clk):
    """Rising edges of the strobe at half its high level."""
    high = float(np.max(clk))
    if high < 0.5:
        raise M.MeasureError(f"the strobe never rises (peak {high:.3f} V)")
    rise = np.nonzero((clk[:-1] < 0.5 * high) & (clk[1:] >= 0.5 * high))[0]
    edges = [M.first_crossing(t, clk, 0.5 * high, float(t[k]), rising=True) for k in rise]
    return edges, high


def verdict(t, out, t_read, high):
    """A latched output read as 0 or 1; between 20 % and 80 % of the rail it is neither."""
    level = float(np.interp(t_read, t, out)) / high
    if level > 0.8:
        return "1"
    if level < 0.2:
        return "0"
    raise M.MeasureError(f"an output reads {level * 100:.0f} % of the rail at {t_read:.4g} s")


def normal_mode(t, v, t_entry, periods=NORMAL_PERIODS, drift=NORMAL_DRIFT):
    """Average of v over the last `periods` converter periods before t_entry and the largest
    step between their 80 ns averages. Refused when a step reaches `drift`: normal mode was
    still moving when SRC started, so the entry is not the one the counts are taken from."""
    t0 = t_entry - periods * PERIOD
    if t0 < t[0]:
        raise M.MeasureError(f"only {(t_entry - t[0]) * 1e9:.0f} ns of normal mode before SRC, "
                             f"need {periods * PERIOD * 1e9:.0f} ns")
    avg = M.period_averages(t, v, t0, t_entry, PERIOD)
    worst = float(np.max(np.abs(np.diff(avg))))
    if worst >= drift:
        raise M.MeasureError(f"normal mode not settled when SRC starts: its 80 ns averages "
                             f"step by {worst * 1e3:.2f} mV")
    return float(np.mean(avg)), worst


def modes(d):
    """Normal mode just before SRC, the settling of SRC and SNK, the both-off ramps and their
    exits from the window, and the verdicts latched at each state's strobe. Every time is
    taken from its state change."""
    w = M.read_wrdata(os.path.join(d, "modes.txt"),
                      ["vout", "iload", "clk", "above_lo", "below_hi", "state", "isrc", "isnk"])
    t, v = w["t"], w["vout"]
    # states start at the bench's state marker; the tester's load follows each one late
    changes = [s[0] for s in M.steps(t, w["state"], 0.5)]
    if len(changes) != len(MODES):
        raise M.MeasureError(f"expected {len(MODES)} state changes from normal mode on, found {len(changes)}")
    loads = [s[0] for s in M.steps(t, w["iload"], FSTEP)]
    if len(loads) != len(changes) or any(not a <= b < a + 0.5e-6 for a, b in zip(changes, loads)):
        raise M.MeasureError("the tester's load does not follow each state change within 0.5 us")
    starts = changes
    ends = changes[1:] + [float(t[-1])]
    edges, high = strobes(t, w["clk"])
    if len(edges) != len(MODES) or any(not a < s < b for s, a, b in zip(edges, starts, ends)):
        raise M.MeasureError(f"expected one strobe in each of the {len(MODES)} states, found {len(edges)}")

    vout_normal, drift = normal_mode(t, v, starts[0])
    t0 = starts[0] - NORMAL_PERIODS * PERIOD
    figures = [("vout_normal_v", vout_normal), ("normal_drift_mv", drift * 1e3),
               ("isrc_normal_ma", M.average(t, w["isrc"], t0, starts[0]) * 1e3),
               ("isnk_normal_ma", M.average(t, w["isnk"], t0, starts[0]) * 1e3)]

    word = []
    for (name, _), a, b, s in zip(MODES, starts, ends, edges):
        if s + VERDICT_DELAY >= b:
            raise M.MeasureError(f"the {name} strobe comes too late to read its verdict before the state ends")
        word.append(verdict(t, w["above_lo"], s + VERDICT_DELAY, high) + verdict(t, w["below_hi"], s + VERDICT_DELAY, high))
        if name in ("src", "snk"):
            figures.append((f"settle_{name}_ns", settle_time(t, v, a, s) * 1e9))
            if name == "src":
                figures.append(("vout_min_src_v", float(np.min(v[(t >= a) & (t < b)]))))
            continue
        rising = name == "off_src"
        level = WINDOW_HI + 0.010 if rising else WINDOW_LO - 0.010
        rate = slope(t, v, a + 0.25 * (s - a), s)
        if rising != (rate > 0):
            raise M.MeasureError(f"VOUT moves the wrong way in {name}: {rate * 1e-3:.2f} mV/us")
        try:
            t_exit = M.first_crossing(t, v, level, a, rising=rising)
        except M.MeasureError:
            t_exit = b
        if t_exit >= s:
            raise M.MeasureError(f"VOUT does not pass {level:.3f} V before the {name} strobe")
        # the slope on the way out, where C_node is taken near 0.55 V: the decap's C(V) makes
        # the ramp bend once VOUT is far from it
        rate = slope(t, v, a + 0.25 * (t_exit - a), t_exit)
        figures.append((f"slope_{name}_mv_per_us", rate * 1e-3))
        figures.append((f"t_exit_{name}_ns", (t_exit - a) * 1e9))
        if rising:
            figures.append((f"vout_max_{name}_v", float(np.max(v[(t >= a) & (t <= b)]))))
        else:
            figures.append((f"vout_min_{name}_v", float(np.min(v[(t >= a) & (t <= b)]))))
            i_tester = M.average(t, w["iload"], a + 0.25 * (t_exit - a), t_exit)
            figures.append(("cnode_nf", -i_tester / rate * 1e9))

    for name, value in figures:
        print(f"{name} = {value:.4g}")
    print("word: " + " ".join(word))
    print(f"word_ok = {int(word == [bits for _, bits in MODES])}")


# ---- Production test on cr_ip (benches/testmode.sp) ----------------------------

TESTMODE = ["vout", "test_en", "done", "pass"] + [f"word_{k}" for k in range(7, -1, -1)] + \
           ["conv_en", "src_en", "snk_en", "clk_cmp", "state_2", "state_1", "state_0", "iload"]
TEST_STATES = ["src", "snk", "off_src", "off"]
READ_MARGIN = 10e-9     # outputs are read this long before TEST_EN falls and before the run ends
VOUT_SPAN = 2 * PERIOD  # VOUT is averaged over this before TEST_EN falls and at the end of the run
NORMAL_LOAD = 1e-3      # the tester's load once TEST_EN has fallen
NORMAL_HOLD = 1e-6      # ...held at least this long before the run ends
NORMAL_JUDGED = 6       # periods at the end of it whose averages are judged


def logic(t, v, t_read, vdd, name):
    """A digital pin read as 0 or 1 at t_read; between 20 % and 80 % of VDD it is neither."""
    level = float(np.interp(t_read, t, v)) / vdd
    if level > 0.8:
        return 1
    if level < 0.2:
        return 0
    raise M.MeasureError(f"{name} reads {level * 100:.0f} % of VDD at {t_read:.4g} s")


def testmode(d):
    """Normal mode settled when SRC starts, the sequencer's own PASS and WORD after DONE, the
    strobes it gave, and normal mode once TEST_EN falls: CONV_EN, SRC_EN and SNK_EN high, the
    strobe low, the result kept. VOUT is averaged over two converter periods before TEST_EN
    falls (LDO alone) and at the end of the run (converter running again). The tester then
    loads 1 mA for at least 1 us, and the worst error of the last six 80 ns averages is the
    normal-mode figure."""
    w = M.read_wrdata(os.path.join(d, "testmode.txt"), TESTMODE)
    t = w["t"]
    vdd = float(np.max(w["test_en"]))
    if vdd < 0.5:
        raise M.MeasureError(f"TEST_EN never rises (peak {vdd:.3f} V)")
    half = 0.5 * vdd
    t_test = M.first_crossing(t, w["test_en"], half, float(t[0]), rising=True)

    # SRC is the first state with STATE[0] set, entered from normal mode
    try:
        t_src = M.first_crossing(t, w["state_0"], half, t_test, rising=True)
    except M.MeasureError:
        raise M.MeasureError("STATE never reads SRC after TEST_EN rises") from None
    vout_before_src, drift_before_src = normal_mode(t, w["vout"], t_src)

    try:
        t_done = M.first_crossing(t, w["done"], half, t_test, rising=True)
    except M.MeasureError:
        raise M.MeasureError("DONE never rises after TEST_EN") from None
    try:
        t_release = M.first_crossing(t, w["test_en"], half, t_done, rising=False)
    except M.MeasureError:
        raise M.MeasureError("TEST_EN does not fall after DONE") from None
    t_read = t_release - READ_MARGIN
    if t_read <= t_done:
        raise M.MeasureError("TEST_EN falls too soon after DONE to read the result")

    result = {n: logic(t, w[n], t_read, vdd, n) for n in ["done", "pass"] + TESTMODE[4:12]}
    word = sum(result[f"word_{k}"] << k for k in range(8))
    ended = {n: logic(t, w[n], t_read, vdd, n) for n in ("conv_en", "src_en", "snk_en", "clk_cmp")}
    if ended != {"conv_en": 0, "src_en": 1, "snk_en": 1, "clk_cmp": 0}:
        raise M.MeasureError(f"not parked in END when DONE is read: {ended}")
    strobe = w["clk_cmp"]
    n_strobes = int(np.sum((strobe[:-1] < half) & (strobe[1:] >= half) & (t[1:] > t_test) & (t[1:] <= t_done)))

    try:
        t_restore = M.first_crossing(t, w["conv_en"], half, t_release, rising=True)
    except M.MeasureError:
        raise M.MeasureError("CONV_EN does not rise after TEST_EN falls") from None
    t_last = float(t[-1]) - READ_MARGIN
    if t_last <= t_restore:
        raise M.MeasureError("the run ends before normal mode can be read")
    normal = {n: logic(t, w[n], t_last, vdd, n) for n in ("conv_en", "src_en", "snk_en", "clk_cmp")}
    kept = {n: logic(t, w[n], t_last, vdd, n) for n in result}
    if t_release - VOUT_SPAN < t_done or float(t[-1]) - VOUT_SPAN < t_restore:
        raise M.MeasureError("END or normal mode is shorter than the VOUT average")
    vout_release = M.average(t, w["vout"], t_release - VOUT_SPAN, t_release)
    vout_end = M.average(t, w["vout"], float(t[-1]) - VOUT_SPAN, float(t[-1]))

    # normal mode under load: the tester's 1 mA step after the release, held to the end
    loads = [s for s in M.steps(t, w["iload"], FSTEP) if s[0] > t_release]
    if len(loads) != 1 or abs(loads[0][2] - loads[0][1] - NORMAL_LOAD) > 0.1 * NORMAL_LOAD:
        raise M.MeasureError(f"expected one {NORMAL_LOAD * 1e3:.0f} mA load step after TEST_EN falls, "
                             f"found {len(loads)} steps")
    t_end = float(t[-1])
    if t_end - loads[0][0] < NORMAL_HOLD:
        raise M.MeasureError(f"the load is held {(t_end - loads[0][0]) * 1e9:.0f} ns, "
                             f"less than {NORMAL_HOLD * 1e9:.0f} ns")
    t_judge = t_end - NORMAL_JUDGED * PERIOD
    normal_err = M.worst_error(M.period_averages(t, w["vout"], t_judge, t_end, PERIOD), VREF)

    print(f"vout_before_src_v = {vout_before_src:.4f}")
    print(f"drift_before_src_mv = {drift_before_src * 1e3:.3f}")
    print(f"pass = {result['pass']}")
    print(f"word = {word}")
    for k, name in enumerate(TEST_STATES):
        print(f"word_{name} = {(word >> (6 - 2 * k)) & 3}")
    print(f"done_us = {(t_done - t_test) * 1e6:.4f}")
    print(f"strobes = {n_strobes}")
    print(f"restore_ns = {(t_restore - t_release) * 1e9:.3f}")
    print(f"normal_mode = {int(normal == {'conv_en': 1, 'src_en': 1, 'snk_en': 1, 'clk_cmp': 0})}")
    print(f"result_kept = {int(kept == result)}")
    print(f"vout_release_v = {vout_release:.4f}")
    print(f"vout_end_v = {vout_end:.4f}")
    print(f"load_after_release_us = {(t_end - loads[0][0]) * 1e6:.4f}")
    print(f"vout_normal_err_mv = {normal_err * 1e3:.3f}")


# ---- Output at no load after a kick (benches/noload.sp) ------------------------

def crossings(v, level, hysteresis):
    """Swings of v through level that reach +/- hysteresis on both sides: a monotonic tail gives
    at most one, ringing a few, a limit cycle two a period."""
    x = v - level
    side, count = 0, 0
    for y in x:
        s = 1 if y > hysteresis else -1 if y < -hysteresis else 0
        if s and s != side:
            count += side != 0
            side = s
    return count


def noload(d, window=2e-6, hysteresis=20e-6):
    """Peak-to-peak of VOUT over the last window and the window before it, and the swings
    through the last window's mean from the end of the kick on (the loop rings at a few
    hundred kHz at no load, longer than one window)."""
    w = M.read_wrdata(os.path.join(d, "noload.txt"), ["vout", "iload"])
    t, v = w["t"], w["vout"]
    kick = M.steps(t, w["iload"], 20e-6)
    if len(kick) != 2:
        raise M.MeasureError(f"expected a kick (on and off), found {len(kick)} steps of the load")
    t_end = float(t[-1])
    if t_end - 2 * window < kick[-1][0]:
        raise M.MeasureError(f"the two {window * 1e6:.0f} us windows start before the kick ends")
    rest = M.average(t, v, t_end - window, t_end)
    print(f"vout_pp_mv = {M.ripple_pp(t, v, t_end - window, t_end) * 1e3:.4f}")
    print(f"vout_pp_prior_mv = {M.ripple_pp(t, v, t_end - 2 * window, t_end - window) * 1e3:.4f}")
    print(f"crossings = {crossings(v[t >= kick[-1][0]], rest, hysteresis)}")


# ---- Switching ripple at the end of a run (ripple_phases.sp, model_bench.py) ---

def switching_ripple(t, v, t_end, periods=4):
    """Peak-to-peak of v over the last whole periods before t_end, less the drift that the
    per-period averages show (a straight line through them), in a run that has settled by then.
    Returns (ripple, plain peak-to-peak over the same window, window start)."""
    t0 = t_end - periods * PERIOD
    if M.settled_start(t, v, float(t[0]), t_end, PERIOD) > t0:
        raise M.MeasureError(f"not settled before the last {periods} periods")
    # a line through the period averages: a fit to the samples would tilt with the sawtooth
    centres = t0 + (np.arange(periods) + 0.5) * PERIOD
    drift = np.polyfit(centres - t0, M.period_averages(t, v, t0, t_end, PERIOD), 1)[0]
    flat = v - drift * (t - t0)
    return M.ripple_pp(t, flat, t0, t_end), M.ripple_pp(t, v, t0, t_end), t0


def ripple(d):
    w = M.read_wrdata(os.path.join(d, "ripple.txt"), ["vout", "iload", "vin", "iin", "imp", "imn"])
    t = w["t"]
    rip, plain, t0 = switching_ripple(t, w["vout"], float(t[-1]))
    print(f"ripple_mv = {rip * 1e3:.4f}")
    print(f"ripple_pp_mv = {plain * 1e3:.4f}")
    print(f"vout_v = {M.average(t, w['vout'], t0, float(t[-1])):.5f}")
    print(f"isrc_ma = {M.average(t, w['imp'], t0, float(t[-1])) * 1e3:.4f}")
    print(f"isnk_ma = {M.average(t, w['imn'], t0, float(t[-1])) * 1e3:.4f}")


# ---- Thevenin source of the converter alone (measure/psrr_centre.py) ------------

def thevenin(d, window=10 * PERIOD, drift=0.2e-3):
    """Open-circuit level and output resistance from two settled load plateaus, pass devices
    off: each plateau's VOUT is averaged over its last whole periods, whose two halves must
    agree within the drift."""
    w = M.read_wrdata(os.path.join(d, "thevenin.txt"), ["vout", "iload"])
    t, v = w["t"], w["vout"]
    plats = plateau_windows(t, w["iload"], float(t[-1]))
    if len(plats) != 2:
        raise M.MeasureError(f"expected two load plateaus, found {len(plats)}")
    levels = []
    for t0, t1, i in plats:
        if t1 - window < t0:
            raise M.MeasureError(f"the {i * 1e3:.2f} mA plateau is shorter than its {window * 1e9:.0f} ns window")
        a = M.average(t, v, t1 - window, t1 - window / 2)
        b = M.average(t, v, t1 - window / 2, t1)
        if abs(b - a) >= drift:
            raise M.MeasureError(f"the {i * 1e3:.2f} mA plateau drifts {abs(b - a) * 1e3:.3f} mV within its window")
        levels.append((i, 0.5 * (a + b)))
    (i1, v1), (i2, v2) = levels
    rout = (v1 - v2) / (i2 - i1)
    if not 1.0 < rout < 1e3:
        raise M.MeasureError(f"output resistance {rout:.4g} ohm is not a converter's")
    return v1 + i1 * rout, rout


def centre_vin(vdd, voc, rout, iload=1e-3):
    """The input estimated to make the converter alone give 0.55 V at iload: its open-circuit
    level moves as VIN/2 while Rout keeps its value at vdd."""
    return vdd + 2 * (VREF + iload * rout - voc)


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("what", choices=["load", "ldo_dc", "eff", "psrr", "iq", "loop", "startup",
                                    "modes", "noload", "thevenin", "loops", "step", "testmode",
                                    "ripple"])
    p.add_argument("--dir", default=run_folder())
    p.add_argument("--t-on", type=float, default=None, help="psrr: when the tone starts (s)")
    p.add_argument("--vdd", type=float, default=None, help="thevenin: the run's input, for vin_centre_v (V)")
    a = p.parse_args()
    try:
        if a.what == "psrr":
            if a.t_on is None:
                raise M.MeasureError("psrr needs --t-on")
            psrr(a.dir, a.t_on)
        elif a.what == "thevenin":
            voc, rout = thevenin(a.dir)
            print(f"voc_v = {voc:.5f}")
            print(f"rout_ohm = {rout:.3f}")
            if a.vdd is not None:
                print(f"vin_centre_v = {centre_vin(a.vdd, voc, rout):.5f}")
        else:
            globals()[a.what](a.dir)
    except M.MeasureError as e:
        print(f"post {a.what}: {e}")
        sys.exit(1)


if __name__ == "__main__":
    main()
