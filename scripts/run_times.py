"""Prints the wall time of each run of one bench from its sign-off run folders."""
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
