"""Draws the column's layout to a PNG, turned on its side so that the bitlines run left to right.

    python scripts/plot_layout.py build/gds/column.gds doc/column_layout.png
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH_PX, HEIGHT_PX = 1600, 170


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    source, target = arguments
    layout = db.Layout()
    layout.read(source)
    column = layout.top_cells()[0]
    turned = layout.create_cell("turned")
    turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("turned")
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH_PX, HEIGHT_PX)
    print(f"plot_layout: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
