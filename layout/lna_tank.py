"""Layout of lna_tank, the band-tuning tank at D: MIM units, shunt switches, drivers and the off-node bias."""
import os
import sys

import klayout.db as pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lna_dac import NB, PB, Y_C, inverter  # noqa: E402
from shapes import Canvas, Mos, h_wire, v_wire  # noqa: E402

CELL = "lna_tank"
GDS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "lna_tank.gds")

# Devices, as in ip/lna_tank.sp
UNIT_SIDE = 8.6
FINGER_WIDTH = 4.0
SWITCH_FINGERS = {"Ms2a": 26, "Ms1": 26, "Ms0": 13, "Ms2b": 26}
GATE_RESISTOR_LENGTH = 12.0
DIVIDER_LENGTH = 24.5
FEED_LENGTH = 49.0
BENDS = 7

# MIM array, 3 x 3 with the 1x unit in the middle, the 2x units above and below it and the 4x units on
# the corners; the two dummies hold the middle row's edges and are shorted to D.
ARRAY = ["212", "D0D", "212"]
PLATE_MARGIN = 0.6
PLATE = UNIT_SIDE + 2 * PLATE_MARGIN
LANE = 3.0
ARRAY_X = 4.7
ROW_PITCH = 11.0
ARRAY_Y = 33.2

# Switch row under the array, one switch under each lane (Ms2 drawn as two halves, under the outer lanes)
SWITCH_Y = 22.6
SWITCH_X = {"Ms2a": 1.0, "Ms1": 15.56, "Ms0": 30.12, "Ms2b": 38.05}
SWITCH_BIT = {"Ms2a": 2, "Ms1": 1, "Ms0": 0, "Ms2b": 2}
GATE_RISER_X = {"Ms2a": 10.0, "Ms1": 23.0, "Ms0": 34.5, "Ms2b": 48.6}
DRAIN_BUS = (2.4, 3.6)
SWITCH_TAP_Y = 21.0

# Metal3 tracks: gate lines and switch nodes above the switches, and the channel between the drivers and
# the resistors
GATE_TRACK = {2: 27.8, 1: 28.6, 0: 29.4}
NODE_TRACK = {2: 30.2, 1: 31.0, 0: 31.8}
CHANNEL = {"VSS": 14.4, "vtop": 15.2, "mid": 16.0, "f0": 16.8, "f1": 17.6, "f2": 18.4, "b0": 19.2, "b1": 20.0,
           "b2": 20.8}

# Resistors: feeds, divider and gate resistors in columns right of the switches, both ends at the bottom
RES_X = 54.0
RES_PITCH = 7.0
RES_Y = 22.4
UPPER_RES_Y = RES_Y + 27.4
TERMINALS = (0.25, 5.01)

# Driver strip along the bottom: per bit the feed's pass NMOS, driver B (a NOR with PD) and driver A, then
# the divider's PMOS
SLICE_X = 1.6
SLICE_PITCH = 7.0
DIVIDER_PMOS_X = 23.0
STRIP_END = 25.5
PD_BUS_Y = PB + 2.0 + 0.38

# Gate caps in a row right of the drivers, bottom plates on the gates: each plate's tab rises on Metal4 to its
# gate track, and a TopMetal1 strap over the row takes the top plates to the channel's VSS track.
GATE_CAP_SIDE = {2: 14.0, 1: 10.0, 0: 7.0}
GATE_CAP_X = {2: 27.6, 1: 44.0, 0: 56.4}
GATE_CAP_Y = 0.9
GATE_CAP_RISER_X = {2: 36.0, 1: 49.0, 0: 60.0}
GATE_CAP_VIA_Y = 19.0
CAP_STRAP = (16.7, 18.4)
CAP_STRAP_VSS_X = 28.8

VSS_STRAP = (0.0, 0.8)
D_BAR = (65.0, 68.0)


def lane_x(index):
    return ARRAY_X + LANE / 2 + index * (PLATE + LANE)


def plate_x(column):
    return ARRAY_X + LANE + column * (PLATE + LANE)


