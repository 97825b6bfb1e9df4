# -----------------------------------------------------------------------------
# test_waveform.py    Waveform measurements on signals with known answers
# -----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest
from conftest import CASES
from measure import waveform as M


def sine(f, amp, off=0.0, phase=0.0, t1=4e-6, n=40001):
    t = np.linspace(0, t1, n)
    return t, off + amp * np.sin(2 * math.pi * f * t + phase)


def test_average_of_a_ramp_on_uneven_steps():
    t = np.array([0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    v = 2.0 * t / 10e-9          # 0 to 2 V, averages 1 V and 0.5 V
    assert M.average(t, v, 0, 10e-9) == pytest.approx(1.0, rel=1e-12)
    assert M.average(t, v, 0, 5e-9) == pytest.approx(0.5, rel=1e-12)


def test_period_averages_remove_a_whole_period_ripple():
    t, v = sine(12.5e6, 0.01, off=0.55)
    avg = M.period_averages(t, v, 0, 4e-6, 80e-9)
    assert len(avg) == 50
    assert np.max(np.abs(avg - 0.55)) < 1e-6


def test_ripple_pp_known_and_not_half():
    t, v = sine(50e6, 0.0075, off=0.55)   # 15 mV peak-to-peak
    assert M.ripple_pp(t, v, 1e-6, 2e-6) == pytest.approx(0.015, rel=1e-3)


def test_fourier_amplitude_and_sign():
    t, v = sine(1e6, 0.02, off=1.2)
    a = M.fourier(t, v, 1e6, 1e-6, 3e-6)
    assert abs(a) == pytest.approx(0.02, rel=1e-4)
    # sine at -90 deg against the cosine reference, inverted at +90 deg
    assert np.angle(a, deg=True) == pytest.approx(-90, abs=0.1)
    t2, v2 = sine(1e6, -0.02, off=1.2)
    assert np.angle(M.fourier(t2, v2, 1e6, 1e-6, 3e-6), deg=True) == pytest.approx(90, abs=0.1)


def test_fourier_rejects_a_partial_period_window():
    t, v = sine(1e6, 0.02)
    with pytest.raises(M.MeasureError, match="whole number"):
        M.fourier(t, v, 1e6, 1e-6, 2.5e-6)


def test_rejection_db_known_and_direction():
    t, vin = sine(1e6, 0.02, off=1.2)
    _, vout = sine(1e6, 0.005, off=0.55, phase=1.0)     # a quarter of the input, +12.04 dB
    assert M.rejection_db(t, vin, vout, 1e6, 1e-6, 3e-6) == pytest.approx(20 * math.log10(4), abs=0.01)
    # swapped, a gain reads as negative rejection
    assert M.rejection_db(t, vout, vin, 1e6, 1e-6, 3e-6) == pytest.approx(-20 * math.log10(4), abs=0.01)


def test_rejection_ignores_switching_ripple_in_a_whole_window():
    t = np.linspace(0, 4e-6, 200001)
    vin = 1.2 + 0.02 * np.sin(2 * math.pi * 1e6 * t)
    vout = 0.55 + 0.004 * np.sin(2 * math.pi * 1e6 * t) + 0.01 * np.sin(2 * math.pi * 50e6 * t)
    assert M.rejection_db(t, vin, vout, 1e6, 1e-6, 3e-6) == pytest.approx(20 * math.log10(5), abs=0.02)


def test_worst_error_in_both_orders_keeps_sign():
    assert M.worst_error([0.560, 0.530, 0.552], 0.55) == pytest.approx(-0.020)
    assert M.worst_error([0.552, 0.530, 0.560], 0.55) == pytest.approx(-0.020)
    assert M.worst_error([0.540, 0.571], 0.55) == pytest.approx(0.021)
    assert M.worst_error([0.571, 0.540], 0.55) == pytest.approx(0.021)
    with pytest.raises(M.MeasureError):
        M.worst_error([], 0.55)


def test_settled_start_finds_the_end_of_an_exponential():
    t = np.linspace(0, 4e-6, 40001)
    v = 0.55 - 0.05 * np.exp(-t / 0.3e-6)
    ts = M.settled_start(t, v, 0, 4e-6, 80e-9)
    # the per-period step, 50 mV e^(-t/tau) (80/300), falls below 0.5 mV near 1.0 us
    assert 0.7e-6 < ts < 1.3e-6
    with pytest.raises(M.MeasureError, match="not settled"):
        M.settled_start(t, v, 0, 0.5e-6, 80e-9)


def test_first_crossing_rising_and_falling():
    t = np.linspace(0, 10e-9, 11)
    v = np.concatenate((np.linspace(0, 1, 6), np.linspace(0.8, 0.0, 5)))
    assert M.first_crossing(t, v, 0.5, 0, rising=True) == pytest.approx(2.5e-9)
    assert M.first_crossing(t, v, 0.5, 0, rising=False) == pytest.approx(7.5e-9)
    with pytest.raises(M.MeasureError):
        M.first_crossing(t, v, 2.0, 0)


def test_window_outside_run_fails():
    t, v = sine(1e6, 0.02)
    with pytest.raises(M.MeasureError, match="outside"):
        M.average(t, v, 3e-6, 5e-6)


def test_read_wrdata_round_trip(tmp_path):
    p = tmp_path / "w.txt"
    t = np.array([0.0, 1e-9, 2e-9])
    np.savetxt(p, np.column_stack([t, [1, 2, 3], t, [4, 5, 6]]))
    w = M.read_wrdata(str(p), ["a", "b"])
    assert list(w["a"]) == [1, 2, 3] and list(w["b"]) == [4, 5, 6]


@pytest.mark.parametrize("name,msg", [
    ("wrdata_garbled.txt", "not numbers|columns"),
    ("wrdata_time_mismatch.txt", "time"),
    ("no_such_file.txt", "cannot read"),
])
def test_read_wrdata_bad_input_fails(name, msg):
    with pytest.raises(M.MeasureError, match=msg):
        M.read_wrdata(os.path.join(CASES, name), ["a", "b"])


def test_read_wrdata_wrong_vector_count_fails(tmp_path):
    p = tmp_path / "w.txt"
    np.savetxt(p, np.column_stack([[0, 1e-9], [1, 2]]))
    with pytest.raises(M.MeasureError, match="columns"):
        M.read_wrdata(str(p), ["a", "b"])


def test_steps_found_in_order_with_levels():
    t = np.array([0, 1, 2, 2.001, 3, 4, 4.001, 5]) * 1e-6
    i = np.array([0.5, 0.5, 0.5, 1.5, 1.5, 1.5, 1.0, 1.0]) * 1e-3
    s = M.steps(t, i, 0.2e-3)
    assert len(s) == 2
    assert s[0][0] == pytest.approx(2.0005e-6) and s[0][1:] == pytest.approx((0.5e-3, 1.5e-3))
    assert s[1][0] == pytest.approx(4.0005e-6) and s[1][1:] == pytest.approx((1.5e-3, 1.0e-3))
    # a small wiggle is not a step
    assert M.steps(t, i + 1e-6 * np.sin(np.arange(8)), 0.2e-3)[0][1] == pytest.approx(0.5e-3, abs=2e-6)


def test_overlap_in_both_orders():
    a = np.array([0.0, 1e-3, 2e-3, 0.0])
    b = np.array([2e-3, 0.5e-3, 0.1e-3, 0.0])
    assert M.overlap(a, b) == pytest.approx(0.5e-3)
    assert M.overlap(b, a) == pytest.approx(0.5e-3)
    assert M.overlap(-a, b) == pytest.approx(0.5e-3)
    with pytest.raises(M.MeasureError):
        M.overlap(a, b[:2])


def two_pole(f, a0, f1, f2):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2))


