#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py    The model from block runs, against a transistor run
# -----------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

import model as Mo
from measure import post
from measure import waveform as M
from measure.runner import check_netlist, environment, instance_of, ngspice, subckts
from model import cumreg_model as C

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VREF = 0.55                  # the bench's reference, and VOUT in the block runs
EFF_VIN = 1.2                # the efficiency row's input
ILOAD = 1e-3                 # the ripple row's load
R_SUPPLY = 1.0               # the bench's supply wiring
DELTA = 5e-3                 # each switch is read over +/- DELTA about its operating point
F_AC = 1e6                   # capacitances are read at 1 MHz
POLE_CURRENTS = (0.25e-3, 0.5e-3, 1.0e-3, 1.5e-3, 2.0e-3)
LOOP_CURRENTS = (0.5e-3, 1.5e-3)  # the loop rows' pass currents
NOISE_BAND = (1e3, 100e6)
T_STOP = 1.5e-6              # transistor run from the model's state: ripple within 0.5 % of a 2.5 us run
HOLD_WINDOWS = ((245e-9, 565e-9), (805e-9, 1125e-9))  # drive run: four periods at each held VOUT
GATES = ("p1", "p2", "p1b", "p2b")
# plate levels around each gate's edges: phase 1 (top at VIN, bottom at VOUT), phase 2 (VOUT, 0)
COUPLE_BIAS = {"p1": (1, 1), "p1b": (1, 1), "p2": (0, 0), "p2b": (0, 0)}
FIGURE = re.compile(r"^mdl_(\w+) = (\S+)", re.M)


def figures(folder, name):
    """The mdl_ lines that a deck echoed into its log, as numbers."""
    with open(os.path.join(folder, name + ".log")) as f:
        found = {}
        for key, value in FIGURE.findall(f.read()):
            try:
                found[key] = float(value)
            except ValueError:
                raise M.MeasureError(f"{name}: {key} reads {value!r}, not a number") from None
    return found


def need(found, key, deck):
    if key not in found or not math.isfinite(found[key]):
        raise M.MeasureError(f"{deck}: no figure {key}")
    return found[key]


def ports(netlist, cell):
    with open(netlist) as f:
        for line in f:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
                return [w.upper() for w in words[2:] if "=" not in w]
    raise M.MeasureError(f"{netlist} does not hold {cell}")


def inner(netlist, path):
    """A node inside cr_ldo_core as the netlist names it: the drawn core is flat, so the levels
    below it are joined with underscores (xldo.xota.z becomes xldo.xota_z)."""
    body = subckts(netlist).get("cr_ldo_core")
    if body is None:
        raise M.MeasureError(f"{netlist} does not hold cr_ldo_core")
    flat = not any(line[0].upper() == "X" and instance_of(line) == "cr_ota" for line in body)
    head, rest = path.split(".", 1)
    return f"{head}.{rest.replace('.', '_')}" if flat else path


# ---- Block decks ---------------------------------------------------------------

def head(title, header, netlist, levels=()):
    lines = [f"* model {title}", f".include {header}", f".include {netlist}"]
    return "\n".join(lines + [f".include {level}" for level in levels]) + "\n"


