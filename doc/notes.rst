Design notes
============

Failures met while designing, with their cause and fix. Figures are schematic simulations unless a note says
that they come from the extracted column. Runs named ``signoff sim`` are single benches at one corner, made
outside CI with the configuration of the time.

Bit cell and array
------------------

Cell leakage above its aim
   The cell leaks 6.6 nA at ff, 1.32 V, 125 C against an aim of 1 nA. An off sg13_lv NMOS leaks 1.7 to 2.6 nA at
   that corner at any width, and narrow or longer NMOS leak more, so one off pull-down, one off pass gate and one
   off pull-up cannot go much below 5 nA. The pull-up was lengthened to 0.18 um, which saves about 1 nA. The array
   alone then takes about 1.7 uA, so the standby stretch row cannot be met with the macro merely idle. The
   retention mode meets it with source bias on the array (see Standby retention mode).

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

Sense nodes left low after a read
   At ss with fast passives a read of the data opposite to the last read failed (256 wrong bits of 256 in the
   function run). The sense-node precharge and equaliser ran only during Precharge, 0.39 ns long there, and
   restored a node from 0 V only to 0.58 V, because it also charges the floating tail through the input pair.
   When the isolation opened, the imbalance was dumped onto the bitlines. The sense nodes now have their own
   precharge line, SPRE_N, low while CLK is low as well as during Precharge. ``signoff sim`` of ``strobe`` at
   ``ss_bcs`` then read every word right, with 175 mV on the sense nodes and 3.4 uV of imbalance as the
   isolation opened. On the extracted column the imbalance is 1.1 to 1.4 mV at the six corners, from the
   small difference in the coupling of S and SB.

Generators and decoder
----------------------

WritePulse after the word line
   In a write the word line rose 0.24 ns before WritePulse at ss, -40 C, so the cell first read and the
   bitline to be left high fell to 0.33 V before the flip. The WritePulse delay resistor was cut from 52.4 to
   38.2 um, the same as EnableWL's, and its width resistor lengthened from 23.3 to 44.1 um so that the pulse
   still ends where it did. WritePulse then rose 0.23 ns ahead of the word line at ss, -40 C and 0.07 ns
   ahead at ff, and the high bitline stayed above 0.87 V (``signoff sim`` of ``write``). The timing check
   now holds WritePulse to start with or before the word line and to end before it (``wrp_order_ns``).

Access time over 4 ns on the extracted column
   With the column extracted, the read at ss took 4.06 ns (``signoff sim`` of ``access`` at ss), 62 ps over
   the stretch limit, against 3.99 ns on the schematic before the sense-node and WritePulse changes. The read
   of the far cell after a read of the near one spent its time as follows, from the clock edge at the pin:

   .. list-table::
      :header-rows: 1

      * - Interval
        - ns
      * - clock to Precharge start
        - 0.82
      * - Precharge
        - 0.49
      * - Precharge end to EnableWL and SensePulse start
        - 0.71
      * - SensePulse (sense window)
        - 0.86
      * - SensePulse end to Strobe start
        - 0.48
      * - Strobe start to DOUT (falling DOUT)
        - 0.71

   The gap after Precharge was 0.71 ns at ss against 0.36 ns at ff, since the RC delays grow less than the
   logic there. The delay resistors of EnableWL and WritePulse went from 38.2 to 31.8 um, of SensePulse from
   36.5 to 30.4 um and of Strobe from 60.0 to 52.8 um, moving the read about 0.27 ns earlier at ss. The
   extracted read then took 3.80 ns at ss and 1.82 ns at ff. The timing check gives a Precharge gap of
   0.36 ns and 0.29 ns from SensePulse end to Strobe at ff, its tightest corner, and the strobe run on the
   extracted column keeps at least 164 mV on the sense nodes (ss with fast passives).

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

Standby retention mode
----------------------

Cells at their metastable point in the first sleep run
   The first operating point of the whole macro in sleep (ff, 1.32 V, 125 C) drew 36.1 uA with VSSA at
   0.81 V. Every cell sat at its metastable point, Q and QB both at 1.11 V, because an operating point of a
   symmetric cell has no reason to pick a side, and both pull-downs then conduct into VSSA. With the stored
   data set as a starting guess, one column with its switch drew 57 nA and VSSA settled at 0.32 V. The
   ``leakage`` bench now writes the checkerboard before it stops the clock and takes both currents from a
   transient, and the ``hold_snm`` bench starts its operating point from stored data.

