"""Layout of lna_dac: 3-bit binary PMOS current DAC with its bit logic and the code-0 switch."""
import os
import sys

import klayout.db as pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas, Mos, h_wire, v_wire  # noqa: E402

CELL = "lna_dac"
GDS = "build/gds/lna_dac.gds"

# VB3 bypass side (um); the slot leaves room for +20% of capacitance
CB3_SIDE = 26.0

# block outline and floorplan (um): Cb3 and M5 left, PMOS array middle, bit logic right
CB3_X, CB3_Y = 4.0, 27.0
ARRAY_X, ARRAY_Y = 34.0, 3.0
LOGIC_X = 75.8
M5_X, M5_Y, M5_PITCH = 4.0, 3.0, 1.3
BOTTOM_TAP_Y = 1.0
BLOCK_H = 70.3

# PMOS array: 8u/1u fingers, 17 a row between two dummies; R = Mref, 0/1/2 = Mu0/Mu1/Mu2.
# Rows 0 and 2 are equal and every row is mirror-symmetric, so each device has
# its centroid on the middle finger of row 1.
ARRAY_ROWS = ["2R12R12R0R21R21R2",
              "2R21202R0R20212R2",
              "2R12R12R0R21R21R2"]
UNIT_PITCH = 1.9
ROW_PITCH = 12.5
VB3_COLUMN = ARRAY_X - 3.0
IDAC_COLUMN = 72.6
REF_COLUMN = 71.9
GU_COLUMNS = [74.7, 74.0, 73.3]

# logic strips: the bottom one holds the PD inverter, Mru, Mcl3 and the Mz clamp, the top one the
# code-0 decode with the reference switch
STRIP_PITCH = 13.8
STRIP_W = 16.6
NB, PB = 1.8, 7.0         # NMOS and PMOS active bottoms in a strip
Y_C = 4.4                 # gate contacts between the NMOS and PMOS rows
EN_Y, ENB_Y, LEFT_Y, RIGHT_Y, GB_Y = 3.4, 5.4, 6.7, 9.0, 6.0   # LEFT, RIGHT: Mt's stripes
GB_COLUMNS = [12.4, 13.1, 13.8]
MZ_PAD_Y = (4.18, 4.9, 5.62)     # gate contacts of Mz2, Mz1, Mz0, staggered
DECODE_X = (7.4, 9.1, 10.8)      # Mo0, Mo1, Mo2: NMOS under PMOS, as the inverters
DECODE_PAD_Y = (3.3, 4.1, 4.9)   # their gate contacts; gb0 lowest, as its column stops first
PD_COLUMN = 14.6
VSS_COLUMN, VDD_COLUMN = 15.6, -0.6
BLOCK_W = LOGIC_X + STRIP_W

def inverter(canvas, x, width_n, width_p):
    """NMOS under PMOS on one gate line; output on the left stripes, gate contact right of the line."""
    n = Mos(canvas, "nmos", width_n, 0.13, 1, x, NB)
    p = Mos(canvas, "pmos", width_p, 0.3, 1, x, PB)
    canvas.rect("Metal1", n.sd(0) - 0.08, n.top - 0.1, n.sd(0) + 0.08, p.y + 0.1)
    n.extend(1, 0.9, n.y + 0.1)
    p.extend(1, p.top - 0.1, 12.1)
    gate = n.gate(0)
    canvas.rect("GatPoly", gate - 0.065, n.top + 0.1, gate + 0.065, p.y - 0.1)
    canvas.rect("GatPoly", gate - 0.065, Y_C - 0.15, x + 1.2, Y_C + 0.15)
    canvas.via(x + 1.2, Y_C, "GatPoly", "Metal1")
    return (x + 1.2, Y_C), n.sd(0)


def strip_ties(c):
    c.tap("ntap1", VDD_COLUMN - 0.2, 12.0, 15.8)
    c.rect("NWell", -1.1, 6.4, 15.3, 13.3)


