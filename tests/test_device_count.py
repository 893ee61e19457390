import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import device_count as dc  # noqa: E402

NETLIST = """title
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN Y A VSS VSS sg13_lv_nmos
+ w=0.15u l=0.13u
.ends
.subckt pair A Y VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS inv ; second stage
XR M VSS VSS rppd w=0.5u l=5u
.ends
X1 a b vdd 0 pair
X2 b c vdd 0 inv
.control
X3 not a device
.endc
"""


def test_nested_instances_multiply():
    totals = dc.count(NETLIST)
    assert totals["sg13_lv_nmos"] == 3
    assert totals["sg13_lv_pmos"] == 3


def test_unknown_subcircuit_fails():
    with pytest.raises(dc.NetlistError):
        dc.count(NETLIST + "X9 a b missing_cell\n")


def test_unterminated_subcircuit_fails():
    with pytest.raises(dc.NetlistError):
        dc.count(".subckt open A\nXP A A A A sg13_lv_pmos\n")


def test_missing_file_fails(tmp_path):
    assert dc.main([str(tmp_path / "none.sp")]) == 1
    assert dc.main([]) == 2
