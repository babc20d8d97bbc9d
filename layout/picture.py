#------------------------------------------------------------------------------
# picture.py  small PNG of a layout's main layers
#------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640

# GDS layer, fill colour, dither pattern
LAYERS = [
    ("64/20", 0xa0c8a0, 5),     # nwell
    ("65/20", 0x40b040, 0),     # diffusion
    ("65/44", 0x80e080, 0),     # tap
    ("66/20", 0xd03030, 0),     # poly
    ("67/20", 0x9060c0, 3),     # local interconnect
    ("68/20", 0x3070e0, 3),     # metal 1
    ("69/20", 0xe0a020, 3),     # metal 2
    ("70/20", 0x20b0b0, 3),     # metal 3
    ("71/20", 0xc040a0, 3),     # metal 4
    ("89/44", 0x606060, 9),     # MIM top plate
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for source, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source + "@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
