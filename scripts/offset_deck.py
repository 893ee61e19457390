"""Run the offset bench through ngspice outside signoff, with an optional threshold shift planted in the sense amplifier."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spice_run import ERRORS, KIT  # noqa: E402


class OffsetError(RuntimeError):
    pass


# device: (its expected nodes, the node that the plant moves, the new node)
PLANTS = {
    "XMNR": (["SB", "S", "TAIL", "VSS"], 1, "SPLANT"),
    "XMPIL": (["BL", "SNS_N", "S", "VDD"], 0, "BLSHIFT"),
}


def planted_amplifier(text, shift, device="XMNR"):
    """The sense amplifier with a DC source of `shift` volts that lowers one node of `device`.

    On the gate of XMNR it raises that input device's threshold; on the bitline side of XMPIL it lowers the input itself."""
    nodes, index, moved = PLANTS[device]
    lines, found = [], 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].upper() == device:
            if [word.upper() for word in words[1:5]] != nodes:
                raise OffsetError(f"{device} is no longer connected as {' '.join(nodes)}: {line}")
            words[1 + index] = moved
            lines += [" ".join(words), f"VPLANT {nodes[index]} {moved} {shift:.6g}"]
            found += 1
        else:
            lines.append(line)
    if found != 1:
        raise OffsetError(f"expected one {device} in the sense amplifier, found {found}")
    return "\n".join(lines)


def deck_body(text):
    """The bench without its title line and .end."""
    lines = text.split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def write_deck(folder, shift=0.0, device="XMNR", corner="tt", vdd=1.2, temp=27, pdk_root=None, kit=KIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(pdk_root or os.environ["PDK_ROOT"])
    (folder / "sense_amp.spice").write_text(planted_amplifier((ROOT / "cells/sense_amp.spice").read_text(), shift, device))
    models = pdk_root / kit / "libs.tech/ngspice/models/cornerMOSlv.lib"
    cells = pdk_root / kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    header = [
        f"offset search with {shift * 1000:g} mV planted on {device}",
        f".lib {models} mos_{corner}",
        f".include {cells}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {folder / 'sense_amp.spice'}",
        f".include {ROOT / 'cells/dout_latch.spice'}",
    ]
    deck = folder / "offset.sp"
    deck.write_text("\n".join(header) + "\n" + deck_body((ROOT / "benches/offset.sp").read_text()) + "\n.end\n")
    init = pdk_root / kit / "libs.tech/ngspice/.spiceinit"
    if init.exists():
        shutil.copy(init, folder / ".spiceinit")
    return deck


def read_offset(text):
    """The signed offset in mV from an ngspice log; any error or a missing, repeated or unreadable figure raises."""
    if ERRORS.search(text):
        raise OffsetError("ngspice reported an error: " + ERRORS.search(text)[0].strip())
    values = re.findall(r"^\s*offset_mv\s*=\s*(.*?)\s*$", text, re.M)
    if len(values) != 1:
        raise OffsetError(f"expected one offset_mv line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise OffsetError(f"offset_mv is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise OffsetError(f"offset_mv is not finite: {values[0]}")
    return value


def run(folder, shift=0.0, device="XMNR", **options):
    deck = write_deck(folder, shift, device, **options)
    environment = dict(os.environ, PDK=options.get("kit", KIT))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True, text=True, timeout=300)
    (deck.parent / "offset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise OffsetError(f"ngspice exited with {done.returncode}")
    return read_offset(done.stdout + done.stderr)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--shift-mv", type=float, default=0.0)
    parser.add_argument("--device", choices=sorted(PLANTS), default="XMNR")
    arguments = parser.parse_args()
    print(f"offset_mv = {run(arguments.folder, arguments.shift_mv / 1000, arguments.device):.3f}")
