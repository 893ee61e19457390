sram16x16 datasheet
===================

sram16x16 is a 16 word by 16 bit static RAM hard macro for IHP SG13G2. Its 256 cells are 6T cells of sg13_lv MOS,
and it runs from 1.0 to 1.32 V and from -40 to 125 C with a 100 MHz clock. Every operation starts at the rising
edge of CLK and is timed inside the macro by five self-timed pulse generators, each made of two isolated RC
sections of rppd and cap_cmim. They make Precharge, EnableWL, WritePulse, SensePulse and Strobe. A word is one
row, so there is no column multiplexer. A march C- controller gives a production tester a one-pin test mode.

Each of the 16 columns holds 16 cells, a precharge and equaliser, a write driver, a latch-type sense amplifier
with PMOS isolation and an output latch. One column is drawn: 3.2 um wide and 69.7 um tall, with a 3.2 by
1.8 um cell. The figures below say for each value whether it comes from the schematic, from the column extracted
from its layout, or from the read model, and which run made it.

.. image:: column_layout.png
   :width: 30%

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock; every operation starts at its rising edge
   * - RDEN
     - input
     - read enable, latched at the rising edge
   * - WREN
     - input
     - write enable, latched at the rising edge; a write wins when both enables are high
   * - ADDR[3:0]
     - input
     - word address, latched at the rising edge
   * - DIN[15:0]
     - input
     - write data, latched at the rising edge
   * - SLEEP
     - input
     - high puts the macro into retention with the clock stopped; see Standby retention
   * - DOUT[15:0]
     - output
     - read data, held until the next read; unknown from SLEEP rising until the first read after wake-up
   * - TEST
     - input
     - test mode: high runs the march C- test, low holds the controller in reset and passes the pins above to
       the memory
   * - BIST_DONE
     - output
     - high once the test has finished
   * - BIST_PASS
     - output
     - high with BIST_DONE when every read of the test returned the written data
   * - BIST_ADDR[3:0]
     - output
     - first word that returned wrong data; 0 when the test passes
   * - VDD, VSS
     - supply
     - 1.0 to 1.32 V

Operation
---------

RDEN, WREN, ADDR and DIN pass through latches that are transparent while CLK is low and close behind the clock
buffer at the rising edge. A read (RDEN high) fires Precharge, EnableWL, SensePulse and Strobe. Precharge pulls
both bitlines to VDD, EnableWL raises the addressed word line, and the selected cells discharge one bitline of
each column. SensePulse opens the isolation so that the sense nodes follow the bitlines, and closes it shortly
before Strobe fires the sense amplifiers. The output latches take the result while Strobe is high and drive
DOUT, which then holds until the next read.

A write (WREN high) fires Precharge, EnableWL and WritePulse. WritePulse starts with EnableWL and ends inside the
word-line pulse, and the write drivers pull one bitline of each column to ground while it lasts. DOUT holds
through a write. A cycle with both enables low fires no pulse and changes nothing.

The sense nodes have their own precharge, which is active while CLK is low and during Precharge. Each generator
discharges its capacitors while CLK is low, so every cycle starts from the same state whatever the cycle before
it did.

Two rules follow from the generators. The first two cycles after power-up must be idle, because the generator
latches start in an unknown state. CLK must stay high for at least 4.5 ns, because each capacitor starts to
discharge at the falling edge and the latest pulse, Strobe, ends 4.49 ns after the rising edge at the pin (ss,
1.0 V, -40 C with slow passives, whole macro with extracted columns, ``signoff sim`` of ``macro_read`` outside
CI). The macro is characterised at 100 MHz with a 50% duty
cycle. Shorter low phases are not characterised.

Timing diagram
--------------

A read at tt, 1.2 V, 27 C. Times are in ns from the rising edge of CLK at half supply to each signal at half
supply (strobe deck, extracted column, CI run).

