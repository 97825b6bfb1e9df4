# -----------------------------------------------------------------------------
# test_model.py    The model's equations and its parameter extraction
# -----------------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import CASES, ROOT

import model as Mo
from measure import model_bench as B
from measure import waveform as M
from model import cumreg_model as C


def base(**changes):
    """A regulator of round numbers: 4 x 100 pF at 12.5 MHz (R_SSL 50 ohm), 10 nF on VOUT, an LDO
    whose dead zone holds 0.55..0.60 V."""
    values = json.load(open(os.path.join(CASES, "model_params.json")))
    values.update(changes)
    return Mo.from_dict(values)


# ---- Output resistance ---------------------------------------------------------

def test_slow_switching_limit_is_exact():
    p = base(r_sw=1e-9)
    assert C.r_ssl(100e-12, 12.5e6, 4) == pytest.approx(50.0, rel=1e-12)
    assert C.rout(p) == pytest.approx(50.0, rel=1e-9)
    assert C.rout(p.replace(cells=1)) == pytest.approx(200.0, rel=1e-9)


def test_fast_switching_limit():
    # S1..S4 = 32, 21, 21, 29 ohm: R_FSL = 103 / 2 / 4 cells
    p = base(r_s1=32, r_s2=21, r_s3=21, r_s4=29, t_dead=0)
    assert C.r_fsl(32, 21, 21, 29, 4) == pytest.approx(12.875, rel=1e-12)
    assert C.rout(p.replace(f_sw=1e12)) == pytest.approx(12.875, rel=1e-3)
    # between the limits the exact form lies above the larger and below their sum
    r = C.rout(p)
    assert max(50.0, 12.875) < r < 50.0 + 12.875


def test_dead_time_raises_rout_and_a_whole_half_period_fails():
    p = base(r_sw=20.0, t_dead=0.0)
    assert C.rout(p.replace(t_dead=5e-9)) > C.rout(p)
    with pytest.raises(Mo.ModelError, match="no conduction"):
        C.rout(p.replace(t_dead=40e-9))


def test_open_circuit_voltage_loses_the_plates():
    p = base(r_sw=1e-9)
    assert C.open_circuit_voltage(p, 1.2) == pytest.approx(0.6, rel=1e-12)
    # bottom plate 3 % of Cfly: I_bot = 4 x 12.5 MHz x 3 pF x V against (0.6 - V) / 50 ohm
    v = C.open_circuit_voltage(p.replace(bot_fraction=0.03), 1.2)
    assert v == pytest.approx(0.6 / (1 + 50 * 4 * 12.5e6 * 3e-12), rel=1e-9)
    assert C.open_circuit_voltage(p.replace(top_fraction=0.03), 1.2) > 0.6


# ---- Ripple ---------------------------------------------------------------------

def test_ripple_one_phase_against_four():
    # fast switches: each event lands I x T_event on the 10 nF node
    p = base(r_sw=0.1, t_dead=0)
    four, mean4, _, _ = C.ripple(p, 1.2, 1e-3)
    one, _, _, _ = C.ripple(p.replace(cells=1), 1.2, 1e-3)
    assert four == pytest.approx(1e-3 * 20e-9 / 10e-9, rel=0.03)
    assert one == pytest.approx(1e-3 * 40e-9 / 10e-9, rel=0.03)
    assert one / four == pytest.approx(2.0, rel=0.02)
    # the mean of the sawtooth sits within half its height of the Thevenin level
    assert mean4 == pytest.approx(0.6 - 1e-3 * 50.0, abs=1e-3)


def test_ripple_shrinks_with_slow_transfers_and_no_cell_fails():
    p = base(r_sw=0.1, t_dead=0)
    slow = C.ripple(p.replace(r_sw=25.0), 1.2, 1e-3)[0]
    assert slow < 0.7 * C.ripple(p, 1.2, 1e-3)[0]
    with pytest.raises(Mo.ModelError):
        C.ripple(p.replace(cells=0), 1.2, 1e-3)


