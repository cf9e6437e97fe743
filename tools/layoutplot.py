#!/usr/bin/env python3
# =============================================================================
# layoutplot.py        picture of the drawn cells side by side
# =============================================================================
"""Places the drawn cells' GDS side by side in one layout and draws it with
KLayout's own view and the kit's layer colours. Run with $PYTHON_EXE, which
has the klayout module."""

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP_UM = 6.0


def combine(paths):
    """One layout holding each GDS's top cell, left to right, bottoms level."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_cells")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cells = source.top_cells()
        if len(cells) != 1:
            raise SystemExit(f"layoutplot: {path} has {len(cells)} top cells, not one")
        target = layout.create_cell(cells[0].name)
        target.copy_tree(cells[0])
        box = target.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    for path in args.gds:
        if not os.path.isfile(path):
            print(f"layoutplot: no file {path}", file=sys.stderr)
            return 2

    layout = combine(args.gds)
    with tempfile.TemporaryDirectory() as folder:
        combined = os.path.join(folder, "drawn_cells.gds")
        layout.write(combined)
        view = lay.LayoutView()
        view.load_layout(combined, True)
        colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
        if os.path.isfile(colours):
            view.load_layer_props(colours)
        view.set_config("background-color", "#ffffff")
        view.max_hier()
        view.zoom_fit()
        box = layout.top_cell().dbbox()
        height = max(200, int(args.width * box.height() / box.width()) + 40)
        view.save_image(args.output, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
