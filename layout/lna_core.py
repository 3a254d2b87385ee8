"""Layout of lna_core: lna_rf, lna_bias and lna_dac with the kit's PD inverter and FC buffer."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lna_bias  # noqa: E402
import lna_dac  # noqa: E402
import lna_rf  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# Floorplan (um). lna_rf sits at the origin with lna_bias and lna_dac to its right. Channel A, between
# lna_rf and lna_bias, holds the FC buffer and the bias lines; channel B, between lna_bias and lna_dac,
# holds the PD inverter. VSS runs along the bottom edge and VDD along the top edge. A block is placed at
# the lower left corner of its slot and must fit in it.
RF_SLOT = (0.0, 0.0, 145.5, 47.5)
BIAS_SLOT = (156.0, 5.0, 242.0, 135.0)
DAC_SLOT = (256.0, 9.5, 348.5, 135.0)
BUFFER_ORIGIN = (147.5, 28.0)
INVERTER_ORIGIN = (246.0, 101.0)
WIDTH = 353.5
HEIGHT = 140.0
POWER_PINS = (156.0, 160.0)

# Straps and lanes
VSS_STRAP = (0.0, 5.0)
VSS_TAB_TOP = 13.5
VDD_STRAP = (136.0, 140.0)
VB3_TURN = 6.2
PD_LANE = 7.2
IDAC_LANE = 8.2

# Channel A columns
VB1_X = 150.5
VDD_X = (151.6, 153.0)
VCAS_X = 154.2

# Channel B columns
POWER_X = (243.0, 245.0)
IREF_X = 249.0
PD_X = 250.5
IDAC_X = 252.0
VB3_X = 253.5

# Right of lna_dac
PD_RIGHT_X = 349.8
RIGHT_POWER_X = (351.0, 353.0)

# D rises to the top edge on TopMetal2, the thick top metal, to keep its capacitance low
D_WIDTH = 6.0
D_STACK = (48.0, 51.5)

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN, TEXT = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
             "TopMetal1": "TopVia2"}
# size, space, space in arrays of more than 3 x 3, enclosure
CUT_RULES = {"Via1": (0.19, 0.22, 0.29, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05), "Via3": (0.19, 0.22, 0.29, 0.05),
             "Via4": (0.19, 0.22, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42, 0.42),
             "TopVia2": (0.9, 1.06, 1.06, 0.5)}
PAD = 0.4

# Pins of the kit cells (from the kit's LEF), as via points in the cell
BUFFER_A = (0.48, 2.095)
BUFFER_X = (1.445, 2.5)
INVERTER_A = (0.465, 1.685)
INVERTER_Y = (0.97, 0.8)
RAIL = (-0.22, 0.22)
TOP_RAIL = (3.56, 4.0)


def um(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, name, x1, y1, x2, y2, datatype=None):
        number, drawing = LAYERS[name]
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layout.layer(number, drawing if datatype is None else datatype)).insert(box)
        return box

    def hline(self, name, x1, x2, y, width=PAD):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def vline(self, name, x, y1, y2, width=PAD):
        self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def cuts(self, name, x1, y1, x2, y2):
        """A centred array of cuts that fills the box, less the enclosure."""
        size, space, array_space, inset = CUT_RULES[name]
        width, height = x2 - x1 - 2 * inset, y2 - y1 - 2 * inset

        def count(span, gap):
            return max(1, int((span + gap + 1e-6) // (size + gap)))

        columns, rows = count(width, space), count(height, space)
        if columns > 3 and rows > 3:
            space = array_space
            columns, rows = count(width, space), count(height, space)
        left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = round((left + column * (size + space)) * 200) / 200
                y = round((bottom + row * (size + space)) * 200) / 200
                self.rect(name, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            self.cuts(CUT_ABOVE[metal], x1, y1, x2, y2)

    def via(self, bottom, top, x, y, size=PAD):
        """A one-cut stack centred on (x, y) with square pads."""
        self.stack(bottom, top, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cell_via(self, top, x, y):
        """From a kit cell's Metal1 pin up to top, with no Metal1 pad to crowd the cell's own metal."""
        self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.via("Metal2", top, x, y)

    def pin(self, name, metal, x1, y1, x2, y2):
        self.rect(metal, x1, y1, x2, y2)
        box = self.rect(metal, x1, y1, x2, y2, PIN)
        self.cell.shapes(self.layout.layer(LAYERS[metal][0], TEXT)).insert(pya.Text(name, pya.Trans(box.center())))

    def place(self, cell, origin):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(origin[0]), um(origin[1]))))

    def block(self, name, module, slot):
        """Draws a block at its slot's corner; returns its port boxes in um, name -> (x1, y1, x2, y2)."""
        cell, ports = module.draw(self.layout)
        x, y = slot[0], slot[1]
        box = cell.dbbox().moved(x, y)
        if box.left < slot[0] or box.bottom < slot[1] or box.right > slot[2] or box.top > slot[3]:
            raise ValueError(f"{name} ({box.width():g} x {box.height():g} um) does not fit its slot {slot}")
        self.place(cell, (x, y))
        boxes = {}
        for port, (shape, _) in ports.items():
            moved = shape.to_dtype(self.layout.dbu).moved(x, y)
            boxes[port] = (moved.left, moved.bottom, moved.right, moved.top)
        return boxes


