"""Writes the macro and column decks from the operations in sequences.py."""
from pathlib import Path

import sequences as seq

HERE = Path(__file__).resolve().parent
NOTICE = "* written by benches/gen_decks.py from benches/sequences.py; edit those, not this file"
VDD = "{vdd}"


def ns(value):
    return f"{value:.4f}n"


def wrap(words, first, width=100):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def driven_input(name, levels, cycles, level=None):
    """A PWL source behind a kit inverter; the source carries the complement, whose level for a bit is given
    by level(bit) where it is not a plain rail."""
    source = f"{name}_src"
    level = level or (lambda bit: "0" if bit else VDD)
    points = ["0", "0", ns(seq.RAMP_NS), level(levels[0])]
    for index in range(1, len(cycles)):
        if levels[index] != levels[index - 1]:
            start = seq.change_ns(index)
            points += [ns(start), level(levels[index - 1]), ns(start + seq.EDGE_NS), level(levels[index])]
    return (wrap(points, f"V{name} {source} 0 pwl(") + " )\n"
            + f"XDRV_{name} {name} {source} vbench 0 sg13g2_inv_2")


def clock(cycles, stop_after=None, running=None):
    """Clock through a kit inverter. It rises at each cycle's edge, stays low after stop_after
    cycles, and skips the cycles whose running flag is false."""
    count = len(cycles) if stop_after is None else stop_after
    points = ["0", "0", ns(seq.RAMP_NS), VDD]
    for index in range(count):
        if running is not None and not running[index]:
            continue
        rise = seq.edge_ns(index) - seq.EDGE_NS / 2
        fall = rise + seq.PERIOD_NS / 2
        points += [ns(rise), VDD, ns(rise + seq.EDGE_NS), "0", ns(fall), "0", ns(fall + seq.EDGE_NS), VDD]
    return wrap(points, "Vclk clk_src 0 pwl(") + " )\nXDRV_clk clk clk_src vbench 0 sg13g2_inv_2"


def stoppable_clock(states):
    """Clock through a kit inverter. A "run" cycle rises at its edge and falls half a period later, a "low"
    cycle has no edge, and a "high" cycle rises at its edge (if low) and stays high; a "run" cycle after a
    "high" one first falls half a period ahead of its edge."""
    points = ["0", "0", ns(seq.RAMP_NS), VDD]
    high = False
    for index, state in enumerate(states):
        rise = seq.edge_ns(index) - seq.EDGE_NS / 2
        if state == "low":
            continue
        if high and state == "run":
            fall = rise - seq.PERIOD_NS / 2
            points += [ns(fall), "0", ns(fall + seq.EDGE_NS), VDD]
            high = False
        if not high:
            points += [ns(rise), VDD, ns(rise + seq.EDGE_NS), "0"]
        if state == "run":
            fall = rise + seq.PERIOD_NS / 2
            points += [ns(fall), "0", ns(fall + seq.EDGE_NS), VDD]
        high = state == "high"
    return wrap(points, "Vclk clk_src 0 pwl(") + " )\nXDRV_clk clk clk_src vbench 0 sg13g2_inv_2"


def supplies():
    """Supply ramps in 40 steps: a corner every 50 ps keeps the time step short while the kit cells come up,
    where one long step has stalled the run."""
    steps = 40
    points = []
    for index in range(steps + 1):
        points += [ns(seq.RAMP_NS * index / steps), f"{{vdd*{index / steps:.4f}}}"]
    return "\n".join(wrap(points, f"V{name} {node} 0 pwl(") + " )"
                     for name, node in (("dd", "vdd"), ("bench", "vbench"))) + "\n" + pacing([(seq.RAMP_NS, 20.0)])


PACE_NS = 0.1


def pacing(windows):
    """A source of no load whose corners every 0.1 ns hold the time step short in each window (start, length in ns).
    The periphery comes up behind its header after the supply ramp and after each wake-up, while its supply
    still rises slowly through the logic thresholds; a long step there has stalled the solver."""
    points = []
    for start, length in windows:
        count = int(round(length / PACE_NS))
        points += [f"{ns(start + index * PACE_NS)} {'1m' if index % 2 else '0'}" for index in range(count + 1)]
    name = "pace" if windows[0][0] == seq.RAMP_NS else f"pace{int(windows[0][0])}"
    return wrap(points, f"V{name} {name} 0 pwl(") + f" )\nR{name} {name} 0 1k"


