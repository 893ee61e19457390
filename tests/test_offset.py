import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import offset_deck  # noqa: E402

CASES = {
    "base": (0.0, "XMNR"),
    "device_plus": (0.025, "XMNR"),
    "device_minus": (-0.025, "XMNR"),
    "input_plus": (0.025, "XMPIL"),
    "input_minus": (-0.025, "XMPIL"),
}


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    root = tmp_path_factory.mktemp("offset")
    with ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(offset_deck.run, root / name, shift, device) for name, (shift, device) in CASES.items()}
        return {name: run.result() for name, run in runs.items()}


def test_systematic_offset_is_small(offsets):
    assert abs(offsets["base"]) < 1.0


# the restoring PMOS gate still sees the unshifted node, so a threshold shift
# of the NMOS alone reads about 0.9 of its size
def test_threshold_shift_on_one_input_device(offsets):
    plus = offsets["device_plus"] - offsets["base"]
    minus = offsets["device_minus"] - offsets["base"]
    assert 21.0 < plus < 29.0
    assert -29.0 < minus < -21.0
    assert abs(plus + minus) < 0.5


def test_shift_at_the_input_reads_exactly(offsets):
    assert offsets["input_plus"] - offsets["base"] == pytest.approx(25.0, abs=0.5)
    assert offsets["input_minus"] - offsets["base"] == pytest.approx(-25.0, abs=0.5)


def test_read_offset():
    text = "vs = 1.2\noffset_mv = -12.5\nNote: done\n"
    assert offset_deck.read_offset(text) == -12.5
    assert offset_deck.read_offset("offset_mv = 3.25e+01\n") == 32.5


@pytest.mark.parametrize("text", [
    "",
    "vs = 1.2\n",
    "offset_mv = \n",
    "offset_mv = 1.2.3\n",
    "offset_mv = nan\n",
    "offset_mv = 4\noffset_mv = 5\n",
    "Error: no such vector bldiff\noffset_mv = 4\n",
    "doAnalyses: TRAN:  Timestep too small\noffset_mv = 4\n",
])
def test_read_offset_refuses_missing_or_garbled(text):
    with pytest.raises(offset_deck.OffsetError):
        offset_deck.read_offset(text)


def test_plant_sign_and_node():
    text = "XMNR SB S TAIL VSS sg13_lv_nmos w=3u l=0.34u\nXMPIL BL SNS_N S VDD sg13_lv_pmos w=0.6u l=0.13u\n"
    planted = offset_deck.planted_amplifier(text, 0.025)
    assert "XMNR SB SPLANT TAIL VSS" in planted
    assert "VPLANT S SPLANT 0.025" in planted
    planted = offset_deck.planted_amplifier(text, -0.025, "XMPIL")
    assert "XMPIL BLSHIFT SNS_N S VDD" in planted
    assert "VPLANT BL BLSHIFT -0.025" in planted


def test_plant_refuses_a_changed_amplifier():
    with pytest.raises(offset_deck.OffsetError):
        offset_deck.planted_amplifier("XMNR S SB TAIL VSS sg13_lv_nmos w=3u l=0.34u\n", 0.025)
    with pytest.raises(offset_deck.OffsetError):
        offset_deck.planted_amplifier("XMNL S SB TAIL VSS sg13_lv_nmos w=3u l=0.34u\n", 0.025)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(offset_deck.OffsetError):
        offset_deck.run(tmp_path, kit="nokit")
