# =============================================================================
# buffer.py  IHP SG13G2 layout of the output buffer
# =============================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/buffer.py

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL, VIA, Canvas, centre, g, um                   # noqa: E402

canvas = Canvas("buffer", ("buffer",))
part, box, wire, stack, label = canvas.part, canvas.box, canvas.wire, canvas.stack, canvas.label
place, ptap, resistor, join = canvas.place, canvas.ptap, canvas.resistor, canvas.join
mos = canvas.mos


def sheet(x1, y1, x2, y2, lo, hi):
    """One box on Metal lo..hi, the levels joined by via arrays at 0.5 um pitch"""
    for m in range(lo, hi + 1):
        box(METAL[m], x1, y1, x2, y2)
    nx, ny = int((x2 - x1 - 0.4) / 0.5) + 1, int((y2 - y1 - 0.4) / 0.5) + 1
    x0, y0 = g((x1 + x2) / 2 - (nx - 1) * 0.25) / 1e3, g((y1 + y2) / 2 - (ny - 1) * 0.25) / 1e3
    for m in range(lo, hi):
        for i in range(nx):
            for j in range(ny):
                xc, yc = x0 + 0.5 * i, y0 + 0.5 * j
                box(VIA[m], xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)


# ---- Floor plan --------------------------------------------------------------
# C_O fills the left side. C_AB sits over the two rows on the right, with MB next to C_O
# to keep BO short.
GAP    = 1.0                                   # Metal5 plate to plate
YROW   = 3.4                                   # active bottom of MB and MSB
TRACKS = {"VBN": 1.8, "VBF": 2.8}              # Metal3 bias tracks, over the gate bars
BUF    = canvas.netlist["buffer"]
cab    = part("buffer", "XCAB")[2]

# ---- C_O ---------------------------------------------------------------------
# The kit allows at most 5625 um2 of MIM in one device (MIM.g), so a larger C_O must come
# as equal units. They abut on one Metal5 plate, and their top plates are bridged in TopMetal1.
units = sorted(n for n, v in BUF.items() if v[0] == ["RFOUT", "BO"])
sizes = {(BUF[n][2]["w"], BUF[n][2]["l"]) for n in units}
assert len(sizes) == 1, "the units of C_O differ in size: %s" % sizes
w, l = sizes.pop()
cols = math.ceil(len(units) ** 0.5)
tops, plates = {}, []
for k, n in enumerate(units):
    part("buffer", n)
    r, c = divmod(k, cols)
    s = place("cmim", {"w": w, "l": l}, 0.6 + c * (um(w) + 1.2), 0.6 + r * (um(l) + 1.2))
    tops[(r, c)] = s["TopMetal1"][0]
    plates += s["Metal5"]
for (r, c), t in tops.items():
    for a in (tops.get((r, c + 1)), tops.get((r + 1, c))):
        if a:
            box("TopMetal1", centre(t)[0] - 4.0, centre(t)[1] - 4.0,
                centre(a)[0] + 4.0, centre(a)[1] + 4.0)
xo = max(b[2] for b in plates)                 # right edge of C_O's plate
XC = xo + GAP                                  # left edge of the right column
XE = XC + um(cab["w"]) + 1.2                   # right edge of the block

# ---- MB and MSB --------------------------------------------------------------
# Stripes are BO (0) and VDD (1) in MB, VSS (0) and BO (1) in MSB.
mb = mos("XMB", XC + 3.4, YROW, [(0, 0.05, 0.45), (1, 0.55, 0.95)])
msb = mos("XMSB", mb["act"][2] + 1.2, YROW, [(1, 0.05, 0.45)], bus=0)
wf = max(mb["wf"], msb["wf"])
ytrack = {n: YROW + wf + dy for n, dy in TRACKS.items()}
yr = YROW + wf + 4.2                           # RGB centre line
yc = YROW + wf + 5.6                           # C_AB's Metal5, lower edge

# BO to C_O's bottom plate
bo = join([mb["bands"][0], msb["bands"][0]])
sheet(XC + 0.2, bo[1], bo[2], bo[3], 2, 3)
sheet(XC + 0.2, bo[1], XC + 2.6, bo[3], 3, 5)
box("Metal5", xo - 1.0, bo[1], XC + 2.6, bo[3])

# VDD over MSB to the edge
vdd = mb["bands"][1]
sheet(vdd[0], vdd[1], XE, vdd[3], 2, 3)
label("VDD", 3, XE - 0.3, (vdd[1] + vdd[3]) / 2)

# VSS: sink bus and ptap to the edge
ptap(mb["act"][0], msb["act"][2], YROW - 2.08)
sheet(msb["bus"][0], 0, XE, msb["bus"][3], 1, 3)
label("VSS", 3, XE - 0.3, msb["bus"][3] / 2)

