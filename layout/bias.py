# =============================================================================
# bias.py  IHP SG13G2 layout of the reference and bias cells
# =============================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas, centre, um                                  # noqa: E402

PP     = 1.6                    # pitch of l=0.5 unit fingers
GAP    = 0.9                    # tap to finger active
CAP    = 3.5                    # loop to its cap
LANE   = (2.6, 5.6, 8.6)        # resistor lanes, centre heights


# ---- Helpers -------------------------------------------------------------------
def unit(cv, cell, name):
    """Finger width and finger count of a schematic device"""
    p = cv.netlist[cell][name][2]
    return "%gu" % round(um(p["w"]) / int(p["ng"]), 3), int(p["ng"])


def spread(counts):
    """Unit order with each device spread evenly and the two halves mirrored"""
    n, slots = sum(counts.values()), []
    for name, k in sorted(counts.items()):
        slots += [((i + 0.5) * n / k, name) for i in range(k)]
    early = sorted(counts)
    key = lambda s: (s[0], early.index(s[1]) if s[0] <= n / 2 else -early.index(s[1]))
    return [name for _, name in sorted(slots, key=key)]


def tie(cv, m, down):
    """Dummy finger: gate bar across both stripes, and both stripes to the bus below if down"""
    y, wf = m["act"][1], m["wf"]
    s0, s1 = m["stripes"][0], m["stripes"][-1]
    cv.box("Metal1", s0[0], y + wf - 0.1, s1[2], y + wf + 0.47)
    if down:
        for s in (s0, s1):
            cv.box("Metal1", s[0], y - 1.0, s[2], y + 0.2)


def tab(cv, x, y, dx, dy):
    """Top plate tab from the plate edge at (x, y) outwards along (dx, dy): TopMetal1, TopVia1
    and a Metal5 landing. Returns the landing's centre."""
    def run(layer, a, b, h):
        if dx:
            cv.box(layer, x + dx * a, y - h, x + dx * b, y + h)
        else:
            cv.box(layer, x - h, y + dy * a, x + h, y + dy * b)
    run("TopMetal1", -0.9, 1.84, 0.82)
    run("TopVia1", 1.0, 1.42, 0.21)
    run("Metal5", 0.9, 1.52, 0.31)
    return x + dx * 1.21, y + dy * 1.21


def route(cv, m, *points, w=0.4):
    """Rectilinear wire through the points on Metal m"""
    for a, b in zip(points, points[1:]):
        cv.wire(m, a[0], a[1], b[0], b[1], w)


# ---- Reference: lanes ----------------------------------------------------------
ref = Canvas("reference", ("reference",))
REF = ref.netlist["reference"]
box, wire, stack, label = ref.box, ref.wire, ref.stack, ref.label
YS = 0.39                                           # bottom strip, Metal1 centre
YD, YI, YV = 9.8, 11.0, 12.5                        # PD, IREF and VDD tracks
YQ = YV + 1.0                                       # switch row

# lane 1: RREFS, RREF; lanes 2 and 3: the tail resistors
(vs1, rm1), _ = ref.resistor("XRREFS", "reference", 2.0, LANE[0], rot=1)
(rm2, iref), _ = ref.resistor("XRREF", "reference", rm1[2] + 1.4, LANE[0], rot=1)
box("Metal1", rm1[0], rm1[1], rm2[2], rm2[3])
(vdd1, tsr), _ = ref.resistor("XRTR", "reference", 3.0, LANE[1], rot=1)
box("Metal1", vs1[0], YS, vs1[2], vs1[3])

# IREF rises in Metal3 over the tail lanes
x = centre(iref)[0]
stack(x, LANE[0], 1, 3)
wire(3, x, LANE[0], x, YI)
stack(x, YI, 2, 3)


