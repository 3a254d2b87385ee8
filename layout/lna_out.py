"""Layout of lna_out, the output match: C1 series, C2 with R2 to VSS, and RSH at RFOUT."""
import os
import sys

import klayout.db as pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas  # noqa: E402

CELL = "lna_out"
GDS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "lna_out.gds")

# Devices, as in ip/lna_out.sp
C1_SIDE = 27.0
C2_SIDE = 22.4
R2_WIDTH, R2_LENGTH = 10.0, 3.0
RSH_WIDTH, RSH_LENGTH = 1.0, 3.6

# Outline (um): C1 on the left, C2 on the right with R2 under it, RSH in the gap between them, and a
# ptap row along the bottom edge
WIDTH = 58.0
HEIGHT = 36.0
TAP_Y = 0.0
RES_Y = 2.5
C1_X, C1_Y = 1.2, 7.0
C2_X, C2_Y = 34.6, 7.0
R2_X = 40.0
RSH_X = 30.0

# RFOUT column between the capacitors, where C1's bottom plate (Metal5) rises to TopMetal1. Its left
# edge keeps TopMetal1's 1.64 um space from C1's top plate.
PLATE_MARGIN = 0.6
RFOUT_X = (29.9, 32.0)
D_PIN_HEIGHT = 4.0


def draw(layout):
    top = layout.create_cell(CELL)
    c = Canvas(top)
    ports = {}
    c.rect("prBoundary", 0.0, 0.0, WIDTH, HEIGHT)

    # capacitors and resistors
    c.device("cmim", {"w": f"{C1_SIDE:g}u", "l": f"{C1_SIDE:g}u"}, C1_X, C1_Y)
    c.device("cmim", {"w": f"{C2_SIDE:g}u", "l": f"{C2_SIDE:g}u"}, C2_X, C2_Y)
    c.device("rsil", {"w": f"{R2_WIDTH:g}u", "l": f"{R2_LENGTH:g}u"}, R2_X, RES_Y)
    c.device("rppd", {"w": f"{RSH_WIDTH:g}u", "l": f"{RSH_LENGTH:g}u", "b": 0}, RSH_X, RES_Y)

    # VSS: substrate ties along the bottom edge, and the lower ends of R2 and RSH
    c.tap("ptap1", 0.6, TAP_Y, WIDTH - 1.2)
    c.rect("Metal1", 0.6, TAP_Y + 0.1, WIDTH - 0.6, TAP_Y + 0.9)
    c.rect("Metal1", R2_X + 0.02, TAP_Y + 0.5, R2_X + R2_WIDTH - 0.02, RES_Y - 0.1)
    c.rect("Metal1", RSH_X + 0.02, TAP_Y + 0.5, RSH_X + RSH_WIDTH - 0.02, RES_Y - 0.2)
    ports["VSS"] = c.pin("Metal1", 0.6, TAP_Y + 0.1, 4.6, TAP_Y + 0.9, "VSS")

    # c2r: R2's upper end to C2's bottom plate
    r2_top = RES_Y + R2_LENGTH
    c.rect("Metal1", R2_X + 0.02, r2_top, R2_X + R2_WIDTH - 0.02, r2_top + 0.9)
    c.via(R2_X + R2_WIDTH / 2, r2_top + 0.5, "Metal1", "Metal5", 20, 1)
    c.rect("Metal5", R2_X, r2_top + 0.1, R2_X + R2_WIDTH, C2_Y)

    # RFOUT: C1's bottom plate, RSH's upper end and C2's top plate
    rsh_top = RES_Y + RSH_LENGTH
    middle = RSH_X + RSH_WIDTH / 2
    c.rect("Metal1", RSH_X + 0.02, rsh_top, RSH_X + RSH_WIDTH - 0.02, rsh_top + 0.9)
    c.via(middle, rsh_top + 0.5, "Metal1", "Metal5")
    c.rect("Metal5", C1_X, rsh_top + 0.05, RFOUT_X[1], C1_Y + C1_SIDE + PLATE_MARGIN)
    rows = int((C1_SIDE - 2.0) / 0.84)
    c.via(sum(RFOUT_X) / 2, C1_Y + C1_SIDE / 2, "Metal5", "TopMetal1", 2, rows)
    c.rect("TopMetal1", RFOUT_X[0], C1_Y + 1.0, C2_X + 3.0, HEIGHT)
    ports["RFOUT"] = c.pin("TopMetal1", RFOUT_X[0], HEIGHT - 1.0, RFOUT_X[1], HEIGHT, "RFOUT")

    # D on C1's top plate, out to the left edge
    d_y = C1_Y + C1_SIDE / 2
    c.rect("TopMetal1", 0.0, d_y - D_PIN_HEIGHT / 2, C1_X + 4.0, d_y + D_PIN_HEIGHT / 2)
    ports["D"] = c.pin("TopMetal1", 0.0, d_y - D_PIN_HEIGHT / 2, 2.0, d_y + D_PIN_HEIGHT / 2, "D")

    return top, ports


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
