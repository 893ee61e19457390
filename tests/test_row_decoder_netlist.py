import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("row_decoder", ROOT / "cells" / "row_decoder.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_matches_the_script():
    generator = load_generator()
    assert (ROOT / "cells" / "row_decoder.spice").read_text() == generator.netlist()


@pytest.mark.parametrize("row, predecode, quad", [(0, "P0", "Q0"), (5, "P1", "Q1"), (6, "P2", "Q1"), (9, "P1", "Q2"), (15, "P3", "Q3")])
def test_each_row_gate_takes_its_own_predecoded_lines(row, predecode, quad):
    text = load_generator().netlist()
    gates = set(re.findall(rf"^XMr{row}[a-f] WLB{row} (\w+) ", text, re.M))
    gates |= set(re.findall(rf"^XMr{row}[d-f] \w+ (\w+) ", text, re.M))
    assert gates == {"ENWL", predecode, quad}


@pytest.mark.parametrize("code, high, low", [(0, "A1B", "A0B"), (1, "A1B", "A0"), (2, "A1", "A0B"), (3, "A1", "A0")])
def test_predecoder_inputs(code, high, low):
    text = load_generator().netlist()
    assert re.search(rf"^XMP{code}a P{code}B {high} VDD ", text, re.M)
    assert re.search(rf"^XMP{code}b P{code}B {low} VDD ", text, re.M)


def test_stack_geometry_inside_and_outside():
    geometry = load_generator().geometry
    assert geometry(2.4, True, False) == "ad=0.456p pd=0.38u as=0.816p ps=5.48u"
    assert geometry(0.9, False, True) == "ad=0.306p pd=2.48u as=0.171p ps=0.38u"
