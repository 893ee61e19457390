import math

import numpy as np
import pytest

from model import blocks
from model.bitline import CellCurrent, Isolation, ModelError, NodeCharge, ReadWindow, discharge, error_pct

VDD = 1.2


def flat_current(amps):
    bitline = np.linspace(0, VDD, 25)
    word_line = np.array([0.0, VDD])
    return CellCurrent(bitline, word_line, np.full((2, 25), amps))


def linear_charge(farads):
    voltage = np.linspace(0, VDD, 61)
    return NodeCharge(voltage, farads * (VDD - voltage))


def conductance(siemens):
    """Conducting with the gate at 0 V, off with it at VDD."""
    levels = np.linspace(0, VDD, 25)
    on = siemens * (levels[:, None] - levels[None, :])
    return Isolation(levels, levels, np.array([0.0, VDD]), np.array([on, 0 * on]))


def window(strobe=1e-9, open_span=(0.2e-9, 0.6e-9)):
    time = np.linspace(0, strobe + 0.2e-9, 1201)
    sense_n = np.where((time >= open_span[0]) & (time < open_span[1]), 0.0, VDD)
    return ReadWindow(time=time, word_line=np.full_like(time, VDD), sense_n=sense_n, strobe=strobe)


def test_flat_current_gives_current_times_time_over_capacitance():
    read = discharge(flat_current(20e-6), conductance(0), linear_charge(40e-15), linear_charge(10e-15), window(), VDD)
    assert read.bitline_differential == pytest.approx(20e-6 * 1e-9 / 40e-15, rel=1e-9)
    assert read.sense_differential == 0


def test_sense_node_counts_only_while_the_isolation_conducts():
    read = discharge(flat_current(20e-6), conductance(1e-3), linear_charge(30e-15), linear_charge(30e-15),
                     window(), VDD)
    # the charge drawn in 0.6 ns is shared by both nodes when the isolation closes; 0.4 ns on 30 fF follow
    shared = 20e-6 * 0.6e-9 / 60e-15
    assert read.bitline_differential == pytest.approx(shared + 20e-6 * 0.4e-9 / 30e-15, rel=0.02)
    # the sense node lags the bitline by the isolation's 30 ps
    assert read.sense_differential == pytest.approx(shared, rel=0.05)
    assert read.sense_differential < shared < read.bitline_differential


def test_current_that_stops_at_zero_volts_never_passes_the_supply():
    bitline = np.linspace(0, VDD, 25)
    current = CellCurrent(bitline, np.array([0.0, VDD]), np.tile(1e-3 * np.minimum(1, bitline / 0.05), (2, 1)))
    read = discharge(current, conductance(1e-4), linear_charge(30e-15), linear_charge(10e-15), window(), VDD)
    assert 0 <= read.v_strobe
    assert read.bitline_differential <= VDD


def test_current_linear_in_voltage_gives_the_exponential():
    resistance, capacitance = 20e3, 40e-15
    bitline = np.linspace(0, VDD, 121)
    current = CellCurrent(bitline, np.array([0.0, VDD]), np.tile(bitline / resistance, (2, 1)))
    read = discharge(current, conductance(0), linear_charge(capacitance), linear_charge(10e-15), window(), VDD)
    assert read.v_strobe == pytest.approx(VDD * math.exp(-1e-9 / (resistance * capacitance)), rel=1e-4)


def test_word_line_scales_the_current():
    bitline = np.linspace(0, VDD, 25)
    current = CellCurrent(bitline, np.array([0.0, VDD]), np.array([np.zeros(25), np.full(25, 20e-6)]))
    assert current(0.6, VDD / 2) == pytest.approx(10e-6)
    assert current(0.6, 0.0) == 0.0


def test_capacitance_from_the_charge_table():
    assert linear_charge(40e-15).capacitance(0.5) == pytest.approx(40e-15)


def test_error_is_the_magnitude_either_way():
    assert error_pct(110, 100) == pytest.approx(10)
    assert error_pct(90, 100) == pytest.approx(10)
    with pytest.raises(ModelError):
        error_pct(100, 0)