# ---- Dead zone, regulation and efficiency ----------------------------------------

def test_dead_zone_referred_to_vout():
    p = base()
    lo, hi = C.dead_zone(p)
    assert lo == pytest.approx(0.55 - 0.05 / 100, rel=1e-12)
    assert hi == pytest.approx(0.55 + 0.05 / 100, rel=1e-12)
    lo2, hi2 = C.dead_zone(p.replace(vm_p=0.6))
    assert lo2 < lo and hi2 == hi


def test_regimes_follow_the_input():
    p = base(r_sw=1e-3)
    assert C.operating_point(p)["regime"] == "converter"
    low = C.operating_point(p.replace(vin=1.0))
    high = C.operating_point(p.replace(vin=1.4))
    assert low["regime"] == "source" and low["i_src"] > 0.5e-3
    assert high["regime"] == "sink" and high["i_snk"] > 0.5e-3


def test_lossless_converter_at_vin_over_two():
    p = base(c_fly=1e-6, c_node=20e-6, r_sw=1e-6, vref=0.6)
    assert C.efficiency(p) == pytest.approx(1.0, abs=1e-4)
    # the LDO's quiescent current alone: P_out / (P_out + VIN i_q)
    q = p.replace(i_q=50e-6)
    assert C.efficiency(q) == pytest.approx(0.6e-3 / (1.2 * (0.5e-3 + 50e-6)), rel=1e-4)


def test_losses_add_up():
    p = base(r_sw=20.0, top_fraction=0.01, bot_fraction=0.03, c_gate=1e-12, i_ctrl=8e-6, i_q=50e-6,
             i_leak=2e-6, vin=1.3)
    op = C.operating_point(p)
    assert op["i_snk"] > 0
    spent = sum(C.losses(p, op).values())
    assert spent == pytest.approx(op["vin"] * op["i_in"] - op["vout"] * p.load, rel=1e-9)


# ---- Loop -------------------------------------------------------------------------

def test_loop_hand_computed():
    # gm1 100 uS, R_z 100 kohm, C_c 5 pF, G_eff 10 mS, C_node 9 nF, OTA and inverter ideal, stopped:
    # |T| = gm1 G |R_z + 1/jwC_c| / (w C_node) = 1 at 1.7959 MHz (a quadratic in w^2), where
    # PM = atan(w R_z C_c) = 79.95 deg
    p = base(gm1=100e-6, r_z=100e3, c_c=5e-12, c_node=9e-9, a0=1e12, c_ea=0.0)
    f = np.logspace(4, 8, 4001)
    fc, pm = C.margins(f, C.loop_gain(p, f, 10e-3, 1e15, running=False))
    assert fc == pytest.approx(1.7959e6, rel=1e-3)
    assert pm == pytest.approx(79.95, abs=0.1)
    # running, Rout adds a pole at 1/(2 pi Rout C_node), below which the loop has one integrator
    fr, pmr = C.margins(f, C.loop_gain(p, f, 10e-3, 1e15, running=True, r_out=50.0))
    assert fr == pytest.approx(fc, rel=0.03) and pmr > pm


def test_loop_without_crossover_fails():
    p = base()
    f = np.logspace(4, 8, 101)
    with pytest.raises(Mo.ModelError, match="never falls"):
        C.margins(f, C.loop_gain(p, f, 1e-9, 1e15, running=False))


# ---- Parameters -------------------------------------------------------------------