def switch_half(c, out_x):
    """Mk, transmission gate Mt and inverter D of a bit (Mrz, Ms and Mq in the decode), enabled from out_x."""
    # park switch Mk and transmission gate Mt
    mk = Mos(c, "pmos", 1.0, 0.13, 1, 1.0, PB)
    mk.extend(0, mk.top - 0.1, 12.1)
    mk.extend(1, 6.55, mk.y + 0.1)
    mk_gate = mk.side_gate("top", offset=-0.5)
    mtn = Mos(c, "nmos", 4.0, 0.13, 1, 2.6, NB)
    mtp = Mos(c, "pmos", 4.0, 0.13, 1, 2.6, PB)
    for i in (0, 1):
        mtn.extend(i, mtn.top - 0.1, mtp.y + 0.1)
    c.rect("Metal1", mk.sd(1) - 0.08, 6.55, mtn.sd(0) + 0.08, 6.85)
    mtn_gate = mtn.side_gate("bottom")
    mtp_gate = mtp.side_gate("top")

    # inverter D
    d_pad, d_out = inverter(c, 5.2, 0.5, 0.5)

    # enable: to D, Mt_n and Mk
    c.rect("Metal1", d_pad[0], Y_C - 0.15, out_x + 0.08, Y_C + 0.15)
    c.via(out_x, EN_Y, "Metal1", "Metal2")
    h_wire(c, "Metal2", mk_gate[0], out_x, EN_Y)
    c.via(mk_gate[0], mk_gate[1], "Metal1", "Metal2")
    v_wire(c, "Metal2", mk_gate[0], EN_Y, mk_gate[1])
    c.via(mtn_gate[0], mtn_gate[1], "Metal1", "Metal2")
    v_wire(c, "Metal2", mtn_gate[0], mtn_gate[1], EN_Y)

    # its complement: D to Mt_p
    c.via(d_out, ENB_Y, "Metal1", "Metal2")
    h_wire(c, "Metal2", mtp_gate[0], d_out, ENB_Y)
    c.via(mtp_gate[0], mtp_gate[1], "Metal1", "Metal2")
    v_wire(c, "Metal2", mtp_gate[0], ENB_Y, mtp_gate[1])

    # both ends of Mt leave on Metal3 towards the array
    c.via(mtn.sd(0), LEFT_Y, "Metal1", "Metal3")
    c.via(mtp.sd(1), RIGHT_Y, "Metal1", "Metal3")
    return mtn.sd(0), mtp.sd(1)


def bit_slice(c, bit):
    """Inverter A (G to gb), NOR (gb, PD to en), inverter D (en to enb), transmission gate, park switch."""
    c.tap("ptap1", 0.0, 0.0, 15.8)
    strip_ties(c)

    # NOR: Mc on the PD line, Mb on the gb bar; series PMOS share the xn diffusion
    nor_n = Mos(c, "nmos", 1.0, 0.13, 2, 7.4, NB)
    nor_p = Mos(c, "pmos", 2.0, 0.3, 2, 7.4, PB)
    gu, ref = switch_half(c, nor_n.sd(0))
    c.rect("Metal1", nor_n.sd(0) - 0.08, nor_n.top - 0.1, nor_n.sd(0) + 0.08, nor_p.y + 0.1)
    nor_n.extend(2, nor_n.top - 0.1, 2.8)
    c.rect("Metal1", nor_n.sd(0) - 0.08, 2.5, nor_n.sd(2) + 0.08, 2.8)
    nor_n.extend(1, 0.9, nor_n.y + 0.1)
    nor_p.extend(2, nor_p.top - 0.1, 12.1)
    c.rect("GatPoly", nor_n.gate(0) - 0.065, nor_n.top + 0.1, nor_n.gate(0) + 0.065, nor_p.y - 0.1)
    c.rect("GatPoly", nor_n.gate(1) - 0.065, nor_n.top + 0.1, nor_p.gate(1), nor_p.y - 0.1)
    c.rect("GatPoly", nor_p.gate(1) - 0.15, Y_C - 0.15, 9.4, Y_C + 0.15)
    c.via(9.4, Y_C, "GatPoly", "Metal1")
    pd_y = nor_p.top + 0.38
    c.rect("GatPoly", nor_p.gate(0) - 0.15, nor_p.top, nor_p.gate(0) + 0.15, pd_y)
    c.via(nor_p.gate(0), pd_y, "GatPoly", "Metal1")

    # inverter A
    a_pad, a_out = inverter(c, 10.4, 0.5, 0.5)

    # gb: A to the NOR and out to the code-0 clamp and decode
    c.rect("Metal1", 9.4, Y_C - 0.15, a_out + 0.08, Y_C + 0.15)
    c.via(a_out, GB_Y, "Metal1", "Metal3")
    h_wire(c, "Metal3", a_out, GB_COLUMNS[bit], GB_Y)
    c.via(GB_COLUMNS[bit], GB_Y, "Metal3", "Metal4")

    # PD to the bus
    c.via(nor_p.gate(0), pd_y, "Metal1", "Metal2")
    h_wire(c, "Metal2", nor_p.gate(0), PD_COLUMN, pd_y)
    c.via(PD_COLUMN, pd_y, "Metal2", "Metal3")

    # G input to the right edge
    c.via(a_pad[0], a_pad[1], "Metal1", "Metal2")
    h_wire(c, "Metal2", a_pad[0], STRIP_W - 0.4, Y_C)
    c.via(STRIP_W - 0.4, Y_C, "Metal2", "Metal3")
    return {"gu": gu, "ref": ref, "pd": pd_y,
            "G": c.pin("Metal3", STRIP_W - 0.8, Y_C - 0.3, STRIP_W, Y_C + 0.3, f"G{bit}")}


