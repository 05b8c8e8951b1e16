"""Layout of vco_core, drawn with the kit's PCells (library SG13_dev).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py
Writes build/layout/vco_core.gds. Units are um, the top edge is y = 0 and the differential axis x = 0.
The n half is drawn in the cell vco_core_half and mirrored into the p half.
"""

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "vco_core.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

GDS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
       "M1": (8, 0), "Via1": (19, 0), "M2": (10, 0), "Via2": (29, 0), "M3": (30, 0), "Via3": (49, 0),
       "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0), "TM1": (126, 0),
       "TopVia2": (133, 0), "TM2": (134, 0)}
L = {name: ly.layer(*pair) for name, pair in GDS.items()}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# cut above each metal: layer, size, space, inset from the metal's edge
CUTS = [("Via1", 0.19, 0.29, 0.05), ("Via2", 0.19, 0.29, 0.05), ("Via3", 0.19, 0.29, 0.05),
        ("Via4", 0.19, 0.29, 0.05), ("TopVia1", 0.42, 0.42, 0.42), ("TopVia2", 0.9, 1.06, 0.5)]
GRID = 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(cell, layer, size, space, inset, x0, y0, x1, y1):
    """An array of cuts centred in the box, at least inset from its edges."""
    starts = []
    for lo, hi in ((x0, x1), (y0, y1)):
        room = hi - lo - 2 * inset
        n = int((room + space) / (size + space) + 1e-6)
        if n < 1:
            raise ValueError(f"no {layer} fits in {x0, y0, x1, y1}")
        slack = room - n * size - (n - 1) * space
        first = lo + inset + int(slack / 2 / GRID + 1e-6) * GRID
        starts.append([first + i * (size + space) for i in range(n)])
    for x in starts[0]:
        for y in starts[1]:
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, lo, hi, x0, y0, x1, y1):
    """Metal lo to hi over one box, with arrays of cuts between them."""
    first, last = METALS.index(lo), METALS.index(hi)
    for i in range(first, last + 1):
        box(cell, METALS[i], x0, y0, x1, y1)
    for i in range(first, last):
        cuts(cell, *CUTS[i], x0, y0, x1, y1)


