#-------------------------------------------------------------------------------
# cr_ldo_core.py    LDO core layout from the kit's PCells
#-------------------------------------------------------------------------------
import os

import pya

#---- Sizes (w, l in um; cells/cr_ota.sp, cr_skinv.sp, cr_pass.sp) -------------
SIZES = {
    #        PCell   w      l      ng
    "MT":   ("pmos", 40.0,  2.0,   10),
    "M1":   ("pmos", 40.0,  1.0,   4),
    "M2":   ("pmos", 40.0,  1.0,   4),
    "M3":   ("nmos", 1.0,   2.0,   1),
    "M4":   ("nmos", 1.0,   2.0,   1),
    "PPS":  ("pmos", 36.0,  1.0,   9),
    "PPD":  ("pmos", 0.5,   0.13,  1),
    "PPE":  ("pmos", 0.3,   0.13,  1),
    "NPA":  ("nmos", 1.4,   1.0,   1),
    "NPE":  ("nmos", 2.0,   0.13,  1),
    "PNE":  ("pmos", 4.0,   0.13,  1),
    "PNS":  ("pmos", 88.0,  1.0,   22),
    "NND":  ("nmos", 1.0,   0.13,  1),
    "NNA":  ("nmos", 4.0,   0.5,   1),
    "NNE":  ("nmos", 0.3,   0.13,  1),
    "PI":   ("pmos", 0.3,   0.13,  1),
    "NI":   ("nmos", 0.3,   0.13,  1),
    "MP":   ("pmos", 60.0,  0.13,  12),
    "MN":   ("nmos", 90.0,  0.13,  18),
}
CC = (58.0, 58.0)                # cap_cmim w, l
RZ = (0.5, 32.0, 6)              # rppd w, l, segments in series

#---- Layers --------------------------------------------------------------------
POLY, CONT, NWELL, PSD = (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN, TEXT = 2, 25

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cr_ldo_core")


def um(value):
    return round(value * 200) / 200      # 5 nm grid


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hline(metal, y, x1, x2, width):
    box(METAL[metal], x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width):
    box(METAL[metal], x - width / 2, y1, x + width / 2, y2)


def stack(x, y, low, high):
    for metal in range(low, high):
        box(VIA[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in range(low, high + 1):
        half = 0.15 if metal == 1 else 0.2
        box(METAL[metal], x - half, y - half, x + half, y + half)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    assert cell is not None, f"PCell {name} not made: is KLAYOUT_PATH set?"
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(um(x), um(y))))
    return cell


def pin(net, metal, x1, y1, x2, y2):
    layer = METAL[metal]
    box((layer[0], PIN), x1, y1, x2, y2)
    top.shapes(layout.layer(layer[0], TEXT)).insert(pya.DText(net, um((x1 + x2) / 2), um((y1 + y2) / 2)))


#---- Transistors ---------------------------------------------------------------
# The PCell puts a contact column every l + 0.38 um, source first, then alternating.
class Mos:

    def __init__(self, kind, w, l, ng, x, y):
        pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
        pitch = l + 0.38
        self.y0, self.y1 = y, y + w / ng
        self.cols = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.polys = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + l) for i in range(ng)]

    def gate(self, side, first=0, last=None):
        last = len(self.polys) - 1 if last is None else last
        x1, x2 = self.polys[first][0], self.polys[last][1]
        if x2 - x1 < 0.4:
            x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
        y = self.y1 + 0.35 if side == "top" else self.y0 - 0.35
        box(POLY, x1, y - 0.17, x2, y + 0.17)
        count = max(1, int((x2 - x1 - 0.36) / 0.4) + 1)
        start = (x1 + x2) / 2 - ((count - 1) * 0.4 + 0.16) / 2
        for i in range(count):
            box(CONT, start + i * 0.4, y - 0.08, start + i * 0.4 + 0.16, y + 0.08)
        m1 = [start - 0.05, y - 0.13, start + (count - 1) * 0.4 + 0.21, y + 0.13]
        if m1[2] - m1[0] < 0.4:
            m1[0], m1[2] = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
        box(METAL[1], *m1)
        return m1

    def extend(self, cols, y):
        for i in cols:
            edge = self.y1 if y > self.y1 else self.y0
            box(METAL[1], self.cols[i] - 0.08, edge, self.cols[i] + 0.08, y)

    def strap(self, cols, y, x1=None, x2=None, width=0.4):
        for i in cols:
            box(METAL[1], self.cols[i] - 0.13, y - 0.15, self.cols[i] + 0.13, y + 0.15)
            box(VIA[1], self.cols[i] - 0.095, y - 0.095, self.cols[i] + 0.095, y + 0.095)
        x1 = min(self.cols[cols[0]] - 0.2, x1 or 1e9)
        x2 = max(self.cols[cols[-1]] + 0.2, x2 or -1e9)
        hline(2, y, x1, x2, width)

    def jog(self, col, y, x, height=0.3):
        box(METAL[1], self.cols[col] - 0.08, y - height / 2, x, y + height / 2)
        stack(x, y, 1, 3)