def inputs(cycles, address_bits, data_bits, clock_stop=None, running=None, states=None, data_level=None):
    lines = [clock(cycles, stop_after=clock_stop, running=running) if states is None else stoppable_clock(states),
             driven_input("rden", [c.rden for c in cycles], cycles),
             driven_input("wren", [c.wren for c in cycles], cycles)]
    lines += [driven_input(f"addr{i}", [(c.address >> i) & 1 for c in cycles], cycles)
              for i in range(address_bits)]
    lines += [driven_input(f"din{i}", [(c.data >> i) & 1 for c in cycles], cycles, data_level)
              for i in range(data_bits)]
    return "\n".join(lines)


def sleep_input(changes=()):
    """SLEEP behind a kit inverter, low from the start; changes are (time in ns, level) pairs."""
    if not changes:
        return "Vsleep sleep 0 0"
    level = lambda bit: "0" if bit else VDD
    points, previous = ["0", VDD], 0
    for start, bit in changes:
        points += [ns(start), level(previous), ns(start + seq.EDGE_NS), level(bit)]
        previous = bit
    return (wrap(points, "Vsleep sleep_src 0 pwl(") + " )\nXDRV_sleep sleep sleep_src vbench 0 sg13g2_inv_2\n"
            + pacing([(start, 20.0) for start, _ in changes]))


def dout_load(node):
    return f"XLOAD_{node} {node}_load {node} vbench 0 sg13g2_inv_1\nCW_{node} {node} 0 10f"


def header(title, includes):
    lines = [title, NOTICE, ".csparam vdd={vdd}"]
    lines += [f".include $ROOT/cells/{name}.spice" for name in includes]
    return "\n".join(lines)


def tran(stop_ns, max_step_ns, long_run=False, gear=False, xmu=None):
    # a short first step carries the run through the supply ramp
    line = f".tran 10p {ns(stop_ns)} 0 {ns(max_step_ns)}"
    if gear:
        # gear at reltol 1e-3: the sleep runs switch the periphery supply, where trapezoidal steps ring and
        # stall, and the setup and hold search needs no finer tolerance than its 25 ps bisection step
        return ".option method=gear reltol=1e-3 klu\n" + line
    if long_run:
        # the whole macro with gear at reltol 1e-4 takes about 30 s a cycle; trapezoidal steps at the
        # default tolerance take a quarter of that
        damping = f" xmu={xmu}" if xmu else ""
        line = f".option method=trap reltol=1e-3 klu{damping}\n" + line
    return line


def control(saves, body):
    """After run, a name such as vdd means the node's vector, so levels are set before it."""
    save = wrap(saves, "save")
    levels = "let supply = vdd\nlet vh = vdd/2\nlet vlow = vdd/10\nlet high = 0.8*vdd\nlet low = 0.2*vdd"
    return f".control\n{save}\n{levels}\nrun\n{body}\n.endc\n.end\n"


# macro decks

MACRO_PARENTS = ["sram16x16", "timing", "clock_buffer", "sleep_control", "periphery_switch", "column_switch"]


def macro_deck(title, cycles, tail_ns=0.0, clock_stop=None, sleep=()):
    words = lambda prefix: " ".join(f"{prefix}{i}" for i in range(seq.BITS))
    parts = [header(title, MACRO_PARENTS), supplies(),
             f"XDUT clk rden wren sleep addr0 addr1 addr2 addr3 {words('din')} {words('dout')} vdd 0 sram16x16",
             inputs(cycles, 4, seq.BITS, clock_stop), sleep_input(sleep)]
    parts += [dout_load(f"dout{i}") for i in range(seq.BITS)]
    stop = seq.edge_ns(len(cycles)) + tail_ns
    return "\n".join(parts), stop


def function_deck():
    cycles = seq.function_cycles()
    body, stop = macro_deck("function: checkerboard and complement written to every word and read back", cycles)
    saves = (["v(clk)"] + [f"v(dout{i})" for i in range(seq.BITS)]
             + [f"v(xdut.wl{i})" for i in range(seq.WORDS)]
             + ["v(xdut.pre_n)", "v(xdut.enwl)", "v(xdut.sns_n)", "v(xdut.stb)", "v(xdut.wrp)"])
    write = ("set wr_singlescale\nset wr_vecnames\noption numdgt=5\n"
             + wrap(saves, "wrdata function.dat"))
    # Trapezoidal steps at xmu 0.49, a little damped: at 0.5 the runs at ss and sf stopped with 'timestep too
    # small' at SLPB as Strobe fired in a read that flips every DOUT, and gear of order 2 stopped at sf as well.
    return body + "\n" + tran(stop, 0.5, long_run=True, xmu=0.49) + "\n" + control(saves, write)


