# amethyst-bank

amethyst-bank is a 16 word by 16 bit static RAM hard macro for IHP SG13G2, built from 6T cells in sg13_lv MOS. It runs
from 1.0 to 1.32 V and from -40 to 125 C with a 100 MHz clock, and holds classification and flow-lookup tables.
Every operation starts at the rising edge of CLK. Five self-timed RC pulse generators, each timed by two isolated
sections of rppd and cap_cmim, then make Precharge, EnableWL, WritePulse, SensePulse and Strobe. There is no column
multiplexer, so a word is one row. A march C- controller (`rtl/`) gives production testers a one-pin test mode, and a
Python read model (`model/`) relates the bitline differential at Strobe to the sense offset and predicts read
failures over supply and temperature.

```
 ADDR[3:0] -> in_latch x4 --> row_decoder --> WL[15:0] ------------------------+
 CLK -> clock_buffer --+--> timing: 5 x pulse_gen                               |
 RDEN, WREN -> in_latch+     PRE_N  SPRE_N  ENWL  WRP  SNS_N  STB --------------+
 DIN[15:0] -> in_latch x16 --------------------------> 16 x column ------------+--> DOUT[15:0]
                         column: 16 bitcell, precharge, write_driver, sense_amp, dout_latch
```

A SLEEP input puts the macro into retention standby. The cells keep VDD on their pull-ups while their NMOS
sources sit on their own rail, VSSA. Its footers turn off in sleep, and diode clamps let it rise to 0.19 to
0.49 V over the corners and mismatch samples (`hold_snm`, CI run of c016292). Everything else runs on VDDP behind a PMOS header that turns off in sleep, and the word
lines are clamped low from the always-on supply.

The sense nodes of every column have their own precharge line, SPRE_N, which is low while CLK is low and during
Precharge, so that a node left at 0 V by a read is back at VDD before the next SensePulse. One column is drawn
(`layout/`), 3.2 um wide and 69.7 um tall, with a 3.2 by 1.8 um bit cell (5.76 um2), with VDDP and VSSA as
rails of their own.

## Results

The figures below come from one `bash .ci/run` on a fresh clone of commit 44d26a9 with an empty HOME (`make signoff`,
which runs `signoff run` on `signoff/sram16x16.toml` and, beside it, on `signoff/column.toml`). Both configurations
ended SIGNOFF PASS. The reference manual is the sram16x16 datasheet, which gives these figures by corner with the
timing, the standby mode, the test mode and the read model. Every bench that holds the column (function, macro_read,
power, power_up, leakage, access, strobe, write, hold, setup_hold, retention) simulates the column extracted from its
layout with its wiring capacitance, and the rest of the macro (decoder, generators, latches, clock buffer, sleep
control and switches) from its schematic. The offset, read SNM, hold-margin and pulse generator benches hold no
column and are schematic. The corners are those of the specification plus ss with fast passives (`ss_bcs`).

| row | limit | result | worst corner | view | bench |
|---|---|---|---|---|---|
| function (checkerboard and complement, 16 words, 100 MHz) | 0 bit errors | 0 at all six corners | | extracted column | `function` |
| Precharge to EnableWL and SensePulse | at least 0 ns | 0.32 ns | ss_bcs | extracted column | `function` |
| read access, clock to DOUT, one-column bench | at most 6 ns (stretch 4 ns) | 3.96 ns | ss | extracted column | `access` |
| bitline differential at Strobe | at least 80 mV | 735 mV | ss_bcs | extracted column | `strobe` |
| sense offset, \|mean\| + 3 sigma, 30 samples | at most 40 mV | 18.2 mV | tt | schematic | `offset` |
| read SNM, mean - 3 sigma, 30 samples | at least 80 mV | 126 mV | fs | schematic | `rsnm` |
| WritePulse over cell flip time | at least 1.5 | 5.77 | ss, -40 C | extracted column | `write` |
| average power, reads and writes alternating | at most 600 uW | 333 uW | tt | extracted column | `power` |
| standby leakage in sleep (stretch) | at most 1 uA | 0.95 uA | ff, 125 C | extracted column | `leakage` |
| model against transistors, bitline differential | at most 15% | 7.6% | ss_bcs | model against extracted column | `model` |
| march C- bench, failed checks | 0 | 0 | | RTL | `march` |
| unknown outputs after reset, Icarus | 0 | 0 | | RTL | `march` |
| flow: routing and antenna violations | 0 | 0 | | routed controller | `flow` |
| flow: worst setup and hold slack, 5% derate | at least 0 ns | 1.87 ns, 0.059 ns | slow, fast | routed controller | `flow` |

