"""Two rules of the kit measured on a drawn layout: the latch-up tie distance (LU.b) and the spacing beside
wide metal lines.

LU.b: the largest distance from any part of an N+ active area outside an NWell to a substrate tie, found
as the least growth of the ties that covers every such area. The growth is a Minkowski sum with a 64-gon
around a circle, so the distance reads at most 0.2% high.

Wide metal: for each rule, the parts of a layer wider than the rule's width are found by shrinking and
growing the layer back, and their spacing to every other shape of the layer is measured where the two
run side by side for more than the rule's run. Notches inside one shape are not measured.

Under signoff the extracted netlist of the cell is given as well, and its ports must be the labels of the
layout measured, so that the figures belong to the circuit that the other benches simulate.
"""
import math
import os
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import layers  # noqa: E402

TOPMETAL2 = (134, 0)
LU_B_UM = 20.0
METALS = {"Metal1": layers.METAL1, "Metal2": layers.METAL2, "Metal3": layers.METAL3, "Metal4": layers.METAL4,
          "Metal5": (67, 0), "TopMetal2": TOPMETAL2}
# layers, width above which a line is wide, run above which the rule applies, least space (um)
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]
SEARCH_UM = 10.0      # spacing beyond this is reported as this


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    cell = layout.cell(cell_name) if cell_name else (tops[0] if len(tops) == 1 else None)
    if cell is None:
        raise LayoutError(f"{path}: no single top cell" if not cell_name else f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, dbu, points=64):
    # circumscribed polygon, so that growth by it reaches every point within radius
    scale = radius / math.cos(math.pi / points) / dbu
    return kdb.Polygon([kdb.Point(round(scale * math.cos(2 * math.pi * k / points)),
                                  round(scale * math.sin(2 * math.pi * k / points))) for k in range(points)])


def tie_distance(layout, cell, resolution=0.01):
    """Largest distance (um) from N+ active outside NWell to a contacted p+ tie."""
    active, psd = region(layout, cell, layers.ACTIV), region(layout, cell, layers.PSD)
    nwell, contacts = region(layout, cell, layers.NWELL), region(layout, cell, layers.CONT)
    nplus = active - psd - nwell
    ties = ((active & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise LayoutError("N+ active outside NWell and no substrate tie")
    dbu = layout.dbu
    covered = lambda radius: (nplus - ties.minkowski_sum(circle(radius, dbu))).is_empty()
    low, high = 0.0, resolution
    while not covered(high):
        low, high = high, 2 * high
    while high - low > resolution / 2:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def wide_spacing(layout, cell):
    """Least spacing (um) beside wide lines, and its margin to the rule, for each rule and layer."""
    dbu = layout.dbu
    results = []
    for names, width, run, space in WIDE_RULES:
        for name in names:
            metal = region(layout, cell, METALS[name])
            half = round((width / dbu + 1) / 2)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            least = SEARCH_UM
            for piece in metal.interacting(wide).each():
                part = wide & kdb.Region(piece)
                others = metal - kdb.Region(piece)
                pairs = part.separation_check(others, round(SEARCH_UM / dbu), min_projection=round(run / dbu) + 1)
                for pair in pairs.each():
                    least = min(least, pair.distance() * dbu)
            results.append((name, width, run, space, least, least - space))
    return results


def top_labels(layout, cell):
    names = set()
    for text_layer in layers.TEXT.values():
        index = layout.find_layer(*text_layer)
        if index is not None:
            names |= {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    return names


def check_ports(layout, cell, netlist):
    """The extracted netlist's ports of the cell must be the labels of the layout measured here."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read {netlist}: {error.strerror}") from None
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    ports = next((words[2:] for words in heads if words[1] == cell.name), None)
    if ports is None:
        raise LayoutError(f"{netlist} has no subcircuit {cell.name}")
    labels = top_labels(layout, cell)
    if set(ports) != labels:
        raise LayoutError(f"ports of {cell.name} in {netlist} differ from the labels of the layout: "
                          f"{sorted(set(ports) ^ labels)}")


def measure(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    if netlist:
        check_ports(layout, cell, netlist)
    distance = tie_distance(layout, cell)
    spacing = wide_spacing(layout, cell)
    margin = min((item[5] for item in spacing), default=SEARCH_UM)
    return distance, spacing, margin


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: layout_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        distance, spacing, margin = measure(*arguments, netlist=os.environ.get("SIGNOFF_NETLIST"))
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for name, width, run, space, least, _ in spacing:
        print(f"# {name}: lines wider than {width} um over a run above {run} um: least space {least:.3f} um "
              f"against {space} um")
    print(f"lu_b_distance_um = {distance:.3f}")
    print(f"wide_metal_margin_um = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
