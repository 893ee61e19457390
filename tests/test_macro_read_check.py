import numpy as np
import pytest

import macro_read_check as mrc
import sequences as seq
import waveforms as wv

VDD = 1.0
CYCLES = seq.macro_read_cycles()
READS = [i for i, c in enumerate(CYCLES) if c.op == "read"]
STROBE_NS = (2.6, 3.35)


def run(flips=None, stuck=(), wrong_dout=(), strobes=None, dout_at=None):
    """Waveforms of the macro_read run. Each output latch swings between -VDD and VDD in 0.1 ns, crossing
    zero at the flip time (ns from the edge) given per (read, column), 3.0 ns by default; a stuck latch
    keeps its value; a wrong DOUT bit holds the opposite of the data. DOUT crosses half supply at the time
    given per (read, column), 3.55 ns by default, and CLK at each edge."""
    flips = flips or {}
    dout_at = dout_at or {}
    stop = seq.edge_ns(len(CYCLES))
    time_ns = np.arange(0.0, stop, 0.01)
    waves = {"time": time_ns * 1e-9}
    strobes = strobes or {i: [STROBE_NS] for i in READS}
    points = [(0.0, 0.0)]
    for index, spans in strobes.items():
        edge = seq.edge_ns(index)
        for start, end in spans:
            points += [(edge + start - 0.02, 0.0), (edge + start + 0.02, VDD),
                       (edge + end - 0.02, VDD), (edge + end + 0.02, 0.0)]
    waves["xdut.stb"] = np.interp(time_ns, *zip(*points))
    clock = [(0.0, 0.0)]
    for index in range(len(CYCLES)):
        edge = seq.edge_ns(index)
        clock += [(edge - 0.05, 0.0), (edge + 0.05, VDD), (edge + 4.95, VDD), (edge + 5.05, 0.0)]
    waves["clk"] = np.interp(time_ns, *zip(*clock))
    for bit in range(seq.BITS):
        latch, dout = [(0.0, -VDD)], [(0.0, 0.0)]
        for index in READS:
            edge = seq.edge_ns(index)
            one = (CYCLES[index].data >> bit) & 1
            if (index, bit) not in stuck:
                flip = flips.get((index, bit), 3.0)
                latch += [(edge + flip - 0.05, latch[-1][1]), (edge + flip + 0.05, VDD if one else -VDD)]
            if (index, bit) in wrong_dout:
                one ^= 1
            at = dout_at.get((index, bit), 3.55)
            dout += [(edge + at - 0.05, dout[-1][1]), (edge + at + 0.05, VDD * one)]
        waves[f"latch{bit}"] = np.interp(time_ns, *zip(*latch))
        waves[f"dout{bit}"] = np.interp(time_ns, *zip(*dout))
    return waves


def test_margin_is_strobe_fall_less_the_flip():
    least, missed = mrc.latch_margins(run(), CYCLES, VDD)
    assert missed == []
    assert least[0] * 1e9 == pytest.approx(0.35, abs=0.005)


def test_latest_flip_sets_the_margin_in_either_order():
    late = {(READS[1], 4): 3.25, (READS[3], 9): 3.15}
    least, _ = mrc.latch_margins(run(late), CYCLES, VDD)
    assert least[0] * 1e9 == pytest.approx(0.10, abs=0.005)
    assert least[1:] == (READS[1], 4)
    late = {(READS[1], 4): 3.15, (READS[3], 9): 3.25}
    least, _ = mrc.latch_margins(run(late), CYCLES, VDD)
    assert least[0] * 1e9 == pytest.approx(0.10, abs=0.005)
    assert least[1:] == (READS[3], 9)


def test_flip_after_strobe_falls_is_a_negative_margin():
    least, _ = mrc.latch_margins(run({(READS[2], 0): 3.55}), CYCLES, VDD)
    assert least[0] * 1e9 == pytest.approx(-0.20, abs=0.005)


def test_latch_that_stays_is_listed_and_counts_no_margin():
    least, missed = mrc.latch_margins(run(stuck={(READS[2], 7)}), CYCLES, VDD)
    assert missed == [(READS[2], 7)]
    assert least[0] * 1e9 == pytest.approx(0.35, abs=0.005)