The access rows are judged on the one-column `access` bench, whose DOUT is one bit. The whole macro, read with
all 16 DOUT bits changing, each loaded by a kit sg13g2_inv_1 and 10 fF, gives its slowest bit 3.97 ns after the
edge at ss, 1.0 V, 125 C (`signoff sim` of `macro_read` on the design of this tree, outside CI).

The standby current is taken with SLEEP high and the clock stopped, after 24 us of sleep. With SLEEP low and the
clock stopped the same bench gives an idle current of 18.7 uA at ff, 1.32 V, 125 C, mostly the gate leakage of
the decoupling on VDDP.

Rows of the project's own, from the design reviews, in the same run:

| row | limit | result | worst corner | bench |
|---|---|---|---|---|
| sense-node differential as Strobe starts | at least 80 mV | 154 mV | ss_bcs | `strobe` |
| \|S - SB\| as SensePulse opens the isolation, every read | at most 20 mV | 1.56 mV | ff | `strobe` |
| sense-node differential as Strobe starts, read model | at least 80 mV | 155 mV | ss_bcs | `model` |
| wrong DOUT in the reads of strobe, access, write and the model's read run | 0 | 0 at all six corners | | `strobe`, `access`, `write`, `model` |
| wrong DOUT in the reads of hold | 0 | 0 | fs and ff, 125 C | `hold` |
| wrong reads after a supply ramp with CLK high | 0 | 0 at all six corners | | `power_up` |
| bits read wrong by the whole macro, far and near word with each value, ss, 1.0 V, -40 C, fast passives | 0 | 0, the latest output-latch flip 189 ps before Strobe falls | ss_bcs at -40 C | `macro_read` |
| the same at ss_bcs with a mismatch draw for every device, 5 samples | 0 | 0 in every sample, the latest flip 74 to 158 ps before Strobe falls | ss_bcs | `macro_read` |
| Strobe shift between back-to-back reads | at most 20 ps | 2.5 ps | ss | `strobe` |
| SensePulse end to Strobe start | at least 0 ns | 0.30 ns | ss_bcs | `function` |
| SensePulse end to Strobe start, generators and decoder alone | at least 0 ns | 0.20 ns | ss_bcs | `timing_check` |
| Precharge to WritePulse | at least 0 ns | 0.35 ns | ss_bcs | `function` |
| one generator over ten cycles, delay spread | at most 20 ps | 0.46 ps | ss | `pulse_gen_cycles` |
| DOUT changes in 20 us of idle after a write of the opposite data, each value in its own run | 0 | 0 | fs and ff, 125 C | `hold` |
| sg13g2_dfrbp_1 clock-to-Q less the largest input hold | at least 0 ns | 0.016 ns | ff | `setup_hold` |
| sense offset at every corner, 30 samples each | at most 40 mV | 18.3 mV | ff | `offset` |
| wrong reads after 2 us of sleep at each clock level | 0 | 0 at all six corners and at ff, 125 C | | `retention` |
| highest word line in sleep and its transitions, over VDD | at most 0.25 | 0.0014 | ff | `retention` |
| cycles from SLEEP falling to a read within the access limit, after 2 us of sleep | at most 2 | 1 at every corner | | `retention` |
| hold margin of the cell at the sleep voltages, mean - 3 sigma, 30 samples | at least 80 mV | 149 mV | sf | `hold_snm` |
| column alone: bitline differential and wrong reads | at least 80 mV, 0 | 911 mV, 0 | | `column_read` (column configuration) |
| LU.b: N+ area outside a well to a substrate tie | at most 20 um | 14.9 um | | `layout_rules` (column configuration) |
| space beside wide metal less the rule | at least 0 um | 0.000 um (Metal3) | | `layout_rules` (column configuration) |

