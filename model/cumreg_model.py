# -----------------------------------------------------------------------------
# cumreg_model.py    Equations of the hybrid regulator
# -----------------------------------------------------------------------------
"""cumreg as equations: the 2:1 converter's output resistance, open-circuit level, ripple and
losses, the LDO's dead zone and DC characteristic, and its loop gain. Every quantity is in SI
units. The parameters are a model.params.Params; model.params reads and checks them.
"""
import math

import numpy as np

from .params import ModelError


# ---- Converter: output resistance ----------------------------------------------

def r_ssl(c_fly, f_sw, cells):
    """Slow-switching limit of `cells` interleaved 2:1 series-parallel cells. Each flying capacitor
    moves half the output charge in each phase: R_SSL = 1/(4 N Cfly fsw)."""
    return 1.0 / (4.0 * cells * c_fly * f_sw)


def r_fsl(r_s1, r_s2, r_s3, r_s4, cells, duty=0.5):
    """Fast-switching limit: every switch carries half the output charge for `duty` of the period,
    R_FSL = sum(R_i (1/2)^2 / duty) / N."""
    return (r_s1 + r_s2 + r_s3 + r_s4) * 0.25 / duty / cells


def phase_time(f_sw, t_dead):
    """Time each phase conducts: half a period less one dead time."""
    t_on = 0.5 / f_sw - t_dead
    if t_on <= 0:
        raise ModelError(f"dead time {t_dead:.3g} s leaves no conduction at {f_sw:.4g} Hz")
    return t_on


def rout_exact(c_fly, f_sw, cells, r_phase1, r_phase2, t_dead=0.0):
    """Output resistance with exponential settling in each phase. Phase k charges Cfly through
    r_phasek for t_on, so a_k = exp(-t_on / (r_phasek Cfly)) and
    Rout = [1/(1 - a1) + 1/(1 - a2) - 1] / (4 N Cfly fsw).
    It is R_SSL as r -> 0 and tends to R_FSL as fsw -> infinity."""
    t_on = phase_time(f_sw, t_dead)
    settle = 0.0
    for r in (r_phase1, r_phase2):
        x = t_on / (r * c_fly) if r > 0 else math.inf
        settle += 1.0 / -math.expm1(-x)
    return (settle - 1.0) * r_ssl(c_fly, f_sw, cells)


def rout_quadrature(c_fly, f_sw, cells, r_s1, r_s2, r_s3, r_s4):
    """The usual interpolation between the two limits, sqrt(R_SSL^2 + R_FSL^2), for comparison."""
    return math.hypot(r_ssl(c_fly, f_sw, cells), r_fsl(r_s1, r_s2, r_s3, r_s4, cells))


def rout(p):
    """The model's output resistance: the exact form, with the dead time taken off each phase."""
    return rout_exact(p.c_fly, p.f_sw, p.cells, p.r_s1 + p.r_s2, p.r_s3 + p.r_s4, p.t_dead)


# ---- Converter: Thevenin source with plate parasitics --------------------------

def plate_currents(p, vin, vout):
    """Charge that the plates move each period, as currents. The top plate swings VOUT to VIN and
    hands its charge to VOUT; the bottom plate swings 0 to VOUT and dumps its charge to ground."""
    i_top = p.cells * p.f_sw * p.top_fraction * p.c_fly * (vin - vout)
    i_bot = p.cells * p.f_sw * p.bot_fraction * p.c_fly * vout
    return i_top, i_bot


def converter_line(p, vin):
    """Output current as a - b VOUT: (VIN/2 - VOUT)/Rout + I_top - I_bot."""
    r = rout(p)
    k = p.cells * p.f_sw * p.c_fly
    a = vin / (2.0 * r) + k * p.top_fraction * vin
    b = 1.0 / r + k * (p.top_fraction + p.bot_fraction)
    return a, b


def open_circuit_voltage(p, vin):
    """VIN/2 less what the plates take at no load."""
    a, b = converter_line(p, vin)
    return a / b


