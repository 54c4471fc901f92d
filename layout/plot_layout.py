# ==========================================================================
# plot_layout.py: pictures of the drawn blocks for the documents
# ==========================================================================
# Run with $PYTHON_EXE (it has the klayout module) after `make layout`.
# Writes doc/drawn_blocks.png, every drawn cell side by side at one scale.

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYOUT_DIR = Path("build/layout")
CELLS = ["core12", "core34", "mdac_switches", "bootstrap", "comparator", "comparator_flash"]
GAP = 10.0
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


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()

    layout = view.active_cellview().layout()
    view.clear_layers()
    for (layer, datatype), (colour, dither) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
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
    png.parent.mkdir(exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height})")


# Each block is copied into one layout, bottoms aligned, left to right.
# Generated devices of different files can share a name, so every tree is
# copied on its own.
def combine(path):
    target = db.Layout()
    target.dbu = 0.005
    top = target.create_cell("drawn_blocks")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(str(LAYOUT_DIR / f"{name}.gds"))
        cell = target.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    target.write(str(path))


def main():
    missing = [name for name in CELLS if not (LAYOUT_DIR / f"{name}.gds").exists()]
    if missing:
        sys.exit(f"missing layouts {', '.join(missing)}: run make layout first")
    combined = LAYOUT_DIR / "drawn_blocks.gds"
    combine(combined)
    render(combined, Path("doc/drawn_blocks.png"))


if __name__ == "__main__":
    main()
