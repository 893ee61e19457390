import numpy as np
import pytest

import function_check as fc
import sequences as seq
import waveforms as wv

VDD = 1.2
RISE = 0.05


def pulse_points(spans, high, low):
    """Breakpoints of a signal at low with pulses to high over the given spans (ns)."""
    points = [(0.0, low)]
    for start, end in spans:
        points += [(start - RISE / 2, low), (start + RISE / 2, high),
                   (end - RISE / 2, high), (end + RISE / 2, low)]
    return points


def sample(points, time_ns):
    t, v = zip(*points)
    return np.interp(time_ns, t, v)


def ideal_run(cycles, gap=0.3, strobe_after=0.2, alias=None, flip=None, overlap_cycle=None, early_write=None):
    """Waveforms of a macro that works, with timing in ns from each edge."""
    stop = seq.edge_ns(len(cycles))
    time_ns = np.arange(0.0, stop, 0.02)
    waves = {"time": time_ns * 1e-9}
    edges = [seq.edge_ns(i) for i in range(len(cycles))]
    waves["clk"] = sample(pulse_points([(e, e + 5) for e in edges], VDD, 0), time_ns)
    active = [(i, e) for i, (c, e) in enumerate(zip(cycles, edges)) if c.op != "idle"]
    reads = [(i, e) for i, (c, e) in enumerate(zip(cycles, edges)) if c.op == "read"]
    pre_end = lambda i: 0.9 - (0.5 if i == overlap_cycle else 0)
    waves["xdut.pre_n"] = sample(pulse_points([(e + 0.2, e + 0.9) for i, e in active], 0, VDD), time_ns)
    waves["xdut.enwl"] = sample(pulse_points([(e + pre_end(i) + gap - (0.4 if i == overlap_cycle else 0),
                                                e + 2.8) for i, e in active], VDD, 0), time_ns)
    waves["xdut.sns_n"] = sample(pulse_points([(e + 1.3, e + 2.6) for i, e in reads], 0, VDD), time_ns)
    waves["xdut.stb"] = sample(pulse_points([(e + 2.6 + strobe_after, e + 3.4) for i, e in reads], VDD, 0),
                               time_ns)
    writes = [(i, e) for i, (c, e) in enumerate(zip(cycles, edges)) if c.op == "write"]
    waves["xdut.wrp"] = sample(pulse_points([(e + (0.7 if i == early_write else 1.2), e + 2.6) for i, e in writes],
                                            VDD, 0), time_ns)
    for row in range(seq.WORDS):
        spans = [(e + 1.4, e + 2.9) for i, e in active
                 if cycles[i].address == row or (alias and cycles[i].address == alias[0] and row == alias[1])]
        waves[f"xdut.wl{row}"] = sample(pulse_points(spans, VDD, 0), time_ns)
    for bit in range(seq.BITS):
        points = [(0.0, 0.0)]
        for i, e in reads:
            value = (cycles[i].data >> bit) & 1
            if flip == (i, bit):
                value ^= 1
            points += [(e + 3.7, points[-1][1]), (e + 3.8, VDD * value)]
        waves[f"dout{bit}"] = sample(points, time_ns)
    return waves


def write_dat(path, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, table, header=header, comments="", fmt="%.6e")


CYCLES = seq.function_cycles()


def test_working_macro_has_no_error_and_the_designed_gaps():
    figures = fc.check(ideal_run(CYCLES), CYCLES, VDD)
    assert figures["bit_errors"] == 0
    assert figures["precharge_gap_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["sns_to_stb_ns"] == pytest.approx(0.2, abs=0.005)
    assert figures["precharge_to_write_ns"] == pytest.approx(0.3, abs=0.005)


def test_write_pulse_inside_precharge_is_negative_in_either_order():
    writes = [i for i, c in enumerate(CYCLES) if c.op == "write"]
    for cycle in (writes[0], writes[-1]):
        figures = fc.check(ideal_run(CYCLES, early_write=cycle), CYCLES, VDD)
        assert figures["precharge_to_write_ns"] == pytest.approx(-0.2, abs=0.005)


def test_one_wrong_bit_is_one_error():
    read = next(i for i, c in enumerate(CYCLES) if c.op == "read")
    figures = fc.check(ideal_run(CYCLES, flip=(read, 5)), CYCLES, VDD)
    assert figures["bit_errors"] == 1


def test_a_decoder_that_drops_an_address_bit_fails():
    # address 3 also raises row 11: the same parity, so the data alone would pass
    figures = fc.check(ideal_run(CYCLES, alias=(3, 11)), CYCLES, VDD)
    assert figures["wl_errors"] == 4
    assert figures["bit_errors"] == 4


def test_overlap_is_negative_and_the_worst_cycle_wins_in_either_order():
    first = next(i for i, c in enumerate(CYCLES) if c.op != "idle")
    for cycle in (first, len(CYCLES) - 1):
        figures = fc.check(ideal_run(CYCLES, overlap_cycle=cycle), CYCLES, VDD)
        assert figures["precharge_gap_ns"] == pytest.approx(-0.6, abs=0.005)


def test_strobe_before_isolation_closes_is_negative():
    figures = fc.check(ideal_run(CYCLES, strobe_after=-0.1), CYCLES, VDD)
    assert figures["sns_to_stb_ns"] == pytest.approx(-0.1, abs=0.005)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path / "function.dat", ideal_run(CYCLES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert fc.main() == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out and "precharge_gap_ns = 0.3" in out


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert fc.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "function.dat").write_text("time v(clk)\n0 0\n1e-9 garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert fc.main() == 1


def test_missing_waveform_fails(tmp_path, monkeypatch):
    waves = ideal_run(CYCLES)
    del waves["dout7"]
    write_dat(tmp_path / "function.dat", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert fc.main() == 1


def test_truncated_run_fails():
    waves = ideal_run(CYCLES)
    keep = waves["time"] < 300e-9
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(wv.WaveformError):
        fc.check(short, CYCLES, VDD)


def test_separation_sign_and_order():
    assert wv.separation((0, 1), (1.5, 2)) == pytest.approx(0.5)
    assert wv.separation((1.5, 2), (0, 1)) == pytest.approx(0.5)
    assert wv.separation((0, 1), (0.75, 2)) == pytest.approx(-0.25)
