import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layers  # noqa: E402
import plan  # noqa: E402

# front-end rules
CONT = 0.16
CONT_PITCH = 0.34
ACTIV_ENCLOSURE = 0.07
CONT_TO_GATE = 0.11
POLY_CONT_TO_ACTIV = 0.14
POLY_PAD = 0.30
ENDCAP = 0.18
POLY_TO_ACTIV = 0.07
ACTIV_SPACE = 0.21
NWELL_ENCLOSURE = 0.31
NWELL_TO_NACTIV = 0.31
TAP_ENCLOSURE = 0.24
PSD_ENCLOSURE = 0.18
PSD_TIE_ENCLOSURE = 0.03
PSD_GATE_ENCLOSURE = 0.30
PSD_TO_NACTIV = 0.18
POLY_SPACE = 0.18
END_REGION = ACTIV_ENCLOSURE + CONT + CONT_TO_GATE
MID_REGION = 2 * CONT_TO_GATE + CONT

# back-end rules
VIA = 0.19
M1_PAD = 0.26
M1_SPACE = 0.18
LONE_PAD = 0.43
VIA_MERGE_GAP = 0.23
M2_WIDTH = plan.TRACK_WIDTH
M2_SPACE = 0.21
M3_WIDE_SPACE = 0.24

# input pair: the gap between its two strips holds a gate contact of each, 0.18 apart in poly; the NWell of
# the restoring pair keeps well away from the pair
PAIR_GAP = 0.93
NWELL_TO_PAIR = 3.20

# device sizes from cells/sense_amp.spice
L_MIN = 0.13
L_PAIR = 0.34
L_LOAD = 0.15
W_PAIR_FINGER = 0.75
W_TAIL = 1.5
W_LOAD = 2.0
W_PRECHARGE = 0.40
W_ISOLATION = 0.60

# two dummy gates past each end of the pair's strips, and the room that they take to the next active
DUMMIES = 2
DUMMY_SPAN = 2 * POLY_TO_ACTIV + DUMMIES * L_PAIR + (DUMMIES - 1) * MID_REGION

# column tracks, sense nodes either side of the centre line, strobe on it
CENTRE = plan.PITCH / 2
X_S = CENTRE - M2_WIDTH - M2_SPACE
X_SB = CENTRE + M2_WIDTH + M2_SPACE
X_STB = CENTRE


