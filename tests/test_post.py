# -----------------------------------------------------------------------------
# test_post.py    Post scripts on waveforms with known figures
# -----------------------------------------------------------------------------
import math
import subprocess
import sys
import os

import numpy as np
import pytest
from conftest import ROOT


def write_load(path, with_source=True, drift=0.0, levels=(0.5e-3, 1.5e-3, 1.0e-3)):
    t = np.arange(0, 7.5e-6 + 1e-13, 0.5e-9)
    ts, tb = 2.5e-6, 5.0e-6
    a, b, c = levels
    # edges of 1 ns, as the deck's
    iload = np.interp(t, [0, ts, ts + 1e-9, tb, tb + 1e-9, t[-1]], [a, a, b, b, c, c])
    v = np.empty_like(t)
    p1 = t < ts
    v[p1] = 0.552 + drift * t[p1] + 0.001 * np.sin(2 * math.pi * 50e6 * t[p1])  # 0.552 V average, 2 mV pp
    p2 = (t >= ts) & (t < tb)
    v[p2] = 0.548 - 0.020 * np.exp(-(t[p2] - ts) / 0.2e-6)              # 20 mV dip to 0.528 V
    p3 = t >= tb
    v[p3] = 0.550 + 0.002 * np.sin(2 * math.pi * 50e6 * t[p3])          # 4 mV pp on the 1 mA plateau
    x = t - ts
    imp = np.where(x > 0, np.minimum(1e-3 * x / 200e-9, 1e-3), 0.0) if with_source else np.zeros_like(t)
    imn = np.where(x <= 0, 0.2e-3, np.maximum(0.2e-3 * (1 - x / 50e-9), 0.0))
    cols = []
    for y in (v, iload, imp, imn):
        cols += [t, y]
    np.savetxt(path, np.column_stack(cols))