# ---- Reference: one OTA loop ---------------------------------------------------
def loop(gx, pair, load, cap, tail, lane, out=None, down=None, zero=None):
    """PMOS pair, NMOS load pair and output NMOS (if any) left to right from gx, its cap to the
    left, the power-down NMOS (if any) down between them. tail is the x of the tail resistor's
    end in lane, or None for one just right of the loop; zero is a resistor drawn upright in
    series with the cap. Returns the nets' pin points."""
    yN, yP = YV + 3.0, YV + 16.5
    cell = "reference"
    a, b = pair
    wu, n = unit(ref, cell, a)
    assert unit(ref, cell, b) == (wu, n) == (wu, 2), "pair %s, %s is no two-finger pair" % pair
    got = {}

    # pair row: ntap, dummy, A B B A, dummy, ntap
    x0 = gx + 1.0 + GAP
    row = []
    for k, name in enumerate((None, a, b, b, a, None)):
        m = ref.mos(name or a, x0 + k * PP, yP, [], bus=0 if name else None, cell=cell,
                    params={"w": wu, "ng": "1"})
        row.append(m)
    wf = row[0]["wf"]
    xr = row[-1]["act"][2] + GAP
    taps = [ref.ntap(gx, yP, wf), ref.ntap(xr, yP, wf)]
    box("NWell", gx - 0.4, yP - 1.4, xr + 1.4, yP + wf + 1.0)
    # One pSD over the row, because the PCells' own leave gaps under 0.31 um (pSD.b).
    box("pSD", row[0]["act"][0] - 0.18, yP - 0.3, row[-1]["act"][2] + 0.18, yP + wf + 0.3)
    for m, t, s in ((row[0], taps[0], 0), (row[-1], taps[1], 1)):
        tie(ref, m, False)
        st = m["stripes"][s]
        box("Metal1", min(st[0], t[0]), yP + wf / 2 - 0.5, max(st[2], t[2]), yP + wf / 2 + 0.5)

    # tail bus, out to the tail resistor
    tail = tail or xr + 2.0
    got["tail"] = tail
    box("Metal1", min(tail, row[1]["bus"][0]) - 0.2, yP - 1.6, max(tail, row[4]["bus"][2]) + 0.2,
        yP - 0.4)
    stack(tail, yP - 1.0, 1, 3)
    wire(3, tail, lane, tail, yP - 1.0)

    # drains: OA on A, the output on B
    oar = ref.band([row[1]["stripes"][1], row[4]["stripes"][1]], yP, wf, 0.55, 0.9)
    gr = ref.band([row[2]["stripes"][1], row[3]["stripes"][1]], yP, wf, 0.1, 0.45)

    # gates: B in Metal1, A in Metal2 over it
    box("Metal1", row[2]["gate"][0], row[2]["gate"][1], row[3]["gate"][2], row[3]["gate"][3])
    xb = (centre(row[2]["gate"])[0] + centre(row[3]["gate"])[0]) / 2
    xq, yq = row[2]["pin"](xb)
    wire(1, xq, yq, xq, yq + 1.0)
    stack(xq, yq + 1.0, 1, 3)
    got["B"] = (xq, yq + 1.0)
    xi = gx + 3.0
    pins = [row[k]["pin"](centre(row[k]["gate"])[0]) for k in (1, 4)]
    for p in pins:
        stack(*p, 1, 2)
    wire(2, xi, pins[0][1], pins[1][0], pins[1][1])
    stack(xi, pins[0][1], 2, 3)
    got["A"] = (xi, pins[0][1])

    # NMOS row: output, dummy, load pair, dummy
    wl, nl = unit(ref, cell, load[0])
    assert unit(ref, cell, load[1]) == (wl, nl) == (wl, 1), "load %s, %s is no unit pair" % load
    first = gx + 0.3
    if out:
        mt = ref.mos(out, gx + 0.3, yN, [(1, 0.2, 0.8)], bus=0, cell=cell)
        first = mt["act"][2] + 1.0
    d1 = ref.mos(load[0], first, yN, [], cell=cell, params={"w": wl, "ng": "1"})
    lp = ref.mos(load[0], d1["act"][2] + 0.42, yN, [], bus=1, cell=cell,
                 params={"w": "%gu" % (2 * um(wl)), "ng": "2"})
    ref.part(cell, load[1])
    d2 = ref.mos(load[0], lp["act"][2] + 0.42, yN, [], cell=cell, params={"w": wl, "ng": "1"})
    for m in (d1, d2):
        tie(ref, m, True)
    xc = gx - CAP
    left = d1
    if down:
        left = ref.mos(down, xc + 1.2, yN, [(1, 0.1, 0.9)], bus=0, cell=cell)
    box("Metal1", left["act"][0], yN - 1.6, d2["act"][2], yN - 0.4)
    ptap = ref.ptap(left["act"][0] - 0.3, d2["act"][2] + 0.3, yN - 2.08)
    got["free"] = d2["act"][2] + 0.3
    xv = d2["act"][2] - 1.0
    stack(xv, centre(ptap)[1], 1, 4)
    wire(4, xv, centre(ptap)[1], xv, YS, w=0.6)
    stack(xv, YS, 1, 4)

    # OA: diode on the right stripe, then up to the A drains
    s2, wn = lp["stripes"][2], lp["wf"]
    box("Metal1", lp["gate"][2] - 0.1, yN + wn + 0.21, s2[2], yN + wn + 0.47)
    box("Metal1", s2[0], yN + wn - 0.1, s2[2], yN + wn + 0.47)
    xo, yo = lp["pin"](lp["gate"][2] - 0.2)
    stack(xo, yo, 1, 2)
    xe = row[-1]["act"][0] + 0.6
    route(ref, 2, (xo, yo), (xe, yo), (xe, yP + 0.72 * wf), (oar[2], yP + 0.72 * wf))

    # output: left stripe, output gate, cap (through the zero resistor, if any)
    s0 = lp["stripes"][0]
    gb = ref.band([s0], yN, wn, 0.15, 0.85)
    xg = (s0[0] + s0[2]) / 2
    ym = yN + wn + 0.67
    if out:
        xm, ym = mt["pin"](centre(mt["gate"])[0])
        stack(xm, ym, 1, 2)
    route(ref, 2, (xg, centre(gb)[1]), (xg, yP + 0.27 * wf), (gr[0], yP + 0.27 * wf))
    tx = xc + 1.21
    if zero:
        (lo, hi), _ = ref.resistor(zero, cell, tx, ym)
        stack(tx, ym, 1, 2)
        tab(ref, xc, centre(hi)[1], 1, 0)
        stack(tx, centre(hi)[1], 1, 5)
    else:
        tab(ref, xc, ym, 1, 0)
        stack(tx, ym, 2, 5)
    route(ref, 2, (tx, ym), (xg, ym), (xg, centre(gb)[1]))
    got["G"] = (xc + 2.3, ym)

    # power-down: drain up to the output, gate left to a Metal4 drop
    if down:
        db = left["bands"][0]
        wire(2, centre(db)[0], centre(db)[1], centre(db)[0], ym)
        xp, yp = left["pin"](left["fingers"][0])
        got["PD"] = (left["act"][0] - 0.4, yp)
        box("Metal1", got["PD"][0] - 0.2, yp - 0.2, xp, yp + 0.2)
        stack(*got["PD"], 1, 4)

    # cap, bottom plate to the strip
    cw, cl = um(REF[cap][2]["w"]), um(REF[cap][2]["l"])
    assert ref.part(cell, cap)[0][1] == "VSS", "%s: the bottom plate is drawn on VSS" % cap
    ref.place("cmim", {"w": REF[cap][2]["w"], "l": REF[cap][2]["l"]}, xc - cw, yN - 0.5)
    xs = xc - cw + 3.0
    box("Metal5", xs - 1.0, YS, xs + 1.0, yN)
    stack(xs, YS, 1, 5)

    # VDD: both taps to the track
    for t in taps:
        x = centre(t)[0]
        stack(x, yP + 1.0, 1, 3)
        wire(3, x, yP + 1.0, x, YV)
        stack(x, YV, 2, 3)

    # output drain up
    if out:
        pb = mt["bands"][0]
        got["OUT"] = (centre(pb)[0], centre(pb)[1])
        stack(*got["OUT"], 2, 3)
    got["top"] = max(yP + wf + 1.0, yN - 0.5 + cl + 0.6)
    got["right"] = xr + 1.0
    got["gx"] = gx
    return got


