import sequences as seq


def test_checkerboard_alternates_by_row_and_column():
    assert seq.checkerboard(0) == 0x5555
    assert seq.checkerboard(1) == 0xAAAA
    assert seq.checkerboard(2, inverted=True) == 0xAAAA


def test_function_run_writes_and_reads_every_word_in_both_patterns():
    cycles = seq.function_cycles()
    assert len(cycles) == seq.IDLE_CYCLES + 4 * seq.WORDS
    reads = [c for c in cycles if c.op == "read"]
    assert sorted({c.address for c in reads}) == list(range(seq.WORDS))
    assert {c.data for c in reads} == {0x5555, 0xAAAA}
    assert all(c.op == "idle" for c in cycles[:seq.IDLE_CYCLES])


def test_every_timed_access_read_moves_dout_both_ways():
    cycles = seq.access_cycles()
    timed = seq.timed_reads(cycles)
    assert len(timed) == 4
    assert {cycles[i].data & 1 for i in timed} == {0, 1}
    for index in timed:
        before = [c for c in cycles[:index] if c.op == "read"][-1]
        assert before.data != cycles[index].data
    # one timed read follows a write straight away, one follows a read
    assert {cycles[i - 1].op for i in timed} == {"write", "read"}


def test_timed_reads_skip_a_read_that_repeats_the_last_value():
    cycles = [seq.Cycle("read", seq.FAR_ROW, 1), seq.Cycle("read", seq.FAR_ROW, 1),
              seq.Cycle("read", seq.NEAR_ROW, 0), seq.Cycle("read", seq.FAR_ROW, 1)]
    assert seq.timed_reads(cycles) == [3]


def test_power_run_alternates_over_its_last_eight_cycles():
    ops = [c.op for c in seq.power_cycles()[-8:]]
    assert ops == ["write", "read"] * 4


def test_hold_writes_the_opposite_of_what_it_read():
    for bit in (0, 1):
        write, read, flip = seq.hold_cycles(bit)
        assert read.op == "read" and flip.op == "write"
        assert flip.data == read.data ^ 0xFFFF
