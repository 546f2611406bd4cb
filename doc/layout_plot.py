"""Draw the layout of balance_core as a small picture.

This script generated doc/balance_core_layout.png, the drawn layout of
balance_core, from build/layout/balance_core.gds (written by make layout) with
KLayout's Python module and the kit's layer colours:

    $PYTHON_EXE doc/layout_plot.py
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "balance_core.gds"
PICTURE = ROOT / "doc" / "balance_core_layout.png"
WIDTH = 800
TITLE_LAYER = db.LayerInfo(1000, 0, "title")


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view = lay.LayoutView()
    index = view.load_layout(str(GDS), True)
    layout = view.cellview(index).layout()
    cell = layout.top_cell()
    box = cell.dbbox()
    title = f"{cell.name}, drawn layout ({box.width():.0f} x {box.height():.0f} um)"
    # The title is a text in a layer of its own, above the cell in the picture only
    cell.shapes(layout.layer(TITLE_LAYER)).insert(db.DText(title, db.DTrans(box.left, box.top + 2), 3, -1))
    view.load_layer_props(str(colours))
    title_layer = lay.LayerPropertiesNode()
    title_layer.source = "1000/0@1"
    title_layer.frame_color = title_layer.fill_color = 0xFFFFFF
    view.insert_layer(view.end_layers(), title_layer)
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "1")
    view.set_config("grid-visible", "false")
    view.max_hier()
    frame = box.enlarged(2, 2)
    frame.top += 7
    view.zoom_box(frame)
    view.save_image(str(PICTURE), WIDTH, round(WIDTH * frame.height() / frame.width()))


if __name__ == "__main__":
    main()