def macro_read_deck():
    cycles = seq.macro_read_cycles()
    body, stop = macro_deck("macro_read: far and near word, each value after a write and after a read", cycles)
    probes = ["v(clk)", "v(xdut.stb)"] + [f"v(dout{i})" for i in range(seq.BITS)]
    saves = probes + [f"v(xdut.xcol{i}.xl_{node})" for i in range(seq.BITS) for node in ("q", "qb")]
    # each output latch as Q - QB, positive while it holds a 1, by the net names of the drawn column's extraction
    latches = "\n".join(f"let latch{i} = v(xdut.xcol{i}.xl_q) - v(xdut.xcol{i}.xl_qb)" for i in range(seq.BITS))
    vectors = probes + [f"latch{i}" for i in range(seq.BITS)]
    write = (latches + "\nset wr_singlescale\nset wr_vecnames\noption numdgt=5\n"
             + wrap(vectors, "wrdata macro_read.dat"))
    # gear: with trapezoidal steps the mismatch runs stopped with 'timestep too small' in the sleep control
    return body + "\n" + tran(stop, 0.5, gear=True) + "\n" + control(saves, write)


def power_deck():
    cycles = seq.power_cycles()
    body, stop = macro_deck("power: reads and writes alternating at 100 MHz", cycles)
    start = seq.edge_ns(len(cycles) - 8)
    measure = (f"meas tran supply_avg avg i(vdd) from={ns(start)} to={ns(stop)}\n"
               "let avg_uw = -supply_avg*supply*1e6\necho \"avg_uw = $&avg_uw\"")
    return body + "\n" + tran(stop, 0.5, long_run=True) + "\n" + control(["i(vdd)"], measure)


WAKE_ACCESS_NS = 6.0    # the access row's limit

LEAKAGE_IDLE_NS = (300.0, 400.0)
LEAKAGE_SLEEP_NS = 400.0
LEAKAGE_STOP_NS = 24400.0    # VDDP takes about 8 us to fall at ff, 125 C with 600 um of decoupling, 20 us with 1800 um


def leakage_deck():
    cycles = seq.leakage_cycles()
    body, _ = macro_deck("leakage: checkerboard written, clock stopped, idle and then in sleep", cycles,
                         clock_stop=len(cycles), sleep=[(LEAKAGE_SLEEP_NS, 1)])
    idle_from, idle_to = LEAKAGE_IDLE_NS
    stop = LEAKAGE_STOP_NS
    measure = (f"meas tran idle_avg avg i(vdd) from={ns(idle_from)} to={ns(idle_to)}\n"
               f"meas tran standby_avg avg i(vdd) from={ns(stop - 2000.0)} to={ns(stop)}\n"
               f"meas tran vssa_sleep find v(xdut.vssa) at={ns(stop - 1.0)}\n"
               f"meas tran vddp_sleep find v(xdut.vddp) at={ns(stop - 1.0)}\n"
               f"meas tran vssa_before find v(xdut.vssa) at={ns(stop - 2000.0)}\n"
               f"meas tran vddp_before find v(xdut.vddp) at={ns(stop - 2000.0)}\n"
               "let vssa_drift_mv = (vssa_sleep - vssa_before)*1000\n"
               "let vddp_drift_mv = (vddp_sleep - vddp_before)*1000\n"
               'echo "vssa_drift_mv = $&vssa_drift_mv"\necho "vddp_drift_mv = $&vddp_drift_mv"\n'

               "let idle_ua = -idle_avg*1e6\nlet standby_ua = -standby_avg*1e6\n"
               'echo "idle_ua = $&idle_ua"\necho "standby_ua = $&standby_ua"\n'
               'echo "vssa_sleep_v = $&vssa_sleep"\necho "vddp_sleep_v = $&vddp_sleep"')
    # steps of up to 100 ns through the sleep gave the figures of 5 ns steps within 0.02% in 60% of the time
    return body + "\n" + tran(stop, 100.0, gear=True) + "\n" + control(
        ["i(vdd)", "v(xdut.vssa)", "v(xdut.vddp)"], measure)


def power_up_clock(cycles):
    """Clock through a kit inverter, high from the start of the supply ramp; it first falls half a period
    before the first edge."""
    fall = seq.edge_ns(0) - seq.EDGE_NS / 2 - seq.PERIOD_NS / 2
    points = ["0", "0", ns(fall), "0", ns(fall + seq.EDGE_NS), VDD]
    for index in range(len(cycles)):
        rise = seq.edge_ns(index) - seq.EDGE_NS / 2
        fall = rise + seq.PERIOD_NS / 2
        points += [ns(rise), VDD, ns(rise + seq.EDGE_NS), "0", ns(fall), "0", ns(fall + seq.EDGE_NS), VDD]
    return wrap(points, "Vclk clk_src 0 pwl(") + " )\nXDRV_clk clk clk_src vbench 0 sg13g2_inv_2"


