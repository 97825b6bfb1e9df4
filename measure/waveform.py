# -----------------------------------------------------------------------------
# waveform.py    Waveform measurements for the bench post scripts
# -----------------------------------------------------------------------------
"""Waveform measurements of cumreg's benches: product code, tested in tests/test_waveform.py.

The decks write their waveforms with ngspice's `wrdata` (a time column before every vector). These
functions read that file and measure averages over whole periods, peak-to-peak ripple, settling,
Fourier components and the figures built from them. Each raises MeasureError when its input is
missing, garbled or too short; nothing here returns a figure it could not measure.
"""
import math

import numpy as np


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding len(names) vectors; return {'t': t, name: values}."""
    try:
        with open(path) as f:
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read waveform file {path}: {e}") from None
    if not rows:
        raise MeasureError(f"{path}: empty waveform file")
    ncols = 2 * len(names)
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError:
        raise MeasureError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != ncols:
        raise MeasureError(f"{path}: expected {ncols} columns for {names}, got {data.shape[1:]}")
    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], t, rtol=1e-9, atol=1e-18):
            raise MeasureError(f"{path}: time columns disagree")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    out = {"t": t}
    for k, n in enumerate(names):
        out[n] = data[:, 2 * k + 1]
    return out


def _window(t, t0, t1):
    if not (t1 > t0):
        raise MeasureError(f"empty window {t0}..{t1}")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the run {t[0]:.4g}..{t[-1]:.4g} s")


def _clip(t, v, t0, t1):
    """Samples of v on [t0, t1], with the ends interpolated in."""
    _window(t, t0, t1)
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return tt, vv


def average(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoid rule on the simulator's own steps."""
    tt, vv = _clip(t, v, t0, t1)
    return float(np.trapezoid(vv, tt) / (t1 - t0))


def period_averages(t, v, t0, t1, period):
    """Averages over each whole period from t0; the last partial period is dropped."""
    n = int(math.floor((t1 - t0) / period + 1e-9))
    if n < 1:
        raise MeasureError(f"window {t1 - t0:.4g} s is shorter than one period {period:.4g} s")
    return np.array([average(t, v, t0 + k * period, t0 + (k + 1) * period) for k in range(n)])


def settled_start(t, v, t0, t1, period, drift=0.5e-3, need=3):
    """First period start after t0 from which `need` consecutive per-period averages move by less
    than `drift` each; raises if the signal never settles inside [t0, t1]."""
    avg = period_averages(t, v, t0, t1, period)
    run = 0
    for k in range(1, len(avg)):
        run = run + 1 if abs(avg[k] - avg[k - 1]) < drift else 0
        if run >= need:
            return t0 + (k - need) * period
    raise MeasureError(f"not settled to {drift * 1e3:.2g} mV per period within {t0:.4g}..{t1:.4g} s")


def ripple_pp(t, v, t0, t1):
    """Peak-to-peak of v over [t0, t1]."""
    _tt, vv = _clip(t, v, t0, t1)
    return float(np.max(vv) - np.min(vv))


def fourier(t, v, freq, t0, t1):
    """Complex amplitude of v at freq over [t0, t1]: (2/T) integral v e^(-j w t) dt. The window must
    hold a whole number of periods of freq."""
    cycles = (t1 - t0) * freq
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"window holds {cycles:.6g} periods of {freq:.6g} Hz, not a whole number")
    tt, vv = _clip(t, v, t0, t1)
    # refine on a fine uniform grid so that sparse simulator steps do not bias the integral
    n = max(len(tt) * 4, int(round(cycles)) * 400)
    tg = np.linspace(t0, t1, n)
    vg = np.interp(tg, tt, vv)
    w = 2 * math.pi * freq
    return complex(2.0 / (t1 - t0) * np.trapezoid(vg * np.exp(-1j * w * tg), tg))


