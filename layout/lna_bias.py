"""Layout of lna_bias: reference mirror, VCAS replica and DAC reference leg."""
import os
import sys

import klayout.db as pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas, Mos, h_wire, v_wire  # noqa: E402

CELL = "lna_bias"
GDS = "build/gds/lna_bias.gds"

# capacitor sides (um); the slots below leave room for +20% of capacitance, but one
# cmim is limited to 5625 um^2 (MIM.g), so Cc above 75 um needs a second device
CN_SIDE = 36.5
CC_SIDE = 73.0

# block outline and floorplan (um): Cc bottom, CN top left, devices top right
BLOCK_W = 86.0
BLOCK_H = 130.0
CC_X, CC_Y = 5.0, 5.0
CN_X, CN_Y = 5.0, 89.0
DEV_X, DEV_Y = 47.0, 87.0

# rows of the device region, relative to (DEV_X, DEV_Y)
TAP_A = 0.6               # ptap row under the matched NMOS
ROW_B = 7.6               # top of the matched NMOS active
TAP_C = 9.4               # ptap row between the NMOS rows
ROW_D = 11.4              # bottom of the small NMOS active
ROW_E = 16.0              # bottom of the PMOS active
TAP_E = 27.0              # ntap row of the PMOS well

# x positions in the device region
REF_X, REF_PITCH = 1.6, 1.3          # dummy, Mnrefa, Mnrefb, Mb1, Mnrefc, Mnrefd, dummy
MNRC_X = 11.2
MS2_X, MS1_X = 15.6, 19.0
MRN_X, MCL2_X, MCL1_X, MTN_X = 8.0, 16.5, 19.5, 22.0
MRMA_X, MRP_X, MRMB_X, MPD_X, MTP_X = 1.0, 7.4, 10.3, 17.5, 22.0

# routing tracks in the device region
NREF_Y, NX_Y, IDAC_Y = 3.3, 4.6, 5.6
VB1_Y = 11.9
PD_Y = 14.4
VCAS_DRAIN_Y = 20.0
IDAC_COLUMN = 12.37
VCAS_COLUMN = 14.5
EDGE_PDB_Y, EDGE_IREF_Y = 8.0, 20.6