def converter_currents(p, vin, vout):
    """(output current, input current of the power path) at a given VOUT. The ideal 2:1 cell draws
    half its transferred current from VIN, and the top plate's charge comes from VIN."""
    r = rout(p)
    i_top, i_bot = plate_currents(p, vin, vout)
    i_transfer = (vin / 2.0 - vout) / r
    return i_transfer + i_top - i_bot, i_transfer / 2.0 + i_top


# ---- LDO: dead zone and DC characteristic --------------------------------------

def error_amplifier(p, vout):
    """EA for FB = VOUT: the OTA's rest level plus its gain times the error."""
    return p.ea_rest + p.a0 * (p.vref - vout)


def dead_zone(p):
    """The EA thresholds of INV_P (VM_P) and INV_N (VM_N) referred to VOUT through the OTA's gain:
    the source conducts below v_lo, the sink above v_hi."""
    v_lo = p.vref - (p.vm_p - p.ea_rest) / p.a0
    v_hi = p.vref + (p.ea_rest - p.vm_n) / p.a0
    return v_lo, v_hi


def curve_value(curve, ea, column):
    """A pass device's measured DC transfer at EA: column 1 is its current, 2 its G_eff = dI/dEA.
    Beyond the measured range the end values hold."""
    table = np.asarray(curve, dtype=float)
    return float(np.interp(ea, table[:, 0], table[:, column]))


def pass_currents(p, vout):
    """Source and sink currents that the LDO sets at VOUT, through EA and the measured transfers."""
    ea = error_amplifier(p, vout)
    return max(curve_value(p.src_curve, ea, 1), 0.0), max(curve_value(p.snk_curve, ea, 1), 0.0)


def regulation_point(p, vin):
    """VOUT where converter, source and sink together carry the load and the decap's leakage. Their
    sum falls with VOUT, so bisection finds the one root."""
    a, b = converter_line(p, vin)
    demand = p.load + p.i_leak

    def surplus(v):
        i_src, i_snk = pass_currents(p, v)
        return a - b * v + i_src - i_snk - demand

    lo, hi = p.vref - 0.3, p.vref + 0.3
    if surplus(lo) < 0 or surplus(hi) > 0:
        raise ModelError(f"no regulation point within {lo:.3f}..{hi:.3f} V: the load is out of reach")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if surplus(mid) > 0:
            lo = mid
        else:
            hi = mid
    v = 0.5 * (lo + hi)
    i_src, i_snk = pass_currents(p, v)
    return v, a - b * v, i_src, i_snk


def operating_point(p):
    """The regulator at p.vin and p.load. The pin's input sits r_in below the source, so the point
    is found again until the input current stops moving."""
    i_in = 0.0
    for _ in range(20):
        vin_pin = p.vin - p.r_in * i_in
        v, i_conv, i_src, i_snk = regulation_point(p, vin_pin)
        _, i_power = converter_currents(p, vin_pin, v)
        i_new = i_power + drive_current(p, vin_pin) + p.i_ctrl + i_src + p.i_q
        if abs(i_new - i_in) < 1e-12:
            break
        i_in = i_new
    regime = "source" if i_src > 1e-5 else "sink" if i_snk > 1e-5 else "converter"
    return {"vin": vin_pin, "vout": v, "i_conv": i_conv, "i_src": i_src, "i_snk": i_snk,
            "i_in": i_new, "regime": regime}


# ---- Losses and efficiency -----------------------------------------------------

def drive_current(p, vin):
    """Gate charge of every active cell's drivers, once a period, from VIN."""
    return p.cells * p.c_gate * vin * p.f_sw


def losses(p, op=None):
    """Power lost in each part, at the operating point. They add up to P_in - P_out."""
    op = op or operating_point(p)
    vin, v = op["vin"], op["vout"]
    r = rout(p)
    i_top, i_bot = plate_currents(p, vin, v)
    return {
        "conduction": (vin / 2.0 - v) ** 2 / r,
        "top_plate": i_top * (vin - v),
        "bottom_plate": i_bot * v,
        "gate_drive": drive_current(p, vin) * vin,
        "control": p.i_ctrl * vin,
        "ldo_quiescent": p.i_q * vin,
        "source": op["i_src"] * (vin - v),
        "sink": op["i_snk"] * v,
        "decap_leakage": p.i_leak * v,
    }


