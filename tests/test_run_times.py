import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_times  # noqa: E402


def make_run(folder, start, end, names=("run.sp", "run.log")):
    folder.mkdir(parents=True)
    for name, stamp in zip(names, (start, end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (stamp, stamp))


def test_minutes_from_deck_to_log(tmp_path, capsys):
    make_run(tmp_path / "function" / "tt", 1000.0, 1000.0 + 12.5 * 60)
    make_run(tmp_path / "function" / "ss", 1000.0, 1000.0 + 3 * 60)
    assert run_times.main([str(tmp_path / "function")]) == 0
    assert capsys.readouterr().out.splitlines() == ["function ss: 3.0 min", "function tt: 12.5 min"]


def test_command_bench_from_header_to_log(tmp_path, capsys):
    make_run(tmp_path / "setup_hold" / "ff", 1000.0, 1000.0 + 7.5 * 60, ("header.spice", "command.log"))
    assert run_times.main([str(tmp_path / "setup_hold")]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_hold ff: 7.5 min"]


def test_missing_runs_fail(tmp_path):
    assert run_times.main([str(tmp_path / "none")]) == 1
    (tmp_path / "function" / "tt").mkdir(parents=True)
    assert run_times.main([str(tmp_path / "function")]) == 1
    assert run_times.main([]) == 2


def test_bench_sums_longest_first(tmp_path, capsys):
    make_run(tmp_path / "function" / "tt", 1000.0, 1000.0 + 12.5 * 60)
    make_run(tmp_path / "function" / "ss", 1000.0, 1000.0 + 3 * 60)
    make_run(tmp_path / "model" / "tt", 1000.0, 1000.0 + 0.5 * 60, ("header.spice", "command.log"))
    make_run(tmp_path / "offset" / "tt_sample_1", 1000.0, 1000.0 + 0.1 * 60)
    make_run(tmp_path / "offset" / "tt_sample_2", 1000.0, 1000.0 + 1.1 * 60)
    assert run_times.main(["--benches", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "function: 2 runs, 15.5 min", "offset: 2 runs, 1.2 min", "model: 1 runs, 0.5 min",
        "all benches: 5 runs, 17.2 min"]


def test_bench_sums_fail_on_a_bench_without_runs(tmp_path):
    make_run(tmp_path / "function" / "tt", 1000.0, 1000.0 + 60)
    (tmp_path / "hold").mkdir()
    assert run_times.main(["--benches", str(tmp_path)]) == 1
    assert run_times.main(["--benches", str(tmp_path / "none")]) == 1
    (tmp_path / "hold" / "ff").mkdir()
    assert run_times.main(["--benches", str(tmp_path)]) == 1
    assert run_times.main(["--benches"]) == 2
