import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layers  # noqa: E402
import plan  # noqa: E402
from drawing import Drawing, write_block  # noqa: E402
from drawing import GATE, ENDCAP, CONT, CONT_ACTIV, CONT_GATE, PCONT_ACTIV, POLY_ACTIV, M1_ENDCAP, VIA, NWELL_PACTIV, PSD_PACTIV, PSD_NTAP, PSD_PTAP, PSD_GATE, PAD, STRAP  # noqa: E402

# drawing rules used here (um)
POLY_SPACE = 0.18
NARROW_CONT_GATE = 0.14    # contact to gate where the device is narrower than a contact pad
HEAD = CONT + 2 * CONT_ACTIV
NWELL_NACTIV = 0.31

METAL_SPACE = 0.21

STACK_W = 1.0
INV_N_W = 0.2
INV_P_W = 0.3


def draw(layout):
    cell = layout.create_cell("write_driver")
    d = Drawing(layout, cell)
    margin = plan.EDGE_MARGIN

    # substrate tie, centred under the stacks' common source
    centre = plan.PITCH / 2
    ptap_x1, ptap_x2 = centre - 0.35, centre + 0.35
    ptap_y1 = margin + PSD_PTAP
    ptap_y2 = ptap_y1 + HEAD
    ptap_y = (ptap_y1 + ptap_y2) / 2

    # nmos row: BL | WRP | BLS | DB | VSS | D | BLBS | WRP | BLB
    # the end contacts sit under the tracks, and the inner nodes are wide enough for a poly head
    row_y1 = ptap_y2 + PSD_PTAP + PSD_GATE
    row_y2 = row_y1 + STACK_W
    row_x1 = plan.X_BL - CONT / 2 - CONT_ACTIV
    row_x2 = plan.X_BLB + CONT / 2 + CONT_ACTIV
    end_diff = CONT_GATE + CONT + CONT_ACTIV
    inner_diff = HEAD - GATE + POLY_SPACE
    wrp1_x = row_x1 + end_diff
    db_x = wrp1_x + GATE + inner_diff
    wrp2_x = row_x2 - end_diff - GATE
    d_x = wrp2_x - inner_diff - GATE
    d.box(layers.ACTIV, row_x1, row_y1, row_x2, row_y2)

    # inverter nmos: a 0.2 um finger rising from the common source, gated by a poly arm off D
    arm_x1 = db_x + GATE + POLY_SPACE
    arm_y1 = row_y2 + POLY_ACTIV
    arm_y2 = arm_y1 + GATE
    finger_x1 = arm_x1 + ENDCAP
    finger_x = finger_x1 + INV_N_W / 2
    drain_y = arm_y2 + NARROW_CONT_GATE + CONT / 2
    drain_y2 = drain_y + CONT / 2 + CONT_ACTIV
    d.box(layers.ACTIV, finger_x1, row_y2, finger_x1 + INV_N_W, drain_y - CONT / 2 - CONT_ACTIV)
    d.square(layers.ACTIV, finger_x, drain_y, HEAD)
    d.square(layers.CONT, finger_x, drain_y, CONT)
    d.box(layers.GATPOLY, arm_x1, arm_y1, d_x, arm_y2)

    # inverter pmos above, in the n-well with its tap
    nwell_y1 = drain_y2 + NWELL_NACTIV
    pmos_y1 = nwell_y1 + NWELL_PACTIV
    pmos_y2 = pmos_y1 + INV_P_W
    pmos_y = (pmos_y1 + pmos_y2) / 2
    pdrain_x = d_x - CONT_GATE - CONT / 2
    psource_x = d_x + GATE + CONT_GATE + CONT / 2
    pmos_x1 = pdrain_x - CONT / 2 - CONT_ACTIV
    pmos_x2 = psource_x + CONT / 2 + CONT_ACTIV
    d.box(layers.ACTIV, pmos_x1, pmos_y1, pmos_x2, pmos_y2)
    ntap_x1 = pmos_x2 + PSD_PACTIV + PSD_NTAP
    ntap_x = ntap_x1 + HEAD / 2
    ntap_h = 0.42          # 0.3 wide, so this height meets the minimum activ area
    d.box(layers.ACTIV, ntap_x1, pmos_y - ntap_h / 2, ntap_x1 + HEAD, pmos_y + ntap_h / 2)
    for x in (pdrain_x, psource_x, ntap_x):
        d.square(layers.CONT, x, pmos_y, CONT)
    nwell_y2 = pmos_y2 + NWELL_PACTIV
    top = nwell_y2
    height = round(top + margin, 3)
    d.box(layers.NWELL, 0, nwell_y1, plan.PITCH, nwell_y2)
    d.box(layers.PSD, pmos_x1 - PSD_PACTIV, pmos_y1 - PSD_GATE,
          pmos_x2 + PSD_PACTIV, pmos_y2 + PSD_GATE)

    # row gates, WRP heads below the row, DB and D heads above it
    wrp_head_y2 = row_y1 - POLY_ACTIV
    wrp_head_y1 = wrp_head_y2 - HEAD
    wrp_cont_y = row_y1 - PCONT_ACTIV - CONT / 2
    for x in (wrp1_x, wrp2_x):
        d.box(layers.GATPOLY, x, wrp_head_y1, x + GATE, row_y2 + ENDCAP)
    d.box(layers.GATPOLY, wrp1_x, wrp_head_y1, wrp1_x + HEAD, wrp_head_y2)
    d.box(layers.GATPOLY, wrp2_x + GATE - HEAD, wrp_head_y1, wrp2_x + GATE, wrp_head_y2)
    head_y1 = row_y2 + POLY_ACTIV
    head_y2 = head_y1 + HEAD
    head_cont_y = row_y2 + PCONT_ACTIV + CONT / 2
    d.box(layers.GATPOLY, db_x, row_y1 - ENDCAP, db_x + GATE, head_y2)
    d.box(layers.GATPOLY, db_x + GATE - HEAD, head_y1, db_x + GATE, head_y2)
    d.box(layers.GATPOLY, d_x, row_y1 - ENDCAP, d_x + GATE, pmos_y2 + ENDCAP)
    d.box(layers.GATPOLY, d_x, head_y1, d_x + HEAD, head_y2)
    wrp1_cont_x = wrp1_x + HEAD / 2
    wrp2_cont_x = wrp2_x + GATE - HEAD / 2
    db_cont_x = db_x + GATE - HEAD / 2
    d_cont_x = d_x + HEAD / 2
    for x in (wrp1_cont_x, wrp2_cont_x):
        d.square(layers.CONT, x, wrp_cont_y, CONT)
    for x in (db_cont_x, d_cont_x):
        d.square(layers.CONT, x, head_cont_y, CONT)

    # substrate tie
    d.box(layers.PSD, ptap_x1 - PSD_PTAP, margin, ptap_x2 + PSD_PTAP, ptap_y2 + PSD_PTAP)
    d.box(layers.ACTIV, ptap_x1, ptap_y1, ptap_x2, ptap_y2)

    # three contacts up each source and drain of the row, via1 on the outer bitline ones
    row_cont_y = [row_y1 + offset for offset in (0.16, STACK_W / 2, STACK_W - 0.16)]
    for x in (plan.X_BL, centre, plan.X_BLB):
        for y in row_cont_y:
            d.square(layers.CONT, x, y, CONT)
    for x in (plan.X_BL, plan.X_BLB):
        d.box(layers.METAL1, x - 0.11, row_cont_y[0] - VIA / 2 - M1_ENDCAP,
              x + 0.11, row_cont_y[-1] + VIA / 2 + M1_ENDCAP)
        for y in (row_cont_y[0], row_cont_y[-1]):
            d.square(layers.VIA1, x, y, VIA)

    # vss: the common source down to the tie, then metal2 across to the pad
    vss_via_x = centre + 0.165
    d.box(layers.METAL1, centre - 0.13, ptap_y - 0.11, centre + 0.13, row_cont_y[-1] + CONT / 2)
    d.box(layers.METAL1, centre - 0.33, ptap_y - 0.11, vss_via_x + VIA / 2 + M1_ENDCAP, ptap_y + 0.11)
    for x in (centre - 0.2, vss_via_x):
        d.square(layers.CONT, x, ptap_y, CONT)
    d.square(layers.VIA1, vss_via_x, ptap_y, VIA)
    vss_pad_y1 = margin + STRAP + METAL_SPACE
    vss_pad_y = vss_pad_y1 + PAD / 2
    vss_via2_x = plan.X_VSS - PAD / 2 + VIA / 2 + 0.005
    vss_via2_y = vss_pad_y + 0.09
    d.square(layers.VIA2, vss_via2_x, vss_via2_y, VIA)
    d.box(layers.METAL2, vss_via_x - 0.165, ptap_y - 0.1, vss_via_x + 0.165, vss_via2_y + 0.1)
    d.box(layers.METAL2, vss_via_x - 0.165, vss_via2_y - 0.1, vss_via2_x + VIA / 2 + 0.055, vss_via2_y + 0.1)
    d.square(layers.METAL3, plan.X_VSS, vss_pad_y, PAD)
    d.label(layers.METAL3, "VSS", plan.X_VSS, vss_pad_y)

    # WRP: each head up to the strap at the bottom
    strap_y = margin + STRAP / 2
    for cont_x, side in ((wrp1_cont_x, 1), (wrp2_cont_x, -1)):
        via_x = cont_x + side * 0.07
        d.box(layers.METAL1, cont_x - side * CONT / 2, wrp_cont_y - 0.13,
              cont_x + side * 0.27, wrp_cont_y + 0.13)
        d.square(layers.VIA1, via_x, wrp_cont_y, VIA)
        d.square(layers.VIA2, via_x + side * 0.05, strap_y, VIA)
        d.box(layers.METAL2, via_x - side * 0.1, strap_y - 0.1,
              via_x + side * 0.2, wrp_cont_y + VIA / 2 + 0.055)
    d.box(layers.METAL3, 0, margin, plan.PITCH, margin + STRAP)
    d.label(layers.METAL3, "WRP", centre, strap_y)

    # DB: head, inverter drains
    d.box(layers.METAL1, db_cont_x - CONT / 2 - M1_ENDCAP, head_cont_y - CONT / 2,
          finger_x + CONT / 2 + 0.05, head_cont_y + CONT / 2)
    d.box(layers.METAL1, finger_x - CONT / 2, head_cont_y - CONT / 2,
          pdrain_x + CONT / 2, pmos_y + CONT / 2 + M1_ENDCAP)

    # D: head up to a metal3 bar, which spans the block so that D can be brought in anywhere along it
    d_via_x = d_cont_x + 0.19
    d.box(layers.METAL1, d_cont_x - CONT / 2, head_cont_y - 0.13, d_via_x + VIA / 2 + 0.055, head_cont_y + 0.13)
    d.square(layers.VIA1, d_via_x, head_cont_y, VIA)
    d.square(layers.VIA2, d_via_x, head_cont_y, VIA)
    d.box(layers.METAL2, d_via_x - 0.25, head_cont_y - 0.2, d_via_x + 0.15, head_cont_y + 0.2)
    d.box(layers.METAL3, 0.2, head_cont_y - STRAP / 2, plan.PITCH - 0.2, head_cont_y + STRAP / 2)
    d.label(layers.METAL3, "D", d_via_x, head_cont_y)

    # vdd: source and tap, metal2 across to the pad
    d.box(layers.METAL1, psource_x - CONT / 2, pmos_y1, ntap_x + CONT / 2, pmos_y2)
    vdd_via_x = psource_x + 0.03
    d.square(layers.VIA1, vdd_via_x, pmos_y, VIA)
    d.square(layers.VIA2, plan.X_VDD, pmos_y, VIA)
    d.box(layers.METAL2, plan.X_VDD - 0.1, pmos_y1, vdd_via_x + 0.1, pmos_y2)
    d.square(layers.METAL3, plan.X_VDD, pmos_y, PAD)
    d.label(layers.METAL3, "VDD", plan.X_VDD, pmos_y)

    d.through_tracks(height)

    return cell, height


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
