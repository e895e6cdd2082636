# Layout picture of the core
#
# Renders a GDS cell to a PNG with the kit's layer colours and no display, for the datasheet.
# Usage: python3 doc/layout_picture.py LAYOUT CELL PICTURE

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
HEIGHT = 1000


def main(arguments):
    if len(arguments) != 3:
        print("layout_picture: usage: python3 doc/layout_picture.py LAYOUT CELL PICTURE", file=sys.stderr)
        return 1
    layout, cell, picture = arguments
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not Path(layout).is_file() or not properties.is_file():
        print(f"layout_picture: error: cannot read {layout} or {properties}", file=sys.stderr)
        return 1

    # Load the cell and show every level with the kit's colours
    print(f"layout_picture: rendering {cell} of {layout}", file=sys.stderr)
    view = lay.LayoutView()
    index = view.load_layout(layout, True)
    loaded = view.cellview(index).layout()
    if not loaded.has_cell(cell):
        print(f"layout_picture: error: {layout} holds no cell {cell}", file=sys.stderr)
        return 1
    view.select_cell(loaded.cell(cell).cell_index(), index)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(picture, WIDTH, HEIGHT)
    print(f"layout_picture: wrote {picture}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
