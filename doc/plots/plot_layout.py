import os
import sys

import klayout.db as db
import klayout.lay as lay

TITLE = "scl_div2, the drawn SCL divide-by-2 prescaler"
WIDTH = 800

# Drawing layers shown, by GDS layer and datatype
SHOWN = {
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
    (89, 44),  # capm
}
TITLE_LAYER = (255, 0)  # unused in the kit


def add_title(layout, cell, text):
    """Write text as polygons just above the cell, as wide as the cell at most."""
    box = cell.bbox()
    region = db.TextGenerator.default_generator().text(text, layout.dbu)
    scale = min(box.height() / 16 / region.bbox().height(), 0.95 * box.width() / region.bbox().width())
    region = region.transformed(db.ICplxTrans(scale))
    region.move(box.left - region.bbox().left, box.top + box.height() // 30 - region.bbox().bottom)
    cell.shapes(layout.layer(*TITLE_LAYER)).insert(region)


def main(gds, output):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    add_title(layout, top, TITLE)

    # KIT COLOURS
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        item.current().visible = (node.source_layer, node.source_datatype) in SHOWN
        item.next()
    title = lay.LayerPropertiesNode()
    title.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@{index + 1}"
    title.fill_color = title.frame_color = 0x202020
    title.dither_pattern = 0
    view.insert_layer(view.end_layers(), title)

    # IMAGE
    view.max_hier()
    box = top.dbbox().enlarged(top.dbbox().width() / 40, top.dbbox().height() / 40)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(output, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUTPUT.png")
    main(*sys.argv[1:])