def word_checks(cycles):
    """Every DOUT bit of every read against the data written, sampled just before the next edge; the count
    of reads with a wrong bit, and of wrong bits."""
    lines = ["let read_errors = 0", "let bit_errors = 0"]
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        at = ns(seq.edge_ns(index) + seq.DOUT_SAMPLE_NS)
        lines.append(f"let wrong{index} = 0")
        for bit in range(seq.BITS):
            wrong = "< high" if (cycle.data >> bit) & 1 else "> low"
            lines += [f"meas tran bit{index}_{bit} find v(dout{bit}) at={at}",
                      f"if bit{index}_{bit} {wrong}\n  let wrong{index} = wrong{index} + 1\nend"]
        lines += [f"let bit_errors = bit_errors + wrong{index}",
                  f"if wrong{index} > 0\n  let read_errors = read_errors + 1\nend",
                  f"echo \"read{index}_wrong_bits = $&wrong{index}\""]
    lines += ["echo \"read_errors = $&read_errors\"", "echo \"bit_errors = $&bit_errors\""]
    return "\n".join(lines)


def power_up_deck():
    cycles = seq.power_up_cycles()
    body, stop = macro_deck("power_up: CLK high through the supply ramp, then both values written and read back",
                            cycles)
    if clock(cycles) not in body:
        raise ValueError("the macro deck no longer carries the plain clock")
    body = body.replace(clock(cycles), power_up_clock(cycles))
    # with CLK high through the ramp the kit clock buffer stalls gear at reltol 1e-4 at 'timestep too small',
    # which a smaller gmin carries through; trapezoidal steps at reltol 1e-3, as in the function deck, take
    # 95 s at ss against 221 s for gear, with the same reads, and keep the smaller gmin
    options = ".option gmin=1e-15"
    saves = [f"v(dout{i})" for i in range(seq.BITS)]
    return (body + "\n" + options + "\n" + tran(stop, 0.5, long_run=True) + "\n"
            + control(saves, word_checks(cycles)))


# column decks: one column with the clock buffer, timing, decoder and the word-line load of the other 15

SLICE_PARENTS = ["timing", "clock_buffer", "sleep_control", "periphery_switch", "column_switch"]


def slice_circuit():
    wl = " ".join(f"wl{i}" for i in range(seq.WORDS))
    lines = ["* the switches of the whole periphery and of this column on one VDDP, as in the macro",
             "XSC sleep clk slp slpb hold awake vdd 0 sleep_control",
             "XPS slp vdd vddp 0 periphery_switch",
             "XSW slp slpb vdd vddp vssa 0 column_switch",
             "XCK clk awake clkt clki clk_n vddp 0 clock_buffer",
             "XLR rden clki clk_n rden_l vddp 0 in_latch",
             "XLW wren clki clk_n wren_l vddp 0 in_latch"]
    lines += [f"XLA{i} addr{i} clki clk_n a{i} vddp 0 in_latch" for i in range(4)]
    lines += ["XLD din0 clki clk_n d vddp 0 in_latch",
              "* estimated clock load of the 15 data latches left out",
              "CCKI clki 0 25f",
              "CCKN clk_n 0 25f",
              "XT clkt rden_l wren_l pre_n spre_n enwl wrp sns_n stb vddp 0 timing",
              f"XDEC a0 a1 a2 a3 enwl hold {wl} vddp 0 row_decoder",
              f"XCOL {wl} pre_n spre_n wrp sns_n stb d dout vdd vddp vssa 0 column",
              f"XWLL {wl} vdd 0 wl_load",
              "XCTL pre_n spre_n wrp sns_n stb vddp 0 control_load",
              dout_load("dout")]
    return "\n".join(lines)


def slice_deck(title, cycles, running=None, sleep=(), states=None, data_level=None):
    parts = [header(title, SLICE_PARENTS), supplies(), slice_circuit(),
             inputs(cycles, 4, 1, running=running, states=states, data_level=data_level), sleep_input(sleep)]
    return "\n".join(parts), seq.edge_ns(len(cycles))


def when(name, signal, direction, index, level="$&vh"):
    """The time at which a signal crosses a level within one cycle."""
    start, end = cycle_window(index)
    return f"meas tran {name} when {signal}={level} {direction}=1 from={start} to={end}"


