"""Prints the wall time of each run of one bench from its sign-off run folders."""
import sys
from pathlib import Path


def run_minutes(folder):
    """From the deck's writing to the log's last line."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise FileNotFoundError(f"{folder} has no run.sp or run.log")
    return (log.stat().st_mtime - deck.stat().st_mtime) / 60


def main(arguments):
    if len(arguments) != 1:
        print("usage: run_times.py BENCH_FOLDER", file=sys.stderr)
        return 2
    folders = sorted(p for p in Path(arguments[0]).glob("*") if p.is_dir())
    if not folders:
        print(f"run_times: no runs under {arguments[0]}", file=sys.stderr)
        return 1
    try:
        for folder in folders:
            print(f"{Path(arguments[0]).name} {folder.name}: {run_minutes(folder):.1f} min")
    except FileNotFoundError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
