"""Setup and hold of ADDR, DIN, RDEN and WREN against CLK, and the clock-to-Q of a kit flip-flop beside them.

Every test cycle moves one input (ADDR and DIN together) at its own time from the clock edge and is judged
on its own, because the input latches and the generators start afresh in each low phase. A block of twelve
test cycles therefore takes one bisection step of all eight searches, and the steps follow each other in one
transient: ngspice pauses after each block, and the move times of the next block are set from the verdicts
of the last. A cycle passes when the macro does what the value before the move (hold) or after it (setup)
asks, with every pulse and the word line no more than PUSHOUT_NS later than in the reference cycles, whose
inputs settle half a period ahead.
"""
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import gen_decks
import sequences as seq
import spice_run
import waveforms as wv

ROOT = Path(__file__).resolve().parent.parent
PUSHOUT_NS = 0.02
STEPS = 6
RANGE_NS = (-0.6, 1.0)          # move time searched, before the edge for setup and after it for hold
FULL, NONE, WL_IDLE = 0.8, 0.2, 0.25
ROW_A, ROW_B = 5, 10            # 0101 and 1010: every address bit moves, both ways in two cycles

# pulse lines: node and whether it is active low
LINES = {"pre": ("pre_n", True), "enwl": ("enwl", False), "wrp": ("wrp", False),
         "sns": ("sns_n", True), "stb": ("stb", False)}
FIRES = {"read": {"pre", "enwl", "sns", "stb"}, "write": {"pre", "enwl", "wrp"}, "none": set()}
SEARCHES = [f"{kind}_{name}" for kind in ("setup", "hold") for name in ("addr", "din", "wren", "rden")]
INPUTS = ["rden", "wren"] + [f"addr{i}" for i in range(4)] + ["din0"]


@dataclass
class TestCycle:
    op: str                         # what the macro must do: "read", "write" or "none"
    start: dict                     # input values from the falling edge before the cycle
    moves: dict = field(default_factory=dict)   # input name: (search, value after the move)
    row: int = ROW_A                # addressed row, judged when ADDR moves
    data: int = 0                   # written bit, judged when DIN moves
    times: dict = field(default_factory=dict)   # search: move time (ns) in this cycle


def inputs(rden=0, wren=0, row=ROW_A, din=0):
    values = {"rden": rden, "wren": wren, "din0": din}
    values.update({f"addr{i}": (row >> i) & 1 for i in range(4)})
    return values


def address_moves(search, row):
    return {f"addr{i}": (search, (row >> i) & 1) for i in range(4)}


def preamble():
    """Idle cycles, then one reference read and write."""
    cycles = [TestCycle("none", inputs()) for _ in range(seq.IDLE_CYCLES)]
    return cycles + [TestCycle("read", inputs(rden=1)), TestCycle("write", inputs(wren=1))]


def block(times):
    """The setup and the hold cycles of one bisection step, each move at its search's time."""
    cycles = []
    for kind in ("setup", "hold"):
        # setup: the value before the move is wrong and the one after right; hold the other way round
        for row, other, data in ((ROW_B, ROW_A, 1), (ROW_A, ROW_B, 0)):
            before_row, after_row = (other, row) if kind == "setup" else (row, other)
            before_data, after_data = (1 - data, data) if kind == "setup" else (data, 1 - data)
            moves = address_moves(f"{kind}_addr", after_row)
            moves["din0"] = (f"{kind}_din", after_data)
            cycles.append(TestCycle("write", inputs(wren=1, row=before_row, din=before_data), moves, row, data))
        for name in ("wren", "rden"):
            fired = "write" if name == "wren" else "read"
            for op in (fired, "none"):
                on = int(op != "none")
                before = on if kind == "hold" else 1 - on
                cycles.append(TestCycle(op, inputs(**{name: before}), {name: (f"{kind}_{name}", 1 - before)}))
    for cycle in cycles:
        cycle.times = {search: times[search] for search, _ in cycle.moves.values()}
    return cycles


def plan(times=None):
    """The preamble and one block, all moves at the middle of the range unless times are given."""
    times = times or {search: sum(RANGE_NS) / 2 for search in SEARCHES}
    return preamble() + block(times)


def move_ns(index, cycle, search):
    """Source time of a move: before the edge for a setup search, after it for a hold search."""
    offset = cycle.times[search]
    return seq.edge_ns(index) + (offset if search.startswith("hold") else -offset)