Time step too small at SLPB while the supply ramps
   The ``leakage`` and ``access`` runs stopped at 3.2 to 3.7 ns with 'timestep too small' at ``slpb``. SLP
   followed VDD up through the header gates during the 2 ns ramp, because SLPB, which gated its pull-down,
   lagged 0.7 V behind VDD behind the footer gates. The headers stayed off, and VDDP and the whole periphery
   came up after the ramp as a step. The pull-up of SLP is now a weak 0.6 um device at 0.3 um, and the
   pull-down stack has its own inverter (SLPS) on a light load, so SLP starts to fall while VDD is still at
   half its value and VDDP comes up 2 to 4 ns after the ramp. The trapezoidal steps of the long runs still
   rang at the switch, so ``leakage`` and ``retention`` use gear at reltol 1e-3 with KLU.

Periphery coming up late at sf, -40 C
   With the stacked header, whose gates couple SLP to VDD with about 1.7 pF, SLP still rose to 0.74 V during
   the ramp at sf, 1.0 V, -40 C, and VDDP came up from 2.6 ns at 0.2 V/ns. The ``retention`` run stopped at
   5.5 ns with 'timestep too small' at ``slpb`` after a step of 0.55 ns; with a largest step of 0.2 ns it ran.
   Every deck now carries a source of no load whose corners every 0.1 ns keep the step short for 20 ns after
   the ramp, and the sleep decks one more for 20 ns after each change of SLEEP.

Write-stack load on the switched supply
   With the switches in, every write of the column benches failed at ss (``access``: no DOUT edge; ``retention``:
   16 wrong reads at tt). ``control_load`` stood for the write stacks of the other 15 columns with one 30 um
   NMOS from its supply to ground, gated by WritePulse. On the bench's ideal VDD this was only a hidden
   current, but on VDDP it pulled the supply to 0.57 V for the whole pulse. The device now has drain and
   source on ground, which keeps its gate charge.

Access over the stretch limit behind the header
   With 40 um of header in the periphery switch and 6 um in each column switch (136 um at 0.3 um), access at ss
   on the schematic column was 4.06 ns against 3.67 ns without switches. The generators draw 0.1 to 0.6 mA
   through the whole high phase from the crowbar of their RC sense inverters, so VDDP sat 4 to 7% low in the
   slice. VDDP is one net, so the header was moved into the periphery switch (160 um, 1.5 um a column, 3.86 ns)
   and the decoupling tripled to 600 um2 (it leaks in the idle state but not in sleep). The extracted column
   then gave 4.00 ns. The periphery header is now a stack of two 415 um devices at 0.2 um, which carries 1.8
   times the current of a single 0.3 um device for the same off-current: 3.95 ns on the extracted column.

Standby current taken before VDDP had settled
   The ``leakage`` bench first measured 0.74 uA over 3.4 to 4.4 us of sleep. A run to 12 us showed VDDP still
   falling through 0.41 V at 4 us, since the 9 pF of decoupling discharges only through the periphery's
   leakage, and the current rose to 0.89 uA once VDDP was down at about 8 us. A 1 um NMOS that pulled VDDP to
   ground in sleep made the sleep state quick to reach, but the standby current then rose to 1.00 uA: the
   bitlines follow VDDP through the precharge, and with them at 0.3 mV instead of 21 mV the pass gates of the
   high nodes leak more. With that device gated by SLP, the ``retention`` run at ss also stopped with
   'timestep too small' as the supply ramped. The device was taken out again. The bench slept 12 us and averaged
   the last 2 us, printing the drift of VSSA and VDDP over that window. With the decoupling tripled (see Reads of
   the far word after a full write lost at ss with fast passives) VDDP was still at 0.12 V and falling 125 mV in
   that window, and the average read 0.80 uA; the bench now sleeps 24 us, where the drift is below 1 mV and the
   current 0.94 uA (``signoff sim`` of ``leakage`` at ff, 125 C on the extracted column).

