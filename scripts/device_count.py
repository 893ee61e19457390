"""Counts the MOS devices of a deck after flattening its subcircuits."""
import re
import sys
from collections import Counter
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuit bodies, and the top level, as lists of instance model names."""
    subcircuits, top, current, name = {}, [], None, None
    in_control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            name, current = line.split()[1].lower(), []
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[name], current = current, None
        elif word.startswith("x"):
            fields = [f for f in re.split(r"\s+", line) if "=" not in f]
            (top if current is None else current).append(fields[-1].lower())
    if current is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return subcircuits, top


def count(text):
    subcircuits, top = parse(text)
    totals = Counter()

    def visit(model, depth):
        if depth > 50:
            raise NetlistError("subcircuits nest too deep")
        if model in MOS:
            totals[model] += 1
        elif model in subcircuits:
            for child in subcircuits[model]:
                visit(child, depth + 1)
        elif not model.startswith(("rppd", "cap_", "rhigh", "rsil", "sg13g2_")):
            raise NetlistError(f"unknown subcircuit {model}")

    for model in top:
        visit(model, 0)
    return totals


def main(paths):
    if not paths:
        print("usage: device_count.py NETLIST [NETLIST ...]", file=sys.stderr)
        return 2
    try:
        text = "\n".join(Path(p).read_text() for p in paths)
        totals = count(text)
    except (OSError, NetlistError) as error:
        print(f"device_count: {error}", file=sys.stderr)
        return 1
    for model, number in sorted(totals.items()):
        print(f"{model} = {number}")
    print(f"mos = {sum(totals.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
