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