def cell_deck(header, netlist, vins):
    """cr_sc_cell with its plates held by sources: each switch's on-resistance in its phase, and
    the plate capacitances (switches off) at both ends and the middle of each plate's swing. VIN is
    stiff because S1 is read against it."""
    text = head("cell: switches and plates of cr_sc_cell", header, netlist) + """
vin   vin   0    {vdd}
vout  vout  0    dc 0.55 ac 0
vp1   p1s   0    dc 0      ac 0
rp1   p1s   p1   50
vp1b  p1bs  0    dc {vdd}  ac 0
rp1b  p1bs  p1b  50
vp2   p2s   0    dc 0      ac 0
rp2   p2s   p2   50
vp2b  p2bs  0    dc {vdd}  ac 0
rp2b  p2bs  p2b  50
xc    vin 0 vout p1 p1b p2 p2b cr_sc_cell
vtop  xc.top  0  dc 0.55 ac 0
vbot  xc.bot  0  dc 0    ac 0
.control
"""
    w = 2 * math.pi * F_AC
    for n, vin in enumerate(vins):
        text += f"alter vin dc={vin}\n"
        states = {"ph1": (vin, 0, 0, vin, vin, VREF), "ph2": (0, vin, vin, 0, VREF, 0.0)}
        for name, (p1, p1b, p2, p2b, top, bot) in states.items():
            text += f"alter vp1 dc={p1}\nalter vp1b dc={p1b}\nalter vp2 dc={p2}\nalter vp2b dc={p2b}\n"
            for side, sign in (("lo", -1), ("hi", 1)):
                text += (f"alter vtop dc={top + sign * DELTA}\nalter vbot dc={bot + sign * DELTA}\nop\n"
                         f"let it = -i(vtop)\nlet ib = -i(vbot)\n"
                         f'echo "mdl_{name}_{side}_top_{n} = $&it"\necho "mdl_{name}_{side}_bot_{n} = $&ib"\n')
        # phase 2 opens on the PMOS half of S3 alone (P2B leads P2), the top plate still at VIN
        text += (f"alter vp1 dc=0\nalter vp1b dc={vin}\nalter vp2 dc=0\nalter vp2b dc=0\n"
                 f"alter vtop dc={vin}\nalter vbot dc=0\nop\nlet il = -i(vtop)\n"
                 f'echo "mdl_lead_top_{n} = $&il"\n')
        # each gate's capacitance to the plates and VOUT, others off, on both sides of its edge
        for gate, (top, bot) in COUPLE_BIAS.items():
            for level in (0, 1):
                rest = {"p1": 0, "p1b": vin, "p2": 0, "p2b": vin, gate: level * vin}
                text += "".join(f"alter v{g} dc={v}\n" for g, v in rest.items())
                text += (f"alter vtop dc={vin if top else VREF}\nalter vbot dc={VREF if bot else 0}\n"
                         f"alter @v{gate}[acmag]=1\nac lin 1 {F_AC} {F_AC}\n")
                for node in ("top", "bot", "out"):
                    text += (f"let cc = imag(i(v{node}))/{w}\n"
                             f'echo "mdl_cpl_{gate}_{level}_{node}_{n} = $&cc"\n')
                text += f"alter @v{gate}[acmag]=0\n"
        text += f"alter vp1 dc=0\nalter vp1b dc={vin}\nalter vp2 dc=0\nalter vp2b dc={vin}\n"
        for k, (top, bot) in enumerate(((VREF, 0.0), ((vin + VREF) / 2, VREF / 2), (vin, VREF))):
            text += (f"alter vtop dc={top}\nalter vbot dc={bot}\n"
                     f"alter @vtop[acmag]=1\nalter @vbot[acmag]=0\nac lin 1 {F_AC} {F_AC}\n"
                     f"let ct = imag(-i(vtop))/{w}\nlet cf = imag(i(vbot))/{w}\n"
                     f'echo "mdl_ctop_{k}_{n} = $&ct"\necho "mdl_cfly_{k}_{n} = $&cf"\n'
                     f"alter @vtop[acmag]=0\nalter @vbot[acmag]=1\nac lin 1 {F_AC} {F_AC}\n"
                     f"let cb = imag(-i(vbot))/{w}\n"
                     f'echo "mdl_cbot_{k}_{n} = $&cb"\n')
    return text + ".endc\n.end\n"


def cell_params(found, vins):
    """Per input: the four switches, Cfly and the plates' parasitics, the plates' by Simpson's
    rule over their swing (a charge average)."""
    out = {}
    for n, vin in enumerate(vins):
        def slope(state, plate):
            lo, hi = need(found, f"{state}_lo_{plate}_{n}", "cell"), need(found, f"{state}_hi_{plate}_{n}", "cell")
            return switch_resistance(2 * DELTA, hi - lo)
        c_fly = need(found, f"cfly_1_{n}", "cell")
        c_top = simpson([need(found, f"ctop_{k}_{n}", "cell") for k in range(3)]) - c_fly
        c_bot = simpson([need(found, f"cbot_{k}_{n}", "cell") for k in range(3)]) - c_fly
        if not c_fly > 0 or c_top < 0 or c_bot < 0:
            raise M.MeasureError(f"cell: plate capacitances are not physical (Cfly {c_fly:.4g}, top {c_top:.4g}, bottom {c_bot:.4g} F)")
        lead = switch_resistance(vin - VREF, need(found, f"lead_top_{n}", "cell"))
        couple = [[k] + [0.5 * sum(need(found, f"cpl_{gate}_{level}_{node}_{n}", "cell") for level in (0, 1))
                         for node in ("top", "bot", "out")]
                  for k, gate in enumerate(("p1", "p1b", "p2", "p2b"))]
        out[vin] = {"r_s1": slope("ph1", "top"), "r_s2": slope("ph1", "bot"), "r_s3": slope("ph2", "top"),
                    "r_s4": slope("ph2", "bot"), "r_s3_lead": lead, "couple": couple, "c_fly": c_fly,
                    "top_fraction": c_top / c_fly, "bot_fraction": c_bot / c_fly}
    return out