def test_flip_in_the_wrong_direction_is_not_a_flip():
    # a latch driven toward the opposite of the data never crosses zero toward it
    waves = run()
    index = READS[1]
    edge = seq.edge_ns(index) * 1e-9
    window = (waves["time"] >= edge) & (waves["time"] < edge + seq.PERIOD_NS * 1e-9)
    one = (CYCLES[index].data >> 5) & 1
    waves["latch5"][window] = -VDD if one else VDD
    _, missed = mrc.latch_margins(waves, CYCLES, VDD)
    assert (index, 5) in missed


def test_dout_errors_count_bits_and_reads():
    bits, reads = mrc.dout_errors(run(), CYCLES, VDD)
    assert (bits, reads) == (0, 0)
    bits, reads = mrc.dout_errors(run(wrong_dout={(READS[0], 1), (READS[0], 2), (READS[3], 15)}), CYCLES, VDD)
    assert (bits, reads) == (3, 2)


def test_two_strobe_pulses_in_a_read_fail():
    strobes = {i: [STROBE_NS] for i in READS}
    strobes[READS[2]] = [(2.6, 2.9), (3.1, 3.4)]
    with pytest.raises(wv.WaveformError):
        mrc.latch_margins(run(strobes=strobes), CYCLES, VDD)


def test_missing_latch_waveform_fails():
    waves = run()
    del waves["latch3"]
    with pytest.raises(wv.WaveformError):
        mrc.latch_margins(waves, CYCLES, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "macro_read.dat"
    path.write_text("time v(xdut.stb)\n0 0\n1e-9 garbled\n")
    with pytest.raises(wv.WaveformError):
        wv.load(path)


def test_main_fails_without_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert mrc.main() == 1
    assert "macro_read_check" in capsys.readouterr().err


def test_access_is_clock_to_the_latest_changing_bit():
    access = mrc.slowest_access(run(), CYCLES, VDD)
    assert access[0] * 1e9 == pytest.approx(3.55, abs=0.005)


def test_slowest_bit_sets_the_access_in_either_order():
    late = {(READS[1], 2): 3.90, (READS[3], 12): 3.75}
    access = mrc.slowest_access(run(dout_at=late), CYCLES, VDD)
    assert access[0] * 1e9 == pytest.approx(3.90, abs=0.005)
    assert access[1:] == (READS[1], 2)
    late = {(READS[1], 2): 3.75, (READS[3], 12): 3.90}
    access = mrc.slowest_access(run(dout_at=late), CYCLES, VDD)
    assert access[1:] == (READS[3], 12)


def test_first_read_is_left_out():
    # DOUT is unknown before the first read, so its edges time nothing
    access = mrc.slowest_access(run(dout_at={(READS[0], 0): 8.0}), CYCLES, VDD)
    assert access[0] * 1e9 == pytest.approx(3.55, abs=0.005)


def test_changing_bit_without_an_edge_fails():
    with pytest.raises(wv.WaveformError):
        mrc.slowest_access(run(wrong_dout={(READS[2], 6)}), CYCLES, VDD)


def test_strobe_end_is_the_latest_fall_after_the_clock():
    assert mrc.latest_strobe_end(run(), CYCLES, VDD) * 1e9 == pytest.approx(3.35, abs=0.005)
    strobes = {i: [STROBE_NS] for i in READS}
    strobes[READS[1]] = [(2.6, 3.9)]
    assert mrc.latest_strobe_end(run(strobes=strobes), CYCLES, VDD) * 1e9 == pytest.approx(3.9, abs=0.005)
    strobes[READS[1]], strobes[READS[4]] = [STROBE_NS], [(2.6, 3.9)]
    assert mrc.latest_strobe_end(run(strobes=strobes), CYCLES, VDD) * 1e9 == pytest.approx(3.9, abs=0.005)


def test_missing_clock_fails():
    waves = run()
    del waves["clk"]
    with pytest.raises(wv.WaveformError):
        mrc.latest_strobe_end(waves, CYCLES, VDD)
