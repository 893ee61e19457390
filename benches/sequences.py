"""Operations applied by the macro and column benches, cycle by cycle."""
from dataclasses import dataclass

PERIOD_NS = 10.0
FIRST_EDGE_NS = 10.0
RAMP_NS = 2.0
EDGE_NS = 0.1
DOUT_SAMPLE_NS = 9.0    # DOUT is read just before the next edge
IDLE_CYCLES = 2
WORDS = 16
BITS = 16
CHECKERBOARD = 0x5555


@dataclass(frozen=True)
class Cycle:
    op: str          # "idle", "read" or "write"
    address: int = 0
    data: int = 0

    @property
    def rden(self):
        return int(self.op == "read")

    @property
    def wren(self):
        return int(self.op == "write")


def edge_ns(cycle):
    """Rising clock edge that starts a cycle."""
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def change_ns(cycle):
    """Inputs of a cycle are applied at the falling edge before it."""
    return edge_ns(cycle) - PERIOD_NS / 2


def checkerboard(address, inverted=False):
    word = CHECKERBOARD if address % 2 == 0 else CHECKERBOARD ^ 0xFFFF
    return word ^ 0xFFFF if inverted else word


def function_cycles():
    cycles = [Cycle("idle")] * IDLE_CYCLES
    for inverted in (False, True):
        cycles += [Cycle("write", a, checkerboard(a, inverted)) for a in range(WORDS)]
        cycles += [Cycle("read", a, checkerboard(a, inverted)) for a in range(WORDS)]
    return cycles


def leakage_cycles():
    """The checkerboard in every word, so that no cell sits at its metastable point."""
    cycles = [Cycle("idle")] * IDLE_CYCLES
    return cycles + [Cycle("write", a, checkerboard(a)) for a in range(WORDS)]


def power_cycles():
    """Reads and writes alternate over eight measured cycles."""
    cycles = [Cycle("idle")] * IDLE_CYCLES
    cycles += [Cycle("write", 3, 0x5555), Cycle("write", 12, 0xAAAA)]
    for index in range(4):
        cycles += [Cycle("write", 5 + index, 0xA5A5 ^ (0xFFFF * (index % 2))),
                   Cycle("read", 3 if index % 2 == 0 else 12)]
    return cycles


FAR_ROW = 15
NEAR_ROW = 0
OTHER_ROW = 1


def access_cycles():
    """For each data value d of the far cell: DOUT is first set to the opposite value
    by a read of the near cell, a full-swing write of the opposite value goes to
    another cell, then the far cell is read (timed), the near cell is read, and the
    far cell is read again straight after (timed). Every timed read moves DOUT."""
    cycles = [Cycle("idle")] * IDLE_CYCLES
    for bit in (0, 1):
        far = 0xFFFF * bit
        near = far ^ 0xFFFF
        cycles += [Cycle("write", FAR_ROW, far), Cycle("write", NEAR_ROW, near),
                   Cycle("read", NEAR_ROW, near), Cycle("write", OTHER_ROW, near),
                   Cycle("read", FAR_ROW, far), Cycle("read", NEAR_ROW, near),
                   Cycle("read", FAR_ROW, far)]
    return cycles


def timed_reads(cycles, row=FAR_ROW):
    """Indices of the reads of a row whose result differs from the read before."""
    previous = None
    timed = []
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        if cycle.address == row and previous is not None and previous != cycle.data:
            timed.append(index)
        previous = cycle.data
    return timed


def macro_read_cycles():
    """The far and the near word written with each checkerboard value and read back, each value read both
    after a write and after a read of the other word."""
    cycles = [Cycle("idle")] * IDLE_CYCLES
    for far in (CHECKERBOARD, CHECKERBOARD ^ 0xFFFF):
        near = far ^ 0xFFFF
        cycles += [Cycle("write", FAR_ROW, far), Cycle("write", NEAR_ROW, near)]
        reads = [Cycle("read", FAR_ROW, far), Cycle("read", NEAR_ROW, near)]
        cycles += reads if far == CHECKERBOARD else reads[::-1]
    return cycles + [Cycle("write", FAR_ROW, CHECKERBOARD), Cycle("read", FAR_ROW, CHECKERBOARD)]


