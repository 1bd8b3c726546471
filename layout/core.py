# =============================================================================
# core.py  IHP SG13G2 layout of the amplifier core
# =============================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas, centre, um                                  # noqa: E402

# ---- Track plan --------------------------------------------------------------
# BOT sits next to TAP3, its partner in C_D; on the spines it also shields X from TAP3
# whenever S6 or S7 grounds it.
ORDER  = ["RFIN", "TAP2", "TAP3", "BOT", "VSS", "X", "G3"]      # channel tracks, upwards
SPINES = ["G3", "X", "BOT", "TAP3", "TAP2", "RFIN"]             # Metal4 spines, left to right
TP, TW = 1.0, 0.3                                               # track pitch and width

canvas = Canvas("core", ("gain_stage", "attenuator"))
GS, ATT = canvas.netlist["gain_stage"], canvas.netlist["attenuator"]
part, box, wire, stack, label = canvas.part, canvas.box, canvas.wire, canvas.stack, canvas.label
place, ptap, resistor, join = canvas.place, canvas.ptap, canvas.resistor, canvas.join
drawn = canvas.drawn


def mos(name, x, y, bands, bus=None, cell="gain_stage"):
    return canvas.mos(name, x, y, bands, bus, cell)


# ---- Ladder plan -------------------------------------------------------------
# Units of one group sit in point-symmetric pairs about the array's centre.
groups = {}
for name in sorted(k for k, v in ATT.items() if v[1] == "cap_cmim"):
    groups.setdefault(tuple(ATT[name][0]), []).append(name)
unknown = {n for k in groups for n in k} - set(ORDER)
assert not unknown, "ladder nets with no track: %s" % unknown
sizes = {(ATT[k][2]["w"], ATT[k][2]["l"]) for v in groups.values() for k in v}
assert len(sizes) == 1, "the ladder's units differ in size: %s" % sizes
UW, UL = map(um, sizes.pop())
count = {k: len(v) for k, v in groups.items()}
total = sum(count.values())
R, C = min(((r, c) for r in range(3, 31, 2) for c in range(r, 4 * r, 2) if r * c >= total),
           key=lambda rc: (rc[0] * rc[1], rc[1] - rc[0]))
