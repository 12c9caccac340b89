#!/usr/bin/env python3
"""Pictures of the drawn layouts, from the GDS that make layout writes.

usage: layout_png.py OUT.png BLOCK.gds [BLOCK.gds ...]

The blocks are placed side by side from left to right in the order given,
and drawn with the kit's KLayout layer colours. Runs under the Python that carries the
klayout module ($PYTHON_EXE).
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0
WIDTH_PX = 1200


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__.strip().splitlines()[2])
    out = Path(argv[1])
    sources = [Path(name) for name in argv[2:]]
    for source in sources:
        if not source.is_file():
            sys.exit(f"layout_png.py: {source} is missing; run make layout")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for source in sources:
        block = db.Layout()
        block.read(str(source))
        cell = block.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-font", "1")
    index = view.show_layout(layout, False)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
        / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    box = top.dbbox()
    view.save_image(str(out), WIDTH_PX, round(WIDTH_PX * box.height() / box.width()) + 40)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
