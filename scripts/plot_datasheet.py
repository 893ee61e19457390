"""Curves of the datasheet from the benches' output.

    python3 scripts/plot_datasheet.py RUNS doc

RUNS is the spec folder of a `signoff run` of signoff/sram16x16.toml (build/signoff/sram16x16/spec). The access
and read-failure curves come from the tables that `make access-sweep` and `make read-failures` write in doc/.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.blocks import figures as printed  # noqa: E402
from model.bitline import ModelError  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs", "ss_bcs")
COLOURS = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}


class DataError(Exception):
    pass


def figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"missing {path}") from error
    try:
        return printed(text)
    except ModelError as error:
        raise DataError(f"{path}: {error}") from error


def table(path):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(rows))


def by_corner(runs):
    """Transistor and model differentials of the model bench, and the offset samples, at each corner."""
    rows = []
    for corner in CORNERS:
        model = figures(Path(runs) / "model" / corner / "command.log")
        offsets = [figures(path).get("offset_mv") for path in sorted((Path(runs) / "offset").glob(f"{corner}_sample_*/run.log"))]
        offsets = np.array([value for value in offsets if value is not None])
        if len(offsets) < 2:
            raise DataError(f"no offset samples at {corner}")
        needed = ["transistor_bl_diff_mv", "transistor_sense_diff_mv", "bl_diff_mv", "sense_diff_mv"]
        if any(name not in model for name in needed):
            raise DataError(f"the model bench at {corner} printed no comparison")
        row = {"corner": corner, **{name: model[name] for name in needed},
               "offset_3sigma_mv": abs(offsets.mean()) + 3 * offsets.std(ddof=1), "offset_samples": len(offsets)}
        rows.append(row)
    return rows


def plot_by_corner(rows, out):
    x = np.arange(len(rows))
    width = 0.2
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    series = [("transistor_bl_diff_mv", "bitline, transistors"), ("bl_diff_mv", "bitline, model"),
              ("transistor_sense_diff_mv", "sense node, transistors"), ("sense_diff_mv", "sense node, model")]
    for index, (key, label) in enumerate(series):
        ax.bar(x + (index - 1.5) * width, [row[key] for row in rows], width, label=label)
    ax.plot(x, [row["offset_3sigma_mv"] for row in rows], "k_", markersize=30, markeredgewidth=2,
            label="offset |mean| + 3 sigma")
    ax.set_xticks(x, [row["corner"] for row in rows])
    ax.set_ylabel("differential at Strobe (mV)")
    ax.set_yscale("log")
    ax.set_ylim(10, 3000)
    ax.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.1))
    ax.grid(axis="y", which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_access(path, out):
    rows = table(path)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, style in (("tt", "--"), ("ss", "-")):
        for temp in (-40, 27, 125):
            points = sorted((float(r["vdd_v"]), float(r["t_access_ns"])) for r in rows
                            if r["corner"] == corner and int(float(r["temp_c"])) == temp and r["t_access_ns"])
            if points:
                ax.plot(*zip(*points), style, marker="o", color=COLOURS[temp], label=f"{corner}, {temp} C")
    ax.axhline(6.0, color="k", linewidth=0.8)
    ax.text(1.005, 5.75, "limit 6 ns", fontsize=8)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("clock to DOUT (ns)")
    ax.set_ylim(0, 6.5)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_failures(path, out):
    rows = table(path)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for temp in (-40, 27, 125):
        points = sorted((float(r["vdd_v"]), float(r["read_failure_probability"])) for r in rows
                        if int(float(r["temp_c"])) == temp and r["read_failure_probability"])
        if points:
            vdd, p = zip(*points)
            ax.semilogy(vdd, np.maximum(p, 1e-30), marker="o", color=COLOURS[temp], label=f"{temp} C, model")
        # supplies at which the transistors' read itself was wrong or did not run
        failed = [float(r["vdd_v"]) for r in rows if int(float(r["temp_c"])) == temp and not r["bl_diff_error_pct"]]
        if failed:
            ax.semilogy(failed, [0.3] * len(failed), "x", color=COLOURS[temp], markersize=9,
                        label=f"{temp} C, transistors fail")
    ax.axhline(1 / 256, color="k", linewidth=0.8)
    ax.text(1.15, 1 / 256 * 2, "one bit of 256", fontsize=8)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("read failure probability, one bit")
    ax.set_ylim(1e-30, 1)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs, doc = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        rows = by_corner(runs)
    except DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    with open(doc / "differential_by_corner.csv", "w", newline="") as handle:
        handle.write("# written by scripts/plot_datasheet.py from the model and offset runs of signoff/sram16x16.toml\n")
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.2f}" if isinstance(v, float) else v) for k, v in row.items()})
    plot_by_corner(rows, doc / "differential_by_corner.png")
    plot_access(doc / "access_sweep.csv", doc / "access_sweep.png")
    plot_failures(doc / "read_failures.csv", doc / "read_failures.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
