"""Runs the shortest bench of each block at the crossings that the supply, temperature and passive ranges allow.

The crossings are corners of a configuration written beside the runs: the project's own configuration with
the crossing corners and the block benches' pass criteria added as rows. signoff judges every row, and the
script gathers the verdicts into one table.
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/sram16x16.toml"

# name: process, supply, temperature, passives
CROSSINGS = {
    "ss_cold": ("ss", 1.0, -40, "wcs"),
    "ss_cold_bcs": ("ss", 1.0, -40, "bcs"),
    "ff_low_hot": ("ff", 1.0, 125, "bcs"),
    "fs_bcs": ("fs", 1.0, 125, "bcs"),
    "ff_wcs": ("ff", 1.32, -40, "wcs"),
    "sf_wcs": ("sf", 1.0, -40, "wcs"),
}
# ss with fast passives is a corner of the configuration itself
CONFIG_CORNERS = ["ss_bcs"]

# bench: its block, and its criteria (figure, bound kind, bound) where no row of the configuration judges it
BENCHES = {
    "rsnm": ("bit cell", [("rsnm_mv", "min", 80)]),
    "bitline_check": ("precharge and write driver", [("read_current0_ua", "min", 10), ("read_current1_ua", "min", 10)]),
    "sense_check": ("sense amplifier and output latch", [("read_errors", "max", 0), ("hold_errors", "max", 0)]),
    "pulse_gen_cycles": ("pulse generator", [("delay_spread_ps", "max", 20)]),
    "timing_check": ("generators and enable gating", [("wrong_pulses", "max", 0), ("precharge_gap_ns", "min", 0),
                                                      ("sns_to_stb_ns", "min", 0), ("wrp_order_ns", "min", 0),
                                                      ("latest_end_ns", "max", 4.5)]),
    "decoder_check": ("row decoder", [("wrong_word_lines", "max", 0)]),
    "write": ("column, write", [("pulse_to_flip", "min", 1.5)]),
    "strobe": ("column, read", []),
    "setup_hold": ("input latches", []),
}
ROW = re.compile(r"^row ([^,\s]+), ([^:]+): (.*)$", re.M)


def configuration(folder):
    text = CONFIG.read_text()
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                 f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n')
    for bench, (_, criteria) in BENCHES.items():
        for figure, kind, bound in criteria:
            text += (f'\n[[spec]]\nname = "crossing_{bench}_{figure}"\nfigure = "{bench}.{figure}"\n'
                     f'{kind} = {bound}\nabout = "crossing criterion"\n')
    path = folder / "crossings.toml"
    path.write_text(text)
    return path


def run(config, folder, bench, corner):
    out = folder / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]
    if bench == "rsnm":
        command += ["--samples", "0"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (folder / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    # a missed row also ends signoff sim with a non-zero status, so only a run without rows failed
    rows = ROW.findall(done.stdout)
    if not rows:
        return bench, corner, [("run", "failed", f"exit {done.returncode}, see {bench}_{corner}.log")]
    return bench, corner, rows


def table(results):
    lines = ["| crossing | block | bench | result | rows missed or unmeasured |", "|---|---|---|---|---|"]
    for bench, corner, rows in sorted(results, key=lambda item: (item[1], item[0])):
        bad = [f"{name} {status}: {value}" for name, status, value in rows if not status.startswith("met")]
        verdict = "works" if not bad else "fails"
        lines.append(f"| {corner} | {BENCHES[bench][0]} | {bench} | {verdict} | {'; '.join(bad)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--corners", nargs="*", default=list(CROSSINGS) + CONFIG_CORNERS)
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(folder)
    pairs = [(bench, corner) for corner in arguments.corners for bench in arguments.benches]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda pair: run(config, folder, *pair), pairs))
    text = table(results)
    (folder / "table.md").write_text(text)
    print(text)
    return 0 if all(status.startswith("met") for _, _, rows in results for _, status, _ in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
