"""Drawing helpers shared by the lna_bias and lna_dac layouts: shapes, via stacks and MOS PCells, in um."""
import klayout.db as pya

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "prBoundary": (189, 4)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"GatPoly": "Cont", "Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1"}
CUT = {"Cont": (0.16, 0.34, 0.07, 0.05), "Via1": (0.19, 0.41, 0.05, 0.05), "Via2": (0.19, 0.41, 0.05, 0.05),
       "Via3": (0.19, 0.41, 0.05, 0.05), "Via4": (0.19, 0.41, 0.05, 0.05), "TopVia1": (0.42, 0.84, 0.1, 0.42)}
MIN_PAD = {"GatPoly": 0.3, "Metal1": 0.3, "Metal2": 0.38, "Metal3": 0.38, "Metal4": 0.38, "Metal5": 0.38,
           "TopMetal1": 1.64}


def um(value):
    return int(round(value * 1000))


class Canvas:
    """Shapes of one cell, in um, shifted by an origin."""

    def __init__(self, cell, x=0.0, y=0.0):
        self.cell, self.x, self.y = cell, x, y
        self.layout = cell.layout()

    def box(self, x1, y1, x2, y2):
        return pya.Box(um(min(x1, x2) + self.x), um(min(y1, y2) + self.y),
                       um(max(x1, x2) + self.x), um(max(y1, y2) + self.y))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(self.box(x1, y1, x2, y2))

    def pin(self, layer, x1, y1, x2, y2, name):
        number = LAYERS[layer][0]
        box = self.box(x1, y1, x2, y2)
        self.rect(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(number, 2)).insert(box)
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.Text(name, pya.Trans(box.center())))
        return box, layer

    def device(self, name, params, x, y):
        pcell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(um(x + self.x), um(y + self.y))))

    def via(self, x, y, bottom, top, nx=1, ny=1):
        """Via stack centred on (x, y), from GatPoly or a metal up to a metal."""
        first = "Metal1" if bottom == "GatPoly" else bottom
        layers = ([bottom] if bottom == "GatPoly" else []) + METALS[METALS.index(first):METALS.index(top) + 1]
        half = {name: (MIN_PAD[name] / 2, MIN_PAD[name] / 2) for name in layers}
        for lower, upper in zip(layers, layers[1:]):
            cut = CUT_ABOVE[lower]
            size, pitch, below, above = CUT[cut]
            width, height = (nx - 1) * pitch + size, (ny - 1) * pitch + size
            for i in range(nx):
                for j in range(ny):
                    cx, cy = x - width / 2 + i * pitch, y - height / 2 + j * pitch
                    self.rect(cut, cx, cy, cx + size, cy + size)
            for name, margin in ((lower, below), (upper, above)):
                half[name] = (max(half[name][0], width / 2 + margin), max(half[name][1], height / 2 + margin))
        for name in layers:
            self.rect(name, x - half[name][0], y - half[name][1], x + half[name][0], y + half[name][1])

    def tap(self, kind, x, y, length):
        """Row of substrate (ptap1) or well (ntap1) ties, 1 um tall."""
        self.device(kind, {"w": f"{length:.2f}u", "l": "1u"}, x, y)


class Mos:
    """One MOS PCell with its active corner at (x, y); stripes are counted from the left."""

    def __init__(self, canvas, kind, w, l, ng, x, y):
        self.canvas, self.l, self.ng, self.x, self.y = canvas, l, ng, x, y
        self.pitch = l + 0.38
        self.top = y + w / ng
        canvas.device(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)

    def sd(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate(self, j):
        return self.x + 0.34 + j * self.pitch + self.l / 2

    def extend(self, i, y1, y2):
        """Metal1 of stripe i, drawn from y1 to y2."""
        self.canvas.rect("Metal1", self.sd(i) - 0.08, y1, self.sd(i) + 0.08, y2)

    def contact(self, i, y, top="Metal2"):
        """Via stack on stripe i."""
        self.canvas.via(self.sd(i), y, "Metal1", top)

    def strap(self, side="top", x1=None, x2=None):
        """Contacts on every gate and a Metal1 strap along them; returns the strap's centre line."""
        c = self.canvas
        y = self.top + 0.38 if side == "top" else self.y - 0.38
        edge = self.top if side == "top" else self.y
        for j in range(self.ng):
            g = self.gate(j)
            c.rect("GatPoly", g - self.l / 2, edge, g + self.l / 2, y)
            c.via(g, y, "GatPoly", "Metal1")
        left = self.gate(0) - 0.15 if x1 is None else x1
        right = self.gate(self.ng - 1) + 0.15 if x2 is None else x2
        c.rect("GatPoly", self.gate(0) - 0.15, y - 0.15, self.gate(self.ng - 1) + 0.15, y + 0.15)
        c.rect("Metal1", left, y - 0.15, right, y + 0.15)
        return y

    def side_gate(self, side="top", offset=1.3):
        """Gate of a single finger brought out beside the device, so both stripes stay free."""
        c = self.canvas
        g = self.gate(0)
        edge = self.top if side == "top" else self.y
        sign = 1 if side == "top" else -1
        y = edge + sign * 0.27
        px = self.x + offset
        c.rect("GatPoly", g - self.l / 2, edge, g + self.l / 2, edge + sign * 0.36)
        c.rect("GatPoly", g - self.l / 2, edge + sign * 0.18, px, edge + sign * 0.36)
        c.via(px, y, "GatPoly", "Metal1")
        return px, y

    def dummy(self):
        """Gate, source and drain of a dummy finger tied together above the active."""
        c = self.canvas
        c.via(self.gate(0), self.top + 0.38, "GatPoly", "Metal1")
        c.rect("GatPoly", self.gate(0) - self.l / 2, self.top, self.gate(0) + self.l / 2, self.top + 0.38)
        c.rect("Metal1", self.sd(0) - 0.08, self.top - 0.3, self.sd(1) + 0.08, self.top + 0.53)


def h_wire(canvas, layer, x1, x2, y, width=0.4):
    canvas.rect(layer, x1, y - width / 2, x2, y + width / 2)


def v_wire(canvas, layer, x, y1, y2, width=0.4):
    canvas.rect(layer, x - width / 2, y1, x + width / 2, y2)