.. code-block:: text

   ns             0         1         2         3         4         5  
   CLK         __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   PRE_N       ‾‾‾‾‾‾\___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   ENWL        ______________/‾‾‾‾‾‾‾‾‾‾\______________________________
   SNS_N       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   STB         _______________________/‾‾‾‾‾\__________________________
   DOUT        ===========================X============================

Each character is 0.1 ns. DOUT takes the new word 2.54 ns after the edge.

ADDR, DIN, RDEN and WREN may change from the falling edge of CLK on (they are latched at the rising edge), and
the addressed word line rises with ENWL. A write replaces SNS_N and STB by WRP, which rises with ENWL and ends
inside it, and DOUT holds.

Read pulse timing at each corner, from the same read:

.. list-table::
   :header-rows: 1

   * - Corner
     - PRE_N low
     - ENWL high
     - SNS_N low
     - STB high
     - Access
   * - tt, 1.2 V, 27 C
     - 0.47 to 0.79
     - 1.25 to 2.34
     - 1.24 to 1.81
     - 2.20 to 2.75
     - 2.54
   * - ss, 1.0 V, 125 C, slow passives
     - 0.88 to 1.38
     - 1.92 to 3.48
     - 1.91 to 2.79
     - 3.23 to 4.02
     - 3.96
   * - ff, 1.32 V, -40 C, fast passives
     - 0.32 to 0.55
     - 0.92 to 1.74
     - 0.91 to 1.33
     - 1.65 to 2.07
     - 1.87
   * - sf, 1.0 V, -40 C, fast passives
     - 0.72 to 1.09
     - 1.53 to 2.71
     - 1.53 to 2.18
     - 2.56 to 3.17
     - 3.15
   * - fs, 1.0 V, 125 C, slow passives
     - 0.71 to 1.13
     - 1.59 to 2.92
     - 1.58 to 2.32
     - 2.71 to 3.38
     - 3.27
   * - ss, 1.0 V, 125 C, fast passives
     - 0.87 to 1.28
     - 1.61 to 2.81
     - 1.61 to 2.32
     - 2.61 to 3.25
     - 3.37

All times are in ns from the rising edge of CLK, from ``strobe`` and ``access`` in the CI run of 44d26a9, on the extracted
column. Access is for a read of the far word (row 15) that moves DOUT, after a write and after a read.

Setup, hold and access
----------------------

Setup and hold are measured at the pins, with every input driven through a kit sg13g2_inv_2 (``setup_hold``,
extracted column, CI run of 44d26a9, gear at reltol 1e-3). A cycle passes when the macro does what the captured value asks, with no pulse and no
word line more than 20 ps later than with settled inputs. A negative setup means that the input may change after
the rising edge, and a negative hold that it may change before it. Each figure lies at most 25 ps above the true
one.

.. list-table::
   :header-rows: 1

   * - Input
     - tt setup
     - tt hold
     - ss setup
     - ss hold
     - ff setup
     - ff hold
     - sf setup
     - sf hold
     - fs setup
     - fs hold
   * - ADDR
     - -0.08
     - 0.13
     - -0.18
     - 0.23
     - -0.06
     - 0.11
     - -0.16
     - 0.24
     - -0.13
     - 0.18
   * - DIN
     - -0.11
     - 0.13
     - -0.18
     - 0.26
     - -0.06
     - 0.11
     - -0.16
     - 0.24
     - -0.14
     - 0.18
   * - WREN
     - 0.23
     - -0.02
     - 0.42
     - -0.07
     - 0.14
     - -0.01
     - 0.30
     - -0.04
     - 0.33
     - -0.02
   * - RDEN
     - 0.23
     - -0.10
     - 0.42
     - -0.20
     - 0.14
     - -0.07
     - 0.32
     - -0.14
     - 0.36
     - -0.12

All times are in ns. At ss with fast passives the figures equal those at ss within 1 ps, except the WREN
setup of 0.40 ns. For design, ADDR and
DIN need no setup and 0.26 ns of hold, and RDEN and WREN need 0.43 ns of setup and no hold.