def corners(name, cycles, restarts=()):
    """PWL points of an input as (ns, share of VDD), held from each cycle's start to its move, with a corner
    at each restart time; the source carries the complement."""
    points, current = [(0.0, 0.0), (seq.RAMP_NS, 1.0 - cycles[0].start[name])], cycles[0].start[name]
    for index, cycle in enumerate(cycles):
        changes = [(seq.change_ns(index), cycle.start[name])]
        if name in cycle.moves:
            search, value = cycle.moves[name]
            changes.append((move_ns(index, cycle, search), value))
        for at, value in changes:
            if value != current and index > 0:
                points += [(at, 1.0 - current), (at + seq.EDGE_NS, 1.0 - value)]
            current = value
    times, shares = [at for at, _ in points], [share for _, share in points]
    extra = [(at, float(np.interp(at, times, shares))) for at in restarts if at not in times]
    return sorted(points + extra)


def source(name, cycles, restarts):
    level = lambda share: "0" if share == 0 else gen_decks.VDD
    words = [word for at, share in corners(name, cycles, restarts) for word in (gen_decks.ns(at), level(share))]
    return (gen_decks.wrap(words, f"V{name} {name}_src 0 pwl(") + " )\n"
            + f"XDRV_{name} {name} {name}_src vbench 0 sg13g2_inv_2")


def pause_ns(count):
    """A transient whose last block ends with cycle count - 1 pauses just before the clock falls after it."""
    return seq.change_ns(count) - seq.EDGE_NS


def restart_ns(count):
    """The corner at which the clock source ends that fall."""
    return seq.change_ns(count) + seq.EDGE_NS / 2


def alteration(name, cycles, vdd, first, restarts):
    """An alter command that gives an input's source its points from the pause before cycles[first] on.

    A PWL source looks for its next corner only when the run reaches the one it found last, and an alter
    leaves that search where it was. Every waveform therefore has a corner at each restart time, after the
    pause and before the next move, so that the search picks up the new points there."""
    points = corners(name, cycles, [at for at in restarts if at > pause_ns(first)])
    start = max(number for number, (at, _) in enumerate(points) if at <= pause_ns(first))
    words = [word for at, share in points[start:] for word in (gen_decks.ns(at), f"{share * vdd:g}")]
    return f"alter @v{name}[pwl] = [ {' '.join(words)} ]"


SAVES = (["v(clk)", "v(ffq)", "v(d)"] + [f"v({node})" for node, _ in LINES.values()]
         + [f"v({name})" for name in INPUTS] + [f"v(wl{row})" for row in range(seq.WORDS)])


def deck(cycles, total, restarts, header, netlist, kit_cells):
    """The deck of the first block in a transient of total cycles; later blocks reach the sources by alter."""
    flop_data = [seq.Cycle("idle", data=index % 2) for index in range(total)]
    lines = ["setup and hold: input moves near the clock edge, one bisection step a block of cycles",
             f".include {header}", f".include {netlist}", f".include {kit_cells}",
             *[f".include {ROOT / 'cells' / name}.spice" for name in gen_decks.SLICE_PARENTS],
             ".csparam vdd={vdd}", gen_decks.supplies(), gen_decks.slice_circuit(), gen_decks.sleep_input(),
             gen_decks.clock(flop_data), *[source(name, cycles, restarts) for name in INPUTS],
             "* kit flip-flop on the same clock, as the logic that would drive the inputs",
             gen_decks.driven_input("ffd", [c.data for c in flop_data], flop_data),
             "XFF ffq ffq_n clk ffd vbench vbench 0 sg13g2_dfrbp_1",
             "XFFLOAD ffq_load ffq vbench 0 sg13g2_inv_1",
             "CFFQ ffq 0 2f",
             gen_decks.wrap(SAVES, ".save"),
             # gear at reltol 1e-3 with KLU: 190 s at ss against 360 s at the configuration's reltol 1e-4, with
             # every figure within one bisection step and the hold margin within 1.5 ps
             gen_decks.tran(seq.edge_ns(total), 0.5, gear=True),
             ".end"]
    return "\n".join(lines) + "\n"


# judging

def crossing(time, values, level, rising, start, end):
    """First crossing of a level in a direction within [start, end), or None."""
    spans = wv.intervals(time, values, level, active_low=not rising)
    for begin, _ in spans:
        if start <= begin < end and begin > time[0]:
            return begin
    return None