def rejection_db(t, vin, vout, freq, t0, t1):
    """Rejection of an input tone: 20 log10(|VIN(f)| / |VOUT(f)|) over one window."""
    a_in = abs(fourier(t, vin, freq, t0, t1))
    a_out = abs(fourier(t, vout, freq, t0, t1))
    if a_in <= 0:
        raise MeasureError("no input tone found")
    if a_out <= 0:
        raise MeasureError("output tone is exactly zero: the waveform is not a simulation")
    return 20 * math.log10(a_in / a_out)


def worst_error(values, target):
    """The largest |value - target| of several plateaus, with its sign kept."""
    if len(values) == 0:
        raise MeasureError("no plateau to judge")
    errs = [v - target for v in values]
    return max(errs, key=abs)


def first_crossing(t, v, level, t0, rising=True):
    """First time at or after t0 when v crosses level in the given direction (linear interpolation)."""
    i0 = int(np.searchsorted(t, t0))
    for i in range(max(i0, 1), len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {t0:.4g} s")


def steps(t, i, min_step):
    """Times at which a piecewise-constant stimulus (a load current) steps by more than min_step,
    taken at the middle of each edge, with the level after each step; returns [(t_step, before,
    after)]. The edges are found from the samples: an edge is a run of samples that changes."""
    if len(t) < 2:
        raise MeasureError("too few samples to find steps")
    out = []
    k = 0
    n = len(t)
    while k < n - 1:
        if abs(i[k + 1] - i[k]) > 1e-3 * min_step:
            a = k
            while k < n - 1 and abs(i[k + 1] - i[k]) > 1e-3 * min_step:
                k += 1
            before, after = float(i[a]), float(i[k])
            if abs(after - before) >= min_step:
                out.append((float(0.5 * (t[a] + t[k])), before, after))
        k += 1
    return out


def overlap(i_a, i_b):
    """Largest current that two devices carry at once: max over time of min(|i_a|, |i_b|)."""
    if len(i_a) != len(i_b) or len(i_a) == 0:
        raise MeasureError("overlap needs two currents of equal, non-zero length")
    return float(np.max(np.minimum(np.abs(i_a), np.abs(i_b))))


def loop_margin(freq, loop):
    """Crossover frequency and phase margin of a loop gain T(f) (complex, sampled on increasing
    frequencies): fc where |T| first falls through 1, PM = 180 deg + arg T(fc), with the phase
    unwrapped from the lowest frequency. Raises if |T| never crosses 1."""
    f = np.asarray(freq, dtype=float)
    T = np.asarray(loop, dtype=complex)
    if len(f) < 2 or len(f) != len(T) or np.any(np.diff(f) <= 0):
        raise MeasureError("loop gain needs increasing frequencies and one value each")
    mag = np.abs(T)
    ph = np.unwrap(np.angle(T))
    # negative feedback starts at or below 0 deg, so keep the low-frequency phase in (-360, 0]
    ph = ph - 2 * math.pi * math.ceil(ph[0] / (2 * math.pi) - 1e-9) if ph[0] > 0 else ph
    for k in range(1, len(f)):
        if mag[k - 1] >= 1.0 > mag[k]:
            lm0, lm1 = math.log10(mag[k - 1]), math.log10(mag[k])
            x = lm0 / (lm0 - lm1)
            lf = math.log10(f[k - 1]) + x * (math.log10(f[k]) - math.log10(f[k - 1]))
            p = ph[k - 1] + x * (ph[k] - ph[k - 1])
            return 10 ** lf, 180.0 + math.degrees(p)
    raise MeasureError("|T| never falls through 1 in the swept range")


def read_figures(path):
    """Read a post script's log of 'name = number' lines; return {name: value}.

    Every non-empty line must be one figure, and no name may repeat.
    """
    try:
        with open(path) as f:
            lines = [line.strip() for line in f if line.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read figures file {path}: {e}") from None
    if not lines:
        raise MeasureError(f"{path}: no figures")
    figures = {}
    for line in lines:
        name, sep, value = (part.strip() for part in line.partition("="))
        if not sep or not name or " " in name:
            raise MeasureError(f"{path}: not a figure line: {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{path}: {name} is not finite")
        if name in figures:
            raise MeasureError(f"{path}: {name} appears twice")
        figures[name] = number
    return figures
