"""The setup and hold judge on drawn waveforms with known pulses, and the bisection on a known threshold."""
import numpy as np
import pytest

import sequences as seq
import setup_hold as sh
import waveforms as wv

VDD = 1.2
STEP_NS = 0.005
# nominal pulse starts and widths after the clock edge (ns)
PULSES = {"pre": (0.4, 0.6), "enwl": (1.3, 1.5), "wrp": (1.2, 1.4), "sns": (1.3, 0.8), "stb": (2.4, 0.6)}
WL_START_NS = 1.4
CLOCK_TO_Q_NS = 0.31


def ramp(time, edges, start_level):
    """A signal of 50 ps edges: edges are (time_ns, new level) pairs in order."""
    points_t, points_v, level = [0.0], [start_level], start_level
    for at, new in edges:
        points_t += [at - 0.025, at + 0.025]
        points_v += [level, new]
        level = new
    points_t.append(time[-1] * 1e9 + 1)
    points_v.append(level)
    return np.interp(time * 1e9, points_t, points_v)


def drawn(cycles, late=None, runt=None, stray_wl=None, din_flip=None):
    """Waveforms of a macro that does exactly what each cycle asks, but for the planted faults:
    late = (cycle, line, ns), runt = (cycle, line), stray_wl = (cycle, row), din_flip = cycle."""
    stop = seq.edge_ns(len(cycles))
    time = np.arange(0.0, stop + STEP_NS, STEP_NS) * 1e-9
    edges = {name: [] for name in list(sh.LINES) + ["clk", "d", "ffq"] + [f"wl{r}" for r in range(seq.WORDS)]}
    for index, cycle in enumerate(cycles):
        edge = seq.edge_ns(index)
        edges["clk"] += [(edge, VDD), (edge + 5, 0.0)]
        edges["ffq"].append((edge + CLOCK_TO_Q_NS, VDD * (index % 2)))
        for name in sh.FIRES[cycle.op]:
            start, width = PULSES[name]
            if late and late[:2] == (index, name):
                start += late[2]
            height = VDD * 0.5 if runt == (index, name) else VDD
            edges[name] += [(edge + start, height), (edge + start + width, 0.0)]
        row = cycle.row if any(name.startswith("addr") for name in cycle.moves) else sh.address(cycle.start)
        if cycle.op != "none":
            edges[f"wl{row}"] += [(edge + WL_START_NS, VDD), (edge + 3.0, 0.0)]
        if stray_wl and stray_wl[0] == index:
            edges[f"wl{stray_wl[1]}"] += [(edge + 1.0, 0.5 * VDD), (edge + 1.2, 0.0)]
        data = cycle.data if "din0" in cycle.moves else cycle.start["din0"]
        edges["d"].append((edge - 4.0, VDD * data))
        if din_flip == index:
            edges["d"].append((edge + 2.0, VDD * (1 - data)))
    waves = {"time": time}
    for name, points in edges.items():
        node = sh.LINES[name][0] if name in sh.LINES else name
        active_low = name in sh.LINES and sh.LINES[name][1]
        if active_low:
            points = [(at, VDD - level) for at, level in points]
        waves[node] = ramp(time, points, VDD if active_low else 0.0)
    for name in sh.INPUTS:
        points = []
        for index, cycle in enumerate(cycles):
            points.append((seq.change_ns(index), VDD * cycle.start[name]))
            if name in cycle.moves:
                search, value = cycle.moves[name]
                points.append((sh.move_ns(index, cycle, search), VDD * value))
        waves[name] = ramp(time, points[1:], VDD * cycles[0].start[name])
    return waves


@pytest.fixture(scope="module")
def cycles():
    return sh.plan()


def index_of(cycles, search, op=None):
    return next(i for i, c in enumerate(cycles)
                if any(s == search for s, _ in c.moves.values()) and (op is None or c.op == op))


def test_plan_moves_every_input_both_ways_for_setup_and_hold(cycles):
    for search in sh.SEARCHES:
        moved = [c for c in cycles if any(s == search for s, _ in c.moves.values())]
        assert len(moved) == 2
        name = search.split("_")[1]
        key = {"addr": "addr0", "din": "din0"}.get(name, name)
        assert {c.moves[key][1] for c in moved} == {0, 1}
    assert [c.op for c in cycles[:seq.IDLE_CYCLES]] == ["none"] * seq.IDLE_CYCLES