def efficiency(p, op=None):
    """P_out / P_in at the regulator's pins, P_out = VOUT x load."""
    op = op or operating_point(p)
    p_out = op["vout"] * p.load
    p_in = op["vin"] * op["i_in"]
    if p_in <= 0:
        raise ModelError(f"input power {p_in:.4g} W is not positive")
    return p_out / p_in


# ---- Ripple: the cells as a switched RC network ---------------------------------

OFF, PHASE1, PHASE2, LEAD1, TAIL1, LEAD2 = range(6)
P1, P1B, P2, P2B = range(4)


def cell_schedule(f_sw, t_dead, t_skew):
    """(start, end, state) of one cell over a period, and its gate edges (time, gate, +1 rising or
    -1 falling). Each driver's complement output (P1B, P2B) moves t_skew ahead of its true output
    (P1, P2): phase 1 opens with S1 alone and closes with S2 alone, and phase 2 opens with the PMOS
    half of S3 alone, on a top plate still near VIN."""
    period = 1.0 / f_sw
    half = period / 2.0
    skew = min(t_skew, t_dead)
    rows = [(0.0, t_dead - skew, OFF), (t_dead - skew, t_dead, LEAD1), (t_dead, half - skew, PHASE1),
            (half - skew, half, TAIL1), (half, half + t_dead - skew, OFF),
            (half + t_dead - skew, half + t_dead, LEAD2), (half + t_dead, period - skew, PHASE2),
            (period - skew, period, PHASE2)]
    gates = [(t_dead - skew, P1B, -1), (t_dead, P1, 1), (half - skew, P1B, 1), (half, P1, -1),
             (half + t_dead - skew, P2B, -1), (half + t_dead, P2, 1), (period - skew, P2B, 1), (0.0, P2, -1)]
    return [row for row in rows if row[1] - row[0] > 1e-15], gates


def cell_phases(cells_total, active, f_sw, t_dead, t_skew=0.0):
    """Each cell's state at any time, the times at which any state changes, and the gate edges of
    every active cell as (time, cell, gate, direction). Cell k runs a quarter period after cell
    k-1; parked cells sit in phase 2."""
    period = 1.0 / f_sw
    schedule, gates = cell_schedule(f_sw, t_dead, t_skew)

    def phase(k, t):
        if k not in active:
            return PHASE2
        x = (t - k * period / 4.0) % period
        for start, end, state in schedule:
            if start <= x < end:
                return state
        return schedule[-1][2]

    def wrap(t):
        return round((t % period) / period, 12) * period % period

    edges = {wrap(k * period / 4.0 + start) for k in active for start, _, _ in schedule}
    flips = [(wrap(k * period / 4.0 + t), k, gate, sign) for k in active for t, gate, sign in gates]
    return phase, sorted(edges) + [period], flips


def rc_network(p, states, vin):
    """Capacitance and conductance matrices of the cells and VOUT for one set of switch states, and
    the source vector. Nodes: top and bottom plate of each cell, then VOUT."""
    n = 2 * p.cells_total + 1
    out = n - 1
    cap = np.zeros((n, n))
    cond = np.zeros((n, n))
    src = np.zeros(n)

    def tie(a, b, g, m):
        m[a, a] += g
        if b is not None:
            m[b, b] += g
            m[a, b] -= g
            m[b, a] -= g

    c_each = p.c_fly * (1.0 + p.top_fraction)
    c_rest = p.c_node - p.cells_total * c_each
    if c_rest <= 0:
        raise ModelError(f"C_node {p.c_node:.4g} F is less than the parked cells' {p.cells_total * c_each:.4g} F")
    cap[out, out] += c_rest
    # a floor on the plates' parasitics keeps C invertible where they are set to zero
    floor = 1e-6 * p.c_fly
    for k, state in enumerate(states):
        top, bot = 2 * k, 2 * k + 1
        tie(top, bot, p.c_fly, cap)
        tie(top, None, max(p.top_fraction * p.c_fly, floor), cap)
        tie(bot, None, max(p.bot_fraction * p.c_fly, floor), cap)
        if state in (PHASE1, LEAD1):
            tie(top, None, 1.0 / p.r_s1, cond)
            src[top] += vin / p.r_s1
        if state in (PHASE1, TAIL1):
            tie(bot, out, 1.0 / p.r_s2, cond)
        if state == PHASE2:
            tie(top, out, 1.0 / p.r_s3, cond)
            tie(bot, None, 1.0 / p.r_s4, cond)
        if state == LEAD2:
            tie(top, out, 1.0 / p.r_s3_lead, cond)
    return cap, cond, src