def decode_strip(c):
    """NAND of gb2, gb1, gb0 (any), inverter D (none), the reference switch Ms and the pull-up Mrz."""
    c.tap("ptap1", 0.0, 0.0, 15.8)
    strip_ties(c)
    ref, idac = switch_half(c, DECODE_X[0] + 0.15)

    # NAND: NMOS in series along the bottom with gb0 at the output, PMOS in parallel
    n, p = [], []
    for bit, (x, y) in enumerate(zip(DECODE_X, DECODE_PAD_Y)):
        n.append(Mos(c, "nmos", 1.0, 0.13, 1, x, NB))
        p.append(Mos(c, "pmos", 0.5, 0.3, 1, x, PB))
        gate = n[-1].gate(0)
        c.rect("GatPoly", gate - 0.065, n[-1].top + 0.1, gate + 0.065, p[-1].y - 0.1)
        c.rect("GatPoly", gate - 0.065, y - 0.15, x + 1.2, y + 0.15)
        c.via(x + 1.2, y, "GatPoly", "Metal1")
        c.via(x + 1.2, y, "Metal1", "Metal4")
        h_wire(c, "Metal4", x + 1.2, GB_COLUMNS[bit] + 0.2, y)
        p[-1].extend(0, 6.45, p[-1].y + 0.1)
        p[-1].extend(1, p[-1].top - 0.1, 12.1)
    for upper, lower in zip(n, n[1:]):
        upper.extend(1, 1.3, upper.y + 0.1)
        lower.extend(0, 1.3, lower.y + 0.1)
        c.rect("Metal1", upper.sd(1) - 0.08, 1.3, lower.sd(0) + 0.08, 1.6)
    n[-1].extend(1, 0.9, n[-1].y + 0.1)

    # any: the top of the NMOS chain and the PMOS drains
    c.rect("Metal1", n[0].sd(0) - 0.08, n[0].top - 0.1, n[0].sd(0) + 0.08, 6.75)
    c.rect("Metal1", n[0].sd(0) - 0.08, 6.45, p[-1].sd(0) + 0.08, 6.75)
    return {"ref": ref, "idac": idac}