def switch_resistance(dv, di):
    if not di > 0:
        raise M.MeasureError(f"a switch carries {di:.4g} A more for {dv:.4g} V more: not a conducting switch")
    return dv / di


def simpson(values):
    a, m, b = values
    return (a + 4 * m + b) / 6.0


def conv_body():
    body = subckts(os.path.join(ROOT, "cells/cr_conv.sp")).get("cr_conv")
    if not body:
        raise M.MeasureError("cells/cr_conv.sp holds no cr_conv")
    return body


def conv_cells():
    """How many cr_sc_cell cr_conv places."""
    return sum(line[0].upper() == "X" and instance_of(line) == "cr_sc_cell" for line in conv_body())


def split_conv(netlist):
    """cr_conv with the counter and the drivers moved to their own supplies (VIN_CTL, VIN_DRV), so
    that the drive run reads each one's current. The body is the level file's own."""
    body = conv_body()
    moved = {"cr_johnson": "VIN_CTL", "cr_nov": "VIN_DRV"}
    lines = []
    for line in body:
        words = line.split()
        if words[0][0].upper() == "X" and instance_of(line) in moved:
            cell = instance_of(line)
            words[1 + ports(netlist, cell).index("VIN")] = moved[cell]
        lines.append(" ".join(words))
    return ".subckt model_conv VIN VIN_DRV VIN_CTL VSS VOUT CLK CONV_EN EN0 EN1 EN2 EN3\n" + "\n".join(lines) + "\n.ends model_conv\n"


def drive_deck(header, netlist, cells):
    gates = " ".join(f"v(xconv.{g}_{k})" for k in range(cells) for g in GATES)
    return head("drive: cr_conv switching into a held VOUT", header, netlist) + split_conv(netlist) + f"""
vpwr   pwr_src  0        {{vdd}}
rpwr   pwr_src  vin      1
vdrv   drv_src  0        {{vdd}}
rdrv   drv_src  vin_drv  1
vctl   ctl_src  0        {{vdd}}
rctl   ctl_src  vin_ctl  1
vclk   clk_src  0        pulse(0 {{vdd}} 2n 100p 100p 9.9n 20n)
rclk   clk_src  clk      50
ven    en_src   0        pwl(0 0 5n 0 5.1n {{vdd}})
ren    en_src   conv_en  1k
vent   ent_src  0        {{vdd}}
rent   ent_src  ent      1k
vhold  hold     0        pwl(0 0.55 570n 0.55 580n 0.50)
rhold  vout     hold     0.5
xconv  vin vin_drv vin_ctl 0 vout clk conv_en ent ent ent ent model_conv
.ic v(xconv.xs0.top)=0.55 v(xconv.xs0.bot)=0 v(xconv.xs1.top)=0.55 v(xconv.xs1.bot)=0
.ic v(xconv.xs2.top)=0.55 v(xconv.xs2.bot)=0 v(xconv.xs3.top)=0.55 v(xconv.xs3.bot)=0
.save v(vin) v(vin_drv) v(vin_ctl) v(vout) i(vpwr) i(vdrv) i(vctl) i(vhold) {gates}
.tran 0.5n 1130n
.control
run
let ipwr = -i(vpwr)
let idrv = -i(vdrv)
let ictl = -i(vctl)
wrdata drive.txt v(vin) ipwr v(vin_drv) idrv v(vin_ctl) ictl v(vout) i(vhold) {gates}
.endc
.end
"""


def edges(t, v, level, t0, t1, rising):
    """Every crossing of level in one direction within [t0, t1], by linear interpolation."""
    a, b = v[:-1] - level, v[1:] - level
    k = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    x = t[k] + (t[k + 1] - t[k]) * -a[k] / (b[k] - a[k])
    return [float(e) for e in x if t0 <= e <= t1]


def dead_times(t, p1, p2, level, t0, t1):
    """Every gap from one phase's gate falling through level to the other's rising through it."""
    gaps = []
    for a, b in ((p1, p2), (p2, p1)):
        rises = edges(t, b, level, t0, t1 + 100e-9, True)
        for fall in edges(t, a, level, t0, t1, False):
            later = [r for r in rises if r > fall]
            if later:
                gaps.append(later[0] - fall)
    if not gaps:
        raise M.MeasureError("drive: no phase change found")
    return gaps


def complement_leads(t, true, complement, level, t0, t1):
    """How far each edge of the complement output leads the opposite edge of the true one."""
    leads = []
    for rising in (True, False):
        ahead = edges(t, complement, level, t0 - 5e-9, t1, not rising)
        for edge in edges(t, true, level, t0, t1, rising):
            before = [a for a in ahead if a <= edge + 1e-9]
            if before:
                leads.append(edge - before[-1])
    return leads


