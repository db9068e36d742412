# ---------------------------------------------------------------------------
# plot_layout.py  Renders the front-end GDS into a PNG
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

GDS = "build/layout/st_frontend.gds"
PNG = "doc/st_frontend_layout.png"
WIDTH = 1400

# layer, colour, dither pattern (0 solid, 1 hollow, 2 and up stipples)
LAYERS = [
    ("64/20", 0xC8B400, 1, "nwell"),
    ("65/20", 0x00A000, 0, "diff"),
    ("65/44", 0x00A000, 0, "tap"),
    ("66/20", 0xD00000, 0, "poly"),
    ("67/20", 0x9060C0, 0, "li1"),
    ("68/20", 0x2050FF, 2, "met1"),
    ("69/20", 0xE000E0, 3, "met2"),
    ("70/20", 0x00B0B0, 4, "met3"),
]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout")

    view = lay.LayoutView()
    view.load_layout(GDS, False)
    view.clear_layers()
    for source, colour, dither, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
    print(f"{PNG}: {WIDTH} x {height} px")


if __name__ == "__main__":
    main()