Rail clamp left out
   With the clamp of VSSA left out, only the off footers hold the rail. At sf, -40 C it rose to 0.86 V at
   1.0 V, and the hold margin fell to 1 to 5 mV (``hold_snm``, 30 samples). The case is kept as a planted
   fault on the row ``hold_margin_sleep``.

Layout
------

Via cuts merged in the extraction
   Three Via1 cuts of S, VDD and SB at the 0.22 um minimum spacing passed the kit's DRC but Magic merged them,
   and LVS showed the three nets shorted. Via cuts of different nets are kept at least 0.23 um apart.

Dummies that LVS kept
   The input pair was first drawn ABBA with a dummy at each end, gate on VSS and both sides on S. LVS keeps a
   device unless its gate, drain and source are one net, so it found four input devices against three. The
   pair is now one strip of four 0.75 um fingers each, A A B B B B A A, which ends on TAIL at both sides, and
   each dummy has gate, drain and source on TAIL.

Unequal coupling of the sense nodes
   The Strobe and SPRE_N wiring first ran beside S only. It is mirrored about the column's centre line, the
   tail gate and the SPRE_N bar are contacted at both ends, and the extracted coupling of S and SB to Strobe is
   0.714 and 0.704 fF.

Module name clash
   The array's drawing module was first named ``array``, which the standard library's module of that name
   hides once NumPy is loaded. It is ``layout/cell_array.py``.

Benches
-------

Inequalities in ngspice control lines
   ``<`` and ``>`` inside ``let`` are taken as redirection, so comparisons in ``let`` use ``lt`` and ``gt``. They
   work inside ``if``. ngspice has no two-argument ``min`` and ``max``, so the write deck uses
   (a + b -/+ \|a - b\|)/2. After ``run`` a name such as ``vdd`` means the node's vector, so the decks set their
   levels before it.

Read model
----------

Sense node taken as following the bitline
   The first model integrated the bitline alone, with the sense node added to its capacitance while SensePulse
   was below half supply and frozen at the bitline's voltage when it rose. The bitline differential at Strobe
   agreed with the strobe deck within 3.6% at every corner, but the sense differential read 345 mV against 164 mV
   on the transistors at ss with fast passives (``signoff sim`` of ``model``, extracted column). The waveforms of
   that read showed three causes. The isolation lags the bitline by about 0.1 V, it turns off before SNS_N reaches
   half supply because the sense node is then low, and the partner sense node falls about 30 mV with the falling
   one through the input pair. The model now integrates the sense node as a second node, with the isolation
   current taken from a DC sweep of the sense amplifier over bitline, sense-node and gate voltage, and the
   partner's share from the coupling measured in the sense-node discharge. The sense differential then agrees
   within 8% (159 against 164 mV at ss with fast passives).

Sense-node discharge pulled back by the latch
   At sf the sense node, discharged by a constant current with the isolation closed, fell to 0.38 V and then
   rose, because the restoring PMOS of the partner turned on. The charge table failed its check that the node
   falls steadily. The table now ends where the node stops falling, and must still reach half the supply.

Operating point of the noise run on a flipped cell
   The noise run biases the bitline at 70% of the supply with a noiseless source that matches the read current.
   With a guess on the cell's nodes alone, the operating point settled with the cell flipped and the bitline at
   1.44 V. Guesses on the bitlines and sense nodes as well give the intended point (0.840 V at tt). The noise
   analysis also needs an AC value on its input source.

Noise band of the sense nodes
   Integrated from 1 kHz, the noise on the sense nodes at tt was 2.24 mV, mostly flicker noise below 30 MHz that
   the bias source shapes through the cell's output resistance. A read has no such source and collects noise
   for about 1 ns, and slower noise moves from read to read like an offset. The estimate therefore integrates
   from 100 MHz, the clock rate.