The planted faults (`tests/faults/`) were each caught by their row in the same run. Each aims at a row of a short
bench, because signoff reruns the row at each of its corners after the specification check:

| fault | slip | row | bench |
|---|---|---|---|
| `bitcell_swapped_widths` | pull-down and pass-gate widths swapped | `read_snm` | `rsnm` |
| `strobe_delay_capacitor` | Strobe delay capacitor a quarter of its size | `generator_isolation_before_strobe` | `timing_check` |
| `sense_pulse_width_capacitor` | SensePulse width capacitor a quarter of its size | `model_sense_differential` | `model` |
| `array_clamp_left_out` | clamp of the array rail left out | `hold_margin_sleep` | `hold_snm` |
| `march_last_failing_address` | BIST_ADDR takes every failing address | `march_bench` | `march` |
| `array_top_ties_left_out` | top tie row of the array left out (column configuration) | `tie_distance` | `layout_rules` |

The drawn column is clean in the kit's KLayout DRC and matches its schematic in LVS (column configuration).

### Schematic and extracted column

The same benches at ss, 1.0 V, 125 C, once with the column from its schematic (`signoff sim ... --schematic`,
outside CI, on the design of this tree) and once extracted (the CI run above):

| figure | schematic | extracted |
|---|---|---|
| read access, clock to DOUT | 3.86 ns | 3.96 ns |
| bitline differential at Strobe | 976 mV | 905 mV |
| sense-node differential as Strobe starts | 266 mV | 216 mV |
| \|S - SB\| as the isolation opens | 0.02 mV | 1.32 mV |
| column wiring capacitance, all nets | | 102.8 fF |
| bit cell area | 5.76 um2 sketched | 5.76 um2 drawn |

At ss on the extracted column, the read of the far cell after a read of the near one spends its time as
follows, from the clock edge at the pin (CI run of 44d26a9, `strobe` and `access`):

| interval | ns |
|---|---|
| clock to Precharge start | 0.88 |
| Precharge | 0.50 |
| Precharge end to EnableWL and SensePulse start | 0.53 |
| SensePulse (sense window) | 0.88 |
| SensePulse end to Strobe start | 0.44 |
| Strobe start to DOUT | 0.73 |

### Setup and hold

Setup and hold of the inputs against CLK, at the pins, from `setup_hold` in the CI run above (extracted column),
run at gear, reltol 1e-3.
Each input is driven through a kit sg13g2_inv_2, and a cycle passes when the macro does what the captured value
asks with no pulse and no word line more than 20 ps later than with settled inputs. A negative setup means that
the input may change after the clock edge, a negative hold that it may change before it. The bisection leaves
each figure at most 25 ps above the true one.

| input | tt setup | tt hold | ss setup | ss hold | ff setup | ff hold | sf setup | sf hold | fs setup | fs hold |
|---|---|---|---|---|---|---|---|---|---|---|
| ADDR | -0.08 | 0.13 | -0.18 | 0.23 | -0.06 | 0.11 | -0.16 | 0.24 | -0.13 | 0.18 |
| DIN | -0.11 | 0.13 | -0.18 | 0.26 | -0.06 | 0.11 | -0.16 | 0.24 | -0.14 | 0.18 |
| WREN | 0.23 | -0.02 | 0.42 | -0.07 | 0.14 | -0.01 | 0.30 | -0.04 | 0.33 | -0.02 |
| RDEN | 0.23 | -0.10 | 0.42 | -0.20 | 0.14 | -0.07 | 0.32 | -0.14 | 0.36 | -0.12 |
| sg13g2_dfrbp_1 clock-to-Q | 0.18 |  | 0.35 |  | 0.12 |  | 0.30 |  | 0.28 | |

