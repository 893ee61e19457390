"""Checks the function run: bits read back, word-line selection and pulse order."""
import os
import sys
from pathlib import Path

import sequences as seq
import waveforms as wv

IDLE_WL_SHARE = 0.25     # an unselected word line must stay below this share of VDD


def dout_errors(waves, cycles, vdd):
    """Wrong DOUT bits sampled just before the next edge, and the reads that hold one."""
    time = wv.signal(waves, "time")
    bit_errors = read_errors = 0
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        at = (seq.edge_ns(index) + seq.DOUT_SAMPLE_NS) * 1e-9
        wrong = 0
        for bit in range(seq.BITS):
            level = wv.value_at(time, wv.signal(waves, f"dout{bit}"), at)
            expected = (cycle.data >> bit) & 1
            wrong += expected and level < 0.8 * vdd or not expected and level > 0.2 * vdd
        bit_errors += wrong
        read_errors += wrong > 0
    return bit_errors, read_errors


def check(waves, cycles, vdd):
    time = wv.signal(waves, "time")
    half = vdd / 2
    bit_errors, _ = dout_errors(waves, cycles, vdd)
    wl_errors = 0
    for index, cycle in enumerate(cycles):
        edge = seq.edge_ns(index) * 1e-9
        window = (time >= edge) & (time < edge + seq.PERIOD_NS * 1e-9)
        if not window.any():
            raise wv.WaveformError(f"cycle {index} lies outside the run")
        for row in range(seq.WORDS):
            peak = float(wv.signal(waves, f"xdut.wl{row}")[window].max())
            selected = cycle.op != "idle" and row == cycle.address
            if selected and peak < half or not selected and peak > IDLE_WL_SHARE * vdd:
                wl_errors += 1

    # pulses are counted from the first edge on, since every node starts at 0 V in the ramp
    running = time >= (seq.edge_ns(0) - 1.0) * 1e-9
    spans = lambda name, low=False: wv.intervals(time[running], wv.signal(waves, name)[running], half, low)
    precharge = spans("xdut.pre_n", True)
    enable = spans("xdut.enwl")
    sense = spans("xdut.sns_n", True)
    strobe = spans("xdut.stb")
    write = spans("xdut.wrp")
    reads = sum(cycle.op == "read" for cycle in cycles)
    writes = sum(cycle.op == "write" for cycle in cycles)
    active = reads + writes
    if (len(precharge) != active or len(enable) != active or len(sense) != reads or len(strobe) != reads
            or len(write) != writes):
        raise wv.WaveformError(
            f"pulse count: {len(precharge)} precharge, {len(enable)} EnableWL, {len(sense)} SensePulse, "
            f"{len(strobe)} Strobe, {len(write)} WritePulse for {reads} reads and {writes} writes")
    gap = wv.least_separation(precharge, enable + sense)
    sense_to_strobe = min(stb[0] - sns[1] for sns, stb in zip(sense, strobe))
    return {"bit_errors": bit_errors + wl_errors, "wl_errors": wl_errors,
            "precharge_gap_ns": gap * 1e9, "sns_to_stb_ns": sense_to_strobe * 1e9,
            "precharge_to_write_ns": wv.least_separation(precharge, write) * 1e9}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = check(wv.load(folder / "function.dat"), seq.function_cycles(), vdd)
    except (KeyError, ValueError, wv.WaveformError) as error:
        print(f"function_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