# ---- GB: C_AB, MB's gates and RGB --------------------------------------------
s = place("cmim", {"w": cab["w"], "l": cab["l"]}, XC + 0.6, yc + 0.6)
top_ab = s["TopMetal1"][0]
ys = mb["pin"](mb["fingers"][0])[1]
for xf in mb["fingers"][::4]:
    stack(*mb["pin"](xf), 1, 5)
box("Metal5", mb["gate"][0] - 0.2, ys - 0.31, mb["gate"][2] + 0.2, yc + 1.0)
(gb, vbf), _ = resistor("XRGB", "buffer", mb["gate"][0] + 1.0, yr, rot=1)
stack(*centre(gb), 1, 5)

# ---- VBN and VBF tracks ------------------------------------------------------
ends = {n: [XE - 2.0] for n in TRACKS}


def route(net, x, y):
    """Metal1 point at (x, y) to its bias track, in Metal2"""
    stack(x, y, 1, 2)
    wire(2, x, y, x, ytrack[net])
    stack(x, ytrack[net], 2, 3)
    ends[net].append(x)


route("VBN", *msb["pin"](centre(msb["gate"])[0]))
route("VBF", *centre(vbf))
for n, y in ytrack.items():
    wire(3, min(ends[n]), y, XE - 0.2, y)
    label(n, 3, XE - 0.3, y)

# ---- VO and RFOUT ------------------------------------------------------------
# Plate tabs in TopMetal1 out to the block's edge.
ym = centre(top_ab)[1]
box("TopMetal1", top_ab[2] - 2.0, ym - 4.0, XE, ym + 4.0)
label("VO", 6, XE - 0.3, ym)
ym = centre(tops[(0, 0)])[1]
box("TopMetal1", 0, ym - 4.0, tops[(0, 0)][0] + 2.0, ym + 4.0)
label("RFOUT", 6, 0.3, ym)

# ---- Power-down clamp --------------------------------------------------------
# Right of MSB, under the VDD sheet: XPN, then XPP, the n-well tap and the clamp XCGB in one
# n-well. The PMOS sources face the tap and meet it below the actives.
YP = YROW + 0.4
pn = mos("XPN", msb["act"][2] + 2.4, YP, [(1, 0.15, 0.85)])
pp = mos("XPP", pn["act"][2] + 2.4, YP, [(0, 0.15, 0.45)])
tall = max(um(BUF[n][2]["w"]) / int(BUF[n][2]["ng"]) for n in ("XPP", "XCGB"))
nt = canvas.ntap(pp["act"][2] + 0.6, YP, tall)
cg = mos("XCGB", nt[2] + 0.6, YP, [(1, 0.05, 0.45)])
box("NWell", pp["act"][0] - 0.6, YP - 0.6, cg["act"][2] + 0.6, YP + tall + 0.6)
for d in (pp, cg):
    s = d["stripes"][1 if d is pp else 0]
    box("Metal1", min(s[0], nt[0]), YP, max(s[2], nt[2]), YP + d["wf"])
xt, yt = centre(nt)
stack(xt, yt, 1, 2)
wire(2, xt, yt, xt, vdd[1] + 0.3)

# XPN's source and substrate to VSS
s = pn["stripes"][0]
box("Metal1", s[0], msb["bus"][3] - 0.1, s[2], YP + 0.1)
ptap(pn["act"][0] - 0.5, pn["act"][2] + 0.5, YROW - 2.08)

# PD on both gates
xa, ya = pn["pin"](centre(pn["gate"])[0])
xb, yb = pp["pin"](centre(pp["gate"])[0])
stack(xa, ya, 1, 2)
stack(xb, yb, 1, 2)
wire(2, xa, ya, xa, yb)
wire(2, xa, yb, xb, yb)
label("PD", 2, xb, yb)

# PDB: both drains, up to the clamp's gate
b1, b2 = pn["bands"][0], pp["bands"][0]
box("Metal2", b1[0], b2[1], b2[2], b1[3])
xd = centre(b2)[0]
yd = (b2[1] + b2[3]) / 2
stack(xd, yd, 2, 4)
xg, yg = cg["pin"](centre(cg["gate"])[0])
wire(4, xd, yd, xd, yg)
stack(xd, yg, 1, 4)
wire(1, xd, yg, xg, yg)

# GB: the clamp's drain up to C_AB's plate
b = cg["bands"][0]
xr, yd = centre(b)[0], (b[1] + b[3]) / 2
stack(xr, yd, 2, 4)
wire(4, xr, yd, xr, yc - 0.7)
stack(xr, yc - 0.7, 4, 5)
box("Metal5", xr - 0.31, yc - 1.0, xr + 0.31, yc + 0.9)

# ---- Output ------------------------------------------------------------------
canvas.finish("buffer_layout.png", (900, 580))
