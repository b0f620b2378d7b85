# Layout picture
import sys

import klayout.lay as lay

# layer, fill colour
SHOWN = [
    ("65/20", 0x2e8b57), ("65/44", 0x8fbc8f), ("66/20", 0xd62728),
    ("68/20", 0x1f77b4), ("69/20", 0xff7f0e), ("70/20", 0x9467bd),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width, height = map(int, sys.argv[3].split("x")) if len(sys.argv) > 3 else (700, 820)
    view = lay.LayoutView()
    view.load_layout(gds)
    view.clear_layers()

    # diffusion, tap, poly and the three metals
    for source, colour in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # frame the whole cell when a size is given, since the fitted view keeps the default aspect
    box = view.box()
    if len(sys.argv) > 3:
        box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    print(f"render: {gds} -> {png}, {width} x {height} pixels")
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
