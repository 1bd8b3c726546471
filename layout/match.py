# =============================================================================
# match.py  IHP SG13G2 layout of the input match
# =============================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/match.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas, centre, extent, um                          # noqa: E402

canvas = Canvas("match", ("match",))
part, box, wire, stack, label = canvas.part, canvas.box, canvas.wire, canvas.stack, canvas.label
place, ptap, resistor, join = canvas.place, canvas.ptap, canvas.resistor, canvas.join
mos = canvas.mos


def tab(x, y, dx, dy, via=True):
    """Top plate tab out of the MIM edge at (x, y) towards (dx, dy): TopMetal1 out by 1.84 um,
    TopVia1 and a Metal5 landing under it. Returns the landing's centre."""
    xa, ya, xb, yb = x - dx * 0.9, y - dy * 0.9, x + dx * 1.84, y + dy * 1.84
    box("TopMetal1", xa - 0.82 * abs(dy), ya - 0.82 * abs(dx), xb + 0.82 * abs(dy),
        yb + 0.82 * abs(dx))
    xv, yv = x + dx * 1.21, y + dy * 1.21
    if via:
        box("TopVia1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
        box("Metal5", xv - 0.31, yv - 0.31, xv + 0.31, yv + 0.31)
    return xv, yv


def cap(name, x, y):
    """cmim NAME with its MIM's lower left at (x, y); returns the MIM box"""
    p = part("match", name)[2]
    place("cmim", {"w": p["w"], "l": p["l"]}, x, y)
    return x, y, x + um(p["w"]), y + um(p["l"])


def width(name):
    """Active width of MOS NAME's PCell variant.
    The variant stays in the layout: the placement that follows reuses it, and deleting it
    would also delete that placement's instance."""
    model, p = canvas.netlist["match"][name][1:]
    kind = "pmos" if "pmos" in model else "nmos"
    cell = canvas.ly.create_cell(kind, "SG13_dev", {"w": p["w"], "l": p["l"], "ng": p["ng"],
                                                    "model": model})
    return cell.bbox_per_layer(canvas.ly.layer(1, 0)).width() * canvas.ly.dbu


def rotated(name, x, y, at):
    """rppd NAME turned by 90 degrees with the point at(boxes) at (x, y); returns its two ends,
    left first, and its extent"""
    model, p = part("match", name)[1:]
    s = place(model, {"w": p["w"], "l": p["l"]}, x, y, 1, at=at)
    return sorted(s["Metal1"]), extent(s)


def vias(b, y1, y2):
    """Via1 column on the vertical Metal1 end b of a resistor, within y1..y2"""
    xc = centre(b)[0]
    for k in range(max(1, int((y2 - y1 - 0.4) / 0.5) + 1)):
        yv = y1 + 0.2 + 0.5 * k
        box("Via1", xc - 0.095, yv - 0.095, xc + 0.095, yv + 0.095)


def finger(name):
    p = canvas.netlist["match"][name][2]
    return um(p["w"]) / int(p["ng"])


# ---- Levels ------------------------------------------------------------------
YA = 2.5                                       # active bottom of the row
WF = finger("XSM")                             # finger of the row's tall devices
YG = YA + WF + 0.67                            # gate pins
T1, T2 = YG + 1.0, YG + 1.7                    # Metal3 tracks: SG, HG
T3, T4 = YG + 2.4, YG + 3.1                    # Metal3 tracks: ZB, Z75
YF = (T1 + T2) / 2                             # FR strap in Metal5
YR = T2 + 1.1                                  # RFR
YB = YR + 1.5                                  # MIM bottom of the band
YV = YA - 0.7                                  # VDD line in Metal3
YP = 0.55                                      # pins on the lower edge
GAP = 1.0                                      # Metal5 space between plates
XC = 1.2                                       # C_F's left edge
XIN = XC + 1.25                                # RFIN: RM's end, its riser and the C_F tab

# ---- Shunt match: RM and SM --------------------------------------------------
(rfin, rm), rme = resistor("XRM", "match", XIN, YA + WF / 2, rot=1)
sm = mos("XSM", rme[2] + 1.2, YA, [(1, 0.35, 0.65)], bus=0)
b = sm["bands"][0]
box("Metal2", rm[0] - 0.05, b[1], b[0] + 0.2, b[3])
vias(rm, b[1], b[3])

# ---- Enables: OFF, ENP in its n-well, ENN ------------------------------------
top = YA + WF
off = mos("XOFF", sm["act"][2] + 1.6, top - finger("XOFF"), [])
xn = off["act"][2] + 0.7                       # n-well's left edge
enp = mos("XENP", xn + 2.1, top - finger("XENP"), [(1, 0.6, 0.95)])
nt = canvas.ntap(xn + 0.5, enp["act"][1], enp["wf"])
box("NWell", xn, enp["act"][1] - 0.8, enp["act"][2] + 0.6, enp["act"][3] + 0.8)
enn = mos("XENN", enp["act"][2] + 1.3, top - finger("XENN"), [(1, 0.2, 0.9)])
vbn = join([enp["bands"][0], enn["bands"][0]])

# SG bus under the three, VSS of OFF straight down to the tap
yb = enp["act"][1] - 0.6
xs = enn["act"][2] + 0.5                       # SG riser
for d, k in ((off, 1), (enp, 0), (enn, 0)):
    s = d["stripes"][k]
    box("Metal1", s[0], yb, s[2], d["act"][1] + 0.1)
box("Metal1", off["stripes"][1][0], yb - 0.15, xs + 0.2, yb + 0.15)
stack(xs, yb, 1, 2)
wire(2, xs, yb, xs, T1)
stack(xs, T1, 2, 3)
s = off["stripes"][0]
box("Metal1", s[0], YA - 1.6, s[2], off["act"][1] + 0.1)

# ATT: SM, OFF and ENP gates in Metal1, and down to the pin
ya = (sm["gate"][1] + sm["gate"][3]) / 2
box("Metal1", sm["gate"][2] - 0.1, sm["gate"][1], enp["gate"][2], sm["gate"][3])
xa = sm["act"][2] + 0.8
stack(xa, ya, 1, 2)
wire(2, xa, ya, xa, YP)
label("ATT", 2, xa, YP)

# VBN down to the pin
xv = centre(enp["stripes"][1])[0]
wire(2, xv, (vbn[1] + vbn[3]) / 2, xv, YP)
label("VBN", 2, xv, YP)

# HG from ENN up to its track
xh, yh = enn["pin"](centre(enn["gate"])[0])
stack(xh, yh, 1, 2)
wire(2, xh, yh, xh, T2)
stack(xh, T2, 2, 3)

# ---- Feedback branch: SF, SZP, SZN, RF, RFZ, MS and M2 -----------------------
# RFR is longer than C_F is wide, so it lies in the channel from its FR end under C_F
# to its FS end at the row's right end, and SF is placed under the FS end. The FS end is
# pushed as far right as the C_AF tab allows, so that the port switch fits in the row with
# M2 still under C_AF.
(fr, fs), _ = resistor("XRFR", "match", XIN + 4.55, YR, rot=1)
xf = centre(fs)[0]
sf = mos("XSF", xf - 0.6 - width("XSF"), YA, [(1, 0.05, 0.35), (0, 0.65, 0.95)])
yfb = YA + 0.2 * WF                            # FB and FS straps
yfz = YA + 0.8 * WF                            # FZ strap

# port switch, SZP in its n-well left of SF
xz = sf["act"][0] - 0.7                        # n-well's right edge
switch = [(0, 0.05, 0.35), (1, 0.65, 0.95)]
szp = mos("XSZP", xz - 0.6 - width("XSZP"), YA, switch)
switch_tap = canvas.ntap(szp["act"][0] - 1.6, YA, szp["wf"])
box("NWell", switch_tap[0] - 0.5, szp["act"][1] - 0.8, xz, szp["act"][3] + 0.8)
# The tap's PCell draws nBuLay 0.24 um around its active, and nBuLay must clear other
# N+ active by 1 um (NBL.e), so SZN is kept 1.4 um from the tap.
szn = mos("XSZN", switch_tap[0] - 1.5 - width("XSZN"), YA, switch)

# RF low on the FB and FS straps, RFZ above it on the FZ strap, FB ends in line
(rfb, rfs), rf = rotated("XRF", szn["act"][0] - 1.0, yfb,
                         lambda f: (extent(f)[2], centre(min(f["Metal1"]))[1]))
(rzb, rzs), _ = rotated("XRFZ", centre(rfb)[0], yfz, lambda f: centre(min(f["Metal1"])))
box("Metal1", rfb[0], rfb[1], rfb[2], rzb[3])
ms = mos("XMS", rf[0] - 1.0 - width("XMS"), YA, [(1, 0.05, 0.35)], bus=0)
m2 = mos("XM2", ms["act"][0] - 1.2 - width("XM2"), YA, [(0, 0.05, 0.35), (1, 0.65, 0.95)])

# FB: M2 and MS to RF
b = join([m2["bands"][0], ms["bands"][0]])
box("Metal2", b[2], b[1], rfb[2] + 0.05, b[3])
vias(rfb, b[1], b[3])

# FS: RF, the switch and SF to the RFR end
b = join([szn["bands"][0], szp["bands"][0], sf["bands"][0]])
box("Metal2", rfs[0] - 0.05, b[1], xf + 0.15, b[3])
vias(rfs, b[1], b[3])
wire(2, xf, (b[1] + b[3]) / 2, xf, YR)
stack(xf, YR, 1, 2)

# FZ: RFZ to the switch
b = join([szn["bands"][1], szp["bands"][1]])
box("Metal2", rzs[0] - 0.05, b[1], b[0] + 0.2, b[3])
vias(rzs, b[1], b[3])

# SG and HG gates to their tracks
xg, yg = ms["pin"](centre(ms["gate"])[0])
stack(xg, yg, 1, 2)
wire(2, xg, yg, xg, T1)
stack(xg, T1, 2, 3)
wire(3, xs, T1, xg, T1)
xq, yq = sf["pin"](centre(sf["gate"])[0])
stack(xq, yq, 1, 2)
wire(2, xq, yq, xq, T2)
stack(xq, T2, 2, 3)

# ZB and Z75 gates to their tracks
xzb, yzb = szn["pin"](centre(szn["gate"])[0])
stack(xzb, yzb, 1, 2)
wire(2, xzb, yzb, xzb, T3)
stack(xzb, T3, 2, 3)
xzp, yzp = szp["pin"](centre(szp["gate"])[0])
stack(xzp, yzp, 1, 2)
wire(2, xzp, yzp, xzp, T4)
stack(xzp, T4, 2, 3)

# ---- Port select: ZP in its n-well, ZN ---------------------------------------
top = YA + finger("XZP")
xn = xs + 2.3                                  # n-well's left edge
zp = mos("XZP", xn + 2.1, top - finger("XZP"), [(1, 0.6, 0.95)])
select_tap = canvas.ntap(xn + 0.5, zp["act"][1], zp["wf"])
box("NWell", xn, zp["act"][1] - 0.8, zp["act"][2] + 0.6, zp["act"][3] + 0.8)
zn = mos("XZN", zp["act"][2] + 1.3, top - finger("XZN"), [(1, 0.2, 0.9)])

# sources to the rails
s = zn["stripes"][0]
box("Metal1", s[0], YA - 1.6, s[2], zn["act"][1] + 0.1)
s = zp["stripes"][0]
box("Metal1", select_tap[2] - 0.1, zp["act"][1], s[0] + 0.1, zp["act"][1] + 0.4)
xt, yt = centre(select_tap)
stack(xt, yt, 1, 3)
wire(3, xt, yt, xt, YV)

# ZB: drains out to the right and up to its track
b = join([zp["bands"][0], zn["bands"][0]])
xb = zn["act"][2] + 0.8
box("Metal2", b[2], b[1], xb + 0.2, b[3])
wire(2, xb, (b[1] + b[3]) / 2, xb, T3)
stack(xb, T3, 2, 3)
wire(3, xb, T3, xzb, T3)

# Z75: gates joined in Metal1, down to the pin and up to its track
xy = xn - 0.8
yz = (zn["gate"][1] + zn["gate"][3]) / 2
box("Metal1", xy - 0.2, zn["gate"][1], zn["gate"][2], zn["gate"][3])
stack(xy, yz, 1, 2)
wire(2, xy, YP, xy, T4)
stack(xy, T4, 2, 3)
wire(3, xy, T4, xzp, T4)
label("Z75", 2, xy, YP)

# ---- Follower gate: RG2 ------------------------------------------------------
(vbf, g2), _ = rotated("XRG2", m2["act"][0] - 1.2, YA + WF - 0.6,
                         lambda f: centre(max(f["Metal1"])))
xp, yp = m2["pin"](m2["gate"][0] + 0.2)
stack(centre(g2)[0], centre(g2)[1], 1, 2)
wire(2, centre(g2)[0], centre(g2)[1], centre(g2)[0], yp)
wire(2, centre(g2)[0], yp, xp, yp)
stack(xp, yp, 1, 4)
stack(centre(vbf)[0], centre(vbf)[1], 1, 2)
wire(2, centre(vbf)[0], centre(vbf)[1], centre(vbf)[0], YP)
label("VBF", 2, centre(vbf)[0], YP)

# ---- Power-down: SGD, PN, then PP, tap and CG2 in one n-well -----------------
# All sit low in the row, under RG2, with CG2's drain on the G2 riser.
xg2 = centre(g2)[0]
cg2 = mos("XCG2", xg2 - 0.4 - width("XCG2"), YA, [(1, 0.15, 0.85)])
tall = max(finger("XPP"), finger("XCG2"))
pd_tap = canvas.ntap(cg2["act"][0] - 1.6, YA, tall)
pp = mos("XPP", pd_tap[0] - 0.6 - width("XPP"), YA, [(0, 0.15, 0.85)])
box("NWell", pp["act"][0] - 0.6, YA - 0.8, cg2["act"][2] + 0.6, YA + tall + 0.8)
pn = mos("XPN", pp["act"][0] - 1.3 - width("XPN"), YA, [(1, 0.15, 0.85)])
sgd = mos("XSGD", pn["act"][0] - 1.2 - width("XSGD"), YA, [(1, 0.15, 0.85)])
for d, k in ((pp, 1), (cg2, 0)):
    s = d["stripes"][k]
    box("Metal1", min(s[0], pd_tap[0]), YA, max(s[2], pd_tap[2]), YA + d["wf"])
xt, yt = centre(pd_tap)
stack(xt, yt, 1, 3)
wire(3, xt, yt, xt, YV)
for d in (pn, sgd):
    s = d["stripes"][0]
    box("Metal1", s[0], YA - 1.6, s[2], d["act"][1] + 0.1)

# G2
b = cg2["bands"][0]
box("Metal2", b[0], b[1], xg2 + 0.2, b[3])
wire(2, xg2, (b[1] + b[3]) / 2, xg2, centre(g2)[1])

# PD: the three gates in Metal3, down to the pin
ypd = YA + max(d["wf"] for d in (sgd, pn, pp, cg2)) + 1.1
pins = [d["pin"](centre(d["gate"])[0]) for d in (sgd, pn, pp)]
for x, y in pins:
    stack(x, y, 1, 3)
    wire(3, x, y, x, ypd)
xpd = sgd["act"][0] - 0.8
wire(3, xpd, ypd, pins[-1][0], ypd)
stack(xpd, ypd, 2, 3)
wire(2, xpd, ypd, xpd, YP)
label("PD", 2, xpd, YP)

# SG: SGD's drain up to its track
b = sgd["bands"][0]
xs2 = sgd["act"][2] + 0.6
box("Metal2", b[0], b[1], xs2 + 0.2, b[3])
wire(2, xs2, (b[1] + b[3]) / 2, xs2, T1)
stack(xs2, T1, 2, 3)

# PDB: both drains, over the tap to CG2's gate
b = join([pn["bands"][0], pp["bands"][0]])
xq, yq = cg2["pin"](centre(cg2["gate"])[0])
ypdb = ypd + 0.8
xb = (b[0] + b[2]) / 2
wire(2, xb, (b[1] + b[3]) / 2, xb, ypdb)
wire(2, xb, ypdb, xq, ypdb)
wire(2, xq, ypdb, xq, yq)
stack(xq, yq, 1, 2)

# ---- VDD and VSS -------------------------------------------------------------
b = m2["bands"][1]
xd = b[2] - 0.2
stack(xd, (b[1] + b[3]) / 2, 2, 3)
wire(3, xd, (b[1] + b[3]) / 2, xd, YP)
xt, yt = centre(nt)
stack(xt, yt, 1, 3)
wire(3, xt, yt, xt, YV)
wire(3, xt, YV, xd, YV)
xt, yt = centre(switch_tap)
stack(xt, yt, 1, 3)
wire(3, xt, yt, xt, YV)
wire(3, xd, YV, xt, YV)
label("VDD", 3, xd, YP)

pt = ptap(sm["act"][0], sf["act"][2], YA - 2.08)
for d in (sm, ms):
    b = d["bus"]
    box("Metal1", b[0], pt[1], b[2], b[3])
label("VSS", 1, sm["act"][0] + 0.5, (pt[1] + pt[3]) / 2)

# ---- Plates ------------------------------------------------------------------
cf = cap("XCF", XC, YB)
xk = cf[2] + 0.6 + GAP + 0.6                   # column of C_SG over C_AF
wsg = um(part("match", "XCSG")[2]["w"])
waf = um(part("match", "XCAF")[2]["w"])
caf = cap("XCAF", xk + wsg - waf, YB)
csg = cap("XCSG", xk, caf[3] + 0.6 + GAP + 0.6)
assert caf[0] - 0.6 < xp - 0.3, "M2's gate is not under C_AF"

# RFIN: RM's end, straight up to the C_F tab
tab(XIN, YB, 0, -1)
stack(XIN, rfin[3] - 0.2, 1, 4)
wire(4, XIN, rfin[3] - 0.2, XIN, YB - 2.0)
wire(4, cf[0] - 0.4, rfin[3] - 0.2, XIN, rfin[3] - 0.2)
label("RFIN", 4, cf[0] - 0.4, rfin[3] - 0.2)
stack(XIN, YB - 2.0, 4, 5)
wire(5, XIN, YB - 2.0, XIN, YB - 1.21)

# FR: RFR's end and SF's sources to the C_F plate
stack(centre(fr)[0], YR, 1, 4)
wire(4, centre(fr)[0], YR, centre(fr)[0], YB - 0.3)
stack(centre(fr)[0], YB - 0.3, 4, 5)
b = sf["bands"][1]
xr, yr = centre(b)
stack(xr, yr, 2, 5)
wire(5, xr, yr, xr, YF)
wire(5, xr, YF, cf[2] - 1.0, YF)
box("Metal5", cf[2] - 1.2, YF - 0.2, cf[2] - 0.8, YB - 0.3)

# G2: M2's gates to the C_AF plate
wire(4, xp, yp, xp, YB - 0.3)
stack(xp, YB - 0.3, 4, 5)

# VO: C_AF tab on the right edge
yo = (caf[1] + caf[3]) / 2
tab(caf[2], yo, 1, 0, via=False)
edge = caf[2] + 1.84
label("VO", 6, edge - 0.3, yo)

# SG: C_SG tab, down to its track
xc = (xk + caf[0]) / 2
xl, yl = tab(xc, csg[1], 0, -1)
wire(5, xl, yl, xl, yl - 1.2)
stack(xl, yl - 1.2, 2, 5)
wire(2, xl, yl - 1.2, xl, T1)
stack(xl, T1, 2, 3)

# VSS: C_SG plate down to the tap
xw = xk + 0.9
stack(xw, (pt[1] + pt[3]) / 2, 1, 4)
wire(4, xw, (pt[1] + pt[3]) / 2, xw, csg[1] - 0.3)
stack(xw, csg[1] - 0.3, 4, 5)

# HG track to the right edge
wire(3, xh, T2, edge - 0.2, T2)
label("HG", 3, edge - 0.2, T2)

# ---- Output ------------------------------------------------------------------
canvas.finish("match_layout.png")
