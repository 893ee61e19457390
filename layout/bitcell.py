"""The 6T bit cell of cells/bitcell.spice, drawn once as the cell `bitcell`. Units are um.

The cell is PITCH (3.2 um) wide along the word line and CELL_HEIGHT (1.8 um) tall along the bitline, 5.76 um2,
under the ordinary logic rules of SG13G2 (no SRAM rule is used). It is a thin cell with point symmetry: the right
half (QB side) is the left half (Q side) turned by 180 degrees about the centre of the cell.

Left half, from the bottom edge up:

- N strip under the BL track: BL contact on the bottom edge, pass gate (word-line poly, w 0.20 l 0.13) right
  beside it, Q contact, pull-down (QB poly, w 0.45 l 0.13), VSSA contact on the top edge.
- P column in the middle (x 1.45 to 1.75), shared by both halves: VDD contact on the bottom edge, pull-up of the
  right half (Q poly, w 0.15 l 0.18), QB contact, a break, Q contact, pull-up of the left half (QB poly), VDD contact
  on the top edge.

So the bottom edge holds the BL, VDD and (right half) VSSA contacts, and the top edge the VSSA, VDD and BLB contacts,
each centred on the edge. An array mirrors every other row, and two neighbours then share these contacts.

Wiring:

- Metal1: the Q and QB nodes with their cross-coupling poly contacts, and the pull-down sources (VSSA) on two
  vertical lines along the column's sides (x 0 to 0.16 and 3.04 to 3.2), which a neighbouring column's lines meet.
  The cell has no substrate tie; the NMOS bulks reach VSS through the tie rows of the array.
- Metal2: BL and BLB (plan.X_BL, plan.X_BLB), VDD at x = 1.6 over the P column (Via1 straight onto the shared VDD
  contacts), and a short word-line stub on each side.
- Metal3: the word line, a strap across the cell at mid height (WL_Y), which both pass gates reach through their
  stubs.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

import plan  # noqa: E402
from layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT, VIA1, VIA2  # noqa: E402

NAME = "bitcell"
WIDTH = plan.PITCH
# The drawing below is laid out for this height; plan.CELL_HEIGHT must equal it.
CELL_HEIGHT = 1.8
WL_Y = CELL_HEIGHT / 2          # centre of the Metal3 word-line strap
WL_STRAP = 0.2                  # its width
X_VDD2 = WIDTH / 2              # the Metal2 VDD line over the P column
VDD2_WIDTH = 0.2
VSS1_WIDTH = 0.16               # the Metal1 VSSA lines along the column's sides

# the N strip of the left half (the right half is turned by 180 degrees)
N_BL = (0.30, 0.60)             # x of the BL contact region (bottom edge)
N_PG = (0.30, 0.50)             # x of the pass gate, w 0.20
N_PD = (0.30, 0.75)             # x of the Q contact and the pull-down, w 0.45
Y_PD_START = 1.005              # where the strip widens to N_PD
P_COL = (1.45, 1.75)            # x of the P column's contact regions
P_PU = (1.525, 1.675)           # x of the pull-ups, w 0.15
Y_QB_REGION = (0.495, 0.795)    # the QB contact region of the P column (the Q region is its turned copy)

assert abs(plan.CELL_HEIGHT - CELL_HEIGHT) < 1e-9, "bitcell.py is drawn for a 1.8 um cell"
assert abs(plan.X_BL - 0.45) < 1e-9 and abs(plan.X_BLB - (WIDTH - 0.45)) < 1e-9, "bitline tracks moved"


def _box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _turned(box):
    """The box turned by 180 degrees about the cell's centre."""
    return _box(WIDTH - box.left, CELL_HEIGHT - box.bottom, WIDTH - box.right, CELL_HEIGHT - box.top)