def drive_params(folder, cells):
    names = ["vin", "ipwr", "vdrv", "idrv", "vctl", "ictl", "vout", "iout"]
    names += [f"{g}_{k}" for k in range(cells) for g in GATES]
    w = M.read_wrdata(os.path.join(folder, "drive.txt"), names)
    t = w["t"]
    (a0, a1), (b0, b1) = HOLD_WINDOWS
    level = 0.5 * M.average(t, w["vdrv"], a0, a1)
    rises = edges(t, w["p1_0"], level, a0, b1, True)
    if len(rises) < 4:
        raise M.MeasureError(f"drive: cell 0 switched {len(rises)} times, not a running converter")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    gaps = [g for k in range(cells) for g in dead_times(t, w[f"p1_{k}"], w[f"p2_{k}"], level, a0, a1)]
    leads = [lead for k in range(cells) for true, complement in (("p1", "p1b"), ("p2", "p2b"))
             for lead in complement_leads(t, w[f"{true}_{k}"], w[f"{complement}_{k}"], level, a0, a1)]
    if min(gaps) <= 0 or max(gaps) > 0.25 * period:
        raise M.MeasureError(f"drive: dead times {min(gaps):.3g}..{max(gaps):.3g} s are not a break-before-make")
    vdrv = M.average(t, w["vdrv"], a0, a1)
    q_drive = M.average(t, w["idrv"], a0, a1) * period / cells
    held = [(M.average(t, w["vout"], x0, x1), M.average(t, w["iout"], x0, x1)) for x0, x1 in HOLD_WINDOWS]
    (va, ia), (vb, ib) = held
    if not ib > ia:
        raise M.MeasureError("drive: the converter gives no more current at the lower VOUT")
    rout_block = (va - vb) / (ib - ia)
    if not leads or min(leads) < 0 or max(leads) > min(gaps):
        raise M.MeasureError("drive: P1B and P2B do not lead P1 and P2 within the dead time")
    return {"f_sw": 1.0 / period, "t_dead": float(np.mean(gaps)), "t_dead_min": min(gaps),
            "t_skew": float(np.mean(leads)),
            "c_gate": q_drive / vdrv, "q_drive": q_drive, "i_ctrl": M.average(t, w["ictl"], a0, a1),
            "rout_block": rout_block, "voc_block": va + ia * rout_block,
            "vin_ctl": M.average(t, w["vctl"], a0, a1)}


def ldo_deck(header, netlist, vin, tag):
    """cr_bias and cr_ldo_core with VOUT held and FB driven apart from it. EA and the compensation
    node Z can each be held through 1 mohm, or left free behind 1 Tohm."""
    ea, z = inner(netlist, "xldo.ea"), inner(netlist, "xldo.xota.z")
    return head(f"ldo: OTA, inverters and pass devices at VIN = {vin}", header, netlist) + f"""
vin_s  vin_s   0       {vin}
rin    vin_s   vin     1
vinp_s vinp    0       {vin}                            ; source device's own supply
vssp_s vssp    0       0                                ; sink device's return
vsrc   src_s   0       {vin}
rsrc   src_s   src_en  50
vsnk   snk_s   0       {vin}
rsnk   snk_s   snk_en  50
vref_s vref_s  0       0.55
rref   vref_s  vref    1k
vvout  vout    0       0.55
vfb    fb      0       dc 0.55 ac 0
vea    ea_s    0       dc 0.5 ac 0
rea    ea_s    {ea}    1e12
vz     z_s     0       dc 0 ac 0
rz     z_s     {z}     1e12
xbias  vin 0 vbp cr_bias
xldo   vin 0 vinp vssp vout fb vref vbp src_en snk_en cr_ldo_core
.control
op
let ea = v({ea})
let iq = -i(vin_s)
echo "mdl_ea_rest = $&ea"
echo "mdl_iq = $&iq"
set ea_rest = "$&ea"
dc vfb {VREF - 0.01} {VREF + 0.01} 0.5m
wrdata {tag}_ota.txt v({ea})
alter rea 1e-3
dc vea 0 {vin} 1m
let isrc = -i(vinp_s)
let isnk = i(vssp_s)
wrdata {tag}_pass.txt isrc isnk v(xldo.gp) v(xldo.gn)
alter vea dc=$ea_rest
alter @vfb[acmag]=1
ac dec 5 1k 10k
let gm = abs(i(vea))
let gm0 = gm[0]
echo "mdl_gm1 = $&gm0"
alter @vfb[acmag]=0
alter rz 1e-3
op
let iz0 = -i(vz)
echo "mdl_iz_0 = $&iz0"
alter vz dc=0.02
op
let iz1 = -i(vz)
echo "mdl_iz_1 = $&iz1"
alter vz dc=0
alter @vea[acmag]=1
ac lin 1 {F_AC} {F_AC}
let cc = imag(i(vz))/{2 * math.pi * F_AC}
let cea = imag(-i(vea))/{2 * math.pi * F_AC}
echo "mdl_cc = $&cc"
echo "mdl_cea_total = $&cea"
.endc
.end
"""