def via(cell, lo, hi, x, y):
    """One cut a level from lo to hi at (x, y), each metal at its least size."""
    first, last = METALS.index(lo), METALS.index(hi)
    half = {"M5": 0.31 if last > 4 else 0.2, "TM1": 0.95, "TM2": 1.0}
    for i in range(first, last + 1):
        h = half.get(METALS[i], 0.2)
        box(cell, METALS[i], x - h, y - h, x + h, y + h)
    for i in range(first, last):
        name, size = CUTS[i][:2]
        box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, metal, text, x, y):
    number = GDS[metal][0]
    cell.shapes(ly.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


def tie_ring(cell, x0, y0, x1, y1, p_type, width=0.4):
    """A substrate (p) or well (n) tie ring: Activ, contacts all round, Metal1."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        box(cell, "Activ", *side)
        box(cell, "M1", *side)
    for side in sides[:2]:
        cuts(cell, "Cont", 0.16, 0.2, 0.12, *side)
    for side in sides[2:]:
        cuts(cell, "Cont", 0.16, 0.2, 0.12, side[0], side[1] + 0.1, side[2], side[3] - 0.1)
    if p_type:
        for side in sides:
            box(cell, "pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)


def tie_strip(cell, x0, y0, x1, y1, p_type):
    box(cell, "Activ", x0, y0, x1, y1)
    box(cell, "M1", x0, y0, x1, y1)
    cuts(cell, "Cont", 0.16, 0.2, 0.12, x0, y0, x1, y1)
    if p_type:
        box(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", params)


def place(parent, child, x=0.0, y=0.0, rot=0, mirror=False):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rot, mirror, x, y)))


def extent(child, layer):
    return child.dbbox_per_layer(L[layer])


def mos(kind, w, l, ng):
    """A MOS PCell with its gate strapped on top and its diffusions on two Metal2 bars.
    Even diffusions reach the upper bar (hi), odd ones the lower bar (lo)."""
    cell = ly.create_cell(f"{kind}_{ng}f_strapped")
    place(cell, pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng))
    wf, pitch = w / ng, 0.38 + l
    gx0, gx1 = 0.24, 0.34 + (ng - 1) * pitch + l + 0.1
    box(cell, "GatPoly", gx0, wf + 0.18, gx1, wf + 0.62)
    cuts(cell, "Cont", 0.16, 0.2, 0.07, gx0, wf + 0.25, gx1, wf + 0.55)
    stack(cell, "M1", "M2", gx0, wf + 0.25, gx1, wf + 0.55)
    bars = {"lo": (0.2, wf / 2 - 0.2), "hi": (wf / 2 + 0.2, wf - 0.2)}
    for i in range(ng + 1):
        centre = 0.15 + i * pitch
        y0, y1 = bars["hi" if i % 2 == 0 else "lo"]
        box(cell, "M1", centre - 0.145, y0, centre + 0.145, y1)
        cuts(cell, "Via1", 0.19, 0.29, 0.05, centre - 0.145, y0, centre + 0.145, y1)
    x1 = 0.15 + ng * pitch + 0.145
    for y0, y1 in bars.values():
        box(cell, "M2", 0.005, y0, x1, y1)
    return cell, {"gate": (gx0, wf + 0.25, gx1, wf + 0.55), "x1": x1, "wf": wf}


def varactor(w, l, ng):
    """An rfnmos with its diffusions on a Metal3 sheet and its gate on a Metal2 and Metal3 pad above the ring;
    the ring's tie reaches Metal4 at the upper left. Returns the cell and the top of the ring."""
    cell = ly.create_cell(f"rfnmos_{ng}f_strapped")
    device = pcell("rfnmos", w=f"{w}u", l=f"{l}u", ng=ng)
    place(cell, device)
    top, right = device.dbbox().top, device.dbbox().right - 0.76
    pitch, x1 = 0.38 + l, 1.19 + round((w / ng - 0.1) / GRID) * GRID
    for i in range(ng + 1):
        y = 1.3 + pitch * i
        for x in (1.24, 1.72, 2.2, 2.68):
            box(cell, "Via2", x, y + 0.005, x + 0.19, y + 0.195)
    box(cell, "M3", 1.19, 1.3, x1, 1.5 + pitch * ng)
    cuts(cell, "Via1", 0.19, 0.29, 0.05, 0.76, top - 1.01, right, top - 0.71)
    box(cell, "M2", 0.76, top - 1.005, right, top + 0.94)
    stack(cell, "M2", "M3", 0.76, top + 0.24, right, top + 0.94)
    stack(cell, "M1", "M4", 0.03, top - 1.96, 0.35, top - 0.06)
    return cell, top


def mim(parent, side, x, y):
    """A cmim of side um with its MIM's lower left corner at (x, y): (top plate, bottom plate) boxes."""
    cap = pcell("cmim", w=f"{side}u", l=f"{side}u")
    place(parent, cap, x, y)
    top, bottom = extent(cap, "TM1").moved(x, y), extent(cap, "M5").moved(x, y)
    return top, bottom


def top_plate(parent, plate, x0, y0, x1, y1):
    """TopVia2 from a MIM's top plate to the TopMetal2 box (x0, y0, x1, y1), which is drawn too."""
    box(parent, "TM2", x0, y0, x1, y1)
    cuts(parent, "TopVia2", 0.9, 1.06, 0.5, max(x0, plate.left), max(y0, plate.bottom),
         min(x1, plate.right), min(y1, plate.top))


def rppd(w, l):
    return pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)


def resistor_up(parent, w, l, xc, yb):
    """A vertical rppd centred on xc with its body from yb up: (bottom pad, top pad)."""
    place(parent, rppd(w, l), xc - w / 2, yb)
    x0, x1 = xc - w / 2 + 0.02, xc + w / 2 - 0.02
    return (x0, yb - 0.43, x1, yb - 0.13), (x0, yb + l + 0.13, x1, yb + l + 0.43)


def resistor_across(parent, l, x0, yc):
    """A horizontal 0.5 um rppd with its body from x0 to x0 + l on the row yc: (left pad, right pad)."""
    place(parent, rppd(0.5, l), x0 + l, yc - 0.25, rot=1)
    return (x0 - 0.43, yc - 0.23, x0 - 0.13, yc + 0.23), (x0 + l + 0.13, yc - 0.23, x0 + l + 0.43, yc + 0.23)


def grow(pad, dx, dy):
    return (pad[0] - dx, pad[1] - dy, pad[2] + dx, pad[3] + dy)