def gate_charge(p, vin, flips, n):
    """Charge that a set of gate edges couples into the plates and VOUT: each gate swings by VIN
    through its measured capacitance to each node."""
    charge = np.zeros(n)
    for _, k, gate, sign in flips:
        _, c_top, c_bot, c_out = p.couple[gate]
        charge[2 * k] += sign * vin * c_top
        charge[2 * k + 1] += sign * vin * c_bot
        charge[-1] += sign * vin * c_out
    return charge


def segment_map(cap, cond, src, duration, points):
    """x(t) = F(t) x0 + h(t) over one segment of fixed switch states, at `points` times from 0 to
    duration. With C = L L^T the system is symmetric in y = L^T x, so its modes are real."""
    low = np.linalg.cholesky(cap)
    low_inv = np.linalg.inv(low)
    sym = low_inv @ cond @ low_inv.T
    lam, vec = np.linalg.eigh(0.5 * (sym + sym.T))
    lam = np.clip(lam, 0.0, None)
    back = low_inv.T @ vec            # x = back z
    fwd = vec.T @ low.T               # z = fwd x
    drive = vec.T @ (low_inv @ src)
    times = np.linspace(0.0, duration, points)
    maps, offsets = [], []
    for t in times:
        decay = np.exp(-lam * t)
        grow = np.where(lam * t > 1e-12, -np.expm1(-lam * t) / np.where(lam > 0, lam, 1.0), t)
        maps.append(back @ (decay[:, None] * fwd))
        offsets.append(back @ (grow * drive))
    return times, maps, offsets


def ripple(p, vin, i_net, points=400):
    """Periodic steady state of VOUT with the cells switching from vin and a steady net load i_net
    (load less the LDO's current) on VOUT. Returns (peak-to-peak, mean, t, v) over one period."""
    active = set(range(p.cells))
    phase, edges, flips = cell_phases(p.cells_total, active, p.f_sw, p.t_dead, p.t_skew)
    n = 2 * p.cells_total + 1
    segments = []
    start = 0.0
    for end in edges:
        if end - start <= 1e-15:
            continue
        states = [phase(k, 0.5 * (start + end)) for k in range(p.cells_total)]
        cap, cond, src = rc_network(p, states, vin)
        src[-1] -= i_net
        kick = np.linalg.solve(cap, gate_charge(p, vin, [f for f in flips if abs(f[0] - start) < 1e-15], n))
        segments.append((start, kick, segment_map(cap, cond, src, end - start, points)))
        start = end

    total, offset = np.eye(n), np.zeros(n)
    for _, kick, (_, maps, offsets) in segments:
        total, offset = maps[-1] @ total, maps[-1] @ (offset + kick) + offsets[-1]
    try:
        x = np.linalg.solve(np.eye(n) - total, offset)
    except np.linalg.LinAlgError:
        raise ModelError("no periodic state: no cell is switching") from None

    ts, vs = [], []
    for start, kick, (times, maps, offsets) in segments:
        x = x + kick
        for t, m, h in zip(times, maps, offsets):
            ts.append(start + t)
            vs.append((m @ x + h)[-1])
        x = maps[-1] @ x + offsets[-1]
    t, v = np.array(ts), np.array(vs)
    mean = float(np.trapezoid(v, t) / (t[-1] - t[0]))
    return float(np.max(v) - np.min(v)), mean, t, v