def test_a_macro_that_does_what_is_asked_passes_everything(cycles):
    assert sh.judge(drawn(cycles), VDD, cycles) == {search: True for search in sh.SEARCHES}


@pytest.mark.parametrize("search,line,op", [("setup_rden", "stb", "read"), ("hold_wren", "wrp", "write"),
                                            ("setup_addr", "enwl", "write")])
def test_a_pulse_pushed_out_fails_only_its_own_search(cycles, search, line, op):
    index = index_of(cycles, search, op)
    result = sh.judge(drawn(cycles, late=(index, line, 0.03)), VDD, cycles)
    assert [s for s, ok in result.items() if not ok] == ([search, "setup_din"] if search == "setup_addr" else [search])
    assert all(sh.judge(drawn(cycles, late=(index, line, 0.01)), VDD, cycles).values())


def test_a_runt_or_a_stray_pulse_fails(cycles):
    index = index_of(cycles, "hold_rden", "read")
    assert not sh.judge(drawn(cycles, runt=(index, "sns")), VDD, cycles)["hold_rden"]
    index = index_of(cycles, "setup_wren", "none")
    stray = drawn(cycles)
    edge = seq.edge_ns(index)
    stray["wrp"] = np.maximum(stray["wrp"], ramp(stray["time"], [(edge + 1.5, 0.4 * VDD), (edge + 1.8, 0.0)], 0.0))
    assert not sh.judge(stray, VDD, cycles)["setup_wren"]


def test_a_second_word_line_or_a_late_data_bit_fails(cycles):
    index = index_of(cycles, "hold_addr")
    result = sh.judge(drawn(cycles, stray_wl=(index, 7)), VDD, cycles)
    assert not result["hold_addr"] and result["hold_din"]
    result = sh.judge(drawn(cycles, din_flip=index), VDD, cycles)
    assert not result["hold_din"] and result["hold_addr"]


def test_pin_times_have_the_sign_of_setup_and_hold():
    times = {search: 0.3 for search in sh.SEARCHES}
    times["setup_din"] = -0.1
    times["hold_rden"] = 0.45
    cycles = sh.plan(times)
    figures = sh.pin_times(drawn(cycles), VDD, cycles)
    assert figures["setup_addr"] == pytest.approx(0.3, abs=0.005)
    assert figures["setup_din"] == pytest.approx(-0.1, abs=0.005)
    assert figures["hold_rden"] == pytest.approx(0.45, abs=0.005)
    assert figures["hold_wren"] == pytest.approx(0.3, abs=0.005)


def test_clock_to_q_is_the_least_delay(cycles):
    assert sh.clock_to_q(drawn(cycles), VDD, cycles) == pytest.approx(CLOCK_TO_Q_NS, abs=0.005)


def test_missing_waveform_or_clock_fails(cycles):
    waves = drawn(cycles)
    del waves["stb"]
    with pytest.raises(wv.WaveformError):
        sh.judge(waves, VDD, cycles)
    waves = drawn(cycles)
    waves["clk"] = np.zeros_like(waves["clk"])
    with pytest.raises(wv.WaveformError):
        sh.judge(waves, VDD, cycles)


def test_bisection_keeps_the_passing_end_of_each_search():
    thresholds = {search: -0.5 + 0.15 * number for number, search in enumerate(sh.SEARCHES)}
    runs = []

    def simulate(times):
        runs.append(times)
        return {search: times[search] >= thresholds[search] for search in sh.SEARCHES}

    found = sh.bisect(simulate, steps=8)
    assert len(runs) == 8
    for search in sh.SEARCHES:
        assert thresholds[search] <= found[search] <= thresholds[search] + (sh.RANGE_NS[1] - sh.RANGE_NS[0]) / 2 ** 8


def test_bisection_at_the_range_end_stays_there():
    found = sh.bisect(lambda times: {search: False for search in times}, steps=4)
    assert set(found.values()) == {sh.RANGE_NS[1]}


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sh.main() == 1
