"""Prints the wall time of each run of one bench from its sign-off run folders, or with --benches the sum over
the runs of every bench of a sign-off run. Each run is one ngspice thread, so its minutes are close to the
CPU-minutes that it took."""
import sys
from pathlib import Path


# a deck bench leaves run.sp and run.log, a command bench header.spice and command.log
PAIRS = [("run.sp", "run.log"), ("header.spice", "command.log")]


def run_minutes(folder):
    """From the deck's writing to the log's last line."""
    for first, last in PAIRS:
        deck, log = folder / first, folder / last
        if deck.is_file() and log.is_file():
            return (log.stat().st_mtime - deck.stat().st_mtime) / 60
    raise FileNotFoundError(f"{folder} has neither run.sp and run.log nor header.spice and command.log")


def runs(bench_folder):
    folders = sorted(p for p in Path(bench_folder).glob("*") if p.is_dir())
    if not folders:
        raise FileNotFoundError(f"no runs under {bench_folder}")
    return folders


def bench_table(spec_folder):
    """(bench, runs, minutes) of every bench folder, longest first."""
    benches = sorted(p for p in Path(spec_folder).glob("*") if p.is_dir())
    if not benches:
        raise FileNotFoundError(f"no benches under {spec_folder}")
    rows = []
    for bench in benches:
        folders = runs(bench)
        rows.append((bench.name, len(folders), sum(run_minutes(folder) for folder in folders)))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def main(arguments):
    try:
        if arguments[:1] == ["--benches"] and len(arguments) == 2:
            rows = bench_table(arguments[1])
            for name, count, minutes in rows:
                print(f"{name}: {count} runs, {minutes:.1f} min")
            print(f"all benches: {sum(row[1] for row in rows)} runs, {sum(row[2] for row in rows):.1f} min")
            return 0
        if len(arguments) != 1 or arguments[0].startswith("-"):
            print("usage: run_times.py BENCH_FOLDER | --benches SPEC_FOLDER", file=sys.stderr)
            return 2
        for folder in runs(arguments[0]):
            print(f"{Path(arguments[0]).name} {folder.name}: {run_minutes(folder):.1f} min")
    except FileNotFoundError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
