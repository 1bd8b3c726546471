# =============================================================================
# draw.py  Drawing helpers shared by the layout scripts
# =============================================================================

import os
import pya

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = {"Activ":   (1, 0),   "GatPoly": (5, 0),   "Cont":    (6, 0),   "Metal1":  (8, 0),
          "Metal2":  (10, 0),  "pSD":     (14, 0),  "Via1":    (19, 0),  "Via2":    (29, 0),
          "Metal3":  (30, 0),  "NWell":   (31, 0),  "MIM":     (36, 0),  "Via3":    (49, 0),
          "Metal4":  (50, 0),  "Via4":    (66, 0),  "Metal5":  (67, 0),  "TopVia1": (125, 0),
          "TopMetal1": (126, 0)}
METAL  = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA    = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]


# ---- Netlists ----------------------------------------------------------------
def devices(name):
    """{instance: (nets, model, {parameter: text})} of cells/NAME.spice"""
    found = {}
    for line in open(os.path.join(ROOT, "cells", name + ".spice")):
        words = line.split(";")[0].split()
        if words and words[0][0] in "Xx":
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            found[words[0].upper()] = (nets[:-1], nets[-1], params)
    return found


def um(text):
    return float(text.lower().rstrip("u"))


def g(v):
    """um to dbu on the 5 nm grid"""
    return int(round(v / 0.005)) * 5


def extent(shapes):
    """Bounding box of a place() result"""
    every = [b for v in shapes.values() for b in v]
    return tuple(f(b[k] for b in every) for k, f in enumerate((min, min, max, max)))


def centre(b):
    return (b[0] + b[2]) / 2, (b[1] + b[3]) / 2


