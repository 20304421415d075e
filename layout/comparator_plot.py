"""Generates doc/comparator.png (make layout-plots) from the preamp and strongarm GDS files."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
GAP_UM = 4.0


def main(picture, *sources):
    if len(sources) != 2:
        sys.exit("usage: comparator_plot.py PICTURE PREAMP_GDS STRONGARM_GDS")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties at {layers}")

    # both cells side by side in one layout, the tall preamp turned on its side
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator")
    left = 0.0
    for path, turn in zip(sources, (db.DCplxTrans.R90, db.DCplxTrans.R0)):
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox().transformed(turn)
        place = db.DCplxTrans(left - box.left, -box.bottom) * turn
        top.insert(db.DCellInstArray(cell.cell_index(), place))
        left += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(picture, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