# ---------------------------------------------------------------- the n half (x >= 0), mirrored into p
half = ly.create_cell("vco_core_half")

# pair: five 100 um pieces stacked in one well tied to the source x
PX, PY = 6.0, [-38.0 + 6.0 * k for k in range(5)]
piece, pinfo = mos("pmos", 100.0, 0.26, 25)
for y in PY:
    place(half, piece, PX, y)
    gate = pinfo["gate"]
    stack(half, "M2", "M2", PX + gate[2] - 0.1, y + gate[1], 27.6, y + gate[3])
    cuts(half, "Via2", 0.19, 0.29, 0.05, 25.6, y + gate[1], 27.6, y + gate[3])
tie_ring(half, 4.6, -39.4, 23.7, -8.0, p_type=False)
box(half, "NWell", 4.2, -39.8, 24.1, -7.6)
tie_ring(half, 3.2, -40.8, 25.1, -6.6, p_type=True)
for j in range(6):
    x0 = PX + 2.82 * j
    if j % 2 == 0:  # drain, vss
        box(half, "M3", x0, -43.2, x0 + 2.2, PY[-1] + 1.8)
        stack(half, "M1", "M3", x0, -40.8, x0 + 2.2, -40.4)
        cuts(half, "Via3", 0.19, 0.29, 0.05, x0, -43.2, x0 + 2.2, -41.4)
    else:  # source, x
        box(half, "M3", x0, PY[0] + 2.2, x0 + 2.2, -2.5)
        stack(half, "M1", "M3", x0, -8.4, x0 + 2.2, -8.0)
        cuts(half, "Via3", 0.19, 0.29, 0.05, x0, -4.5, x0 + 2.2, -2.5)
    for y in PY:
        y0, y1 = (0.2, 1.8) if j % 2 == 0 else (2.2, 3.8)
        cuts(half, "Via2", 0.19, 0.29, 0.05, x0, y + y0, min(x0 + 2.2, PX + pinfo["x1"]), y + y1)
box(half, "M3", 25.6, -36.0, 27.6, -9.0)  # gate g
stack(half, "M3", "TM2", 25.6, -13.0, 27.6, -11.0)
stack(half, "M3", "TM2", 25.6, -18.0, 27.6, -16.0)
box(half, "M4", PX + 2.82, -4.5, 45.2, -2.5)  # source x
stack(half, "M4", "M5", PX + 2.82, -4.2, 28.5, -2.5)
box(half, "M5", 28.4, -3.8, 29.6, -2.5)
box(half, "M4", -0.1, -43.2, 86.5, -41.4)  # vss

# C1 (g over x) beside the pair, CB (s over x) outside it, their bottom plates joined
c1_top, c1_bottom = mim(half, 15.7, 29.5, -20.0)
box(half, "M5", 29.5, -3.8, 45.2, -2.5)
cuts(half, "Via4", 0.19, 0.29, 0.05, 29.5, -3.7, 45.2, -2.5)
box(half, "M5", 45.7, -19.0, 48.0, -6.0)
top_plate(half, c1_top, 25.6, -22.0, 45.2, 0.0)  # g port
box(half, "TM2", 10.0, -91.0, 28.0, -6.0)  # g down to the bank
cb_top, cb_bottom = mim(half, 36.5, 48.5, -37.5)
top_plate(half, cb_top, 49.3, -35.5, 77.0, 0.0)  # s port

# RD between s and x, below C1
rd_bottom, rd_top = resistor_up(half, 10.0, 4.76, 38.0, -29.0)
stack(half, "M1", "M5", *rd_top)
box(half, "M5", rd_top[0], rd_top[1], rd_top[2], -20.5)
stack(half, "M1", "M4", *rd_bottom)
box(half, "M4", rd_bottom[0], rd_bottom[1], 46.4, rd_bottom[3])
stack(half, "M4", "TM2", 44.4, -30.3, 46.4, -28.3)
box(half, "TM2", 44.4, -30.3, 50.0, -28.3)

# varactors: V1 gate on x, V2 gate on s; source and drain vctrl on a Metal3 sheet, ring tie vss
var, var_top = varactor(75.0, 0.3, 37)
VY = -74.0
for vx, gate_x in ((29.0, (29.9, 30.9)), (36.0, (37.5, 38.5))):
    place(half, var, vx, VY)
    box(half, "M4", vx + 0.03, VY + 27.9, vx + 0.35, -41.4)
    box(half, "M3", vx + 1.19, -93.8, vx + 3.115, VY + 1.3)  # vctrl
