"""Block runs that give the model its parameters, and readers of their results."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bitline import CellCurrent, Isolation, ModelError, NodeCharge, ReadWindow, discharge

SINK_A = 20e-6
SINK_START_S = 1.2e-9
SINK_RAMP_S = 0.05e-9
LEVEL_STEP_V = 0.05
BITLINE_STEP_V = 0.01


# bit cell: DC sweep of the bitline at each word-line level, the cell holding 0 on the bitline side

def sweep_levels(vdd):
    count = int(np.ceil(vdd / LEVEL_STEP_V))
    return [round(vdd * index / count, 4) for index in range(count + 1)]


def cell_current_deck(header, netlist, vdd, word_line_levels=None):
    lines = ["model block: read current of one bit cell against bitline and word-line voltage",
             f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vwl wl 0 0", "Vbl bl 0 {vdd}", "Vblb blb 0 {vdd}",
             "XCELL wl bl blb vdd 0 0 bitcell",
             ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for index, level in enumerate(word_line_levels or sweep_levels(vdd)):
        lines += [f"alter vwl dc = {level}", f"dc vbl 0 {vdd} {BITLINE_STEP_V}",
                  f"wrdata cell_current_{index}.dat i(vbl) v(xcell.q)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """A wrdata file with a header line and `columns` numeric columns (the scale first)."""
    path = Path(path)
    try:
        text = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"block result {path.name} is missing: {error}") from error
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows:
        raise ModelError(f"block result {path.name} holds no rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ModelError(f"block result {path.name} has a row that is not numbers") from error
    if table.ndim != 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ModelError(f"block result {path.name} is not {columns} finite columns")
    return table


def swept_currents(folder, names, columns):
    """Currents of DC sweeps that share one bitline axis, with the tables they came from; the source delivers
    the current, so its own is negative."""
    bitline, rows, tables = None, [], []
    for name in names:
        table = read_table(Path(folder) / name, columns)
        if bitline is None:
            bitline = table[:, 0]
        elif len(table) != len(bitline) or not np.allclose(table[:, 0], bitline):
            raise ModelError(f"{name} sweeps other bitline voltages")
        rows.append(-table[:, 1])
        tables.append(table)
    return bitline, rows, tables


def cell_current(folder, vdd, word_line_levels=None):
    levels = word_line_levels or sweep_levels(vdd)
    bitline, rows, tables = swept_currents(folder, [f"cell_current_{index}.dat" for index in range(len(levels))], 3)
    for level, table in zip(levels, tables):
        if np.any(table[:, 2] > vdd / 2):
            raise ModelError(f"the bit cell flipped in the sweep at a word line of {level} V")
    if len(levels) == 1:
        # one level: a flat table over the word line
        levels, rows = [0.0, levels[0]], rows * 2
    return CellCurrent(bitline=bitline, word_line=np.array(levels), current=np.array(rows))


# bitline and sense node: a constant current drawn from either, with the isolation closed

def column_with_bitlines(netlist):
    """The column's subcircuit from the netlist, renamed and with its bitlines and sense nodes as ports."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+column\s+(.*?)$(.*?)^\.ends\b.*?$", text, re.I | re.M | re.S)
    if not found:
        raise ModelError(f"no column subcircuit in {netlist}")
    ports, body = found.group(1), found.group(2)
    if "=" in ports:
        raise ModelError("the column subcircuit has parameters, which this copy does not carry")
    return f".subckt column_bitlines {ports} BL BLB S SB{body}.ends column_bitlines\n"


def charge_stop_s(vdd):
    # 80 fF at most, discharged to ground
    return SINK_START_S + 80e-15 * vdd / SINK_A + 1e-9