def cycle_window(index):
    start = seq.edge_ns(index) - 0.5
    return ns(start), ns(start + seq.PERIOD_NS - 1.0)


def access_measures(cycles):
    """Clock to DOUT of every timed read, each requiring a DOUT edge in the direction of the data, and the worst."""
    # a failed meas keeps the value it had, so every edge starts at -1 and a read without one withholds the figure
    lines = ["let missing = 0"]
    timed = seq.timed_reads(cycles)
    for index in timed:
        direction = "rise" if cycles[index].data & 1 else "fall"
        lines += [f"let clk{index} = -1", f"let dout{index} = -1",
                  when(f"clk{index}", "v(clk)", "rise", index),
                  when(f"dout{index}", "v(dout)", direction, index),
                  f"let access{index} = (dout{index} - clk{index})*1e9",
                  f"if clk{index} < 0 or dout{index} < 0\n  let missing = missing + 1\nend"]
    lines.append(f"let t_access_ns = access{timed[0]}")
    for index in timed[1:]:
        lines.append(f"if access{index} > t_access_ns\n  let t_access_ns = access{index}\nend")
    for index in timed:
        lines.append(f"if dout{index} > 0\n  echo \"read{index}_access_ns = $&access{index}\"\nend")
    lines.append("if missing = 0\n  echo \"t_access_ns = $&t_access_ns\"\nelse\n  echo \"reads without a DOUT edge: $&missing\"\nend")
    return "\n".join(lines)


def read_checks(cycles):
    """DOUT against the data of every read, sampled just before the next edge; the count of wrong reads."""
    lines = ["let read_errors = 0"]
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        at = ns(seq.edge_ns(index) + seq.DOUT_SAMPLE_NS)
        lines.append(f"meas tran dout_at{index} find v(dout) at={at}")
        if cycle.data & 1:
            lines.append(f"if dout_at{index} < high\n  let read_errors = read_errors + 1\nend")
        else:
            lines.append(f"if dout_at{index} > low\n  let read_errors = read_errors + 1\nend")
    lines.append("echo \"read_errors = $&read_errors\"")
    return "\n".join(lines)


def sense_imbalance(cycles):
    """Largest |S - SB| as SensePulse opens the isolation, over every read; the deck defines sense as S - SB."""
    lines = ["let sense_imbalance_mv = 0"]
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        lines += [when(f"open{index}", "v(sns_n)", "fall", index),
                  f"meas tran imbalance{index} find sense at=$&open{index}",
                  f"let imbalance{index} = abs(imbalance{index})*1000",
                  f"if imbalance{index} > sense_imbalance_mv\n  let sense_imbalance_mv = imbalance{index}\nend"]
    lines.append("echo \"sense_imbalance_mv = $&sense_imbalance_mv\"")
    return "\n".join(lines)


def access_deck():
    cycles = seq.access_cycles()
    body, stop = slice_deck("access: clock to DOUT of the far cell, every timed read moving DOUT", cycles)
    measures = access_measures(cycles) + "\n" + read_checks(cycles)
    return body + "\n" + tran(stop, 0.5) + "\n" + control(["v(clk)", "v(dout)"], measures)


DIFFERENTIAL_SAVES = ["v(clk)", "v(stb)", "v(sns_n)", "v(xcol.bl)", "v(xcol.blb)", "v(xcol.s)", "v(xcol.sb)",
                      "v(dout)"]


def strobe_differentials(cycles):
    """Bitline differential at Strobe and sense-node differential as Strobe starts, in the sense of the data, for
    every read of the far cell, and the least of each; returns the lines and the indices of those reads."""
    lines = ["let bitline = v(xcol.bl) - v(xcol.blb)",
             "let sense = v(xcol.s) - v(xcol.sb)"]
    reads = [i for i, c in enumerate(cycles) if c.op == "read" and c.address == seq.FAR_ROW]
    for index in reads:
        sign = "" if cycles[index].data & 1 else "-"
        lines += [when(f"clk{index}", "v(clk)", "rise", index),
                  when(f"stb{index}", "v(stb)", "rise", index),
                  when(f"stbstart{index}", "v(stb)", "rise", index, level="$&vlow"),
                  when(f"snsend{index}", "v(sns_n)", "rise", index),
                  f"meas tran bl{index} find bitline at=$&stb{index}",
                  f"meas tran sn{index} find sense at=$&stbstart{index}",
                  f"let bldiff{index} = {sign}bl{index}*1000",
                  f"let sndiff{index} = {sign}sn{index}*1000",
                  f"let sep{index} = (stb{index} - snsend{index})*1e9",
                  f"let strobe{index} = (stb{index} - clk{index})*1e12"]
    first = reads[0]
    lines += [f"let bl_diff_mv = bldiff{first}", f"let sense_diff_mv = sndiff{first}",
              f"let sns_to_stb_ns = sep{first}"]
    for index in reads[1:]:
        for name, vector in (("bl_diff_mv", "bldiff"), ("sense_diff_mv", "sndiff"), ("sns_to_stb_ns", "sep")):
            lines.append(f"if {vector}{index} < {name}\n  let {name} = {vector}{index}\nend")
    for index in reads:
        lines.append(f"echo \"read{index}_bl_diff_mv = $&bldiff{index}\"")
    lines += ["echo \"bl_diff_mv = $&bl_diff_mv\"", "echo \"sense_diff_mv = $&sense_diff_mv\""]
    return lines, reads