A kit sg13g2_dfrbp_1 on the same clock edge drives every input safely: its clock-to-Q exceeds the longest hold
at every corner, by 0.016 ns at ff (1.32 V, -40 C, fast passives), which is the input hold margin of a user's
flip-flop at the fast corner; at the same supply and temperature with slow passives ``make crossings`` gave 12 ps.
The macro ships no timing view (no Liberty file), so no static timing analysis of a user's design carries this
margin or the setup and hold times above: they hold only when the inputs come from flip-flops on the same clock
edge with at least the clock-to-Q of sg13g2_dfrbp_1, or when a user checks the table by hand.

Access is the time from CLK at half supply to DOUT at half supply, for a read of the far word (row 15) that
moves DOUT, after a write and after a read (``access``, extracted column). The table of pulse timing above
gives it at each corner.

Access over supply and temperature at tt and ss (``make access-sweep``, extracted column, 24 runs of
``access``, ``doc/access_sweep.csv``):

.. image:: access_sweep.png

The longest access of the sweep is 4.40 ns, at ss, 1.0 V and -40 C, because at low supply the cold transistors
are slower while the RC sections are faster. The specification's limit of 6 ns at ss, 1.0 V and 125 C is met
with 3.96 ns in the sweep. The sweep and the table of pulse timing are figures of the one-column ``access``
bench, whose DOUT is one bit. The whole macro, read with all 16 DOUT bits changing, each loaded by a kit
sg13g2_inv_1 and 10 fF, gives its slowest bit 3.97 ns after the edge at ss, 1.0 V, 125 C and 4.43 ns at -40 C
(``signoff sim`` of ``macro_read``, outside CI), so the user model takes 4.45 ns as the longest access. The
sweep ran on the design of 92d0668.

Standby retention
-----------------

SLEEP high, with CLK stopped at either level and RDEN and WREN low, keeps the contents and cuts the supply
current. The cell pull-ups stay on VDD, and the cell NMOS sources sit on their own rail, VSSA, whose footers
(4 um a column) turn off in sleep. The cells' own leakage then lifts VSSA until two diode-connected NMOS in each
column hold it, at 0.19 to 0.49 V over the corners and 30 mismatch samples (``hold_snm``, CI run of d67be0c), while the NMOS bulks stay on the substrate. This source bias
cuts the off pull-down and nearly removes the pass gate's leakage. The rest of the macro sits on VDDP behind a
stack of two 415 um PMOS at 0.2 um, with a 1.5 um PMOS more in each column. The word lines are held low by one clamp each, gated from the always-on HOLD, so no word line depends on
the switched supply.

SLEEP may rise at either clock level, any time after the last access has ended (CLK low, or 4.5 ns after the
last rising edge). It clamps the word lines and gates the internal clock at once. The header is off about
0.3 us later (ss, 125 C), and VDDP then falls through the periphery's own leakage. Rising edges of CLK in sleep
do nothing. DOUT follows VDDP down and is unknown until the first read after wake-up.