class _Drawer:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(_box(x1, y1, x2, y2))

    def both(self, spec, x1, y1, x2, y2):
        """A shape of the left half and its turned copy in the right half."""
        box = _box(x1, y1, x2, y2)
        self.cell.shapes(self.layer(spec)).insert(box)
        self.cell.shapes(self.layer(spec)).insert(_turned(box))

    def square(self, spec, x, y, size, both=False):
        (self.both if both else self.rect)(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(TEXT[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


CONT_SIZE = 0.16
VIA_SIZE = 0.19


def draw_bitcell(layout, labels=True):
    """The cell `bitcell` in layout (drawn once; a second call returns the same cell)."""
    if layout.has_cell(NAME):
        return layout.cell(NAME)
    cell = layout.create_cell(NAME)
    d = _Drawer(cell)
    H, W = CELL_HEIGHT, WIDTH

    # ---- N strip of each half: BL (or BLB) contact, pass gate, Q contact, pull-down, VSSA contact
    d.both(ACTIV, N_BL[0], -0.15, N_BL[1], 0.15)
    d.both(ACTIV, N_PG[0], 0.15, N_PG[1], Y_PD_START)
    d.both(ACTIV, N_PD[0], Y_PD_START, N_PD[1], H + 0.15)
    d.square(CONT, plan.X_BL, 0.0, CONT_SIZE, both=True)          # BL, shared with the row below
    d.both(CONT, 0.42, 1.075, 0.58, 1.235)                          # Q on the N strip
    d.both(CONT, 0.37, H - 0.08, 0.53, H + 0.08)                    # VSSA, shared with the row above

    # ---- P column: VDD contact, pull-up, QB contact | Q contact, pull-up, VDD contact
    d.both(ACTIV, P_COL[0], -0.15, P_COL[1], 0.15)
    d.both(ACTIV, P_PU[0], 0.15, P_PU[1], Y_QB_REGION[0])
    d.both(ACTIV, P_COL[0], Y_QB_REGION[0], P_COL[1], Y_QB_REGION[1])
    d.square(CONT, X_VDD2, 0.0, CONT_SIZE, both=True)              # VDD, shared
    d.both(CONT, 1.52, 1.075, 1.68, 1.235)                          # Q on the P column (QB: turned)

    # ---- poly. Word line of the left pass gate: gate over the N strip next to the BL contact (a small bitline
    # junction), then up beside the strip to a contact pad.
    d.both(GATPOLY, N_PG[0] - 0.18, 0.22, 0.73, 0.35)
    d.both(GATPOLY, 0.60, 0.22, 0.73, 0.57)
    d.both(GATPOLY, 0.60, 0.57, 0.90, 0.87)
    d.both(CONT, 0.67, 0.64, 0.83, 0.80)
    # QB poly: pull-down of the left half (l 0.13) over the N strip, pull-up of the left half (l 0.18) over the
    # P column, and a contact pad to the right of the column where the QB node meets it.
    d.both(GATPOLY, N_PD[0] - 0.18, 1.41, 0.85, 1.54)
    d.both(GATPOLY, 0.85, 1.385, 1.82, 1.565)
    d.both(GATPOLY, 1.82, 1.325, 2.12, 1.625)
    d.both(CONT, 1.89, 1.395, 2.05, 1.555)

    # ---- wells and implant: one NWell stripe over the P column, pSD over it
    d.rect(NWELL, P_COL[0] - 0.31, -0.15 - 0.31, P_COL[1] + 0.31, H + 0.15 + 0.31)
    d.rect(PSD, P_COL[0] - 0.31, -0.15 - 0.18, P_COL[1] + 0.31, H + 0.15 + 0.18)

    # ---- Metal1
    # Q node: N-strip contact to P-column contact, and down to the Q poly's contact (the turned QB poly pad)
    d.both(METAL1, 0.37, 1.075, 1.68, 1.235)
    d.both(METAL1, 1.52, 1.025, 1.68, 1.285)
    d.both(METAL1, 1.15, 0.195, 1.31, 1.235)
    # word-line contact and its Via1
    d.both(METAL1, 0.62, 0.575, 0.965, 0.865)
    # BL pad (contact and Via1) on the bottom edge
    d.both(METAL1, 0.34, -0.175, 0.60, 0.175)
    # VDD pads on the edges
    d.both(METAL1, X_VDD2 - 0.105, -0.22, X_VDD2 + 0.105, 0.22)
    # VSSA: contact on the top edge to the line along the column's side
    d.both(METAL1, 0.0, H - 0.08, 0.58, H + 0.08)
    d.both(METAL1, 0.0, 0.0, VSS1_WIDTH, H)

    # ---- Via1
    d.square(VIA1, plan.X_BL, 0.0, VIA_SIZE, both=True)
    d.square(VIA1, X_VDD2, 0.0, VIA_SIZE, both=True)
    d.square(VIA1, 0.86, 0.72, VIA_SIZE, both=True)

    # ---- Metal2: BL, BLB and VDD lines; word-line stubs
    for x, width in ((plan.X_BL, plan.TRACK_WIDTH), (plan.X_BLB, plan.TRACK_WIDTH), (X_VDD2, VDD2_WIDTH)):
        d.rect(METAL2, x - width / 2, -0.15, x + width / 2, H + 0.15)
    d.both(METAL2, 0.76, 0.445, 0.96, 1.175)

    # ---- Via2 and the Metal3 word-line strap
    d.square(VIA2, 0.86, WL_Y, VIA_SIZE, both=True)
    d.rect(METAL3, 0.0, WL_Y - WL_STRAP / 2, W, WL_Y + WL_STRAP / 2)

    if labels:
        d.label(METAL3, "WL", W / 2, WL_Y)
        d.label(METAL2, "BL", plan.X_BL, WL_Y)
        d.label(METAL2, "BLB", plan.X_BLB, WL_Y)
        d.label(METAL2, "VDD", X_VDD2, WL_Y)
        d.label(METAL1, "VSSA", VSS1_WIDTH / 2, WL_Y)
    return cell


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout_array/bitcell.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_bitcell(layout)
    layout.write(out)
    print(f"wrote {out}: bitcell {WIDTH} x {CELL_HEIGHT} um = {WIDTH * CELL_HEIGHT:.2f} um2")
