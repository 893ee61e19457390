"""Read access of the far cell over supply and temperature at the typical and slow corners, outside CI.

    python3 scripts/access_sweep.py build/access_sweep doc/access_sweep.csv [--jobs 6]
"""
import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram16x16.toml"
CORNERS = ("tt", "ss")
TEMPS = (-40, 27, 125)
SUPPLIES = (1.0, 1.1, 1.2, 1.32)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def run_folder(out, corner, temp, vdd):
    return Path(out) / f"{corner}_{vdd}_{temp}" / "spec" / "access" / f"{corner}_temp_{float(temp)}_vdd_{float(vdd)}"


def sim(out, corner, temp, vdd):
    command = ["signoff", "sim", CONFIG, "access", "--corner", corner, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
               "--out", str(Path(out) / f"{corner}_{vdd}_{temp}")]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def access(log_text):
    """Clock to DOUT and the count of wrong reads that the access deck echoed, or None where it printed none."""
    found = dict(FIGURE.findall(log_text))
    try:
        return (float(found["t_access_ns"]) if "t_access_ns" in found else None,
                float(found["read_errors"]) if "read_errors" in found else None)
    except ValueError:
        return None, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("table")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in OUT")
    args = parser.parse_args()
    points = [(corner, temp, vdd) for corner in CORNERS for temp in TEMPS for vdd in SUPPLIES]
    if not args.reuse:
        with ThreadPoolExecutor(args.jobs) as pool:
            [job.result() for job in [pool.submit(sim, args.out, *p) for p in points]]

    missing = 0
    with open(args.table, "w", newline="") as handle:
        handle.write("# written by scripts/access_sweep.py (make access-sweep); extracted column\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "vdd_v", "t_access_ns", "read_errors"])
        for corner, temp, vdd in points:
            log = run_folder(args.out, corner, temp, vdd) / "run.log"
            value, wrong = access(log.read_text() if log.exists() else "")
            if value is None or wrong is None:
                missing += 1
            writer.writerow([corner, temp, vdd, "" if value is None else f"{value:.4f}",
                             "" if wrong is None else f"{wrong:.0f}"])
            print(f"{corner} {temp:>4} C {vdd:>5} V  access {value} ns  wrong reads {wrong}")
    if missing:
        print(f"{missing} points printed no access time", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