class Cycle:
    """Waveforms of one clock cycle, timed from the pin clock edge."""

    def __init__(self, waves, vdd, index):
        self.waves, self.vdd = waves, vdd
        self.time = wv.signal(waves, "time")
        nominal = seq.edge_ns(index) * 1e-9
        self.edge = crossing(self.time, wv.signal(waves, "clk"), vdd / 2, True, nominal - 1e-9, nominal + 1e-9)
        if self.edge is None:
            raise wv.WaveformError(f"no clock edge in cycle {index}")
        self.end = self.edge + seq.PERIOD_NS * 1e-9 / 2
        self.window = (self.time >= self.edge) & (self.time < self.end)

    def line(self, name):
        """How far a pulse line went from rest in the high phase, and when it first crossed half supply."""
        node, active_low = LINES[name]
        values = wv.signal(self.waves, node)
        depth = self.vdd - values[self.window].min() if active_low else values[self.window].max()
        return depth, self.start_of(values, not active_low)

    def start_of(self, values, rising):
        at = crossing(self.time, values, self.vdd / 2, rising, self.edge, self.end)
        return None if at is None else at - self.edge

    def word_line(self, row):
        values = wv.signal(self.waves, f"wl{row}")
        return values[self.window].max(), self.start_of(values, True)


def address(values):
    return sum(values[f"addr{i}"] << i for i in range(4))


def references(waves, vdd, cycles):
    """Pulse and word-line starts of the reference read and write, from their clock edges."""
    starts = {}
    for index, cycle in enumerate(cycles):
        if cycle.op == "none" or cycle.moves or cycle.op in starts:
            continue
        measured = Cycle(waves, vdd, index)
        starts[cycle.op] = {name: measured.line(name)[1] for name in FIRES[cycle.op]}
        starts[cycle.op]["wl"] = measured.word_line(address(cycle.start))[1]
    if set(starts) != {"read", "write"} or any(value is None for op in starts.values() for value in op.values()):
        raise wv.WaveformError("a reference cycle has a missing pulse")
    return starts


def late(start, reference):
    return start is None or start - reference > PUSHOUT_NS * 1e-9


def operation_ok(measured, op, reference):
    for name in LINES:
        depth, start = measured.line(name)
        if name in FIRES[op]:
            if depth < FULL * measured.vdd or late(start, reference[op][name]):
                return False
        elif depth > NONE * measured.vdd:
            return False
    return True


def address_ok(measured, row, reference):
    for other in range(seq.WORDS):
        peak, start = measured.word_line(other)
        if other == row and (peak < FULL * measured.vdd or late(start, reference["write"]["wl"])):
            return False
        if other != row and peak > WL_IDLE * measured.vdd:
            return False
    return True


def data_ok(measured, bit):
    """D holds the written value over the whole WritePulse."""
    time = measured.time
    spans = [span for span in wv.intervals(time, wv.signal(measured.waves, "wrp"), measured.vdd / 2)
             if measured.edge <= span[0] < measured.end]
    if len(spans) != 1:
        return False
    during = (time >= spans[0][0]) & (time <= spans[0][1])
    values = wv.signal(measured.waves, "d")[during]
    return values.min() > FULL * measured.vdd if bit else values.max() < NONE * measured.vdd


def judge(waves, vdd, cycles, first=0):
    """Pass or fail of each search over the test cycles from index first on."""
    reference = references(waves, vdd, cycles)
    passed = {search: True for search in SEARCHES}
    for index, cycle in enumerate(cycles):
        if index < first or not cycle.moves:
            continue
        measured = Cycle(waves, vdd, index)
        operation = operation_ok(measured, cycle.op, reference)
        for name, (search, _) in cycle.moves.items():
            if name.startswith("addr"):
                ok = operation and address_ok(measured, cycle.row, reference)
            elif name == "din0":
                ok = operation and data_ok(measured, cycle.data)
            else:
                ok = operation
            passed[search] = passed[search] and ok
    return passed


def pin_times(waves, vdd, cycles, first=0, count=None):
    """For each search, the latest setup or hold at the pins among its moves in cycles[first:first + count]:
    pin crossing against pin clock."""
    time = wv.signal(waves, "time")
    last = len(cycles) if count is None else first + count
    figures = {search: None for search in SEARCHES}
    for index in range(first, last):
        cycle = cycles[index]
        if not cycle.moves:
            continue
        measured = Cycle(waves, vdd, index)
        for name, (search, value) in cycle.moves.items():
            if cycle.start[name] == value:
                continue
            at = crossing(time, wv.signal(waves, name), vdd / 2, bool(value),
                          measured.edge - 3e-9, measured.edge + 3e-9)
            if at is None:
                raise wv.WaveformError(f"{name} does not move in cycle {index}")
            skew = (at - measured.edge) if search.startswith("hold") else (measured.edge - at)
            figures[search] = skew if figures[search] is None else max(figures[search], skew)
    return {search: value * 1e9 for search, value in figures.items() if value is not None}


