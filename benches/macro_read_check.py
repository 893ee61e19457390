"""Checks the macro_read run: DOUT of every read, and the time left from each output latch flip to Strobe falling."""
import os
import sys
from pathlib import Path

import sequences as seq
import waveforms as wv
from function_check import dout_errors


def clock_rise(time, clock, index, vdd):
    """The window of a read's cycle, from 1 ns before its edge, and the moment CLK crosses half supply in it."""
    edge = seq.edge_ns(index) * 1e-9
    window = (time >= edge - 1e-9) & (time < edge + seq.PERIOD_NS * 1e-9)
    rise = wv.first_crossing(time[window], clock[window] - vdd / 2, True, edge - 1e-9)
    if rise is None:
        raise wv.WaveformError(f"read {index}: no rising clock edge")
    return window, rise


def latch_margins(waves, cycles, vdd):
    """For every read and column whose output latch holds the opposite of the data as Strobe rises: Strobe's
    fall less the moment Q - QB crosses zero toward the data. Returns the least margin in seconds with its
    read and column (None where no latch had to flip), and the latches that did not flip within the cycle."""
    time = wv.signal(waves, "time")
    strobe = wv.signal(waves, "xdut.stb")
    least, missed = None, []
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        edge = seq.edge_ns(index) * 1e-9
        window = (time >= edge) & (time < edge + seq.PERIOD_NS * 1e-9)
        spans = wv.intervals(time[window], strobe[window], vdd / 2)
        if len(spans) != 1:
            raise wv.WaveformError(f"read {index}: {len(spans)} Strobe pulses in its cycle")
        rise, fall = spans[0]
        for bit in range(seq.BITS):
            latch = wv.signal(waves, f"latch{bit}")
            one = (cycle.data >> bit) & 1
            if (wv.value_at(time, latch, rise) > 0) == bool(one):
                continue
            flip = wv.first_crossing(time[window], latch[window], bool(one), rise)
            if flip is None:
                missed.append((index, bit))
                continue
            if least is None or fall - flip < least[0]:
                least = (fall - flip, index, bit)
    return least, missed


def slowest_access(waves, cycles, vdd):
    """Latest DOUT edge at half supply after CLK crosses half supply, over every bit that a read changes from the
    read before it, in seconds, with its read and bit; the first read is left out, since DOUT is unknown before
    it. Raises where a changing bit has no edge within its cycle."""
    time = wv.signal(waves, "time")
    clock = wv.signal(waves, "clk")
    slowest, previous = None, None
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        if previous is not None:
            window, rise = clock_rise(time, clock, index, vdd)
            for bit in range(seq.BITS):
                one = (cycle.data >> bit) & 1
                if one == (previous >> bit) & 1:
                    continue
                dout = wv.signal(waves, f"dout{bit}")[window] - vdd / 2
                edge_time = wv.first_crossing(time[window], dout, bool(one), rise)
                if edge_time is None or edge_time == rise:
                    raise wv.WaveformError(f"read {index}: DOUT{bit} has no edge toward the data")
                if slowest is None or edge_time - rise > slowest[0]:
                    slowest = (edge_time - rise, index, bit)
        previous = cycle.data
    return slowest


def latest_strobe_end(waves, cycles, vdd):
    """Latest fall of Strobe at half supply after CLK crosses half supply, over every read, in seconds."""
    time = wv.signal(waves, "time")
    clock = wv.signal(waves, "clk")
    strobe = wv.signal(waves, "xdut.stb")
    latest = None
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        window, rise = clock_rise(time, clock, index, vdd)
        spans = wv.intervals(time[window], strobe[window], vdd / 2)
        if len(spans) != 1:
            raise wv.WaveformError(f"read {index}: {len(spans)} Strobe pulses in its cycle")
        end = spans[0][1] - rise
        latest = end if latest is None else max(latest, end)
    return latest


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = wv.load(folder / "macro_read.dat")
        cycles = seq.macro_read_cycles()
        bit_errors, read_errors = dout_errors(waves, cycles, vdd)
        least, missed = latch_margins(waves, cycles, vdd)
        access = slowest_access(waves, cycles, vdd) if not bit_errors else None
        strobe_end = latest_strobe_end(waves, cycles, vdd)
    except (KeyError, ValueError, wv.WaveformError) as error:
        print(f"macro_read_check: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {bit_errors}")
    print(f"read_errors = {read_errors}")
    print(f"unflipped_latches = {len(missed)}")
    print(f"strobe_end_ns = {strobe_end * 1e9:.6g}")
    for index, bit in missed:
        print(f"read {index}: output latch of column {bit} did not flip")
    if least is not None:
        margin, index, bit = least
        print(f"latch_margin_ns = {margin * 1e9:.6g}")
        print(f"latch_margin_read = {index}")
        print(f"latch_margin_column = {bit}")
    if access is not None:
        print(f"access_ns = {access[0] * 1e9:.6g}")
        print(f"access_read = {access[1]}")
        print(f"access_bit = {access[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