Planted fault that moves the model
   With the side of the SensePulse width capacitor typed as 2.5 um for 5.2 um
   (``tests/faults/sense_pulse_width_capacitor.patch``), the strobe deck at ss with fast passives gave 10.4 mV of
   sense differential and the model 7.9 mV, against 164 and 159 mV without it (``signoff sim`` of ``strobe`` and
   ``model`` on a patched copy, extracted column). The row ``sense_differential`` caught it in the CI run of
   39d7a20. It now fails the model's own row, ``model_sense_differential``: on a patched copy the model gave
   69.7 mV at tt and 107 mV at ff against the 80 mV of the row (``signoff sim`` of ``model``, extracted column),
   and the transistors of the same read 71.8 and 109 mV.

Model bench stopped by the fault it should catch
   In the first CI run with that row (ba09a5d) the fault was not counted as caught. At sf and one more corner the
   patched read run read wrong data, and the bench stopped with an error, so those corners gave no figure and
   the row never went from pass to fail. The bench now prints ``transistor_read_errors``, held to 0 by the row
   ``read_data_model``, and leaves out only the error against the transistors when their read is wrong, so that
   ``model_agreement`` still fails there for want of a figure. On the patched copy at sf the model gives 6.5 mV
   of sense differential and the read run one wrong read (``signoff sim`` of ``model``).

Reads below the supply range fail in the output latch
   ``make read-failures`` ran the model bench, the cell spread, the offset and the noise estimate at tt from 0.6 to
   1.32 V at -40, 27 and 125 C. The strobe deck read wrong data at 0.8 V and below at -40 and 27 C, and at 0.7 V
   and below at 125 C, although at 0.8 V the model still gives 77 to 91 mV of sense differential against 6 mV of
   offset sigma. The waveforms at 0.8 V and 27 C show the cause. The sense amplifier resolves the right way, but
   only 0.4 ns after Strobe rises, and the output latch is not written in the 0.3 ns of Strobe that remain, so DOUT
   keeps its old value. The model judges the sense margin alone and cannot see this. Inside the specified range,
   from 1.0 V up, every read is right. The lowest supply with right reads is 0.9 V at -40 and 27 C and 0.8 V
   at 125 C.

Longest access at the cold end
   ``make access-sweep`` gave 4.16 ns at ss, 1.0 V and -40 C against 3.80 ns at 125 C, because at low supply the
   cold transistors are slower while the resistors of the generators are faster. With the periphery header in
   series the sweep (run at 4c192b4) gave 4.39 ns at ss, 1.0 V, -40 C and 3.95 ns at 125 C, above
   the 4.20 ns that the user model and the march bench took as the longest access; both now take 4.40 ns.
   Likewise ``setup_hold`` in the CI run of d67be0c gave 0.26 ns of data hold at ss, above the 0.16 ns that the
   user model checked; it now checks 0.26 ns, and the march bench's model cases move the data at 0.30 ns.

Power-up with CLK high stopped in the clock buffer
   Every deck ramped the supply with CLK low. With CLK held high through the 2 ns ramp, the ``power_up`` run
   stopped with 'timestep too small' in the kit clock buffer under gear at reltol 1e-4. A smaller gmin,
   1e-15 S, carried it through (221 s at ss). The bench now runs trapezoidal steps at reltol 1e-3 with KLU, as
   the function deck does, and keeps gmin at 1e-15: 95 s at ss, with the same reads. Trapezoidal steps without the
   smaller gmin also ran at ss, but the bench keeps it for the ramp at the other corners.

Reads of the far word after a full write lost at ss with fast passives
   In the CI run of 556689c, ``power_up`` read the far word wrong at ss_bcs: both reads, each right after a
   write of the same word, left DOUT at 1 in the eight columns where it had to fall (8 wrong bits each). The same
   stimulus with CLK low through the ramp, or with four more idle cycles, failed the same way, so the power-up
   was not the cause. The waveforms show the sense nodes resolving right, but Strobe ending while Q of the output
   latch was at 0.44 V, so the latch fell back. The precharge after a write of all 16 columns draws the charge of
   16 full-swing bitlines from VDDP, which sagged to 0.95 to 0.96 V through the header during the read. With VDDP
   tied to VDD the reads were right, and so they were with the decoupling on VDDP at 1800 um by 1 um; at 900 um
   both reads failed and at 1200 um one. The ``function`` deck had not shown it because it reads the far word
   only after other reads. The decoupling is now 1800 um by 1 um, and ``power_up`` read every word at every corner in the CI run of
   d67be0c.