SLEEP may fall at either clock level. The internal clock starts again only after CLK has been low, so a rising
edge that arrives while SLEEP falls is not taken. VDDP falls slowly in sleep, through the periphery's own
leakage (about 20 us at ff, 125 C and far longer when cold), and its return takes longest after a long sleep. The
``retention`` bench reads the first word at the first rising edge, 5 ns after SLEEP falls, after 2 us of sleep,
and its DOUT is right within the access limit of 6 ns at every corner (row ``wake_up``, at most two cycles).
Its 2 us of sleep leave VDDP far from 0 V. After a sleep long enough for VDDP to fall to 0 V, a read at the first
rising edge, 5 ns after SLEEP falls, fails at ss, 1.0 V, 125 C, where it returned the previous DOUT in every bit.
The first access must therefore come at the second rising edge after SLEEP falls, at least 15 ns after it. No idle
cycle is needed after wake-up, and the two idle cycles after power-up still apply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
     - Source
   * - Wrong reads after 2 us of sleep, CLK stopped low and then high, checkerboard and complement
     - 0
     - every corner, and ff at 125 C
     - ``retention``, extracted column
   * - Highest word line from SLEEP rising to the first read after it falls, over VDD
     - 0.0014 (at most 0.25)
     - ff, -40 C (0.0016 at ff, 125 C)
     - ``retention``, extracted column
   * - Cycles from SLEEP falling to the first read within the access limit, after 2 us of sleep
     - 1 (at most 2)
     - every corner
     - ``retention``, extracted column
   * - VSSA in sleep at DC
     - 0.19 to 0.49 V
     - every corner, 30 mismatch samples
     - ``hold_snm``, schematic
   * - Hold margin of the cell at the sleep voltages, mean - 3 sigma of 30 samples
     - 149 mV (at least 80); tt 367, ss 262, ff 378, fs 275
     - sf
     - ``hold_snm``, schematic
   * - SLEEP rising: from the end of the last access
     - at least 0 ns with CLK low, 4.5 ns after the last rising edge
     - every corner
     - datasheet rule, ``retention`` enters 2 ns after the last edge time
   * - SLEEP falling to the first access
     - second rising edge, at least 15 ns (estimate)
     - every corner
     - see above
   * - Standby current
     - 0.95 uA (at most 1)
     - ff, 1.32 V, 125 C
     - ``leakage``, extracted column

The retention bench holds one column (extracted) with its switch, the decoder, the generators and the word-line
load of the other 15 columns. It writes the checkerboard's column, sleeps 2 us with CLK stopped low, wakes and
reads every word, then writes the complement, sleeps 2 us with CLK stopped high, wakes and reads every word again.
In 2 us VSSA reaches its sleep level only at 125 C (0.36 V at ff, 0.18 V at fs); at 27 C and below it stays
within 30 mV of ground (-30 to +24 mV, CI run of 44d26a9).
The hold margin at the DC sleep level, where VSSA ends after a long sleep, is therefore a row of its own: the
``hold_snm`` bench solves one column in sleep for VSSA and the bitline level, and takes the butterfly of a cell on
those voltages with its word line low.

Power and leakage
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
     - Source
   * - Average power, reads and writes alternating at 100 MHz
     - 333 uW
     - tt, 1.2 V, 27 C
     - ``power``, extracted column, macro supply alone
   * - Standby current in sleep, SLEEP high, clock stopped
     - 0.95 uA
     - ff, 1.32 V, 125 C
     - ``leakage``, extracted column, after 24 us of sleep
   * - Idle current, SLEEP low, clock stopped
     - 18.7 uA
     - ff, 1.32 V, 125 C
     - ``leakage``, extracted column

The specification limits power to 600 uW and standby leakage to 1 uA. The standby figure is the average over the
last 2 us of 24 us of sleep, after the checkerboard has been written; VDDP takes about 20 us to fall through the
periphery's own leakage at ff, 125 C, and the bench prints the drift of VSSA and VDDP over the averaging window
(below 1 mV for both in the CI run of 44d26a9). Of the standby current, the array takes about 0.6 uA at a VSSA of 0.34 V and the header most of the
rest. The idle current with SLEEP low is larger than before the standby mode was added (5.14 uA), because the
2,120 um2 of thin-oxide decoupling on VDDP (1,800 um2 in the periphery switch and 20 um2 in each column) leaks
through its gate while VDDP is up; in sleep VDDP falls to about 20 mV and the decoupling draws nothing.

Test mode
---------

TEST high starts the march C- test. The controller runs six elements over the 16 words, one operation a clock
cycle, once for each of five data backgrounds: 0000h, 5555h, 3333h, 0F0Fh and 00FFh, where 0 is the background
and 1 its complement. Every pair of bits of a word is then written to opposite values by at least one background,
which intra-word coupling faults need:

