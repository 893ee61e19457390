# amethyst-bank

amethyst-bank is a 16 word by 16 bit static RAM hard macro for IHP SG13G2, built from 6T cells in sg13_lv MOS. It runs
from 1.0 to 1.32 V and from -40 to 125 C with a 100 MHz clock, and holds classification and flow-lookup tables.
Every operation starts at the rising edge of CLK. Five self-timed RC pulse generators, each timed by two isolated
sections of rppd and cap_cmim, then make Precharge, EnableWL, WritePulse, SensePulse and Strobe. There is no column
multiplexer, so a word is one row.

```
 ADDR[3:0] -> in_latch x4 --> row_decoder --> WL[15:0] ------------------------+
 CLK -> clock_buffer --+--> timing: 5 x pulse_gen                               |
 RDEN, WREN -> in_latch+     PRE_N  ENWL  WRP  SNS_N  STB ---------------------+
 DIN[15:0] -> in_latch x16 --------------------------> 16 x column ------------+--> DOUT[15:0]
                         column: 16 bitcell, precharge, write_driver, sense_amp, dout_latch
```

## Results

All figures are from the schematic (no block is drawn yet). They were made by the sign-off run in `bash .ci/run`
(`make ci`), which simulates every bench with the kit's models at the corners of the specification, and the
bench of each figure is named in the last column.

| row | limit | result | worst corner | view | run |
|---|---|---|---|---|---|
| function (checkerboard and complement, 16 words, 100 MHz) | 0 bit errors | 0 at all five corners | | schematic | `make ci`, bench `function` |
| precharge gap to EnableWL and SensePulse | at least 0 ns | 0.44 ns | ff | schematic | `make ci`, bench `function` |
| read access, clock to DOUT | at most 6 ns (stretch 4 ns) | 3.99 ns | ss | schematic column | `make ci`, bench `access` |
| bitline differential at Strobe | at least 80 mV | 813 mV | ss | schematic | `make ci`, bench `strobe` |
| sense offset, \|mean\| + 3 sigma, 30 samples | at most 40 mV | 17.4 mV | tt | schematic | `make ci`, bench `offset` |
| read SNM, mean - 3 sigma, 30 samples | at least 80 mV | 126 mV | fs | schematic | `make ci`, bench `rsnm` |
| WritePulse over cell flip time | at least 1.5 | 2.71 | ss, -40 C | schematic | `make ci`, bench `write` |
| average power, reads and writes alternating | at most 600 uW | 297 uW | tt | schematic | `make ci`, bench `power` |
| standby leakage (stretch) | at most 1 uA | 6.04 uA, missed | ff, 125 C | schematic | `make ci`, bench `leakage` |
| model against transistors | at most 15% | not built | | | |
| march C- bench, reset test, flow | | not built | | | |

Rows of the project's own, from the design review, also from the schematic:

| row | limit | result | worst corner | run |
|---|---|---|---|---|
| sense-node differential as Strobe starts | at least 80 mV | 95.5 mV | sf | bench `strobe` |
| Strobe shift between back-to-back reads | at most 20 ps | 0.4 ps | fs | bench `strobe` |
| SensePulse end to Strobe start | at least 0 ns | 0.34 ns | ff | bench `function` |
| one generator over ten cycles, delay spread | at most 20 ps | 0.46 ps | ss | bench `pulse_gen_cycles` |
| DOUT changes in 20 us of idle after a write of the opposite data | 0 | 0 | fs and ff, 125 C | bench `hold` |

The rows still open, with their measured figures and reasons, are listed in `signoff/pending`, which CI prints.

## Set-up and run

On a fresh machine with the tools below:

```
bash .ci/run                  # installs the Python packages, then runs the tests and the sign-off
make test                     # the tests alone: generated netlists unchanged, measurement scripts
```

`make signoff` runs the sign-off alone, and `make sim BENCH=strobe CORNER=ss` one bench at one corner.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at the
corners of `signoff/sram16x16.limits.toml` and holds each figure to its limit. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The benches run in
ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, and the scripts need Python 3 with NumPy and pytest
(`requirements.txt`).

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | 100 MHz, 50% duty; operations start at the rising edge |
| RDEN, WREN | input | read and write enables, latched at the rising edge; WREN wins |
| ADDR[3:0] | input | word address, latched at the rising edge |
| DIN[15:0] | input | write data, latched at the rising edge |
| DOUT[15:0] | output | read data, held until the next read |
| VDD, VSS | supply | 1.0 to 1.32 V |

The input latches are transparent while CLK is low, so inputs must be stable from before the rising edge until the
latches close behind the clock buffer. The testbenches change inputs at the falling edge. Setup and hold times
are not characterised yet. The first two cycles after power-up must be idle.

## Repository

| folder | content |
|---|---|
| `cells/` | one subcircuit a file; `column`, `sram16x16`, `row_decoder` and `wl_load` are written by the scripts beside them |
| `benches/` | ngspice decks; the macro and column decks are written by `gen_decks.py` from `sequences.py` |
| `tests/` | pytest tests of the measurement scripts and generators, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review table and the design notes |

## Simulation cost

The flattened function deck holds 2,774 MOS: 1,536 in the array and the rest in the periphery, the input latches,
the kit clock buffer and the bench drivers and loads (`scripts/device_count.py`, printed by `make signoff`). It runs
67 cycles with trapezoidal steps at reltol 1e-3 and KLU, because gear at reltol 1e-4 took 40.6 minutes at tt.

A `bash .ci/run` on a fresh clone with an empty HOME took 17 minutes 33 seconds of wall time on 8 cores
(91 minutes of CPU), and ended SIGNOFF OPEN. Its log gives these run times:

| run | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| function (minutes) | 10.5 | 9.8 | 11.0 | 10.0 | 9.0 |
| hold at 125 C (minutes) | | | 12.2 | | 12.4 |

On a 2-core machine the same CPU time would take at least 46 minutes. That has not been run.
