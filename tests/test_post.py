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
