# ==========================================================================
# plot_layout.py: generates doc/core12_layout.png from the core12 GDS
# ==========================================================================
# Run with $PYTHON_EXE (it has the klayout module) after `make layout`.

import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/core12.gds")
PNG = Path("doc/core12_layout.png")
WIDTH = 1200

# ------------------------------------------------------------- layer style
# (layer, datatype): (fill colour, dither pattern)
LAYERS = {
    (64, 20): (0x9fd89f, 1),   # nwell
    (65, 20): (0x3cb371, 0),   # diff
    (65, 44): (0x7fbf7f, 0),   # tap
    (66, 20): (0xd04040, 0),   # poly
    (67, 20): (0xb09060, 5),   # li
    (68, 20): (0x4060ff, 5),   # metal1
    (69, 20): (0xc040c0, 9),   # metal2
    (70, 20): (0x30b0b0, 9),   # metal3
    (71, 20): (0xe0a020, 13),  # metal4
    (89, 44): (0x804000, 3),   # capm
}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.max_hier()

    layout = view.active_cellview().layout()
    view.clear_layers()
    for (layer, datatype), (colour, dither) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    PNG.parent.mkdir(exist_ok=True)
    view.save_image(str(PNG), WIDTH, height)
    print(f"wrote {PNG} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
