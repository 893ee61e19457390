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

All figures are from the schematic (no block is drawn yet), simulated by `signoff` with the kit's models at the
corners of the specification. The run that made each figure is named in the last column.

RESULTS_TABLE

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

SIMULATION_COST