def nm(value):
    units = round(value * 1000)
    if abs(value * 1000 - units) > 1e-6 or units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Sketch:
    """A cell drawn from rectangles given in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(value, 4) for value in (x0, y0, x1, y1))
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        if min(shape.width(), shape.height()) % 10:
            raise ValueError(f"{shape} is not on the 10 nm width grid")
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, text, x, y):
        shapes = self.cell.shapes(self.layout.layer(*layers.TEXT[metal]))
        shapes.insert(db.Text(text, db.Trans(nm(round(x, 4)), nm(round(y, 4)))))

    def contact(self, x, y, pad=True):
        """Contact with a Metal1 pad whose end caps run along y."""
        self.rect(layers.CONT, x, y, CONT, CONT)
        if pad:
            self.rect(layers.METAL1, x, y, CONT, M1_PAD)

    def contact_row(self, x0, x1, y):
        """As many contacts as fit across the active span x0..x1, centred; returns their x."""
        inner = x1 - x0 - 2 * ACTIV_ENCLOSURE
        count = int((inner - CONT) / CONT_PITCH + 1e-6) + 1
        first = (x0 + x1) / 2 - (count - 1) * CONT_PITCH / 2
        centres = [round(first + index * CONT_PITCH, 4) for index in range(count)]
        for x in centres:
            self.contact(x, y, pad=False)
        return centres

    def strap(self, x0, x1, y):
        self.box(layers.METAL1, x0, y - M1_PAD / 2, x1, y + M1_PAD / 2)

    def gate_contact(self, x, y):
        self.rect(layers.GATPOLY, x, y, POLY_PAD, POLY_PAD)
        self.contact(x, y)

    def via1(self, x, y, pad=VIA + 0.10):
        """Via1 with end caps along y on both metals; pad is the Metal1 height."""
        self.rect(layers.VIA1, x, y, VIA, VIA)
        self.rect(layers.METAL1, x, y, VIA + 0.02, pad)
        self.rect(layers.METAL2, x, y, VIA + 0.01, VIA + 0.10)

    def via2(self, x, y):
        self.rect(layers.VIA2, x, y, VIA, VIA)
        self.rect(layers.METAL2, x, y, VIA + 0.01, VIA + 0.10)
        self.rect(layers.METAL3, x, y, VIA + 0.01, VIA + 0.10)

    def track(self, layer, x, y0, y1, width=M2_WIDTH):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def strip(self, x0, x1, y, heights):
        """A vertical diffusion strip with horizontal gates; heights of its diffusion and gate rows
        bottom up; returns the (bottom, top) of each row."""
        spans = []
        for height in heights:
            spans.append((round(y, 4), round(y + height, 4)))
            y += height
        self.box(layers.ACTIV, x0, spans[0][0], x1, spans[-1][1])
        return spans


def supply_pad(sketch, name, x_centre, x_via, y):
    """Metal3 pad under a Metal4 supply line, wide enough to reach a via2 at x_via."""
    half = max(0.3, abs(x_via - x_centre) + VIA / 2 + 0.005)
    sketch.box(layers.METAL3, x_centre - half, y - 0.3, x_centre + half, y + 0.3)
    sketch.label(layers.METAL3, name, x_centre, y)


def input_pair(sketch, bottom):
    """The input pair from y = bottom up; returns the y of its top and of its lowest TAIL row."""
    # Cross-coupled quad: two strips, A A B B on the left and B B A A on the right from the bottom up,
    # where A is XMNL (gate SB, drain S) and B is XMNR (gate S, drain SB). Each device then has a finger
    # pair in each strip at mirrored heights, so that strip-end and well-edge stress and linear gradients
    # fall on A and B alike. The strips end on TAIL, and their dummy gates lie on field oxide past the
    # strip ends: a dummy on the diffusion would hang on TAIL, which the pair recharges from S and SB in
    # every precharge, and the extra charge left the last read's low node short at the next sensing.
    # The wiring is the mirror image of itself with S and SB exchanged, so that both see the same load.
    end = [("TAIL", END_REGION)]
    fingers = {"left": ["A", "S", "A", "TAIL", "B", "SB", "B"], "right": ["B", "SB", "B", "TAIL", "A", "S", "A"]}
    contacted_inside = {"left": "B", "right": "A"}
    gate_net = {"A": "SB", "B": "S"}
    half_gap = PAIR_GAP / 2
    strips = {"left": (CENTRE - half_gap - W_PAIR_FINGER, CENTRE - half_gap),
              "right": (CENTRE + half_gap, CENTRE + half_gap + W_PAIR_FINGER)}
    reach = POLY_CONT_TO_ACTIV + CONT / 2
    found = {}
    for side, (x0, x1) in strips.items():
        rows = end + [(kind, L_PAIR if kind in "AB" else MID_REGION) for kind in fingers[side]] + end[::-1]
        spans = sketch.strip(x0, x1, bottom, [height for _, height in rows])
        outer, inner = (x0 - reach, x1 + reach) if side == "left" else (x1 + reach, x0 - reach)
        ys = []
        for index, ((kind, _), (low, high)) in enumerate(zip(rows, spans)):
            y = (low + high) / 2
            if index == 0:
                y = low + ACTIV_ENCLOSURE + CONT / 2
            elif index == len(rows) - 1:
                y = high - ACTIV_ENCLOSURE - CONT / 2
            y = round(y, 4)
            ys.append(y)
            if kind in ("A", "B"):
                contact = inner if kind == contacted_inside[side] else outer
                if contact < x0:
                    sketch.box(layers.GATPOLY, contact - POLY_PAD / 2, low, x1 + ENDCAP, high)
                else:
                    sketch.box(layers.GATPOLY, x0 - ENDCAP, low, contact + POLY_PAD / 2, high)
                sketch.gate_contact(contact, y)
            else:
                columns = sketch.contact_row(x0, x1, y)
                sketch.strap(columns[0] - CONT / 2 - 0.05, columns[-1] + CONT / 2 + 0.05, y)
        found[side] = {"outer": outer, "inner": inner, "kinds": [kind for kind, _ in rows], "ys": ys, "x": (x0, x1),
                       "rows": rows}

    def wire(x, y0, y1):
        half = (VIA + 0.02) / 2
        sketch.box(layers.METAL1, x - half, min(y0, y1), x + half, max(y0, y1))

    for side, strip in found.items():
        x0, x1 = strip["x"]
        rows = strip["rows"]
        x_strap = (x0 + x1) / 2
        at = lambda *wanted: [y for kind, y in zip(strip["kinds"], strip["ys"]) if kind in wanted]

        def extend(y, x):
            sketch.box(layers.METAL1, min(x, x_strap) - CONT / 2, y - M1_PAD / 2, max(x, x_strap) + CONT / 2, y + M1_PAD / 2)

        # dummy gates at the finger pitch beyond each end, clear of the diffusion
        tails = at("TAIL")
        first, last = bottom, bottom + sum(height for _, height in rows)
        for step in range(DUMMIES):
            low = first - POLY_TO_ACTIV - L_PAIR - step * (L_PAIR + MID_REGION)
            high = last + POLY_TO_ACTIV + step * (L_PAIR + MID_REGION)
            for y in (low, high):
                sketch.box(layers.GATPOLY, x0 - ENDCAP, y, x1 + ENDCAP, y + L_PAIR)

        # each device's gates and the strip's row of the same net on one wire beside the strip, as wide as
        # the Via1 pads that it carries
        for kind in "AB":
            x = strip["inner"] if kind == contacted_inside[side] else strip["outer"]
            ys = at(kind, gate_net[kind])
            wire(x, min(ys), max(ys))
            extend(at(gate_net[kind])[0], x)

        # TAIL rows of the strip joined on Metal2
        x_tail = x0 + 0.275 if side == "left" else x1 - 0.275
        sketch.track(layers.METAL2, x_tail, tails[0] - 0.145, tails[-1] + 0.145)
        for y in tails:
            sketch.via1(x_tail, y, M1_PAD)

    # S joins the left strip's inner wire to the right strip's outer one on Metal3, and SB the right strip's
    # inner wire to the left strip's outer one; each seam track lands on its own bridge. The bridges lie
    # over drain rows, not gates, and both span the pair, so that metal covers A and B alike.
    left, right = found["left"], found["right"]
    drains = [y for kind, y in zip(left["kinds"], left["ys"]) if kind in ("S", "SB")]
    for x_inner, x_far, x_seam, y in ((left["inner"], right["outer"], X_S, drains[0]),
                                       (right["inner"], left["outer"], X_SB, drains[1])):
        for x in (x_inner, x_far):
            sketch.via1(x, y)
            sketch.via2(x, y)
        sketch.track(layers.METAL2, x_far, y - 0.36, y + 0.36)
        sketch.box(layers.METAL2, min(x_inner, x_seam) - M2_WIDTH / 2, y - 0.145, max(x_inner, x_seam) + M2_WIDTH / 2, y + 0.145)
        sketch.box(layers.METAL3, left["outer"] - 0.105, y - 0.145, right["outer"] + 0.105, y + 0.145)

    top = max(strip["ys"][-1] for strip in found.values()) + ACTIV_ENCLOSURE + CONT / 2
    return round(top, 4), left["ys"][0]


def draw(layout):
    sketch = Sketch(layout, "sense_amp")
    margin = plan.EDGE_MARGIN
    width = plan.PITCH

    # strobe strap, substrate tie and VSS rail
    stb_y = margin + 0.15
    sketch.box(layers.METAL3, 0, margin, width, margin + 0.30)
    sketch.label(layers.METAL3, "STB", CENTRE, stb_y)
    tie_y = margin + 0.20
    tie_x0, tie_x1 = 0.30, width - 0.30
    sketch.rect(layers.ACTIV, CENTRE, tie_y, tie_x1 - tie_x0, 0.30)
    sketch.rect(layers.PSD, CENTRE, tie_y, tie_x1 - tie_x0 + 2 * PSD_TIE_ENCLOSURE, 0.30 + 2 * PSD_TIE_ENCLOSURE)
    sketch.contact_row(tie_x0, tie_x1, tie_y)
    sketch.strap(tie_x0, tie_x1, tie_y)

    # tail device, VSS below the STB gate and TAIL above
    strip_x0, strip_x1 = CENTRE - W_TAIL / 2, CENTRE + W_TAIL / 2
    tail_bottom = tie_y + 0.15 + PSD_TIE_ENCLOSURE + PSD_TO_NACTIV
    tail = sketch.strip(strip_x0, strip_x1, tail_bottom, [END_REGION, L_MIN, END_REGION])
    vss_y = tail[0][0] + ACTIV_ENCLOSURE + CONT / 2
    tail_y = tail[2][1] - ACTIV_ENCLOSURE - CONT / 2
    columns = sketch.contact_row(strip_x0, strip_x1, vss_y)
    sketch.contact_row(strip_x0, strip_x1, tail_y)
    strap_x0, strap_x1 = columns[0] - CONT / 2 - 0.05, columns[-1] + CONT / 2 + 0.05
    sketch.box(layers.METAL1, strap_x0, tie_y, strap_x1, vss_y + M1_PAD / 2)
    sketch.strap(strap_x0, strap_x1, tail_y)

    # tail gate contacted at both ends so that S and SB see the same strobe wiring
    x_left_contact = strip_x0 - POLY_CONT_TO_ACTIV - CONT / 2
    x_right_contact = strip_x1 + POLY_CONT_TO_ACTIV + CONT / 2
    gate_y = (tail[1][0] + tail[1][1]) / 2
    sketch.box(layers.GATPOLY, x_left_contact, tail[1][0], x_right_contact, tail[1][1])
    for x in (x_left_contact, x_right_contact):
        sketch.gate_contact(x, gate_y)
        sketch.via1(x, gate_y, LONE_PAD)
        sketch.via2(x, stb_y)
        sketch.track(layers.METAL2, x, stb_y, gate_y)
    sketch.track(layers.METAL2, X_STB, 0, stb_y + 0.36)
    sketch.via2(X_STB, stb_y)

    # VSS pad, reached from the tie rail outside the strobe contacts
    x_vss_stack = x_right_contact + M2_WIDTH + M2_SPACE + 0.02
    vss_pad_y = stb_y + 0.15 + M3_WIDE_SPACE + 0.30
    sketch.box(layers.METAL1, x_vss_stack - 0.195, tie_y - M1_PAD / 2, x_vss_stack + 0.105, tie_y + M1_PAD / 2)
    sketch.via1(x_vss_stack, tie_y)
    sketch.track(layers.METAL2, x_vss_stack, tie_y - 0.145, vss_pad_y + 0.145)
    sketch.via2(x_vss_stack, vss_pad_y)
    supply_pad(sketch, "VSS", plan.X_VSS, x_vss_stack, vss_pad_y)

    # input pair, its lowest TAIL rows joined to the tail's drain at the ends of its strap
    pair_top, pair_tail = input_pair(sketch, tail[2][1] + DUMMY_SPAN)
    for x0 in (strap_x0, strap_x1 - 0.20):
        sketch.box(layers.METAL1, x0, tail_y, x0 + 0.20, pair_tail)

    # NWell tap, VDD pad
    nwell_bottom = pair_top + NWELL_TO_PAIR
    tap_y = nwell_bottom + TAP_ENCLOSURE + 0.15
    sketch.rect(layers.ACTIV, CENTRE, tap_y, 0.80, 0.30)
    taps = sketch.contact_row(CENTRE - 0.40, CENTRE + 0.40, tap_y)
    sketch.strap(taps[0] - CONT / 2 - 0.05, taps[-1] + CONT / 2 + 0.05, tap_y)
    sketch.via1(CENTRE, tap_y)
    sketch.via2(CENTRE, tap_y)
    supply_pad(sketch, "VDD", plan.X_VDD, CENTRE, tap_y)

    # restoring pair S, XMPL (gate SB), VDD, XMPR (gate S), SB from the bottom up
    load_x0, load_x1 = CENTRE - W_LOAD / 2, CENTRE + W_LOAD / 2
    load = sketch.strip(load_x0, load_x1, tap_y + 0.15 + ACTIV_SPACE, [END_REGION, L_LOAD, MID_REGION, L_LOAD, END_REGION])
    load_s = load[0][0] + ACTIV_ENCLOSURE + CONT / 2
    load_vdd = (load[2][0] + load[2][1]) / 2
    load_sb = load[4][1] - ACTIV_ENCLOSURE - CONT / 2
    for y in (load_vdd, load_sb):
        sketch.contact_row(load_x0, load_x1, y)
    columns = sketch.contact_row(load_x0, load_x1, load_s)
    x_load_left = load_x0 - POLY_CONT_TO_ACTIV - CONT / 2
    x_load_right = load_x1 + POLY_CONT_TO_ACTIV + CONT / 2
    inner_x0, inner_x1 = columns[0] - CONT / 2, columns[-1] + CONT / 2
    sketch.strap(x_load_left - CONT / 2, inner_x1, load_s)
    sketch.strap(inner_x0, inner_x1, load_vdd)
    sketch.strap(inner_x0, x_load_right + CONT / 2, load_sb)
    mpl_y = (load[1][0] + load[1][1]) / 2
    mpr_y = (load[3][0] + load[3][1]) / 2
    sketch.box(layers.GATPOLY, load_x0 - ENDCAP, load[1][0], x_load_right, load[1][1])
    sketch.gate_contact(x_load_right, mpl_y)
    sketch.box(layers.GATPOLY, x_load_left, load[3][0], load_x1 + ENDCAP, load[3][1])
    sketch.gate_contact(x_load_left, mpr_y)
    sketch.box(layers.METAL1, x_load_right - CONT / 2, mpl_y - M1_PAD / 2, x_load_right + CONT / 2, load_sb)
    sketch.box(layers.METAL1, x_load_left - CONT / 2, load_s, x_load_left + CONT / 2, mpr_y + M1_PAD / 2)
    sketch.via1(X_S, load_s)
    sketch.via1(CENTRE, load_vdd)
    sketch.via1(X_SB, load_sb)

    # precharge row S, XMPPL, VDD, XMPPR, SB, gates joined above and contacted at both ends
    pre_bottom = load[4][1] + POLY_TO_ACTIV + ENDCAP
    pre_top = pre_bottom + W_PRECHARGE
    pre_y = (pre_bottom + pre_top) / 2
    gate_left = CENTRE - CONT / 2 - CONT_TO_GATE - L_MIN
    gate_right = CENTRE + CONT / 2 + CONT_TO_GATE
    x_pre_s = gate_left - CONT_TO_GATE - CONT / 2
    x_pre_sb = 2 * CENTRE - x_pre_s
    sketch.box(layers.ACTIV, x_pre_s - CONT / 2 - ACTIV_ENCLOSURE, pre_bottom, x_pre_sb + CONT / 2 + ACTIV_ENCLOSURE, pre_top)
    for x in (x_pre_s, CENTRE, x_pre_sb):
        sketch.contact(x, pre_y)
    # The VDD via sits above the row, because Magic merges via cuts less than 0.23 apart into one
    # and would short VDD to S and SB.
    vdd_via_y = pre_y + VIA + VIA_MERGE_GAP
    for x in (X_S, X_SB):
        sketch.via1(x, pre_y, LONE_PAD)
    sketch.box(layers.METAL1, CENTRE - CONT / 2, pre_y - M1_PAD / 2, CENTRE + CONT / 2, vdd_via_y)
    sketch.via1(CENTRE, vdd_via_y)
    sketch.box(layers.METAL1, x_pre_s - CONT / 2, pre_y - M1_PAD / 2, X_S, pre_y + M1_PAD / 2)
    sketch.box(layers.METAL1, X_SB, pre_y - M1_PAD / 2, x_pre_sb + CONT / 2, pre_y + M1_PAD / 2)
    bar_bottom = pre_top + ENDCAP
    bar_y = bar_bottom + POLY_PAD / 2
    x_spre = x_pre_s - CONT / 2 - M1_SPACE - (VIA + 0.02) / 2
    for x in (gate_left, gate_right):
        sketch.box(layers.GATPOLY, x, pre_bottom - ENDCAP, x + L_MIN, bar_bottom)
    sketch.box(layers.GATPOLY, x_spre - POLY_PAD / 2, bar_bottom, 2 * CENTRE - x_spre + POLY_PAD / 2, bar_bottom + POLY_PAD)
    for x in (x_spre, 2 * CENTRE - x_spre):
        sketch.gate_contact(x, bar_y)
        sketch.via1(x, bar_y, LONE_PAD)
        sketch.track(layers.METAL2, x, bar_y - 0.36, bar_y + 0.36)
        sketch.via2(x, bar_y)
    sketch.box(layers.METAL3, 0, bar_y - 0.15, width, bar_y + 0.15)
    sketch.label(layers.METAL3, "SPRE_N", CENTRE, bar_y)
    sketch.track(layers.METAL2, CENTRE, tap_y - 0.145, vdd_via_y + 0.145)

    # equaliser, gate hanging from the precharge bar
    eq_bottom = bar_bottom + POLY_PAD + ENDCAP
    eq_top = eq_bottom + W_PRECHARGE
    eq_y = (eq_bottom + eq_top) / 2
    sketch.box(layers.ACTIV, X_S - CONT / 2 - ACTIV_ENCLOSURE, eq_bottom, X_SB + CONT / 2 + ACTIV_ENCLOSURE, eq_top)
    sketch.box(layers.GATPOLY, CENTRE - L_MIN / 2, bar_bottom, CENTRE + L_MIN / 2, eq_top + ENDCAP)
    for x in (X_S, X_SB):
        sketch.contact(x, eq_y)
        sketch.via1(x, eq_y, LONE_PAD)

    # isolation devices, gates joined above
    iso_bottom = eq_top + ACTIV_SPACE
    iso_top = iso_bottom + W_ISOLATION
    iso_y = (iso_bottom + iso_top) / 2
    x_bl = max(plan.X_BL, NWELL_ENCLOSURE + ACTIV_ENCLOSURE + CONT / 2)
    x_blb = 2 * CENTRE - x_bl
    iso_gate = (x_bl + X_S - L_MIN) / 2
    for x0, x1, gate in ((x_bl, X_S, iso_gate), (X_SB, x_blb, 2 * CENTRE - iso_gate - L_MIN)):
        sketch.box(layers.ACTIV, x0 - CONT / 2 - ACTIV_ENCLOSURE, iso_bottom, x1 + CONT / 2 + ACTIV_ENCLOSURE, iso_top)
        sketch.box(layers.GATPOLY, gate, iso_bottom - ENDCAP, gate + L_MIN, iso_top + ENDCAP)
        for x in (x0, x1):
            sketch.contact(x, iso_y)
    for x in (plan.X_BL, X_S, X_SB, plan.X_BLB):
        sketch.via1(x, iso_y, LONE_PAD)
    sketch.box(layers.METAL1, x_bl - CONT / 2, iso_y - M1_PAD / 2, plan.X_BL, iso_y + M1_PAD / 2)
    sketch.box(layers.METAL1, plan.X_BLB, iso_y - M1_PAD / 2, x_blb + CONT / 2, iso_y + M1_PAD / 2)
    sns_bottom = iso_top + ENDCAP
    sns_y = sns_bottom + POLY_PAD / 2
    sketch.box(layers.GATPOLY, iso_gate, sns_bottom, 2 * CENTRE - iso_gate, sns_bottom + POLY_PAD)
    sketch.gate_contact(CENTRE, sns_y)
    sketch.via1(CENTRE, sns_y)
    sketch.rect(layers.METAL1, CENTRE, sns_y, 0.40, VIA + 0.10)
    sns_pad = 0.38
    sketch.rect(layers.METAL2, CENTRE, sns_y, sns_pad, sns_pad)
    sketch.via2(CENTRE, sns_y)
    sketch.box(layers.METAL3, 0, sns_y - 0.15, width, sns_y + 0.15)
    sketch.label(layers.METAL3, "SNS_N", CENTRE, sns_y)
    height = round(sns_y + sns_pad / 2 + margin, 4)

    # wells and implant
    sketch.box(layers.NWELL, 0, nwell_bottom, width, iso_top + NWELL_ENCLOSURE)
    sketch.box(layers.PSD, 0, load[0][0] - PSD_ENCLOSURE, width, iso_top + PSD_GATE_ENCLOSURE)

    # bitlines from the top edge, sense nodes down to the bottom edge
    for name, x in (("BL", plan.X_BL), ("BLB", plan.X_BLB)):
        sketch.track(layers.METAL2, x, iso_y - 0.145, height)
        sketch.label(layers.METAL2, name, x, height - margin)
    for name, x in (("S", X_S), ("SB", X_SB)):
        sketch.track(layers.METAL2, x, 0, iso_y + 0.145)
        sketch.label(layers.METAL2, name, x, tail_y)
    return sketch.cell, height


if __name__ == "__main__":
    target = db.Layout()
    target.dbu = 0.001
    draw(target)
    target.write(sys.argv[1])
