import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900

# Layer, colour; drawn bottom up
LAYERS = [
    ((31, 0), 0xc8e6c9),    # NWell
    ((1, 0), 0x43a047),     # Activ
    ((5, 0), 0xe53935),     # GatPoly
    ((8, 0), 0x1e88e5),     # Metal1
    ((10, 0), 0x8e24aa),    # Metal2
    ((30, 0), 0xfb8c00),    # Metal3
    ((50, 0), 0x00897b),    # Metal4
    ((67, 0), 0x6d4c41),    # Metal5
    ((36, 0), 0xfdd835),    # MIM
    ((126, 0), 0x546e7a),   # TopMetal1
    ((134, 0), 0x90a4ae),   # TopMetal2
]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: png.py IN.gds OUT.png")
    view = lay.LayoutView()
    view.load_layout(argv[1], False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if layer in (31, 1, 36) else 5
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(argv[2], WIDTH_PX, height, 0, 0, 0, db.DBox(), False)
    print(f"png.py: {argv[2]}, {WIDTH_PX} x {height} px")


if __name__ == "__main__":
    main(sys.argv)
