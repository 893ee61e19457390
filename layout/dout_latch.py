import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layers  # noqa: E402
import plan  # noqa: E402
from sense_amp import (  # noqa: E402
    ACTIV_ENCLOSURE, CENTRE, CONT, CONT_PITCH, CONT_TO_GATE, ENDCAP, L_MIN, M1_PAD, M1_SPACE, M2_SPACE, M2_WIDTH,
    NWELL_ENCLOSURE, NWELL_TO_NACTIV, POLY_PAD, POLY_SPACE, PSD_ENCLOSURE, PSD_GATE_ENCLOSURE, PSD_TIE_ENCLOSURE,
    VIA, X_S, X_SB, X_STB, Sketch, supply_pad)

# device widths from cells/dout_latch.spice
W_INPUT_N = 3.0
W_INPUT_P = 1.0
W_STACK = 2.0
W_STORE_N = 0.3
W_STORE_P = 0.5
W_DRIVE_N = 0.8
W_DRIVE_P = 1.6

# Metal2 columns
TRACK_PITCH = M2_WIDTH + M2_SPACE
X_VDD_RAIL = X_S - 2 * TRACK_PITCH
X_STB_LATCH = X_S - TRACK_PITCH
X_SI, X_SBI = X_S, X_SB
X_QB = X_SB + TRACK_PITCH
X_VSS_RAIL = X_SB + 2 * TRACK_PITCH

# Rows put a supply contact on the centre line with a gate either side. The storage rows move their
# drains out so that they clear the cross-coupling contacts on Metal1.
GATE_INNER = CENTRE - CONT / 2 - CONT_TO_GATE
GATE_OUTER = GATE_INNER - L_MIN
X_DRAIN = GATE_OUTER - CONT_TO_GATE - CONT / 2
X_STORE = X_DRAIN - 0.09
STACK_GATE = GATE_OUTER - POLY_SPACE - L_MIN
X_STACK = STACK_GATE - CONT_TO_GATE - CONT / 2
X_DRIVE = CENTRE - L_MIN / 2 - CONT_TO_GATE - CONT / 2
VIA_PAD = VIA + 0.10


def mirror(x):
    return 2 * CENTRE - x


def row(sketch, y0, height, columns):
    """Active row from y0 with contact columns, each with its Metal1, at the given x; returns its top."""
    y1 = y0 + height
    sketch.box(layers.ACTIV, min(columns) - CONT / 2 - ACTIV_ENCLOSURE, y0, max(columns) + CONT / 2 + ACTIV_ENCLOSURE, y1)
    count = int((height - 2 * ACTIV_ENCLOSURE - CONT) / CONT_PITCH + 1e-6) + 1
    first = (y0 + y1) / 2 - (count - 1) * CONT_PITCH / 2
    ys = [round(first + index * CONT_PITCH, 4) for index in range(count)]
    for x in columns:
        for y in ys:
            sketch.rect(layers.CONT, x, y, CONT, CONT)
        sketch.box(layers.METAL1, x - CONT / 2, ys[0] - CONT / 2 - 0.05, x + CONT / 2, ys[-1] + CONT / 2 + 0.05)
    return y1


def gate(sketch, x, y0, y1):
    sketch.box(layers.GATPOLY, x, y0, x + L_MIN, y1)


def p_implant(sketch, x0, y0, x1, y1):
    """pSD over the active span x0..x1, y0..y1, clear of the gate ends by the implant rule."""
    sketch.box(layers.PSD, x0 - PSD_ENCLOSURE, y0 - PSD_GATE_ENCLOSURE, x1 + PSD_ENCLOSURE, y1 + PSD_GATE_ENCLOSURE)


def stacked_via(sketch, x, y):
    sketch.via1(x, y)
    sketch.track(layers.METAL2, x, y - 0.36, y + 0.36)
    sketch.via2(x, y)


