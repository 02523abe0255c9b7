#!/usr/bin/env python3
"""Picture of a drawn cell for the docs: $PYTHON_EXE scripts/layout_png.py GDS CELL OUT.png"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 600     # pixels across; the height follows the cell's shape


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    gds, cell, out = argv[1:]
    colours = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not Path(gds).is_file() or not colours.is_file():
        print(f"layout_png: missing {gds if not Path(gds).is_file() else colours}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        print(f"layout_png: no cell {cell} in {gds}", file=sys.stderr)
        return 1
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(cell).dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(out, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
