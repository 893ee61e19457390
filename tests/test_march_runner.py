"""The march runner's summary parser and its handling of the simulators, with stand-in iverilog and vvp."""
import stat

import pytest

import march

MARCH_LOG = """NOTE stuck_at_0_w15b15: detected, first failing address 15
MISS retention_1_w15b8: no pause element
FAIL none: BIST_PASS 0, expected 1
FAIL stuck_at_1_w15b0: BIST_ADDR 3, expected 15
FAIL operation 7: write address 3 data 0000, expected write address 3 data ffff
SUMMARY failures 3
SUMMARY end
benches/march_tb.sv:600: $finish called at 183801000 (1ps)
"""

RESET_LOG = """NOTE unknown output at 5.0 ns: 0000x
FAIL BIST_DONE did not rise within 1000 falling edges of TEST high
SUMMARY unknown_outputs 7
SUMMARY edges 668
SUMMARY failures 1
SUMMARY end
"""

MARCH_NAMES = march.BENCHES["march"][2]
RESET_NAMES = march.BENCHES["reset"][2]


def test_known_summaries():
    assert march.parse(MARCH_LOG, MARCH_NAMES) == {"failures": 3}
    assert march.parse(RESET_LOG, RESET_NAMES) == {"unknown_outputs": 7, "edges": 668, "failures": 1}


def test_relayed_lines():
    assert march.relayed(MARCH_LOG) == [
        "miss: retention_1_w15b8: no pause element",
        "fail: none: BIST_PASS 0, expected 1",
        "fail: stuck_at_1_w15b0: BIST_ADDR 3, expected 15",
        "fail: operation 7: write address 3 data 0000, expected write address 3 data ffff",
    ]
    with pytest.raises(march.MarchError):
        march.relayed("FAIL BIST_ADDR = 3\n")


@pytest.mark.parametrize("text", [
    "",
    "NOTE one march takes 320 operations\n",
    "SUMMARY failures 0\n",                                 # no end line
    "SUMMARY end\n",                                        # no count
    "SUMMARY failures three\nSUMMARY end\n",
    "SUMMARY failures -1\nSUMMARY end\n",
    "SUMMARY failures 2 3\nSUMMARY end\n",
    "SUMMARY failure 0\nSUMMARY end\n",
    "SUMMARY failures 0\nSUMMARY failures 0\nSUMMARY end\n",
    "SUMMARY end\nSUMMARY failures 0\n",
    "SUMMARY failures 2\nSUMMARY end\n",                    # count without its FAIL lines
    "FAIL one\nSUMMARY failures 0\nSUMMARY end\n",
])
def test_bad_summary_fails(text):
    with pytest.raises(march.MarchError):
        march.parse(text, MARCH_NAMES)


def test_reset_summary_needs_every_count():
    with pytest.raises(march.MarchError):
        march.parse("SUMMARY unknown_outputs 0\nSUMMARY failures 0\nSUMMARY end\n", RESET_NAMES)


def stand_in(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def tools(tmp_path, monkeypatch):
    """A folder on an otherwise empty path for stand-in simulators."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    return folder


def write_logs(tools, tmp_path, march_log=MARCH_LOG, reset_log=RESET_LOG, vvp_status=0):
    (tmp_path / "march.txt").write_text(march_log)
    (tmp_path / "reset.txt").write_text(reset_log)
    stand_in(tools, "iverilog", "exit 0")
    stand_in(tools, "vvp", f"""case "$2" in
  *reset.vvp) /bin/cat {tmp_path / 'reset.txt'} ;;
  *) /bin/cat {tmp_path / 'march.txt'} ;;
esac
exit {vvp_status}""")


def test_figures_add_both_benches(tools, tmp_path):
    write_logs(tools, tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    values, notes = march.figures(work)
    assert values == {"failures": 4, "unknown_outputs": 7}
    assert notes[0] == "miss: retention_1_w15b8: no pause element"
    assert (work / "march.log").read_text() == MARCH_LOG


def test_main_prints_two_figures(tools, tmp_path, monkeypatch, capsys):
    write_logs(tools, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert march.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if " = " in line] == ["failures = 4", "unknown_outputs = 7"]


def test_missing_simulator_fails(tools, tmp_path):
    stand_in(tools, "iverilog", "exit 0")
    with pytest.raises(march.MarchError, match="vvp"):
        march.figures(tmp_path)


def test_compiler_error_fails(tools, tmp_path):
    write_logs(tools, tmp_path)
    stand_in(tools, "iverilog", "echo 'march_tb.sv:4: syntax error' >&2; exit 2")
    with pytest.raises(march.MarchError, match="syntax error"):
        march.figures(tmp_path)


def test_simulator_error_fails_despite_a_summary(tools, tmp_path, monkeypatch, capsys):
    write_logs(tools, tmp_path, vvp_status=1)
    with pytest.raises(march.MarchError, match="exited with 1"):
        march.figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert march.main() == 1
    assert " = " not in capsys.readouterr().out


def test_reset_test_without_edges_fails(tools, tmp_path):
    write_logs(tools, tmp_path, reset_log=RESET_LOG.replace("edges 668", "edges 0"))
    with pytest.raises(march.MarchError, match="no clock edge"):
        march.figures(tmp_path)


def test_garbled_log_fails(tools, tmp_path):
    write_logs(tools, tmp_path, march_log=MARCH_LOG.replace("SUMMARY failures 3", "SUMMARY failures 3x"))
    with pytest.raises(march.MarchError, match="unreadable"):
        march.figures(tmp_path)
