"""The load bench's post script on a waveform with known figures, and with no source crossing."""
import math
import subprocess
import sys
import os

import numpy as np
import pytest
from conftest import ROOT


def write_load(path, with_source=True):
    t = np.arange(0, 7.5e-6 + 1e-13, 0.5e-9)
    ts, tb = 2.5e-6, 5.0e-6
    iload = np.where(t < ts, 0.5e-3, np.where(t < tb, 1.5e-3, 1.0e-3))
    # edges of 1 ns, as the deck's
    iload = np.interp(t, [0, ts, ts + 1e-9, tb, tb + 1e-9, t[-1]], [0.5e-3, 0.5e-3, 1.5e-3, 1.5e-3, 1.0e-3, 1.0e-3])
    v = np.empty_like(t)
    p1 = t < ts
    v[p1] = 0.552 + 0.001 * np.sin(2 * math.pi * 50e6 * t[p1])          # 0.552 V average, 2 mV pp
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
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "load", "--dir", str(d)],
                          capture_output=True, text=True)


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


def test_load_missing_waveform_fails(tmp_path):
    r = run_post(tmp_path)
    assert r.returncode != 0 and "cannot read" in r.stdout


def run_ldo_dc(d):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "ldo_dc", "--dir", str(d)],
                          capture_output=True, text=True)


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
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), what, "--dir", str(d), *extra],
                          capture_output=True, text=True)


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


def test_psrr_known_rejection_and_tone_checks(tmp_path):
    t = np.arange(0, 9e-6 + 1e-13, 0.5e-9)
    on = t >= 6e-6
    tone = np.where(on, np.sin(2 * math.pi * 1e6 * (t - 6e-6)), 0.0)
    vsrc = 1.2 + 0.02 * tone
    vout = 0.55 + 0.005 * tone                                  # a quarter: 12.04 dB
    save(tmp_path / "psrr.txt", t, vout, vsrc, vsrc)
    r = post("psrr", tmp_path, "--t-on", "6e-6")
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["psrr_db"] == pytest.approx(12.04, abs=0.05)
    # told the wrong tone start: refused
    assert post("psrr", tmp_path, "--t-on", "5e-6").returncode != 0
    # drifting before the tone: refused
    # 3 mV over the 6 us before the tone: the two 2 us averages differ by 1 mV (rule: < 0.5 mV)
    save(tmp_path / "psrr.txt", t, vout + np.where(t < 6e-6, 3e-3 * t / 6e-6, 3e-3), vsrc, vsrc)
    r = post("psrr", tmp_path, "--t-on", "6e-6")
    assert r.returncode != 0 and "not settled" in r.stdout


def test_iq_average_of_the_last_window(tmp_path):
    t = np.arange(0, 2.5e-6, 1e-9)
    iin = np.where(t < 0.5e-6, 200e-6, 40e-6)                  # start-up transient, then 40 uA
    save(tmp_path / "iq.txt", t, iin)
    r = post("iq", tmp_path)
    assert r.returncode == 0, r.stdout
    assert figures(r.stdout)["iin_ua"] == pytest.approx(40.0, abs=0.1)


def test_loop_margin_from_the_deck_file(tmp_path):
    f = np.logspace(3, 9, 241)
    T = (5e6 / (1j * f)) ** 2 * (1 + 1j * f / 1e6)
    save(tmp_path / "loop.txt", f, T.real, T.imag)
    r = post("loop", tmp_path)
    assert r.returncode == 0, r.stdout
    got = figures(r.stdout)
    assert got["fc_hz"] == pytest.approx(25.02e6, rel=5e-3)
    assert got["pm_deg"] == pytest.approx(math.degrees(math.atan(got["fc_hz"] / 1e6)), abs=0.5)
