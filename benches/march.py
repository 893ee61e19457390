"""March C- bench and reset test of march_bist in Icarus Verilog: failed checks and unknown outputs."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/march_bist.sv", "rtl/sram16x16_model.sv"]

# sources, top module and summary counts of each testbench
BENCHES = {
    "march": (["benches/march_memory.sv", "benches/march_tb.sv"], "march_tb", {"failures"}),
    "reset": (["benches/march_reset_tb.sv"], "march_reset_tb", {"unknown_outputs", "edges", "failures"}),
}

SUMMARY = re.compile(r"SUMMARY (\w+) (\d+)")
RELAYED = ("MISS ", "FAIL ")


class MarchError(Exception):
    pass


def parse(text, names):
    """Counts of the summary lines, which must name each of names once and close with 'SUMMARY end'."""
    counts = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("SUMMARY"):
            continue
        if ended:
            raise MarchError(f"summary line after the end: {line!r}")
        if line == "SUMMARY end":
            ended = True
            continue
        match = SUMMARY.fullmatch(line)
        if not match:
            raise MarchError(f"unreadable summary line: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in names:
            raise MarchError(f"unknown summary count {name!r}")
        if name in counts:
            raise MarchError(f"summary count {name!r} given twice")
        counts[name] = value
    if not ended:
        raise MarchError("the testbench printed no summary end")
    missing = sorted(names - counts.keys())
    if missing:
        raise MarchError(f"summary lacks {', '.join(missing)}")

    # every failed check prints its own line
    failed = sum(line.startswith("FAIL ") for line in text.splitlines())
    if "failures" in counts and failed != counts["failures"]:
        raise MarchError(f"{failed} FAIL lines for a count of {counts['failures']} failures")
    return counts


def relayed(text):
    """Miss and failure lines of a log, as printed beside the figures."""
    lines = []
    for line in text.splitlines():
        if line.startswith(RELAYED):
            if "=" in line:
                raise MarchError(f"a relayed line holds '=': {line!r}")
            kind, rest = line.split(" ", 1)
            lines.append(f"{kind.lower()}: {rest}")
    return lines


def run(command, what):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise MarchError(f"{what} did not start: {error}") from error
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise MarchError(f"{what} exited with {result.returncode}: {' | '.join(tail)}")
    return result


def simulate(name, folder):
    """Compiles and runs one testbench and returns its output, which is also kept as NAME.log."""
    sources, top, _ = BENCHES[name]
    tools = {}
    for tool in ("iverilog", "vvp"):
        tools[tool] = shutil.which(tool)
        if tools[tool] is None:
            raise MarchError(f"{tool} is not on the path")
    image = Path(folder) / f"{name}.vvp"
    run([tools["iverilog"], "-g2012", "-s", top, "-o", image] + [ROOT / path for path in sources + RTL],
        f"iverilog on {name}")
    result = run([tools["vvp"], "-n", image], f"vvp on {name}")
    (Path(folder) / f"{name}.log").write_text(result.stdout)
    return result.stdout


def figures(folder):
    """Runs both testbenches; returns the figures and the lines to print before them."""
    march_log = simulate("march", folder)
    march = parse(march_log, BENCHES["march"][2])
    reset_log = simulate("reset", folder)
    reset = parse(reset_log, BENCHES["reset"][2])
    if reset["edges"] == 0:
        raise MarchError("the reset test checked no clock edge")
    notes = relayed(march_log) + relayed(reset_log)
    return {"failures": march["failures"] + reset["failures"], "unknown_outputs": reset["unknown_outputs"]}, notes


def main():
    try:
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            values, notes = figures(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="march_") as folder:
                values, notes = figures(folder)
    except MarchError as error:
        print(f"march: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
