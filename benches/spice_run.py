"""Running an ngspice deck of a command bench in its own folder."""
import os
import queue
import re
import subprocess
import threading
from pathlib import Path

KIT = "ihp-sg13g2"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"no such (vector|variable|command)|undefined parameter", re.I | re.M)
# an interactive session goes on after these, where a batch run would stop
SESSION_ERRORS = re.compile(r"no such file or directory|simulation not started|not a valid .* line", re.I)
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


class Session:
    """ngspice in pipe mode on one deck, so that a transient can pause, take new source values and go on."""

    def __init__(self, deck, timeout_s=3600):
        deck = Path(deck)
        if not deck.is_file():
            raise SpiceError(f"no deck {deck}")
        write_init(deck.parent)
        self.timeout_s = timeout_s
        self.count = 0
        self.log = open(deck.parent / (deck.stem + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=dict(os.environ, PDK=KIT))
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command()
        except SpiceError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *commands):
        """Sends commands and returns what ngspice printed for them; an error line raises."""
        self.count += 1
        marker = f"session_mark_{self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*commands, f"echo {marker}"]))
            self.process.stdin.flush()
        except OSError as error:
            raise SpiceError(f"ngspice took no command: {error}") from error
        printed = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout_s)
            except queue.Empty:
                raise SpiceError(f"ngspice printed nothing for {self.timeout_s} s") from None
            if line is None:
                raise SpiceError(f"ngspice ended with {self.process.wait()} before its commands were done")
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        text = "".join(printed)
        found = ERRORS.search(text) or SESSION_ERRORS.search(text)
        if found:
            raise SpiceError(f"ngspice reported an error: {found[0].strip()}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        while True:
            try:
                line = self.lines.get(timeout=5)
            except queue.Empty:
                break
            if line is None:
                break
            self.log.write(line)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