box(half, "M3", 29.9, VY + 28.2, 30.9, -21.2)
stack(half, "M3", "M5", 29.9, -22.2, 30.9, -21.2)
box(half, "M5", 29.9, -22.2, 30.9, -20.5)
box(half, "M3", 37.5, VY + 28.2, 38.5, rd_bottom[3])

# C2 (x over vss) below CB; its top plate reaches CB's bottom plate through TopMetal1
c2_top, c2_bottom = mim(half, 31.1, 53.0, -74.5)
box(half, "M5", 58.0, -41.0, 72.0, -38.0)
box(half, "TM1", 58.0, -41.3, 72.0, -39.3)
cuts(half, "TopVia1", 0.42, 0.42, 0.42, 58.0, -41.3, 64.5, -39.3)
cuts(half, "TopVia2", 0.9, 1.06, 0.5, 65.5, -41.3, 72.0, -39.3)
top_plate(half, c2_top, 54.0, -73.5, 80.0, -38.7)
box(half, "M5", 74.0, -42.9, 82.0, -41.4)
cuts(half, "Via4", 0.19, 0.29, 0.05, 74.0, -42.8, 82.0, -41.4)

# bank: switch B of each bit near the axis, its capacitor outside, a substrate tie between them
XS = 3.6
BANK = [(4, 4.47), (8, 6.32), (16, 8.94), (32, 12.65)]  # fingers, MIM side
XB = [10.0 + 1.5 * k for k in range(4)]  # b lines, and the feed resistors below them
FEED_TOP, FEED_L = -96.0, 38.5
bank_rows = {}
top = -45.5
for k in (3, 2, 1, 0):
    ng, side = BANK[k]
    switch, sinfo = mos("nmos", 4.0 * ng, 0.13, ng)
    wd = 0.30 + 0.51 * ng
    height = max(wd, side + 1.2)
    centre = top - height / 2
    y0 = round((centre - wd / 2) / GRID) * GRID
    place(half, switch, XS + 4.62, y0, rot=1)
    yg = y0 + wd - 0.4
    yc = yg - 1.0
    bank_rows[k] = (yg, yc)
    box(half, "M3", -0.1, yc - 0.3, XS + 2.42, yc + 0.3)  # c, joined to the p half's switch
    cuts(half, "Via2", 0.19, 0.29, 0.05, XS + 0.82, yc - 0.3, XS + 2.42, yc + 0.3)
    box(half, "M2", -0.1, yg - 0.15, XS + 0.37, yg + 0.15)  # g, joined likewise
    cap_top, cap_bottom = mim(half, side, 10.6, centre - side / 2)
    # TopMetal2 stays 2 um above the slow-gate line at y = -94, which the LSB's plate reaches
    top_plate(half, cap_top, 10.0, max(cap_top.bottom, -92.0), 28.0, cap_top.top)
    stack(half, "M2", "M5", XS + 2.82, centre - 0.5, XS + 4.42, centre + 0.5)
    box(half, "M5", XS + 2.82, centre - 0.5, cap_bottom.left + 0.2, centre + 0.5)
    box(half, "M4", XS + 2.82, centre - 0.15, XB[k] + 0.15, centre + 0.15)
    box(half, "M4", XB[k] - 0.15, FEED_TOP + 0.2, XB[k] + 0.15, centre + 0.15)
    top = top - height - 2.0
tie_strip(half, 8.8, top + 2.0, 9.4, -45.5, p_type=True)
stack(half, "M1", "M4", 8.8, -46.5, 9.4, -45.5)
box(half, "M4", 8.8, -46.5, 9.4, -43.0)

# feed resistors of b, each to its bit's midpoint strap m
for k in range(4):
    bottom, tip = resistor_up(half, 0.5, FEED_L, XB[k], FEED_TOP - FEED_L)
    stack(half, "M1", "M4", *grow(tip, 0, 0.1))
    stack(half, "M1", "M3", *grow(bottom, 0, 0.1))
    ym = -136.0 - 0.8 * k
    box(half, "M3", XB[k] - 0.15, ym - 0.15, XB[k] + 0.15, bottom[3])
    cuts(half, "Via2", 0.19, 0.29, 0.05, XB[k] - 0.15, ym - 0.15, XB[k] + 0.15, ym + 0.15)

