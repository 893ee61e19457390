#!/usr/bin/env python3
"""Runs the march C- controller through the stock OpenROAD flow and reports violations and slack.

    SIGNOFF_DIR=build/flow NUM_CORES=3 python3 flow/run.py
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STAGE = Path("ihp-sg13g2") / "march_bist" / "base"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("results", "logs", "reports", "objects")

# the derate is in the SDC as well, so the flow repairs against the same timing
CORNER_TCL = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""


class ReportError(Exception):
    pass


def number(text, pattern, what):
    """The one number that pattern captures in text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    value = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$"
    setup = number(text, r"^worst slack max " + value, "worst setup slack")
    hold = number(text, r"^worst slack min " + value, "worst hold slack")
    return float(setup), float(hold)


def worst_over_corners(slacks):
    """Least setup and least hold slack over the corners' (setup, hold) pairs."""
    if not slacks:
        raise ReportError("no corner was timed")
    return min(s for s, _ in slacks.values()), min(h for _, h in slacks.values())


def antenna_violations(text):
    """Violating nets from check_antennas; its pin count must be there too."""
    nets = number(text, r"Found (\d+) net violations\.", "antenna net violations")
    number(text, r"Found (\d+) pin violations\.", "antenna pin violations")
    return int(nets)


def route_violations(text):
    """Entries of the detailed router's DRC report, which it leaves empty when the route is clean."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if count == 0:
        raise ReportError("DRC report holds text but no violation entries")
    return count


def make_variables(text, names):
    """Values of 'make print-NAME' lines."""
    values = {}
    for name in names:
        values[name] = number(text, rf"^{name}: (.+?)\s*$", f"make variable {name}").split()
        if not values[name]:
            raise ReportError(f"make variable {name} is empty")
    return values


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_logged(command, log, folder, env=None):
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode


def time_corner(folder, corner, liberty, antennas):
    script = folder / f"timing_{corner}.tcl"
    log = folder / f"timing_{corner}.log"
    text = CORNER_TCL.format(liberty=" ".join(liberty), results=folder / "results" / STAGE, sdc=SDC)
    if antennas:
        text += f"check_antennas -report_file {folder / 'antennas.log'}\n"
    script.write_text(text)
    status = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, folder)
    if status != 0:
        raise ReportError(f"openroad timing at the {corner} corner exited with {status}, see {log}")
    return read(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    cores = os.environ.get("NUM_CORES") or "2"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")

    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={cores}"]
    env = dict(os.environ, NUM_CORES=cores)
    if run_logged(make, folder / "flow.log", folder, env) != 0:
        raise ReportError(f"the flow failed, see {folder / 'flow.log'}")

    if run_logged(make + [f"print-{c.upper()}_LIB_FILES" for c in CORNERS], folder / "libraries.log", folder, env):
        raise ReportError("make could not print the corner libraries")
    libraries = make_variables(read(folder / "libraries.log"), [f"{c.upper()}_LIB_FILES" for c in CORNERS])

    # the router's report is written anew by every detailed_route call, so it holds the final route
    violations = route_violations(read(folder / "reports" / STAGE / "5_route_drc.rpt"))

    slacks = {}
    for corner in CORNERS:
        text = time_corner(folder, corner, libraries[f"{corner.upper()}_LIB_FILES"], corner == CORNERS[0])
        slacks[corner] = worst_slacks(text)
        if corner == CORNERS[0]:
            violations += antenna_violations(text)
        print(f"{corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns",
              file=sys.stderr)

    setup, hold = worst_over_corners(slacks)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