All times are in ns. At ss with fast passives the figures equal those at ss within 1 ps, except the WREN setup
of 0.40 ns. For design, ADDR and DIN
need no setup and 0.26 ns of hold, and RDEN and WREN 0.43 ns of setup and no hold; the user model checks 0.45 and
0.26 ns.

### Stability and start-up

The macro holds no feedback amplifier and no self-biased block: the sense amplifier is a clocked latch,
nothing is biased from a reference, and the sleep level of VSSA is set by two diode-connected NMOS against the
cells' leakage, which has no loop and no state to start. No stability or start-up row applies. Every run starts from a supply ramp
and two idle cycles, which covers the generators' power-up.

`signoff/pending`, which CI prints, lists what is open: the aim of 30 minutes for CI and the budget of 240
CPU-minutes, which the run below misses by 4.2 minutes and 3 CPU-minutes (see Simulation cost, and the Design
notes, CI time), and the one injected fault that the march bench keeps as a listed miss because march C- cannot
detect it.

## Set-up and run

On a fresh machine with the tools below, from the project's root:

```
bash .ci/run                  # installs what is missing, makes build/venv, runs the tests and the sign-off
make test                     # the tests alone: generated netlists unchanged, measurement scripts
```

Both work with an empty HOME. `.ci/run` calls `make setup`, `make test` and `make signoff`. `make layout` writes
the column's GDS to `build/gds/column.gds`, and `make sim BENCH=strobe CORNER=ss` runs one bench at one corner.
These targets run outside CI and record their results in `doc/`:

| target | result |
|---|---|
| `make crossings` | the shortest bench of each block at the crossings of the supply, temperature and passive ranges (Design notes, Crossings) |
| `make access-sweep` | access over supply and temperature at tt and ss (`doc/access_sweep.csv`) |
| `make read-failures` | the read-failure prediction over supply and temperature (`doc/read_failures.csv`) |
| `make flow` | the march C- controller through the OpenROAD flow, and `doc/march_bist_layout.png` |

`scripts/plot_layout.py` draws `doc/column_layout.png` from the GDS, and `scripts/plot_datasheet.py` draws the
datasheet's curves from a sign-off run and the two tables above.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at the
corners of the configurations in `signoff/` and holds each figure to its limit, and for the drawn column it runs
the kit's DRC deck and an LVS with Magic and netgen. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`. The benches run in ngspice with the IHP SG13G2
PDK under `$PDK_ROOT`, the layout is drawn with KLayout's Python module, and the scripts need Python 3 with NumPy,
pytest, klayout and matplotlib (`requirements.txt`, installed into `build/venv`). The march C- controller needs
Icarus Verilog for its benches, and Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) for its flow.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | 100 MHz, 50% duty; operations start at the rising edge |
| RDEN, WREN | input | read and write enables, latched at the rising edge; WREN wins |
| ADDR[3:0] | input | word address, latched at the rising edge |
| DIN[15:0] | input | write data, latched at the rising edge |
| SLEEP | input | retention standby while high, with CLK stopped and RDEN and WREN low |
| DOUT[15:0] | output | read data, held until the next read, and unknown after sleep until the first read |
| TEST | input | high runs the march C- test; low holds the controller in reset and passes the pins above through |
| BIST_DONE, BIST_PASS, BIST_ADDR[3:0] | output | test finished, every read right, first failing word |
| VDD, VSS | supply | 1.0 to 1.32 V |