def draw_array(c):
    """Units, dummies, their tabs into the lanes and the D straps on TopMetal1."""
    tabs = {}
    for row, pattern in enumerate(ARRAY):
        y = ARRAY_Y + row * ROW_PITCH
        middle = y + UNIT_SIDE / 2
        for column, kind in enumerate(pattern):
            x = plate_x(column) + PLATE_MARGIN
            c.device("cmim", {"w": f"{UNIT_SIDE:g}u", "l": f"{UNIT_SIDE:g}u"}, x, y)
            left, right = plate_x(column), plate_x(column) + PLATE
            if kind == "D":
                outer = lane_x(0) if column == 0 else lane_x(3)
                c.rect("Metal5", min(outer - 0.5, left), middle - 1.0, max(outer + 0.5, right), middle + 1.0)
                c.via(outer, middle, "Metal5", "TopMetal1")
                c.rect("TopMetal1", min(outer, x + 4.0), middle - 0.82, max(outer, x + 4.0), middle + 0.82)
                continue

            # each unit's bottom plate reaches its lane: 4x on the outer lanes, 2x left, 1x right of the middle
            bit = int(kind)
            lane = {2: 0 if column == 0 else 3, 1: 1, 0: 2}[bit]
            outer = lane_x(lane)
            c.rect("Metal5", min(outer - 0.5, left), middle - 0.7, max(outer + 0.5, right), middle + 0.7)
            c.via(outer, middle, "Metal4", "Metal5", 2, 2)
            tabs.setdefault(lane, []).append(middle)

    for column in range(3):
        x = plate_x(column) + PLATE_MARGIN
        c.rect("TopMetal1", x + 0.22, ARRAY_Y + 0.22, x + UNIT_SIDE - 0.22, D_BAR[1])
    c.rect("TopMetal1", plate_x(0) + PLATE_MARGIN + 0.22, D_BAR[0], plate_x(2) + PLATE_MARGIN + UNIT_SIDE - 0.22,
           D_BAR[1])
    return tabs


def draw_switches(c, tabs, routes):
    """Shunt NMOS with their drain buses on Metal2, gate straps on top and sources down to the tap row."""
    right = 0.0
    for name, fingers in SWITCH_FINGERS.items():
        x = SWITCH_X[name]
        bit = SWITCH_BIT[name]
        mos = Mos(c, "nmos", fingers * FINGER_WIDTH, 0.13, fingers, x, SWITCH_Y)
        right = max(right, x + 0.3 + fingers * 0.51)
        for i in range(0, fingers + 1, 2):
            mos.extend(i, SWITCH_TAP_Y + 0.5, SWITCH_Y + 0.1)
        drains = list(range(1, fingers + 1, 2))
        for i in drains:
            c.via(mos.sd(i), SWITCH_Y + sum(DRAIN_BUS) / 2, "Metal1", "Metal2")
        c.rect("Metal2", mos.sd(drains[0]) - 0.19, SWITCH_Y + DRAIN_BUS[0], mos.sd(drains[-1]) + 0.19,
               SWITCH_Y + DRAIN_BUS[1])

        # drain bus up the lane to the units' tabs, and onto the node's track
        lane = {"Ms2a": 0, "Ms1": 1, "Ms0": 2, "Ms2b": 3}[name]
        lx = lane_x(lane)
        landing = SWITCH_Y + sum(DRAIN_BUS) / 2
        c.via(lx, landing, "Metal2", "Metal4", 2, 2)
        v_wire(c, "Metal4", lx, landing, max(tabs[lane]) + 0.5, 0.8)
        c.via(lx, NODE_TRACK[bit], "Metal3", "Metal4")
        routes.setdefault(f"n{bit}", []).append((lx, NODE_TRACK[bit]))

        # gate strap up to its track
        strap = mos.strap("top")
        gx = GATE_RISER_X[name]
        c.via(gx, strap, "Metal1", "Metal2")
        v_wire(c, "Metal2", gx, strap, GATE_TRACK[bit], 0.3)
        c.via(gx, GATE_TRACK[bit], "Metal2", "Metal3")
        routes.setdefault(f"s{bit}", []).append((gx, GATE_TRACK[bit]))

    c.tap("ptap1", 0.0, SWITCH_TAP_Y, right + 0.5)
    return right