def draw(layout, strobe_label=False):
    sketch = Sketch(layout, "dout_latch")
    margin = plan.EDGE_MARGIN
    width = plan.PITCH
    edge = CONT / 2 + ACTIV_ENCLOSURE

    # output driver XMPD in its own well, VDD left of the gate and DOUT right
    x_drive_sb = mirror(X_DRIVE)
    mpd_bottom = margin + NWELL_ENCLOSURE
    mpd_top = row(sketch, mpd_bottom, W_DRIVE_P, [X_DRIVE, x_drive_sb])
    p_implant(sketch, X_DRIVE - edge, mpd_bottom, x_drive_sb + edge, mpd_top)
    drive_well_top = mpd_top + NWELL_ENCLOSURE
    sketch.box(layers.NWELL, 0, margin, width, drive_well_top)
    mpd_y = round((mpd_bottom + mpd_top) / 2, 4)
    tap_x = X_VDD_RAIL + 0.13
    sketch.rect(layers.ACTIV, tap_x, mpd_y, 0.40, 0.32)
    sketch.rect(layers.CONT, tap_x, mpd_y, CONT, CONT)
    sketch.box(layers.METAL1, X_VDD_RAIL - 0.10, mpd_y - M1_PAD / 2, X_DRIVE + CONT / 2, mpd_y + M1_PAD / 2)
    sketch.via1(X_VDD_RAIL, mpd_y)
    stacked_via(sketch, x_drive_sb, mpd_y)

    # output gate contact between the wells, QB from its track
    mnd_bottom = drive_well_top + NWELL_TO_NACTIV
    drive_gate_y = round((mpd_top + mnd_bottom) / 2, 4)
    sketch.gate_contact(CENTRE, drive_gate_y)
    sketch.box(layers.METAL1, CENTRE - CONT / 2, drive_gate_y - M1_PAD / 2, X_QB + 0.105, drive_gate_y + M1_PAD / 2)
    sketch.via1(X_QB, drive_gate_y)

    # output driver XMND, DOUT left of the gate and VSS right, DOUT joined on Metal3
    mnd_top = row(sketch, mnd_bottom, W_DRIVE_N, [X_DRIVE, x_drive_sb])
    gate(sketch, CENTRE - L_MIN / 2, mpd_bottom - ENDCAP, mnd_top + ENDCAP)
    mnd_y = round((mnd_bottom + mnd_top) / 2, 4)
    sketch.box(layers.METAL1, x_drive_sb - CONT / 2, mnd_y - M1_PAD / 2, X_VSS_RAIL + 0.10, mnd_y + M1_PAD / 2)
    sketch.via1(X_VSS_RAIL, mnd_y)
    stacked_via(sketch, X_DRIVE, mnd_y)
    sketch.box(layers.METAL3, X_DRIVE - 0.10, mpd_y - 0.145, x_drive_sb + 0.10, mnd_y + 0.145)
    sketch.label(layers.METAL3, "DOUT", CENTRE, (mpd_y + mnd_y) / 2)

    # strobe bar under the set and reset stacks, contacted on the strobe track
    stb_bottom = mnd_top + ENDCAP + POLY_SPACE
    stb_y = stb_bottom + POLY_PAD / 2
    sketch.box(layers.GATPOLY, X_STB_LATCH - POLY_PAD / 2, stb_bottom, mirror(GATE_OUTER), stb_bottom + POLY_PAD)
    sketch.gate_contact(X_STB_LATCH, stb_y)
    sketch.via1(X_STB_LATCH, stb_y)
    sketch.rect(layers.METAL1, X_STB_LATCH, stb_y, 0.40, VIA_PAD)

    # SI and SBI gate contacts of XMNR1 and XMNS1
    inputs_y = stb_y + POLY_PAD + POLY_SPACE
    x_si_contact = STACK_GATE + L_MIN - POLY_PAD / 2
    for x_contact, x_track in ((x_si_contact, X_SI), (mirror(x_si_contact), X_SBI)):
        sketch.gate_contact(x_contact, inputs_y)
        sketch.box(layers.METAL1, min(x_contact, x_track), inputs_y - M1_PAD / 2, max(x_contact, x_track), inputs_y + M1_PAD / 2)
        sketch.via1(x_track, inputs_y)

    # set and reset stacks Q, XMNR1, NR, XMNR2, VSS, XMNS2, NS, XMNS1, QB
    stack_bottom = inputs_y + 0.31
    stack_top = row(sketch, stack_bottom, W_STACK, [X_STACK, CENTRE, mirror(X_STACK)])
    for x in (STACK_GATE, mirror(STACK_GATE) - L_MIN):
        gate(sketch, x, inputs_y, stack_top + ENDCAP)
    for x in (GATE_OUTER, mirror(GATE_OUTER) - L_MIN):
        gate(sketch, x, stb_bottom, stack_top + ENDCAP)
    stack_y = round((stack_bottom + stack_top) / 2, 4)
    sketch.via1(mirror(X_STACK), stack_y)
    sketch.track(layers.METAL2, X_QB, drive_gate_y - 0.145, stack_y + 0.145)

    # VSS pad between the stacks and the storage pair
    store_n_bottom = stack_top + 0.60
    vss_y = round((stack_top + store_n_bottom) / 2, 4)
    stacked_via(sketch, CENTRE, vss_y)
    sketch.via2(X_VSS_RAIL, vss_y)
    supply_pad(sketch, "VSS", plan.X_VSS, X_VSS_RAIL, vss_y)
    for x_low, x_high in ((X_STACK, X_STORE), (mirror(X_STORE), mirror(X_STACK))):
        sketch.box(layers.METAL1, x_low - CONT / 2, stack_top - 0.40, x_high + CONT / 2, store_n_bottom + 0.20)
    sketch.box(layers.METAL1, CENTRE - CONT / 2, stack_top - 0.20, CENTRE + CONT / 2, store_n_bottom + 0.20)

    # storage pair, XMNQ and XMNQB below, XMPQ and XMPQB above, gates cross-coupled between the rows
    store_n_top = row(sketch, store_n_bottom, W_STORE_N, [X_STORE, CENTRE, mirror(X_STORE)])
    cross_low = store_n_top + 0.31
    cross_high = cross_low + M1_PAD + M1_SPACE
    store_p_bottom = round(cross_high + 0.22, 4)
    store_p_top = row(sketch, store_p_bottom, W_STORE_P, [X_STORE, CENTRE, mirror(X_STORE)])
    for x in (GATE_OUTER, mirror(GATE_OUTER) - L_MIN):
        gate(sketch, x, store_n_bottom - ENDCAP, store_p_top + ENDCAP)
    x_gate_qb = GATE_OUTER + L_MIN / 2
    x_gate_q = mirror(x_gate_qb)
    sketch.gate_contact(x_gate_qb, cross_high)
    sketch.box(layers.METAL1, x_gate_qb - CONT / 2, cross_high - M1_PAD / 2, mirror(X_STORE) + CONT / 2, cross_high + M1_PAD / 2)
    sketch.gate_contact(x_gate_q, cross_low)
    sketch.box(layers.METAL1, X_STORE - CONT / 2, cross_low - M1_PAD / 2, x_gate_q + CONT / 2, cross_low + M1_PAD / 2)
    for x in (X_STORE, mirror(X_STORE)):
        sketch.box(layers.METAL1, x - CONT / 2, store_n_bottom + 0.05, x + CONT / 2, store_p_top - 0.05)

    # VDD pad and well tap between the storage and input rows
    input_p_bottom = store_p_top + 0.60
    vdd_y = round((store_p_top + input_p_bottom) / 2, 4)
    sketch.rect(layers.ACTIV, X_VDD_RAIL + 0.03, vdd_y, 0.30, 0.42)
    sketch.rect(layers.CONT, X_VDD_RAIL + 0.03, vdd_y, CONT, CONT)
    sketch.box(layers.METAL1, X_VDD_RAIL - 0.10, vdd_y - M1_PAD / 2, CENTRE + CONT / 2, vdd_y + M1_PAD / 2)
    sketch.box(layers.METAL1, CENTRE - CONT / 2, store_p_top - 0.20, CENTRE + CONT / 2, input_p_bottom + 0.20)
    sketch.via1(X_VDD_RAIL, vdd_y)
    sketch.via2(X_VDD_RAIL, vdd_y)
    supply_pad(sketch, "VDD", plan.X_VDD, X_VDD_RAIL, vdd_y)
    sketch.track(layers.METAL2, X_VDD_RAIL, mpd_y - 0.145, vdd_y + 0.145)

    # input inverters XMPS and XMPSB, then XMNS and XMNSB on the same S and SB gates
    input_p_top = row(sketch, input_p_bottom, W_INPUT_P, [X_DRAIN, CENTRE, mirror(X_DRAIN)])
    p_implant(sketch, X_STORE - edge, store_p_bottom, mirror(X_STORE) + edge, input_p_top)
    well_top = input_p_top + NWELL_ENCLOSURE
    sketch.box(layers.NWELL, 0, store_p_bottom - NWELL_ENCLOSURE, width, well_top)
    input_n_bottom = well_top + NWELL_TO_NACTIV
    input_n_top = row(sketch, input_n_bottom, W_INPUT_N, [X_DRAIN, CENTRE, mirror(X_DRAIN)])
    for x, x_track in ((X_DRAIN, X_SI), (mirror(X_DRAIN), X_SBI)):
        sketch.box(layers.METAL1, x - CONT / 2, input_p_top - 0.20, x + CONT / 2, input_n_bottom + 0.20)
        sketch.box(layers.METAL1, min(x, x_track) - CONT / 2, well_top - M1_PAD / 2, max(x, x_track), well_top + M1_PAD / 2)
        sketch.via1(x_track, well_top)
        sketch.track(layers.METAL2, x_track, inputs_y - 0.145, well_top + 0.145)

    # S and SB gate contacts above the NMOS row, clear of its drain columns
    sense_y = input_n_top + 0.31
    for x, x_track, outward in ((GATE_OUTER, X_S, -1), (mirror(GATE_OUTER) - L_MIN, X_SB, 1)):
        gate(sketch, x, input_p_bottom - ENDCAP, sense_y)
        sketch.gate_contact(x_track, sense_y)
        sketch.via1(x_track, sense_y)
        inner = x_track + outward * (VIA + 0.02) / 2
        sketch.box(layers.METAL1, inner, sense_y - VIA_PAD / 2, inner + outward * 0.19, sense_y + VIA_PAD / 2)

    # substrate tie and VSS rail on top, joined to the VSS column on the right
    tie_y = sense_y + 0.46
    tie_x0, tie_x1 = 0.30, width - 0.30
    sketch.rect(layers.ACTIV, CENTRE, tie_y, tie_x1 - tie_x0, 0.30)
    sketch.rect(layers.PSD, CENTRE, tie_y, tie_x1 - tie_x0 + 2 * PSD_TIE_ENCLOSURE, 0.30 + 2 * PSD_TIE_ENCLOSURE)
    sketch.contact_row(tie_x0, tie_x1, tie_y)
    sketch.box(layers.METAL1, tie_x0, tie_y - M1_PAD / 2, X_VSS_RAIL + 0.105, tie_y + M1_PAD / 2)
    sketch.box(layers.METAL1, CENTRE - CONT / 2, input_n_top - 0.20, CENTRE + CONT / 2, tie_y)
    sketch.via1(X_VSS_RAIL, tie_y)
    sketch.track(layers.METAL2, X_VSS_RAIL, mnd_y - 0.145, tie_y + 0.145)
    height = round(tie_y + 0.15 + PSD_TIE_ENCLOSURE + margin, 4)

    # The strobe enters on the centre track and steps over S to its own track on Metal3. A matching
    # stub beside SB keeps the strobe's coupling to S and SB equal.
    jump_y = tie_y - 0.14
    sketch.track(layers.METAL2, X_STB, jump_y - 0.145, height)
    sketch.box(layers.METAL3, X_STB_LATCH - 0.105, jump_y - 0.145, mirror(X_STB_LATCH) + 0.105, jump_y + 0.145)
    for x in (X_STB_LATCH, X_STB, mirror(X_STB_LATCH)):
        sketch.via2(x, jump_y)
    sketch.track(layers.METAL2, X_STB_LATCH, stb_y - 0.145, jump_y + 0.145)
    sketch.track(layers.METAL2, mirror(X_STB_LATCH), jump_y + 0.145 - 0.72, jump_y + 0.145)

    # seam tracks from the top edge
    # In the column the strobe pin is the strap in sense_amp, so STB is labelled here only when the
    # latch is written alone, for its own LVS.
    for name, x in (("S", X_S), ("SB", X_SB)):
        sketch.track(layers.METAL2, x, sense_y - 0.145, height)
        sketch.label(layers.METAL2, name, x, height - margin)
    if strobe_label:
        sketch.label(layers.METAL2, "STB", X_STB, height - margin)
    return sketch.cell, height


if __name__ == "__main__":
    target = db.Layout()
    target.dbu = 0.001
    draw(target, strobe_label=True)
    target.write(sys.argv[1])
