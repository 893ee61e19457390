import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layers  # noqa: E402
import plan  # noqa: E402
from drawing import Drawing, write_block  # noqa: E402
from drawing import GATE, ENDCAP, CONT, CONT_ACTIV, CONT_GATE, PCONT_ACTIV, POLY_ACTIV, M1_ENDCAP, VIA, NWELL_PACTIV, NWELL_NTAP, PSD_PACTIV, PSD_NTAP, PSD_PTAP, PSD_GATE, PAD, STRAP  # noqa: E402

# drawing rules used here (um)
M1_SPACE = 0.18
VIA_ENDCAP = 0.055
NWELL_PTAP = 0.24

PULLUP_W = 0.8
EQUALISER_W = 0.5


def draw(layout):
    cell = layout.create_cell("precharge")
    d = Drawing(layout, cell)
    margin = plan.EDGE_MARGIN

    # substrate tie row; the block is placed mirrored, so this row faces the array, and its NWell keeps
    # plan.WELL_SPACE from the array's
    ptap_w = 0.8
    ptap_h = CONT + 2 * CONT_ACTIV
    ptap_y1 = max(margin + PSD_PTAP, plan.WELL_SPACE - plan.ARRAY_NWELL_BOTTOM - NWELL_PTAP - ptap_h)
    ptap_y2 = ptap_y1 + ptap_h
    ptap_x1 = plan.X_VSS - ptap_w / 2
    ptap_x2 = plan.X_VSS + ptap_w / 2

    # pmos row: vdd | pull-up BL | BL | equaliser | BLB | pull-up BLB | vdd
    nwell_y1 = ptap_y2 + NWELL_PTAP
    row_y1 = nwell_y1 + NWELL_PACTIV
    row_y2 = row_y1 + PULLUP_W
    end_diff = CONT_GATE + CONT + CONT_ACTIV
    mid_diff = 2 * CONT_GATE + CONT

    # the n-well tap sits left of the row, so the row is moved right of the centre
    ntap_x1 = NWELL_NTAP
    ntap_x2 = ntap_x1 + CONT + 2 * CONT_ACTIV
    row_x1 = ntap_x2 + PSD_NTAP + PSD_PACTIV
    gate_x = []
    x = row_x1 + end_diff
    for step in (mid_diff, mid_diff, end_diff):
        gate_x.append(x)
        x += GATE + step
    row_x2 = x
    vdd_left_x = gate_x[0] - CONT_GATE - CONT / 2
    bl_x = gate_x[0] + GATE + CONT_GATE + CONT / 2
    blb_x = gate_x[1] + GATE + CONT_GATE + CONT / 2
    vdd_right_x = gate_x[2] + GATE + CONT_GATE + CONT / 2
    ntap_x = (ntap_x1 + ntap_x2) / 2

    # the equaliser is narrower: its channel is a 0.5 um neck in the middle of the row, and the
    # bitline contacts sit in the neck's height so that the step in activ clears them
    neck_y1 = (row_y1 + row_y2 - EQUALISER_W) / 2
    neck_y2 = neck_y1 + EQUALISER_W
    neck_gap = POLY_ACTIV + 0.01
    d.box(layers.ACTIV, row_x1, row_y1, gate_x[1] - neck_gap, row_y2)
    d.box(layers.ACTIV, gate_x[1] - neck_gap, neck_y1, gate_x[1] + GATE + neck_gap, neck_y2)
    d.box(layers.ACTIV, gate_x[1] + GATE + neck_gap, row_y1, row_x2, row_y2)

    # gates and the PRE_N bar above the row
    bar_y1 = row_y2 + POLY_ACTIV
    pcont_y1 = row_y2 + PCONT_ACTIV
    bar_y2 = pcont_y1 + CONT + CONT_ACTIV
    for x in gate_x:
        d.box(layers.GATPOLY, x, row_y1 - ENDCAP, x + GATE, bar_y1)
    d.box(layers.GATPOLY, gate_x[0], bar_y1, gate_x[2] + GATE, bar_y2)
    pre_x = gate_x[1] + GATE / 2
    pre_y = pcont_y1 + CONT / 2
    d.square(layers.CONT, pre_x, pre_y, CONT)

    # n-well, tap and implants
    top = bar_y2
    height = round(top + margin, 3)
    nwell_y2 = top
    d.box(layers.NWELL, 0, nwell_y1, plan.PITCH, nwell_y2)
    d.box(layers.ACTIV, ntap_x1, row_y1, ntap_x2, row_y2)
    psd_x1 = ntap_x2 + PSD_NTAP
    psd_x2 = max(row_x2 + PSD_PACTIV, ptap_x2 + PSD_PTAP)
    d.box(layers.PSD, psd_x1, row_y1 - PSD_GATE, psd_x2, row_y2 + PSD_GATE)
    d.box(layers.PSD, ptap_x1 - PSD_PTAP, margin, ptap_x2 + PSD_PTAP, row_y1 - PSD_GATE)
    d.box(layers.ACTIV, ptap_x1, ptap_y1, ptap_x2, ptap_y2)

    # supply contacts two a column, bitline contacts one each
    cont_y = [row_y1 + CONT_ACTIV + CONT / 2, row_y2 - CONT_ACTIV - CONT / 2]
    for x in (ntap_x, vdd_left_x, vdd_right_x):
        for y in cont_y:
            d.square(layers.CONT, x, y, CONT)
    column_y1 = cont_y[0] - CONT / 2 - M1_ENDCAP
    column_y2 = cont_y[1] + CONT / 2 + M1_ENDCAP

    # vdd: columns down to a bar between the row and the substrate tie
    ptap_cont_y = (ptap_y1 + ptap_y2) / 2
    ptap_metal_y2 = ptap_cont_y + 0.11
    vdd_bar_y1 = ptap_metal_y2 + M1_SPACE
    vdd_bar_y2 = vdd_bar_y1 + 0.22
    for x in (ntap_x, vdd_left_x, vdd_right_x):
        d.box(layers.METAL1, x - CONT / 2, vdd_bar_y1, x + CONT / 2, column_y2)
    d.box(layers.METAL1, ntap_x - CONT / 2, vdd_bar_y1, vdd_right_x + CONT / 2, vdd_bar_y2)
    vdd_via_y = (vdd_bar_y1 + vdd_bar_y2) / 2
    pad_y = margin + PAD / 2
    d.square(layers.VIA1, plan.X_VDD, vdd_via_y, VIA)
    d.square(layers.VIA2, plan.X_VDD, pad_y, VIA)
    d.box(layers.METAL2, plan.X_VDD - 0.13, pad_y - VIA / 2 - VIA_ENDCAP,
          plan.X_VDD + 0.13, vdd_via_y + VIA / 2 + VIA_ENDCAP)
    d.square(layers.METAL3, plan.X_VDD, pad_y, PAD)
    d.label(layers.METAL3, "VDD", plan.X_VDD, pad_y)

    # vss: substrate tie up to its pad
    for x in (ptap_x1 + 0.1 + CONT / 2, ptap_x2 - 0.1 - CONT / 2):
        d.square(layers.CONT, x, ptap_cont_y, CONT)
    d.box(layers.METAL1, ptap_x1 + 0.05, ptap_cont_y - 0.11, ptap_x2 - 0.05, ptap_metal_y2)
    d.square(layers.VIA1, plan.X_VSS, ptap_cont_y, VIA)
    d.square(layers.VIA2, plan.X_VSS, ptap_cont_y, VIA)
    d.box(layers.METAL2, plan.X_VSS - 0.2, ptap_y1, plan.X_VSS + 0.2, ptap_y1 + 0.4)
    d.square(layers.METAL3, plan.X_VSS, pad_y, PAD)
    d.label(layers.METAL3, "VSS", plan.X_VSS, pad_y)

    # bitlines: via1 on the contact, metal2 jogs to the tracks
    jog_y = (row_y1 + row_y2) / 2
    half = plan.TRACK_WIDTH / 2
    for x, track, side in ((bl_x, plan.X_BL, 1), (blb_x, plan.X_BLB, -1)):
        d.square(layers.CONT, x, jog_y, CONT)
        d.box(layers.METAL1, x - 0.11, jog_y - 0.21, x + 0.11, jog_y + 0.21)
        d.square(layers.VIA1, x, jog_y, VIA)
        d.box(layers.METAL2, track - side * half, jog_y - half, x + side * (VIA / 2 + VIA_ENDCAP), jog_y + half)

    # PRE_N: stacked contact, via1 and via2 up to the strap
    d.box(layers.METAL1, pre_x - 0.235, pcont_y1, pre_x + 0.235, pcont_y1 + 0.21)
    via_y = pcont_y1 + 0.105
    d.square(layers.VIA1, pre_x, via_y, VIA)
    d.square(layers.VIA2, pre_x, via_y, VIA)
    d.box(layers.METAL2, pre_x - 0.235, top - 0.34, pre_x + 0.235, top)
    d.box(layers.METAL3, 0, top - STRAP, plan.PITCH, top)
    d.label(layers.METAL3, "PRE_N", plan.PITCH / 2, top - STRAP / 2)

    d.through_tracks(height)

    return cell, height


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