# tracking slice below the bank: MIM from g to t, a varactor with its diffusions on t and its gate vt on Metal2
# to the axis, RT from t to the bias line vlo; the MIM's bottom plate reaches over the varactor's column
SLICE_MIM, SLICE_VAR = 7.25, (33.0, 0.3, 16)
ST, SX = -97.5, 29.0  # top of the varactor's ring, its left edge
slice_var, slice_top = varactor(*SLICE_VAR)
place(half, slice_var, SX, ST - slice_top)
box(half, "M2", -0.1, ST + 0.3, SX + 1.0, ST + 0.7)  # vt, above the ring's tie
box(half, "M4", SX + 0.03, ST - 1.96, SX + 0.35, VY + 26.0)  # ring tie to V1's, vss
t_top, t_bottom = mim(half, SLICE_MIM, 15.5, -99.0 - SLICE_MIM)
box(half, "TM2", 17.0, -92.0, 28.0, -91.0)
box(half, "TM1", 17.4, t_top.top - 1.0, 28.0, -89.6)
cuts(half, "TopVia2", 0.9, 1.06, 0.5, 17.4, -92.0, 28.0, -89.6)
yt = t_bottom.center().y
box(half, "M5", t_bottom.right - 1.0, yt - 1.0, SX + 3.0, yt + 1.0)
stack(half, "M3", "M5", SX + 1.19, yt - 1.0, SX + 3.0, yt + 1.0)
rt_bottom, rt_top = resistor_up(half, 0.5, 38.5, SX + round(slice_var.dbbox().right) + 2.0, -139.0)
stack(half, "M1", "M3", *grow(rt_top, 0, 0.1))
box(half, "M3", SX + 2.5, rt_top[1] - 0.1, rt_top[2], rt_top[3] + 0.1)
stack(half, "M1", "M2", *grow(rt_bottom, 0, 0.1))
box(half, "M2", -0.1, rt_bottom[1] - 0.1, rt_bottom[2], rt_bottom[3] + 0.1)  # vlo

# ---------------------------------------------------------------- the cell
core = ly.create_cell("vco_core")
place(core, half)
place(core, half, rot=2, mirror=True)

# centre lines: c (Metal4) to the feed resistor RC, g (Metal5) to the bit's slow gate network
XC = [-2.25, -0.75, 0.75, 2.25]
RG_ROW = [-141.0 - 1.5 * k for k in range(4)]
RD_ROW = [-147.0 - 1.5 * k for k in range(4)]
CG_ROW = [-100.0, -95.0, -112.0, -118.0]
for k in range(4):
    yg, yc = bank_rows[k]
    x = XC[k]
    via(core, "M3", "M4", x, yc)
    box(core, "M4", x - 0.15, FEED_TOP + 0.2, x + 0.15, yc)
    via(core, "M2", "M5", x, yg)
    box(core, "M5", x - 0.15, RG_ROW[k], x + 0.15, yg)
    via(core, "M5", "TM2", x, CG_ROW[k])
    bottom, tip = resistor_up(core, 0.5, FEED_L, x, FEED_TOP - FEED_L)
    stack(core, "M1", "M4", *grow(tip, 0, 0.1))
    stack(core, "M1", "M3", *grow(bottom, 0, 0.1))
    ym = -136.0 - 0.8 * k
    box(core, "M3", x - 0.15, ym - 0.15, x + 0.15, bottom[3])
    cuts(core, "Via2", 0.19, 0.29, 0.05, x - 0.15, ym - 0.15, x + 0.15, ym + 0.15)
    box(core, "M2", -XB[k] - 0.15, ym - 0.15, XB[k] + 0.15, ym + 0.15)  # m
    # m down to the divider's midpoint
    xm = x + 0.75
    box(core, "M3", xm - 0.15, RD_ROW[k], xm + 0.15, ym + 0.15)
    cuts(core, "Via2", 0.19, 0.29, 0.05, xm - 0.15, ym - 0.15, xm + 0.15, ym + 0.15)
    via(core, "M1", "M3", xm, RD_ROW[k])
    # RG from band to g, ending at the centre
    left, right = resistor_across(core, 96.0, -99.5, RG_ROW[k])
    stack(core, "M1", "M2", *right)
    box(core, "M2", right[0], RG_ROW[k] - 0.15, x + 0.2, RG_ROW[k] + 0.15)
    via(core, "M2", "M5", x, RG_ROW[k])
    stack(core, "M1", "M3", *grow(left, 0.05, 0))
    box(core, "M2", -103.0, RG_ROW[k] - 0.15, left[2], RG_ROW[k] + 0.15)
    label(core, "M2", f"band{k}", -102.5, RG_ROW[k])
    # the divider RDT (bandb to m) and RDB (m to vss) meet at the centre
    rdt_left, rdt_right = resistor_across(core, 77.0, -80.5, RD_ROW[k])
    rdb_left, rdb_right = resistor_across(core, 77.0, 3.5, RD_ROW[k])
    box(core, "M1", rdt_right[0], RD_ROW[k] - 0.15, rdb_left[2], RD_ROW[k] + 0.15)
    box(core, "M1", rdb_right[0], RD_ROW[k] - 0.15, 88.5, RD_ROW[k] + 0.15)
    via(core, "M1", "M5", 87.5, RD_ROW[k])
    stack(core, "M1", "M2", *grow(rdt_left, 0.05, 0))

