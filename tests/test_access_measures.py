"""The access measures of the generated deck, run by ngspice on ideal waveforms with known edges."""
import re
import subprocess

import pytest

import gen_decks
import sequences as seq

VDD = 1.2


def deck(delays, drop=None):
    """CLK and DOUT sources: DOUT moves to each timed read's data after its delay (ns); drop leaves one out."""
    cycles = seq.access_cycles()
    clock, dout = ["0", "0"], ["0", "0"]
    level = 0.0
    for index, cycle in enumerate(cycles):
        edge = seq.edge_ns(index)
        clock += [f"{edge - 0.05}n", "0", f"{edge + 0.05}n", str(VDD), f"{edge + 4.95}n", str(VDD),
                  f"{edge + 5.05}n", "0"]
        if cycle.op == "read":
            target = VDD * (cycle.data & 1)
            delay = delays.get(index, 1.0)
            if target != level and index != drop:
                dout += [f"{edge + delay - 0.05}n", str(level), f"{edge + delay + 0.05}n", str(target)]
                level = target
    return "\n".join([
        "access measures on ideal waveforms",
        f".csparam vdd={VDD}",
        f"Vclk clk 0 pwl({' '.join(clock)})",
        f"Vdout dout 0 pwl({' '.join(dout)})",
        f".tran 10p {seq.edge_ns(len(cycles))}n",
        gen_decks.control(["v(clk)", "v(dout)"], gen_decks.access_measures(cycles))])


def run(tmp_path, text):
    path = tmp_path / "access.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    found = re.findall(r"^t_access_ns = ([-+0-9.eE]+)\s*$", result.stdout, re.M)
    return float(found[0]) if found else None


def test_worst_read_is_taken_in_either_order(tmp_path):
    timed = seq.timed_reads(seq.access_cycles())
    rising = {timed[0]: 2.0, timed[1]: 2.5, timed[2]: 3.0, timed[3]: 2.2}
    falling = {timed[0]: 3.0, timed[1]: 2.2, timed[2]: 2.0, timed[3]: 2.5}
    assert run(tmp_path, deck(rising)) == pytest.approx(3.0, abs=0.01)
    assert run(tmp_path, deck(falling)) == pytest.approx(3.0, abs=0.01)


def test_a_read_that_leaves_dout_alone_gives_no_figure(tmp_path):
    timed = seq.timed_reads(seq.access_cycles())
    assert run(tmp_path, deck({}, drop=timed[2])) is None