def power_up_cycles():
    """After a supply ramp with CLK high: the idle cycles, then each checkerboard value written to the far
    word and read back."""
    cycles = [Cycle("idle")] * IDLE_CYCLES
    for data in (CHECKERBOARD, CHECKERBOARD ^ 0xFFFF):
        cycles += [Cycle("write", FAR_ROW, data), Cycle("read", FAR_ROW, data)]
    return cycles


def write_cycles():
    """The far cell is set, then written with each value in turn and read back."""
    return [Cycle("idle")] * IDLE_CYCLES + [
        Cycle("write", FAR_ROW, 0xFFFF), Cycle("write", FAR_ROW, 0), Cycle("read", FAR_ROW, 0),
        Cycle("write", FAR_ROW, 0xFFFF), Cycle("read", FAR_ROW, 0xFFFF)]


HOLD_ROW = 3
HOLD_RUNNING_CYCLES = 500    # 5 us of idle clock, then 15 us stopped
HOLD_STOPPED_NS = 15000.0


def hold_cycles(bit):
    """Read a cell, write the opposite value into it, then idle. DOUT must keep the read."""
    return [Cycle("write", HOLD_ROW, 0xFFFF * bit), Cycle("read", HOLD_ROW, 0xFFFF * bit),
            Cycle("write", HOLD_ROW, 0xFFFF * (1 - bit))]


SLEEP_CYCLES = 200       # 2 us with the clock stopped
SLEEP_ENTRY_NS = 2.0     # SLEEP rises this long after the stopped clock's last edge time


def retention_cycles():
    """The checkerboard's column is written, slept with the clock stopped low, woken and read; then its
    complement is written, slept with the clock stopped high, woken and read. SLEEP falls half a period
    ahead of the first read, while the clock is low in the first sleep and high in the second.
    Returns the cycles, the clock state of each cycle ("run", "low" or "high") and the SLEEP changes
    as (time in ns, level) pairs."""
    cycles = [Cycle("idle")] * IDLE_CYCLES
    states = ["run"] * IDLE_CYCLES
    changes = []
    for inverted, stopped in ((False, "low"), (True, "high")):
        bits = [checkerboard(a, inverted) & 1 for a in range(WORDS)]
        cycles += [Cycle("write", a, bits[a]) for a in range(WORDS)]
        states += ["run"] * WORDS
        first = len(cycles)
        cycles += [Cycle("idle")] * SLEEP_CYCLES
        states += [stopped] * SLEEP_CYCLES
        wake = len(cycles)
        changes += [(edge_ns(first) + SLEEP_ENTRY_NS, 1), (change_ns(wake) - (PERIOD_NS / 4 if stopped == "high" else 0), 0)]
        cycles += [Cycle("read", a, bits[a]) for a in range(WORDS)]
        states += ["run"] * WORDS
    return cycles, states, changes


# the column alone: its pulse lines from kit drivers, at the typical times of the timing budget (ns from the edge)
COLUMN_PULSES_NS = {"pre_n": (0.2, 0.9), "spre_n": (0.2, 0.9), "wl": (1.2, 2.8), "wrp": (1.2, 2.6),
                    "sns_n": (1.2, 2.25), "stb": (2.4, 3.2)}


def column_cycles():
    """Writes of both values into the far and the near cell, each read back, the far one after the near one."""
    return [Cycle("idle")] * IDLE_CYCLES + [
        Cycle("write", FAR_ROW, 1), Cycle("write", NEAR_ROW, 0), Cycle("read", FAR_ROW, 1),
        Cycle("read", NEAR_ROW, 0), Cycle("write", FAR_ROW, 0), Cycle("write", NEAR_ROW, 1),
        Cycle("read", FAR_ROW, 0), Cycle("read", NEAR_ROW, 1), Cycle("read", FAR_ROW, 0)]