# ---- LDO loop -------------------------------------------------------------------

def loop_gain(p, freq, g_pass, f_pole, running, r_out=None):
    """T(jw) = gm1 Z_EA G_pass Z_out. Z_EA is the OTA's output node: its conductance gm1/A0, its own
    capacitance and C_c in series with R_z. G_pass = A_inv gm_pass with the inverter's output pole.
    Z_out is 1/sC_node, in parallel with Rout while the converter runs."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    y_ea = p.gm1 / p.a0 + s * p.c_ea + s * p.c_c / (1.0 + s * p.r_z * p.c_c)
    g = g_pass / (1.0 + s / (2.0 * math.pi * f_pole))
    y_out = s * p.c_node + (1.0 / (r_out if r_out is not None else rout(p)) if running else 0.0)
    return p.gm1 / y_ea * g / y_out


def margins(freq, loop):
    """Crossover (|T| falls through 1, refined on log f and log |T|) and phase margin 180 + arg T,
    the phase unwrapped from the lowest frequency."""
    f = np.asarray(freq, dtype=float)
    mag = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    for k in range(1, len(f)):
        if mag[k - 1] >= 1.0 > mag[k]:
            x = math.log(mag[k - 1]) / (math.log(mag[k - 1]) - math.log(mag[k]))
            fc = math.exp(math.log(f[k - 1]) + x * (math.log(f[k]) - math.log(f[k - 1])))
            return fc, 180.0 + math.degrees(phase[k - 1] + x * (phase[k] - phase[k - 1]))
    raise ModelError("the loop gain never falls through 1")


def loop_margins(p, i_pass, side, running):
    """Crossover and phase margin with one pass device carrying i_pass. Its G_eff and inner pole are
    read from the measured tables at that current."""
    curve = np.asarray(p.src_curve if side == "src" else p.snk_curve, dtype=float)
    order = np.argsort(curve[:, 1])
    g_pass = abs(float(np.interp(i_pass, curve[order, 1], curve[order, 2])))
    poles = np.asarray(p.src_pole if side == "src" else p.snk_pole, dtype=float)
    f_pole = float(np.interp(i_pass, poles[:, 0], poles[:, 1]))
    freq = np.logspace(2, 10, 3201)
    return margins(freq, loop_gain(p, freq, g_pass, f_pole, running))


# ---- Everything at once ------------------------------------------------------------

def summary(p):
    """Rout, VOUT, ripple and efficiency at the parameters' VIN and load, with the parts behind them."""
    op = operating_point(p)
    i_net = p.load + p.i_leak - op["i_src"] + op["i_snk"]
    pp, mean, _, _ = ripple(p, op["vin"], i_net)
    v_lo, v_hi = dead_zone(p)
    loss = losses(p, op)
    return {
        "rout_ohm": rout(p),
        "rssl_ohm": r_ssl(p.c_fly, p.f_sw, p.cells),
        "rfsl_ohm": r_fsl(p.r_s1, p.r_s2, p.r_s3, p.r_s4, p.cells),
        "rout_quadrature_ohm": rout_quadrature(p.c_fly, p.f_sw, p.cells, p.r_s1, p.r_s2, p.r_s3, p.r_s4),
        "voc_v": open_circuit_voltage(p, op["vin"]),
        "vout_v": op["vout"],
        "ripple_mean_v": mean,
        "dead_lo_v": v_lo,
        "dead_hi_v": v_hi,
        "regime": op["regime"],
        "iconv_ma": op["i_conv"] * 1e3,
        "isrc_ma": op["i_src"] * 1e3,
        "isnk_ma": op["i_snk"] * 1e3,
        "ripple_mv": pp * 1e3,
        "eff_pct": 100.0 * efficiency(p, op),
        "loss_uw": {name: value * 1e6 for name, value in loss.items()},
    }