def node_charge_deck(header, netlist, vdd, node, result):
    """A constant current drawn from the bitline or the sense node of the column, with the isolation closed."""
    word_lines = " ".join(f"wl{i}" for i in range(16))
    partner = {"bl": "blb", "s": "sb"}[node]
    release = "pwl(0 0 1n 0 1.05n {vdd})"
    sink = f"pwl(0 0 {SINK_START_S} 0 {SINK_START_S + SINK_RAMP_S} {SINK_A})"
    lines = [f"model block: charge of the column's {node} node against its voltage",
             f".include {header}", f".include {netlist}", column_with_bitlines(netlist),
             "Vdd vdd 0 {vdd}", *[f"Vwl{i} wl{i} 0 0" for i in range(16)],
             f"Vpre pre_n 0 {release}", f"Vspre spre_n 0 {release}", "Vwrp wrp 0 0",
             "Vsns sns_n 0 {vdd}", "Vstb stb 0 0", "Vd d 0 0",
             f"XCOL {word_lines} pre_n spre_n wrp sns_n stb d dout vdd vdd 0 0 bl blb s sb column_bitlines",
             f"Isink {node} 0 {sink}",
             f".tran 5p {charge_stop_s(vdd):.4g} 0 20p",
             ".control", f"save v({node}) v({partner})", "run", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", f"wrdata {result} v({node}) v({partner})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_charge(path, vdd):
    table = read_table(path, 3)
    time, node = table[:, 0], table[:, 1]
    if abs(node[0] - vdd) > 0.01 * vdd:
        raise ModelError(f"{Path(path).name}: the node starts at {node[0]:.3f} V, not at VDD")
    # charge of the PWL sink: a ramp, then a constant current
    charge = SINK_A * np.clip(time - SINK_START_S - SINK_RAMP_S / 2, 0.0, None)
    ramp = (time > SINK_START_S) & (time < SINK_START_S + SINK_RAMP_S)
    charge[ramp] = SINK_A * (time[ramp] - SINK_START_S) ** 2 / (2 * SINK_RAMP_S)
    # the table ends where the node stops falling: near ground, or where the latch pulls a sense node back
    after = np.nonzero((time > SINK_START_S + SINK_RAMP_S) & (node > 0.05))[0]
    if len(after) < 10:
        raise ModelError(f"{Path(path).name}: the node does not fall under the sink")
    steps = np.diff(node[after])
    stops = np.nonzero(steps >= 0)[0]
    last = after[stops[0]] if len(stops) else after[-1]
    if node[last] > vdd / 2:
        raise ModelError(f"{Path(path).name}: the node falls steadily only to {node[last]:.3f} V")
    span = slice(after[0], last + 1)
    return NodeCharge(voltage=node[span][::-1], charge=charge[span][::-1])


def coupling(path, charge, vdd):
    """Capacitance between a node and its floating partner, from the partner's share of the node's first
    0.3 V of fall: C_c = r C / (1 - r) with r = dV_partner / dV_node."""
    table = read_table(path, 3)
    node, partner = table[:, 1], table[:, 2]
    first = np.nonzero(node < vdd - 0.3)[0]
    if len(first) == 0:
        raise ModelError(f"{Path(path).name}: the node never falls 0.3 V")
    k = first[0]
    start = np.argmax(node)
    ratio = (partner[start] - partner[k]) / (node[start] - node[k])
    if not 0 <= ratio < 1:
        raise ModelError(f"{Path(path).name}: the partner moves {ratio:.2f} times as far as the node")
    return ratio * charge.capacitance(vdd - 0.15) / (1 - ratio)


# sense amplifier: current of the conducting isolation from the sense node into the bitline

GATE_LEVELS = 11


def gate_levels(vdd):
    return [round(vdd * index / (GATE_LEVELS - 1), 4) for index in range(GATE_LEVELS)]


def isolation_deck(header, netlist, vdd):
    lines = ["model block: isolation current of the sense amplifier against bitline, sense-node and gate voltage",
             f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vsns sns_n 0 0", "Vstb stb 0 0", "Vspre spre_n 0 {vdd}",
             "Vbl bl 0 {vdd}", "Vblb blb 0 {vdd}", "Vs s 0 {vdd}", "Vsb sb 0 {vdd}",
             "XSA sns_n stb spre_n bl blb s sb vdd 0 sense_amp",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for gate, gate_level in enumerate(gate_levels(vdd)):
        lines.append(f"alter vsns dc = {gate_level}")
        for index, level in enumerate(sweep_levels(vdd)):
            lines += [f"alter vs dc = {level}", f"dc vbl 0 {vdd} {BITLINE_STEP_V}",
                      f"wrdata isolation_{gate}_{index}.dat i(vs)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def isolation(folder, vdd):
    count = len(sweep_levels(vdd))
    bitline, planes = None, []
    for gate in range(GATE_LEVELS):
        # current out of the sense-node source flows through the isolation into the bitline
        axis, rows, _ = swept_currents(folder, [f"isolation_{gate}_{index}.dat" for index in range(count)], 2)
        if bitline is not None and (len(axis) != len(bitline) or not np.allclose(axis, bitline)):
            raise ModelError(f"isolation_{gate}_*.dat sweep other bitline voltages")
        bitline = axis
        planes.append(rows)
    return Isolation(bitline=bitline, sense=np.array(sweep_levels(vdd)), gate=np.array(gate_levels(vdd)),
                     current=np.array(planes))


# sense nodes: noise while the isolation conducts, with the far cell reading and its current balanced by a
# noiseless source so that the bitline sits at 70% of the supply. The density is integrated from 100 MHz, the
# clock rate: slower noise moves from read to read like an offset, and the bias source, which a read does not
# have, lifts it far above what a 1 ns sense window collects.

def noise_deck(header, netlist, vdd, bias_current):
    word_lines = " ".join(f"wl{i}" for i in range(16))
    column = column_with_bitlines(netlist)
    flat = re.search(r"\bxc15_q\b", column, re.I) is not None
    cell = "xcol.xc15_q" if flat else "xcol.xc15.q"
    lines = ["model block: noise on the sense nodes while the isolation conducts",
             f".include {header}", f".include {netlist}", column,
             "Vdd vdd 0 {vdd}", *[f"Vwl{i} wl{i} 0 {'{vdd}' if i == 15 else 0}" for i in range(16)],
             "Vpre pre_n 0 {vdd}", "Vspre spre_n 0 {vdd}", "Vwrp wrp 0 0", "Vsns sns_n 0 0", "Vstb stb 0 0",
             "Vd d 0 dc 0 ac 1",
             f"XCOL {word_lines} pre_n spre_n wrp sns_n stb d dout vdd vdd 0 0 bl blb s sb column_bitlines",
             f"Ibias vdd bl {bias_current:.6e}",
             # without a guess at every node of the read, the operating point settles on a flipped cell
             f".nodeset v({cell})=0.05 v({cell}b)={{vdd}} v(bl)={{0.7*vdd}} v(s)={{0.7*vdd}} v(blb)={{vdd}} "
             "v(sb)={vdd}",
             ".control", "op", "let bitline = v(bl)", "echo \"noise_bitline_v = $&bitline\"",
             "noise v(s,sb) vd dec 20 1e8 1e12", "setplot noise2", "let total = onoise_total",
             "echo \"sense_noise_v = $&total\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# generators and decoder: one read of the far word, timed from its clock edge

def read_window(path, vdd, edge_s):
    table = read_table(path, 5)
    time, clock, word_line, sense_n, strobe = table.T
    after = time > edge_s - 1e-9
    rising = np.nonzero(after[1:] & (clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))[0]
    if len(rising) == 0:
        raise ModelError("no clock edge in the read cycle")
    k = rising[0]
    edge = time[k] + (vdd / 2 - clock[k]) * (time[k + 1] - time[k]) / (clock[k + 1] - clock[k])
    fired = np.nonzero((time > edge) & (strobe >= vdd / 2))[0]
    if len(fired) == 0:
        raise ModelError("Strobe does not fire in the read cycle")
    j = fired[0]
    strobe_time = time[j - 1] + (vdd / 2 - strobe[j - 1]) * (time[j] - time[j - 1]) / (strobe[j] - strobe[j - 1])
    keep = (time >= edge) & (time <= strobe_time + 0.2e-9)
    if word_line[keep].max() < vdd / 2:
        raise ModelError("the word line does not rise in the read cycle")
    return ReadWindow(time=time[keep] - edge, word_line=word_line[keep], sense_n=sense_n[keep],
                      strobe=strobe_time - edge)


# figures printed by a run

def figure(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if not found:
        raise ModelError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise ModelError(f"{name} is not a number: {found[-1]}") from None


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def figures(text):
    """Every 'name = number' line of a bench's output; the last of a name counts."""
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{name} is not a number: {value}") from None
    return values


# all block results of one run

@dataclass
class Blocks:
    current: CellCurrent
    isolation: Isolation
    bitline: NodeCharge
    sense: NodeCharge
    coupling: float
    window: ReadWindow
    vdd: float

    def read(self, current_factor=1.0):
        """The model's read, with the cell current scaled by current_factor."""
        current = self.current
        if current_factor != 1.0:
            current = CellCurrent(current.bitline, current.word_line, current.current * current_factor)
        return discharge(current, self.isolation, self.bitline, self.sense, self.window, self.vdd, self.coupling)


def load(folder, vdd, edge_s):
    folder = Path(folder)
    sense = node_charge(folder / "charge_s.dat", vdd)
    return Blocks(current=cell_current(folder, vdd), isolation=isolation(folder, vdd),
                  bitline=node_charge(folder / "charge_bl.dat", vdd), sense=sense,
                  coupling=coupling(folder / "charge_s.dat", sense, vdd),
                  window=read_window(folder / "read.dat", vdd, edge_s), vdd=vdd)