# switch bias inverters, band to bandb, at the left
XI, YI = -93.0, -125.0
nmos_inv, pmos_inv = pcell("nmos", w="0.3u", l="0.13u", ng=1), pcell("pmos", w="0.6u", l="0.13u", ng=1)
tie_strip(core, -96.5, YI - 1.2, -82.7, YI - 0.8, p_type=True)  # vss
tie_strip(core, -99.0, YI + 3.4, -82.7, YI + 3.8, p_type=False)  # vdd
box(core, "NWell", -99.4, YI + 1.4, -82.3, YI + 4.2)
for k in range(4):
    x = XI + 3.0 * k
    place(core, nmos_inv, x, YI)
    place(core, pmos_inv, x, YI + 2.0)
    box(core, "GatPoly", x + 0.34, YI + 0.48, x + 0.47, YI + 1.82)
    box(core, "GatPoly", x - 0.35, YI + 1.0, x + 0.47, YI + 1.32)
    box(core, "Cont", x - 0.27, YI + 1.08, x - 0.11, YI + 1.24)
    stack(core, "M1", "M3", x - 0.45, YI + 0.93, x - 0.06, YI + 1.39)  # band
    box(core, "M1", x + 0.07, YI - 0.85, x + 0.23, YI)
    box(core, "M1", x + 0.07, YI + 2.6, x + 0.23, YI + 3.45)
    box(core, "M1", x + 0.58, YI, x + 0.74, YI + 2.6)  # bandb
    stack(core, "M1", "M3", x + 0.46, YI + 0.95, x + 0.86, YI + 1.45)
    x_in, x_out = x - 0.23, x + 0.66
    box(core, "M3", x_in - 0.15, RG_ROW[k], x_in + 0.15, YI + 1.16)
    via(core, "M2", "M3", x_in, RG_ROW[k])
    box(core, "M2", -99.9, RG_ROW[k] - 0.15, x_in + 0.2, RG_ROW[k] + 0.15)
    box(core, "M3", x_out - 0.15, RD_ROW[k], x_out + 0.15, YI + 1.2)
    via(core, "M2", "M3", x_out, RD_ROW[k])
    box(core, "M2", x_out - 0.2, RD_ROW[k] - 0.15, -80.63, RD_ROW[k] + 0.15)
stack(core, "M1", "M5", -96.5, YI - 1.2, -95.0, YI - 0.8)
box(core, "M5", -96.5, -159.5, -95.0, YI - 0.8)  # vss to CT
stack(core, "M1", "M4", -99.0, YI + 3.4, -97.0, YI + 3.8)
box(core, "M4", -99.0, YI + 3.4, -97.0, -2.0)  # vdd
stack(core, "M4", "TM2", -99.0, -4.0, -97.0, -2.0)
box(core, "TM2", -99.0, -4.0, -91.0, 0.0)

# slow gate capacitors CG, bottom plates on vss through C2's
CG = [(25.0, 43.0, -78.0), (24.2, 71.0, -78.0), (22.7, 43.0, -106.5), (19.0, 71.0, -106.5)]
for k, (side, x, ytop) in enumerate(CG):
    cap_top, cap_bottom = mim(core, side, x, ytop - side)
    box(core, "TM2", XC[k] - 1.0, CG_ROW[k] - 1.0, cap_top.left + 1.0, CG_ROW[k] + 1.0)
    top_plate(core, cap_top, cap_top.left, CG_ROW[k] - 1.0, cap_top.right, CG_ROW[k] + 1.0)