def strobe_deck():
    cycles = seq.access_cycles()
    body, stop = slice_deck("strobe: bitline and sense-node differential at Strobe, far cell", cycles)
    lines, reads = strobe_differentials(cycles)
    # back-to-back reads of the far cell: the second must strobe when the first did
    pairs = [(a, b) for a, b in zip(reads, reads[1:]) if b - a == 2]
    lines.append("let strobe_shift_ps = 0")
    for a, b in pairs:
        lines += [f"let shift = abs(strobe{b} - strobe{a})",
                  "if shift > strobe_shift_ps\n  let strobe_shift_ps = shift\nend"]
    # pulse edges of the far-cell read that follows a read
    index = reads[1]
    start, end = cycle_window(index)
    for label, node, first, second in (("pre", "pre_n", "fall", "rise"), ("enwl", "enwl", "rise", "fall"),
                                       ("sns", "sns_n", "fall", "rise"), ("stb", "stb", "rise", "fall")):
        for edge, direction in (("start", first), ("end", second)):
            lines += [f"meas tran {label}{edge} when v({node})=$&vh {direction}=1 from={start} to={end}",
                      f"let {label}_{edge}_ns = ({label}{edge} - clk{index})*1e9",
                      f"echo \"{label}_{edge}_ns = $&{label}_{edge}_ns\""]
    lines += [f"meas tran stbpeak max v(stb) from={start} to={end}", "echo \"stb_peak_v = $&stbpeak\"",
              "echo \"sns_to_stb_ns = $&sns_to_stb_ns\"", "echo \"strobe_shift_ps = $&strobe_shift_ps\"",
              sense_imbalance(cycles), read_checks(cycles)]
    saves = DIFFERENTIAL_SAVES + ["v(pre_n)", "v(enwl)"]
    return body + "\n" + tran(stop, 0.5) + "\n" + control(saves, "\n".join(lines))


def write_deck():
    cycles = seq.write_cycles()
    body, stop = slice_deck("write: WritePulse against the flip time of the far cell", cycles)
    row = seq.FAR_ROW
    lines = [f"let cell = v(xcol.xc{row}.q) - v(xcol.xc{row}.qb)"]
    writes = [index for index, cycle in enumerate(cycles) if cycle.op == "write"][1:]
    for index in writes:
        direction = "rise" if cycles[index].data & 1 else "fall"
        high_bitline = "v(xcol.bl)" if cycles[index].data & 1 else "v(xcol.blb)"
        lines += [when(f"wlr{index}", f"v(wl{row})", "rise", index),
                  when(f"wlf{index}", f"v(wl{row})", "fall", index),
                  when(f"wpr{index}", "v(wrp)", "rise", index),
                  when(f"wpf{index}", "v(wrp)", "fall", index),
                  when(f"flip{index}", "cell", direction, index, level="0"),
                  # ngspice has no two-argument min and max
                  f"let open{index} = (wlr{index} + wpr{index} + abs(wlr{index} - wpr{index}))/2",
                  f"let close{index} = (wlf{index} + wpf{index} - abs(wlf{index} - wpf{index}))/2",
                  f"let window{index} = close{index} - open{index}",
                  f"let fliptime{index} = flip{index} - open{index}",
                  f"let ratio{index} = window{index}/fliptime{index}",
                  f"let width{index} = (wpf{index} - wpr{index})*1e9",
                  f"let flipns{index} = fliptime{index}*1e9",
                  f"let wpwl{index} = (wlr{index} - wpr{index})*1e9",
                  # the bitline that the write leaves high, while the word line is on
                  f"meas tran highbl{index} min {high_bitline} from=$&wlr{index} to=$&wlf{index}"]
    lines += [f"let pulse_to_flip = ratio{writes[0]}", f"let high_bitline_min_v = highbl{writes[0]}"]
    for index in writes[1:]:
        lines += [f"if ratio{index} < pulse_to_flip\n  let pulse_to_flip = ratio{index}\nend",
                  f"if highbl{index} < high_bitline_min_v\n  let high_bitline_min_v = highbl{index}\nend"]
    for index in writes:
        lines += [f"echo \"write{index}_width_ns = $&width{index}\"",
                  f"echo \"write{index}_flip_ns = $&flipns{index}\"",
                  f"echo \"write{index}_wrp_before_wl_ns = $&wpwl{index}\""]
    lines += ["echo \"pulse_to_flip = $&pulse_to_flip\"", "echo \"high_bitline_min_v = $&high_bitline_min_v\"",
              read_checks(cycles)]
    saves = ["v(wrp)", f"v(wl{row})", f"v(xcol.xc{row}.q)", f"v(xcol.xc{row}.qb)", "v(xcol.bl)", "v(xcol.blb)",
             "v(dout)"]
    return body + "\n" + tran(stop, 0.5) + "\n" + control(saves, "\n".join(lines))