def pole_deck(header, netlist, vin, points):
    """Each inverter's output against EA, EA held where its pass device carries each current."""
    ea = inner(netlist, "xldo.ea")
    text = head(f"pole: inverter outputs at VIN = {vin}", header, netlist) + f"""
vin_s  vin_s   0       {vin}
rin    vin_s   vin     1
vinp_s vinp    0       {vin}
vssp_s vssp    0       0
vsrc   src_s   0       {vin}
rsrc   src_s   src_en  50
vsnk   snk_s   0       {vin}
rsnk   snk_s   snk_en  50
vref_s vref_s  0       0.55
rref   vref_s  vref    1k
vvout  vout    0       0.55
vfb    fb      0       0.55
vea    ea_s    0       dc 0.5 ac 1
rea    ea_s    {ea}    1e-3
xbias  vin 0 vbp cr_bias
xldo   vin 0 vinp vssp vout fb vref vbp src_en snk_en cr_ldo_core
.control
"""
    for name, gate, level in points:
        text += (f"alter vea dc={level}\nac dec 20 100k 1g\n"
                 f"let h = v(xldo.{gate})/v({ea})\nwrdata {name}.txt mag(h)\n")
    return text + ".endc\n.end\n"


def pass_curves(folder, tag):
    """(EA, current, dI/dEA) of each pass device from the EA sweep, trimmed to where it conducts,
    with the gates' gains."""
    w = M.read_wrdata(os.path.join(folder, f"{tag}_pass.txt"), ["isrc", "isnk", "gp", "gn"])
    ea = w["t"]
    out = {}
    for side, gate, rising in (("src", "gp", True), ("snk", "gn", False)):
        i = w["i" + side]
        g = np.gradient(i, ea)
        keep = (i > 1e-8) & (i < 4e-3)
        if keep.sum() < 10:
            raise M.MeasureError(f"ldo: the {side} device never conducts over the EA sweep")
        idx = np.nonzero(keep)[0]
        lo, hi = max(idx[0] - 1, 0), min(idx[-1] + 1, len(ea) - 1)
        rows = [(float(ea[k]), float(max(i[k], 0.0)), float(g[k])) for k in range(lo, hi + 1)]
        order = np.argsort(i[lo:hi + 1])
        currents, levels = i[lo:hi + 1][order], ea[lo:hi + 1][order]
        if np.any(np.diff(currents) <= 0):
            raise M.MeasureError(f"ldo: the {side} current is not monotonic in EA")
        threshold = float(np.interp(1e-5, currents, levels))
        gain = np.abs(np.gradient(w[gate], ea))
        out[side] = {"curve": rows, "vm": threshold, "ea_at": lambda x, c=currents, e=levels: float(np.interp(x, c, e)),
                     "a_inv": lambda x, c=currents, e=levels, a=gain: float(np.interp(np.interp(x, c, e), ea, a)),
                     "g_at": lambda x, c=currents, gg=g[lo:hi + 1][order]: float(np.interp(x, c, gg))}
    return out


def pole_frequency(folder, name):
    """-3 dB point of an inverter's response against its value at 100 kHz."""
    w = M.read_wrdata(os.path.join(folder, name + ".txt"), ["mag"])
    f, mag = w["t"], w["mag"]
    level = mag[0] / math.sqrt(2)
    below = np.nonzero(mag < level)[0]
    if not len(below) or below[0] == 0:
        raise M.MeasureError(f"{name}: no -3 dB point below 1 GHz")
    k = below[0]
    x = (math.log(mag[k - 1]) - math.log(level)) / (math.log(mag[k - 1]) - math.log(mag[k]))
    return math.exp(math.log(f[k - 1]) + x * (math.log(f[k]) - math.log(f[k - 1])))


