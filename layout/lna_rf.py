"""Layout of lna_rf, the main and auxiliary RF branches of gayal-front."""
import os

import pya

# Device sizes; the capacitor slots hold each MIM at +20 % of its area
C0_SIDE = 40.0
CEX_SIDE = 7.25
CAUX_SIDE = 13.5
RB_LENGTH = 19.0
RBA_LENGTH = 19.0
RES_WIDTH = 0.5
FINGER_WIDTH = 5.0
GATE_LENGTH = 0.13
MAIN_FINGERS = 7
AUX_FINGERS = 12
DEVICES = 4
SWITCH_N_WIDTH = 2.0
SWITCH_P_WIDTH = 2.0
INVERTER_N_WIDTH = 0.5
INVERTER_P_WIDTH = 1.0
CLAMP_FINGERS = 12

# Outline (um)
WIDTH = 145.5
HEIGHT = 47.5

# RF rows: M1 and M3 at ROW_Y, the cascodes M2 and M4 above them
ROW_Y = 14.5
CASCODE_Y = ROW_Y + 7.0
MAIN_X = 65.5
AUX_X = 111.0
DEVICE_GAP = 1.0
RING_WIDTH = 0.6
RING_GAP = 0.65

# Capacitors (lower-left corner of the MIM)
C0_X, C0_Y = 1.6, 2.0
CEX_X, CEX_Y = 52.0, 2.5
CAUX_X, CAUX_Y = 89.5, 9.0

# Gate nodes: the g1 hub left of M1, and the via stacks on either side of C_AUX
G1_HUB = (58.7, ROW_Y + 0.7, 61.3, ROW_Y + 3.3)
G1_STACK = (86.6, ROW_Y + 1.5, 88.6, ROW_Y + 3.5)
G3_STACK = (107.2, ROW_Y + 1.5, 108.2, ROW_Y + 3.5)

# Bias resistors (lower-left corner of the body)
RB_X, RB_Y = 60.5, ROW_Y + 3.9
RBA_X, RBA_Y = 143.0, ROW_Y + 5.4 - 0.28 - RBA_LENGTH

# FC switch and its inverter, with Metal3 tracks above and below the devices
SWITCH_Y = ROW_Y + 7.5
INVERTER_N_X = 49.5
SWITCH_N_X = 51.5
SWITCH_P_X = 54.0
INVERTER_P_X = 56.0
NTAP_X = 57.8
FC_RISER_X = 48.6
FCB_LINK_X = 53.125
TRACK_Y = {"g1": 25.0, "VB1": 25.8, "fcb": 26.6, "VSS": 27.4, "VDD": 28.2, "FC": 20.8, "fcb_gate": 20.0}
TRACK_WIDTH = 0.4

# D clamp: four devices above the bias bus, right of the D riser, in a ring of their own
CLAMP_X = 104.0
CLAMP_Y = 40.3
CLAMP_D_STRAP = (CLAMP_Y + FINGER_WIDTH - 1.4, CLAMP_Y + FINGER_WIDTH - 0.3)
CLAMP_VDD_STRAP = (CLAMP_Y + 0.3, CLAMP_Y + 1.4)

# Straps, riser and bias bus
SOURCE_TOP = ROW_Y - 1.0
VSS_BOTTOM = 3.0
D_STRAP = (ROW_Y + 13.3, ROW_Y + 16.3)
D_RISER = (92.0, 102.0)
VCAS_Y = CASCODE_Y + 4.0
BUS_Y = {"FC": 35.0, "VDD": 36.2, "VB1": 37.38}
BUS_WIDTH = 0.6

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN_PURPOSE = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
# size, space, space in arrays of more than 3 x 3, enclosure
CUT_RULES = {"Cont": (0.16, 0.18, 0.20, 0.07), "Via1": (0.19, 0.22, 0.29, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05),
             "Via3": (0.19, 0.22, 0.29, 0.05), "Via4": (0.19, 0.22, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42, 0.42)}
# Cuts on a 0.25 um stripe keep 0.03 um at the sides and a full endcap at the ends
STRIPE_ENCLOSURE = (0.03, 0.05)

PITCH = 0.51
STRIPE = 0.25
STRIPE_EXIT = 1.6
WIRE = 0.25


