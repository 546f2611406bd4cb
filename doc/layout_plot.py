"""Draw the layouts of the drawn blocks as small pictures.

This script generated doc/balance_core_layout.png, doc/lna_layout.png and
doc/buffer_layout.png, the drawn layouts of balance_core, lna and buffer, from
build/layout/CELL.gds (written by make layout) with KLayout's Python module and
the kit's layer colours:

    $PYTHON_EXE doc/layout_plot.py [CELL ...]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("balance_core", "lna", "buffer")
WIDTH = {"balance_core": 800, "lna": 500, "buffer": 500}
TITLE_LAYER = db.LayerInfo(1000, 0, "title")


def draw(name):
    gds = ROOT / "build" / "layout" / f"{name}.gds"
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout first")
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    cell = layout.top_cell()
    box = cell.dbbox()
    title = f"{cell.name}, drawn layout ({box.width():.0f} x {box.height():.0f} um)"
    # The title is a text in a layer of its own, above the cell in the picture only
    # the title's height follows the cell's width, so that it fits above a small cell
    size = min(3.0, box.width() / 30)
    cell.shapes(layout.layer(TITLE_LAYER)).insert(db.DText(title, db.DTrans(box.left, box.top + 2 * size / 3), size, -1))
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
    frame.top += 7 * size / 3
    view.zoom_box(frame)
    width = WIDTH[name]
    view.save_image(str(ROOT / "doc" / f"{name}_layout.png"), width, round(width * frame.height() / frame.width()))


def main(names):
    for name in names or CELLS:
        if name not in CELLS:
            sys.exit(f"{name} is no drawn block: {', '.join(CELLS)}")
        draw(name)


if __name__ == "__main__":
    main(sys.argv[1:])