Reads lost at slow transistors with fast passives
   The whole macro, read with a mismatch draw for every device at ss_bcs, returned wrong words: the output latch
   of a column was not written before Strobe ended (``macro_read``, added for it). At ss, 1.0 V, -40 C with fast
   passives and no mismatch it read right, but one latch flipped 19 ps after Strobe fell. The waveforms of that
   read show where the 0.70 ns of Strobe went: the word line rose 0.34 ns after EnableWL, so the sense nodes held
   80 mV as Strobe started, SB crossed 0.43 VDD 0.21 ns after Strobe, the inverter after it took 0.18 ns, and the
   set stack then took 0.33 ns to pull QB down, because its gate was still at 0.8 V against a storage pull-up fully
   on with VDDP at 0.96 V.

   The benches had hidden it. Each drawn column extracts 1.59 fF on every word line, and the top level added a
   10.2 fF estimate of word-line wire on top of the 16 extractions. The one-column benches stood the other 15
   columns by 9.6 fF of word-line wire where they extract 23.9 fF, and by 9.6 fF on each pulse line where they
   extract 14 to 22 fF, and 100 fF on STB. The word-line driver (1.6 um PMOS) was sized for 18 fF, about
   half of the load that it drives.

   Attempts, each on a copy of the failing runs with the extracted netlist edited (whole macro, ss_bcs sample 1 /
   ss, -40 C with fast passives, least time from a latch flip to Strobe falling):

   1. Word-line driver of 4 um PMOS and a row gate of 1.5 um devices: 34 ps / 120 ps; with a 6 um PMOS 66 ps /
      95 ps, because the heavier row gates slow EnableWL.
   2. A Strobe driver 1.5 times wider, with the 4 um word-line driver: 22 and 24 wrong bits, because Strobe fell
      sooner as well.
   3. PMOS set paths from S and SB, gated by a Strobe inverter in each column, beside the NMOS stacks: 140 ps /
      198 ps, and with the word-line driver 138 to 207 ps over five samples / 231 ps. It needs six more devices
      and a PMOS row whose drains cross to Q and QB, so it was not drawn.
   4. With the word-line driver, sense-node inverters of 1/3 um instead of 0.5/1.5 um and set stacks of 2 um
      instead of 1.5 um: 148 ps / 196 ps.

   Widening Strobe (a width resistor of 60 um instead of 40 um) also reads right, but it moves the latest pulse
   end toward the 4.5 ns minimum CLK high time, so it was not used. The fourth attempt was kept and drawn: the
   latch is 2.5 um taller and the column 69.7 um. The benches now take their loads from the extraction:
   ``wl_load`` and ``control_load`` carry 15 times the extracted wire of a column, the top level no estimate,
   and ``timing_check`` and ``decoder_check`` 25.4 fF on each word line. ``signoff sim`` of ``macro_read`` on
   the drawn column then gave no wrong bit in five samples at ss_bcs, with 74 to 158 ps from the latest latch
   flip to Strobe falling (mean 126 ps, sigma 34 ps), and 189 ps at ss, 1.0 V, -40 C with fast passives. The
   rows ``macro_read_cold`` and ``macro_read_mismatch`` hold both cases.

   At ss, 1.0 V, -40 C with slow passives, outside CI, ``macro_read`` gave 4.43 ns from CLK to the slowest DOUT bit
   against 4.40 ns in ``make access-sweep``, so the user model and the march bench take 4.45 ns as the longest
   access. Its Strobe ends 4.49 ns after the edge at the pin, with the old latch and driver widths as with the new
   ones, 10 ps inside the 4.5 ns minimum CLK high time; ``timing_check``, with its estimated loads, gives 4.03 ns.

Function runs stopped at SLPB when Strobe fired
   In the CI run of 8f6a25f, with the word-line driver and output latch of the note above, the ``function`` runs at
   ss and sf stopped with 'timestep too small' at ``slpb`` (523 ns and 203 ns), each as Strobe fired in the read of
   word 1 after word 0, which flips every DOUT bit. The other four corners ran. On copies of the two runs the stop
   came at the same instant with gmin at 1e-15 and with the Sparse solver instead of KLU, gear of order 2 stopped
   at sf at 343 ns, and trapezoidal steps at xmu 0.45 stopped at ss at 203 ns. At xmu 0.49, a slightly damped
   trapezoidal rule, all six corners ran in about the same time with no bit wrong, so the function deck uses it.