def draw(layout):
    top = layout.create_cell(CELL)
    block = Canvas(top)
    d = Canvas(top, DEV_X, DEV_Y)
    ports = {}
    block.rect("prBoundary", 0.0, 0.0, BLOCK_W, BLOCK_H)

    # capacitors
    block.device("cmim", {"w": f"{CC_SIDE:g}u", "l": f"{CC_SIDE:g}u"}, CC_X, CC_Y)
    block.device("cmim", {"w": f"{CN_SIDE:g}u", "l": f"{CN_SIDE:g}u"}, CN_X, CN_Y)

    # substrate and well ties
    d.tap("ptap1", TAP_A, TAP_A, 20.4)
    d.tap("ptap1", TAP_A, TAP_C, 20.4)
    d.rect("Metal1", 0.6, TAP_A + 0.1, 1.0, TAP_C + 0.9)
    d.tap("ntap1", 0.6, TAP_E, 18.4)
    d.tap("ntap1", MTP_X - 0.1, TAP_E, 1.0)
    d.rect("NWell", 0.3, ROW_E - 0.7, 19.5, TAP_E + 1.4)
    d.rect("NWell", MTP_X - 0.4, ROW_E - 0.31, MTP_X + 1.2, TAP_E + 1.3)

    # matched row: dummy, Mnrefa, Mnrefb, Mb1, Mnrefc, Mnrefd, dummy
    ref = [Mos(d, "nmos", 5.0, 0.13, 1, REF_X + k * REF_PITCH, ROW_B - 5.0) for k in range(7)]
    for k, mos in enumerate(ref):
        mos.extend(0, TAP_A + 0.9, mos.y + 0.1)
        if k in (0, 6):
            mos.extend(1, TAP_A + 0.9, mos.y + 0.1)
            mos.dummy()
        elif k == 3:
            mos.extend(1, mos.top - 0.1, mos.top + 0.3)
        else:
            mos.contact(1, NREF_Y)
    vb1_strap = ref[1].strap(x1=ref[1].gate(0) - 0.15, x2=ref[5].gate(0) + 0.15)
    for k in range(2, 6):
        g = ref[k].gate(0)
        d.rect("GatPoly", g - 0.065, ref[k].top, g + 0.065, vb1_strap)
        d.via(g, vb1_strap, "GatPoly", "Metal1")

    # cascodes Mnrca..d, one four-finger PCell
    mnrc = Mos(d, "nmos", 20.0, 0.13, 4, MNRC_X, ROW_B - 5.0)
    for i in (0, 2, 4):
        mnrc.contact(i, NREF_Y)
    for i in (1, 3):
        mnrc.contact(i, IDAC_Y)
    h_wire(d, "Metal2", ref[1].sd(1) - 0.2, mnrc.sd(4) + 0.2, NREF_Y)
    h_wire(d, "Metal2", mnrc.sd(1) - 0.2, mnrc.sd(3) + 0.2, IDAC_Y)

    # VCAS replica stack Ms2, Ms1
    ms2 = Mos(d, "nmos", 12.0, 0.13, 3, MS2_X, ROW_B - 4.0)
    ms1 = Mos(d, "nmos", 12.0, 0.13, 3, MS1_X, ROW_B - 4.0)
    vcas_strap = mnrc.strap(x1=mnrc.gate(0) - 0.15, x2=ms2.sd(3) + 0.08)
    ms2.strap(x2=ms2.sd(3) + 0.08)
    for i in (1, 3):
        ms2.extend(i, ms2.top - 0.1, vcas_strap)
        ms1.extend(i, ms1.top - 0.1, vcas_strap)
    ms1.strap(x2=ms1.sd(3) + 0.08)
    for i in (0, 2):
        ms2.contact(i, NX_Y)
        ms1.extend(i, TAP_A + 0.9, ms1.y + 0.1)
    for i in (1, 3):
        ms1.contact(i, NX_Y)
    h_wire(d, "Metal2", ms2.sd(0) - 0.2, ms1.sd(3) + 0.2, NX_Y)

    # small NMOS: Mrn, Mcl2, Mcl1, Mtn
    mrn = Mos(d, "nmos", 2.0, 0.13, 1, MRN_X, ROW_D)
    mcl2 = Mos(d, "nmos", 2.0, 0.13, 1, MCL2_X, ROW_D)
    mcl1 = Mos(d, "nmos", 1.0, 0.13, 1, MCL1_X, ROW_D)
    mtn = Mos(d, "nmos", 2.0, 0.13, 1, MTN_X, ROW_D)
    for mos in (mrn, mcl2, mcl1):
        mos.extend(0, TAP_C + 0.9, mos.y + 0.1)
    mrn_gate = mrn.side_gate(offset=1.1)
    mcl2_gate = mcl2.side_gate(offset=1.1)
    mcl1_gate = mcl1.side_gate(offset=1.1)
    mtn_gate = mtn.side_gate()

    # PMOS mirror Mrm, Mrp, Mrm and the feed switch Mpd
    mrma = Mos(d, "pmos", 60.0, 0.5, 6, MRMA_X, ROW_E)
    mrp = Mos(d, "pmos", 20.0, 0.5, 2, MRP_X, ROW_E)
    mrmb = Mos(d, "pmos", 60.0, 0.5, 6, MRMB_X, ROW_E)
    mpd = Mos(d, "pmos", 1.0, 0.13, 1, MPD_X, ROW_E)
    nrp_strap = mrma.strap("bottom", x2=mpd.sd(1) + 0.08)
    mrp.strap("bottom")
    mrmb.strap("bottom")
    for mos in (mrma, mrmb):
        for i in (0, 2, 4, 6):
            mos.extend(i, mos.top - 0.1, TAP_E + 0.1)
        for i in (1, 3, 5):
            mos.contact(i, VCAS_DRAIN_Y)
    for i in (0, 2):
        mrp.extend(i, mrp.top - 0.1, TAP_E + 0.1)
    mrp.extend(1, nrp_strap, mrp.y + 0.1)
    mpd.extend(0, mpd.top - 0.1, TAP_E + 0.1)
    mpd.extend(1, nrp_strap, mpd.y + 0.1)
    mpd_gate = mpd.side_gate(offset=1.1)
    mrn.extend(1, mrn.top - 0.1, nrp_strap)
    h_wire(d, "Metal2", mrma.sd(1) - 0.2, mrmb.sd(5) + 0.2, VCAS_DRAIN_Y)

    # PD break Mtp, in its own well tied to IREF
    mtp = Mos(d, "pmos", 10.0, 0.13, 1, MTP_X, ROW_E)
    mtp_gate = mtp.side_gate("bottom")
    mtp.extend(0, mtn.top - 0.1, mtp.y + 0.1)
    mtp.extend(1, mtn.top - 0.1, mtp.y + 0.1)
    mtp.extend(1, mtp.top - 0.1, TAP_E + 0.1)

    # VB1: reference strap, Mrn gate, Mcl1 drain, Mtn and Mtp sources, CN
    d.via(ref[1].gate(0) + 0.3, vb1_strap, "Metal1", "Metal2")
    v_wire(d, "Metal2", ref[1].gate(0) + 0.3, vb1_strap, VB1_Y)
    h_wire(d, "Metal2", 0.0, mtn.sd(0) + 0.2, VB1_Y)
    mcl1.contact(1, VB1_Y)
    mtn.contact(0, VB1_Y)
    d.via(mrn_gate[0], mrn_gate[1], "Metal1", "Metal2")
    v_wire(d, "Metal2", mrn_gate[0], VB1_Y, mrn_gate[1])
    d.via(0.5, VB1_Y, "Metal2", "TopMetal1", 2, 2)
    block.rect("TopMetal1", CN_X + CN_SIDE - 1.0, DEV_Y + VB1_Y - 1.2, DEV_X + 1.55, DEV_Y + VB1_Y + 1.2)

    # VCAS: cascode gates, replica, clamp Mcl2, mirror drains, Cc
    d.via(VCAS_COLUMN, vcas_strap, "Metal1", "TopMetal1")
    block.rect("TopMetal1", DEV_X + VCAS_COLUMN - 1.0, CC_Y + CC_SIDE - 1.0, DEV_X + VCAS_COLUMN + 1.0,
               DEV_Y + vcas_strap + 0.8)
    v_wire(d, "Metal4", VCAS_COLUMN, vcas_strap, VCAS_DRAIN_Y)
    d.via(VCAS_COLUMN, VCAS_DRAIN_Y, "Metal2", "Metal4")
    mcl2.contact(1, ROW_D + 1.5)
    h_wire(d, "Metal2", VCAS_COLUMN, mcl2.sd(1) + 0.2, ROW_D + 1.5)
    d.via(VCAS_COLUMN, ROW_D + 1.5, "Metal2", "Metal4")

    # IDAC column to the top edge
    d.via(IDAC_COLUMN, IDAC_Y, "Metal2", "Metal4")
    top_y = BLOCK_H - DEV_Y
    v_wire(d, "Metal4", IDAC_COLUMN, IDAC_Y, top_y - 0.3)
    d.via(IDAC_COLUMN, top_y - 0.6, "Metal3", "Metal4")
    ports["IDAC"] = d.pin("Metal3", IDAC_COLUMN - 0.3, top_y - 0.9, IDAC_COLUMN + 0.3, top_y, "IDAC")

    # PD: gates of Mcl2, Mcl1 and Mtp
    for x, y in (mcl2_gate, mcl1_gate, mtp_gate):
        d.via(x, y, "Metal1", "Metal2")
        v_wire(d, "Metal2", x, y, PD_Y)
    h_wire(d, "Metal2", mcl2_gate[0] - 0.2, 24.2, PD_Y)
    d.via(24.0, PD_Y, "Metal2", "Metal3")

    # PDB: gates of Mtn and Mpd
    d.via(mtn_gate[0], mtn_gate[1], "Metal1", "Metal3")
    d.via(mpd_gate[0], mpd_gate[1], "Metal1", "Metal3")
    v_wire(d, "Metal3", mpd_gate[0], mtn_gate[1], mpd_gate[1])
    h_wire(d, "Metal3", mpd_gate[0], 28.2, mtn_gate[1])
    v_wire(d, "Metal3", 28.0, EDGE_PDB_Y, mtn_gate[1])

    # IREF: Mtn and Mtp drains, Mtp well
    iref_y = mtp_gate[1] - 0.63
    d.via(mtp.sd(1), iref_y, "Metal1", "Metal3")
    h_wire(d, "Metal3", mtp.sd(1), 29.0, iref_y)
    v_wire(d, "Metal3", 28.8, iref_y, EDGE_IREF_Y)

    # VSS: ptap rows, capacitor bottom plates
    d.via(0.8, TAP_A + 0.5, "Metal1", "Metal5")
    block.rect("Metal5", CN_X + CN_SIDE, CC_Y + CC_SIDE - 1.0, DEV_X + 1.3, DEV_Y + 2.0)
    d.via(20.5, TAP_A + 0.5, "Metal1", "Metal3")

    # right-edge pins
    right = BLOCK_W - DEV_X
    h_wire(d, "Metal3", 20.5, right, TAP_A + 0.5, 0.8)
    ports["VSS"] = d.pin("Metal3", right - 1.0, TAP_A + 0.1, right, TAP_A + 0.9, "VSS")
    h_wire(d, "Metal3", 27.8, right, EDGE_PDB_Y)
    ports["PDB"] = d.pin("Metal3", right - 1.0, EDGE_PDB_Y - 0.2, right, EDGE_PDB_Y + 0.2, "PDB")
    h_wire(d, "Metal3", 24.0, right, PD_Y)
    ports["PD"] = d.pin("Metal3", right - 1.0, PD_Y - 0.2, right, PD_Y + 0.2, "PD")
    h_wire(d, "Metal3", 28.6, right, EDGE_IREF_Y)
    ports["IREF"] = d.pin("Metal3", right - 1.0, EDGE_IREF_Y - 0.2, right, EDGE_IREF_Y + 0.2, "IREF")
    d.via(18.6, TAP_E + 0.5, "Metal1", "Metal3")
    h_wire(d, "Metal3", 18.6, right, TAP_E + 0.5, 0.8)
    ports["VDD"] = d.pin("Metal3", right - 1.0, TAP_E + 0.1, right, TAP_E + 0.9, "VDD")

    # left-edge pins from the capacitor top plates
    for name, y, plate_x in (("VCAS", 40.0, CC_X), ("VB1", 107.0, CN_X)):
        block.via(2.2, y, "Metal3", "TopMetal1", 2, 2)
        block.rect("TopMetal1", 1.15, y - 1.2, plate_x + 1.5, y + 1.2)
        ports[name] = block.pin("Metal3", 0.0, y - 0.5, 2.6, y + 0.5, name)

    return top, ports


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, _ = draw(layout)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