def lane_span(name):
    """Centre-to-centre length of a lane resistor, from the drawn RTR"""
    return centre(tsr)[0] - centre(vdd1)[0] + um(REF[name][2]["l"]) - um(REF["XRTR"][2]["l"])


gx = centre(tsr)[0] + 1.0
r = loop(gx, ("XPAR", "XPBR"), ("XNAR", "XNBR"), "XCR", centre(tsr)[0], LANE[1], out="XMTR",
         down="XDR")
cw = {name: um(REF[name][2]["w"]) for name in ("XCT", "XC1", "XC3")}
t = loop(r["right"] + 2 * CAP + cw["XCT"], ("XPAT", "XPBT"), ("XNAT", "XNBT"), "XCT", None,
         LANE[2], out="XMTT", down="XDT")
offset = t["tail"] - t["gx"]

# RTT ends under the tracking loop's tail, in lane 3
(vdd2, tst), _ = ref.resistor("XRTT", "reference", t["tail"] - lane_span("XRTT"), LANE[2], rot=1)
assert abs(centre(tst)[0] - t["tail"]) < 0.01 and vdd2[0] > tsr[2] + 2.0, "RTT misplaced"

# A1 and A3 stand right of the tracking loop, where their long tails fit lanes 2 and 3.
gx = max(t["right"] + 2 * CAP + cw["XC1"], tsr[2] + 1.4 + lane_span("XRT1") - offset)
a1 = loop(gx, ("XPA1", "XPB1"), ("XNA1", "XNB1"), "XC1", None, LANE[1])
(q1, t1), _ = ref.resistor("XRT1", "reference", a1["tail"] - lane_span("XRT1"), LANE[1], rot=1)
assert abs(centre(t1)[0] - a1["tail"]) < 0.01 and q1[0] > tsr[2] + 1.0, "RT1 misplaced"
assert q1[2] < vdd2[0] - 1.0 or q1[0] > vdd2[2] + 1.0, "RT1's end under RTT's"
gx = max(a1["right"] + 2 * CAP + cw["XC3"], tst[2] + 1.4 + lane_span("XRT3") - offset)
a3 = loop(gx, ("XPA3", "XPB3"), ("XNA3", "XNB3"), "XC3", None, LANE[2], zero="XRZ3")
(q3, t3), _ = ref.resistor("XRT3", "reference", a3["tail"] - lane_span("XRT3"), LANE[2], rot=1)
assert abs(centre(t3)[0] - a3["tail"]) < 0.01 and q3[0] > tst[2] + 1.0, "RT3 misplaced"
for end, y in ((tsr, LANE[1]), (tst, LANE[2]), (t1, LANE[1]), (t3, LANE[2])):
    stack(centre(end)[0], y, 1, 3)
W = a3["tail"] + 1.5

# ---- Reference: power-down -----------------------------------------------------


def switch(name, x, end, rise=None):
    """Tail switch PMOS at x over the VDD track: drain down to the resistor end, source and
    ntap to the track, gate to the PD track. Returns the gate's x.
    A lane 2 end right of RTT's end is routed under that end and rises at x = rise, because
    the two drain routes would cross above it."""
    q = ref.mos(name, x, YQ, [], cell="reference")
    wq = q["wf"]
    n = ref.ntap(q["act"][2] + GAP, YQ, wq)
    box("NWell", q["act"][0] - 0.4, YQ - 0.4, n[2] + 0.5, YQ + wq + 1.0)
    d, s = q["stripes"]
    box("Metal1", d[0], YQ - 0.5, d[2], YQ + 0.2)
    xd = centre(d)[0]
    xe = centre(end)[0]
    bend = [(xe, LANE[1] + 1.5), (rise, LANE[1] + 1.5)] if rise else []
    route(ref, 1, (xe, end[3]), *bend, (rise or xe, YD + 0.6), (xd, YD + 0.6),
          (xd, YQ - 0.5))
    box("Metal1", s[0], YV - 0.2, s[2], YQ + 0.2)
    box("Metal1", s[0], YV - 0.2, n[2], YV + 0.2)
    box("Metal1", n[0], YV - 0.2, n[2], n[1] + 0.1)
    stack(centre(n)[0], YV, 1, 2)
    xp, yp = q["pin"](centre(q["gate"])[0])
    stack(xp, yp, 1, 3)
    wire(3, xp, yp, xp, YD)
    stack(xp, YD, 2, 3)
    return xp


# RT1's switch stands left of the first cap, by RTR's; RT3's between A1 and A3
switch("XQR", centre(vdd1)[0] - 0.2, vdd1)
switch("XQ1", centre(vdd1)[0] + 4.5, q1, rise=min(centre(q1)[0], vdd2[0] - 1.5))
switch("XQT", r["free"] + 0.8, vdd2)
xq = switch("XQ3", a1["tail"] + 1.0, q3)
for x, y in (r["PD"], t["PD"]):
    wire(4, x, y, x, YD)
    stack(x, YD, 2, 4)
wire(2, 0.0, YD, xq, YD)
label("PD", 2, 0.2, YD)

# ---- Reference: inputs of A1 and A3 --------------------------------------------
# RS3 stands upright over A3's pair, from its A gates up to the D pin.
xa, ya = a3["A"]
(lo, hi), _ = ref.resistor("XRS3", "reference", xa, ya + 1.6)
wire(3, xa, ya, xa, ya + 1.6)
stack(xa, ya + 1.6, 1, 3)
stack(*centre(hi), 1, 3)

# ---- Reference: tracks and pins ------------------------------------------------
pt = ref.ptap(0.5, W - 0.5, 0.0)
assert abs(centre(pt)[1] - YS) < 0.01, "bottom strip off its centre line"
label("VSS", 1, W / 2, YS)
YT = max(r["top"], t["top"], a1["top"], a3["top"]) + 1.5
for k in (r, t):
    wire(3, k["A"][0], k["A"][1], k["A"][0], YI)
    stack(k["A"][0], YI, 2, 3)