Planted fault that had lost half its change
   When the bit cell's pull-down moved to VSSA, ``tests/faults/bitcell_swapped_widths.patch`` was written again
   with the narrower pull-down alone and not the wider pass gate, and in the CI run of 556689c the read SNM stayed
   above 80 mV, so the fault was not caught. The patch again swaps both widths, as its first line says.

Runs stopped at -40 C by a stack node of the sleep control
   In ``make crossings`` on 02e6dba, ``setup_hold`` stopped with 'timestep too small' at ``slpb`` at both ss,
   1.0 V, -40 C crossings, 261 ns into the run, and in the CI run of 556689c ``function`` stopped the same way at
   ff (272 ns) and sf (343 ns), both at -40 C. A plain transient of the setup-and-hold stimulus without the paused
   session stopped at the same time, at reltol 1e-4 and 1e-3 alike, with gmin at 1e-15, with vntol at 1e-5 and
   with 1 Tohm from every node to ground (the last two only moved the stop to 626 ns), and with SLPB or VSSA tied
   to an ideal source it stopped at SLPS instead. The node that did it was HN in the sleep control, between the
   two NMOS that clear HOLD: HOLD is low all through the awake state, so with HOLD's device on top and CLK's at
   the bottom, HN was left floating each time CLK fell and pulled through the gate of the CLK device to
   -0.22 V, where nothing that is cold returns it. A 1 Gohm resistor from HN to ground, or the two devices
   swapped, let the run through. The stack now has CLK's device on top and HOLD's at the bottom, so HN is charged
   from AWAKE while CLK is high and never goes below ground; the logic is unchanged. ``setup_hold`` ran at both
   crossings after the change, and ``function`` read every bit at ff and sf (``signoff sim`` on the extracted column, and the CI run of
   d67be0c).

   Along the way ``setup_hold`` moved to gear at reltol 1e-3 with KLU, which took 190 s at ss against 360 s at
   reltol 1e-4, with every figure within one bisection step (25 ps) and the hold margin within 1.5 ps.
   Trapezoidal steps were tried and gave false pushouts (a setup of 0.33 ns for ADDR against -0.18 ns).

Crossings
---------

Each block's shortest bench was run outside CI at the crossings that the ranges allow, by
``scripts/crossings.py`` (``make crossings``), which adds the crossings as corners of a copy of the configuration
and the benches' own pass criteria as rows. The column benches ran on the extracted column with its switch, the
others on their schematics. The read SNM is the nominal cell without mismatch. The figures are the worst of each
run. All but the ``setup_hold`` row come from ``make crossings`` on the design of 02e6dba (63 runs); that run's
``setup_hold`` failed at both ss, -40 C crossings (see Runs stopped at -40 C by a stack node of the sleep control),
and the row comes from a second run of the seven crossings limited to that bench (``scripts/crossings.py
--benches setup_hold``) on the design of 4c192b4, with ``setup_hold`` at steps of at most 0.1 ns, which carried
it through before the cause was found. Every other run worked.