The input latches are transparent while CLK is low and close behind the clock buffer, so ADDR and DIN may
change shortly after the rising edge and must then hold for up to 0.26 ns. RDEN and WREN go on to the
generators' own latches, which close earlier, so they need up to 0.45 ns of setup and no hold. A kit
sg13g2_dfrbp_1 on the same clock edge drives every input safely at every corner (see Setup and hold). The first
two cycles after power-up must be idle. After SLEEP falls, the first access comes at the second rising edge of
CLK, at least 15 ns later.

## Repository

| folder | content |
|---|---|
| `cells/` | one subcircuit a file; `column`, `sram16x16`, `row_decoder` and `wl_load` are written by the scripts beside them |
| `benches/` | ngspice decks and command benches; the macro and column decks are written by `gen_decks.py` from `sequences.py` |
| `layout/` | the column's drawing, one block a file, stacked by `column.py` on the floorplan of `plan.py` |
| `rtl/` | the march C- controller and the behavioural model of the macro for users |
| `model/` | the read model and the read-failure prediction, in Python |
| `flow/` | the controller's OpenROAD flow: configuration, constraints and the run script |
| `scripts/` | layout rules, crossings, sweeps, plots, run times and device count |
| `tests/` | pytest tests of the measurement scripts and generators, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | the datasheet, the design review table, the design notes, the sweep tables and the plots |

## Simulation cost

The flattened function deck holds 2,990 MOS: 1,536 in the array and the rest in the periphery, the sleep control
and switches, the input latches, the kit clock buffer and the bench drivers and loads (`scripts/device_count.py`,
printed by `make signoff`). It runs 67 cycles with trapezoidal steps at reltol 1e-3 and KLU, because gear at reltol
1e-4 took 40.6 minutes at tt.

The `bash .ci/run` of the Results (fresh clone of 44d26a9, empty HOME, 8 cores) took 34 minutes 12 seconds of wall
time and 243 CPU-minutes (14,504 s of user and 74 s of system time, from `/usr/bin/time -v`; `.ci/run` also prints
the shell's `times`). The sram16x16 specification check took 1,743 s and its five planted faults 279 s after it;
the column's configuration ran beside them. `make signoff` prints the run minutes of every bench, each run being
one ngspice thread, so that they stand for its CPU time:

| bench | runs | minutes | longest run |
|---|---|---|---|
| function | 6 | 65.1 | 11.8 (tt, ff) |
| retention | 7 | 30.2 | 4.7 (ff) |
| hold | 4 | 26.9 | 6.9 (fs, 125 C) |
| setup_hold | 6 | 24.1 | 4.3 (fs) |
| macro_read | 6 | 16.8 | 3.0 (ss_bcs, -40 C) |
| access | 6 | 11.0 | |
| strobe | 6 | 10.9 | |
| power_up | 6 | 10.8 | 1.9 |
| offset | 180 | 8.7 | |
| write | 7 | 5.7 | |
| model | 6 | 4.5 | |
| leakage | 1 | 4.5 | 4.5 (ff, 125 C) |
| hold_snm | 150 | 3.7 | |
| flow | 1 | 2.9 | |
| power | 1 | 2.7 | |
| timing_check | 6 | 2.3 | |
| rsnm, march, pulse_gen_cycles | 152 | 0.7 | |
| specification check | 551 | 231.6 | |
| planted faults (model 8.4, hold_snm 5.1, timing_check 3.9, rsnm 1.0, march 0.1) | 313 | 18.5 | |
| column configuration (column_read, layout_rules) | 6 | 1.2 | |

The runs of one bench share the machine with seven others, so a run takes longer than alone. The whole-macro
reads of `macro_read` (Design notes, Reads lost at slow transistors with fast passives) added 17 CPU-minutes
against the run of c016292 (32 minutes 21 seconds, 225 CPU-minutes). The same benches have taken 10% more CPU
time from one run to the next on this machine (202 and 225 CPU-minutes), so the budget of 240 CPU-minutes and the
aim of 30 minutes are met in some runs and missed in others; both stay open in `signoff/pending`. A run on a
2-core machine has not been made.
