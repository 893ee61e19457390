"""Running an ngspice deck of a command bench in its own folder."""
import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"no such (vector|variable|command)|undefined parameter", re.I | re.M)
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SpiceError(RuntimeError):
    pass


def kit_paths(pdk_root=None):
    root = Path(pdk_root or os.environ["PDK_ROOT"]) / KIT
    return {"models": root / "libs.tech/ngspice/models", "osdi": root / "libs.tech/ngspice/osdi",
            "cells": root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}


def write_init(folder, pdk_root=None):
    """ngspice reads .spiceinit from the folder it starts in: one thread and the kit's compiled models."""
    osdi = kit_paths(pdk_root)["osdi"]
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, log_name=None):
    """Runs a deck in its folder and returns the log; a non-zero exit or an error line raises."""
    deck = Path(deck)
    write_init(deck.parent)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT))
    log = done.stdout + done.stderr
    (deck.parent / (log_name or deck.stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck.name}")
    found = ERRORS.search(log)
    if found:
        raise SpiceError(f"ngspice reported an error on {deck.name}: {found[0].strip()}")
    return log