.. list-table::
   :header-rows: 1

   * - Element
     - Order
     - Operations
   * - M0
     - either
     - write 0
   * - M1
     - up
     - read 0, write 1
   * - M2
     - up
     - read 1, write 0
   * - M3
     - down
     - read 0, write 1
   * - M4
     - down
     - read 1, write 0
   * - M5
     - either
     - read 0

The controller's registers run on the falling edge of CLK, so the memory's input latches see half a cycle of
setup and hold. Each read is sampled at the next rising edge and compared at the falling edge after it. One test
is 800 operations. BIST_DONE rises at the 808th falling edge after TEST rises (about 8.1 us at 100 MHz): two edges
release the reset, two are idle, and the last compare and the result follow the last operation. BIST_DONE,
BIST_PASS and BIST_ADDR change at falling edges and hold until TEST falls. TEST must be low at power-up, and it
must change only while the pins are idle and outside 0.45 ns before to 0.26 ns after a rising edge, because it
switches the memory's inputs directly. While TEST is low the controller adds one multiplexer between the pins
and the memory and nothing else.

March C- detects stuck-at, transition, coupling between words, address-decoder and incorrect-read faults. The march
bench injects 110 faults into a behavioural memory, including incorrect reads of bits 0 and 15 in word 15, the far
word whose read the strobe bench and the read model take as the worst, coupling between bits of one word at
distances 1, 2, 4 and 8 in both directions, and a word that reads unknown data. It checks that BIST_PASS falls and
that BIST_ADDR names the first failing word. It detects 109. The one listed miss is a cell that loses its data
after 500 cycles, for which march C- has no pause. In simulation an unknown bit in a checked read counts as a
failure, so a user's simulation around the behavioural model cannot pass with unknown data; the synthesised
logic is the same.

The controller goes through the kit's stock OpenROAD flow at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries with a 5% derate. It routes with no routing or antenna violation, with a worst setup slack of 1.87 ns
(slow) and a worst hold slack of 0.059 ns (fast), on a 176 by 176 um die with 497 cells besides the fill. The kit
has no 1.0 V library, so the low end of the supply range is not timed for the controller.

.. image:: march_bist_layout.png
   :width: 40%

``rtl/sram16x16_model.sv`` is a behavioural model of the macro for simulation, with the ports above and the
real controller. DOUT turns unknown 1.5 ns after the rising edge of a read and takes the word 4.45 ns after it.
An operation in the first two cycles, or one whose inputs break the setup or hold times above, gives unknown
data. The model has the SLEEP input: contents are kept through sleep, DOUT is unknown from SLEEP rising until
the first read after wake-up, a rising edge in sleep or less than WAKE_MIN (a parameter, 15 ns by default, see Standby retention)
after SLEEP falls is ignored with a warning (a read then leaves DOUT unknown and a write the addressed word), and
an unknown SLEEP makes the contents unknown.

Read model and failure prediction
---------------------------------