def um(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, name, x1, y1, x2, y2, purpose=None):
        number, datatype = LAYERS[name]
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layout.layer(number, datatype if purpose is None else purpose)).insert(box)
        return box

    def cuts(self, name, x1, y1, x2, y2, enclosure=None):
        """A centred array of cuts that fills the box, less the enclosure."""
        size, space, array_space, default = CUT_RULES[name]
        inset = default if enclosure is None else enclosure
        inset_x, inset_y = inset if isinstance(inset, tuple) else (inset, inset)
        width, height = x2 - x1 - 2 * inset_x, y2 - y1 - 2 * inset_y
        if width < size - 1e-6 or height < size - 1e-6:
            raise ValueError(f"no room for {name} in ({x1}, {y1}, {x2}, {y2})")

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

    def pin(self, metal, name, x1, y1, x2, y2):
        box = self.rect(metal, x1, y1, x2, y2, PIN_PURPOSE)
        layer = self.layout.layer(LAYERS[metal][0], PIN_PURPOSE)
        self.cell.shapes(layer).insert(pya.Text(name, pya.Trans(box.center())))
        return box, metal

    def place(self, device, x, y):
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(um(x), um(y))))

    def ring(self, x1, y1, x2, y2):
        """P+ substrate ring on Activ and Metal1 between the outer corners (x1, y1) and (x2, y2)."""
        w = RING_WIDTH
        for side in [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]:
            self.rect("Activ", *side)
            self.rect("Metal1", *side)
            self.rect("pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
        self.cuts("Cont", x1, y1, x2, y1 + w, enclosure=0.15)
        self.cuts("Cont", x1, y2 - w, x2, y2, enclosure=0.15)
        self.cuts("Cont", x1, y1 + w + 0.15, x1 + w, y2 - w - 0.15, enclosure=0.22)
        self.cuts("Cont", x2 - w, y1 + w + 0.15, x2, y2 - w - 0.15, enclosure=0.22)


def activ_width(fingers):
    return 0.3 + fingers * PITCH


def stripe_x(x0, index):
    return x0 + 0.15 + index * PITCH


def rf_row(canvas, device, fingers, x, y, even_end):
    """Four devices side by side, poly straps on both ends of every finger, and a Metal1 gate ladder.
    Even stripes are taken up to Metal2 at even_end ("bottom" or "top") of the fingers, odd ones at the other."""
    width = activ_width(fingers)
    origins = [x + k * (width + DEVICE_GAP) for k in range(DEVICES)]
    for x0 in origins:
        canvas.place(device, x0, y)

        # poly straps, two contacts on every finger
        for bottom in (y + FINGER_WIDTH + 0.18, y - 0.86):
            canvas.rect("GatPoly", x0 + 0.255, bottom, x0 + width - 0.255, bottom + 0.68)
            for finger in range(fingers):
                xc = x0 + 0.405 + finger * PITCH
                for row in range(2):
                    yc = bottom + 0.11 + row * 0.34
                    canvas.rect("Cont", xc - 0.08, yc, xc + 0.08, yc + 0.16)

        # source and drain stripes up to Metal2 at one end only, to keep Metal2 of source and drain apart
        for index in range(fingers + 1):
            xc = stripe_x(x0, index)
            at_bottom = (index % 2 == 0) == (even_end == "bottom")
            y1 = y if at_bottom else y + FINGER_WIDTH - STRIPE_EXIT
            canvas.rect("Metal1", xc - STRIPE / 2, y1, xc + STRIPE / 2, y1 + STRIPE_EXIT)
            canvas.cuts("Via1", xc - STRIPE / 2, y1, xc + STRIPE / 2, y1 + STRIPE_EXIT, enclosure=STRIPE_ENCLOSURE)

    # gate ladder
    bars = [origins[0] - 0.75] + [x0 + width + 0.25 for x0 in origins]
    left, right = bars[0], bars[-1] + 0.5
    canvas.rect("Metal1", left, y - 0.84, right, y - 0.24)
    canvas.rect("Metal1", left, y + FINGER_WIDTH + 0.24, right, y + FINGER_WIDTH + 0.84)
    for bar in bars:
        canvas.rect("Metal1", bar, y - 0.84, bar + 0.5, y + FINGER_WIDTH + 0.84)
    return origins, (left, right)


def branch_stripes(canvas, origins, fingers):
    """Metal2 over the stripes of a stack: even ones down to the source plate and up to the D strap, odd ones
    from the lower device's drain to the cascode's source, joined by a Metal3 strap between the rows."""
    for x0 in origins:
        for index in range(fingers + 1):
            x1, x2 = stripe_x(x0, index) - STRIPE / 2, stripe_x(x0, index) + STRIPE / 2
            if index % 2:
                canvas.rect("Metal2", x1, ROW_Y + FINGER_WIDTH - STRIPE_EXIT, x2, CASCODE_Y + STRIPE_EXIT)
                canvas.cuts("Via2", x1, ROW_Y + FINGER_WIDTH + 0.3, x2, CASCODE_Y - 0.3, enclosure=STRIPE_ENCLOSURE)
            else:
                canvas.rect("Metal2", x1, ROW_Y - 2.9, x2, ROW_Y + STRIPE_EXIT)
                canvas.cuts("Via2", x1, ROW_Y - 2.9, x2, SOURCE_TOP - 0.1, enclosure=STRIPE_ENCLOSURE)
                canvas.rect("Metal2", x1, CASCODE_Y + FINGER_WIDTH - STRIPE_EXIT, x2, D_STRAP[0] + 1.2)
                canvas.cuts("Via2", x1, D_STRAP[0] + 0.1, x2, D_STRAP[0] + 1.2, enclosure=STRIPE_ENCLOSURE)
    end = origins[-1] + activ_width(fingers)
    canvas.rect("Metal3", origins[0], ROW_Y + FINGER_WIDTH + 0.3, end, CASCODE_Y - 0.3)


def gate_tap(canvas, bar_x, y1, y2, x_to):
    """Metal2 from a ladder bar (Metal1, 0.5 um wide from bar_x) to x_to."""
    canvas.cuts("Via1", bar_x, y1, bar_x + 0.5, y2)
    canvas.rect("Metal2", min(bar_x, x_to), y1, max(bar_x + 0.5, x_to), y2)


def small_fet(canvas, device, x, y, width):
    """A one-finger device with its stripes on Metal2 and a gate contact below; returns the terminals' x."""
    canvas.place(device, x, y)
    for index in range(2):
        xc = stripe_x(x, index)
        canvas.rect("Metal1", xc - STRIPE / 2, y, xc + STRIPE / 2, y + width)
        canvas.cuts("Via1", xc - STRIPE / 2, y, xc + STRIPE / 2, y + width, enclosure=STRIPE_ENCLOSURE)
        canvas.rect("Metal2", xc - WIRE / 2, y, xc + WIRE / 2, y + width)
    gate = x + 0.405
    canvas.rect("GatPoly", gate - 0.15, y - 0.63, gate + 0.15, y - 0.18)
    canvas.rect("Cont", gate - 0.08, y - 0.56, gate + 0.08, y - 0.40)
    canvas.rect("Metal1", gate - 0.13, y - 0.66, gate + 0.13, y - 0.30)
    canvas.rect("Via1", gate - 0.095, y - 0.575, gate + 0.095, y - 0.385)
    canvas.rect("Metal2", gate - 0.125, y - 0.625, gate + 0.125, y - 0.335)
    return stripe_x(x, 0), stripe_x(x, 1), gate


def track(canvas, name, x1, x2):
    canvas.rect("Metal3", x1, TRACK_Y[name], x2, TRACK_Y[name] + TRACK_WIDTH)


def drop(canvas, x, y_from, name):
    """Metal2 from a terminal at (x, y_from) to its track, with a Via2 on the track."""
    y = TRACK_Y[name]
    canvas.rect("Metal2", x - WIRE / 2, min(y_from, y), x + WIRE / 2, max(y_from, y + TRACK_WIDTH))
    canvas.rect("Via2", x - 0.095, y + 0.105, x + 0.095, y + 0.295)


def riser(canvas, x, name, bus_x1):
    """Metal2 from a track up to its bus line on Metal4, which runs to the right edge."""
    y = BUS_Y[name]
    canvas.rect("Metal2", x - WIRE / 2, TRACK_Y[name], x + WIRE / 2, y)
    canvas.rect("Metal4", bus_x1, y, WIDTH, y + BUS_WIDTH)


def draw(layout):
    top = layout.create_cell("lna_rf")
    canvas = Canvas(layout, top)
    ports = {}

    def device(kind, **params):
        return layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})

    def fet(kind, width, fingers=1):
        return device(kind, w=f"{width:g}u", l=f"{GATE_LENGTH:g}u", ng=fingers)

    def mim(side):
        return device("cmim", w=f"{side:g}u", l=f"{side:g}u")

    def rppd(length):
        return device("rppd", w=f"{RES_WIDTH:g}u", l=f"{length:g}u", b=0)

    # M1 and M2 (main), M3 and M4 (aux)
    main_fet = fet("nmos", MAIN_FINGERS * FINGER_WIDTH, MAIN_FINGERS)
    aux_fet = fet("nmos", AUX_FINGERS * FINGER_WIDTH, AUX_FINGERS)
    m1_x, (main_left, main_right) = rf_row(canvas, main_fet, MAIN_FINGERS, MAIN_X, ROW_Y, "bottom")
    rf_row(canvas, main_fet, MAIN_FINGERS, MAIN_X, CASCODE_Y, "top")
    m3_x, (aux_left, aux_right) = rf_row(canvas, aux_fet, AUX_FINGERS, AUX_X, ROW_Y, "bottom")
    rf_row(canvas, aux_fet, AUX_FINGERS, AUX_X, CASCODE_Y, "top")

    # guard rings
    ring_bottom = ROW_Y - 0.84 - RING_GAP - RING_WIDTH
    ring_top = CASCODE_Y + FINGER_WIDTH + 0.84 + RING_GAP + RING_WIDTH
    main_ring = (main_left - RING_GAP - RING_WIDTH, ring_bottom, main_right + RING_GAP + RING_WIDTH, ring_top)
    aux_ring = (aux_left - RING_GAP - RING_WIDTH, ring_bottom, aux_right + RING_GAP + RING_WIDTH, ring_top)
    canvas.ring(*main_ring)
    canvas.ring(*aux_ring)

    # C0, Cex, C_AUX
    canvas.place(mim(C0_SIDE), C0_X, C0_Y)
    canvas.place(mim(CEX_SIDE), CEX_X, CEX_Y)
    canvas.place(mim(CAUX_SIDE), CAUX_X, CAUX_Y)

    # RB, RBA
    canvas.place(rppd(RB_LENGTH), RB_X, RB_Y)
    canvas.place(rppd(RBA_LENGTH), RBA_X, RBA_Y)

    # FC switch, inverter and their well
    in_left, in_right, in_gate = small_fet(canvas, fet("nmos", INVERTER_N_WIDTH), INVERTER_N_X, SWITCH_Y,
                                           INVERTER_N_WIDTH)
    sn_left, sn_right, sn_gate = small_fet(canvas, fet("nmos", SWITCH_N_WIDTH), SWITCH_N_X, SWITCH_Y, SWITCH_N_WIDTH)
    sp_left, sp_right, sp_gate = small_fet(canvas, fet("pmos", SWITCH_P_WIDTH), SWITCH_P_X, SWITCH_Y, SWITCH_P_WIDTH)
    ip_left, ip_right, ip_gate = small_fet(canvas, fet("pmos", INVERTER_P_WIDTH), INVERTER_P_X, SWITCH_Y,
                                           INVERTER_P_WIDTH)
    canvas.place(device("ntap1", w="1u", l="1u"), NTAP_X, SWITCH_Y)
    canvas.rect("NWell", SWITCH_P_X - 0.6, SWITCH_Y - 0.8, NTAP_X + 1.24, SWITCH_Y + SWITCH_P_WIDTH + 0.6)

    # SRC, d1 and D stripes of the main stack; VSS, d3 and D of the aux stack
    branch_stripes(canvas, m1_x, MAIN_FINGERS)
    branch_stripes(canvas, m3_x, AUX_FINGERS)

    # SRC plate under M1 and Cex
    canvas.stack("Metal3", "Metal4", CEX_X - 1.5, 0.0, main_ring[2], SOURCE_TOP)
    ports["SRC"] = canvas.pin("Metal3", "SRC", MAIN_X, 0.0, main_right, 1.0)

    # Cex bottom plate to SRC through a tab below the MIM
    canvas.rect("Metal5", CEX_X - 0.6, 0.4, CEX_X + CEX_SIDE + 0.6, CEX_Y - 0.6)
    canvas.cuts("Via4", CEX_X - 0.6, 0.4, CEX_X + CEX_SIDE + 0.6, CEX_Y - 0.6)

    # D strap and riser
    canvas.stack("Metal3", "Metal4", main_left, D_STRAP[0], aux_right, D_STRAP[1])
    canvas.rect("Metal3", D_RISER[0], D_STRAP[0], D_RISER[1], HEIGHT)
    ports["D"] = canvas.pin("Metal3", "D", D_RISER[0], HEIGHT - 1.0, D_RISER[1], HEIGHT)

    # VSS plate under M3, tied to both rings
    canvas.stack("Metal3", "Metal4", aux_ring[0], VSS_BOTTOM, WIDTH, SOURCE_TOP)
    ties = [aux_ring[0], aux_ring[2] - RING_WIDTH] + [x0 + activ_width(AUX_FINGERS) + 0.2 for x0 in m3_x[:-1]]
    for x in ties:
        canvas.stack("Metal1", "Metal2", x, ring_bottom, x + RING_WIDTH, ring_bottom + RING_WIDTH)
        canvas.cuts("Via2", x, ring_bottom, x + RING_WIDTH, ring_bottom + RING_WIDTH)
    canvas.rect("Metal1", main_ring[2] - RING_WIDTH, ring_top - RING_WIDTH, aux_ring[0] + RING_WIDTH, ring_top)
    ports["VSS"] = canvas.pin("Metal3", "VSS", WIDTH - 1.0, VSS_BOTTOM, WIDTH, SOURCE_TOP)

    # RFIN on C0's top plate
    rfin_y = C0_Y + C0_SIDE / 2
    canvas.rect("TopMetal1", 0.0, rfin_y - 4.0, C0_X + 4.0, rfin_y + 4.0)
    ports["RFIN"] = canvas.pin("TopMetal1", "RFIN", 0.0, rfin_y - 4.0, 2.0, rfin_y + 4.0)

    # g1 hub: C0 bottom plate, Cex top plate, M1 gates, RB and the switch
    canvas.stack("Metal1", "TopMetal1", *G1_HUB)
    canvas.rect("Metal5", C0_X - 0.6, G1_HUB[1], G1_HUB[2], G1_HUB[3])
    canvas.rect("TopMetal1", G1_HUB[0] - 1.5, CEX_Y + 2.5, G1_HUB[2], G1_HUB[3])
    gate_tap(canvas, main_left, ROW_Y + 1.5, ROW_Y + 3.0, G1_HUB[2] - 0.5)
    canvas.rect("Metal1", RB_X + 0.02, G1_HUB[3] - 0.3, RB_X + RES_WIDTH - 0.02, RB_Y - 0.13)

    # g1 to C_AUX's top plate
    canvas.stack("Metal2", "TopMetal1", *G1_STACK)
    gate_tap(canvas, main_right - 0.5, G1_STACK[1], G1_STACK[3], G1_STACK[0] + 0.5)
    canvas.rect("TopMetal1", G1_STACK[0], G1_STACK[1], CAUX_X + 3.0, G1_STACK[3])

    # g3: C_AUX's bottom plate, M3 gates and RBA
    canvas.stack("Metal2", "Metal5", *G3_STACK)
    canvas.rect("Metal5", CAUX_X + CAUX_SIDE, G3_STACK[1], G3_STACK[2], G3_STACK[3])
    gate_tap(canvas, aux_left, G3_STACK[1], G3_STACK[3], G3_STACK[0] + 0.5)
    rba_top = RBA_Y + RBA_LENGTH + 0.28
    canvas.stack("Metal1", "Metal2", RBA_X - 0.05, rba_top - 0.3, RBA_X + RES_WIDTH + 0.05, rba_top + 0.3)
    gate_tap(canvas, aux_right - 0.5, rba_top - 0.3, rba_top + 0.3, RBA_X)

    # VB3 from RBA
    rba_bottom = RBA_Y - 0.28
    canvas.stack("Metal1", "Metal2", RBA_X - 0.05, rba_bottom - 0.3, RBA_X + RES_WIDTH + 0.05, rba_bottom + 0.3)
    canvas.rect("Metal2", RBA_X - 0.05, rba_bottom - 0.3, WIDTH, rba_bottom + 0.3)
    ports["VB3"] = canvas.pin("Metal2", "VB3", WIDTH - 1.0, rba_bottom - 0.3, WIDTH, rba_bottom + 0.3)

    # VCAS to M2 and M4 gates
    gate_tap(canvas, main_right - 0.5, VCAS_Y, VCAS_Y + 0.8, aux_left + 0.5)
    canvas.cuts("Via1", aux_left, VCAS_Y, aux_left + 0.5, VCAS_Y + 0.8)
    gate_tap(canvas, aux_right - 0.5, VCAS_Y, VCAS_Y + 0.8, WIDTH)
    ports["VCAS"] = canvas.pin("Metal2", "VCAS", WIDTH - 1.0, VCAS_Y, WIDTH, VCAS_Y + 0.8)

    # switch g1 to the hub
    track(canvas, "g1", sn_left - 0.2, G1_HUB[0] + 0.9)
    canvas.rect("Metal3", G1_HUB[0] + 0.3, G1_HUB[3] - 0.5, G1_HUB[0] + 0.9, TRACK_Y["g1"] + TRACK_WIDTH)
    drop(canvas, sn_left, SWITCH_Y, "g1")
    drop(canvas, sp_left, SWITCH_Y, "g1")

    # switch VB1 and RB's far end
    vb1_x = RB_X - 0.6
    track(canvas, "VB1", sn_right - 0.2, vb1_x + 0.2)
    drop(canvas, sn_right, SWITCH_Y, "VB1")
    drop(canvas, sp_right, SWITCH_Y, "VB1")
    drop(canvas, vb1_x, TRACK_Y["VB1"], "VB1")
    riser(canvas, vb1_x, "VB1", vb1_x - 0.3)
    canvas.stack("Metal1", "Metal4", vb1_x - 0.3, BUS_Y["VB1"], RB_X + RES_WIDTH + 0.05, BUS_Y["VB1"] + BUS_WIDTH)

    # fcb
    track(canvas, "fcb", in_left - 0.2, ip_left + 0.2)
    drop(canvas, in_left, SWITCH_Y, "fcb")
    drop(canvas, ip_left, SWITCH_Y, "fcb")
    track(canvas, "fcb_gate", FCB_LINK_X - 0.125, sp_gate + 0.2)
    drop(canvas, sp_gate, SWITCH_Y - 0.4, "fcb_gate")
    drop(canvas, FCB_LINK_X, TRACK_Y["fcb"] + TRACK_WIDTH, "fcb_gate")
    drop(canvas, FCB_LINK_X, TRACK_Y["fcb_gate"], "fcb")

    # inverter VSS to the main ring
    track(canvas, "VSS", in_right - 0.2, main_ring[0] + RING_WIDTH)
    drop(canvas, in_right, SWITCH_Y, "VSS")
    canvas.stack("Metal1", "Metal3", main_ring[0], TRACK_Y["VSS"] - 0.1, main_ring[0] + RING_WIDTH,
                 TRACK_Y["VSS"] + TRACK_WIDTH + 0.1)

    # VDD: inverter source and the well tie
    vdd_x = NTAP_X + 0.5
    track(canvas, "VDD", ip_right - 0.2, vdd_x + 0.2)
    drop(canvas, ip_right, SWITCH_Y, "VDD")
    canvas.stack("Metal1", "Metal2", NTAP_X + 0.1, SWITCH_Y + 0.1, NTAP_X + 0.9, SWITCH_Y + 0.9)
    drop(canvas, vdd_x, SWITCH_Y + 0.5, "VDD")
    riser(canvas, vdd_x, "VDD", vdd_x - 0.3)
    canvas.stack("Metal2", "Metal4", vdd_x - 0.3, BUS_Y["VDD"], vdd_x + 0.3, BUS_Y["VDD"] + BUS_WIDTH)

    # FC: switch and inverter gates
    track(canvas, "FC", FC_RISER_X - 0.2, ip_gate + 0.2)
    for gate in (in_gate, sn_gate, ip_gate):
        drop(canvas, gate, SWITCH_Y - 0.4, "FC")
    drop(canvas, FC_RISER_X, TRACK_Y["FC"], "FC")
    riser(canvas, FC_RISER_X, "FC", FC_RISER_X - 0.3)
    canvas.stack("Metal2", "Metal4", FC_RISER_X - 0.3, BUS_Y["FC"], FC_RISER_X + 0.3, BUS_Y["FC"] + BUS_WIDTH)

    # D clamp: odd stripes (the inner ones) and the gates to D at the top, even stripes to VDD below
    clamp_fet = fet("nmos", CLAMP_FINGERS * FINGER_WIDTH, CLAMP_FINGERS)
    clamp_x, (clamp_left, clamp_right) = rf_row(canvas, clamp_fet, CLAMP_FINGERS, CLAMP_X, CLAMP_Y, "bottom")
    for x0 in clamp_x:
        for index in range(CLAMP_FINGERS + 1):
            x1, x2 = stripe_x(x0, index) - STRIPE / 2, stripe_x(x0, index) + STRIPE / 2
            if index % 2:
                canvas.rect("Metal2", x1, CLAMP_Y + FINGER_WIDTH - STRIPE_EXIT, x2, CLAMP_Y + FINGER_WIDTH)
                canvas.cuts("Via2", x1, CLAMP_D_STRAP[0], x2, CLAMP_D_STRAP[1], enclosure=STRIPE_ENCLOSURE)
            else:
                canvas.rect("Metal2", x1, CLAMP_Y, x2, CLAMP_Y + STRIPE_EXIT)
                canvas.cuts("Via2", x1, CLAMP_VDD_STRAP[0], x2, CLAMP_VDD_STRAP[1], enclosure=STRIPE_ENCLOSURE)
    clamp_end = clamp_x[-1] + activ_width(CLAMP_FINGERS)
    canvas.rect("Metal3", D_RISER[1] - 0.5, CLAMP_D_STRAP[0], clamp_end, CLAMP_D_STRAP[1])
    gate_tap(canvas, clamp_left, CLAMP_D_STRAP[0], CLAMP_D_STRAP[1], clamp_left - 0.3)
    canvas.cuts("Via2", clamp_left - 0.3, CLAMP_D_STRAP[0], clamp_left + 0.5, CLAMP_D_STRAP[1])
    canvas.rect("Metal3", clamp_x[0], CLAMP_VDD_STRAP[0], clamp_end, CLAMP_VDD_STRAP[1])
    vdd_drop = clamp_end - 1.0
    canvas.rect("Metal3", vdd_drop, BUS_Y["VDD"], clamp_end, CLAMP_VDD_STRAP[1])
    canvas.cuts("Via3", vdd_drop, BUS_Y["VDD"], clamp_end, BUS_Y["VDD"] + BUS_WIDTH)
    clamp_ring = (clamp_left - RING_GAP - RING_WIDTH, CLAMP_Y - 0.84 - RING_GAP - RING_WIDTH,
                  clamp_right + RING_GAP + RING_WIDTH, CLAMP_Y + FINGER_WIDTH + 0.84 + RING_GAP + RING_WIDTH)
    canvas.ring(*clamp_ring)
    tie_x = clamp_ring[2] - RING_WIDTH
    canvas.rect("Metal1", tie_x, ring_top - RING_WIDTH, clamp_ring[2], clamp_ring[1] + RING_WIDTH)

    # bias pins
    for name in ("FC", "VDD", "VB1"):
        ports[name] = canvas.pin("Metal4", name, WIDTH - 1.0, BUS_Y[name], WIDTH, BUS_Y[name] + BUS_WIDTH)

    return top, ports


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    draw(layout)
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "lna_rf.gds"))