def ldo_params(folder, vin, tag, header, netlist):
    found = figures(folder, tag)
    ea_rest = need(found, "ea_rest", "ldo")
    w = M.read_wrdata(os.path.join(folder, f"{tag}_ota.txt"), ["ea"])
    near = np.abs(w["t"] - VREF) <= 1.0e-3 + 1e-9
    if near.sum() < 3:
        raise M.MeasureError("ldo: too few points of the OTA sweep near VREF")
    a0 = -np.polyfit(w["t"][near], w["ea"][near], 1)[0]
    if not a0 > 1:
        raise M.MeasureError(f"ldo: OTA gain {a0:.3g} is not an amplifier's")
    curves = pass_curves(folder, tag)
    points = [(f"{tag}_pole_{side}_{k}", "gp" if side == "src" else "gn", curves[side]["ea_at"](i))
              for side in ("src", "snk") for k, i in enumerate(POLE_CURRENTS)]
    ngspice(folder, f"{tag}_pole", pole_deck(header, netlist, vin, points))
    poles = {side: [(i, pole_frequency(folder, f"{tag}_pole_{side}_{k}")) for k, i in enumerate(POLE_CURRENTS)]
             for side in ("src", "snk")}
    i_z = need(found, "iz_1", "ldo") - need(found, "iz_0", "ldo")
    c_c = need(found, "cc", "ldo")
    return {"ea_rest": ea_rest, "a0": float(a0), "i_q": need(found, "iq", "ldo"),
            "vm_p": curves["src"]["vm"], "vm_n": curves["snk"]["vm"],
            "gm1": need(found, "gm1", "ldo"), "r_z": switch_resistance(0.02, i_z), "c_c": c_c,
            "c_ea": need(found, "cea_total", "ldo") - c_c,
            "src_curve": curves["src"]["curve"], "snk_curve": curves["snk"]["curve"],
            "src_pole": poles["src"], "snk_pole": poles["snk"], "curves": curves}


def top_sources(vdd):
    """The stopped cr_top's held clock, enables, reference, windows and bench decap."""
    return f"""vclk   clk_src  0        0
rclk   clk_src  clk      50
vlow   low_src  0        0
rlow   low_src  low      50
ven    en_src   0        {vdd}
ren    en_src   en       50
vvref  vref_src 0        0.55
rvref  vref_src vref     1k
vwlo   wlo_src  0        0.525
rwlo   wlo_src  vwin_lo  1k
vwhi   whi_src  0        0.575
rwhi   whi_src  vwin_hi  1k
cbench vout     0        200p
"""


def node_deck(header, netlist, vdd):
    """cr_top parked, pass devices off, VOUT held at 0.55 V: its capacitance and DC load."""
    return head("node: VOUT of cr_top, converter parked", header, netlist, ("cells/cr_conv.sp", "cells/cr_top.sp")) + f"""
vsup   vin_src  0        {vdd}
rvin   vin_src  vin      1
{top_sources(vdd)}xtop   vin 0 vout vout vref clk low en en en en low low low vwin_lo vwin_hi above_lo below_hi cr_top
vvo    vout     0        dc 0.55 ac 1
.control
op
let il = -i(vvo)
echo "mdl_i_leak = $&il"
ac lin 1 {F_AC} {F_AC}
let cn = imag(-i(vvo))/{2 * math.pi * F_AC}
echo "mdl_c_node = $&cn"
.endc
.end
"""


def noise_deck(header, netlist, vdd):
    """cr_top with the converter stopped and the source regulating 1 mA. Sparse, not KLU, which
    breaks .noise."""
    f0, f1 = NOISE_BAND
    return head("noise: cr_top, converter stopped, source at 1 mA", header, netlist, ("cells/cr_conv.sp", "cells/cr_top.sp")) + f"""
.options sparse
vsup   vin_src  0        dc {vdd} ac 1
rvin   vin_src  vin      1
{top_sources(vdd)}xtop   vin 0 vout fb vref clk low en en en en en en low vwin_lo vwin_hi above_lo below_hi cr_top
vfb    vout     fb       0
iload  vout     0        1m
.control
op
let vo = v(vout)
echo "mdl_vout = $&vo"
noise v(vout) vsup dec 20 {f0} {f1} 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all
.endc
.end
"""


NOISE_LINE = re.compile(r"^onoise_total(?:_(\S.*?))? = (\S+)\s*$", re.M)


def noise_figures(folder):
    """Output noise: its density at two frequencies, its integral over the band, and what the rppd
    resistors give of it (the root-sum-square of their own terms in ngspice's summary). The source
    must hold VOUT within 25 mV at the operating point."""
    vout = need(figures(folder, "noise"), "vout", "noise")
    if abs(vout - VREF) > 0.025:
        raise M.MeasureError(f"noise: VOUT is {vout:.4f} V at the operating point, not regulated")
    w = M.read_wrdata(os.path.join(folder, "noise.txt"), ["density"])
    f, density = w["t"], w["density"]
    with open(os.path.join(folder, "noise.log")) as log:
        terms = NOISE_LINE.findall(log.read())
    total = [float(v) for name, v in terms if not name]
    if len(total) != 1:
        raise M.MeasureError("noise: no onoise_total in the summary")
    # rppd's own device is NR1; its aggregate line double-counts, so only its parts are summed
    rppd = [float(v) for name, v in terms if re.search(r"\.nr1_", name or "")]
    if not rppd:
        raise M.MeasureError("noise: the rppd resistors give no noise terms")
    band = math.sqrt(np.trapezoid(density ** 2, f))
    if abs(band - total[0]) > 0.1 * total[0]:
        raise M.MeasureError(f"noise: the density integrates to {band:.4g} V, ngspice's total is {total[0]:.4g} V")
    return {"uvrms": total[0] * 1e6, "rppd_uvrms": math.sqrt(sum(x * x for x in rppd)) * 1e6,
            "10khz": float(np.interp(1e4, f, density)) * 1e9, "1mhz": float(np.interp(1e6, f, density)) * 1e9}


