"""Bitline and sense-node discharge of a read, from the word-line rise to Strobe."""
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


def on_grid(axes, values, point):
    """Multilinear interpolation in a table, held at its edges outside it."""
    for axis, x in zip(axes, point):
        k = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
        weight = float(np.clip((x - axis[k]) / (axis[k + 1] - axis[k]), 0.0, 1.0))
        values = values[k] * (1 - weight) + values[k + 1] * weight
    return float(values)


@dataclass
class CellCurrent:
    """Read current of one bit cell storing 0 on the bitline side, I(V_BL, V_WL), from a DC sweep."""
    bitline: np.ndarray        # V, ascending
    word_line: np.ndarray      # V, ascending
    current: np.ndarray        # A into the cell, [word_line, bitline]

    def __call__(self, v_bitline, v_word_line):
        return on_grid((self.word_line, self.bitline), self.current, (v_word_line, v_bitline))


@dataclass
class NodeCharge:
    """Charge taken from a node precharged to VDD against its voltage, from a constant-current discharge."""
    voltage: np.ndarray        # V, ascending
    charge: np.ndarray         # C removed, falling as the voltage rises

    def __post_init__(self):
        self.slope = np.gradient(self.charge, self.voltage)

    def capacitance(self, v):
        return float(-np.interp(v, self.voltage, self.slope))


@dataclass
class Isolation:
    """Current from the sense node into the bitline through the isolation, I(V_BL, V_S, V_SNS_N)."""
    bitline: np.ndarray        # V, ascending
    sense: np.ndarray          # V, ascending
    gate: np.ndarray           # V, ascending
    current: np.ndarray        # A, [gate, sense, bitline]

    def __call__(self, v_bitline, v_sense, v_gate):
        return on_grid((self.gate, self.sense, self.bitline), self.current, (v_gate, v_sense, v_bitline))


@dataclass
class ReadWindow:
    """Block waveforms of one read, times in s from the clock edge."""
    time: np.ndarray
    word_line: np.ndarray      # V of the selected word line
    sense_n: np.ndarray        # V of SNS_N, the isolation gate
    strobe: float              # Strobe at half supply


@dataclass
class Read:
    v_strobe: float            # bitline at Strobe
    v_sense: float             # sense node at Strobe, held since the isolation closed
    share: float               # part of the sense node's fall that its partner follows
    vdd: float

    @property
    def bitline_differential(self):
        return self.vdd - self.v_strobe

    @property
    def sense_differential(self):
        return (self.vdd - self.v_sense) * (1 - self.share)


def discharge(cell, isolation, bitline, sense, window, vdd, coupling=0.0, step=1e-12):
    """Integrates the bitline and its sense node from VDD to Strobe:
        C_BL(V_BL) dV_BL/dt = -I_cell(V_BL, V_WL(t)) + I_iso(V_BL, V_S, V_SNS_N(t))
        C_S(V_S)   dV_S/dt  = -I_iso(V_BL, V_S, V_SNS_N(t))
    The partner bitline stays at VDD. The partner sense node follows the falling one through their coupling
    capacitance, by coupling / (coupling + C_S + C_BL) of its fall, since its own isolation conducts."""

    def slope(time, state):
        v_bitline, v_sense = max(state[0], 0.0), max(state[1], 0.0)
        v_gate = np.interp(time, window.time, window.sense_n)
        v_word_line = np.interp(time, window.time, window.word_line)
        through = isolation(v_bitline, v_sense, v_gate)
        return np.array([(through - cell(v_bitline, v_word_line)) / bitline.capacitance(v_bitline),
                         -through / sense.capacitance(v_sense)])

    state = np.array([vdd, vdd])
    t = window.time[0]
    while t < window.strobe:
        h = min(step, window.strobe - t)
        k1 = slope(t, state)
        k2 = slope(t + h / 2, state + h * k1 / 2)
        k3 = slope(t + h / 2, state + h * k2 / 2)
        k4 = slope(t + h, state + h * k3)
        state = np.maximum(state + h * (k1 + 2 * k2 + 2 * k3 + k4) / 6, 0.0)
        t += h
    share = coupling / (coupling + sense.capacitance(vdd) + bitline.capacitance(vdd))
    return Read(v_strobe=float(state[0]), v_sense=float(state[1]), share=share, vdd=vdd)


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"the transistors give no bitline differential ({transistors} V)")
    return abs(model - transistors) / transistors * 100.0
