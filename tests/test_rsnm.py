import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rsnm.py"
sys.path.insert(0, str(SCRIPT.parent))

import rsnm  # noqa: E402


def inverter(low, high):
    """Output 1 below low, 0 above high, straight between."""
    def transfer(x):
        if x <= low:
            return 1.0
        if x >= high:
            return 0.0
        return (high - x) / (high - low)
    return transfer


def write_butterfly(path, half_a, half_b, points=1001):
    sweep = [index / (points - 1) for index in range(points)]
    lines = [" v-sweep v(vin) v(outa) v(outb)"]
    lines += [f" {x:.6e} {x:.6e} {half_a(x):.6e} {half_b(x):.6e}" for x in sweep]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def printed_margin(result):
    assert result.returncode == 0, result.stderr
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("rsnm_mv")]
    assert len(values) == 1
    return float(values[0])


# Half A falls from 1 at Q = 0.40 to 0 at Q = 0.50; half B falls from 1 at QB = 0.30 to 0 at QB = 0.40.
# Q-low lobe: a square from B's corner (0, 0.40) meets A's slope QB = 5 - 10 Q where 0.40 + s = 5 - 10 s,
# so s = 4.6 / 11; from A's corner (0.40, 1) back to B's edge Q = 0 gives only 0.40.
# Q-high lobe: from A's corner (0.50, 0) to B's slope Q = 4 - 10 QB, 0.50 + s = 4 - 10 s, so s = 3.5 / 11;
# from B's corner (1, 0.30) back to A's floor gives only 0.30.
WIDE = 4.6 / 11
NARROW = 3.5 / 11


def test_lobes_by_hand():
    a, b = inverter(0.40, 0.50), inverter(0.30, 0.40)
    sweep = [index / 1000 for index in range(1001)]
    q_low, q_high = rsnm.square_lobes(sweep, [a(x) for x in sweep], [b(x) for x in sweep], sweep)
    assert q_low == pytest.approx(WIDE, abs=1e-6)
    assert q_high == pytest.approx(NARROW, abs=1e-6)


def test_smaller_lobe_when_q_high_is_narrow(tmp_path):
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.40, 0.50), inverter(0.30, 0.40))
    assert printed_margin(run(path)) == pytest.approx(NARROW * 1e3, abs=0.05)


def test_smaller_lobe_when_q_low_is_narrow(tmp_path):
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.30, 0.40), inverter(0.40, 0.50))
    q_low, q_high = rsnm.square_lobes(*_curves(inverter(0.30, 0.40), inverter(0.40, 0.50)))
    assert q_low == pytest.approx(NARROW, abs=1e-6)
    assert q_high == pytest.approx(WIDE, abs=1e-6)
    assert printed_margin(run(path)) == pytest.approx(NARROW * 1e3, abs=0.05)


def test_symmetric_butterfly(tmp_path):
    # both halves fall from 1 at 0.40 to 0 at 0.60: each lobe holds a square of 0.40
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.40, 0.60), inverter(0.40, 0.60))
    assert printed_margin(run(path)) == pytest.approx(400.0, abs=0.05)


def test_closed_lobe_gives_no_margin(tmp_path):
    # A has fallen by Q = 0.1 and B only starts to fall at QB = 0.9, so the Q-low lobe is gone
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.0, 0.1), inverter(0.9, 1.0))
    assert printed_margin(run(path)) <= 0.05


def _curves(half_a, half_b):
    sweep = [index / 1000 for index in range(1001)]
    return sweep, [half_a(x) for x in sweep], [half_b(x) for x in sweep], sweep


def valid_text(tmp_path):
    return write_butterfly(tmp_path / "valid.txt", inverter(0.40, 0.50), inverter(0.30, 0.40)).read_text()


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("v(outb)", "v(out)"),
    lambda text: "\n".join(text.splitlines()[:6]) + "\n",
    lambda text: text + " 1.0e+00 1.0e+00 0.0e+00\n",
    lambda text: text.replace("5.000000e-01", "5.000000e-0l", 1),
    lambda text: text.replace("5.000000e-01", "nan", 1),
    lambda text: "Error: no such vector v(outb)\n",
])
def test_garbled_file_fails(tmp_path, garble):
    text = valid_text(tmp_path)
    assert printed_margin(run(tmp_path / "valid.txt")) > 0
    path = tmp_path / "butterfly.txt"
    path.write_text(garble(text))
    result = run(path)
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "butterfly.txt")
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout


def test_run_folder_from_environment(tmp_path):
    write_butterfly(tmp_path / rsnm.DATA_FILE, inverter(0.40, 0.50), inverter(0.30, 0.40))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert printed_margin(result) == pytest.approx(NARROW * 1e3, abs=0.05)