def misc_strip(c):
    """PD inverter with Mru, the VB3 clamp Mcl3 and the code-0 clamp Mz2..Mz0."""
    strip_ties(c)

    # Mcl3 and the series clamp, one three-finger PCell with shared diffusions z2, z1
    mcl3 = Mos(c, "nmos", 1.0, 0.13, 1, 0.8, NB)
    mcl3.extend(1, 0.9, mcl3.y + 0.1)
    mcl3_gate = mcl3.side_gate(offset=1.1)
    mz = Mos(c, "nmos", 6.0, 0.13, 3, 2.8, NB)
    mz.extend(3, 0.9, mz.y + 0.1)
    for j, y in enumerate(MZ_PAD_Y):
        g = mz.gate(j)
        c.rect("GatPoly", g - 0.065, mz.top, g + 0.065, y)
        c.via(g, y, "GatPoly", "Metal1")
        c.via(g, y, "Metal1", "Metal4")
        h_wire(c, "Metal4", g, GB_COLUMNS[2 - j] + 0.2, y)
    mcl3.contact(0, 2.3)
    mz.contact(0, 2.3)
    h_wire(c, "Metal2", mcl3.sd(0), mz.sd(0), 2.3)
    c.via(mcl3.sd(0), 2.3, "Metal2", "Metal3")
    c.via(mcl3_gate[0], mcl3_gate[1], "Metal1", "Metal3")
    h_wire(c, "Metal3", mcl3_gate[0], PD_COLUMN, mcl3_gate[1])

    # Mru and the PD inverter
    mru = Mos(c, "pmos", 1.0, 0.13, 1, 6.0, PB)
    mru.extend(1, mru.top - 0.1, 12.1)
    mru_gate = mru.side_gate("bottom", offset=1.1)
    pd_pad, pd_out = inverter(c, 8.2, 0.5, 0.5)
    c.rect("Metal1", mru_gate[0], mru_gate[1] - 0.15, pd_out + 0.08, mru_gate[1] + 0.15)
    c.via(mru.sd(0), 7.5, "Metal1", "Metal3")
    c.via(pd_pad[0], pd_pad[1], "Metal1", "Metal2")
    h_wire(c, "Metal2", pd_pad[0], PD_COLUMN, pd_pad[1])
    c.via(PD_COLUMN, pd_pad[1], "Metal2", "Metal3")
    return {"vb3": 2.3, "pd": mcl3_gate[1], "ref": (mru.sd(0), 7.5)}