def at(origin, point):
    return origin[0] + point[0], origin[1] + point[1]


def kit_cells(layout, names):
    """The named standard cells, copied from the kit's GDS."""
    library = pya.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], STDCELLS))
    cells = {}
    for name in names:
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(library.cell(name))
    return cells


def draw(layout):
    top = layout.create_cell("lna_core")
    canvas = Canvas(layout, top)

    # blocks and kit cells
    rf = canvas.block("lna_rf", lna_rf, RF_SLOT)
    bias = canvas.block("lna_bias", lna_bias, BIAS_SLOT)
    dac = canvas.block("lna_dac", lna_dac, DAC_SLOT)
    kit = kit_cells(layout, ["sg13g2_buf_1", "sg13g2_inv_1"])
    canvas.place(kit["sg13g2_buf_1"], BUFFER_ORIGIN)
    canvas.place(kit["sg13g2_inv_1"], INVERTER_ORIGIN)
    buffer_x, buffer_y = BUFFER_ORIGIN
    inverter_x, inverter_y = INVERTER_ORIGIN

    # RFIN and SRC on lna_rf's own pins at the left and bottom edges
    canvas.pin("RFIN", "TopMetal1", *rf["RFIN"])
    canvas.pin("SRC", "Metal3", *rf["SRC"])

    # D from lna_rf's riser to the top edge
    x1, y1, x2, y2 = rf["D"]
    middle = (x1 + x2) / 2
    canvas.rect("Metal3", x1, y2, x2, D_STACK[1])
    canvas.stack("Metal3", "TopMetal2", x1, D_STACK[0], x2, D_STACK[1])
    canvas.vline("TopMetal2", middle, D_STACK[1], HEIGHT, D_WIDTH)
    canvas.pin("D", "TopMetal2", middle - D_WIDTH / 2, HEIGHT - 1.0, middle + D_WIDTH / 2, HEIGHT)

    # VSS: bottom strap with a tab on lna_rf's plate
    canvas.stack("Metal3", "Metal4", rf["VSS"][2], VSS_STRAP[0], WIDTH, VSS_STRAP[1])
    canvas.stack("Metal3", "Metal4", rf["VSS"][2], VSS_STRAP[1], VDD_X[0], VSS_TAB_TOP)
    canvas.pin("VSS", "Metal3", POWER_PINS[0], VSS_STRAP[0], POWER_PINS[1], VSS_STRAP[0] + 1.0)

    # VSS riser in channel B to lna_bias and the inverter rail
    x1, y1, x2, y2 = bias["VSS"]
    canvas.rect("Metal3", x2, y1, POWER_X[1], y2)
    canvas.stack("Metal3", "Metal4", POWER_X[0], VSS_STRAP[1], POWER_X[1], y2)
    canvas.rect("Metal4", POWER_X[0], y2, POWER_X[1], inverter_y + RAIL[1])
    canvas.rect("Metal1", POWER_X[0], inverter_y + RAIL[0], inverter_x + 0.5, inverter_y + RAIL[1])
    canvas.stack("Metal1", "Metal4", POWER_X[0], inverter_y + RAIL[0], POWER_X[1], inverter_y + RAIL[1])

    # VSS of the buffer, down to the tab
    rail_x = buffer_x + 1.6
    canvas.vline("Metal1", rail_x, VSS_TAB_TOP - 1.0, buffer_y)
    canvas.via("Metal1", "Metal3", rail_x, VSS_TAB_TOP - 0.6)

    # VSS of lna_dac, down its right side
    x1, y1, x2, y2 = dac["VSS"]
    canvas.rect("Metal3", x2, y1, RIGHT_POWER_X[1], y2)
    canvas.stack("Metal3", "Metal4", RIGHT_POWER_X[0], VSS_STRAP[1], RIGHT_POWER_X[1], y2)

    # VDD: top strap and the channel A riser from lna_rf, which also takes the buffer rail
    canvas.stack("Metal3", "Metal4", VDD_X[0], VDD_STRAP[0], WIDTH, VDD_STRAP[1])
    canvas.pin("VDD", "Metal3", POWER_PINS[0], HEIGHT - 1.0, POWER_PINS[1], HEIGHT)
    x1, y1, x2, y2 = rf["VDD"]
    canvas.rect("Metal4", x2, y1, VDD_X[1], y2)
    canvas.rect("Metal4", VDD_X[0], buffer_y + TOP_RAIL[0], VDD_X[1], VDD_STRAP[0])
    canvas.rect("Metal1", buffer_x + 1.0, buffer_y + TOP_RAIL[0], VDD_X[1], buffer_y + TOP_RAIL[1])
    canvas.stack("Metal1", "Metal4", VDD_X[0], buffer_y + TOP_RAIL[0], VDD_X[1], buffer_y + TOP_RAIL[1])

    # VDD riser in channel B to lna_bias and the inverter rail
    x1, y1, x2, y2 = bias["VDD"]
    canvas.rect("Metal3", x2, y1, POWER_X[1], y2)
    canvas.stack("Metal3", "Metal4", POWER_X[0], y1, POWER_X[1], y2)
    canvas.rect("Metal4", POWER_X[0], inverter_y + TOP_RAIL[0], POWER_X[1], VDD_STRAP[0])
    canvas.rect("Metal1", POWER_X[0], inverter_y + TOP_RAIL[0], inverter_x + 0.5, inverter_y + TOP_RAIL[1])
    canvas.stack("Metal1", "Metal4", POWER_X[0], inverter_y + TOP_RAIL[0], POWER_X[1], inverter_y + TOP_RAIL[1])

    # VDD of lna_dac, up its right side
    x1, y1, x2, y2 = dac["VDD"]
    canvas.rect("Metal3", x2, y1, RIGHT_POWER_X[1], y2)
    canvas.stack("Metal3", "Metal4", RIGHT_POWER_X[0], y1, RIGHT_POWER_X[1], VDD_STRAP[0])

    # FC: bottom edge to the buffer input on Metal5, over the VSS strap
    buffer_a = at(BUFFER_ORIGIN, BUFFER_A)
    canvas.cell_via("Metal5", *buffer_a)
    canvas.vline("Metal5", buffer_a[0], 0.0, buffer_a[1], 0.5)
    canvas.pin("FC", "Metal5", buffer_a[0] - 0.25, 0.0, buffer_a[0] + 0.25, 1.0)

    # fci: buffer output to lna_rf's FC pin
    buffer_out = at(BUFFER_ORIGIN, BUFFER_X)
    x1, y1, x2, y2 = rf["FC"]
    canvas.cell_via("Metal4", *buffer_out)
    canvas.vline("Metal4", buffer_out[0], buffer_out[1], y2)
    canvas.rect("Metal4", x2, y1, buffer_out[0] + PAD / 2, y2)

    # vb1: lna_rf's pin up channel A to lna_bias's left pin
    x1, y1, x2, y2 = rf["VB1"]
    canvas.rect("Metal4", x2, y1, VB1_X + 0.3, y2)
    bx1, by1, bx2, by2 = bias["VB1"]
    canvas.vline("Metal4", VB1_X, y1, by2, 0.6)
    canvas.via("Metal3", "Metal4", VB1_X, (by1 + by2) / 2, 0.6)
    canvas.rect("Metal3", VB1_X - 0.3, by1, bx1, by2)

    # vcas: lna_rf's pin to lna_bias's left pin
    x1, y1, x2, y2 = rf["VCAS"]
    canvas.rect("Metal2", x2, y1, VCAS_X + 0.4, y2)
    bx1, by1, bx2, by2 = bias["VCAS"]
    canvas.vline("Metal2", VCAS_X, y1, by2, 0.8)
    canvas.via("Metal2", "Metal3", VCAS_X, (by1 + by2) / 2, 0.8)
    canvas.rect("Metal3", VCAS_X - 0.4, by1, bx1, by2)

    # pdb: lna_bias's pin to the inverter output
    inverter_out = at(INVERTER_ORIGIN, INVERTER_Y)
    x1, y1, x2, y2 = bias["PDB"]
    canvas.cell_via("Metal3", *inverter_out)
    canvas.vline("Metal3", inverter_out[0], y1, inverter_out[1])
    canvas.rect("Metal3", x2, y1, inverter_out[0] + PAD / 2, y2)

    # PD: lna_dac's pin at the right edge, back under lna_dac to the inverter input and lna_bias's pin
    x1, y1, x2, y2 = dac["PD"]
    canvas.pin("PD", "Metal3", x1, y1, WIDTH, y2)
    canvas.via("Metal2", "Metal3", PD_RIGHT_X, (y1 + y2) / 2)
    canvas.vline("Metal2", PD_RIGHT_X, PD_LANE - PAD / 2, (y1 + y2) / 2)
    canvas.hline("Metal2", PD_X - PAD / 2, PD_RIGHT_X + PAD / 2, PD_LANE)
    x1, y1, x2, y2 = bias["PD"]
    canvas.vline("Metal2", PD_X, PD_LANE, (y1 + y2) / 2)
    canvas.via("Metal2", "Metal3", PD_X, (y1 + y2) / 2)
    canvas.rect("Metal3", x2, y1, PD_X + PAD / 2, y2)
    inverter_a = at(INVERTER_ORIGIN, INVERTER_A)
    canvas.cell_via("Metal3", *inverter_a)
    canvas.vline("Metal3", inverter_a[0], inverter_a[1], y2)

    # IREF: lna_bias's pin to the bottom edge on Metal5
    x1, y1, x2, y2 = bias["IREF"]
    middle = (y1 + y2) / 2
    canvas.rect("Metal3", x2, y1, IREF_X + PAD / 2, y2)
    canvas.via("Metal3", "Metal5", IREF_X, middle)
    canvas.vline("Metal5", IREF_X, 0.0, middle, 0.5)
    canvas.pin("IREF", "Metal5", IREF_X - 0.25, 0.0, IREF_X + 0.25, 1.0)

    # idac: lna_bias's top pin, down channel B and under lna_dac to its bottom pin
    x1, y1, x2, y2 = bias["IDAC"]
    lane_y = (y1 + y2) / 2
    canvas.hline("Metal3", x1, IDAC_X + PAD / 2, lane_y, 0.6)
    canvas.via("Metal2", "Metal3", IDAC_X, lane_y)
    canvas.vline("Metal2", IDAC_X, IDAC_LANE - PAD / 2, lane_y)
    x1, y1, x2, y2 = dac["IDAC"]
    middle = (x1 + x2) / 2
    canvas.hline("Metal2", IDAC_X - PAD / 2, middle + PAD / 2, IDAC_LANE)
    canvas.via("Metal2", "Metal3", middle, IDAC_LANE)
    canvas.rect("Metal3", x1, IDAC_LANE, x2, y1)

    # vb3: lna_rf's pin up channel B to lna_dac's left pin. It runs under the VSS strap, which shields it
    # from above.
    x1, y1, x2, y2 = rf["VB3"]
    canvas.rect("Metal2", x2, y1, VB3_X + PAD / 2, y2)
    canvas.vline("Metal2", VB3_X, y1, VB3_TURN)
    canvas.via("Metal2", "Metal3", VB3_X, VB3_TURN)
    x1, y1, x2, y2 = dac["VB3"]
    canvas.vline("Metal3", VB3_X, VB3_TURN, y2)
    canvas.rect("Metal3", VB3_X - PAD / 2, y1, x1, y2)

    # G2, G1, G0: lna_dac's pins to the right edge
    for name in ("G2", "G1", "G0"):
        x1, y1, x2, y2 = dac[name]
        canvas.pin(name, "Metal3", x1, y1, WIDTH, y2)

    return top


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    draw(layout)
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "lna_core.gds"))
