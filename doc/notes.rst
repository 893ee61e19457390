Design notes
============

Failures met while designing, with their cause and fix. Figures are schematic simulations.

Bit cell and array
------------------

Cell leakage above its aim
   The cell leaks 6.6 nA at ff, 1.32 V, 125 C against an aim of 1 nA. An off sg13_lv NMOS leaks 1.7 to 2.6 nA at
   that corner at any width, and narrow or longer NMOS leak more, so one off pull-down, one off pass gate and one
   off pull-up cannot go much below 5 nA. The pull-up was lengthened to 0.18 um, which saves about 1 nA. The array
   alone then takes about 1.7 uA, so the standby stretch row cannot be met with this cell.

Read margin at fs too close to the aim
   With a 0.40 um pull-down the nominal read margin at fs was 159.5 mV, close to the 150 mV aim. The pull-down was
   widened to 0.45 um (2.25 times the pass gate), giving 165 mV.

Sense path
----------

Slow resolution from a small input
   The first input pair (2/0.5 um) and restoring pair (1/0.4 um) were too weak to pull the winning node back up,
   and DOUT took 390 ps at tt from 20 mV. The input pair became 3/0.34 um and the restoring pair 2/0.15 um.

Output latch threshold near the common-mode dip
   Both sense nodes fall to 0.45 to 0.6 VDD before they split, and the skewed inverters of the output latch cannot
   switch much below 0.43 VDD, which left 20 mV of margin. The stronger restoring pair raised the dip, giving 80 to
   130 mV of margin with 40 mV at the input.

Slow DOUT fall
   DOUT fell 50% slower than it rose (714 ps at ss) because of one extra stage through a 0.3 um storage PMOS.
   The inverters, stacks, storage PMOS and driver were widened, giving 634 ps.

Offset plant on one device reads 0.89 of its size
   A 25 mV shift on the gate of one input NMOS reads as 22 mV, because the restoring PMOS on that node still sees
   the unshifted voltage. A shift in series with the isolation input reads 25.0 mV, which confirms the scale and
   sign of the search. The test holds the device plant to 21 to 29 mV and the input plant to 0.5 mV.

Generators and decoder
----------------------

Resistor driver sags
   A minimum inverter driving the delay resistor had an on-resistance comparable to the resistor, so the RC node
   sagged and the delay moved with the transistors. The delay driver is a 2 um PMOS.

Ratio of slow to typical delay too large
   A small sensing inverter (0.15 um, L 0.26 um) lagged the slow RC edge by 0.18 ns at tt and 0.35 ns at ss,
   which pushed the ss/tt ratio to about 1.45 and left no room for the Strobe window. Sensing inverters of
   1.2/1.2 um brought the RC part to about 1.35. Schmitt-like sensing raised the trip point, drew six times the
   charge and made the ratio worse, so it was not used.

Runt Strobe at sf
   Strobe collapsed to a 0.43 V runt at sf because the three-high NAND of the output gate was too slow with slow
   NMOS. Its NMOS became 2.4 um and the output inverter smaller.

Generator without capacitor reset (finding R1)
   With the reset NMOS removed, the Strobe generator at ss fired 1.2 ns early in the tenth of ten cycles. With it,
   the ten delays agree within 1 ps and 0.7 mV is left on the capacitor at the next rising edge.

Macro
-----

DOUT stuck after the first read at ss
   The first function run at ss read back 0x5555 in every cycle (256 bit errors) although the column benches
   passed. Strobe peaked at 0.92 V for 0.52 ns, because its line carries 16 tails and 32 output-latch stacks
   (72 um of gate), two and a half times the estimate its driver was sized for. The kit clock buffer in front of
   the generators (sg13g2_buf_2 into sg13g2_buf_8 with 22 latches on it) also delayed every pulse by 0.24 ns at tt
   and 0.42 ns at ss. The column benches did not show it because they loaded the pulse lines with one column.
   Strobe now has a two-stage driver (16/8 um output), the generators are clocked through one sg13g2_buf_4 from
   the pin, and the column benches carry ``control_load``, the gates of the other 15 columns on every pulse line.

DOUT stuck at sf
   With the stronger Strobe driver the function run still read 0 in every cycle at sf. At sf (slow NMOS, fast
   PMOS, fast passives) the sense latch resolved 0.25 ns after Strobe rose, and Strobe fell 0.1 ns later, before
   the set stack of the output latch had overcome the fast storage PMOS, so the latch fell back. Strobe was
   0.35 ns wide there. Its delay resistor went from 70.1 to 60 um and its width resistor from 18 to 40 um, so
   Strobe starts about 0.25 ns earlier and is 0.55 to 0.8 ns wide. It still ends at 4.12 ns at ss, 0.38 ns
   before the falling edge, and it still starts 0.4 ns or more after the isolation closes.

Time step too small in the supply ramp
   Runs stopped at about 1 ns, half way up the supply ramp, inside a kit buffer. The stimulus sources stood at VDD
   while the supplies were still at 0 V, and gear at the default tolerance could not follow. The sources now ramp
   with the supplies, and every run uses reltol 1e-4 and starts with a 10 ps step. The long trapezoidal runs
   still stalled in a straight ramp when their step grew, so the supplies ramp in 40 steps of 50 ps, whose
   corners keep the step short until the kit cells are up.

Function run time
   With gear at reltol 1e-4 the function run took 40.6 minutes at tt (about 30 s a cycle, 2,768 MOS), over the
   30-minute budget. The first 90 ns took 280 s with gear at 1e-4, 130 s with gear at 1e-3 and 82 s with
   trapezoidal steps at 1e-3, with KLU in the last two. The function, power, leakage and hold runs use trapezoidal
   steps at reltol 1e-3 with KLU, and the function run takes 9 to 11 minutes a corner in CI.

Hold run time
   The hold run first idled 10 us with the clock running and 10 us with it stopped for each data value. It took
   30.7 minutes at ff, 125 C (DOUT held at 1.32 V and at 0 V, no flip), nearly all of it in the 2,000 running
   clock cycles. The run in ``make ci`` idles 5 us with the clock running and 15 us stopped for each value,
   which halves the cost and keeps 20 us of idle.

Benches
-------

Inequalities in ngspice control lines
   ``<`` and ``>`` inside ``let`` are taken as redirection, so comparisons in ``let`` use ``lt`` and ``gt``. They
   work inside ``if``. ngspice has no two-argument ``min`` and ``max``, so the write deck uses
   (a + b -/+ \|a - b\|)/2. After ``run`` a name such as ``vdd`` means the node's vector, so the decks set their
   levels before it.
