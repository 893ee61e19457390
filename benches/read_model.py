"""Bitline and sense-node differential of a read from the model, against the same read on the transistors.

The model takes the bit cell's read current, the isolation's current, the charge of the bitline and of the
sense node, and the word-line, SensePulse and Strobe waveforms of the generators and decoder from block runs
made here. The read run that gives those waveforms holds the column as well, and its bitline and sense nodes
at Strobe are the transistors' figures. `--cell` runs the bit cell alone, for the spread of its current over
mismatch samples, and `--noise` estimates the sampled noise on the sense nodes from .noise.
"""
import os
import sys
from pathlib import Path

import gen_decks
import sequences as seq
import spice_run

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.bitline import ModelError, error_pct  # noqa: E402

# the near word holds the opposite data, so its read leaves the sense path and DOUT opposite to the far read
READ_CYCLES = [seq.Cycle("idle")] * seq.IDLE_CYCLES + [
    seq.Cycle("write", seq.FAR_ROW, 0), seq.Cycle("write", seq.NEAR_ROW, 0xFFFF),
    seq.Cycle("read", seq.NEAR_ROW, 0xFFFF), seq.Cycle("read", seq.FAR_ROW, 0)]
READ_EDGE_S = seq.edge_ns(len(READ_CYCLES) - 1) * 1e-9


def with_includes(deck, includes):
    """A generated deck with the run's models and cells included below its title line."""
    title, rest = deck.replace("$ROOT", str(ROOT)).split("\n", 1)
    return "\n".join([title] + [f".include {path}" for path in includes] + [rest])


def read_deck():
    body, stop = gen_decks.slice_deck("model block: generators and decoder timing one read of the far word",
                                      READ_CYCLES)
    window = ["v(clk)", f"v(wl{seq.FAR_ROW})", "v(sns_n)", "v(stb)"]
    measures, _ = gen_decks.strobe_differentials(READ_CYCLES)
    write = "\n".join(["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                       gen_decks.wrap(window, "wrdata read.dat"), *measures, gen_decks.read_checks(READ_CYCLES)])
    saves = window + [node for node in gen_decks.DIFFERENTIAL_SAVES if node not in window]
    return body + "\n" + gen_decks.tran(stop, 0.5) + "\n" + gen_decks.control(saves, write)


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return spice_run.run(path)


def model_read(folder, header, netlist, vdd):
    """The model's read; returns it with the log of the read run."""
    simulate(folder, "cell_current", blocks.cell_current_deck(header, netlist, vdd))
    simulate(folder, "isolation", blocks.isolation_deck(header, netlist, vdd))
    for node in ("bl", "s"):
        simulate(folder, f"charge_{node}", blocks.node_charge_deck(header, netlist, vdd, node, f"charge_{node}.dat"))
    log = simulate(folder, "read", with_includes(read_deck(), [header, netlist, spice_run.kit_paths()["cells"]]))
    model = blocks.load(folder, vdd, READ_EDGE_S)
    read = model.read()

    print(f"cell_current_ua = {model.current(vdd, vdd) * 1e6:.3f}")
    print(f"bitline_cap_ff = {model.bitline.capacitance(vdd / 2) * 1e15:.3f}")
    print(f"sense_node_cap_ff = {model.sense.capacitance(vdd * 0.8) * 1e15:.3f}")
    print(f"sense_coupling_ff = {model.coupling * 1e15:.3f}")
    print(f"strobe_ns = {model.window.strobe * 1e9:.4f}")
    print(f"sense_diff_mv = {read.sense_differential * 1000:.2f}")
    print(f"bl_diff_mv = {read.bitline_differential * 1000:.2f}")
    return read, log


def compare(read, log):
    """The transistors' figures of the same read, and the model's error; a read with wrong data leaves the
    model's own figures standing but gives no reference, so no error is printed for it."""
    wrong = blocks.figure(log, "read_errors")
    print(f"transistor_read_errors = {wrong:.0f}")
    if wrong != 0:
        print("model: the read run read wrong data, so its differential is no reference", file=sys.stderr)
        return
    transistors_mv = blocks.figure(log, "bl_diff_mv")
    print(f"transistor_sense_diff_mv = {blocks.figure(log, 'sense_diff_mv'):.2f}")
    print(f"transistor_bl_diff_mv = {transistors_mv:.2f}")
    print(f"bl_diff_error_pct = {error_pct(read.bitline_differential * 1000, transistors_mv):.2f}")


def cell_spread(folder, header, netlist, vdd):
    simulate(folder, "cell_current", blocks.cell_current_deck(header, netlist, vdd, word_line_levels=[vdd]))
    current = blocks.cell_current(folder, vdd, word_line_levels=[vdd])
    print(f"cell_current_ua = {current(vdd, vdd) * 1e6:.4f}")
    print(f"cell_current_half_ua = {current(vdd / 2, vdd) * 1e6:.4f}")


def sense_noise(folder, header, netlist, vdd):
    simulate(folder, "cell_current", blocks.cell_current_deck(header, netlist, vdd, word_line_levels=[vdd]))
    current = blocks.cell_current(folder, vdd, word_line_levels=[vdd])
    log = simulate(folder, "noise", blocks.noise_deck(header, netlist, vdd, current(0.7 * vdd, vdd)))
    print(f"sense_noise_uv = {blocks.figure(log, 'sense_noise_v') * 1e6:.2f}")
    print(f"noise_bitline_v = {blocks.figure(log, 'noise_bitline_v'):.4f}")


def main(argv):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"model: no signoff run environment: {error}", file=sys.stderr)
        return 1
    try:
        if argv == ["--cell"]:
            cell_spread(folder, header, netlist, vdd)
        elif argv == ["--noise"]:
            sense_noise(folder, header, netlist, vdd)
        elif not argv:
            compare(*model_read(folder, header, netlist, vdd))
        else:
            print(f"model: unknown arguments {argv}", file=sys.stderr)
            return 2
    except (spice_run.SpiceError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
