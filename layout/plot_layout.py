# ---------------------------------------------------------------------------
# plot_layout.py  Renders a drawn leaf's GDS into a PNG
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH = 1000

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
    ("71/20", 0xFF8000, 1, "met4"),
    ("72/20", 0x202020, 1, "met5"),
    ("89/44", 0x804000, 5, "capm"),
]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL")
    cell = sys.argv[1]
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make layout")

    view = lay.LayoutView()
    view.load_layout(gds, False)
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
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"{png}: {WIDTH} x {height} px")


if __name__ == "__main__":
    main()