def test_loop_margin_known_two_pole():
    f = np.logspace(2, 9, 1401)
    # A0 = 1e4, poles at 1 kHz and 10 MHz
    T = two_pole(f, 1e4, 1e3, 10e6)
    fc, pm = M.loop_margin(f, T)
    # |T| = 1 where (f/1e3)*sqrt(1+(f/1e7)^2) = 1e4, at 7.86 MHz, and PM = 180 - 90 - atan(0.786) = 51.8
    assert fc == pytest.approx(7.862e6, rel=2e-3)
    assert pm == pytest.approx(51.8, abs=0.3)


def test_loop_margin_two_integrators_and_zero():
    f = np.logspace(3, 9, 1201)
    s = 1j * f
    T = (5e6 / s) ** 2 * (1 + s / 1e6)        # zero at 1 MHz, crossover above it
    fc, pm = M.loop_margin(f, T)
    # |T| = 1 where (5e6/f)^2 sqrt(1+(f/1e6)^2) = 1, at 25.02 MHz, and PM = atan(fc/1 MHz) ~ 87.8 deg
    assert fc == pytest.approx(25.02e6, rel=2e-3)
    assert pm == pytest.approx(math.degrees(math.atan(fc / 1e6)), abs=0.3)
    # sign-inverted loop, positive feedback
    _, pm_bad = M.loop_margin(f, -T)
    assert abs(pm_bad - pm) == pytest.approx(180, abs=0.5)


def test_loop_margin_no_crossing_fails():
    f = np.logspace(3, 6, 31)
    with pytest.raises(M.MeasureError, match="never"):
        M.loop_margin(f, 0.5 * np.ones(31))


def test_read_figures_known():
    f = M.read_figures(os.path.join(CASES, "figures_known.log"))
    assert f == {"pout_uw": 548.903, "pin_uw": 837.214, "eff_pct": 65.563}


@pytest.mark.parametrize("text, msg", [
    (None, "cannot read"),
    ("", "no figures"),
    ("eff_pct = 6x5\n", "not a number"),
    ("eff_pct = nan\n", "not finite"),
    ("eff_pct = 60\neff_pct = 61\n", "twice"),
    ("eff pct = 60\n", "not a figure line"),
])
def test_read_figures_bad_input_fails(tmp_path, text, msg):
    p = tmp_path / "post.log"
    if text is not None:
        p.write_text(text)
    with pytest.raises(M.MeasureError, match=msg):
        M.read_figures(str(p))


def test_read_figures_garbled_case_fails():
    with pytest.raises(M.MeasureError, match="not a figure line"):
        M.read_figures(os.path.join(CASES, "figures_garbled.log"))
