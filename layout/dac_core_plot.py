# Generates doc/dac_core.png, the drawn DAC core, from its GDS (make layout-plots).

import argparse

import klayout.db as db
import klayout.lay as lay

# layer, fill colour and dither pattern, bottom to top
LAYERS = [
    ((64, 20), "#b0d8b0", 1),   # nwell
    ((65, 20), "#40a040", 0),   # diffusion
    ((66, 20), "#d04040", 0),   # poly
    ((68, 20), "#4060d0", 2),   # met1
    ((69, 20), "#d060d0", 2),   # met2
    ((70, 20), "#30b0b0", 2),   # met3
    ((89, 44), "#e0a020", 0),   # capm
    ((71, 20), "#909090", 3),   # met4
]


def main():
    parser = argparse.ArgumentParser(description="draw the DAC core from its GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell("dac_core")
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (number, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(2, 2))
    box = top.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
