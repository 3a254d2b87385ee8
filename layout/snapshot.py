"""Pictures of the drawn blocks (lna_core, lna_out, lna_tank) for the datasheet, in the kit's layer colours."""
import os
import sys

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# picture width in pixels, a block
BLOCKS = {"lna_core": 1000, "lna_out": 400, "lna_tank": 500}
# The port names go on a layer that the kit does not use, so they can be drawn in black above the metal
LABELS = (1000, 0)


def snapshot(block, width):
    gds = os.path.join(ROOT, "build", "gds", f"{block}.gds")
    if not os.path.isfile(gds):
        sys.exit(f"snapshot: no {gds}; run make layout first")

    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()

    # the block's own port labels only, none from its sub-blocks, PCells or kit cells
    labels = layout.layer(*LABELS)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            if index == labels:
                continue
            shapes = cell.shapes(index)
            for text in list(shapes.each(pya.Shapes.STexts)):
                if cell.cell_index() == top.cell_index():
                    top.shapes(labels).insert(text.text)
                shapes.erase(text)

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-font", "0")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    node = pya.LayerPropertiesNode()
    node.source = f"{LABELS[0]}/{LABELS[1]}"
    node.name = "port labels"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    view.save_image(os.path.join(ROOT, "doc", f"{block}_layout.png"), width,
                    int(width * box.height() / box.width()) + 20)


for block, width in BLOCKS.items():
    snapshot(block, width)
