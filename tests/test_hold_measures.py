"""The hold deck's DOUT measures, run by ngspice on ideal waveforms."""
import re
import subprocess

import pytest

import gen_decks

VDD = 1.2
READ_NS, START_NS, END_NS = 9.0, 20.0, 100.0


def deck(hold_value, dout_points):
    return "\n".join([
        "hold measures on ideal waveforms",
        f".csparam vdd={VDD}",
        f".csparam hold_value={hold_value}",
        f"Vdout dout 0 pwl({' '.join(dout_points)})",
        f".tran 0.1n {END_NS + 5}n",
        gen_decks.control(["v(dout)"], gen_decks.hold_measures(READ_NS, START_NS, END_NS))])


def run(tmp_path, text):
    path = tmp_path / "hold.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = dict(re.findall(r"^(read_errors|dout_flips|dout_worst_shift_v) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def level(bit):
    return str(VDD * bit)


@pytest.mark.parametrize("bit", [1, 0])
def test_held_value_passes(tmp_path, bit):
    figures = run(tmp_path, deck(bit, ["0", level(1 - bit), "5n", level(1 - bit), "6n", level(bit)]))
    assert figures == {"read_errors": 0.0, "dout_flips": 0.0, "dout_worst_shift_v": pytest.approx(0.0, abs=1e-6)}


@pytest.mark.parametrize("bit", [1, 0])
def test_a_flip_in_the_window_is_caught_with_its_size(tmp_path, bit):
    points = ["0", level(1 - bit), "5n", level(1 - bit), "6n", level(bit), "60n", level(bit), "61n",
              str(VDD * 0.5), "70n", str(VDD * 0.5), "71n", level(bit)]
    figures = run(tmp_path, deck(bit, points))
    assert figures == {"read_errors": 0.0, "dout_flips": 1.0, "dout_worst_shift_v": pytest.approx(VDD * 0.5, rel=1e-3)}


def test_a_shift_under_a_fifth_of_the_supply_is_no_flip(tmp_path):
    points = ["0", "0", "5n", "0", "6n", level(1), "60n", level(1), "61n", str(VDD * 0.85), "70n", str(VDD * 0.85),
              "71n", level(1)]
    figures = run(tmp_path, deck(1, points))
    assert figures["dout_flips"] == 0.0
    assert figures["dout_worst_shift_v"] == pytest.approx(VDD * 0.15, rel=1e-3)


@pytest.mark.parametrize("bit", [1, 0])
def test_the_opposite_value_is_a_wrong_read_and_a_flip(tmp_path, bit):
    figures = run(tmp_path, deck(bit, ["0", level(1 - bit), "105n", level(1 - bit)]))
    assert figures == {"read_errors": 1.0, "dout_flips": 1.0, "dout_worst_shift_v": pytest.approx(VDD, rel=1e-3)}


def test_a_shift_before_the_window_is_not_counted(tmp_path):
    points = ["0", "0", "5n", "0", "6n", level(1), "12n", level(1), "13n", "0", "14n", level(1)]
    assert run(tmp_path, deck(1, points))["dout_flips"] == 0.0


def test_no_dout_gives_no_figures(tmp_path):
    text = deck(1, ["0", "0"]).replace("Vdout dout 0", "Vother other 0")
    assert run(tmp_path, text) == {}