def hold_deck():
    """The sequence is written for a held 1, and the row's hold_value sets the bit that is read and then held
    while its opposite is written: the data input's levels and the expected DOUT follow it."""
    cycles = [seq.Cycle("idle")] * seq.IDLE_CYCLES + seq.hold_cycles(1)
    running = [True] * len(cycles)
    first = len(cycles)
    stopped = int(seq.HOLD_STOPPED_NS / seq.PERIOD_NS)
    cycles += [seq.Cycle("idle")] * (seq.HOLD_RUNNING_CYCLES + stopped)
    running += [True] * seq.HOLD_RUNNING_CYCLES + [False] * stopped
    data_level = lambda bit: "{vdd*(1-hold_value)}" if bit else "{vdd*hold_value}"
    body, stop = slice_deck("hold: DOUT through a long idle after a write of the opposite data", cycles, running,
                            data_level=data_level)
    body = body.replace(".csparam vdd={vdd}", ".csparam vdd={vdd}\n.csparam hold_value={hold_value}", 1)
    read = next(index for index, cycle in enumerate(cycles) if cycle.op == "read")
    measures = hold_measures(seq.edge_ns(read) + seq.DOUT_SAMPLE_NS, seq.edge_ns(first), seq.edge_ns(len(cycles)))
    # the step may grow to 100 ns while the clock is stopped; the clock's own corners and the truncation
    # error set the steps of the running cycles, which never reach 2 ns
    return body + "\n" + tran(stop, 100.0, long_run=True) + "\n" + control(["v(dout)"], measures)


def hold_measures(read_ns, start_ns, end_ns):
    """DOUT of the read against hold_value, and its largest shift from that value through the idle window;
    a read off by more than a fifth of the supply is an error, and so is such a shift."""
    return "\n".join([
        "let target = hold_value*supply",
        "let shift = abs(v(dout) - target)",
        f"meas tran dout_read find v(dout) at={ns(read_ns)}",
        "let read_errors = abs(dout_read - target) gt low",
        f"meas tran worst max shift from={ns(start_ns)} to={ns(end_ns)}",
        "let dout_flips = worst gt low",
        "echo \"dout_worst_shift_v = $&worst\"",
        "echo \"dout_flips = $&dout_flips\"",
        "echo \"read_errors = $&read_errors\""])


