"""The paused ngspice session of the setup and hold bench, on an RC deck with known edges."""
import pytest

import setup_hold as sh
import spice_run
import waveforms as wv

DECK = """session test: a PWL source into an RC of 1 ps
V1 a 0 pwl(0 0 1n 0 1.1n 1 3n 1 3.1n 0 {restart}n 0)
R1 a b 1k
C1 b 0 1f
.save v(b)
.tran 1p 10n 0 0.2n
.end
"""


def edges(path, level=0.5):
    waves = wv.load(path)
    return [(start * 1e9, end * 1e9) for start, end in wv.intervals(waves["time"], waves["b"], level)]


def run(tmp_path, alter, restart=5.05):
    path = tmp_path / "session.sp"
    path.write_text(DECK.format(restart=restart))
    with spice_run.Session(path, timeout_s=60) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "stop when time > 4.9n", "run")
        session.command(alter, "delete all", "resume")
        session.command("wrdata session.dat v(b)")
    return edges(tmp_path / "session.dat")


def test_a_pulse_set_during_the_pause_lands_where_it_was_put(tmp_path):
    found = run(tmp_path, "alter @v1[pwl] = [ 3.1n 0 5.05n 0 6.5n 0 6.6n 1 8.0n 1 8.1n 0 ]")
    assert len(found) == 2
    assert found[0] == pytest.approx((1.05, 3.05), abs=0.005)
    assert found[1] == pytest.approx((6.55, 8.05), abs=0.005)


def test_a_pulse_set_earlier_or_later_moves_by_as_much(tmp_path):
    early = run(tmp_path, "alter @v1[pwl] = [ 3.1n 0 5.05n 0 6.0n 0 6.1n 1 7.0n 1 7.1n 0 ]")
    late = run(tmp_path, "alter @v1[pwl] = [ 3.1n 0 5.05n 0 7.0n 0 7.1n 1 9.0n 1 9.1n 0 ]")
    assert early[1] == pytest.approx((6.05, 7.05), abs=0.005)
    assert late[1] == pytest.approx((7.05, 9.05), abs=0.005)


def test_an_error_in_the_deck_raises(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text(DECK.format(restart=5.05).replace("R1 a b 1k", "R1 a b"))
    with pytest.raises(spice_run.SpiceError):
        with spice_run.Session(path, timeout_s=60) as session:
            session.command("run")


def test_a_missing_deck_raises(tmp_path):
    with pytest.raises(spice_run.SpiceError):
        spice_run.Session(tmp_path / "none.sp", timeout_s=60)


def test_an_alteration_starts_at_the_pause_and_keeps_every_later_corner():
    first_block = sh.plan()
    first = len(first_block)
    times = {search: -0.4 for search in sh.SEARCHES}
    cycles = first_block + sh.block(times)
    restarts = [sh.restart_ns(first), sh.restart_ns(len(cycles))]
    command = sh.alteration("addr0", cycles, 1.2, first, restarts)
    words = command.split("[")[2].strip(" ]").split()
    points = [(float(words[i][:-1]), float(words[i + 1])) for i in range(0, len(words), 2)]
    assert points[0][0] <= sh.pause_ns(first) < points[1][0]
    assert [at for at, _ in points].count(round(restarts[0], 4)) == 1
    # setup moves 0.4 ns after the edge, hold moves 0.4 ns before it
    moves = [sh.move_ns(index, cycles[index], search) for index in range(first, len(cycles))
             for name, (search, _) in cycles[index].moves.items() if name == "addr0"]
    assert len(moves) == 4
    for at in moves:
        assert round(at, 4) in [at for at, _ in points]
    assert sorted((at - sh.seq.edge_ns(0)) % 10 for at in moves) == pytest.approx([0.4, 0.4, 9.6, 9.6])