wire(2, r["A"][0], YI, centre(iref)[0], YI)
wire(2, 0.0, YV, a3["right"], YV)
label("IREF", 2, centre(iref)[0], YI)
label("VDD", 2, 0.2, YV)

# VD feeds A1's A gates and A3's B gates, joined over the loops
yj = YT - 0.75
for x, y in (a1["A"], a3["B"]):
    wire(3, x, y, x, yj)
    stack(x, yj, 2, 3)
wire(2, a1["A"][0], yj, a3["B"][0], yj)
for k in (a1, a3):
    stack(*k["G"], 2, 3)
pins = (("SR", r["B"]), ("ST", t["B"]), ("PR", r["OUT"]), ("PT", t["OUT"]), ("DR", a1["B"]),
        ("VD", a3["B"]), ("G1", a1["G"]), ("G3H", a3["G"]), ("D", centre(hi)))
for net, (x, y) in pins:
    wire(3, x, y, x, YT)
    label(net, 3, x, YT)

ref.finish("reference_layout.png", size=(900, 200))


# ---- Bias: lanes ---------------------------------------------------------------
bias = Canvas("bias", ("bias",))
BIAS = bias.netlist["bias"]
box, wire, stack, label = bias.box, bias.wire, bias.stack, bias.label
cell = "bias"

# lane 1: RT; lane 2: RS, RSS
(st1, vs1), _ = bias.resistor("XRT", cell, 2.0, LANE[0], rot=1)
(sr2, rs1), _ = bias.resistor("XRS", cell, 4.0, LANE[1], rot=1)
(rs2, vs2), _ = bias.resistor("XRSS", cell, rs1[2] + 1.4, LANE[1], rot=1)
box("Metal1", rs1[0], rs1[1], rs2[2], rs2[3])
W = max(vs1[2], vs2[2]) + 1.0

# bottom ptap strip and tracks
pt = bias.ptap(0.5, W - 0.5, 0.0)
yS = centre(pt)[1]
label("VSS", 1, W / 2, yS)
box("Metal1", vs1[0], yS, vs1[2], vs1[3])
x = centre(vs2)[0]
stack(x, LANE[1], 1, 2)
wire(2, x, LANE[1], x, yS)
stack(x, yS, 1, 2)
YR, YT, YV = 8.0, 9.5, 11.0                         # SR, ST and VDD tracks
for end, y in ((st1, YT), (sr2, YR)):
    box("Metal1", end[0], end[1], end[2], y)
    stack(centre(end)[0], y, 1, 2)


def sink(x, y):
    """VSS drop in Metal4 from a ptap at (x, y) to the bottom strip"""
    stack(x, y, 1, 4)
    wire(4, x, y, x, yS, w=0.6)
    stack(x, yS, 1, 4)


def plate(name, x, y):
    """cmim of the schematic with its lower left at (x, y), bottom plate down to the strip"""
    nets, _, p = bias.part(cell, name)
    assert nets[1] == "VSS", "%s: the bottom plate is drawn on VSS" % name
    bias.place("cmim", {"w": p["w"], "l": p["l"]}, x, y)
    box("Metal5", x + 2.0, yS, x + 4.0, y)
    stack(x + 3.0, yS, 1, 5)
    return x + um(p["w"]), y + um(p["l"])


# ---- Bias: mirror sets ---------------------------------------------------------
yP = 14.0


def mirror(x, order, bands, first=True, reach=0.0):
    """Unit fingers in order (None: an ntap between them) from an ntap at x, a dummy at each
    end, sources on the VDD bus below; the first ntap is left out unless first, and the last
    is reach tall if that is taller than the fingers.
    bands are {device: (f0, f1)} drain straps. Returns fingers, taps, bands and the gate line."""
    sizes = {unit(bias, cell, n)[0] for n in order if n}
    lengths = {BIAS[n][2]["l"] for n in order if n}
    assert len(sizes) == len(lengths) == 1, "mirror set of unequal fingers: %s" % sizes
    wu = sizes.pop()
    wf = um(wu)
    got = {"fingers": [], "taps": [], "bands": {}}
    part = []
    sequence = [None, "dummy"] + order + ["dummy", None]
    for k, name in enumerate(sequence):
        if name is None:
            if got["fingers"]:
                x = got["fingers"][-1]["act"][2] + GAP
                box("pSD", part[0]["act"][0] - 0.18, yP - 0.3, part[-1]["act"][2] + 0.18,
                    yP + wf + 0.3)
                part = []
            if first or got["fingers"]:
                t = bias.ntap(x, yP, max(wf, reach) if k == len(sequence) - 1 else wf)
                box("Metal1", t[0], yP - 1.6, t[2], t[1] + 0.1)
                got["taps"].append(t)
            x += 1.0 + GAP
            continue
        real = name != "dummy"
        m = bias.mos(name if real else next(n for n in order if n), x, yP, [], cell=cell,
                     bus=0 if real else None, params={"w": wu, "ng": "1"})
        m["name"] = name
        if not real:
            tie(bias, m, True)
        got["fingers"].append(m)
        part.append(m)
        x += PP

    # bus, well, gate line
    x0 = got["taps"][0][0] if first else got["fingers"][0]["act"][0] - GAP - 1.0
    x1 = got["taps"][-1][2]
    box("Metal1", x0, yP - 1.6, x1, yP - 0.4)
    box("NWell", x0 - 0.4, yP - 1.4, x1 + 0.4, yP + wf + 1.0)
    real = [m for m in got["fingers"] if m["name"] != "dummy"]
    got["gate"] = (real[0]["gate"][0], real[0]["gate"][1], real[-1]["gate"][2], real[0]["gate"][3])
    box("Metal1", *got["gate"])

    # drain straps
    for name, (f0, f1) in bands.items():
        stripes = [m["stripes"][1] for m in real if m["name"] == name]
        got["bands"][name] = bias.band(stripes, yP, wf, f0, f1)
    got["wf"], got["x1"] = wf, x1
    return got


