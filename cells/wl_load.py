"""Types out cells/wl_load.spice: the same three elements on each of the 16 word lines."""

from pathlib import Path

ROWS = 16
GATE_WIDTH_UM = 15 * 0.20
WIRE_FF = 15 * 1.59

HEAD = """\
* 15 columns hang 30 pass gates on each word line, half of them beside a low storage node. Per line, one
* NMOS of 15 gates' width held at VSS stands for those (its channel inverts as theirs does), one held at
* VDD for the gates beside a high node. Against 15 real cells this pair takes 7 to 11% more charge per
* word-line rise than the gates do at the five corners, and a single 30-gate device at VDD 7 to 10% less.
* wire: the drawn column extracts 1.59 fF on each word line, so 15 columns carry 23.9 fF
"""


def netlist():
    ports = " ".join(f"WL{row}" for row in range(ROWS))
    blocks = [
        f"XLOW{row} VSS WL{row} VSS VSS sg13_lv_nmos w={GATE_WIDTH_UM:.2f}u l=0.13u\n"
        f"XHIGH{row} VDD WL{row} VDD VSS sg13_lv_nmos w={GATE_WIDTH_UM:.2f}u l=0.13u\n"
        f"CWIRE{row} WL{row} VSS {WIRE_FF:.1f}f\n"
        for row in range(ROWS)
    ]
    return (f"* written by cells/wl_load.py; edit the script, not this file\n.subckt wl_load {ports} VDD VSS\n\n{HEAD}\n"
            + "\n".join(blocks) + "\n.ends wl_load\n")


if __name__ == "__main__":
    Path(__file__).with_name("wl_load.spice").write_text(netlist())
