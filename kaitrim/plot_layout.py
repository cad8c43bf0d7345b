# ----------------------------------------------------------------------------
# plot_layout.py    picture of a drawn cell from its GDS
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, whose klayout module has the layout view.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS  = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH   = 1400
# diffusion, poly, li, metal1 to metal3 and the cuts between them
SHOWN   = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
           (69, 20), (69, 44), (70, 20), (64, 20), (65, 44), (235, 4)}


def draw(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: {len(tops)} top cells, one expected")
    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: the top cell is empty")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYERS
    if properties.exists():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = int(WIDTH * (box.height() + 1) / (box.width() + 1))
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py CELL.gds OUT.png")
    draw(sys.argv[1], sys.argv[2])