def test_partner_sense_node_follows_through_the_coupling():
    alone = discharge(flat_current(20e-6), conductance(1e-3), linear_charge(30e-15), linear_charge(30e-15),
                      window(), VDD)
    coupled = discharge(flat_current(20e-6), conductance(1e-3), linear_charge(30e-15), linear_charge(30e-15),
                        window(), VDD, coupling=15e-15)
    assert coupled.sense_differential == pytest.approx(alone.sense_differential * (1 - 15 / 75), rel=1e-6)
    assert coupled.bitline_differential == alone.bitline_differential


# block results

def write_table(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        blocks.read_table(tmp_path / "cell_current_0.dat", 3)


def test_garbled_block_result_fails(tmp_path):
    path = tmp_path / "read.dat"
    path.write_text("time v(clk) v(wl15) v(sns_n) v(stb)\n0 0 0 1.2 0\n1e-9 0.6 nan? 1.2 0\n")
    with pytest.raises(ModelError):
        blocks.read_table(path, 5)
    path.write_text("time v(clk)\n0 0\n")
    with pytest.raises(ModelError):
        blocks.read_table(path, 5)


def test_cell_current_reads_the_sweeps_and_rejects_a_flipped_cell(tmp_path):
    levels = blocks.sweep_levels(VDD)
    sweep = np.linspace(0, VDD, 11)
    for index, level in enumerate(levels):
        rows = [(v, -1e-5 * level * v, 0.05) for v in sweep]
        write_table(tmp_path / f"cell_current_{index}.dat", "v-sweep i(vbl) v(xcell.q)", rows)
    current = blocks.cell_current(tmp_path, VDD)
    assert current(VDD, VDD) == pytest.approx(1e-5 * VDD * VDD)
    write_table(tmp_path / "cell_current_3.dat", "v-sweep i(vbl) v(xcell.q)", [(v, 0, 1.1) for v in sweep])
    with pytest.raises(ModelError, match="flipped"):
        blocks.cell_current(tmp_path, VDD)


def test_node_charge_gives_the_capacitance_of_a_known_discharge(tmp_path):
    capacitance = 25e-15
    time = np.linspace(0, blocks.charge_stop_s(VDD), 2001)
    start = blocks.SINK_START_S + blocks.SINK_RAMP_S / 2
    bitline = np.clip(VDD - blocks.SINK_A * np.clip(time - start, 0, None) / capacitance, 0, None)
    write_table(tmp_path / "charge.dat", "time v(bl) v(blb)", np.column_stack([time, bitline, bitline * 0 + VDD]))
    charge = blocks.node_charge(tmp_path / "charge.dat", VDD)
    assert charge.capacitance(VDD / 2) == pytest.approx(capacitance, rel=0.01)


def test_node_charge_that_does_not_start_at_the_supply_fails(tmp_path):
    time = np.linspace(0, 3e-9, 301)
    write_table(tmp_path / "charge.dat", "time v(bl) v(blb)", np.column_stack([time, time * 0 + 0.5, time * 0]))
    with pytest.raises(ModelError, match="starts"):
        blocks.node_charge(tmp_path / "charge.dat", VDD)


def test_isolation_current_flows_from_the_higher_node(tmp_path):
    sweep = np.linspace(0, VDD, 13)
    for gate, gate_level in enumerate(blocks.gate_levels(VDD)):
        for index, level in enumerate(blocks.sweep_levels(VDD)):
            # the source at S delivers (V_S - V_BL) (VDD - V_G) / 5 kohm V, so its own current is the negative
            write_table(tmp_path / f"isolation_{gate}_{index}.dat", "v-sweep i(vs)",
                        [(v, -(level - v) * (VDD - gate_level) / 5e3) for v in sweep])
    isolation = blocks.isolation(tmp_path, VDD)
    assert isolation(0.4, VDD, 0.0) == pytest.approx((VDD - 0.4) * VDD / 5e3, rel=1e-3)
    assert isolation(VDD, 0.4, 0.0) == pytest.approx(-(VDD - 0.4) * VDD / 5e3, rel=1e-3)
    assert isolation(0.4, VDD, VDD / 2) == pytest.approx((VDD - 0.4) * VDD / 2 / 5e3, rel=1e-3)
    assert isolation(0.4, VDD, VDD) == 0.0


def test_coupling_from_the_partner_share(tmp_path):
    capacitance, ratio = 20e-15, 0.2
    time = np.linspace(0, blocks.charge_stop_s(VDD), 2001)
    start = blocks.SINK_START_S + blocks.SINK_RAMP_S / 2
    node = np.clip(VDD - blocks.SINK_A * np.clip(time - start, 0, None) / capacitance, 0, None)
    partner = VDD - ratio * (VDD - node)
    write_table(tmp_path / "charge_s.dat", "time v(s) v(sb)", np.column_stack([time, node, partner]))
    charge = blocks.node_charge(tmp_path / "charge_s.dat", VDD)
    assert blocks.coupling(tmp_path / "charge_s.dat", charge, VDD) == pytest.approx(5e-15, rel=0.02)


def read_waves(tmp_path, strobe_at=2.0e-9, fires=True):
    edge = 10e-9
    time = np.linspace(edge - 2e-9, edge + 4e-9, 6001)
    local = time - edge
    clock = np.clip((local + 0.05e-9) / 0.1e-9, 0, 1) * VDD
    word_line = np.clip((local - 1.0e-9) / 0.2e-9, 0, 1) * VDD
    sense_n = np.where((local > 1.0e-9) & (local < 1.7e-9), 0.0, VDD)
    strobe = np.clip((local - strobe_at + 0.05e-9) / 0.1e-9, 0, 1) * VDD if fires else local * 0
    write_table(tmp_path / "read.dat", "time v(clk) v(wl15) v(sns_n) v(stb)",
                np.column_stack([time, clock, word_line, sense_n, strobe]))
    return edge


def test_read_window_times_from_the_clock_edge(tmp_path):
    edge = read_waves(tmp_path)
    window = blocks.read_window(tmp_path / "read.dat", VDD, edge)
    assert window.strobe == pytest.approx(2.0e-9, abs=2e-12)
    assert np.interp(1.5e-9, window.time, window.sense_n) == 0.0
    assert np.interp(1.8e-9, window.time, window.sense_n) == VDD
    assert window.word_line[-1] == pytest.approx(VDD)


def test_read_window_without_strobe_fails(tmp_path):
    edge = read_waves(tmp_path, fires=False)
    with pytest.raises(ModelError, match="Strobe"):
        blocks.read_window(tmp_path / "read.dat", VDD, edge)


def test_figure_from_a_log():
    log = "bl_diff_mv = 923.5\nread_errors = 0\n"
    assert blocks.figure(log, "bl_diff_mv") == pytest.approx(923.5)
    with pytest.raises(ModelError):
        blocks.figure(log, "sense_diff_mv")
    with pytest.raises(ModelError):
        blocks.figure("bl_diff_mv = fast\n", "bl_diff_mv")


def test_column_copy_brings_out_the_bitlines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sense_amp A B\n.ends\n.subckt column WL0 PRE_N VDD VSS\nXP PRE_N BL BLB VDD precharge\n"
                       ".ends column\n")
    copy = blocks.column_with_bitlines(netlist)
    assert copy.startswith(".subckt column_bitlines WL0 PRE_N VDD VSS BL BLB S SB\n")
    assert "XP PRE_N BL BLB VDD precharge" in copy
    netlist.write_text(".subckt sense_amp A B\n.ends\n")
    with pytest.raises(ModelError):
        blocks.column_with_bitlines(netlist)


def test_node_charge_ends_where_the_latch_pulls_the_node_back(tmp_path):
    time = np.linspace(0, blocks.charge_stop_s(VDD), 2001)
    start = blocks.SINK_START_S + blocks.SINK_RAMP_S / 2
    falling = VDD - blocks.SINK_A * np.clip(time - start, 0, None) / 20e-15
    node = np.where(falling > 0.4, falling, 0.4 + 0.1 * (0.4 - falling))
    write_table(tmp_path / "charge.dat", "time v(s) v(sb)", np.column_stack([time, node, node * 0 + VDD]))
    charge = blocks.node_charge(tmp_path / "charge.dat", VDD)
    assert charge.voltage[0] == pytest.approx(0.4, abs=0.02)
    assert charge.capacitance(0.8) == pytest.approx(20e-15, rel=0.01)
    shallow = np.where(falling > 0.8, falling, 0.8 + 0.1 * (0.8 - falling))
    write_table(tmp_path / "charge.dat", "time v(s) v(sb)", np.column_stack([time, shallow, node * 0 + VDD]))
    with pytest.raises(ModelError, match="only to"):
        blocks.node_charge(tmp_path / "charge.dat", VDD)