def draw_gate_caps(c, routes):
    for bit, side in GATE_CAP_SIDE.items():
        x, y = GATE_CAP_X[bit], GATE_CAP_Y
        c.device("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
        rx = GATE_CAP_RISER_X[bit]
        c.rect("Metal5", rx - 0.5, y + side, rx + 0.5, GATE_CAP_VIA_Y + 0.4)
        c.via(rx, GATE_CAP_VIA_Y, "Metal4", "Metal5")
        v_wire(c, "Metal4", rx, GATE_CAP_VIA_Y, GATE_TRACK[bit])
        c.via(rx, GATE_TRACK[bit], "Metal3", "Metal4")
        routes.setdefault(f"s{bit}", []).append((rx, GATE_TRACK[bit]))
        c.rect("TopMetal1", x + 0.22, y + 0.22, x + side - 0.22, CAP_STRAP[1])

    left = GATE_CAP_X[2] + 0.22
    right = GATE_CAP_X[0] + GATE_CAP_SIDE[0] - 0.22
    c.rect("TopMetal1", left, CAP_STRAP[0], right, CAP_STRAP[1])
    strap_middle = sum(CAP_STRAP) / 2
    c.via(CAP_STRAP_VSS_X, strap_middle, "Metal4", "TopMetal1")
    v_wire(c, "Metal4", CAP_STRAP_VSS_X, CHANNEL["VSS"], strap_middle)
    c.via(CAP_STRAP_VSS_X, CHANNEL["VSS"], "Metal3", "Metal4")
    routes["VSS"].append((CAP_STRAP_VSS_X, CHANNEL["VSS"]))


def resistor(c, length, x, y):
    c.device("rppd", {"w": "0.5u", "l": f"{length:g}u", "b": BENDS}, x, y)
    return [(x + t, y - 0.3) for t in TERMINALS]


def drop(c, point, track_y, net, routes, inward=None):
    """Metal4 from a resistor's end to its track, jogged inward first where the column's lower resistor is."""
    x, y = point
    c.via(x, y, "Metal1", "Metal4")
    if inward is not None:
        h_wire(c, "Metal4", x, inward, y)
        x = inward
    v_wire(c, "Metal4", x, y, track_y)
    c.via(x, track_y, "Metal3", "Metal4")
    routes.setdefault(net, []).append((x, track_y))


def draw_resistors(c, routes):
    column = [RES_X + k * RES_PITCH for k in range(6)]

    # feeds, from fk to the switch node nk
    for k in range(3):
        f_end, n_end = resistor(c, FEED_LENGTH, column[k], RES_Y)
        drop(c, f_end, CHANNEL[f"f{k}"], f"f{k}", routes)
        drop(c, n_end, NODE_TRACK[k], f"n{k}", routes)

    # divider, with gate resistors Rg0 and Rg1 above it
    top_end, mid_end = resistor(c, DIVIDER_LENGTH, column[3], RES_Y)
    drop(c, top_end, CHANNEL["vtop"], "vtop", routes)
    drop(c, mid_end, CHANNEL["mid"], "mid", routes)
    mid_end, vss_end = resistor(c, DIVIDER_LENGTH, column[4], RES_Y)
    drop(c, mid_end, CHANNEL["mid"], "mid", routes)
    drop(c, vss_end, CHANNEL["VSS"], "VSS", routes)
    for k in range(2):
        x = column[3 + k]
        b_end, s_end = resistor(c, GATE_RESISTOR_LENGTH, x, UPPER_RES_Y)
        drop(c, b_end, CHANNEL[f"b{k}"], f"b{k}", routes, inward=x + 1.6)
        drop(c, s_end, GATE_TRACK[k], f"s{k}", routes, inward=x + 3.6)
    b_end, s_end = resistor(c, GATE_RESISTOR_LENGTH, column[5], RES_Y)
    drop(c, b_end, CHANNEL["b2"], "b2", routes)
    drop(c, s_end, GATE_TRACK[2], "s2", routes)
    return column[5] + 5.46


def rise(c, x, y, net, routes):
    """Metal2 from a driver pin up to its channel track."""
    c.via(x, y, "Metal1", "Metal2")
    v_wire(c, "Metal2", x, y, CHANNEL[net], 0.2)
    c.via(x, CHANNEL[net], "Metal2", "Metal3")
    routes.setdefault(net, []).append((x, CHANNEL[net]))


def gate_pad(c, mos, pad_x, pad_y):
    """Gate of a single-finger device brought to a contact at (pad_x, pad_y) on Metal1."""
    g = mos.gate(0)
    edge = mos.top if pad_y > mos.y else mos.y
    c.rect("GatPoly", g - mos.l / 2, min(edge, pad_y), g + mos.l / 2, max(edge, pad_y))
    c.rect("GatPoly", min(g, pad_x) - 0.15, pad_y - 0.15, max(g, pad_x) + 0.15, pad_y + 0.15)
    c.via(pad_x, pad_y, "GatPoly", "Metal1")


def nor(c, x):
    """Driver B, NOR of tk and PD: NMOS in parallel about a shared VSS stripe, series PMOS with PD at the output.

    Returns the pad of tk (Metal1, right of the gates), the PD contact above the PMOS and the output stripe."""
    n = Mos(c, "nmos", 2.0, 0.13, 2, x, NB)
    p = Mos(c, "pmos", 4.0, 0.3, 2, x, PB)
    c.rect("Metal1", n.sd(0) - 0.08, n.top - 0.1, n.sd(0) + 0.08, p.y + 0.1)
    n.extend(1, 0.9, n.y + 0.1)
    n.extend(2, n.top - 0.1, n.top + 0.5)
    c.rect("Metal1", n.sd(0) - 0.08, n.top + 0.2, n.sd(2) + 0.08, n.top + 0.5)
    p.extend(2, p.top - 0.1, 12.1)

    # PD on the gates next to the output, tk on the others
    c.rect("GatPoly", n.gate(0) - 0.065, n.top + 0.1, n.gate(0) + 0.065, p.y - 0.1)
    c.rect("GatPoly", n.gate(1) - 0.065, n.top + 0.1, p.gate(1), p.y - 0.1)
    c.rect("GatPoly", p.gate(1) - 0.15, Y_C - 0.15, x + 2.0, Y_C + 0.15)
    c.via(x + 2.0, Y_C, "GatPoly", "Metal1")
    pd_y = p.top + 0.38
    c.rect("GatPoly", p.gate(0) - 0.15, p.top, p.gate(0) + 0.15, pd_y)
    c.via(p.gate(0), pd_y, "GatPoly", "Metal1")
    return (x + 2.0, Y_C), (p.gate(0), pd_y), n.sd(0)


def draw_drivers(c, routes, ports):
    """Per bit: the feed's pass NMOS Mp, driver B (NOR of tk and PD to bk) and driver A (TUNEk to tk); then Mdv."""
    c.tap("ptap1", 1.0, 0.0, STRIP_END - 1.0)
    c.tap("ntap1", 1.0, 12.0, STRIP_END - 1.0)
    c.rect("NWell", 0.76, 6.4, STRIP_END + 0.24, 13.3)
    c.rect("Metal1", VSS_STRAP[0], 0.1, 2.0, 0.9)

    pd_contacts = []
    for k in range(3):
        x = SLICE_X + k * SLICE_PITCH

        # pass NMOS: drain on mid, source on fk, gate on tk
        mp = Mos(c, "nmos", 0.5, 0.13, 1, x, NB)
        mp.extend(0, mp.top - 0.1, 3.3)
        gate_pad(c, mp, x + 1.2, Y_C)
        rise(c, mp.sd(0), 3.1, "mid", routes)
        rise(c, mp.sd(1), NB + 0.25, f"f{k}", routes)

        # driver B, then driver A with its output tk on B's gate and, on Metal2, on Mp's gate
        b_pad, pd_contact, b_out = nor(c, x + 1.9)
        a_pad, a_out = inverter(c, x + 4.9, 0.5, 0.5)
        c.rect("Metal1", b_pad[0], Y_C - 0.15, a_out + 0.08, Y_C + 0.15)
        c.via(a_out, 5.5, "Metal1", "Metal2")
        c.via(x + 1.2, Y_C, "Metal1", "Metal2")
        v_wire(c, "Metal2", x + 1.2, Y_C, 5.5, 0.24)
        h_wire(c, "Metal2", x + 1.2, a_out, 5.5)
        pd_contacts.append(pd_contact)

        # bk leaves left of the PD contact
        c.via(b_out, 6.3, "Metal1", "Metal2")
        h_wire(c, "Metal2", x + 1.5, b_out, 6.3)
        v_wire(c, "Metal2", x + 1.5, 6.3, CHANNEL[f"b{k}"], 0.2)
        c.via(x + 1.5, CHANNEL[f"b{k}"], "Metal2", "Metal3")
        routes.setdefault(f"b{k}", []).append((x + 1.5, CHANNEL[f"b{k}"]))

        # TUNEk down to the bottom edge
        c.via(a_pad[0], a_pad[1], "Metal1", "Metal2")
        v_wire(c, "Metal2", a_pad[0], 0.0, a_pad[1], 0.3)
        ports[f"TUNE{k}"] = c.pin("Metal2", a_pad[0] - 0.3, 0.0, a_pad[0] + 0.3, 0.8, f"TUNE{k}")

    # divider switch: source on VDD, drain on vtop, gate on PD
    mdv = Mos(c, "pmos", 1.0, 0.13, 1, DIVIDER_PMOS_X, PB)
    mdv.extend(1, mdv.top - 0.1, 12.1)
    pd_x = DIVIDER_PMOS_X + 1.2
    gate_pad(c, mdv, pd_x, Y_C)
    rise(c, mdv.sd(0), PB + 0.5, "vtop", routes)
    c.via(pd_x, Y_C, "Metal1", "Metal2")
    v_wire(c, "Metal2", pd_x, 0.0, PD_BUS_Y, 0.3)
    ports["PD"] = c.pin("Metal2", pd_x - 0.3, 0.0, pd_x + 0.3, 0.8, "PD")
    ports["VDD"] = c.pin("Metal1", 1.0, 12.1, 3.0, 12.9, "VDD")

    # PD on Metal3 along the drivers' PMOS row, to the NOR gates and Mdv
    for px, py in pd_contacts:
        c.via(px, py, "Metal1", "Metal3")
    c.via(pd_x, PD_BUS_Y, "Metal2", "Metal3")
    h_wire(c, "Metal3", pd_contacts[0][0] - 0.2, pd_x + 0.2, PD_BUS_Y)


def draw(layout):
    top = layout.create_cell(CELL)
    c = Canvas(top)
    ports = {}
    routes = {}

    tabs = draw_array(c)
    switch_right = draw_switches(c, tabs, routes)
    right = draw_resistors(c, routes)
    draw_drivers(c, routes, ports)
    draw_gate_caps(c, routes)

    # VSS: both tap rows and the channel's VSS track on a strap along the left edge
    v_wire(c, "Metal2", sum(VSS_STRAP) / 2, 0.0, SWITCH_TAP_Y + 1.0, VSS_STRAP[1] - VSS_STRAP[0])
    c.rect("Metal1", 0.0, SWITCH_TAP_Y + 0.1, 2.0, SWITCH_TAP_Y + 0.9)
    c.via(0.4, SWITCH_TAP_Y + 0.5, "Metal1", "Metal2")
    c.via(0.4, 0.5, "Metal1", "Metal2")
    c.via(0.4, CHANNEL["VSS"], "Metal2", "Metal3")
    routes["VSS"].append((0.4, CHANNEL["VSS"]))
    ports["VSS"] = c.pin("Metal2", VSS_STRAP[0], 0.0, VSS_STRAP[1], 0.8, "VSS")

    # Metal3 tracks from the first point of each net to the last
    for net, points in routes.items():
        xs = [x for x, _ in points]
        ys = {y for _, y in points}
        assert len(ys) == 1, f"{net} is on more than one track"
        h_wire(c, "Metal3", min(xs) - 0.3, max(xs) + 0.3, ys.pop())

    # D leaves the middle column's strap at the top edge
    height = RES_Y + FEED_LENGTH + 1.22
    middle = plate_x(1) + PLATE_MARGIN + UNIT_SIDE / 2
    c.rect("TopMetal1", middle - 3.0, D_BAR[0], middle + 3.0, height)
    ports["D"] = c.pin("TopMetal1", middle - 3.0, height - 1.0, middle + 3.0, height, "D")

    c.rect("prBoundary", 0.0, 0.0, max(right, switch_right) + 0.5, height)
    return top, ports


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
