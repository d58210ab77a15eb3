"""Writes doc/images/CELL.png, a small picture of each drawn cell, from build/layout/CELL.gds.

Run with `python3 doc/layout_png.py` after `make layout`.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ["ota", "cmfb", "chopper_in"]
WIDTH = 640


def picture(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"no {gds}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(str(ROOT / "doc" / "images" / f"{cell}.png"), WIDTH, height)


def main(cells):
    for cell in cells or CELLS:
        picture(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
