"""Draws a drawn cell's GDS as a PNG for the documents."""

import argparse

import klayout.db as db
import klayout.lay as lay

# drawn from the bottom up: GDS layer, datatype, colour, KLayout stipple (0 solid, 1 hollow)
LAYERS = [
    (65, 20, 0x9ed99e, 0),   # diffusion
    (65, 44, 0x5fae5f, 0),   # tap
    (75, 20, 0xb0a040, 1),   # thick oxide
    (66, 20, 0xd03030, 0),   # poly
    (68, 20, 0x3050e0, 5),   # met1
    (69, 20, 0xc040c0, 9),   # met2
    (89, 44, 0xe08020, 1),   # MIM, m3 to m4
    (97, 44, 0x208080, 1),   # MIM, m4 to m5
    (72, 20, 0xe08020, 1),   # met5
    (68, 5, 0x000000, 1),    # met1 labels
    (69, 5, 0x000000, 1),    # met2 labels
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/pa_core.gds")
    parser.add_argument("--out", default="doc/pa_core_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.max_hier()

    layout = view.cellview(0).layout()
    extent = layout.top_cell().dbbox().enlarged(db.DVector(1.0, 1.0))
    height = int(args.width * extent.height() / extent.width())
    view.zoom_box(extent)
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
