"""LU.b and wide-metal spacing of SG13G2, measured on a flattened GDS or OASIS layout."""
import argparse
import os
import sys

import klayout.db as db

# SG13G2 layers (layer, datatype), as the kit's KLayout DRC deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LU_B_REACH = 20.0

# wide-space rules: name, layer, wider than, run above, minimum space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

GDS_MAGIC = b"\x00\x06\x00\x02"
OASIS_MAGIC = b"%SEMI-OASIS\r\n"


def fail(message):
    print(f"rule_check: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    with open(path, "rb") as stream:
        head = stream.read(len(OASIS_MAGIC))
    if not (head.startswith(GDS_MAGIC) or head == OASIS_MAGIC):
        fail(f"not a GDS or OASIS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        fail(f"empty layout: {path}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{len(tops)} top cells in {path} ({' '.join(c.name for c in tops)}), name one with --top")
        top = tops[0]
    if all(top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        fail(f"empty layout: cell {top.name} holds no shapes")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def lu_b(layout, top, to_dbu):
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    well = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    nplus = activ - psd - flat(layout, top, NSD_BLOCK) - well
    ties = (activ & psd) - well

    # We flag every part of N+ beyond 20 um, where the kit's deck flags only N+ that reaches no tie at all (through
    # an octagon, 21.6 um at its corners). The 64-gon lies at most 25 nm inside the circle.
    radius = to_dbu(LU_B_REACH)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    return (nplus - ties.minkowski_sum(circle)).merged()


def wide_space(layout, top, to_dbu):
    markers = {}
    for _, name, width, run, space in WIDE_RULES:
        metal = flat(layout, top, METALS[name])
        source = metal - flat(layout, top, IND) if name == "TopMetal2" else metal

        # Wide parts by an opening of half the width, so only metal strictly wider than the bound is left
        half = to_dbu(width / 2)
        wide = source.sized(-half).sized(half)

        # Shielding is off because a wide line's own metal edge shields its wide part and hides the gap between
        # two wide lines (the kit's deck misses it so). A marker through a line in between needs a failing gap
        # on its near side, and the two merge.
        pairs = metal.separation_check(wide, to_dbu(space), metrics=db.Region.Projection,
                                       min_projection=to_dbu(run) + 1, shielded=False)
        markers.setdefault(name, db.Region()).insert(pairs.polygons())

    # Each gap is counted once, although both lines of a wide pair and both rules .e and .f can mark it
    return {name: region.merged() for name, region in markers.items()}


def where(box, dbu):
    return f"{box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} um"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    arguments = parser.parse_args()

    layout, top = load(arguments.gds, arguments.top)
    dbu = layout.dbu

    def to_dbu(um):
        return int(round(um / dbu))

    far = lu_b(layout, top, to_dbu)
    for polygon in far.each():
        print(f"# LU.b N+ farther than {LU_B_REACH:g} um from a substrate tie: {where(polygon.bbox(), dbu)}")
    print(f"lub_violations = {far.count()}")

    markers = wide_space(layout, top, to_dbu)
    for name, region in markers.items():
        for polygon in region.each():
            print(f"# {name} wide-line space: {where(polygon.bbox(), dbu)}")
    print(f"wide_space_violations = {sum(region.count() for region in markers.values())}")


if __name__ == "__main__":
    main()