def diode(row, name, xpin=None):
    """Drain strap of NAME up to the gate line; returns a pin point on the line"""
    b = row["bands"][name]
    xs = [(m["stripes"][1][0] + m["stripes"][1][2]) / 2 for m in row["fingers"]
          if m["name"] == name]
    f = next(m for m in row["fingers"] if m["name"] == name)
    xp, yp = f["pin"](xs[0])
    stack(xp, yp, 1, 2)
    wire(2, xp, b[3] - 0.2, xp, yp)
    return f["pin"](xpin) if xpin else None


F0 = 40.0
fixed = spread({n: unit(bias, cell, n)[1] for n in ("XPDR", "XPSR", "XPN0")})
track = spread({n: unit(bias, cell, n)[1] for n in ("XPDT", "XPST", "XMP1", "XMP1B", "XMP2")})
# A tap mid-row keeps every tracking finger within 20 um of one (LU.a). The fixed row's last
# tap is the tracking row's first, so it is drawn as tall as the tracking fingers.
track = track[:len(track) // 2] + [None] + track[len(track) // 2:]
print("fixed set:    " + " ".join(n[1:] for n in fixed))
print("tracking set: " + " ".join(n[1:] if n else "tap" for n in track))
fixed_row = mirror(F0, fixed, {"XPN0": (0.05, 0.28), "XPSR": (0.38, 0.61), "XPDR": (0.72, 0.95)},
            reach=um(unit(bias, cell, "XPDT")[0]))
tracking_row = mirror(fixed_row["taps"][-1][0], track,
                      {"XPST": (0.03, 0.18), "XMP1": (0.22, 0.37), "XMP1B": (0.41, 0.56),
                       "XMP2": (0.60, 0.75), "XPDT": (0.79, 0.94)}, first=False)
pr_gate = diode(fixed_row, "XPDR", centre(fixed_row["fingers"][3]["gate"])[0])
pt_gate = diode(tracking_row, "XPDT", centre(tracking_row["fingers"][20]["gate"])[0])
for p in (pr_gate, pt_gate):
    stack(*p, 1, 3)

# VDD track
xv = fixed_row["taps"][0][0] + 0.5
stack(xv, yP - 1.0, 1, 2)
route(bias, 2, (xv, yP - 1.0), (xv, YV), (0.0, YV))
label("VDD", 2, 0.2, YV)


def outlet(row, name, x, left=False):
    """Drain strap of NAME out sideways to x in Metal2; returns the end"""
    b = row["bands"][name]
    y = centre(b)[1]
    wire(2, b[0] if left else b[2], y, x, y, w=1.0)
    return x, y


# ---- Bias: net lines -----------------------------------------------------------
# Metal3 lines right of the tracking set; the devices east of them reach them in Metal2.
x1 = tracking_row["x1"]
xST, xDR, xB1, xP2, xB3 = (x1 + k for k in (1.0, 2.0, 3.0, 4.0, 5.0))
for x, name in ((xST, "XPST"), (xDR, "XMP1"), (xB1, "XMP1B"), (xP2, "XMP2")):
    stack(*outlet(tracking_row, name, x), 2, 3)
stack(xST, YT, 2, 3)
wire(2, centre(st1)[0], YT, xST, YT)
low = {}


def to_line(line, y, x, net):
    """Metal2 from (x, y) west to the line, noted as its lowest point for net"""
    wire(2, line, y, x, y)
    stack(line, y, 2, 3)
    low[net] = min(low.get(net, y), y)


# ---- Bias: replica row ---------------------------------------------------------
# replicas, shunts and the P2D sink
xg, yN = xB3 + 2.0, yP
replica = {}
x = xg
M1 = ("XMR11", "XMR12", "XMR13", "XMR14")
for name, bus in [(n, 0) for n in M1] + [("XMDB", 0), ("XMSH", 0), ("XMH", 0), ("XMR3B", None),
                                          ("XMR3C", None), ("XS4R", 0), ("XS2H", 0)]:
    replica[name] = bias.mos(name, x, yN, [], bus=bus, cell=cell)
    x = replica[name]["act"][2] + 0.7
wn = replica["XMR11"]["wf"]
assert {replica[n]["wf"] for n in M1} == {wn}, "M1 replicas differ, so they cannot share a strap"
top = yN + max(m["wf"] for m in replica.values())
box("Metal1", replica["XMR11"]["bus"][0], yN - 1.6, replica["XS2H"]["bus"][2], yN - 0.4)
tp = bias.ptap(replica["XMR11"]["act"][0] - 0.3, replica["XS2H"]["act"][2] + 0.3, yN - 2.08)
sink(centre(tp)[0], centre(tp)[1])

# DR: every M1 replica drain
m11, m14 = replica["XMR11"], replica["XMR14"]
drb = bias.band([replica[n]["stripes"][1] for n in M1], yN, wn, 0.05, 0.3)
to_line(xDR, centre(drb)[1], drb[0], "DR")

# VB1: replica gates from the row's middle, MDB diode, MDB and MSH drains
box("Metal1", m11["gate"][0], m11["gate"][1], m14["gate"][2], m14["gate"][3])
xp, y = m11["pin"]((centre(m11["gate"])[0] + centre(m14["gate"])[0]) / 2)
wire(1, xp, y, xp, top + 0.67)
stack(xp, top + 0.67, 1, 2)
to_line(xB1, top + 0.67, xp, "VB1")
mdb, msh = replica["XMDB"], replica["XMSH"]
s = mdb["stripes"][1]
box("Metal1", s[0], yN + mdb["wf"] - 0.1, s[2], yN + mdb["wf"] + 0.47)
vb = bias.band([s, msh["stripes"][1]], yN, mdb["wf"], 0.55, 0.85)
to_line(xB1, centre(vb)[1], vb[0], "VB1")

# G1 and G3H: shunt gates, up as lines of their own
xG1, yG1 = msh["pin"](centre(msh["gate"])[0])
xG3, yG3 = replica["XMH"]["pin"](centre(replica["XMH"]["gate"])[0])
for p in ((xG1, yG1), (xG3, yG3)):
    stack(*p, 1, 3)

# VB3: MR3B and MR3C diodes, MH drain, up to the VB3 track
mh, b3, b3c, s4 = replica["XMH"], replica["XMR3B"], replica["XMR3C"], replica["XS4R"]
w3 = b3["wf"]
for m in (b3, b3c):
    s = m["stripes"][1]
    box("Metal1", m["gate"][2] - 0.1, yN + w3 + 0.21, s[2], yN + w3 + 0.47)
    box("Metal1", s[0], yN + w3 - 0.1, s[2], yN + w3 + 0.47)
bias.band([mh["stripes"][1], b3["stripes"][1], b3c["stripes"][1]], yN, mh["wf"], 0.1, 0.4)
y3 = top + 2.0
x3, y = b3["pin"](centre(b3["gate"])[0])
wire(1, x3, y, x3, y3)
stack(x3, y3, 1, 2)
low["VB3"] = y3

# DB: MR3B and MR3C sources to the S4 replica drain, clear of the VB3 strap
db = bias.band([b3["stripes"][0], b3c["stripes"][0]], yN, w3, 0.6, 0.9)
sb = bias.band([s4["stripes"][1]], yN, w3, 0.6, 0.9)
bias.join([db, sb])
xA, yA = s4["pin"](centre(s4["gate"])[0])
stack(xA, yA, 1, 4)

# ---- Bias: VB3 steering and top-gain branch ------------------------------------
# S2A and S2H share HG and P2D as an inverter does. SRA and SRP feed R3 from VDD.
s2h = replica["XS2H"]
x = s2h["act"][2] + 2.0
pmos = {}
for name in ("XS2A", "XSRA", "XSRP"):
    pmos[name] = bias.mos(name, x, yN, [], bus=0 if name == "XSRA" else None, cell=cell)
    x = pmos[name]["act"][2] + 0.7
s2a, sra, srp = pmos["XS2A"], pmos["XSRA"], pmos["XSRP"]
wp = s2a["wf"]
assert s2h["wf"] == wp, "S2H and S2A fingers differ, so they cannot share a gate bar"
nt = bias.ntap(srp["act"][2] + GAP, yN, wp)
box("NWell", s2a["act"][0] - 0.6, yN - 1.4, nt[2] + 0.4, yN + wp + 1.0)
box("pSD", s2a["act"][0] - 0.18, yN - 0.3, srp["act"][2] + 0.18, yN + wp + 0.3)
box("Metal1", sra["bus"][0], yN - 1.6, nt[2], yN - 0.4)
box("Metal1", nt[0], YV - 0.2, nt[2], nt[1] + 0.1)
stack(centre(nt)[0], YV, 1, 2)
xvdd = centre(nt)[0]

# HG on one gate bar, P2D on one strap, out to its line
box("Metal1", s2h["gate"][0], s2h["gate"][1], s2a["gate"][2], s2a["gate"][3])
xH, yH2 = s2h["pin"](centre(s2h["gate"])[0])
stack(xH, yH2, 1, 3)
pb = bias.band([s2h["stripes"][1]] + s2a["stripes"][1::2], yN, wp, 0.75, 0.95)
to_line(xP2, centre(pb)[1], pb[0], "P2D")
wire(3, xP2, centre(pb)[1], xP2, centre(tracking_row["bands"]["XMP2"])[1])

# S2A sources up to the VB3 track
sb = bias.band(s2a["stripes"][0::2], yN, wp, 0.45, 0.65)
xs = centre(s2a["stripes"][2])[0]
stack(xs, centre(sb)[1], 2, 3)
wire(3, xs, centre(sb)[1], xs, y3)
stack(xs, y3, 2, 3)

# R3A between SRA and SRP, R3B out to R3
a, b = sra["stripes"][1], srp["stripes"][0]
box("Metal1", a[0], yN + wp / 2 - 0.3, b[2], yN + wp / 2 + 0.3)
rb = bias.band([srp["stripes"][1]], yN, wp, 0.1, 0.3)
xr = nt[2] + 2.5
(lo, hi), r3 = bias.resistor("XR3", cell, xr, centre(rb)[1])
wire(2, rb[2], centre(rb)[1], xr, centre(rb)[1])
stack(*centre(lo), 1, 2)
stack(*centre(hi), 1, 2)
wire(2, xr, centre(hi)[1], xr, y3)
wire(2, xB3, y3, xr, y3)
stack(xB3, y3, 2, 3)

# ATT to SRA's gate in Metal4; PD on SRP's gate, up to the PD line
p = sra["pin"](centre(sra["gate"])[0])
stack(*p, 1, 4)
wire(4, xA, yA, p[0], p[1])
xS, yS2 = srp["pin"](centre(srp["gate"])[0])
stack(xS, yS2, 1, 3)

# ---- Bias: power-down row over the replicas ------------------------------------
# The row stands clear of MP1's outlet, where XDD's strap reaches the DR line.
yD = top + 5.0
if abs(yD + 0.5 - centre(tracking_row["bands"]["XMP1"])[1]) < 1.0:
    yD = math.ceil((centre(tracking_row["bands"]["XMP1"])[1] + 0.7) * 20) / 20
pull = {}
x = xg - 0.5
for name in ("XD1", "XDD", "XD3"):
    pull[name] = bias.mos(name, x, yD, [], bus=0, cell=cell)
    x = pull[name]["act"][2] + 0.9
for name, xl in (("XDG1", xG1), ("XDG3", xG3)):
    pull[name] = bias.mos(name, max(x, xl - 1.3), yD, [], bus=0, cell=cell)
    x = pull[name]["act"][2] + 0.9
last = pull["XDG3"]
tp = bias.ptap(pull["XD1"]["act"][0] - 0.3, last["act"][2] + 0.3, yD - 2.08)
box("Metal1", pull["XD1"]["bus"][0], yD - 1.6, last["act"][2], yD - 0.4)
sink(tp[0] + 0.4, centre(tp)[1])

# drains: VB1 and DR to their lines, VB3 down to its track, G1 and G3H to theirs
m = pull["XD1"]
d1 = bias.band([m["stripes"][1]], yD, m["wf"], 0.3, 0.5)
to_line(xB1, centre(d1)[1], d1[0], "VB1")
m = pull["XDD"]
dd = bias.band([m["stripes"][1]], yD, m["wf"], 0.1, 0.9)
to_line(xDR, centre(dd)[1], dd[0], "DR")
m = pull["XD3"]
d3 = bias.band([m["stripes"][1]], yD, m["wf"], 0.25, 0.75)
wire(2, centre(d3)[0], centre(d3)[1], centre(d3)[0], y3)
for name, xl in (("XDG1", xG1), ("XDG3", xG3)):
    m = pull[name]
    dg = bias.band([m["stripes"][1]], yD, m["wf"], 0.1, 0.9)
    wire(2, dg[0], centre(dg)[1], xl, centre(dg)[1])
    stack(xl, centre(dg)[1], 2, 3)
    assert m["act"][2] < xl - 0.3, "%s overlaps its line" % name

# PD on one Metal1 bar over the row, out west to the PD line
yF = yD + max(m["wf"] for m in pull.values()) + 0.67
for m in pull.values():
    xp = centre(m["gate"])[0]
    box("Metal1", xp - 0.2, m["gate"][1], xp + 0.2, yF + 0.2)
xE = xg - 1.1
box("Metal1", xE - 0.2, yF - 0.2, centre(last["gate"])[0] + 0.2, yF + 0.2)
stack(xE, yF, 1, 3)

# ---- Bias: bypass caps ---------------------------------------------------------
x, y = plate("XCB1", r3[2] + 2.0, yP)
c1 = tab(bias, x - 13.0, y, 0, 1)
x, y = plate("XCB3", x + 2.5, yP)
c3 = tab(bias, x - 13.0, y, 0, 1)
for (xc, yc), xs, k in ((c1, xB1, 0), (c3, xB3, 1)):
    ys = yc + 1.8 + 1.5 * k
    stack(xs, ys, 3, 4)
    route(bias, 4, (xs, ys), (xc, ys), (xc, yc))
    stack(xc, yc, 4, 5)
xcaps = x

# ---- Bias: drain level divider -------------------------------------------------
# RVT and RVB run along the top, with VD at their right ends over CVD.
wv = um(BIAS["XCVD"][2]["w"])
xv0 = W - 2.0 - wv
assert xv0 > xcaps + 2.5, "CVD overlaps the bypass caps"
x, y = plate("XCVD", xv0, yP)
xe = x - 2.0
cv = tab(bias, xe, y, 0, 1)
stack(*cv, 1, 5)
yRT, yRB = yP + tracking_row["wf"] - 1.0, yP + tracking_row["wf"] - 4.0


def span(name):
    """Centre-to-centre length of a straight rppd, from the drawn RS"""
    return centre(rs1)[0] - centre(sr2)[0] - um(BIAS["XRS"][2]["l"]) + um(BIAS[name][2]["l"])


(vo, vd1), _ = bias.resistor("XRVT", cell, xe - span("XRVT"), yRT, rot=1)
(vdb, vd2), _ = bias.resistor("XRVB", cell, xe - span("XRVB"), yRB, rot=1)
assert abs(centre(vd1)[0] - xe) < 0.01 and abs(centre(vd2)[0] - xe) < 0.01, "divider misplaced"
box("Metal1", xe - 0.2, cv[1], xe + 0.2, centre(vd1)[1])
stack(*centre(vd1), 1, 3)
stack(*centre(vo), 1, 3)

# VDB: SVB under RVB's left end, on a ptap of its own
m = bias.mos("XSVB", centre(vdb)[0] - 0.66, yRB - 7.0, [], bus=0, cell=cell)
tp = bias.ptap(m["act"][0] - 0.3, m["act"][2] + 0.3, m["act"][1] - 2.08)
box("Metal1", m["bus"][0], m["act"][1] - 1.6, m["bus"][2], m["act"][1] - 0.4)
sink(centre(tp)[0], centre(tp)[1])
sv = bias.band([m["stripes"][1]], m["act"][1], m["wf"], 0.2, 0.8)
xd = centre(sv)[0] + 1.0
stack(*centre(vdb), 1, 2)
route(bias, 2, centre(sv), (xd, centre(sv)[1]), (xd, centre(vdb)[1]), centre(vdb))
svb = m["pin"](centre(m["gate"])[0])
stack(*svb, 1, 4)


# ---- Bias: sink gate line and follower level -----------------------------------
# MN2 and MN0 as one finger pair
mn = bias.mos("XMN0", 33.0, yN, [], bus=1, cell=cell,
              params={"w": "%gu" % (2 * um(BIAS["XMN0"][2]["w"])), "ng": "2"})
assert BIAS["XMN2"][2] == BIAS["XMN0"][2], "MN0 and MN2 differ, so they cannot share a finger pair"
bias.part(cell, "XMN2")
s = mn["stripes"][1]
box("Metal1", s[0], yN - 1.6, s[2], yN - 0.4)
tp = bias.ptap(mn["act"][0] - 0.3, mn["act"][2] + 0.3, yN - 2.08)
sink(tp[0] + 0.4, centre(tp)[1])

# NREF: MN0 drain and gate, the PN0 straps, RBN
s = mn["stripes"][2]
nb = bias.band([s], yN, mn["wf"], 0.1, 0.9)
box("Metal1", mn["gate"][2] - 0.1, yN + mn["wf"] + 0.21, s[2], yN + mn["wf"] + 0.47)
box("Metal1", s[0], yN + mn["wf"] - 0.1, s[2], yN + mn["wf"] + 0.47)
xn, yn = outlet(fixed_row, "XPN0", mn["act"][2] + 1.2, left=True)
route(bias, 2, (xn, yn), (xn, centre(nb)[1]), (centre(nb)[0], centre(nb)[1]))
xr = centre(mn["gate"])[0]
xp, yp = mn["pin"](xr)
(lo, hi), rbn = bias.resistor("XRBN", cell, xr, yp + 0.9)
box("Metal1", xr - 0.2, yp, xr + 0.2, centre(lo)[1])
vbn_end = hi

# VBN: RBN to CBN
x, y = plate("XCBN", 2.0, yP + 1.0)
vbn = tab(bias, x, centre(hi)[1], 1, 0)
stack(*vbn, 1, 5)
wire(1, vbn[0], vbn[1], centre(hi)[0], vbn[1])

# VBF: MN2 drain and RBF
(lo, hi), rbf = bias.resistor("XRBF", cell, 30.5, yN - 1.2)
s = mn["stripes"][0]
box("Metal1", hi[0], hi[1], s[0] + 0.1, hi[3])
box("Metal1", lo[0], YV, lo[2], lo[3])
stack(centre(lo)[0], YV, 1, 2)
vbf = centre(hi)
stack(*vbf, 1, 3)

# SR: PSR straps to RS and the pin
xs = F0 - 1.5
stack(*outlet(fixed_row, "XPSR", xs, left=True), 2, 3)
stack(xs, YR, 2, 3)
wire(2, centre(sr2)[0], YR, xs, YR)

# ---- Bias: power-down, mirror gates --------------------------------------------
# NMOS on a ptap right of RBN, PMOS over the fixed set's gate line
yQ = yP + fixed_row["wf"] + 3.0
row = {}
x = rbn[2] + 1.0
for name in ("XDN", "XPN", "XPP", "XUR", "XUT"):
    row[name] = bias.mos(name, x, yQ, [], bus=0, cell=cell)
    x = row[name]["act"][2] + (1.9 if name == "XPN" else 0.9)
xw = row["XPN"]["act"][2] + 0.4
tp = bias.ptap(row["XDN"]["act"][0] - 0.3, xw - 0.3, yQ - 2.08)
box("Metal1", row["XDN"]["bus"][0], yQ - 1.6, row["XPN"]["bus"][2], yQ - 0.4)
sink(centre(tp)[0], centre(tp)[1])
tall = fixed_row["taps"][-1]
ptype = [row[n] for n in ("XPP", "XUR", "XUT")]
box("NWell", xw, yP + fixed_row["wf"] + 1.0, tall[2], yQ + row["XUT"]["wf"] + 1.0)
box("pSD", ptype[0]["act"][0] - 0.18, yQ - 0.3, ptype[-1]["act"][2] + 0.18,
    yQ + row["XUT"]["wf"] + 0.3)
box("Metal1", ptype[0]["bus"][0], yQ - 1.6, tall[2] - 0.1, yQ - 0.4)

# PD on the gate bars of XDN, XPN and XPP
yG = yQ + row["XDN"]["wf"] + 0.67
for name in ("XDN", "XPN", "XPP"):
    m = row[name]
    box("Metal1", m["gate"][0], m["gate"][1], m["gate"][2], yG + 0.2)
box("Metal1", row["XDN"]["gate"][0], yG - 0.2, row["XPP"]["gate"][2], yG + 0.2)
xPD = row["XDN"]["act"][0] - 0.6
box("Metal1", xPD - 0.2, yG - 0.2, row["XDN"]["gate"][0], yG + 0.2)
stack(xPD, yG, 1, 3)

# drains: VBN, PDB, PR and PT
bands = {}
for name in row:
    m = row[name]
    bands[name] = bias.band([m["stripes"][1]], yQ, m["wf"], 0.1, 0.1 + 0.6 / m["wf"])
yB = centre(bands["XDN"])[1]
stack(*centre(vbn_end), 1, 2)
route(bias, 2, centre(bands["XDN"]), (centre(vbn_end)[0], yB), centre(vbn_end))
box("Metal2", bands["XPN"][0], bands["XPN"][1], bands["XPP"][2], bands["XPP"][3])
xd = centre(bands["XUR"])[0]
pr_end = next(m for m in fixed_row["fingers"] if m["name"] == "XPDR")
pr_end = pr_end["pin"](centre(pr_end["stripes"][1])[0])
route(bias, 2, (xd, yB), (xd, pr_end[1]), pr_end)
first = next(m for m in tracking_row["fingers"] if m["name"] != "dummy")
xt = row["XUT"]["act"][2] + 0.6
pin = first["pin"](centre(first["gate"])[0])
stack(*pin, 1, 2)
route(bias, 2, centre(bands["XUT"]), (xt, yB), (xt, pin[1]), pin)

# PDB to the pull-up gates
yH = yG + 0.8
pins = [row[n]["pin"](centre(row[n]["gate"])[0]) for n in ("XUR", "XUT")]
for p in pins:
    stack(*p, 1, 2)
xb = centre(bands["XPP"])[0]
route(bias, 2, (xb, yB), (xb, yH), (pins[1][0], yH), pins[1])
wire(2, pins[0][0], pins[0][1], pins[0][0], yH)

# ---- Bias: power-down, replica lines -------------------------------------------
# PD from the row over the replicas and from SRP, over the tracking set to the pin
yW = yP + tracking_row["wf"] + 1.6
for x, y in ((xE, yF), (xS, yS2)):
    wire(3, x, y, x, yW)
    stack(x, yW, 2, 3)
stack(xPD, yW, 2, 3)
wire(2, xPD, yW, xS, yW)

# PDB to SVB in Metal4, over the top of the tracking set
yB4 = yP + tracking_row["wf"] + 2.2
stack(xb, yH, 2, 4)
route(bias, 4, (xb, yH), (xb, yB4), (svb[0], yB4), svb)

# VDD track out to the steering branch's ntap
wire(2, xv, YV, xvdd, YV)

# ---- Bias: pins ----------------------------------------------------------------
YTop = yP + tracking_row["wf"] + 3.0
for net, (x, y) in (("VBN", vbn), ("VBF", vbf), ("SR", (xs, YR)), ("PR", pr_gate), ("PT", pt_gate),
                    ("ST", (xST, YT)), ("DR", (xDR, low["DR"])), ("VB1", (xB1, low["VB1"])),
                    ("VB3", (xB3, low["VB3"])), ("PD", (xPD, yG)), ("G1", (xG1, yG1)),
                    ("G3H", (xG3, yG3)), ("ATT", (xA, yA)), ("HG", (xH, yH2)),
                    ("VO", centre(vo)), ("VD", centre(vd1))):
    wire(3, x, y, x, YTop)
    label(net, 3, x, YTop)

bias.finish("bias_layout.png", size=(1000, 220))
