"""Floorplan of the drawn column: pitch, through tracks and block order. Units are um.

Every block is drawn by a module with draw(layout) returning (cell, height), with its outline from
x = 0 to PITCH and from y = 0 to its height, and writes itself alone to a GDS when run as a script.
Blocks stack in BLOCKS order with no gap. Within EDGE_MARGIN of a block's top and bottom edges only
the Metal2 through tracks are drawn, and nothing passes x = 0 or x = PITCH, NWell included. Blocks
use nothing above Metal3. Each block puts Metal3 pads under the Metal4 supply lines, labelled VDD, VSS
or VSSA on Metal3 text, and the assembly drops a Via3 at each label. A periphery block's VDD is the
column's VDDP: the Metal4 line at X_VDD is VDDP over the periphery and VDD over the array. Lines that run
across all 16 columns in the macro (PRE_N, SPRE_N, WRP, SNS_N, STB, WL0 to WL15) are horizontal Metal3
straps over the full width, labelled with their port name; D and DOUT are labelled on Metal3 inside
their block. Each block holds its own substrate and NWell ties (LU.b: every N+ area outside a well
within 20 of a substrate tie). Everything lies on the 5 nm grid, widths on 10 nm.
"""

PITCH = 3.2            # column width, the bit cell's width along the word line
CELL_HEIGHT = 1.8      # bit cell height along the bitline; rows are mirrored in y
ROWS = 16

# within this distance of a block's top and bottom edges only the through tracks are drawn
EDGE_MARGIN = 0.35

# Metal2 through tracks, x of the centre line and width
TRACK_WIDTH = 0.2
X_BL = 0.45
X_BLB = PITCH - 0.45

# Metal4 supply lines, drawn by the assembly; each block puts Metal3 pads under them, labelled on
# Metal3 text, for the assembly's Via3
X_VDD = 1.0
X_VSS = 2.2
SUPPLY_WIDTH = 0.6

# the array rail VSSA on a narrower Metal4 line over the array alone, clear of the wide-line
# spacing of the VDD line
X_VSSA = 0.28
VSSA_WIDTH = 0.3

# blocks from the bottom up; the array's row 0 faces the periphery
BLOCKS = ["dout_latch", "sense_amp", "write_driver", "precharge", "array"]
PERIPHERY = BLOCKS[:-1]

# The precharge is placed mirrored in y, so that its substrate tie and not its NWell faces the array.
# The periphery NWell (VDDP) and the array NWell (VDD) are different nets and need 1.8 of PWell
# between them (NW.b1).
MIRRORED = {"precharge"}
WELL_SPACE = 1.8
ARRAY_NWELL_BOTTOM = 0.64     # the array's NWell above its bottom edge