The read model (``model/``) integrates the bitline and its sense node from the clock edge to Strobe,
C_BL(V_BL) dV_BL/dt = -I_cell(V_BL, V_WL) + I_iso and C_S(V_S) dV_S/dt = -I_iso, where the isolation current
I_iso(V_BL, V_S, V_SNS_N) flows only while SNS_N lets it. Its parameters come from block runs that the ``model``
bench makes at the same corner through the run's own models and netlists: a DC sweep of one cell over bitline and
word-line voltage, a DC sweep of the sense amplifier's isolation, the charge of the bitline and of the sense node
of the extracted column under a constant current, and the word-line, SensePulse and Strobe waveforms of a column
slice with the generators and decoder reading the far cell after the near cell of opposite data. That slice holds
the extracted column, so its bitline and sense nodes at Strobe give the transistors' figures of the same read. The
partner sense node follows the falling one through their coupling (9.0 to 9.7 fF, from the sense-node run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bitline, transistors (mV)
     - Bitline, model (mV)
     - Error (%)
     - Sense node, transistors (mV)
     - Sense node, model (mV)
     - Offset, \|mean\| + 3 sigma (mV)
   * - tt
     - 1141
     - 1199
     - 5.1
     - 364
     - 351
     - 18.2
   * - ss
     - 905
     - 958
     - 5.8
     - 217
     - 216
     - 18.0
   * - ff
     - 1249
     - 1320
     - 5.6
     - 443
     - 416
     - 18.3
   * - sf
     - 886
     - 937
     - 5.7
     - 181
     - 181
     - 18.1
   * - fs
     - 941
     - 990
     - 5.2
     - 242
     - 246
     - 18.0
   * - ss, fast passives
     - 735
     - 791
     - 7.6
     - 154
     - 155
     - 18.0

The transistor figures are those of the model's read run, the far cell read after the near one, on the extracted
column. The strobe deck's worst read of the far cell agrees with them within 1 mV on the bitline and 5 mV on the
sense nodes. The offset is from 30 mismatch samples of the schematic sense amplifier at each corner (``offset``).
All come from the CI run of 44d26a9. The specification asks for agreement within 15% on the bitline
differential.

The offset of the mismatch samples leaves out layout stress: the kit's models carry no stress or well-proximity
parameters, so neither the schematic nor the extracted column shows it. The input pair is drawn as a
cross-coupled quad, AABB beside BBAA in two strips that end on TAIL, so each device has one finger pair at each
strip end and the two share one centroid; the nearest NWell edge is 3.54 um from an input gate. Trench-edge and
well-proximity shifts of the threshold fall off within a few micrometres of the edge (Drennan, Kniffin and
Locascio, Implications of Proximity Effects for Analog Design, CICC 2006), and the quad makes them common to both
devices to first order, together with any linear gradient. The stress offset is therefore estimated at below
0.5 mV, against the 3-sigma mismatch offset of about 17 mV. This is an estimate from the geometry, not a
simulation or a measurement.

.. image:: differential_by_corner.png

A read fails when the sense differential is smaller than the amplifier's input error against it. The
prediction (``make read-failures``, ``doc/read_failures.csv``, typical process) takes at each supply and
temperature the model's sense differential with the cell current scaled, the spread of the cell current over 30
mismatch samples (3.6 to 13% sigma), the offset of 30 samples (mean below 0.3 mV, sigma 5.7 to 6.5 mV) and the
sampled noise on the sense nodes. The noise is an estimate from ``.noise`` with the bitline held at 70% of the
supply by a noiseless source, integrated from 100 MHz to 1 THz: 0.43 to 0.92 mV. It leaves out slower noise,
which moves from read to read like an offset, and the latch's own noise while it regenerates.

.. image:: read_failures.png

From 1.0 V up the predicted probability of a wrong bit is below 1e-140 at every temperature, and at 0.9 V below
1e-44. Figures that small rest on the Gaussian tails of 30 samples and only say that the sense margin does not
limit reads there. The strobe deck itself reads wrong data at 0.8 V and below at -40 and 27 C, and at 0.7 V and
below at 125 C (crosses in the plot), although at 0.8 V the model still gives 77 to 91 mV. At these supplies the
sense amplifier resolves the right way, but too late for the output latch to be written while Strobe is high, which
the model does not judge. The lowest supply with every read right is 0.9 V at -40 and 27 C and 0.8 V at 125 C. At
0.6 V the generators no longer fire Strobe at -40 and 27 C. The sweep ran at 27dd2c8, before the standby
mode and before the word-line driver and the output latch were widened, and has not been run since, so these
figures are not those of the present design.

Results
-------

Every figure below comes from one ``bash .ci/run`` on a fresh clone of commit 44d26a9 with an empty HOME (34
minutes on 8 cores), in which both configurations ended SIGNOFF PASS. "Extracted" means that the column was
simulated from its layout with its wiring capacitance and the rest of the macro from its schematic; "schematic"
means that the bench holds no column.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 12 18

   * - Row
     - Limit
     - Result
     - Worst corner
     - Bench, view
   * - Checkerboard and complement in 16 words at 100 MHz, bits wrong
     - 0
     - 0 at every corner
     -
     - ``function``, extracted
   * - Precharge to EnableWL and SensePulse
     - at least 0 ns
     - 0.32 ns
     - ss, fast passives
     - ``function``, extracted
   * - Read access, clock to DOUT, one-column bench
     - at most 6 ns (stretch 4 ns)
     - 3.96 ns
     - ss
     - ``access``, extracted
   * - Bitline differential at Strobe
     - at least 80 mV
     - 735 mV
     - ss, fast passives
     - ``strobe``, extracted
   * - Sense offset, \|mean\| + 3 sigma, 30 samples
     - at most 40 mV
     - 18.2 mV (18.3 mV at ff)
     - tt
     - ``offset``, schematic
   * - Read SNM, mean - 3 sigma, 30 samples
     - at least 80 mV
     - 126 mV
     - fs
     - ``rsnm``, schematic
   * - WritePulse over cell flip time
     - at least 1.5
     - 5.77
     - ss, -40 C
     - ``write``, extracted
   * - Average power
     - at most 600 uW
     - 333 uW
     - tt
     - ``power``, extracted
   * - Standby current in sleep (stretch)
     - at most 1 uA
     - 0.95 uA
     - ff, 125 C
     - ``leakage``, extracted
   * - Model against transistors, bitline differential
     - at most 15%
     - 7.6%
     - ss, fast passives
     - ``model``, model against extracted
   * - March C- bench, failed checks
     - 0
     - 0
     -
     - ``march``, RTL
   * - Unknown outputs after reset
     - 0
     - 0
     -
     - ``march``, RTL
   * - Flow: routing and antenna violations
     - 0
     - 0
     -
     - ``flow``, routed controller
   * - Flow: worst setup and hold slack, 5% derate
     - at least 0 ns
     - 1.87 and 0.059 ns
     - slow, fast
     - ``flow``, routed controller
   * - Sense-node differential as Strobe starts
     - at least 80 mV
     - 154 mV
     - ss, fast passives
     - ``strobe``, extracted
   * - \|S - SB\| as the isolation opens
     - at most 20 mV
     - 1.56 mV
     - ff
     - ``strobe``, extracted
   * - Wrong DOUT in the reads of strobe, access, write, hold and power_up
     - 0
     - 0
     -
     - extracted
   * - Bits read wrong by the whole macro, far and near word with each value
     - 0
     - 0, the latest output-latch flip 189 ps before Strobe falls
     - ss, -40 C, fast passives
     - ``macro_read``, extracted
   * - The same with a mismatch draw for every device, 5 samples
     - 0
     - 0 in every sample, the latest flip 74 to 158 ps before Strobe falls
     - ss, fast passives
     - ``macro_read``, extracted
   * - Flip-flop clock-to-Q less the longest input hold
     - at least 0 ns
     - 0.016 ns
     - ff
     - ``setup_hold``, extracted
   * - Column alone: bitline differential, wrong reads
     - at least 80 mV, 0
     - 911 mV, 0
     -
     - ``column_read``, extracted
   * - Column layout: DRC, LVS, N+ to tie, wide-metal spacing
     - clean, match, at most 20 um, at least 0 um
     - clean, match, 14.9 um, 0.000 um
     -
     - column configuration

Every row is met. The rows of the standby mode (retention, word lines in sleep, wake-up, hold margin) are in
Standby retention. The project's pending list holds the aim of 30 minutes for CI and its budget of 240
CPU-minutes, which this run missed (34 minutes, 243 CPU-minutes), and the one fault that march C- cannot detect.