# ---- Transistor run -------------------------------------------------------------

def tran_deck(header, netlist, vout):
    return head("tran: ripple_phases.sp with four phases from the model's state", header, netlist) + f"""
.include benches/ripple_phases.sp
.param phases=4 t_stop={T_STOP} vout_ic={vout:.5f}
.end
"""


def tran_figures(folder, vdd):
    w = M.read_wrdata(os.path.join(folder, "ripple.txt"), ["vout", "iload", "vin", "iin", "imp", "imn"])
    t = w["t"]
    t_end = float(t[-1])
    rip, plain, t0 = post.switching_ripple(t, w["vout"], t_end)
    out = {"ripple_mv": rip * 1e3, "ripple_pp_mv": plain * 1e3,
           "vout_v": M.average(t, w["vout"], t0, t_end),
           "isrc_ma": M.average(t, w["imp"], t0, t_end) * 1e3,
           "isnk_ma": M.average(t, w["imn"], t0, t_end) * 1e3}
    if abs(vdd - EFF_VIN) < 1e-9:
        p_out, p_in = post.settled_powers(t, w["vout"], w["iload"], w["vin"], w["iin"])
        out["eff_pct"] = 100 * p_out / p_in
    return out


# ---- Parameters and figures -----------------------------------------------------

def parameters(vin, cells, cell, drive, ldo, node):
    values = {"vin": vin, "load": ILOAD, "r_in": R_SUPPLY, "cells": cells, "cells_total": cells,
              "f_sw": drive["f_sw"], "t_dead": drive["t_dead"], "t_skew": drive["t_skew"], "c_gate": drive["c_gate"],
              "i_ctrl": drive["i_ctrl"] * vin / drive["vin_ctl"], "vref": VREF, **cell, **node}
    values.update({k: v for k, v in ldo.items() if k != "curves"})
    return Mo.from_dict(values)


def loop_figures(p, running):
    out = {}
    for side in ("src", "snk"):
        worst = min((C.loop_margins(p, i, side, running) for i in LOOP_CURRENTS), key=lambda x: x[1])
        tag = f"{side}_run" if running else side
        out[f"model_pm_{tag}_deg"] = worst[1]
        out[f"model_fc_{tag}_mhz"] = worst[0] / 1e6
    return out


