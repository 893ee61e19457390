#!/usr/bin/env python3
"""Type out cells/row_decoder.spice, a regular netlist of 16 identical rows."""

from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "row_decoder.spice"


def geometry(width, drain_inside, source_inside):
    """Junction areas (um2 as p) and perimeters for a device in a series stack."""
    def side(inside):
        if inside:
            return f"{width * 0.19:.4g}p", "0.38u"
        return f"{width * 0.34:.4g}p", f"{2 * (width + 0.34):.4g}u"
    drain_area, drain_perimeter = side(drain_inside)
    source_area, source_perimeter = side(source_inside)
    return f"ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}"


def nmos(name, drain, gate, source, width, stack=None, note=""):
    line = f"XM{name} {drain} {gate} {source} VSS sg13_lv_nmos w={width}u l=0.13u"
    if stack:
        line += " " + geometry(width, *stack)
    return line + (f" ; {note}" if note else "")


def pmos(name, drain, gate, source, width, note=""):
    line = f"XM{name} {drain} {gate} {source} VDD sg13_lv_pmos w={width}u l=0.13u"
    return line + (f" ; {note}" if note else "")


def netlist():
    ports = ["A0", "A1", "A2", "A3", "ENWL", "HOLD"] + [f"WL{i}" for i in range(16)] + ["VDD", "VSS"]
    lines = ["* written by cells/row_decoder.py; edit the script, not this file",
             f".subckt row_decoder {' '.join(ports)}", ""]

    lines.append("* address complements")
    for bit in range(4):
        first = bit == 0
        lines.append(pmos(f"i{bit}p", f"A{bit}B", f"A{bit}", "VDD", 0.6,
                          "two predecoder inputs" if first else ""))
        lines.append(nmos(f"i{bit}n", f"A{bit}B", f"A{bit}", "VSS", 0.3))
    lines.append("")

    lines.append("* 2-to-4 predecoders, P from A1:A0 and Q from A3:A2")
    for group, high, low in (("P", 1, 0), ("Q", 3, 2)):
        for code in range(4):
            high_input = f"A{high}" if code & 2 else f"A{high}B"
            low_input = f"A{low}" if code & 1 else f"A{low}B"
            net = f"{group}{code}"
            first = group == "P" and code == 0
            lines += [
                pmos(f"{net}a", f"{net}B", high_input, "VDD", 0.6, "drives one inverter" if first else ""),
                pmos(f"{net}b", f"{net}B", low_input, "VDD", 0.6),
                nmos(f"{net}c", f"{net}B", high_input, f"{net}M", 0.6, (False, True)),
                nmos(f"{net}d", f"{net}M", low_input, "VSS", 0.6, (True, False)),
                pmos(f"{net}e", net, f"{net}B", "VDD", 1.2, "four row-gate inputs and the wire" if first else ""),
                nmos(f"{net}f", net, f"{net}B", "VSS", 0.6),
            ]
    lines.append("")

    lines.append("* row gates and word-line drivers, ENWL nearest the output because it arrives last")
    for row in range(16):
        predecode, quad = f"P{row % 4}", f"Q{row // 4}"
        first = row == 0
        lines += [
            pmos(f"r{row}a", f"WLB{row}", "ENWL", "VDD", 0.6, "drives the word-line driver" if first else ""),
            pmos(f"r{row}b", f"WLB{row}", predecode, "VDD", 0.6),
            pmos(f"r{row}c", f"WLB{row}", quad, "VDD", 0.6),
            nmos(f"r{row}d", f"WLB{row}", "ENWL", f"R{row}M1", 1.5, (False, True),
                 "three-stack, 0.5 um a device after stacking, for the 5.2 um driver gate" if first else ""),
            nmos(f"r{row}e", f"R{row}M1", predecode, f"R{row}M2", 1.5, (True, True)),
            nmos(f"r{row}f", f"R{row}M2", quad, "VSS", 1.5, (True, False)),
            pmos(f"w{row}p", f"WL{row}", f"WLB{row}", "VDD", 4.0,
                 "about 40 fF: 32 pass gates and 25 fF of extracted wire" if first else ""),
            nmos(f"w{row}n", f"WL{row}", f"WLB{row}", "VSS", 1.2),
            nmos(f"c{row}", f"WL{row}", "HOLD", "VSS", 0.3,
                 note="clamp, gated from the always-on supply, holds the line low while VDD of the decoder is off"
                 if first else ""),
        ]
    lines += ["", ".ends"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