def retention_deck():
    cycles, states, changes = seq.retention_cycles()
    body, stop = slice_deck("retention: the checkerboard's column and its complement kept through sleep at each "
                            "clock level", cycles, sleep=changes, states=states)
    wake_reads = [index for index in range(1, len(cycles))
                  if cycles[index].op == "read" and cycles[index - 1].op == "idle"]
    lines = [read_checks(cycles)]

    # word lines from SLEEP rising until the first read after it
    lines.append("let wl_max = 0")
    for (entry, _), read in zip(changes[::2], wake_reads):
        start, end = ns(entry - seq.EDGE_NS), ns(seq.edge_ns(read))
        for row in range(seq.WORDS):
            lines += [f"meas tran wl{row}_{read} max v(wl{row}) from={start} to={end}",
                      f"if wl{row}_{read} > wl_max\n  let wl_max = wl{row}_{read}\nend"]
    lines += ["let sleep_wl_fraction = wl_max/supply", 'echo "sleep_wl_fraction = $&sleep_wl_fraction"']

    # wake-up: the first of the reads after SLEEP falls whose DOUT is right at the access limit
    lines.append("let wake_cycles = 0")
    for read in wake_reads:
        lines.append(f"let wake{read} = 3")
        for offset in (1, 0):
            index = read + offset
            at = ns(seq.edge_ns(index) + WAKE_ACCESS_NS)
            right = "> high" if cycles[index].data & 1 else "< low"
            lines += [f"meas tran wake_dout{index} find v(dout) at={at}",
                      f"if wake_dout{index} {right}\n  let wake{read} = {offset + 1}\nend"]
        lines += [f"if wake{read} > wake_cycles\n  let wake_cycles = wake{read}\nend",
                  f"meas tran vssa{read} find v(vssa) at={ns(seq.change_ns(read) - 20.0)}",
                  f'echo "vssa_sleep{read}_v = $&vssa{read}"']
    lines.append('echo "wake_cycles = $&wake_cycles"')
    saves = ["v(clk)", "v(dout)", "v(vssa)"] + [f"v(wl{row})" for row in range(seq.WORDS)]
    # steps of up to 50 ns through the sleeps; the reads and VSSA agree with 5 ns steps within 1 uV
    return body + "\n" + tran(stop, 50.0, gear=True) + "\n" + control(saves, "\n".join(lines))


# the column alone, for the drawn column's own configuration

def pulse_line(node, cycles, fires):
    """A pulse line behind a kit inverter, active in the cycles where fires(cycle) holds, at the column times."""
    start, end = seq.COLUMN_PULSES_NS["wl" if node.startswith("wl") else node]
    active_low = node.endswith("_n")
    idle, active = ("0", VDD) if active_low else (VDD, "0")
    points = ["0", "0", ns(seq.RAMP_NS), idle]
    for index, cycle in enumerate(cycles):
        if fires(cycle):
            edge = seq.edge_ns(index)
            points += [ns(edge + start), idle, ns(edge + start + seq.EDGE_NS), active,
                       ns(edge + end), active, ns(edge + end + seq.EDGE_NS), idle]
    return wrap(points, f"V{node} {node}_src 0 pwl(") + f" )\nXDRV_{node} {node} {node}_src vbench 0 sg13g2_inv_4"


def column_deck():
    cycles = seq.column_cycles()
    rows = sorted({cycle.address for cycle in cycles if cycle.op != "idle"})
    word_lines = " ".join(f"wl{row}" if row in rows else "0" for row in range(seq.WORDS))
    parts = [header("column: the drawn column alone, written and read through kit drivers", []), supplies(),
             f"XCOL {word_lines} pre_n spre_n wrp sns_n stb d dout vdd vdd 0 0 column", dout_load("dout"),
             driven_input("d", [cycle.data & 1 for cycle in cycles], cycles)]
    active = lambda cycle: cycle.op != "idle"
    reading = lambda cycle: cycle.op == "read"
    parts += [pulse_line("pre_n", cycles, active), pulse_line("spre_n", cycles, active),
              pulse_line("wrp", cycles, lambda cycle: cycle.op == "write"),
              pulse_line("sns_n", cycles, reading), pulse_line("stb", cycles, reading)]
    parts += [pulse_line(f"wl{row}", cycles, lambda cycle, row=row: active(cycle) and cycle.address == row)
              for row in rows]
    lines = ["let bitline = v(xcol.bl) - v(xcol.blb)", "let bl_diff_mv = 1e6"]
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        sign = "" if cycle.data & 1 else "-"
        lines += [when(f"stb{index}", "v(stb)", "rise", index),
                  f"meas tran bl{index} find bitline at=$&stb{index}",
                  f"let bldiff{index} = {sign}bl{index}*1000",
                  f"if bldiff{index} < bl_diff_mv\n  let bl_diff_mv = bldiff{index}\nend"]
    lines += ["echo \"bl_diff_mv = $&bl_diff_mv\"", read_checks(cycles)]
    saves = ["v(stb)", "v(xcol.bl)", "v(xcol.blb)", "v(dout)"]
    stop = seq.edge_ns(len(cycles))
    return "\n".join(parts) + "\n" + tran(stop, 0.5) + "\n" + control(saves, "\n".join(lines))


def main():
    for name, deck in (("function", function_deck), ("macro_read", macro_read_deck), ("power", power_deck), ("leakage", leakage_deck),
                       ("access", access_deck), ("strobe", strobe_deck),
                       ("write", write_deck), ("hold", hold_deck), ("retention", retention_deck),
                       ("power_up", power_up_deck), ("column_read", column_deck)):
        (HERE / f"{name}.sp").write_text(deck())


if __name__ == "__main__":
    main()