.. list-table::
   :header-rows: 1

   * - Block, bench, figure
     - ss, 1.0 V, -40 C, wcs
     - ss, 1.0 V, -40 C, bcs
     - ff, 1.0 V, 125 C, bcs
     - ss, 1.0 V, 125 C, bcs
     - fs, 1.0 V, 125 C, bcs
     - ff, 1.32 V, -40 C, wcs
     - sf, 1.0 V, -40 C, wcs
   * - bit cell, ``rsnm``, read SNM (mV)
     - 249
     - 249
     - 165
     - 215
     - 165
     - 257
     - 255
   * - precharge and write driver, ``bitline_check``, cell read current (uA)
     - 24.4
     - 24.4
     - 42.2
     - 25.0
     - 37.5
     - 104
     - 28.5
   * - sense amplifier and latch, ``sense_check``, wrong reads
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pulse generator, ``pulse_gen_cycles``, delay spread over ten cycles (ps)
     - 0.98
     - 1.45
     - 0.34
     - 0.64
     - 1.32
     - 0.38
     - 1.64
   * - generators, ``timing_check``, Precharge gap (ns)
     - 0.66
     - 0.42
     - 0.32
     - 0.33
     - 0.29
     - 0.54
     - 0.67
   * - generators, ``timing_check``, SensePulse end to Strobe (ns)
     - 0.45
     - 0.28
     - 0.23
     - 0.2
     - 0.17
     - 0.44
     - 0.5
   * - generators, ``timing_check``, WritePulse ahead of and inside the word line (ns)
     - 0.23
     - 0.23
     - 0.13
     - 0.21
     - 0.16
     - 0.07
     - 0.18
   * - generators, ``timing_check``, latest pulse end after the edge (ns, at most 4.5)
     - 4.03
     - 3.16
     - 2.27
     - 2.89
     - 2.44
     - 2.59
     - 3.69
   * - row decoder, ``decoder_check``, wrong word lines
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - column, ``write``, WritePulse over flip time
     - 5.12
     - 3.7
     - 5.41
     - 3.72
     - 4.64
     - 12.7
     - 5.87
   * - column, ``strobe``, bitline differential at Strobe (mV)
     - 928
     - 739
     - 870
     - 649
     - 801
     - 1255
     - 944
   * - column, ``strobe``, sense-node differential (mV)
     - 204
     - 138
     - 212
     - 141
     - 172
     - 520
     - 249
   * - column, ``strobe``, \|S - SB\| as the isolation opens (mV)
     - 1.54
     - 1.61
     - 1.22
     - 1.52
     - 1.49
     - 1.73
     - 1.42
   * - input latches, ``setup_hold``, flip-flop clock-to-Q less hold (ns)
     - 0.10
     - 0.10
     - 0.04
     - 0.10
     - 0.10
     - 0.012
     - 0.066

Every read of ``strobe`` and ``write`` at these crossings gave the written data. Before the sense-node fix the
strobe run failed at ss and fs with fast passives (see Sense nodes left low after a read). The case of ss with fast
passives is kept as the corner ``ss_bcs`` of the configuration, where ``function`` read back every bit
(``signoff sim`` of ``function`` at ``ss_bcs`` on the extracted column, 10.7 minutes).

Against the same table before the standby switches, the column's figures fell where the header on VDDP slows the
periphery: at ss, 125 C with fast passives the bitline differential went from 725 to 649 mV and the sense-node
differential from 164 to 141 mV. The crossing added for the third review, ss at -40 C with fast passives, gives
138 mV of sense-node differential and a latest pulse end of 3.16 ns, both inside the ss, -40 C figures with slow
passives. The flip-flop's margin over the macro's hold is thinnest at ff, 1.32 V, -40 C with slow passives:
12 ps (clock-to-Q 0.123 ns against a hold of 0.112 ns), against 60 ps before the switches. It stays positive,
but it is the smallest timing margin found, and the datasheet names it beside the fast corner's.

The crossings ran before the decoupling on VDDP was tripled and the stack of the sleep control was reordered (see
Reads of the far word after a full write lost at ss with fast passives, and Runs stopped at -40 C by a stack node
of the sleep control); they were not run again after those changes.

CI time
-------

The specification aims at 30 minutes for CI. Fresh clones of 39d7a20 with an empty HOME took 36 to 42 minutes of
wall time on 8 cores (one run 41.8 minutes and 289 CPU-minutes). Four rounds of changes were made and measured.

1. Runs restructured. ``setup_hold`` runs every bisection step as a block of cycles in one transient that pauses
   between blocks, instead of a run a step, and ``hold`` takes steps of up to 100 ns while the clock is stopped.
   In the CI run of 556689c ``setup_hold`` took 3.3 to 3.8 minutes a corner (13.5 to 15.6 before) and ``hold``
   11.2 and 11.6 minutes (18.4 before).
