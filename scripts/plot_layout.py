"""Draws a layout to a PNG: the column turned on its side so that the bitlines run left to right, or with
--square a routed block as it lies.

    python scripts/plot_layout.py build/gds/column.gds doc/column_layout.png
    python scripts/plot_layout.py --square build/flow/results/ihp-sg13g2/march_bist/base/6_final.gds doc/march_bist_layout.png
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
COLUMN_PX = (1600, 170)
SQUARE_PX = (800, 800)


def save(layout, cell_name, target, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(cell_name)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, *size)


def main(arguments):
    square = "--square" in arguments
    arguments = [argument for argument in arguments if argument != "--square"]
    if len(arguments) != 2:
        print("usage: plot_layout.py [--square] GDS PNG", file=sys.stderr)
        return 2
    source, target = arguments
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_layout: {source} has {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    if square:
        save(layout, tops[0].name, target, SQUARE_PX)
    else:
        turned = layout.create_cell("turned")
        turned.insert(db.CellInstArray(tops[0].cell_index(), db.Trans(db.Trans.R270)))
        save(layout, "turned", target, COLUMN_PX)
    print(f"plot_layout: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
