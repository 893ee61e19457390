"""Tie distance and wide-metal spacing on small layouts drawn here with known answers."""
import sys
from pathlib import Path

import pytest

import klayout.db as kdb
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import layers  # noqa: E402
import layout_rules  # noqa: E402


def gds(tmp_path, shapes, name="test.gds"):
    """shapes: (layer, x1, y1, x2, y2) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def nplus(x, y, size=1.0):
    return [(layers.ACTIV, x, y, x + size, y + size)]


def tie(x, y):
    return [(layers.ACTIV, x, y, x + 1, y + 1), (layers.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (layers.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def test_distance_to_the_far_side_of_the_area(tmp_path):
    distance, _, _ = layout_rules.measure(gds(tmp_path, nplus(0, 0) + tie(16, 0)))
    assert distance == pytest.approx(16.0, abs=0.05)


def test_the_farthest_area_counts_in_either_order(tmp_path):
    near_first = nplus(10, 0) + nplus(-24, 0) + tie(12, 0)
    far_first = nplus(-24, 0) + nplus(10, 0) + tie(12, 0)
    for shapes in (near_first, far_first):
        distance, _, _ = layout_rules.measure(gds(tmp_path, shapes))
        assert distance == pytest.approx(36.0, abs=0.05)


def test_diagonal_distance_is_euclidean(tmp_path):
    distance, _, _ = layout_rules.measure(gds(tmp_path, nplus(0, 0, 0.2) + tie(12.2, 16.2)))
    assert distance == pytest.approx((12.2 ** 2 + 16.2 ** 2) ** 0.5, abs=0.1)


def test_areas_in_a_well_and_p_plus_are_not_n_plus(tmp_path):
    shapes = nplus(0, 0) + [(layers.NWELL, -1, -1, 2, 2)] + tie(5, 0) + tie(40, 0)
    distance, _, _ = layout_rules.measure(gds(tmp_path, shapes))
    assert distance == 0.0


def test_no_tie_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(gds(tmp_path, nplus(0, 0)))
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout" * 10)
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(garbled)
    assert layout_rules.main([str(garbled)]) == 1


def wide_line(layer=layers.METAL2, width=1.0):
    return [(layer, 0, 0, width, 5)]


def least(results, name):
    return min(item[4] for item in results if item[0] == name)


def test_space_beside_a_wide_line(tmp_path):
    shapes = wide_line() + [(layers.METAL2, 1.3, 0, 1.5, 5)] + tie(-30, -30)
    _, spacing, margin = layout_rules.measure(gds(tmp_path, shapes))
    assert least(spacing, "Metal2") == pytest.approx(0.3, abs=0.001)
    assert margin == pytest.approx(0.06, abs=0.001)
    shapes = wide_line() + [(layers.METAL2, 1.2, 0, 1.4, 5)] + tie(-30, -30)
    _, _, margin = layout_rules.measure(gds(tmp_path, shapes))
    assert margin == pytest.approx(-0.04, abs=0.001)


def test_the_nearer_neighbour_counts_on_either_side(tmp_path):
    for left, right in ((0.25, 0.3), (0.3, 0.25)):
        shapes = wide_line() + [(layers.METAL2, -left - 0.2, 0, -left, 5), (layers.METAL2, 1 + right, 0, 1.2 + right, 5)]
        _, spacing, _ = layout_rules.measure(gds(tmp_path, shapes + tie(-30, -30)))
        assert least(spacing, "Metal2") == pytest.approx(0.25, abs=0.001)


def test_narrow_lines_and_short_runs_are_not_judged(tmp_path):
    narrow = wide_line(width=0.3) + [(layers.METAL2, 0.5, 0, 0.7, 5)]
    _, spacing, _ = layout_rules.measure(gds(tmp_path, narrow + tie(-30, -30)))
    assert not [item for item in spacing if item[0] == "Metal2"]
    short = wide_line() + [(layers.METAL2, 1.1, 0, 1.3, 0.8)]
    _, spacing, _ = layout_rules.measure(gds(tmp_path, short + tie(-30, -30)))
    assert least(spacing, "Metal2") == pytest.approx(layout_rules.SEARCH_UM)


def test_metal1_has_its_own_rule(tmp_path):
    shapes = wide_line(layers.METAL1, 0.4) + [(layers.METAL1, 0.61, 0, 0.8, 5)] + tie(-30, -30)
    _, spacing, margin = layout_rules.measure(gds(tmp_path, shapes))
    metal1 = [item for item in spacing if item[0] == "Metal1"]
    assert metal1[0][4] == pytest.approx(0.21, abs=0.001)
    assert margin == pytest.approx(-0.01, abs=0.001)


def labelled(tmp_path, names):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*layers.ACTIV)).insert(kdb.DBox(0, 0, 1, 1))
    for number, name in enumerate(names):
        cell.shapes(layout.layer(*layers.TEXT[layers.METAL1])).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(number, 0))))
    path = tmp_path / "labelled.gds"
    layout.write(str(path))
    return path


def test_netlist_ports_must_be_the_layout_labels(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt top A B VSS\n.ends\n")
    path = labelled(tmp_path, ["A", "B", "VSS"])
    layout_rules.check_ports(*layout_rules.load(path), netlist)
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check_ports(*layout_rules.load(labelled(tmp_path, ["A", "VSS"])), netlist)
    netlist.write_text("* extracted\n.subckt other A B VSS\n.ends\n")
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check_ports(*layout_rules.load(path), netlist)
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check_ports(*layout_rules.load(path), tmp_path / "none.spice")