def draw(layout):
    top = layout.create_cell(CELL)
    block = Canvas(top)
    ports = {}
    block.rect("prBoundary", 0.0, 0.0, BLOCK_W, BLOCK_H)

    # Cb3 and the bottom substrate-tie row
    block.device("cmim", {"w": f"{CB3_SIDE:g}u", "l": f"{CB3_SIDE:g}u"}, CB3_X, CB3_Y)
    block.tap("ptap1", 3.5, BOTTOM_TAP_Y, LOGIC_X + 15.8 - 3.5)

    # PMOS array in one well with an N+ tie ring
    a = Canvas(top, ARRAY_X, ARRAY_Y)
    columns = len(ARRAY_ROWS[0]) + 2
    width = (columns - 1) * UNIT_PITCH + 1.68
    rows_top = 1.5 + 2 * ROW_PITCH + 8.0
    idac_x = IDAC_COLUMN - ARRAY_X
    ref_x = REF_COLUMN - ARRAY_X
    gu_x = [x - ARRAY_X for x in GU_COLUMNS]
    vb3_x = VB3_COLUMN - ARRAY_X
    a.rect("NWell", -2.3, -0.3, width + 2.3, rows_top + 4.3)
    a.tap("ntap1", -2.0, 0.0, width + 4.0)
    ring_rows = [0.0] + [1.5 + r * ROW_PITCH + 11.0 for r in range(3)]
    for lower, upper in zip(ring_rows, ring_rows[1:]):
        for x in (-2.0, width + 1.0):
            a.device("ntap1", {"w": "1u", "l": f"{upper - lower - 1.6:.2f}u"}, x, lower + 1.3)
            a.rect("Metal1", x + 0.08, lower + 0.9, x + 0.92, upper + 0.1)
    connections = {"IDAC": [], "ref": [], "gu0": [], "gu1": [], "gu2": [], "VB3": []}
    for r, pattern in enumerate(ARRAY_ROWS):
        bottom = 1.5 + r * ROW_PITCH
        top_y = bottom + 8.0
        a.tap("ntap1", -2.0, top_y + 3.0, width + 4.0)
        kinds = "D" + pattern + "D"
        units = [Mos(a, "pmos", 8.0, 1.0, 1, c * UNIT_PITCH, bottom) for c in range(columns)]
        for kind, unit in zip(kinds, units):
            unit.extend(0, bottom - 0.6, bottom + 0.1)
            if kind == "D":
                unit.extend(1, bottom - 0.6, bottom + 0.1)
                unit.dummy()
                continue
            g = unit.gate(0)
            a.rect("GatPoly", g - 0.15, top_y, g + 0.15, top_y + 0.53)
            a.via(g, top_y + 0.38, "GatPoly", "Metal1")
            if kind == "R":
                unit.contact(1, bottom + 2.0)
                a.via(g, top_y + 0.38, "Metal1", "Metal3")
            else:
                unit.contact(1, bottom + 6.0)
                track = top_y + 1.0 + 0.7 * int(kind)
                a.rect("Metal1", g - 0.1, top_y + 0.38, g + 0.1, track)
                a.via(g, track, "Metal1", "Metal2")
        first_ref = units[kinds.index("R")]
        h_wire(a, "Metal2", first_ref.sd(1) - 0.2, idac_x + 0.2, bottom + 2.0, 0.5)
        h_wire(a, "Metal3", first_ref.gate(0), ref_x + 0.2, top_y + 0.38)
        connections["ref"].append(ARRAY_Y + top_y + 0.38)
        h_wire(a, "Metal2", vb3_x - 0.2, units[-2].sd(1) + 0.2, bottom + 6.0, 0.5)
        a.via(idac_x, bottom + 2.0, "Metal2", "Metal4")
        a.via(vb3_x, bottom + 6.0, "Metal2", "Metal3")
        connections["IDAC"].append(ARRAY_Y + bottom + 2.0)
        connections["VB3"].append(ARRAY_Y + bottom + 6.0)
        for k in range(3):
            track = top_y + 1.0 + 0.7 * k
            first = units[kinds.index(str(k))]
            h_wire(a, "Metal2", first.gate(0) - 0.2, gu_x[k] + 0.2, track)
            a.via(gu_x[k], track, "Metal2", "Metal4")
            connections[f"gu{k}"].append(ARRAY_Y + track)

    # M5: four diode fingers between dummies
    m5 = [Mos(block, "nmos", 5.0, 0.13, 1, M5_X + k * M5_PITCH, M5_Y) for k in range(6)]
    for k, mos in enumerate(m5):
        mos.extend(0, BOTTOM_TAP_Y + 0.9, mos.y + 0.1)
        if k in (0, 5):
            mos.extend(1, BOTTOM_TAP_Y + 0.9, mos.y + 0.1)
            mos.dummy()
        else:
            mos.extend(1, mos.top - 0.1, mos.top + 0.3)
    m5_strap = m5[1].strap(x2=m5[4].sd(1) + 0.08)
    for k in range(2, 5):
        g = m5[k].gate(0)
        block.rect("GatPoly", g - 0.065, m5[k].top, g + 0.065, m5_strap)
        block.via(g, m5_strap, "GatPoly", "Metal1")
    block.via(m5[4].gate(0) - 0.5, m5_strap, "Metal1", "Metal3")
    h_wire(block, "Metal3", m5[4].gate(0) - 0.5, VB3_COLUMN, m5_strap)

    # bit logic
    misc = Canvas(top, LOGIC_X, BOTTOM_TAP_Y)
    misc_points = misc_strip(misc)
    slices = []
    for bit in range(3):
        strip = Canvas(top, LOGIC_X, BOTTOM_TAP_Y + (bit + 1) * STRIP_PITCH)
        points = bit_slice(strip, bit)
        ports[f"G{bit}"] = points["G"]
        slices.append((strip, points))
        h_wire(strip, "Metal3", GU_COLUMNS[bit] - LOGIC_X, points["gu"], LEFT_Y)
        strip.via(GU_COLUMNS[bit] - LOGIC_X, LEFT_Y, "Metal3", "Metal4")
        connections[f"gu{bit}"].append(strip.y + LEFT_Y)
        h_wire(strip, "Metal3", REF_COLUMN - LOGIC_X, points["ref"], RIGHT_Y)
        connections["ref"].append(strip.y + RIGHT_Y)

    # code-0 decode and reference switch
    decode = Canvas(top, LOGIC_X, BOTTOM_TAP_Y + 4 * STRIP_PITCH)
    decode_points = decode_strip(decode)
    h_wire(decode, "Metal3", REF_COLUMN - LOGIC_X, decode_points["ref"], LEFT_Y)
    connections["ref"].append(decode.y + LEFT_Y)
    h_wire(decode, "Metal3", IDAC_COLUMN - LOGIC_X, decode_points["idac"], RIGHT_Y)
    decode.via(IDAC_COLUMN - LOGIC_X, RIGHT_Y, "Metal3", "Metal4")
    connections["IDAC"].append(decode.y + RIGHT_Y)

    # gu, ref and IDAC columns beside the array
    for k in range(3):
        ys = connections[f"gu{k}"]
        v_wire(block, "Metal4", GU_COLUMNS[k], min(ys), max(ys))
    mru_x, mru_y = misc_points["ref"]
    h_wire(misc, "Metal3", REF_COLUMN - LOGIC_X, mru_x, mru_y)
    connections["ref"].append(misc.y + mru_y)

    # ref column: a Metal3 line closer than a via pitch to a tapped one joins it on Metal3
    tapped = []
    for y in sorted(connections["ref"]):
        if tapped and y - tapped[-1] < 0.7:
            block.rect("Metal3", REF_COLUMN - 0.2, tapped[-1], REF_COLUMN + 0.2, y)
            continue
        block.via(REF_COLUMN, y, "Metal3", "Metal4")
        tapped.append(y)
    v_wire(block, "Metal4", REF_COLUMN, min(tapped), max(tapped))
    v_wire(block, "Metal4", IDAC_COLUMN, 0.45, max(connections["IDAC"]))
    block.via(IDAC_COLUMN, 0.6, "Metal3", "Metal4")
    ports["IDAC"] = block.pin("Metal3", IDAC_COLUMN - 0.3, 0.0, IDAC_COLUMN + 0.3, 0.9, "IDAC")

    # gb columns from the clamp up to the decode
    for bit in range(3):
        v_wire(block, "Metal4", LOGIC_X + GB_COLUMNS[bit], BOTTOM_TAP_Y + MZ_PAD_Y[2 - bit],
               decode.y + DECODE_PAD_Y[bit])

    # PD column
    v_wire(block, "Metal3", LOGIC_X + PD_COLUMN, misc.y + misc_points["pd"], slices[2][0].y + slices[2][1]["pd"])
    h_wire(misc, "Metal3", PD_COLUMN, STRIP_W, 8.0)
    ports["PD"] = misc.pin("Metal3", STRIP_W - 0.8, 7.7, STRIP_W, 8.3, "PD")

    # VB3: array drains, M5, Cb3, clamps, left-edge pin
    v_wire(block, "Metal3", VB3_COLUMN, misc.y + misc_points["vb3"], max(connections["VB3"]))
    h_wire(block, "Metal3", VB3_COLUMN, LOGIC_X + 0.95, misc.y + misc_points["vb3"])
    block.via(VB3_COLUMN, 24.0, "Metal3", "TopMetal1", 2, 2)
    block.rect("TopMetal1", CB3_X + CB3_SIDE - 3.0, 22.95, VB3_COLUMN + 1.05, 25.05)
    block.rect("TopMetal1", CB3_X + CB3_SIDE - 3.0, 22.95, CB3_X + CB3_SIDE - 0.6, CB3_Y + 1.0)
    h_wire(block, "Metal3", 0.0, VB3_COLUMN, 24.0, 0.8)
    ports["VB3"] = block.pin("Metal3", 0.0, 23.6, 2.0, 24.4, "VB3")

    # VSS: bottom row, strip rows, Cb3 bottom plate
    v_wire(block, "Metal1", LOGIC_X + VSS_COLUMN, BOTTOM_TAP_Y, decode.y + 1.0)
    block.via(3.9, BOTTOM_TAP_Y + 0.5, "Metal1", "Metal5")
    v_wire(block, "Metal5", 3.9, BOTTOM_TAP_Y + 0.3, CB3_Y, 0.6)
    misc.via(VSS_COLUMN, 0.5, "Metal1", "Metal3")
    h_wire(misc, "Metal3", VSS_COLUMN, STRIP_W, 0.5, 0.8)
    ports["VSS"] = misc.pin("Metal3", STRIP_W - 0.8, 0.1, STRIP_W, 0.9, "VSS")

    # VDD: strip wells and the array ring
    v_wire(block, "Metal1", LOGIC_X + VDD_COLUMN, misc.y + 12.0, decode.y + 13.0)
    for strip in [misc] + [s for s, _ in slices[:2]]:
        block.rect("Metal1", ARRAY_X + width + 1.6, strip.y + 12.2, LOGIC_X + VDD_COLUMN, strip.y + 12.8)
    decode.via(PD_COLUMN, 12.5, "Metal1", "Metal3")
    h_wire(decode, "Metal3", PD_COLUMN, STRIP_W, 12.5, 0.8)
    ports["VDD"] = decode.pin("Metal3", STRIP_W - 0.8, 12.1, STRIP_W, 12.9, "VDD")

    return top, ports


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, _ = draw(layout)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
