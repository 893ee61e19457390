"""The column's array: 16 bit cells stepped in y, with a tie row at each end, as the cell `array`. Units are um.

Row 0 is at the bottom and faces the periphery; row 15 is at the top. Odd rows are mirrored in y, so that two
neighbouring rows share their edge contacts (BL or BLB, VDD, VSSA). Both ends of the stack are then the cell's
bottom edge (BL, VDD and VSSA contacts), and each gets the same tie row (`array_tie`), the top one mirrored:

- an NWell tie under the Metal2 VDD line;
- a substrate tie on the right of the NWell stripe, on VSS alone;
- the array rail VSSA: a Metal1 bar across the column that joins the two Metal1 lines along its sides, and over it
  a Metal3 strap across the column;
- the Metal3 pads for the assembly's Via3: VDD under plan.X_VDD, VSS under plan.X_VSS, and the VSSA strap under
  plan.X_VSSA, labelled on Metal3 text.

Inside the array VDD runs on the Metal2 line at x = 1.6 and VSSA, the pull-down sources, on the two Metal1 lines
along the sides; both reach the tie rows. The substrate ties touch neither. The bitlines are the through tracks BL
and BLB on Metal2 (plan.X_BL, plan.X_BLB), from the bottom edge to the top edge. Each word line is a horizontal
Metal3 strap over the full width, labelled WL0 to WL15. Within plan.EDGE_MARGIN of the bottom and top edges only the
two tracks are drawn.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

import bitcell  # noqa: E402
import plan  # noqa: E402
from layers import ACTIV, CONT, METAL1, METAL2, METAL3, NWELL, PIN, PSD, TEXT, VIA1, VIA2  # noqa: E402

NAME = "array"
TIE_NAME = "array_tie"
CELL_HEIGHT = bitcell.CELL_HEIGHT     # the one height constant; plan.CELL_HEIGHT as long as the cell is 1.8 um
ROWS = plan.ROWS
TIE_HEIGHT = 1.54                     # each tie row, its EDGE_MARGIN included
HEIGHT = 2 * TIE_HEIGHT + ROWS * CELL_HEIGHT
WIDTH = plan.PITCH

VDD_PAD = (plan.X_VDD - plan.SUPPLY_WIDTH / 2, bitcell.X_VDD2 + 0.1)   # x of the Metal3 VDD pad
VSS_PAD = (1.95, plan.X_VSS + plan.SUPPLY_WIDTH / 2)                    # x of the Metal3 VSS pad
PAD_Y = (-0.65, -0.25)                # y of both pads in the tie row's frame (the cell edge at 0, going down)
RAIL_Y = (-1.19, -0.89)               # y of the VSSA bar and strap, 0.24 below the wide VDD pad
NWELL_BOTTOM = -0.90                  # 0.24 below the NWell tie
X_VSS_VIA = 2.22                      # Via1 and Via2 that take VSS from Metal1 to the pad
X_VSSA_VIA = 0.99                     # Via1 and Via2 from the VSSA bar to its strap, between BL and VDD on Metal2

assert abs(plan.ARRAY_NWELL_BOTTOM - (TIE_HEIGHT + NWELL_BOTTOM)) < 1e-9, "plan.ARRAY_NWELL_BOTTOM is out of date"


def row_bottom(row):
    """y of the bottom edge of a row of cells in the array."""
    return TIE_HEIGHT + row * CELL_HEIGHT


def wl_y(row):
    """Centre of the Metal3 word-line strap of a row (the strap is bitcell.WL_STRAP wide)."""
    return row_bottom(row) + bitcell.WL_Y


def _box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _draw_tie(layout):
    """The tie row below row 0, in the frame of row 0: the cells' bottom edge at y = 0, the row below it."""
    if layout.has_cell(TIE_NAME):
        return layout.cell(TIE_NAME)
    cell = layout.create_cell(TIE_NAME)

    def rect(spec, x1, y1, x2, y2):
        cell.shapes(layout.layer(*spec)).insert(_box(x1, y1, x2, y2))

    def via(spec, x, y):
        rect(spec, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # NWell stripe of the cells carried down over the NWell tie
    x_vdd = bitcell.X_VDD2
    rect(NWELL, bitcell.P_COL[0] - 0.31, NWELL_BOTTOM, bitcell.P_COL[1] + 0.31, 0.0)

    # NWell tie under the VDD line; its Metal1 joins the VDD pad of the cells' bottom edge
    rect(ACTIV, 1.38, -0.66, 1.82, -0.36)
    rect(CONT, x_vdd - 0.08, -0.59, x_vdd + 0.08, -0.43)
    rect(METAL1, x_vdd - 0.13, -0.59, x_vdd + 0.13, -0.22)

    # VDD: the Metal2 line down to a Via2 under the Metal3 pad
    rect(METAL2, x_vdd - 0.1, -0.60, x_vdd + 0.1, 0.0)
    via(VIA2, x_vdd, -0.45)
    rect(METAL3, VDD_PAD[0], PAD_Y[0], VDD_PAD[1], PAD_Y[1])

    # substrate tie right of the NWell, on VSS alone, up to the VSS pad
    rect(ACTIV, 2.40, -0.70, 3.00, -0.36)
    rect(PSD, 2.37, -0.73, 3.03, -0.33)
    rect(CONT, 2.62, -0.61, 2.78, -0.45)
    rect(METAL1, X_VSS_VIA - 0.145, -0.66, 2.83, -0.40)
    via(VIA1, X_VSS_VIA, -0.53)
    rect(METAL2, X_VSS_VIA - 0.2, -0.72, X_VSS_VIA + 0.2, -0.34)
    via(VIA2, X_VSS_VIA, -0.53)
    rect(METAL3, VSS_PAD[0], PAD_Y[0], VSS_PAD[1], PAD_Y[1])

    # VSSA: the side lines down to a bar across the column, and a strap above it on Metal3
    rail_y = (RAIL_Y[0] + RAIL_Y[1]) / 2
    rect(METAL1, 0.0, RAIL_Y[0], bitcell.VSS1_WIDTH, 0.0)
    rect(METAL1, WIDTH - bitcell.VSS1_WIDTH, RAIL_Y[0], WIDTH, 0.0)
    rect(METAL1, 0.0, RAIL_Y[0], WIDTH, RAIL_Y[1])
    via(VIA1, X_VSSA_VIA, rail_y)
    rect(METAL2, plan.X_BL + 0.31, RAIL_Y[0], bitcell.X_VDD2 - 0.31, RAIL_Y[1])
    via(VIA2, X_VSSA_VIA, rail_y)
    rect(METAL3, 0.0, RAIL_Y[0], WIDTH, RAIL_Y[1])
    return cell


def draw(layout=None):
    """The cell `array` (and `bitcell`, `array_tie` under it) in layout, a new one if None, and its height."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    if layout.has_cell(NAME):
        return layout.cell(NAME), HEIGHT
    cell = layout.create_cell(NAME)
    bit = bitcell.draw_bitcell(layout)
    tie = _draw_tie(layout)

    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.DCplxTrans(1, 0, False, 0, row_bottom(row))
        else:   # mirrored in y: its top edge meets the row above's top edge
            trans = db.DCplxTrans(1, 0, True, 0, row_bottom(row + 1))
        cell.insert(db.DCellInstArray(bit.cell_index(), trans))
    cell.insert(db.DCellInstArray(tie.cell_index(), db.DCplxTrans(1, 0, False, 0, row_bottom(0))))
    cell.insert(db.DCellInstArray(tie.cell_index(), db.DCplxTrans(1, 0, True, 0, row_bottom(ROWS))))

    def rect(spec, x1, y1, x2, y2):
        cell.shapes(layout.layer(*spec)).insert(_box(x1, y1, x2, y2))

    def label(spec, text, x, y, box=None):
        cell.shapes(layout.layer(*TEXT[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        if box is not None:
            cell.shapes(layout.layer(*PIN[spec])).insert(box)

    # through tracks, edge to edge
    half = plan.TRACK_WIDTH / 2
    for name, x in (("BL", plan.X_BL), ("BLB", plan.X_BLB)):
        rect(METAL2, x - half, 0.0, x + half, HEIGHT)
        label(METAL2, name, x, HEIGHT / 2, _box(x - half, 0.0, x + half, HEIGHT))

    for row in range(ROWS):
        y = wl_y(row)
        label(METAL3, f"WL{row}", WIDTH / 2, y, _box(0.0, y - bitcell.WL_STRAP / 2, WIDTH, y + bitcell.WL_STRAP / 2))

    for sign, edge in ((-1, row_bottom(0)), (1, row_bottom(ROWS))):
        lo, hi = sorted((edge - sign * PAD_Y[0], edge - sign * PAD_Y[1]))
        label(METAL3, "VDD", plan.X_VDD, (lo + hi) / 2, _box(VDD_PAD[0], lo, VDD_PAD[1], hi))
        label(METAL3, "VSS", plan.X_VSS, (lo + hi) / 2, _box(VSS_PAD[0], lo, VSS_PAD[1], hi))
        lo, hi = sorted((edge - sign * RAIL_Y[0], edge - sign * RAIL_Y[1]))
        label(METAL3, "VSSA", plan.X_VSSA, (lo + hi) / 2, _box(0.0, lo, WIDTH, hi))
    return cell, HEIGHT


def straps():
    """[(name, y of the bottom edge, y of the top edge)] of the word-line straps, in the array's frame."""
    return [(f"WL{row}", round(wl_y(row) - bitcell.WL_STRAP / 2, 4), round(wl_y(row) + bitcell.WL_STRAP / 2, 4))
            for row in range(ROWS)]


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/array.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top, _ = draw(layout)
    layout.write(out)
    box = top.dbbox()
    print(f"wrote {out}: array {WIDTH} x {HEIGHT:.3f} um, drawn extent {box}")
    for name, lo, hi in straps():
        print(f"  {name}: Metal3 y {lo:.3f} to {hi:.3f}")
