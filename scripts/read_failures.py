"""Read-failure prediction over supply and temperature at the typical process, outside CI.

At each point the model bench gives the block results and the transistors' figures of the same read, the cell bench gives
the read current of 30 mismatch samples, the offset bench the offset of 30 samples, and the noise bench the
sampled noise on the sense nodes. The probability that one read of one bit fails comes from model/failures.py.

    python3 scripts/read_failures.py build/failures doc/read_failures.csv [--jobs 4]
"""
import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import read_model  # noqa: E402
from model import blocks  # noqa: E402
from model.bitline import ModelError  # noqa: E402
from model.failures import read_failure_probability  # noqa: E402

MACRO = "signoff/sram16x16.toml"
EXTRA = "model/read_failures.toml"
TEMPS = (-40, 27, 125)
SUPPLIES = (1.32, 1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6)
SAMPLES = 30
FACTORS = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
COLUMNS = ["temp_c", "vdd_v", "cell_current_ua", "current_sigma_pct", "sense_diff_mv", "transistor_sense_diff_mv",
           "bl_diff_error_pct", "offset_mean_mv", "offset_sigma_mv", "noise_uv", "read_failure_probability",
           "note"]


def corner_folder(out, bench, temp, vdd):
    return Path(out) / f"{bench}_{vdd}_{temp}"


def run_folder(out, bench, temp, vdd, sample=None):
    name = f"tt_temp_{float(temp)}_vdd_{float(vdd)}" + (f"_sample_{sample}" if sample else "")
    return corner_folder(out, bench, temp, vdd) / "spec" / bench / name


def sim(config, bench, temp, vdd, out, samples=0):
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--at", f"vdd={vdd}", "--at", f"temp={temp}",
               "--out", str(corner_folder(out, bench, temp, vdd))]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done.returncode


def read_log(path):
    try:
        return Path(path).read_text()
    except OSError:
        return ""


def sampled(out, bench, temp, vdd, log, name):
    values = []
    for sample in range(1, SAMPLES + 1):
        found = blocks.figures(read_log(run_folder(out, bench, temp, vdd, sample) / log))
        if name in found:
            values.append(found[name])
    return np.array(values)


def sense_table(folder, vdd):
    """The model's sense differential with the cell current scaled, from the block results of its run."""
    model = blocks.load(folder, vdd, read_model.READ_EDGE_S)
    return [model.read(factor).sense_differential for factor in FACTORS]


def point(out, temp, vdd):
    row = {"temp_c": temp, "vdd_v": vdd, "note": ""}
    notes = []
    model_log = blocks.figures(read_log(run_folder(out, "model", temp, vdd) / "command.log"))
    if "sense_diff_mv" not in model_log:
        row["note"] = "the model's block runs did not finish"
        return row
    row["sense_diff_mv"] = model_log["sense_diff_mv"]
    if "bl_diff_error_pct" in model_log:
        row["transistor_sense_diff_mv"] = model_log["transistor_sense_diff_mv"]
        row["bl_diff_error_pct"] = model_log["bl_diff_error_pct"]
    elif "transistor_read_errors" in model_log:
        notes.append(f"read run: {model_log['transistor_read_errors']:.0f} wrong reads")
    else:
        notes.append("read run did not finish")

    currents = sampled(out, "cell_spread", temp, vdd, "command.log", "cell_current_ua")
    offsets = sampled(out, "offset", temp, vdd, "run.log", "offset_mv")
    noise = blocks.figures(read_log(run_folder(out, "sense_noise", temp, vdd) / "command.log")).get("sense_noise_uv")
    if len(currents) < SAMPLES or len(offsets) < SAMPLES or noise is None:
        notes.append(f"{len(currents)} cell and {len(offsets)} offset samples of {SAMPLES}"
                     + ("" if noise is not None else ", no noise figure"))
        row["note"] = "; ".join(notes)
        return row

    row["cell_current_ua"] = float(np.mean(currents))
    row["current_sigma_pct"] = float(np.std(currents, ddof=1) / np.mean(currents) * 100)
    row["offset_mean_mv"] = float(np.mean(offsets))
    row["offset_sigma_mv"] = float(np.std(offsets, ddof=1))
    row["noise_uv"] = noise
    table = sense_table(run_folder(out, "model", temp, vdd), vdd)
    row["read_failure_probability"] = read_failure_probability(
        FACTORS, table, row["current_sigma_pct"] / 100, row["offset_mean_mv"] / 1000,
        row["offset_sigma_mv"] / 1000, noise * 1e-6)
    row["note"] = "; ".join(notes)
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("table")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in OUT")
    args = parser.parse_args()
    points = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]

    if not args.reuse:
        # single-threaded runs side by side; the sampled benches spread their own samples over the cores
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(sim, MACRO, "model", temp, vdd, args.out) for temp, vdd in points]
            jobs += [pool.submit(sim, EXTRA, "sense_noise", temp, vdd, args.out) for temp, vdd in points]
            [job.result() for job in jobs]
        for temp, vdd in points:
            sim(EXTRA, "cell_spread", temp, vdd, args.out, SAMPLES)
            sim(MACRO, "offset", temp, vdd, args.out, SAMPLES)

    rows = []
    for temp, vdd in points:
        try:
            rows.append(point(args.out, temp, vdd))
        except ModelError as error:
            rows.append({"temp_c": temp, "vdd_v": vdd, "note": f"model: {error}"})
    with open(args.table, "w", newline="") as handle:
        handle.write("# written by scripts/read_failures.py (make read-failures); typical process, "
                     "model from block runs\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    for row in rows:
        p = row.get("read_failure_probability")
        shown = f"{p:.3g}" if p is not None else "-"
        print(f"{row['temp_c']:>5} C {row['vdd_v']:>5} V  P(fail) {shown:>10}  {row['note']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