def test_missing_garbled_and_unknown_parameters_fail(tmp_path):
    values = json.load(open(os.path.join(CASES, "model_params.json")))
    for change, text in ((lambda v: v.pop("c_fly"), "missing parameter c_fly"),
                         (lambda v: v.update(c_fly="10p!"), "not a number"),
                         (lambda v: v.update(c_fly=-1e-12), "must be above"),
                         (lambda v: v.update(f_sw=float("nan")), "not finite"),
                         (lambda v: v.update(cells=2.5), "whole number"),
                         (lambda v: v.update(cfly=1e-10), "unknown parameter cfly"),
                         (lambda v: v.update(src_pole=[[1e-3, 1e8], [0.5e-3, 5e7]]), "must increase")):
        broken = dict(values)
        change(broken)
        with pytest.raises(Mo.ModelError, match=text):
            Mo.from_dict(broken)
    with pytest.raises(Mo.ModelError, match="not a parameter file"):
        Mo.load(os.path.join(CASES, "model_garbled.json"))
    with pytest.raises(Mo.ModelError, match="cannot read"):
        Mo.load(tmp_path / "none.json")


def test_parameter_file_round_trip_and_command(tmp_path):
    p = base()
    Mo.save(p, tmp_path / "p.json")
    assert Mo.load(tmp_path / "p.json") == p
    run = [sys.executable, "-m", "model", str(tmp_path / "p.json")]
    good = subprocess.run(run + ["r_sw=1e-9", "load=0"], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    assert "rout_ohm = 50" in good.stdout
    bad = subprocess.run(run + ["c_fly=abc"], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and "not a number" in bad.stdout and "rout_ohm" not in bad.stdout


# ---- Extraction from block runs --------------------------------------------------

def test_switch_resistance_and_plate_average():
    assert B.switch_resistance(0.01, 0.01 / 33.0) == pytest.approx(33.0, rel=1e-12)
    with pytest.raises(M.MeasureError):
        B.switch_resistance(0.01, -1e-4)
    # a plate capacitance linear in its voltage averages to its middle value
    assert B.simpson([1.0, 1.5, 2.0]) == pytest.approx(1.5, rel=1e-12)
    assert B.simpson([0.0, 0.25, 1.0]) == pytest.approx(1.0 / 3.0, rel=1e-12)   # C = V^2 over 0..1


def cell_found(r1, r2, r3, r4, c_fly, c_top, c_bot):
    found = {}
    for state, (rt, rb) in (("ph1", (r1, r2)), ("ph2", (r3, r4))):
        found[f"{state}_lo_top_0"], found[f"{state}_hi_top_0"] = -B.DELTA / rt, B.DELTA / rt
        found[f"{state}_lo_bot_0"], found[f"{state}_hi_bot_0"] = -B.DELTA / rb, B.DELTA / rb
    for k in range(3):
        found[f"cfly_{k}_0"] = c_fly
        found[f"ctop_{k}_0"] = c_fly + c_top
        found[f"cbot_{k}_0"] = c_fly + c_bot
    found["lead_top_0"] = (1.2 - B.VREF) / 80.0
    for gate, c in (("p1", 1e-13), ("p1b", 2e-14), ("p2", 1.2e-13), ("p2b", 3e-14)):
        for node in ("top", "bot", "out"):
            found[f"cpl_{gate}_0_{node}_0"], found[f"cpl_{gate}_1_{node}_0"] = 0.5 * c, 1.5 * c
    return found


def test_cell_params_known_and_missing():
    got = B.cell_params(cell_found(33, 13, 14, 26, 100e-12, 1.2e-12, 3.2e-12), [1.2])[1.2]
    assert (got["r_s1"], got["r_s2"], got["r_s3"], got["r_s4"]) == pytest.approx((33, 13, 14, 26), rel=1e-9)
    assert got["top_fraction"] == pytest.approx(0.012, rel=1e-9)
    assert got["bot_fraction"] == pytest.approx(0.032, rel=1e-9)
    assert got["r_s3_lead"] == pytest.approx(80.0, rel=1e-9)
    # each gate's coupling is the mean of its two sides: P1, P1B, P2, P2B in that order
    assert [row[0] for row in got["couple"]] == [0, 1, 2, 3]
    assert [row[3] for row in got["couple"]] == pytest.approx([1e-13, 2e-14, 1.2e-13, 3e-14], rel=1e-9)
    found = cell_found(33, 13, 14, 26, 100e-12, 1.2e-12, 3.2e-12)
    del found["ph2_hi_bot_0"]
    with pytest.raises(M.MeasureError, match="ph2_hi_bot_0"):
        B.cell_params(found, [1.2])


def square(t, start, high, period=80e-9, edge=0.2e-9, vdd=1.2):
    """A gate that is high for `high` seconds of each period from `start`, with linear edges."""
    x = (t - start) % period
    up = np.clip(x / edge, 0, 1)
    down = np.clip((x - high) / edge, 0, 1)
    return vdd * (up - down)


def write_drive(path, dead=0.6e-9, q_cell=1.3e-12, i_ctrl=8e-6, lead=0.1e-9):
    t = np.arange(0, 1130e-9 + 1e-13, 0.05e-9)
    cols = {"vin": np.full_like(t, 1.2), "ipwr": np.full_like(t, 0.5e-3),
            "vdrv": np.full_like(t, 1.2), "idrv": np.full_like(t, 4 * q_cell / 80e-9),
            "vctl": np.full_like(t, 1.2), "ictl": np.full_like(t, i_ctrl),
            "vout": np.where(t < 575e-9, 0.55, 0.50), "iout": np.where(t < 575e-9, 1e-3, 2e-3)}
    for k in range(4):
        begin = 2e-9 + k * 20e-9
        # edges cross the half level 0.1 ns after they start, so the gaps at VIN/2 equal `dead`
        cols[f"p1_{k}"] = square(t, begin + dead, 40e-9 - dead)
        cols[f"p2_{k}"] = square(t, begin + 40e-9 + dead, 40e-9 - dead)
        # the complements fall `lead` before their true output rises, and rise `lead` before it falls
        cols[f"p1b_{k}"] = 1.2 - square(t, begin + dead - lead, 40e-9 - dead)
        cols[f"p2b_{k}"] = 1.2 - square(t, begin + 40e-9 + dead - lead, 40e-9 - dead)
    data = []
    for name in ["vin", "ipwr", "vdrv", "idrv", "vctl", "ictl", "vout", "iout"] + \
            [f"{g}_{k}" for k in range(4) for g in B.GATES]:
        data += [t, cols[name]]
    np.savetxt(path / "drive.txt", np.column_stack(data))


def test_drive_params_known(tmp_path):
    write_drive(tmp_path)
    got = B.drive_params(str(tmp_path), 4)
    assert got["f_sw"] == pytest.approx(12.5e6, rel=1e-6)
    assert got["t_dead"] == pytest.approx(0.6e-9, rel=0.02)
    assert got["t_skew"] == pytest.approx(0.1e-9, rel=0.02)
    assert got["q_drive"] == pytest.approx(1.3e-12, rel=1e-6)
    assert got["c_gate"] == pytest.approx(1.3e-12 / 1.2, rel=1e-6)
    assert got["i_ctrl"] == pytest.approx(8e-6, rel=1e-9)
    assert got["rout_block"] == pytest.approx(50.0, rel=1e-6)
    assert got["voc_block"] == pytest.approx(0.6, rel=1e-6)


def test_drive_params_refuse_overlap_and_a_short_file(tmp_path):
    write_drive(tmp_path, dead=-0.5e-9)
    with pytest.raises(M.MeasureError, match="break-before-make"):
        B.drive_params(str(tmp_path), 4)
    (tmp_path / "drive.txt").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(M.MeasureError, match="columns"):
        B.drive_params(str(tmp_path), 4)


def test_pole_frequency_one_pole(tmp_path):
    f = np.logspace(5, 9, 81)
    for pole in (30e6, 120e6):
        mag = 5.0 / np.sqrt(1 + (f / pole) ** 2)
        np.savetxt(tmp_path / "p.txt", np.column_stack([f, mag]))
        assert B.pole_frequency(str(tmp_path), "p") == pytest.approx(pole, rel=0.02)
    np.savetxt(tmp_path / "p.txt", np.column_stack([f, np.full_like(f, 5.0)]))
    with pytest.raises(M.MeasureError, match="no -3 dB"):
        B.pole_frequency(str(tmp_path), "p")


def write_noise(path, rppd=True):
    f = np.logspace(3, 8, 101)
    density = np.full_like(f, 1e-9)                        # white, 1 nV/rtHz: 10 uV over 100 MHz
    np.savetxt(path / "noise.txt", np.column_stack([f, density]))
    total = 1e-9 * math.sqrt(1e8 - 1e3)
    lines = ["mdl_vout = 0.5482", f"onoise_total = {total:.10e}", "onoise_total_rvref_thermal = 1.0e-06"]
    if rppd:
        lines += ["onoise_total_n.xtop.xbias.xr.nr1 = 9.9e-03",
                  "onoise_total_n.xtop.xbias.xr.nr1_body thermal noise = 3.0e-06",
                  "onoise_total_n.xtop.xldo.x13.nr1_body thermal noise = 4.0e-06"]
    (path / "noise.log").write_text("\n".join(lines) + "\n")


def test_noise_figures_known_and_rppd_required(tmp_path):
    write_noise(tmp_path)
    got = B.noise_figures(str(tmp_path))
    assert got["uvrms"] == pytest.approx(10.0, rel=1e-3)
    assert got["rppd_uvrms"] == pytest.approx(5.0, rel=1e-9)          # 3 and 4 uV, not the aggregate
    assert got["1mhz"] == pytest.approx(1.0, rel=1e-9)
    write_noise(tmp_path, rppd=False)
    with pytest.raises(M.MeasureError, match="rppd"):
        B.noise_figures(str(tmp_path))
    write_noise(tmp_path)
    text = (tmp_path / "noise.log").read_text().replace("mdl_vout = 0.5482", "mdl_vout = 0.3100")
    (tmp_path / "noise.log").write_text(text)
    with pytest.raises(M.MeasureError, match="not regulated"):
        B.noise_figures(str(tmp_path))


def test_block_figures_garbled_fail(tmp_path):
    (tmp_path / "x.log").write_text("mdl_c_node = 9.0e-09\nmdl_i_leak = nan(ind)\n")
    with pytest.raises(M.MeasureError, match="i_leak"):
        B.figures(str(tmp_path), "x")
    (tmp_path / "x.log").write_text("mdl_c_node = 9.0e-09\n")
    with pytest.raises(M.MeasureError, match="no figure i_leak"):
        B.need(B.figures(str(tmp_path), "x"), "i_leak", "node")


def test_schedule_and_gate_charge():
    # dead time 0.6 ns, complements 0.1 ns ahead: phase 1 opens on S1 alone, phase 2 on S3's PMOS
    rows, gates = C.cell_schedule(12.5e6, 0.6e-9, 0.1e-9)
    states = [state for _, _, state in rows]
    assert states[:4] == [C.OFF, C.LEAD1, C.PHASE1, C.TAIL1]
    assert rows[1][0] == pytest.approx(0.5e-9) and rows[2][0] == pytest.approx(0.6e-9)
    assert rows[5][2] == C.LEAD2 and rows[5][1] - rows[5][0] == pytest.approx(0.1e-9)
    assert (0.6e-9, C.P1, 1) in gates and (40e-9, C.P1, -1) in gates
    p = base(couple=[[0, 1e-13, 2e-13, 3e-13], [1, 0, 0, 0], [2, 0, 0, 4e-13], [3, 0, 0, 0]])
    # P1 of cell 1 rising and P2 of cell 0 falling at once, with 9 nodes (4 cells and VOUT)
    q = C.gate_charge(p, 1.2, [(0.0, 1, C.P1, 1), (0.0, 0, C.P2, -1)], 9)
    assert q[2] == pytest.approx(1.2e-13) and q[3] == pytest.approx(2.4e-13)
    assert q[8] == pytest.approx(1.2 * (3e-13 - 4e-13))
    assert q[0] == 0 and q[1] == 0