def clock_to_q(waves, vdd, cycles):
    """Least clock-to-Q of the flip-flop over every cycle after the idle ones."""
    time, q = wv.signal(waves, "time"), wv.signal(waves, "ffq")
    delays = []
    for index in range(seq.IDLE_CYCLES, len(cycles)):
        measured = Cycle(waves, vdd, index)
        for rising in (True, False):
            at = crossing(time, q, vdd / 2, rising, measured.edge, measured.end)
            if at is not None:
                delays.append(at - measured.edge)
    if len(delays) < len(cycles) - seq.IDLE_CYCLES - 1:
        raise wv.WaveformError(f"the flip-flop moved in {len(delays)} cycles only")
    return min(delays) * 1e9


# search

def bisect(simulate, steps=STEPS, bounds=RANGE_NS):
    """Halves every search's interval once a step; the passing end is kept. simulate(times) -> {search: bool}."""
    low = {search: bounds[0] for search in SEARCHES}
    high = {search: bounds[1] for search in SEARCHES}
    for _ in range(steps):
        middle = {search: (low[search] + high[search]) / 2 for search in SEARCHES}
        for search, ok in simulate(middle).items():
            (high if ok else low)[search] = middle[search]
    return high


class Transient:
    """One ngspice transient of the slice that runs one block of test cycles a step and pauses after it."""

    def __init__(self, folder, vdd, header, netlist):
        self.folder, self.vdd, self.header, self.netlist = folder, vdd, header, netlist
        self.cycles = preamble()
        self.blocks = []            # (first cycle, times, verdicts)
        self.waves = None
        self.session = None
        self.restarts = []

    def step(self, times):
        first = len(self.cycles)
        self.cycles += block(times)
        pause = f"stop when time > {gen_decks.ns(pause_ns(len(self.cycles)))}"
        if self.session is None:
            # room for the bisection and one confirming block
            size = len(self.cycles) - first
            total = first + (STEPS + 1) * size
            self.restarts = [restart_ns(first + size * number) for number in range(1, STEPS + 1)]
            path = self.folder / "setup_hold.sp"
            path.write_text(deck(self.cycles, total, self.restarts, self.header, self.netlist,
                                 spice_run.kit_paths()["cells"]))
            self.session = spice_run.Session(path)
            self.session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7", pause, "run")
        else:
            self.session.command(*[alteration(name, self.cycles, self.vdd, first, self.restarts)
                                   for name in INPUTS], "delete all", pause, "resume")
        self.session.command(f"wrdata {self.data_file().name} " + " ".join(SAVES))
        self.waves = wv.load(self.data_file())
        verdicts = judge(self.waves, self.vdd, self.cycles, first)
        self.blocks.append((first, dict(times), verdicts))
        return verdicts

    def data_file(self):
        return self.folder / "setup_hold.dat"

    def close(self):
        if self.session is not None:
            self.session.close()


def figures(transient, found):
    """Pin times of each search from the last block that passed it at its found time, and the flip-flop."""
    size = len(block(found))
    pins = {}
    for search in SEARCHES:
        passing = [first for first, times, verdicts in transient.blocks
                   if times[search] == found[search] and verdicts[search]]
        if not passing:
            raise wv.WaveformError(f"no block passed {search} at {found[search]} ns")
        pins[search] = pin_times(transient.waves, transient.vdd, transient.cycles, passing[-1], size)[search]
    return pins, clock_to_q(transient.waves, transient.vdd, transient.cycles)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"setup_hold: no signoff run environment: {error}", file=sys.stderr)
        return 1
    transient = Transient(folder, vdd, header, netlist)
    try:
        found = bisect(transient.step)
        untested = {search for search in SEARCHES
                    if not any(times[search] == found[search] for _, times, _ in transient.blocks)}
        if untested:
            final = transient.step(found)
            failed = [search for search in sorted(untested) if not final[search]]
            if failed:
                raise wv.WaveformError(f"no passing time within {RANGE_NS} ns for {', '.join(failed)}")
        pins, clock_q = figures(transient, found)
    except (spice_run.SpiceError, wv.WaveformError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        return 1
    finally:
        transient.close()
    for search in SEARCHES:
        print(f"{search}_ns = {pins[search]:.4f}")
    hold = max(pins[search] for search in SEARCHES if search.startswith("hold"))
    print(f"hold_max_ns = {hold:.4f}")
    print(f"flop_clock_to_q_ns = {clock_q:.4f}")
    print(f"hold_margin_ns = {clock_q - hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