# ---- Canvas ------------------------------------------------------------------
class Canvas:
    """One top cell drawn from the devices of the named schematic cells"""

    def __init__(self, name, cells):
        self.name = name
        self.netlist = {cell: devices(cell) for cell in cells}
        self.drawn = set()
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)

    def part(self, cell, name):
        """Device NAME of CELL, counted as drawn"""
        self.drawn.add((cell, name))
        return self.netlist[cell][name]

    # ---- Shapes --------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        corners = g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))
        self.top.shapes(self.ly.layer(*LAYERS[layer])).insert(pya.Box(*corners))

    def wire(self, m, x1, y1, x2, y2, w=0.4):
        """Straight Metal m wire, ends extended by w/2"""
        h = w / 2
        self.box(METAL[m], min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)

    def stack(self, x, y, lo, hi):
        """Via stack from Metal lo to Metal hi, padded on each metal"""
        for m in range(lo, hi):
            c = 0.21 if m == 5 else 0.095
            self.box(VIA[m], x - c, y - c, x + c, y + c)
        for m in range(lo, hi + 1):
            p = 0.82 if m == 6 else 0.31 if (m == 5 and hi == 6) else 0.2
            self.box(METAL[m], x - p, y - p, x + p, y + p)

    def label(self, net, m, x, y):
        """Port pin and text on Metal m"""
        n = LAYERS[METAL[m]][0]
        shapes = self.top.shapes(self.ly.layer(n, 2))
        shapes.insert(pya.Box(g(x - 0.1), g(y - 0.1), g(x + 0.1), g(y + 0.1)))
        shapes.insert(pya.Text(net, g(x), g(y)))

    # ---- Kit PCells ----------------------------------------------------------
    def place(self, kind, params, x, y, rot=0, at=None):
        """Kit PCell with its origin at (x, y), or with the point at(boxes) there.
        Returns its boxes by layer name, in um."""
        cell = self.ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        found, turn = {}, pya.ICplxTrans(pya.Trans(rot, False, 0, 0))
        for name, (n, d) in LAYERS.items():
            it = cell.begin_shapes_rec(self.ly.layer(n, d))
            while not it.at_end():
                if not it.shape().is_text():
                    b = it.shape().bbox().transformed(turn * it.trans())
                    b = tuple(v / 1e3 for v in (b.left, b.bottom, b.right, b.top))
                    found.setdefault(name, set()).add(b)
                it.next()
        if at:
            x, y = x - at(found)[0], y - at(found)[1]
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, False, g(x), g(y))))
        dx, dy = g(x) * 0.001, g(y) * 0.001
        return {k: sorted((b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in v)
                for k, v in found.items()}

    def mos(self, name, x, y, bands, bus=None, cell=None, params=None):
        """MOS NAME with its active's lower left at (x, y), gates joined in poly and Metal1 above.
        Stripes alternate source (parity 0) and drain (1); bands are [(parity, f0, f1)] straps in
        Metal2 over the fractions f0..f1 of the finger, bus the parity strapped in Metal1 below.
        params overrides the PCell's sizes (a dummy row, for example). pin(x) adds a Metal1 stub
        on the gate bar for a via stack and returns its centre."""
        nets, model, p = self.part(cell or next(iter(self.netlist)), name)
        p = dict(p, **(params or {}))
        kind = "pmos" if "pmos" in model else "nmos"
        s = self.place(kind, {"w": p["w"], "l": p["l"], "ng": p["ng"], "model": model}, x, y)
        act = max(s["Activ"], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        wf = act[3] - act[1]
        stripes = [b for b in s["Metal1"] if b[3] - b[1] > wf - 0.01]
        fingers = sorted({(b[0] + b[2]) / 2 for b in s["GatPoly"]})
        out = {"nets": nets, "act": act, "wf": wf, "ext": extent(s), "bands": [],
               "stripes": stripes, "fingers": fingers}

        # gate bar
        self.box("GatPoly", fingers[0] - 0.15, y + wf + 0.12, fingers[-1] + 0.15, y + wf + 0.52)
        for xf in fingers:
            self.box("Cont", xf - 0.08, y + wf + 0.26, xf + 0.08, y + wf + 0.42)
        out["gate"] = (fingers[0] - 0.18, y + wf + 0.21, fingers[-1] + 0.18, y + wf + 0.47)
        self.box("Metal1", *out["gate"])

        def pin(xp):
            self.box("Metal1", xp - 0.2, y + wf + 0.3, xp + 0.2, y + wf + 0.87)
            return xp, y + wf + 0.67
        out["pin"] = pin

        # Metal1 bus
        if bus is not None:
            mine = stripes[bus::2]
            for b in mine:
                self.box("Metal1", b[0], y - 0.5, b[2], y + 0.2)
            out["bus"] = (mine[0][0], y - 1.0, mine[-1][2], y - 0.4)
            self.box("Metal1", *out["bus"])

        # Metal2 bands
        for parity, f0, f1 in bands:
            out["bands"].append(self.band(stripes[parity::2], y, wf, f0, f1))
        return out

    def band(self, stripes, y, wf, f0, f1):
        """Metal2 strap over the given Metal1 stripes, across the fractions f0..f1 of a finger"""
        ya, yb = y + f0 * wf, y + f1 * wf
        n = max(1, int((yb - ya - 0.3 - 0.19) / 0.5) + 1)
        y0 = (ya + yb) / 2 - (n - 1) * 0.25
        for b in stripes:
            xc = (b[0] + b[2]) / 2
            self.box("Metal1", xc - 0.105, max(y, ya - 0.1), xc + 0.105, min(y + wf, yb + 0.1))
            for k in range(n):
                self.box("Via1", xc - 0.095, y0 + 0.5 * k - 0.095, xc + 0.095, y0 + 0.5 * k + 0.095)
        strap = ((stripes[0][0] + stripes[0][2]) / 2 - 0.2, ya,
                 (stripes[-1][0] + stripes[-1][2]) / 2 + 0.2, yb)
        self.box("Metal2", *strap)
        return strap

    def ptap(self, x1, x2, y):
        """ptap1 strip with its active's lower edge at y; returns its Metal1 box"""
        s = self.place("ptap1", {"w": "%gu" % round(x2 - x1, 3), "l": "0.78u"}, x1, y)
        return s["Metal1"][0]

    def ntap(self, x, y, length):
        """ntap1 1 um wide and length um tall, lower left at (x, y); returns its Metal1 box"""
        s = self.place("ntap1", {"w": "1u", "l": "%gu" % round(length, 3)}, x, y)
        return s["Metal1"][0]

    def resistor(self, name, cell, x, y, rot=0):
        """rsil or rppd with its first end (lowest, or leftmost) centred at (x, y).
        Returns its two ends (Metal1 boxes) and its extent."""
        nets, model, p = self.part(cell, name)
        first = lambda f: centre(min(f["Metal1"], key=lambda b: (b[1], b[0])))
        s = self.place(model, {"w": p["w"], "l": p["l"]}, x, y, rot, at=first)
        return sorted(s["Metal1"], key=lambda b: (b[1], b[0])), extent(s)

    def join(self, bands):
        """One Metal2 strap over side-by-side bands, within their shared height"""
        y1, y2 = max(b[1] for b in bands), min(b[3] for b in bands)
        assert y2 - y1 >= 0.5, "fingers too unequal to share a strap: %s" % bands
        self.box("Metal2", min(b[0] for b in bands), y1, max(b[2] for b in bands), y2)
        return min(b[0] for b in bands), y1, max(b[2] for b in bands), y2

    # ---- Output --------------------------------------------------------------
    def finish(self, picture=None, size=(900, 500)):
        """Asserts that every device was drawn, writes build/gds/NAME.gds and the picture"""
        every = {(c, n) for c in self.netlist for n in self.netlist[c]}
        missing = sorted("%s.%s" % d for d in every - self.drawn)
        assert not missing, "netlist devices that %s.py does not draw: %s" % (
            self.name, ", ".join(missing))
        b = self.top.dbbox()
        print("%s: %.1f x %.1f um, %.0f um2" % (self.name, b.width(), b.height(),
                                               b.width() * b.height()))
        os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
        gds = os.path.join(ROOT, "build", "gds", self.name + ".gds")
        self.ly.write(gds)
        if picture:
            view = pya.LayoutView()
            view.load_layout(gds, "sg13g2")
            view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
            view.max_hier()
            view.zoom_fit()
            view.save_image(os.path.join(ROOT, "doc", picture), *size)
