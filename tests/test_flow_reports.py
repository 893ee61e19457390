import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
ReportError = flow_run.ReportError


def case(name):
    return (CASES / name).read_text()


# known reports

def test_slacks_of_one_corner():
    assert flow_run.worst_slacks(case("timing_slow.log")) == (1.9497, 0.2291)


def test_negative_hold_keeps_its_sign():
    assert flow_run.worst_slacks(case("timing_fast.log")) == (2.4421, -0.0315)


def test_router_entries_are_counted():
    assert flow_run.route_violations(case("route_drc.rpt")) == 3


def test_clean_route_leaves_an_empty_report():
    assert flow_run.route_violations("") == 0


def test_antenna_nets_are_counted():
    assert flow_run.antenna_violations(case("timing_slow.log")) == 2


def test_library_lists_from_make():
    text = "SLOW_LIB_FILES: /kit/slow.lib /kit/slow_io.lib\nFAST_LIB_FILES: /kit/fast.lib\n"
    assert flow_run.make_variables(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"]) == {
        "SLOW_LIB_FILES": ["/kit/slow.lib", "/kit/slow_io.lib"], "FAST_LIB_FILES": ["/kit/fast.lib"]}


# worst of two corners, where setup and hold are worst at different corners

def test_worst_of_slow_then_fast():
    slacks = {"slow": (1.95, 0.23), "fast": (2.44, -0.03)}
    assert flow_run.worst_over_corners(slacks) == (1.95, -0.03)


def test_worst_of_fast_then_slow():
    slacks = {"fast": (2.44, -0.03), "slow": (1.95, 0.23)}
    assert flow_run.worst_over_corners(slacks) == (1.95, -0.03)


def test_worst_when_one_corner_has_both():
    assert flow_run.worst_over_corners({"slow": (-0.4, 0.1), "fast": (0.3, 0.2)}) == (-0.4, 0.1)
    assert flow_run.worst_over_corners({"fast": (0.3, 0.2), "slow": (-0.4, 0.1)}) == (-0.4, 0.1)


# missing or garbled input

@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.9497\n",
    "worst slack min 0.2291\n",
    "worst slack max INF\nworst slack min 0.2291\n",
    "worst slack max 1.9497\nworst slack max 1.5\nworst slack min 0.2291\n",
    "worst slack max 1.9x97\nworst slack min 0.2291\n",
])
def test_unreadable_slack_fails(text):
    with pytest.raises(ReportError):
        flow_run.worst_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found some net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
])
def test_unreadable_antenna_check_fails(text):
    with pytest.raises(ReportError):
        flow_run.antenna_violations(text)


def test_garbled_router_report_fails():
    with pytest.raises(ReportError):
        flow_run.route_violations("\tsrcs: net:_041_\n\tbbox = ( 52.32, 61.74 )\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_run.read(tmp_path / "5_route_drc.rpt")


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow_run.worst_over_corners({})


def test_empty_library_list_fails():
    with pytest.raises(ReportError):
        flow_run.make_variables("SLOW_LIB_FILES: \n", ["SLOW_LIB_FILES"])
    with pytest.raises(ReportError):
        flow_run.make_variables("FAST_LIB_FILES: /kit/fast.lib\n", ["SLOW_LIB_FILES"])