def mos(name, x, y, split=1):
    kind, w, l, ng = SIZES[name]
    assert ng % split == 0
    return Mos(kind, w / split, l, ng // split, x, y)


def evens(dev):
    return list(range(0, len(dev.cols), 2))


def odds(dev):
    return list(range(1, len(dev.cols), 2))


def shared_gate(low, high, x):
    bar = low.gate("top")
    box(POLY, low.polys[0][0], low.y1 + 0.18, low.polys[-1][1], high.y0 - 0.18)
    box(METAL[1], bar[0], bar[1], x + 0.2, bar[3])
    stack(x, (bar[1] + bar[3]) / 2, 1, 3)


def riser(x, y_pin, y_line):
    vline(3, x, min(y_pin, y_line) - 0.15, max(y_pin, y_line) + 0.15, 0.3)
    stack(x, y_line, 2, 3)


#---- Guard rings ---------------------------------------------------------------
# Tap strips are 1 um wide: an ntap1 any narrower leaves its own nBuLay under 1 um (NBL.a).
def ring(kind, x1, y1, x2, y2):
    pcell(kind, {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y1)
    pcell(kind, {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y2 - 1)
    pcell(kind, {"w": "1u", "l": f"{y2 - y1 - 2:g}u"}, x1, y1 + 1)
    pcell(kind, {"w": "1u", "l": f"{y2 - y1 - 2:g}u"}, x2 - 1, y1 + 1)
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + 1), (x1, y2 - 1, x2, y2), (x1, y1, x1 + 1, y2), (x2 - 1, y1, x2, y2)):
        box(METAL[1], bx1 + 0.08, by1 + 0.08, bx2 - 0.08, by2 - 0.08)


PSUB = (61.0, 0.5, 86.0, 58.7)     # ptap ring, VSS
NWR = (87.6, 0.5, 108.6, 58.7)     # ntap ring, VIN
ring("ptap1", *PSUB)
ring("ntap1", *NWR)
box(NWELL, NWR[0] - 0.24, NWR[1] - 0.24, NWR[2] + 0.24, NWR[3] + 0.24)
box(PSD, NWR[0] + 1.03, NWR[1] + 1.03, NWR[2] - 1.03, NWR[3] - 1.03)
pin("VSS", 1, 66.0, 0.6, 68.0, 1.4)
pin("VIN", 1, 107.7, 40.0, 108.5, 42.0)

#---- Compensation capacitor (EA on the top plate) ------------------------------
# TopMetal1 leaves the top plate onto a Metal5 island clear of the bottom plate, so that the
# via stack down to EA touches nothing of Z.
pcell("cmim", {"w": f"{CC[0]:g}u", "l": f"{CC[1]:g}u"}, 0.6, 0.6)
Y_EA = 45.2
box(METAL[6], 57.0, Y_EA - 1.0, 61.0, Y_EA + 1.0)
box(METAL[5], 59.6, Y_EA - 0.7, 61.0, Y_EA + 0.7)
box(VIA[5], 60.3 - 0.21, Y_EA - 0.21, 60.3 + 0.21, Y_EA + 0.21)
stack(60.3, Y_EA, 2, 5)

#---- R_z: rppd segments in series from Z (bottom plate) to VSS -----------------
RZ_X, RZ_Y, RZ_PITCH = 62.8, 3.0, 1.5
for i in range(RZ[2]):
    pcell("rppd", {"w": f"{RZ[0]:g}u", "l": f"{RZ[1]:g}u"}, RZ_X + i * RZ_PITCH, RZ_Y)
rz_low, rz_high = RZ_Y - 0.28, RZ_Y + RZ[1] + 0.28
for i in range(RZ[2] - 1):
    y = rz_high if i % 2 == 0 else rz_low
    box(METAL[1], RZ_X + i * RZ_PITCH + 0.02, y - 0.15, RZ_X + (i + 1) * RZ_PITCH + 0.48, y + 0.15)
stack(RZ_X + 0.25, rz_low, 1, 5)
box(METAL[5], 59.0, rz_low - 0.25, RZ_X + 0.45, rz_low + 0.25)
rz_end = RZ_X + (RZ[2] - 1) * RZ_PITCH + 0.25
box(METAL[1], rz_end - 0.2, PSUB[1] + 0.8, rz_end + 0.2, rz_low + 0.15)

#---- Mirror: dummy, M3, M4, dummy ----------------------------------------------
# Every dummy has gate, source and drain on one net (VSS here, TAIL in the pair), so LVS drops it.
Y_NM = 41.35
mirror = [mos(name, x, 40.0) for name, x in (("M3", 64.0), ("M3", 67.3), ("M4", 70.6), ("M4", 73.9))]
dummy1, m3, m4, dummy2 = mirror
bar = m3.gate("top")
box(POLY, m3.polys[0][0], m3.y1 + 0.18, m4.polys[0][1], m3.y1 + 0.52)
box(METAL[1], bar[0], bar[1], m4.polys[0][0] - 0.45, bar[3])
m3.extend([1], bar[3])
stack(69.0, Y_NM, 1, 2)
for dev in (dummy1, dummy2):
    dev.gate("bottom")
    dev.extend([0, 1], 39.78)
for dev in (m3, m4):
    dev.extend([0], 39.78)
box(METAL[1], PSUB[0] + 0.5, 39.4, 76.8, 39.78)
m4.strap([1], 40.5, x1=71.9)
stack(72.1, 40.5, 2, 3)

#---- Input pair: dummy AA BBBB AA dummy, common centroid -----------------------
pair = Mos("pmos", SIZES["M1"][1] / SIZES["M1"][3] * 10, SIZES["M1"][2], 10, 89.4, 36.7)
assert SIZES["M1"][1:] == SIZES["M2"][1:] and SIZES["M1"][3] == 4
TAIL_COLS, NM_COLS, EA_COLS = [0, 1, 3, 5, 7, 9, 10], [2, 8], [4, 6]
pair.strap(TAIL_COLS, 38.2)
pair.strap(NM_COLS, Y_NM, x1=68.8)
pair.strap(EA_COLS, Y_EA, x1=60.1)
fb = pair.gate("top", 3, 6)
fb_y = (fb[1] + fb[3]) / 2
vref = pair.gate("bottom", 1, 2)
pair.gate("bottom", 7, 8)
box(METAL[1], vref[0], vref[1], pair.polys[8][1] - 0.05, vref[3])
for finger, cols in ((0, [0, 1]), (9, [9, 10])):
    pair.gate("top", finger, finger)
    pair.extend(cols, pair.y1 + 0.48)
    box(METAL[1], pair.cols[cols[0]] - 0.08, pair.y1 + 0.22, pair.cols[cols[1]] + 0.08, pair.y1 + 0.48)
vref_y = (vref[1] + vref[3]) / 2
stack(101.5, vref_y, 1, 2)
hline(2, vref_y, 101.3, NWR[2], 0.3)
pin("VREF", 2, 107.6, vref_y - 0.15, 108.5, vref_y + 0.15)
stack((fb[0] + fb[2]) / 2, fb_y, 1, 2)
hline(2, fb_y, (fb[0] + fb[2]) / 2 - 0.2, NWR[2], 0.3)
pin("FB", 2, 107.6, fb_y - 0.15, 108.5, fb_y + 0.15)

#---- Tail: two halves sharing one gate bar -------------------------------------
tail_top = mos("MT", 89.4, 53.0, split=2)
tail_low = mos("MT", 89.4, 48.2, split=2)
shared_gate(tail_low, tail_top, 106.0)
tail_top.extend(evens(tail_top), NWR[3] - 0.9)
tail_low.extend(evens(tail_low), 47.9)
box(METAL[1], NWR[0] + 0.9, 47.4, NWR[2] - 0.9, 47.9)
tail_top.strap(odds(tail_top), 55.0)
tail_low.strap(odds(tail_low), 50.2)
vline(3, 100.3, 38.0, 55.2, 0.3)
for y in (38.2, 50.2, 55.0):
    stack(100.3, y, 2, 3)

#---- VBP trunk -----------------------------------------------------------------
vline(3, 106.0, 24.8, 58.9, 0.3)
pin("VBP", 3, 105.85, 58.2, 106.15, 58.9)

#---- INV_P source PPS ----------------------------------------------------------
pps = mos("PPS", 89.4, 31.0)
bar = pps.gate("top")
box(METAL[1], bar[0], bar[1], 106.2, bar[3])
stack(106.0, (bar[1] + bar[3]) / 2, 1, 3)
pps.extend(evens(pps), 30.6)
box(METAL[1], NWR[0] + 0.9, 30.2, NWR[2] - 0.9, 30.6)
pps.strap(odds(pps), 33.0, x2=103.5)
stack(103.3, 33.0, 2, 3)

#---- INV_N source PNS: two halves sharing one gate bar -------------------------
pns_top = mos("PNS", 89.4, 25.4, split=2)
pns_low = mos("PNS", 89.4, 20.6, split=2)
shared_gate(pns_low, pns_top, 106.0)
pns_top.strap(evens(pns_top), 26.4, x2=98.5)
pns_low.strap(evens(pns_low), 23.6, x2=98.5)
pns_top.strap(odds(pns_top), 28.4, x2=105.3)
pns_low.strap(odds(pns_low), 21.6, x2=105.3)
vline(3, 98.3, 12.35, 26.55, 0.3)
for y in (23.6, 26.4):
    stack(98.3, y, 2, 3)
vline(3, 105.1, 18.15, 28.55, 0.3)
for y in (21.6, 28.4):
    stack(105.1, y, 2, 3)
stack(103.3, 19.0, 2, 3)
stack(105.1, 18.3, 2, 3)
vline(3, 103.3, 18.85, 33.15, 0.3)

#---- Pass devices and their copies ---------------------------------------------
mp = mos("MP", 89.4, 3.0)
ppd = mos("PPD", 96.5, 3.0)
mn = mos("MN", 74.8, 3.0)
nnd = mos("NND", 73.3, 3.0)
# The pass devices' sources leave on their own bars (VINP, VSSP), apart from the rings that
# feed the copies and the rest of the core, so that the level above can strap them apart.
ppd.extend([0], NWR[1] + 0.9)
nnd.extend([0], PSUB[1] + 0.9)
for dev, net in ((mp, "VINP"), (mn, "VSSP")):
    dev.extend(evens(dev), 2.0)
    box(METAL[1], dev.cols[0] - 0.13, 1.9, dev.cols[-1] + 0.13, 2.4)
    pin(net, 1, dev.cols[0] - 0.13, 1.9, dev.cols[0] + 0.5, 2.4)
for y in (4.2, 6.8):
    mn.strap(odds(mn), y, x2=mp.cols[11] + 0.2, width=0.6)
    mp.strap(odds(mp), y, x1=mn.cols[1] - 0.2, width=0.6)
pin("VOUT", 2, 86.4, 3.9, 87.2, 4.5)

# each copy is a diode, gate to drain, joined to its pass device's gate bar
bar = mp.gate("top")
pad = ppd.gate("top")
ppd.extend([1], pad[3])
box(METAL[1], 96.75, pad[1], 97.05, bar[3])
box(METAL[1], bar[0], bar[1], 97.05, bar[3])
stack(92.5, (bar[1] + bar[3]) / 2, 1, 3)

bar = mn.gate("top")
pad = nnd.gate("top")
nnd.extend([1], pad[3])
box(METAL[1], 73.55, pad[1], 73.85, bar[3])
box(METAL[1], 73.55, bar[1], 84.6, bar[3])
stack(84.4, (bar[1] + bar[3]) / 2, 1, 3)

#---- Inverter NMOS: NNA, NNE, NI, NPE, NPA -------------------------------------
nna = mos("NNA", 72.6, 11.0)
nne = mos("NNE", 75.2, 11.0)
ni = mos("NI", 77.6, 11.0)
npe = mos("NPE", 80.0, 11.0)
npa = mos("NPA", 81.4, 11.0)
for dev in (nna, nne, ni, npe):
    dev.extend([0], 10.4)
box(METAL[1], 72.5, 10.0, PSUB[2] - 0.5, 10.4)
box(METAL[1], npe.cols[1] - 0.08, 11.5, npa.cols[0] + 0.08, 11.8)

pad = nna.gate("top")
box(METAL[1], 71.9, pad[1], pad[2], pad[3])
stack(72.1, (pad[1] + pad[3]) / 2, 1, 3)
nna.jog(1, 13.0, 74.3)
for dev, x in ((nne, 74.95), (ni, 77.2), (npe, 79.6)):
    pad = dev.gate("top")
    box(METAL[1], x - 0.2, pad[1], pad[2], pad[3])
    stack(x, (pad[1] + pad[3]) / 2, 1, 3)
nne.jog(1, 11.15, 76.5)
ni.jog(1, 11.15, 78.9)
npa.gate("top")
stack(82.24, 12.75, 1, 3)
npa.jog(1, 11.7, 83.6)

#---- Inverter PMOS: PNE, PPE, PI -----------------------------------------------
pne = mos("PNE", 97.0, 10.5)
ppe = mos("PPE", 99.6, 10.5)
pi = mos("PI", 102.2, 10.5)
for dev in (pne, ppe, pi):
    dev.extend([0], 9.7)
box(METAL[1], NWR[0] + 0.9, 9.3, NWR[2] - 0.9, 9.7)
pad = pne.gate("top")
stack(97.4, (pad[1] + pad[3]) / 2, 1, 3)
pne.jog(1, 12.5, 98.3)
for dev, x in ((ppe, 99.0), (pi, 101.7)):
    pad = dev.gate("top")
    box(METAL[1], x - 0.2, pad[1], pad[2], pad[3])
    stack(x, (pad[1] + pad[3]) / 2, 1, 3)
ppe.jog(1, 10.65, 100.9)
pi.jog(1, 10.65, 103.2)

#---- Lines between the inverters (Metal2) and their risers (Metal3) ------------
LINES = {
    # net       y      risers: x, pin y
    "SNK_EN":  (16.2, [(77.2, 11.65), (101.7, 11.15)]),
    "SRC_EN":  (16.9, [(79.6, 13.35), (99.0, 11.15)]),
    "SNK_ENB": (17.6, [(74.95, 11.65), (78.9, 11.15), (97.4, 14.85), (103.2, 10.65)]),
    "GN":      (18.3, [(74.3, 13.0), (76.5, 11.15), (84.4, 8.35)]),
    "GP":      (19.0, [(83.6, 11.7), (92.5, 8.35), (100.9, 10.65)]),
    "EA":      (19.7, [(72.1, 15.35), (82.24, 12.75)]),
}
for net, (y, risers) in LINES.items():
    xs = [x for x, _ in risers]
    right = {"SNK_EN": NWR[2], "SRC_EN": NWR[2], "GN": 105.3, "GP": 103.5}.get(net, max(xs) + 0.2)
    hline(2, y, min(xs) - 0.2, right, 0.3)
    for x, y_pin in risers:
        riser(x, y_pin, y)
pin("SNK_EN", 2, 107.6, 16.05, 108.5, 16.35)
pin("SRC_EN", 2, 107.6, 16.75, 108.5, 17.05)
vline(3, 72.1, 15.2, Y_EA + 0.15, 0.3)
stack(72.1, Y_EA, 2, 3)

#---- Output --------------------------------------------------------------------
gds = globals().get("out", "build/gds/cr_ldo_core.gds")
layout.write(gds)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 360)