for x0, y0, x1, y1 in ((55.0, -77.5, 60.0, -75.0), (75.0, -77.5, 80.0, -75.0),
                       (50.0, -106.0, 55.0, -103.5), (75.0, -106.0, 80.0, -102.1)):
    box(core, "M5", x0, y0, x1, y1)
box(core, "M5", 86.5, -159.5, 88.5, -126.0)

# centre tap: RCT from vbias to ct at the top right, CT as four 3.5 pF MIM along the bottom
rct_bottom, rct_top = resistor_up(core, 10.0, 15.4, 93.2, -19.4)
stack(core, "M1", "TM2", rct_top[0], rct_top[1], rct_top[2], -1.0)
box(core, "TM2", rct_top[0], rct_top[1], rct_top[2], 0.0)
stack(core, "M1", "M4", rct_bottom[0], -21.0, rct_bottom[2], rct_bottom[3])
box(core, "M4", 96.0, -157.5, 98.0, -21.0)
stack(core, "M4", "TM2", 96.0, -157.5, 98.0, -155.5)
box(core, "TM2", 96.0, -172.0, 98.0, -155.5)
ct_plates = []
for i in range(4):
    cap_top, cap_bottom = mim(core, 48.3, -100.75 + 50.5 * i, -208.0)
    top_plate(core, cap_top, cap_top.left, -195.0, cap_top.right, -172.0)
    ct_plates.append(cap_bottom)
box(core, "TM2", ct_plates[0].left + 1.0, -195.0, ct_plates[-1].right - 1.0, -172.0)
for a, b in zip(ct_plates, ct_plates[1:]):
    box(core, "M5", a.right - 0.1, -200.0, b.left + 0.1, -168.0)

# vctrl from both halves' varactors to the left edge
box(core, "M3", -103.0, -93.8, 39.115, -93.2)

# tracking slice's bias at the left: RV from vtrack to vt, the divider RL1 (vdd to vlo) and RL2 (vlo to vss)
rv_bottom, rv_top = resistor_up(core, 0.5, 38.5, -44.0, ST + 0.22 - 38.5)
stack(core, "M1", "M2", *grow(rv_top, 0, 0.1))
box(core, "M2", rv_top[0], ST + 0.3, -SX - 1.0, ST + 0.7)
stack(core, "M1", "M2", *grow(rv_bottom, 0, 0.1))
box(core, "M2", -103.0, rv_bottom[1] - 0.1, rv_bottom[2], rv_bottom[3] + 0.1)
rl1_bottom, rl1_top = resistor_up(core, 0.5, 38.5, -60.0, -139.0)
stack(core, "M1", "M4", *grow(rl1_top, 0, 0.1))
box(core, "M4", -99.0, rl1_top[1] - 0.1, rl1_top[2], rl1_top[3] + 0.1)
rl2_bottom, rl2_top = resistor_up(core, 0.5, 12.9, -65.0, -139.0)
stack(core, "M1", "M4", *grow(rl2_top, 0, 0.1))
box(core, "M4", -96.5, rl2_top[1] - 0.1, rl2_top[2], rl2_top[3] + 0.1)  # to the inverters' vss stack
for pad in (rl1_bottom, rl2_bottom):
    stack(core, "M1", "M2", *grow(pad, 0, 0.1))
box(core, "M2", rl2_bottom[0], rl2_bottom[1] - 0.1, -35.0, rl2_bottom[3] + 0.1)  # vlo

for metal, text, x, y in (("TM2", "g_p", -37.0, -1.0), ("TM2", "g_n", 37.0, -1.0), ("TM2", "s_p", -63.0, -1.0),
                          ("TM2", "s_n", 63.0, -1.0), ("TM2", "vdd", -95.0, -1.0), ("TM2", "vbias", 93.2, -1.0),
                          ("M4", "vss", 0.0, -42.3), ("M3", "vctrl", -102.5, -93.5),
                          ("M2", "vtrack", -102.5, (rv_bottom[1] + rv_bottom[3]) / 2)):
    label(core, metal, text, x, y)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {core.dbbox().width():.1f} x {core.dbbox().height():.1f} um")
