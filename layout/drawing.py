"""Rules and the box-drawing helper shared by the precharge and write-driver drawings. Units are um."""
import klayout.db as db

import layers
import plan

# drawing rules
GATE = 0.13
ENDCAP = 0.18
CONT = 0.16
CONT_ACTIV = 0.07          # activ and poly enclosure of a contact
CONT_GATE = 0.11
PCONT_ACTIV = 0.14         # poly contact to activ
POLY_ACTIV = 0.07
M1_ENDCAP = 0.05
VIA = 0.19
NWELL_PACTIV = 0.31
NWELL_NTAP = 0.24
PSD_PACTIV = 0.18
PSD_NTAP = 0.03
PSD_PTAP = 0.03
PSD_GATE = 0.30
PAD = 0.6                  # supply pad under the metal4 lines
STRAP = 0.3


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*layers.TEXT[metal])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def through_tracks(self, height):
        """The bitlines on Metal2 from the bottom edge to the top edge."""
        half = plan.TRACK_WIDTH / 2
        for x, name in ((plan.X_BL, "BL"), (plan.X_BLB, "BLB")):
            self.box(layers.METAL2, x - half, 0, x + half, height)
            self.label(layers.METAL2, name, x, height / 2)


def write_block(draw, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, height = draw(layout)
    layout.write(path)
    print(f"{cell.name}: {plan.PITCH} x {height} um")