def run_post(d):
    return subprocess.run([sys.executable, "-m", "measure.post", "load", "--dir", str(d)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(out):
    f = {}
    for line in out.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            f[k.strip()] = float(v)
    return f


def test_load_known_figures(tmp_path):
    write_load(tmp_path / "load.txt")
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    # the 1.5 mA plateau, 0.548 V: its average starts once the per-period drift is under 0.5 mV (the
    # benches' settling rule), when ~1.2 mV of the 0.2 us tail is left, which adds ~0.18 mV
    assert f["vout_err_mv"] == pytest.approx(-2.0, abs=0.3)
    assert f["undershoot_mv"] == pytest.approx(24.0, abs=0.1)       # 0.552 - 0.528 V
    assert f["ripple_mv"] == pytest.approx(4.0, abs=0.05)           # 1 mA plateau, not the 2 mV one
    assert f["t_cross_ns"] == pytest.approx(20.0, abs=1.0)          # 0.1 mA of a 1 mA / 200 ns ramp
    assert f["overlap_ua"] == pytest.approx(111.1, abs=2.0)         # min(imp, imn) peaks 22 ns after the step (0.5 ns samples)


def test_load_without_source_crossing_still_prints_the_rest(tmp_path):
    write_load(tmp_path / "load.txt", with_source=False)
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert "t_cross_ns" not in f and "t_cross: none" in r.stdout
    assert f["undershoot_mv"] == pytest.approx(24.0, abs=0.1)


def write_step(path, dip=0.020, t_end=3.6e-6, drift=0.0, levels=(0.5e-3, 1.5e-3)):
    t = np.arange(0, t_end + 1e-13, 0.5e-9)
    ts = 1.5e-6
    iload = np.interp(t, [0, ts, ts + 1e-9, t[-1]], [levels[0], levels[0], levels[1], levels[1]])
    v = np.where(t < ts, 0.553 + drift * t + 0.001 * np.sin(2 * math.pi * 50e6 * t),
                 0.548 - dip * np.exp(-(t - ts) / 0.2e-6))
    np.savetxt(path, np.column_stack([t, v, t, iload]))


def test_step_known_undershoot(tmp_path):
    write_step(tmp_path / "step.txt")
    r = post("step", tmp_path)
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["undershoot_mv"] == pytest.approx(25.0, abs=0.15)  # 0.553 - 0.528 V
    write_step(tmp_path / "step.txt", dip=0.040)
    assert figures(post("step", tmp_path).stdout)["undershoot_mv"] == pytest.approx(45.0, abs=0.15)


def test_step_too_short_or_missing_fails(tmp_path):
    assert post("step", tmp_path).returncode != 0
    write_step(tmp_path / "step.txt", t_end=2.5e-6)
    r = post("step", tmp_path)
    assert r.returncode != 0 and "2 us" in r.stdout


def test_load_missing_waveform_fails(tmp_path):
    r = run_post(tmp_path)
    assert r.returncode != 0 and "cannot read" in r.stdout


# The benches start from a typed 0.5 mA state, so the first plateau must hold still: 0.4 mV/us
# moves its halves' averages ~0.5 mV apart, 0.05 mV/us only ~0.06 mV.
@pytest.mark.parametrize("drift, held", [(400.0, False), (-400.0, False), (50.0, True), (-50.0, True)])
def test_load_first_plateau_must_hold_still(tmp_path, drift, held):
    write_load(tmp_path / "load.txt", drift=drift)
    r = run_post(tmp_path)
    if held:
        assert r.returncode == 0, r.stdout + r.stderr
        assert figures(r.stdout)["undershoot_mv"] == pytest.approx(24.0 + drift * 2.5e-6 * 1e3 / 2, abs=0.15)
    else:
        assert r.returncode != 0 and "typed state is not the settled one" in r.stdout
        assert "undershoot_mv" not in r.stdout


def test_load_falling_first_step_fails(tmp_path):
    write_load(tmp_path / "load.txt", levels=(1.5e-3, 0.5e-3, 1.0e-3))
    r = run_post(tmp_path)
    assert r.returncode != 0 and "first load step falls" in r.stdout


def test_load_garbled_waveform_fails(tmp_path):
    write_load(tmp_path / "load.txt")
    lines = (tmp_path / "load.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "load.txt").write_text("\n".join(lines) + "\n")
    r = run_post(tmp_path)
    assert r.returncode != 0 and "not numbers" in r.stdout


@pytest.mark.parametrize("drift", [400.0, -400.0])
def test_step_plateau_before_the_step_must_hold_still(tmp_path, drift):
    write_step(tmp_path / "step.txt", drift=drift)
    r = post("step", tmp_path)
    assert r.returncode != 0 and "typed state is not the settled one" in r.stdout
    assert "undershoot_mv" not in r.stdout


def test_step_falling_or_garbled_fails(tmp_path):
    write_step(tmp_path / "step.txt", levels=(1.5e-3, 0.5e-3))
    r = post("step", tmp_path)
    assert r.returncode != 0 and "rising load step" in r.stdout
    write_step(tmp_path / "step.txt")
    lines = (tmp_path / "step.txt").read_text().splitlines()
    (tmp_path / "step.txt").write_text("\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n")
    r = post("step", tmp_path)
    assert r.returncode != 0 and "step.txt" in r.stdout and "undershoot_mv" not in r.stdout


def run_ldo_dc(d):
    return subprocess.run([sys.executable, "-m", "measure.post", "ldo_dc", "--dir", str(d)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("src,snk,worst", [(-1.4, 1.2, -1.4), (1.2, -1.4, -1.4), (0.5, 3.0, 3.0), (3.0, 0.5, 3.0)])
def test_ldo_dc_worst_of_two_in_both_orders(tmp_path, src, snk, worst):
    (tmp_path / "ldo_dc.txt").write_text(f" 1.2 {src} 1.2 {snk}\n")
    r = run_ldo_dc(tmp_path)
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["vout_err_mv"] == pytest.approx(worst)


def test_ldo_dc_bad_input_fails(tmp_path):
    r = run_ldo_dc(tmp_path)
    assert r.returncode != 0 and "cannot read" in r.stdout
    (tmp_path / "ldo_dc.txt").write_text(" 1.2 -1.4\n")
    r = run_ldo_dc(tmp_path)
    assert r.returncode != 0 and "columns" in r.stdout


def post(what, d, *extra):
    return subprocess.run([sys.executable, "-m", "measure.post", what, "--dir", str(d), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def save(path, t, *ys):
    cols = []
    for y in ys:
        cols += [t, y]
    np.savetxt(path, np.column_stack(cols))


def test_startup_settling_from_the_supply_entering_its_range(tmp_path):
    t = np.arange(0, 20e-6, 1e-9)
    vin = np.minimum(t / 10e-6, 1.0) * 1.2                      # 1.08 V reached at 9 us
    vout = np.where(t < 12e-6, 0.40, 0.55)                       # inside the band from 12 us on
    save(tmp_path / "startup.txt", t, vout, vin)
    r = post("startup", tmp_path)
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["t_settle_us"] == pytest.approx(3.0, abs=0.01)
    # already in the band, and staying, when the supply enters its range: 0, not negative
    save(tmp_path / "startup.txt", t, np.where(t < 5e-6, 0.40, 0.55), vin)
    assert figures(post("startup", tmp_path).stdout)["t_settle_us"] == pytest.approx(0.0, abs=1e-6)
    # leaving the band again later counts: a dip at 15 us moves the answer to after it
    save(tmp_path / "startup.txt", t, np.where((t < 5e-6) | ((t > 15e-6) & (t < 16e-6)), 0.40, 0.55), vin)
    assert figures(post("startup", tmp_path).stdout)["t_settle_us"] == pytest.approx(7.0, abs=0.01)
    # never settled: no figure
    save(tmp_path / "startup.txt", t, np.full_like(t, 0.50), vin)
    assert post("startup", tmp_path).returncode != 0


def test_eff_known_ratio(tmp_path):
    t = np.arange(0, 2e-6, 0.5e-9)
    ripple = 0.001 * np.sin(2 * math.pi * 50e6 * t)
    vout, iload = 0.55 + ripple, np.full_like(t, 1e-3)
    vin, iin = np.full_like(t, 1.2), np.full_like(t, 0.55e-3 / 1.2 / 0.6)   # 60 %
    save(tmp_path / "eff.txt", t, vout, iload, vin, iin)
    r = post("eff", tmp_path)
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["eff_pct"] == pytest.approx(60.0, abs=0.05)
    # a supply current of the wrong sign is not a 'negative efficiency'
    save(tmp_path / "eff.txt", t, vout, iload, vin, -iin)
    assert post("eff", tmp_path).returncode != 0


def test_eff_skips_the_converters_first_periods(tmp_path):
    # VOUT steady from the start, the input current 50 % high over the first 0.3 us and decaying
    # with 40 ns: the average starts once the power has settled, so the known 60 % is read
    t = np.arange(0, 2e-6, 0.5e-9)
    vout, iload, vin = np.full_like(t, 0.55), np.full_like(t, 1e-3), np.full_like(t, 1.2)
    i_settled = 0.55e-3 / 1.2 / 0.6
    iin = i_settled * (1 + 0.5 * np.exp(-t / 40e-9))
    save(tmp_path / "eff.txt", t, vout, iload, vin, iin)
    r = post("eff", tmp_path)
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["eff_pct"] == pytest.approx(60.0, abs=0.05)
    # an input power that keeps moving by 1 % a period never settles: no figure
    save(tmp_path / "eff.txt", t, vout, iload, vin, i_settled * (1 + t / 80e-9 * 0.01))
    assert post("eff", tmp_path).returncode != 0
    # a garbled file fails
    (tmp_path / "eff.txt").write_text("0 0.55 0 1e-3 x\n")
    assert post("eff", tmp_path).returncode != 0


def test_psrr_known_rejection_and_tone_checks(tmp_path):
    t = np.arange(0, 7.5e-6 + 1e-13, 0.5e-9)
    on = t >= 4.5e-6
    tone = np.where(on, np.sin(2 * math.pi * 1e6 * (t - 4.5e-6)), 0.0)
    vsrc = 1.2 + 0.02 * tone
    vout = 0.55 + 0.005 * tone                                  # a quarter: 12.04 dB
    save(tmp_path / "psrr.txt", t, vout, vsrc, vsrc)
    r = post("psrr", tmp_path, "--t-on", "4.5e-6")
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["psrr_db"] == pytest.approx(12.04, abs=0.05)
    # told the wrong tone start: refused
    assert post("psrr", tmp_path, "--t-on", "3.5e-6").returncode != 0


@pytest.mark.parametrize("slope,settled", [(0.2e3, True), (-0.2e3, True), (0.3e3, False), (-0.3e3, False),
                                           (0.67e3, False)])
def test_psrr_settle_rule_is_a_slope_of_a_quarter_mv_per_us(tmp_path, slope, settled):
    # VOUT drifting at `slope` V/s until the tone: the two 0.48 us averages differ by slope * 0.48 us
    t = np.arange(0, 7.5e-6 + 1e-13, 0.5e-9)
    tone = np.where(t >= 4.5e-6, np.sin(2 * math.pi * 1e6 * (t - 4.5e-6)), 0.0)
    vsrc = 1.2 + 0.02 * tone
    vout = 0.55 + 0.005 * tone + slope * np.minimum(t, 4.5e-6)
    save(tmp_path / "psrr.txt", t, vout, vsrc, vsrc)
    r = post("psrr", tmp_path, "--t-on", "4.5e-6")
    assert (r.returncode == 0) == settled, r.stdout
    if not settled:
        assert "not settled" in r.stdout and "psrr_db" not in r.stdout


def write_iq(path, t_done=14e-6, t_end=17.5e-6, vout_slope=0.0, t_left=None, kick_end=0.5e-6):
    """200 uA while the sequence runs, 40 uA in END from 0.5 us after DONE; the tester sinks
    50 uA until kick_end."""
    t = np.arange(0, t_end + 1e-13, 1e-9)
    iin = np.where(t < t_done + 0.5e-6, 200e-6, 40e-6)
    vout = 0.55 + vout_slope * np.maximum(t - t_done, 0)
    done = (t >= t_done) & (t < (t_left if t_left else 1.0))
    save(path, t, iin, vout, 1.2 * done, 50e-6 * (t < kick_end))


@pytest.mark.parametrize("t_done,t_end", [(14e-6, 17.5e-6), (0.0, 3e-6)])
def test_iq_average_of_the_last_window(tmp_path, t_done, t_end):
    # reached by the sequence, or parked in END from the start
    write_iq(tmp_path / "iq.txt", t_done=t_done, t_end=t_end)
    r = post("iq", tmp_path)
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["iin_ua"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("kwargs,says", [
    (dict(t_done=20e-6), "DONE never rises"),
    (dict(t_end=16.5e-6), "after DONE"),                        # window 0.5 us after DONE
    (dict(t_done=0.0, t_end=2.5e-6), "after DONE"),
    (dict(t_left=17e-6), "left END"),
    (dict(t_done=0.0, t_end=3e-6, kick_end=1.5e-6), "loads VOUT"),
    (dict(vout_slope=0.2e3), "VOUT moves"),                     # 0.36 mV across the window
])
def test_iq_refuses(tmp_path, kwargs, says):
    write_iq(tmp_path / "iq.txt", **kwargs)
    r = post("iq", tmp_path)
    assert r.returncode != 0 and says in r.stdout, r.stdout
    assert "iin_ua" not in r.stdout


def test_iq_missing_and_garbled_input(tmp_path):
    r = post("iq", tmp_path)
    assert r.returncode != 0 and "cannot read" in r.stdout
    (tmp_path / "iq.txt").write_text("0 1e-5 0 0.55 0 x 0 0\n")
    r = post("iq", tmp_path)
    assert r.returncode != 0 and "not numbers" in r.stdout


def test_loop_margin_from_the_deck_file(tmp_path):
    f = np.logspace(3, 9, 241)
    T = (5e6 / (1j * f)) ** 2 * (1 + 1j * f / 1e6)
    save(tmp_path / "loop.txt", f, T.real, T.imag)
    r = post("loop", tmp_path)
    assert r.returncode == 0, r.stdout
    got = figures(r.stdout)
    assert got["fc_hz"] == pytest.approx(25.02e6, rel=5e-3)
    assert got["pm_deg"] == pytest.approx(math.degrees(math.atan(got["fc_hz"] / 1e6)), abs=0.5)


def test_loops_worst_of_the_points_in_both_orders(tmp_path):
    f = np.logspace(3, 9, 241)
    s = 1j * f
    wide = (5e6 / s) ** 2 * (1 + s / 1e6)                 # PM ~88 deg
    narrow = (2e6 / s) ** 2 * (1 + s / 1e6)               # PM ~75 deg, lower crossover
    for first, second in ((wide, narrow), (narrow, wide)):
        save(tmp_path / "loop_0.25m.txt", f, first.real, first.imag)
        save(tmp_path / "loop_1.5m.txt", f, second.real, second.imag)
        r = post("loops", tmp_path)
        assert r.returncode == 0, r.stdout
        got = figures(r.stdout)
        assert got["pm_deg"] == pytest.approx(min(got["pm_0p25m_deg"], got["pm_1p5m_deg"]))
        assert got["pm_deg"] == pytest.approx(math.degrees(math.atan(got["fc_hz"] / 1e6)), abs=0.5)
        assert 4e6 < got["fc_hz"] < 6e6                   # the narrow loop's crossover, not 25 MHz


def test_loops_without_files_or_with_a_garbled_one_fails(tmp_path):
    r = post("loops", tmp_path)
    assert r.returncode != 0 and "no loop_" in r.stdout
    (tmp_path / "loop_0.5m.txt").write_text("1e3 x 1e3 0\n")
    assert post("loops", tmp_path).returncode != 0


# ---- modes ----------------------------------------------------------------------

def write_modes(path, word=("11", "11", "10", "01"), strobes=(1.96e-6, 4.96e-6, 8.96e-6, 10.96e-6),
                off_src_rate=20e3, src_tail=0.03, src_tau=0.1e-6, src_offset=0.0, src_dip=0.0, mid_rail=False, lag=0.1e-6,
                changes=(0.5e-6, 2e-6, 5e-6, 9e-6), normal_slope=0.0):
    """Normal mode holds 0.553 V with the sink carrying 0.9 mA until SRC starts at 0.5 us. SRC
    settles into 10 mV after src_tau ln 3 (or, with src_dip, dips once the tester's load arrives
    and settles 0.1 us ln 3 after it), SNK after 0.2 us ln 4; OFF_SRC rises at 20 mV/us from
    0.552 V (0.585 V after 1.65 us), OFF falls at 90 mV/us (0.515 V after 1.3 us). The state
    marker steps at each change and the tester's load follows `lag` later."""
    t = np.arange(0, 11e-6 + 1e-13, 1e-9)
    n, a, b, c = changes + (11e-6,) * (4 - len(changes))
    la, lb, lc, ld = (x + lag for x in (n, a, b, c))
    iload = np.interp(t, [0, la, la + 1e-9, lb, lb + 1e-9, lc, lc + 1e-9, ld, ld + 1e-9, 11e-6],
                      [0, 0, 1e-3, 1e-3, -0.5e-3, -0.5e-3, -0.25e-3, -0.25e-3, 0.5e-3, 0.5e-3])
    state = sum(np.clip((t - x) / 1e-10, 0, 1) for x in changes)
    v = np.empty_like(t)
    # each state's level starts once the marker's edge has ended, on the sample after the change
    n1, a1, b1, c1 = (x + 1.5e-9 for x in (n, a, b, c))
    s = t < n1
    v[s] = 0.553 + normal_slope * (t[s] - n)
    isnk = np.where(s, 0.9e-3, 0.0)
    s = (t >= n1) & (t < a1)
    v[s] = 0.55 + src_offset + src_tail * np.exp(-(t[s] - n) / src_tau)
    if src_dip:
        v[s] = np.where(t[s] < la, 0.553, 0.55 - src_dip * np.exp(-(t[s] - la) / 0.1e-6))
    s = (t >= a1) & (t < b1)
    v[s] = 0.55 - 0.04 * np.exp(-(t[s] - a) / 0.2e-6)
    s = (t >= b1) & (t < c1)
    v[s] = 0.552 + off_src_rate * (t[s] - b)
    top = 0.552 + off_src_rate * (c - b)
    s = t >= c1
    v[s] = top - 90e3 * (t[s] - c)
    clk = np.zeros_like(t)
    above, below = np.zeros_like(t), np.zeros_like(t)
    for k, ts in enumerate(strobes):
        clk[(t >= ts) & (t < ts + 10e-9)] = 1.2
        after = t >= ts + 3e-9
        above[after] = 1.2 * int(word[k][0])
        below[after] = 1.2 * int(word[k][1])
    if mid_rail:
        below[t >= strobes[2] + 3e-9] = 0.6
    save(path, t, v, iload, clk, above, below, state, np.zeros_like(t), isnk)


def test_modes_known_figures(tmp_path):
    write_modes(tmp_path / "modes.txt")
    r = post("modes", tmp_path)
    assert r.returncode == 0, r.stdout
    f = figures(r.stdout)
    assert f["vout_normal_v"] == pytest.approx(0.553, abs=1e-4)
    assert f["normal_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["isnk_normal_ma"] == pytest.approx(0.9, abs=1e-4)
    assert f["isrc_normal_ma"] == pytest.approx(0.0, abs=1e-6)
    assert f["settle_src_ns"] == pytest.approx(1e2 * math.log(3), abs=1.5)
    assert f["vout_min_src_v"] == pytest.approx(0.55, abs=1e-4)
    assert f["settle_snk_ns"] == pytest.approx(2e2 * math.log(4), abs=1.5)
    assert f["slope_off_src_mv_per_us"] == pytest.approx(20.0, rel=1e-3)
    assert f["slope_off_mv_per_us"] == pytest.approx(-90.0, rel=1e-3)
    assert f["t_exit_off_src_ns"] == pytest.approx(1650.0, abs=1.0)
    assert f["t_exit_off_ns"] == pytest.approx(1300.0, abs=1.0)
    assert f["vout_max_off_src_v"] == pytest.approx(0.632, abs=1e-4)
    assert f["vout_min_off_v"] == pytest.approx(0.452, abs=1e-4)
    assert f["cnode_nf"] == pytest.approx(0.5e-3 / 90e3 * 1e9, rel=2e-3)
    assert "word: 11 11 10 01" in r.stdout and f["word_ok"] == 1


def test_modes_src_settling_counts_the_tester_lag(tmp_path):
    # VOUT stays in the band until the load arrives 100 ns after the state change, dips 30 mV
    # and is back inside 0.1 us ln 3 later: the settling runs from the state change
    write_modes(tmp_path / "modes.txt", src_dip=0.03)
    r = post("modes", tmp_path)
    assert r.returncode == 0, r.stdout
    f = figures(r.stdout)
    assert f["settle_src_ns"] == pytest.approx(100 + 1e2 * math.log(3), abs=1.5)
    assert f["vout_min_src_v"] == pytest.approx(0.52, abs=1e-3)


def test_modes_wrong_word(tmp_path):
    # the two both-off verdicts swapped: a stuck or swapped comparator output
    write_modes(tmp_path / "modes.txt", word=("11", "11", "01", "10"))
    r = post("modes", tmp_path)
    assert r.returncode == 0, r.stdout
    assert "word: 11 11 01 10" in r.stdout and figures(r.stdout)["word_ok"] == 0


@pytest.mark.parametrize("kwargs,says", [
    (dict(mid_rail=True), "of the rail"),                                     # a verdict read between rails
    (dict(strobes=(1.96e-6, 4.96e-6, 8.96e-6)), "one strobe in each"),       # a strobe missing
    (dict(strobes=(0.3e-6, 4.96e-6, 8.96e-6, 10.96e-6)), "one strobe in each"),  # strobed in normal mode
    (dict(strobes=(1.96e-6, 4.96e-6, 6.5e-6, 10.96e-6)), "before the off_src strobe"),  # strobed before the exit
    (dict(off_src_rate=5e3), "before the off_src strobe"),                   # too slow to leave the window
    (dict(off_src_rate=-5e3), "wrong way"),                                  # a sink that leaks
    (dict(src_offset=0.012), "outside"),                                     # SRC settles 12 mV off
    (dict(lag=0.6e-6), "does not follow"),                                   # the tester's load far behind
    (dict(lag=-50e-9), "does not follow"),                                   # the load ahead of the state change
    (dict(normal_slope=10e3), "not settled when SRC starts"),                # 0.8 mV a period before SRC
    (dict(changes=(0.2e-6, 2e-6, 5e-6, 9e-6)), "of normal mode before SRC"),  # lead-in under 4 periods
    (dict(changes=(2e-6, 5e-6, 9e-6)), "expected 4 state changes"),          # SRC from the start, no entry
])
def test_modes_refuses(tmp_path, kwargs, says):
    write_modes(tmp_path / "modes.txt", **kwargs)
    r = post("modes", tmp_path)
    assert r.returncode != 0 and says in r.stdout, r.stdout
    assert "word_ok" not in r.stdout


def test_modes_settling_too_close_to_the_strobe_is_refused(tmp_path):
    # SRC inside the band only 0.69 us before its strobe, after 0.77 us of settling
    write_modes(tmp_path / "modes.txt", src_tau=0.7e-6)
    r = post("modes", tmp_path)
    assert r.returncode != 0 and "inside the band for" in r.stdout, r.stdout


def test_modes_missing_and_garbled_input(tmp_path):
    r = post("modes", tmp_path)
    assert r.returncode != 0 and "cannot read" in r.stdout
    (tmp_path / "modes.txt").write_text("0 0.55 0 1e-3 0 0 0 x 0 0 0 0 0 0 0 0\n")
    r = post("modes", tmp_path)
    assert r.returncode != 0 and "not numbers" in r.stdout
    # a file of the bench before the pass currents were written
    (tmp_path / "modes.txt").write_text("0 0.55 0 1e-3 0 0 0 0 0 0 0 0\n")
    r = post("modes", tmp_path)
    assert r.returncode != 0 and "expected 16 columns" in r.stdout


# ---- testmode -------------------------------------------------------------------

def write_testmode(path, word=0b11_11_10_01, t_done=14.4e-6, t_release=16e-6, t_end=17.3e-6,
                   restore=60e-9, strobes=(1.6e-6, 3.0e-6, 10.3e-6, 14.3e-6), done_after=1.0,
                   snk_after=1.0, pass_level=None, load_step=1e-3, late=(0.0, 0.0), t_src=0.36e-6,
                   entry_slope=0.0, states=True):
    """TEST_EN high from 0.3 us to t_release; SRC entered at t_src (STATE 001, then SNK 011 at
    1.7 us, OFF_SRC 111 at 3.1 us, OFF 110 at 10.3 us and END 100 at t_done); DONE, PASS and
    WORD set at t_done; CONV_EN low from t_src until `restore` after the release. Levels are
    fractions of 1.2 V. The load is the domain's 20 uA, and `load_step` more from 0.1 us after
    the release. VOUT is 0.55 V in normal mode, moving at entry_slope up to t_src, and 0.551 V
    after the release, moved by late[0] over the last six 80 ns periods but three and by
    late[1] over the last three."""
    t = np.arange(0, t_end + 1e-13, 1e-9)
    vdd = 1.2
    test = (t >= 0.3e-6) & (t < t_release)
    after = t >= t_done
    released = t >= t_release
    vout = np.where(after & ~released, 0.53, np.where(released, 0.551, 0.55))
    vout = vout + np.where(t < t_src, entry_slope * (t - t_src), 0.0)
    vout = vout + np.where((t >= t_end - 6 * 80e-9) & (t < t_end - 3 * 80e-9), late[0], 0.0)
    vout = vout + np.where(t >= t_end - 3 * 80e-9, late[1], 0.0)
    iload = 20e-6 + np.where(t >= t_release + 0.1e-6, load_step, 0.0)
    cols = {"vout": vout, "test_en": vdd * test, "iload": iload}
    cols["done"] = vdd * after * np.where(released, done_after, 1.0)
    cols["pass"] = vdd * after * (pass_level if pass_level is not None else float(word == 0b11111001))
    for k in range(7, -1, -1):
        cols[f"word_{k}"] = vdd * after * ((word >> k) & 1)
    cols["conv_en"] = vdd * ((t < t_src) | (t >= t_release + restore))
    cols["src_en"] = vdd * ((t < 1.7e-6) | after)
    cols["snk_en"] = vdd * (((t < t_src) | ((t >= 1.7e-6) & (t < 3.1e-6)) | after)
                            * np.where(released, snk_after, 1.0))
    cols["clk_cmp"] = vdd * np.any([(t >= s) & (t < s + 20e-9) for s in strobes], axis=0)
    idle = (t < t_src) | (t >= t_release + restore)
    cols["state_0"] = vdd * (~idle & (t < 10.3e-6))
    cols["state_1"] = vdd * (~idle & (t >= 1.7e-6) & (t < t_done))
    cols["state_2"] = vdd * (~idle & (t >= 3.1e-6))
    if not states:
        for k in range(3):
            cols[f"state_{k}"] = np.zeros_like(t)
    names = ["vout", "test_en", "done", "pass"] + [f"word_{k}" for k in range(7, -1, -1)] + \
            ["conv_en", "src_en", "snk_en", "clk_cmp", "state_2", "state_1", "state_0", "iload"]
    save(path, t, *[cols[n] for n in names])


def test_testmode_good_part(tmp_path):
    write_testmode(tmp_path / "testmode.txt")
    r = post("testmode", tmp_path)
    assert r.returncode == 0, r.stdout
    f = figures(r.stdout)
    assert f["vout_before_src_v"] == pytest.approx(0.55, abs=1e-5)
    assert f["drift_before_src_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["pass"] == 1 and f["word"] == 249
    assert (f["word_src"], f["word_snk"], f["word_off_src"], f["word_off"]) == (3, 3, 2, 1)
    assert f["done_us"] == pytest.approx(14.1, abs=2e-3)
    assert f["strobes"] == 4
    assert f["restore_ns"] == pytest.approx(60, abs=1.5)
    assert f["normal_mode"] == 1 and f["result_kept"] == 1
    assert f["vout_release_v"] == pytest.approx(0.53, abs=1e-4)
    assert f["vout_end_v"] == pytest.approx(0.551, abs=1e-4)
    assert f["load_after_release_us"] == pytest.approx(1.2, abs=2e-3)
    assert f["vout_normal_err_mv"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("late,err", [
    ((0.014, -0.021), -20.0),           # the larger error last, below
    ((-0.021, 0.014), -20.0),           # ...first
    ((0.029, -0.011), 30.0),            # above the window, then back
])
def test_testmode_normal_mode_error_is_the_worst_period(tmp_path, late, err):
    write_testmode(tmp_path / "testmode.txt", late=late)
    r = post("testmode", tmp_path)
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["vout_normal_err_mv"] == pytest.approx(err, abs=0.05)


@pytest.mark.parametrize("word,pairs", [
    (0b11_10_10_01, (3, 2, 2, 1)),      # the sink dead in SNK
    (0b11_11_01_10, (3, 3, 1, 2)),      # the both-off verdicts swapped
])
def test_testmode_failing_word(tmp_path, word, pairs):
    write_testmode(tmp_path / "testmode.txt", word=word)
    r = post("testmode", tmp_path)
    assert r.returncode == 0, r.stdout
    f = figures(r.stdout)
    assert f["pass"] == 0 and f["word"] == word
    assert (f["word_src"], f["word_snk"], f["word_off_src"], f["word_off"]) == pairs


def test_testmode_normal_mode_and_result_after_release(tmp_path):
    write_testmode(tmp_path / "testmode.txt", done_after=0.0, snk_after=0.0)
    r = post("testmode", tmp_path)
    assert r.returncode == 0, r.stdout
    f = figures(r.stdout)
    assert f["pass"] == 1 and f["normal_mode"] == 0 and f["result_kept"] == 0


@pytest.mark.parametrize("kwargs,says", [
    (dict(t_done=17.5e-6), "DONE never rises"),
    (dict(t_release=17e-6, t_end=16.5e-6), "does not fall after DONE"),
    (dict(t_release=14.405e-6), "too soon after DONE"),
    (dict(pass_level=0.5), "pass reads 50 %"),
    (dict(restore=1.5e-6), "CONV_EN does not rise"),
    (dict(t_end=16.065e-6), "before normal mode"),
    (dict(t_release=14.5e-6), "shorter than the VOUT average"),
    (dict(t_end=16.2e-6), "shorter than the VOUT average"),
    (dict(t_end=16.9e-6), "less than 1000 ns"),                   # the load held 0.8 us
    (dict(load_step=0.5e-3), "one 1 mA load step"),               # the wrong load after release
    (dict(load_step=0.0), "one 1 mA load step"),                  # no load after release
    (dict(entry_slope=-10e3), "not settled when SRC starts"),     # 0.8 mV a period down into SRC
    (dict(entry_slope=10e3), "not settled when SRC starts"),      # ...and up
    (dict(t_src=0.31e-6), "of normal mode before SRC"),           # SRC 10 ns after TEST_EN
    (dict(states=False), "never reads SRC"),                      # STATE not written
])
def test_testmode_refuses(tmp_path, kwargs, says):
    write_testmode(tmp_path / "testmode.txt", **kwargs)
    r = post("testmode", tmp_path)
    assert r.returncode != 0 and says in r.stdout, r.stdout
    assert "pass =" not in r.stdout


def test_testmode_missing_and_garbled_input(tmp_path):
    r = post("testmode", tmp_path)
    assert r.returncode != 0 and "cannot read" in r.stdout
    (tmp_path / "testmode.txt").write_text("0 0.55 0 x\n")
    r = post("testmode", tmp_path)
    assert r.returncode != 0 and "not numbers" in r.stdout


# ---- noload ---------------------------------------------------------------------

def noload_wave(t, tail):
    iload = np.interp(t, [0, 0.5e-6, 0.501e-6, 1.5e-6, 1.501e-6, 8e-6], [0, 0, 50e-6, 50e-6, 0, 0])
    return 0.55 + tail, iload


def test_noload_decaying_tail(tmp_path):
    t = np.arange(0, 8e-6 + 1e-13, 1e-9)
    v, i = noload_wave(t, 10e-3 * np.exp(-np.maximum(t - 1.5e-6, 0) / 1e-6))
    save(tmp_path / "noload.txt", t, v, i)
    r = post("noload", tmp_path)
    assert r.returncode == 0, r.stdout
    f = figures(r.stdout)
    assert f["vout_pp_mv"] == pytest.approx(10 * (math.exp(-4.5) - math.exp(-6.5)), rel=1e-3)
    assert f["vout_pp_prior_mv"] == pytest.approx(10 * (math.exp(-2.5) - math.exp(-4.5)), rel=1e-3)
    assert f["crossings"] == 1                  # ends below the last window's mean, once


def test_noload_limit_cycle(tmp_path):
    # 1 mV, 1 MHz from the kick on: 13 zeros of the sine between 1.5 and 8 us
    t = np.arange(0, 8e-6 + 1e-13, 1e-9)
    v, i = noload_wave(t, 1e-3 * np.sin(2 * math.pi * 1e6 * t + 0.3) * (t > 1.5e-6))
    save(tmp_path / "noload.txt", t, v, i)
    r = post("noload", tmp_path)
    assert r.returncode == 0, r.stdout
    f = figures(r.stdout)
    assert f["vout_pp_mv"] == pytest.approx(2.0, abs=1e-3)
    assert f["vout_pp_prior_mv"] == pytest.approx(2.0, abs=1e-3)
    assert f["crossings"] == 13


def test_noload_refuses(tmp_path):
    r = post("noload", tmp_path)
    assert r.returncode != 0 and "cannot read" in r.stdout
    t = np.arange(0, 8e-6 + 1e-13, 1e-9)
    save(tmp_path / "noload.txt", t, np.full_like(t, 0.55), np.zeros_like(t))
    r = post("noload", tmp_path)
    assert r.returncode != 0 and "kick" in r.stdout
    # a run too short for two windows after the kick
    t = np.arange(0, 4e-6 + 1e-13, 1e-9)
    v, i = noload_wave(t, np.zeros_like(t))
    save(tmp_path / "noload.txt", t, v, i)
    r = post("noload", tmp_path)
    assert r.returncode != 0 and "before the kick ends" in r.stdout


# ---- thevenin and the dead-zone centre -------------------------------------------

def write_thevenin(path, first, second, voc=0.6, rout=50.0, tau=0.2e-6):
    """Two plateaus of 3 us with a 12.5 MHz ripple; VOUT approaches VOC - I Rout with tau."""
    t = np.arange(0, 6e-6 + 1e-13, 0.5e-9)
    iload = np.interp(t, [0, 3e-6, 3.001e-6, 6e-6], [first, first, second, second])
    target = voc - iload * rout
    v = np.empty_like(t)
    a = t < 3e-6
    v[a] = target[a] + (0.55 - target[0]) * np.exp(-t[a] / tau)
    v[~a] = target[~a] + (target[0] - target[-1]) * np.exp(-(t[~a] - 3e-6) / tau)
    v += 2e-3 * np.sin(2 * math.pi * 12.5e6 * t)
    save(path, t, v, iload)


@pytest.mark.parametrize("first,second", [(0.5e-3, 1.5e-3), (1.5e-3, 0.5e-3)])
def test_thevenin_known_source_in_both_orders(tmp_path, first, second):
    write_thevenin(tmp_path / "thevenin.txt", first, second, voc=0.6, rout=50.0)
    r = post("thevenin", tmp_path, "--vdd", "1.2")
    assert r.returncode == 0, r.stdout
    f = figures(r.stdout)
    assert f["voc_v"] == pytest.approx(0.6, abs=2e-4)
    assert f["rout_ohm"] == pytest.approx(50.0, abs=0.2)
    assert f["vin_centre_v"] == pytest.approx(1.2, abs=1e-3)


def test_centre_vin():
    from measure import post as P
    assert P.centre_vin(1.2, 0.6, 50.0) == pytest.approx(1.2)
    # VOC 0.541 V at 1.08 V and 54.07 ohm: VOC must rise 63 mV, so VIN by twice that
    assert P.centre_vin(1.08, 0.541, 54.07) == pytest.approx(1.20614, abs=1e-5)
    assert P.centre_vin(1.32, 0.6583, 55.31) == pytest.approx(1.21402, abs=1e-5)


def test_thevenin_refuses(tmp_path):
    r = post("thevenin", tmp_path)
    assert r.returncode != 0 and "cannot read" in r.stdout
    # still settling in the averaging window
    write_thevenin(tmp_path / "thevenin.txt", 0.5e-3, 1.5e-3, tau=1.5e-6)
    r = post("thevenin", tmp_path)
    assert r.returncode != 0 and "drifts" in r.stdout
    # VOUT rising with load: no converter
    write_thevenin(tmp_path / "thevenin.txt", 0.5e-3, 1.5e-3, rout=-50.0)
    r = post("thevenin", tmp_path)
    assert r.returncode != 0 and "not a converter" in r.stdout
    # one plateau only
    write_thevenin(tmp_path / "thevenin.txt", 1e-3, 1e-3)
    r = post("thevenin", tmp_path)
    assert r.returncode != 0 and "two load plateaus" in r.stdout


# ---- Switching ripple -----------------------------------------------------------------------

def sawtooth(t, pp=1e-3, drift_per_period=0.0):
    """Four teeth a period: a 0.5 ns rise, then a linear fall, on 0.55 V with a steady drift."""
    x = (t % 20e-9) / 20e-9
    tooth = np.where(x < 0.025, x / 0.025, 1 - (x - 0.025) / 0.975) * pp
    return 0.55 + tooth + drift_per_period * t / 80e-9


def test_switching_ripple_removes_drift_not_the_tooth():
    from measure import post as P
    t = np.arange(0, 3e-6, 0.05e-9)
    rip, plain, t0 = P.switching_ripple(t, sawtooth(t, 1e-3, 0.2e-3), float(t[-1]))
    assert rip == pytest.approx(1e-3, rel=0.02)
    assert plain == pytest.approx(1e-3 + 0.8e-3, rel=0.03)            # four periods of 0.2 mV drift
    assert t0 == pytest.approx(t[-1] - 320e-9)
    # the same tooth falling the other way round, without drift: a fit to the samples would tilt it
    rev = 1.1 - sawtooth(t, 2e-3)
    assert P.switching_ripple(t, rev, float(t[-1]))[0] == pytest.approx(2e-3, rel=0.02)


def test_switching_ripple_refuses_an_unsettled_run():
    from measure import post as P
    from measure import waveform as M
    t = np.arange(0, 1e-6, 0.05e-9)
    with pytest.raises(M.MeasureError, match="not settled"):
        P.switching_ripple(t, sawtooth(t, 1e-3, 0.8e-3), float(t[-1]))


def test_ripple_post_known_and_garbled(tmp_path):
    t = np.arange(0, 3e-6, 0.05e-9)
    cols = [sawtooth(t, 1.5e-3, 0.1e-3), np.full_like(t, 1e-3), np.full_like(t, 1.2),
            np.full_like(t, 0.5e-3), np.full_like(t, 0.2e-3), np.zeros_like(t)]
    np.savetxt(tmp_path / "ripple.txt", np.column_stack([c for y in cols for c in (t, y)]))
    r = post("ripple", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f["ripple_mv"] == pytest.approx(1.5, rel=0.02)
    assert f["isrc_ma"] == pytest.approx(0.2, rel=1e-6) and f["isnk_ma"] == 0
    (tmp_path / "ripple.txt").write_text("0 0.55 0 1e-3\n")
    r = post("ripple", tmp_path)
    assert r.returncode != 0 and "ripple_mv" not in r.stdout