def main():
    folder, header, netlist, vdd = environment("model")

    try:
        cells = check_netlist(netlist)
        print(f"netlist: {', '.join(cells)} as transistors")
        vins = sorted({vdd, EFF_VIN})

        ngspice(folder, "cell", cell_deck(header, netlist, vins))
        cell = cell_params(figures(folder, "cell"), vins)
        cells_conv = conv_cells()
        ngspice(folder, "drive", drive_deck(header, netlist, cells_conv))
        drive = drive_params(folder, cells_conv)
        ngspice(folder, "node", node_deck(header, netlist, vdd))
        found = figures(folder, "node")
        node = {"c_node": need(found, "c_node", "node"), "i_leak": need(found, "i_leak", "node")}
        ldo = {}
        for vin in vins:
            tag = f"ldo_{vin:.3f}".replace(".", "p")
            ngspice(folder, tag, ldo_deck(header, netlist, vin, tag))
            ldo[vin] = ldo_params(folder, vin, tag, header, netlist)
        ngspice(folder, "noise", noise_deck(header, netlist, vdd))
        noise = noise_figures(folder)

        corner = parameters(vdd, cells_conv, cell[vdd], drive, ldo[vdd], node)
        at_eff = parameters(EFF_VIN, cells_conv, cell[EFF_VIN], drive, ldo[EFF_VIN], node)
        Mo.save(corner, os.path.join(folder, "params.json"))
        Mo.save(at_eff, os.path.join(folder, "params_eff.json"))
        model = C.summary(corner)
        model_eff = C.summary(at_eff)
        loops = {**loop_figures(corner, False), **loop_figures(corner, True)}

        ngspice(folder, "tran", tran_deck(header, netlist, model["vout_v"]))
        tran = tran_figures(folder, vdd)
        if not tran["ripple_mv"] > 0:
            raise M.MeasureError("tran: no ripple at all, not a switching converter")
        error = 100 * abs(model["ripple_mv"] - tran["ripple_mv"]) / tran["ripple_mv"]
    except (M.MeasureError, Mo.ModelError, OSError) as e:
        print(f"model: {e}")
        sys.exit(1)

    curves = ldo[vdd]["curves"]
    show = [
        ("blk_cfly_pf", corner.c_fly * 1e12), ("blk_ctop_pct", corner.top_fraction * 100),
        ("blk_cbot_pct", corner.bot_fraction * 100),
        ("blk_rs1_ohm", corner.r_s1), ("blk_rs2_ohm", corner.r_s2), ("blk_rs3_ohm", corner.r_s3),
        ("blk_rs4_ohm", corner.r_s4), ("blk_rs3_lead_ohm", corner.r_s3_lead), ("blk_fsw_mhz", corner.f_sw / 1e6),
        ("blk_tdead_ns", corner.t_dead * 1e9), ("blk_tskew_ns", corner.t_skew * 1e9),
        ("blk_qdrive_pc", drive["q_drive"] * 1e12), ("blk_ictrl_ua", drive["i_ctrl"] * 1e6),
        ("blk_conv_rout_ohm", drive["rout_block"]), ("blk_conv_voc_v", drive["voc_block"]),
        ("blk_cnode_nf", corner.c_node * 1e9), ("blk_ileak_ua", corner.i_leak * 1e6), ("blk_iq_ua", corner.i_q * 1e6),
        ("blk_ea_rest_v", corner.ea_rest), ("blk_a0_db", 20 * math.log10(corner.a0)),
        ("blk_vm_p_v", corner.vm_p), ("blk_vm_n_v", corner.vm_n),
        ("blk_ainv_p_vv", curves["src"]["a_inv"](ILOAD)), ("blk_ainv_n_vv", curves["snk"]["a_inv"](0.5e-3)),
        ("blk_geff_src_1ma_ms", curves["src"]["g_at"](ILOAD) * 1e3),
        ("blk_gm_mp_1ma_ms", curves["src"]["g_at"](ILOAD) / curves["src"]["a_inv"](ILOAD) * 1e3),
        ("blk_gm1_us", corner.gm1 * 1e6), ("blk_rz_kohm", corner.r_z / 1e3), ("blk_cc_pf", corner.c_c * 1e12),
        ("blk_cea_ff", corner.c_ea * 1e15),
        ("model_rout_ohm", model["rout_ohm"]), ("model_rssl_ohm", model["rssl_ohm"]),
        ("model_rfsl_ohm", model["rfsl_ohm"]), ("model_voc_v", model["voc_v"]),
        ("model_dead_lo_mv", (model["dead_lo_v"] - VREF) * 1e3), ("model_dead_hi_mv", (model["dead_hi_v"] - VREF) * 1e3),
        ("model_vout_v", model["vout_v"]), ("model_isrc_ma", model["isrc_ma"]), ("model_isnk_ma", model["isnk_ma"]),
        ("model_ripple_mv", model["ripple_mv"]), ("model_eff_pct", model_eff["eff_pct"]),
        *sorted(loops.items()),
        ("noise_est_uvrms", noise["uvrms"]), ("noise_est_rppd_uvrms", noise["rppd_uvrms"]),
        ("noise_est_10khz_nv_rthz", noise["10khz"]), ("noise_est_1mhz_nv_rthz", noise["1mhz"]),
        ("tran_ripple_mv", tran["ripple_mv"]), ("tran_ripple_pp_mv", tran["ripple_pp_mv"]),
        ("tran_vout_v", tran["vout_v"]), ("tran_isrc_ma", tran["isrc_ma"]), ("tran_isnk_ma", tran["isnk_ma"]),
    ]
    if "eff_pct" in tran:
        show.append(("tran_eff_pct", tran["eff_pct"]))
    show += [(f"model_loss_{k}_uw", v) for k, v in model_eff["loss_uw"].items()]
    show.append(("ripple_err_pct", error))
    print(f"model regime: {model['regime']} at the corner's input, {model_eff['regime']} at {EFF_VIN} V for the efficiency")
    print(f"noise: an estimate from .noise with the converter stopped and the source at 1 mA, "
          f"{NOISE_BAND[0]:.0f} Hz to {NOISE_BAND[1] / 1e6:.0f} MHz; the converter's switching noise is not in it")
    for name, value in show:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
