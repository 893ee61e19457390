"""The DOUT and sense-restore measures of the column decks, run by ngspice on ideal waveforms."""
import re
import subprocess

import pytest

import gen_decks
import sequences as seq
import spice_run

VDD = 1.2
CYCLES = seq.access_cycles()
READS = [index for index, cycle in enumerate(CYCLES) if cycle.op == "read"]


def deck(wrong=None, imbalance=None, drop_sense=None):
    """DOUT takes each read's data 3 ns after its edge (inverted for the read `wrong`); S - SB is
    imbalance[read] volts while SensePulse opens, 1.5 ns after the edge."""
    imbalance = imbalance or {}
    dout, sns, s = ["0", "0"], ["0", str(VDD)], ["0", str(VDD)]
    level = 0.0
    for index in READS:
        edge = seq.edge_ns(index)
        target = VDD * ((CYCLES[index].data & 1) ^ (index == wrong))
        dout += [f"{edge + 2.95}n", str(level), f"{edge + 3.05}n", str(target)]
        level = target
        offset = imbalance.get(index, 0.0)
        s += [f"{edge + 1.0}n", str(VDD), f"{edge + 1.1}n", str(VDD + offset), f"{edge + 2.0}n", str(VDD + offset),
              f"{edge + 2.1}n", str(VDD)]
        if index != drop_sense:
            sns += [f"{edge + 1.45}n", str(VDD), f"{edge + 1.55}n", "0", f"{edge + 2.45}n", "0",
                    f"{edge + 2.55}n", str(VDD)]
    body = "\n".join(["let sense = v(s) - v(sb)", gen_decks.sense_imbalance(CYCLES), gen_decks.read_checks(CYCLES)])
    return "\n".join([
        "read measures on ideal waveforms",
        f".csparam vdd={VDD}",
        f"Vdout dout 0 pwl({' '.join(dout)})",
        f"Vsns sns_n 0 pwl({' '.join(sns)})",
        f"Vs s 0 pwl({' '.join(s)})",
        f"Vsb sb 0 {VDD}",
        f".tran 10p {seq.edge_ns(len(CYCLES))}n",
        gen_decks.control(["v(dout)", "v(sns_n)", "v(s)", "v(sb)"], body)])


def run(tmp_path, text):
    path = tmp_path / "reads.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = dict(re.findall(r"^(read_errors|sense_imbalance_mv) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result


def test_right_data_and_restored_nodes(tmp_path):
    figures, _ = run(tmp_path, deck())
    assert figures == {"read_errors": 0.0, "sense_imbalance_mv": pytest.approx(0.0, abs=1e-6)}


@pytest.mark.parametrize("position", [0, -1])
def test_one_wrong_read_of_either_value_is_one_error(tmp_path, position):
    figures, _ = run(tmp_path, deck(wrong=READS[position]))
    assert figures["read_errors"] == 1


def test_largest_imbalance_of_either_sign_in_either_order(tmp_path):
    first, last = READS[1], READS[-2]
    for values in ({first: 0.012, last: -0.005}, {first: 0.005, last: -0.012}):
        figures, _ = run(tmp_path, deck(imbalance=values))
        assert figures["sense_imbalance_mv"] == pytest.approx(12.0, abs=0.1)


def test_a_read_without_sense_pulse_is_an_error(tmp_path):
    # ngspice goes on after the failed measure, but its error line voids the run
    _, result = run(tmp_path, deck(drop_sense=READS[2]))
    assert spice_run.ERRORS.search(result.stdout + result.stderr)
    _, result = run(tmp_path, deck())
    assert not spice_run.ERRORS.search(result.stdout + result.stderr)