2. Solver settings, each checked against the figures of the slower setting at one corner: ``setup_hold`` at gear,
   reltol 1e-3 with KLU (190 s at ss against 360 s, every figure within one bisection step); ``power_up`` at
   trapezoidal steps, reltol 1e-3 with KLU (95 s at ss against 221 s, same reads); KLU for every run at gear,
   reltol 1e-4 (the strobe deck at ss in 88 s against 105 s, figures within 0.5 mV and 0.3 ps). The column's
   configuration runs beside the macro's, and the rows are ordered so that the long runs of the project's own rows
   start first. The CI run of 556689c, with the first two of these, took 35.8 minutes and 216 CPU-minutes, with
   ``function`` stopped early at two corners. The CI run of d67be0c, with all of them and with the design fixes
   above, took 34.9 minutes and 224 CPU-minutes, and the run of 2205d6c 33.9 minutes and 217 CPU-minutes.
3. The function deck, whose six runs take a third of the CPU time, was run over its first 200 ns at tt with
   other settings (``ngspice`` alone, one thread): the largest step at 2 ns instead of 0.5 ns, 4% faster; the
   input edges moved onto the clock's falling edge, 6% fewer time points but the same time; the 0.1 ns pacing after
   the ramp at 0.2 ns, 5% faster, and left out, 15% faster over those 200 ns but an estimated 5% over the run,
   and it was added for the ramp at sf; trtol 14 and chgtol 1e-13 each stopped with 'timestep too small'; sources without breakpoints
   stopped the same way; newtrunc changed nothing; gear at maxord 2 was 17% slower. None was kept. The run is set
   by device evaluation: 14 ms of loading an iteration for 2,908 PSP devices, at about 4.4 iterations a time point and 94 time
   points a cycle, and the cycles and corners are the specification's.
4. The planted faults ran after the specification check for 8.8 minutes, two of them rerunning the strobe deck at
   six corners. The Strobe delay fault now fails a row of ``timing_check`` (SensePulse end before Strobe in the
   generators alone, 20 s a corner) and the SensePulse width fault the model's own sense-differential row. The
   model bench compares with the bitline of its own read run, which holds the extracted column, instead of
   running the strobe deck again (38 s at ss against 118 s, the transistors' bitline within 0.01 mV of the strobe
   deck's same read). Each ``hold`` run holds one value, set by a parameter of its rows, so the two values run side
   by side (6.1 minutes each at ff, 125 C against 11.6 for both). ``leakage`` takes steps of up to 100 ns through
   its sleep (260 s against 431 s, the two run side by side, standby current equal to six digits) and ``retention`` of up to 50 ns
   (188 s against 201 s, reads equal). Rejected: gear at reltol 1e-3 for the strobe and access decks, twice as fast
   but the sense differential 7% lower at ss; longer steps in the running-clock idle of ``hold``, whose 47 time
   points a cycle are set by the clock's edges. The fresh clone of ba09a5d took 28.8 minutes and 202
   CPU-minutes (faults 4.2 minutes after the check) and that of c016292, with the same benches, 32.3 minutes and
   225 CPU-minutes (faults 5.5 minutes).

Where the time goes: the CI run of c016292 spent 210 CPU-minutes in the specification check, 64 of them in
``function``, with all 8 cores busy through most of it, so the check takes 24 to 27 minutes however the runs are ordered. The
planted faults then add 4 to 6 minutes, the longest being the SensePulse fault's six model runs, and set-up and
tests about one. The same commit's CPU time differs by 10% from run to run on these machines, so the aim of 30
minutes is met in some runs and missed in others, and it stays listed in ``signoff/pending``.

The whole-macro reads of ``macro_read`` (six runs at gear, reltol 1e-3, since the mismatch runs stopped with
trapezoidal steps) added 18 CPU-minutes. The fresh clone of 4bb3f96 took 33.9 minutes and 242 CPU-minutes, over the
budget of 240 by 2. Gear at reltol 1e-3 for the access deck was tried again as a saving and rejected: 3.996 ns at ss
against 3.962 ns, an error of 34 ps beside the 4 ns stretch limit. The run of 8f6a25f, with other simulations beside it on the
machine, took 42.7 minutes and 291 CPU-minutes, so the machine's load moves these figures as much as the benches do. The fresh
clone of 44d26a9, with the same figures, took 34.2 minutes and 243 CPU-minutes.