cells = [(i, j) for i in range(-(R // 2), R // 2 + 1) for j in range(-(C // 2), C // 2 + 1)]
at, left = {}, dict(count)
odd = sorted(k for k in left if left[k] % 2)
at[(0, 0)] = odd.pop() if len(odd) % 2 else None
if at[(0, 0)]:
    left[at[(0, 0)]] -= 1

# odd groups as mirrored triples
while odd:
    a, b = odd.pop(), odd.pop()
    free = [p for p in cells if p not in at]
    for p in free:
        for q in free:
            r = (-p[0] - q[0], -p[1] - q[1])
            trio = [p, q, r, (-p[0], -p[1]), (-q[0], -q[1]), (-r[0], -r[1])]
            if r in free and len(set(trio)) == 6 and all(t in free for t in trio):
                break
        else:
            continue
        break
    for t in trio[:3]:
        at[t] = a
    for t in trio[3:]:
        at[t] = b
    left[a] -= 3
    left[b] -= 3

# even remainders, innermost pairs first
pairs = sorted({max(p, (-p[0], -p[1])) for p in cells if p not in at},
               key=lambda p: (p[0] ** 2 + p[1] ** 2, p))
need = {k: v // 2 for k, v in left.items()}
pairs = pairs[:sum(need.values())]             # the outermost spares stay dummies
for p in pairs:
    k = max(sorted(need), key=lambda k: need[k] / max(1, count[k]))
    at[p] = at[(-p[0], -p[1])] = k
    need[k] -= 1
for k in groups:
    assert sum(1 for p in at if at[p] == k) == count[k], "ladder group %s misplaced" % (k,)
drawn.update(("attenuator", n) for v in groups.values() for n in v)

sums = {groups[k][0][:-1]: tuple(sum(p[a] for p in at if at[p] == k) for a in (0, 1))
        for k in groups}
print("ladder: %d units on %d x %d in a ring of dummies; sums of offsets %s" % (total, R, C, sums))
for i in range(R // 2, -(R // 2) - 1, -1):
    print("  " + " ".join("%-4s" % (groups[at[(i, j)]][0][:-1] if at.get((i, j)) else "dum")
                          for j in range(-(C // 2), C // 2 + 1)))

# ---- Ladder array ------------------------------------------------------------
# Rows 0 and R+1 and columns 0 and C+1 are the ring of dummies.
unit = {"w": "%gu" % UW, "l": "%gu" % UL}
PX = UW + 1.8
net = {}                                       # (row, col) -> (top net, bottom net)
for i, j in cells:
    net[(i + R // 2 + 1, j + C // 2 + 1)] = at.get((i, j)) or ("VSS", "VSS")
rownets = {r: [n for n in ORDER if any(n in net[(r, c)] for c in range(1, C + 1))]
           for r in range(1, R + 1)}
Y = [1.85]
for r in range(1, R + 2):
    gap = max(3.3, 2.9 + TP * (len(rownets[r]) - 1)) if r <= R else 1.8
    Y.append(Y[-1] + UL + gap)
X = [0.6 + 1.8 + c * PX for c in range(C + 2)]
XR = X[-1] + UW + 0.6                          # right edge of the ring's Metal5
for r in range(R + 2):
    for c in range(C + 2):
        s = place("cmim", unit, X[c], Y[r])
tm = s["TopMetal1"][0][0] - X[-1]              # TopMetal1 inset of the unit

# VSS ring in Metal5
for y1, y2 in ((Y[0] - 1.55, Y[0] + UL + 0.6), (Y[-1] - 0.6, Y[-1] + UL + 1.55)):
    box("Metal5", X[0] - 0.6, y1, XR, y2)
for x in (X[0], X[-1]):
    box("Metal5", x - 0.6, Y[0], x + UW + 0.6, Y[-1] + UL)


def tab(x, y, down, m5=True):
    """Top plate tab: TopMetal1 out by 1.84 um from a plate edge, TopVia1, Metal5 under it"""
    s = -1 if down else 1
    box("TopMetal1", x - 0.82, y - s * (tm + 0.5), x + 0.82, y + s * 1.84)
    box("TopVia1", x - 0.21, y + s * 1.0, x + 0.21, y + s * 1.42)
    if m5:
        box("Metal5", x - 0.31, y + s * 0.9, x + 0.31, y + s * 1.52)


# plates to the channel tracks
ytrack, drops = {}, {}
for r in range(1, R + 1):
    for k, n in enumerate(rownets[r]):
        ytrack[(r, n)] = Y[r - 1] + UL + 1.2 + k * TP
for r in range(R + 2):
    for c in range(C + 2):
        if (r, c) not in net:                  # ring dummy: top plate onto the ring
            tab(X[c] + UW / 2, Y[r] + (UL if r == R + 1 else 0), r != R + 1, m5=False)
            continue
        tnet, bnet = net[(r, c)]
        xb, xt = X[c] + 1.2, X[c] + UW - 1.6
        tab(xt, Y[r], True)
        yt, yb = ytrack[(r, tnet)], ytrack[(r, bnet)]
        box("Metal5", xt - 0.31, yt - 0.3, xt + 0.31, Y[r] - 0.9)
        box("Metal5", xb - 0.3, yb - 0.3, xb + 0.3, Y[r] - 0.5)
        for xd, n, yd in ((xt, tnet, yt), (xb, bnet, yb)):
            stack(xd, yd, 3, 5)
            drops.setdefault((r, n), []).append(xd)
XS = {n: XR + 1.0 + k * 1.0 for k, n in enumerate(SPINES)}
BANDS = [(Y[r - 1] + UL + 0.6, Y[r] - 1.2) for r in range(1, R + 1)]


def clear(y, step=1):
    """Nearest y, upwards (step 1) or downwards (-1), where a spine's stack misses every track"""
    for lo, hi in BANDS:
        if lo - 0.4 < y < hi + 0.4:
            return clear(hi + 0.4 if step > 0 else lo - 0.4, step)
    return y


# tracks to the spines, VSS to the ring
spine = {n: [] for n in SPINES}                # y of every connection to a spine
for (r, n), xs in drops.items():
    y = ytrack[(r, n)]
    if n == "VSS":
        xe = X[-1] + 1.2
        stack(xe, y, 3, 5)
    else:
        xe = XS[n]
        stack(xe, y, 3, 4)
        spine[n].append(y)
    box("Metal3", min(xs) - 0.3, y - TW / 2, xe + 0.2, y + TW / 2)

# ---- Row A: M1, M3, S4, SD ---------------------------------------------------
x0 = XS[SPINES[-1]] + 1.5
yA = 3.2
m1 = mos("XM1", x0 + 0.3, yA, [(1, 0.05, 0.35)], bus=0)
m3 = mos("XM3", m1["act"][2] + 1.2, yA, [(0, 0.05, 0.35), (1, 0.65, 0.95)])
s4 = mos("XS4", m3["act"][2] + 1.2, yA, [(1, 0.05, 0.35)], bus=0)
sd = mos("XSD", s4["act"][2] + 1.2, yA, [(1, 0.0, 1.0)], bus=0)
yg = yA + max(m1["wf"], m3["wf"], s4["wf"]) + 0.67

# D strap and VSS bus
# D is a port only so that the benches can read the cascode's drain level.
d = join([m1["bands"][0], m3["bands"][0], s4["bands"][0]])
label("D", 2, *centre(d))
box("Metal2", d[2] - 0.2, d[1], sd["bands"][0][2], d[1] + 0.5)
box("Metal1", m1["bus"][0], yA - 1.6, sd["bus"][2], yA - 0.4)
ptap(m1["act"][0], sd["act"][2], yA - 2.08)
label("VSS", 1, m1["bus"][0] + 0.5, yA - 1.0)

# PD on SD's gate
pd = sd["pin"](centre(sd["gate"])[0])
stack(*pd, 1, 2)
label("PD", 2, *pd)

# RFIN to M1's gates
xp, yp = m1["pin"](m1["gate"][0] + 0.2)
stack(xp, yp, 1, 2)
wire(2, XS["RFIN"], yp, xp, yp)
stack(XS["RFIN"], yp, 2, 4)
spine["RFIN"].append(yp)
label("RFIN", 1, m1["gate"][0] + 1.0, m1["gate"][1] + 0.13)

# VSS bus to the ring
stack(x0 - 0.2, yA - 1.0, 1, 5)
box("Metal1", x0 - 0.4, yA - 1.6, m1["bus"][0], yA - 0.4)
box("Metal5", X[-1], yA - 1.3, x0 - 0.2, yA - 0.7)

# ---- G3: M3's gates, RB3 and the bypass CB3 ----------------------------------
yG3 = clear(yg + 1.2)
xp, yp = m3["pin"]((m3["gate"][0] + m3["gate"][2]) / 2)
stack(xp, yp, 1, 2)
wire(2, xp, yp, xp, yG3)
wire(2, XS["G3"], yG3, xp, yG3)
stack(XS["G3"], yG3, 2, 4)
spine["G3"].append(yG3)
label("G3", 1, m3["gate"][0] + 0.3, m3["gate"][1] + 0.13)
(lo, hi), rb3 = resistor("XRB3", "gain_stage", x0 + 0.5, yG3)
stack(x0 + 0.5, yG3, 1, 2)
label("VB3", 1, *centre(hi))

cb3 = part("gain_stage", "XCB3")[2]
cw, cl = um(cb3["w"]), um(cb3["l"])
xc, yc = rb3[2] + 2.1, yG3 + 1.9
place("cmim", {"w": cb3["w"], "l": cb3["l"]}, xc, yc)
tab(xc + 2.0, yc, True)
box("Metal5", xc + 2.0 - 0.31, yG3 - 0.3, xc + 2.0 + 0.31, yc - 0.9)
stack(xc + 2.0, yG3, 2, 5)

# ---- Row T: SB1P, SB1, the switches, SB3 -------------------------------------
# row height and the Metal2 levels below it
yT = yc + cl + 3.0
while True:
    yw = [clear(yT - 2.5, -1)]
    for k in range(3):
        yw.append(clear(yw[-1] - TP, -1))
    if yw[-1] - 1.6 + 0.09 >= yc + cl + 1.2:    # the ptap's Metal5 tie clears CB3's plate
        break
    yT += 0.5
(lo, hi), rb1 = resistor("XRB1", "gain_stage", x0 + 0.5, yT - 0.7)
label("VB1", 1, *centre(hi))

# SB1P in its n-well
xn = rb1[2] + 1.2
p = mos("XSB1P", xn + 3.2, yT, [(1, 0.25, 0.75)], bus=0)
s = place("ntap1", {"w": "1u", "l": "%gu" % round(p["wf"], 3)}, xn + 0.5, yT)
ntap = s["Metal1"][0]
box("NWell", xn, yT - 1.4, p["act"][2] + 0.8, yT + p["wf"] + 1.0)
label("VDD", 1, *centre(ntap))

# NMOS row
row, x = {"XSB1P": p}, p["act"][2] + 2.4
for n, cell in (("XSB1", "gain_stage"), ("XS1", "attenuator"), ("XS2", "attenuator"),
                ("XS3", "attenuator"), ("XS5", "attenuator"), ("XS7", "attenuator"),
                ("XS6", "attenuator"), ("XSB3", "gain_stage"), ("XSC3", "gain_stage")):
    row[n] = mos(n, x, yT, [(1, 0.25, 0.75)], bus=0, cell=cell)
    x = row[n]["act"][2] + (3.0 if n in ("XS5", "XSB1") else 1.2)
yTop = yT + max(v["wf"] for v in row.values())

# B1: SB1P, SB1 and RB1
box("Metal1", lo[0], p["bus"][1], row["XSB1"]["bus"][2], p["bus"][3])
box("Metal1", lo[0], lo[1], lo[2], p["bus"][3])

# RFIN: drains of SB1P and SB1
b = join([p["bands"][0], row["XSB1"]["bands"][0]])
wire(2, b[2] - 0.2, (b[1] + b[3]) / 2, b[2] - 0.2, yw[0])

# tap switch sources to their spines
for k, n in enumerate(("XS1", "XS2", "XS3")):
    sn = row[n]["nets"][2]
    b = row[n]["bus"]
    xw = (b[0] + b[2]) / 2
    stack(xw, yT - 0.7, 1, 2)
    wire(2, xw, yT - 0.7, xw, yw[k])
    wire(2, XS[sn], yw[k], xw, yw[k])
    stack(XS[sn], yw[k], 2, 4)
    spine[sn].append(yw[k])
    label(row[n]["nets"][1], 1, *centre(row[n]["gate"]))

# X: tap switch drains
b = join([row[n]["bands"][0] for n in ("XS1", "XS2", "XS3", "XS5")])
yX = clear(yTop + 1.9)
stack(b[0] + 0.2, (b[1] + b[3]) / 2, 2, 3)
wire(3, b[0] + 0.2, (b[1] + b[3]) / 2, b[0] + 0.2, yX)
wire(3, XS["X"], yX, b[0] + 0.2, yX)
stack(XS["X"], yX, 3, 4)
spine["X"].append(yX)

# BOT: ground switch drains
b = join([row[n]["bands"][0] for n in ("XS7", "XS6")])
sn = row["XS7"]["nets"][0]
wire(2, b[0] + 0.2, (b[1] + b[3]) / 2, b[0] + 0.2, yw[3])
wire(2, XS[sn], yw[3], b[0] + 0.2, yw[3])
stack(XS[sn], yw[3], 2, 4)
spine[sn].append(yw[3])

# T2 and T3 gates
# Keep S7 inside S6 in the row: the T3 wire then nests inside the T2 wire and both fit in
# Metal1 without crossing. The two 0.4 um wires run side by side for several um, so they
# sit 0.65 um apart, 0.25 um of space against the 0.22 um of rule M1.e.
for level, gate in enumerate(("T3", "T2")):
    pins = [row[n]["pin"](centre(row[n]["gate"])[0]) for n in row if row[n]["nets"][1] == gate]
    y_wire = yTop + 1.3 + 0.65 * level
    for xp, yp in pins:
        wire(1, xp, yp, xp, y_wire)
    wire(1, pins[0][0], y_wire, pins[-1][0], y_wire)

# VSS: ptap strip to the ring
pt = ptap(row["XSB1"]["act"][0], row["XSC3"]["act"][2], yw[-1] - 1.6)
for n in ("XS5", "XS7", "XS6", "XSB3", "XSC3"):
    b = row[n]["bus"]
    box("Metal1", b[0], pt[1], b[2], b[3])
xv, yv = row["XS5"]["act"][2] + 1.5, (pt[1] + pt[3]) / 2
stack(xv, yv, 1, 5)
box("Metal5", X[-1], yv - 0.3, xv, yv + 0.3)

# CB3: bypass plate to SB3 and SC3
c = row["XSC3"]["bands"][0]
b = row["XSB3"]["bands"][0]
box("Metal2", b[2] - 0.4, c[1], c[2], c[3])
box("Metal2", b[2] - 0.4, c[1], b[2], b[1] + 0.4)
xw = (b[0] + b[2]) / 2
stack(xw, (b[1] + b[3]) / 2, 2, 5)
box("Metal5", xw - 0.3, yc + cl, xw + 0.3, (b[1] + b[3]) / 2)

# HG gates in Metal2
yH = yTop + 1.2
xs = []
for n in ("XSB1", "XS5", "XSB3"):
    xp, yp = row[n]["pin"]((row[n]["gate"][0] + row[n]["gate"][2]) / 2)
    stack(xp, yp, 1, 2)
    wire(2, xp, yp, xp, yH)
    xs.append(xp)
wire(2, min(xs), yH, max(xs), yH)
label("HG", 2, max(xs), yH)

# PD: SC3's gate down the right side to SD's
xp, yp = row["XSC3"]["pin"](centre(row["XSC3"]["gate"])[0])
stack(xp, yp, 1, 2)
wire(2, xp, yp, pd[0], yp)
wire(2, pd[0], yp, *pd)

# ---- RL, VO, ATT and VDD -----------------------------------------------------
xL = max(sd["act"][2], xc + cw + 0.6, x) + 3.0
(lo, hi), rl = resistor("XRL", "gain_stage", xL, yG3)

# VO to RL in Metal3
vb = m3["bands"][1]
xv = vb[2] - 0.2
stack(xv, (vb[1] + vb[3]) / 2, 2, 3)
wire(3, xv, (vb[1] + vb[3]) / 2, xv, yG3)
wire(3, xv, yG3, xL, yG3)
stack(xL, yG3, 1, 3)
label("VO", 2, vb[0] + 0.5, (vb[1] + vb[3]) / 2)

# ATT gates in Metal4
xa, yAt = rl[0] - 1.2, yTop + 3.2
xp, yp = s4["pin"](s4["gate"][2] - 0.3)
stack(xp, yp, 1, 4)
xq, yq = p["pin"]((p["gate"][0] + p["gate"][2]) / 2)
stack(xq, yq, 1, 4)
for a, b in (((xp, yp), (xa, yp)), ((xa, yp), (xa, yAt)), ((xa, yAt), (xq, yAt)),
             ((xq, yAt), (xq, yq))):
    wire(4, *a, *b)
label("ATT", 1, *centre(s4["gate"]))

# VDD: n-well tap to RL
yV = yTop + 4.2
xt, yt = centre(ntap)
stack(xt, yt, 1, 2)
wire(2, xt, yt, xt, yV)
wire(2, xt, yV, centre(hi)[0], yV)
wire(2, centre(hi)[0], yV, centre(hi)[0], centre(hi)[1])
stack(centre(hi)[0], centre(hi)[1], 1, 2)

# ---- DC returns and spines ---------------------------------------------------
yr = Y[0] - 1.84 - 1.2
for n in [k for k, v in ATT.items() if v[1] == "rppd"]:
    sn, ground = ATT[n][0][:2]
    assert ground == "VSS" and sn in SPINES, "DC return %s is not from a spine to VSS" % n
    (lo, hi), e = resistor(n, "attenuator", X[0], yr, rot=1)
    box("Metal5", lo[0] - 0.2, yr - 0.3, lo[2] + 0.2, Y[0])
    stack(X[0], yr, 1, 5)
    wire(1, centre(hi)[0], yr, XS[sn], yr)
    stack(XS[sn], yr, 1, 4)
    spine[sn].append(yr)
    yr = e[1] - 1.2 - (e[3] - e[1]) / 2
for n, ys in spine.items():
    box("Metal4", XS[n] - 0.2, min(ys) - 0.2, XS[n] + 0.2, max(ys) + 0.2)

# ---- Output ------------------------------------------------------------------
canvas.finish("core_layout.png")
