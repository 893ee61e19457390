Design review
=============

The plan was reviewed before design work by reading and by arithmetic, and again later against the specification.
Each finding below has a failing case, a fix and the run that shows it. "Runs" says whether that run exists and is
part of ``make ci`` now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R1
     - Back-to-back reads at ss with slow passives: the Strobe RC has not discharged in the low phase, so the
       second Strobe fires about 1 ns early with 50 to 75 mV on the bitlines.
     - high
     - An NMOS across each cap_cmim discharges it while CLK is low. Every pulse ends 0.5 ns before the falling
       edge at ss.
     - ``pulse_gen_cycles`` (row ``pulse_gen_repeat``, ten cycles at ss), ``strobe`` (row ``strobe_repeat``,
       back-to-back reads at every corner), ``function`` at every corner
     - yes
   * - R2
     - A constant-current bitline model reads 25 to 30% high at ff and 15 to 20% high at tt, since the pass gate
       leaves saturation.
     - high
     - The model integrates C dV/dt = -I(V, V_WL) with I from a DC sweep of one cell at the same corner, and
       the sense node as a second node that the isolation connects only while it conducts.
     - ``tests/test_model.py`` (flat current, current that stops at 0 V, current linear in V), the ``model``
       bench at every corner (row ``model_agreement``)
     - yes
   * - R3
     - The function run with flip-flop registers passes the 30-minute run limit at every corner.
     - high
     - Input latches in place of flip-flops, sg13g2_inv_1 DOUT loads, no idle cycles between phases, and
       ``minutes = 60`` on the function, power and leakage benches.
     - device count and per-corner run time of ``function``, recorded in the README
     - yes
   * - R4
     - The drawn column was not a listed cell, so the access row could never be judged extracted.
     - medium
     - The column is listed in ``[library]``. It gets its layout and ``parasitics = "c"`` once drawn.
     - ``access`` on the extracted column
     - yes
   * - R5
     - A systematic offset of -20 mV with 8 mV sigma gives mean plus 3 sigma of +4 mV although reads of one
       polarity fail.
     - medium
     - The offset bench prints the signed offset and never lists it in ``as_printed``, so the row holds
       \|mean\| + 3 sigma.
     - ``tests/test_offset.py`` (planted +25 mV and -25 mV shifts), ``offset`` with 30 samples
     - yes
   * - R6
     - At ss the isolation closes after Strobe fires, so the latch drives the bitline capacitance.
     - low
     - SensePulse ends before Strobe at every corner, 0.15 ns before it at tt.
     - row ``isolation_before_strobe`` from ``function``, and ``strobe`` prints the same separation
     - yes
   * - R7
     - At fs, 125 C, after a read and a write of the opposite data, the floating sense nodes regenerate toward
       the written bitline and the output latch takes the written bit.
     - medium
     - The sense nodes set or reset the output latch only while STB is high.
     - ``hold`` (row ``dout_hold``) at fs and ff, 125 C
     - yes
   * - R8
     - The power split left out the register clock energy and the crowbar current of slow RC edges.
     - low
     - 110 uW clock and latches, 170 uW generators, 30 uW decoder, 60 uW bitlines, 40 uW sense path.
     - ``power`` at tt, macro supply alone
     - yes
   * - R9
     - 1 uA over 256 cells left nothing for the periphery.
     - low
     - The periphery takes three quarters of the 1 uA, the cell is aimed at 1 nA.
     - ``leakage`` at ff, 125 C
     - yes
   * - C1
     - A decoder that ignores one address bit maps two addresses of equal parity to one row, and the
       checkerboard still reads back without error.
     - high
     - The function check also requires the addressed word line to rise and the other 15 to stay low in every
       cycle, and counts each violation as a bit error.
     - ``function`` (``tests/test_function_check.py`` plants the alias)
     - yes
   * - C2
     - Isolation closes before Strobe, so the amplifier receives a smaller differential than the bitlines
       carry at Strobe.
     - medium
     - The strobe bench also prints the sense-node differential as Strobe starts, held to 80 mV by a row of
       the project's own. The model's failure prediction compares the sense-node differential, not the
       bitline's, with the sampled offset.
     - row ``sense_differential`` from ``strobe``; ``model`` prints both differentials beside those of the
       same read on the transistors
     - yes
   * - C3
     - Inputs latched by transparent-low latches behind the clock buffer need a positive hold time, which no
       bench measures, while every bench changes inputs at the falling edge.
     - medium
     - Setup and hold of ADDR, DIN, RDEN and WREN are measured against CLK at every corner, with every input
       driven through a kit inverter. The hold time must stay below the least clock-to-Q of a kit
       sg13g2_dfrbp_1 on the same clock in the same bench.
     - ``setup_hold`` (row ``input_hold``), ``tests/test_setup_hold.py``
     - yes
   * - C4
     - The second of two reads of the same cell cannot move DOUT, so a last-wrong-time measure passes whatever
       the access time.
     - medium
     - DOUT is first set to the opposite value by a read of another cell. Each timed read must produce a DOUT
       edge in the expected direction, for both data values, after a write and after a read.
     - ``access`` (``tests/test_sequences.py`` checks that every timed read moves DOUT)
     - yes
   * - D1
     - After a read that leaves S at 0 V, the next Precharge (0.39 ns at ss with fast passives) restores S only to
       0.58 V. The isolation then dumps the imbalance onto the bitlines, and at ss with fast passives every read
       of data opposite to the last one fails.
     - high
     - The sense nodes are precharged and equalised by SPRE_N, which is low while CLK is low as well as during
       Precharge (AND of CLK and the Precharge generator's output, in the timing block).
     - row ``sense_restore`` (largest \|S - SB\| as the isolation opens, every read) from ``strobe``; corner
       ``ss_bcs`` in the configuration, so that ``function``, ``strobe`` and every row without corners of its
       own also run at ss with fast passives
     - yes
   * - D2
     - The strobe and access benches measured differentials and times but never DOUT, so the failing reads of D1
       passed.
     - high
     - Every read of every column bench compares DOUT with the written data just before the next edge. The
       count of wrong reads is a figure held to 0.
     - rows ``read_data_strobe``, ``read_data_access`` and ``read_data_write`` at every corner, ``read_data_hold``
       at the corners of ``dout_hold``; ``tests/test_read_measures.py``
     - yes
   * - D3
     - In a write the word line rose 0.22 ns before WritePulse at ss and fs, -40 C, so the cell first read and the
       bitline that must end high fell to 0.33 V.
     - low
     - The WritePulse delay section now equals the EnableWL one (31.8 um of rppd on the same capacitor), so
       WritePulse rises with EnableWL and ahead of the word line at every corner. Its width section was lengthened
       so that it still ends where it did.
     - ``write`` prints ``write*_wrp_before_wl_ns`` and ``high_bitline_min_v``; row ``precharge_before_write``
       from ``function``
     - yes
   * - D4
     - On a fresh machine ``make test`` had no pytest, and ``bash .ci/run`` made a virtual environment that the
       Makefile did not use.
     - medium
     - The Makefile makes and uses ``build/venv``, and puts it first on the path of every bench script that
       signoff starts. ``.ci/run`` calls ``make setup``, ``make test`` and ``make signoff``.
     - ``bash .ci/run`` on a fresh clone with an empty HOME
     - yes
   * - D5
     - Stability and start-up were not addressed.
     - low
     - The macro has no feedback amplifier and no self-biased block, so neither applies. The README says so.
     - none needed
     - yes
   * - E1
     - A memory that reads 16'bx at one address passes the march: the controller compared with ``!=``, an unknown
       comparison is not true, and BIST_PASS ended high.
     - medium
     - The read check uses ``!==``, so an unknown bit fails in simulation. Synthesis reads it as ``!=``, so the
       netlist is unchanged.
     - ``march`` bench cases ``unknown_read_a9`` (BIST_PASS low, BIST_ADDR 9) and ``floating_read_w2b6``
       (BIST_ADDR 2), row ``march_bench``
     - yes
   * - E2
     - With backgrounds 0000h and 5555h every pair of bits at even distance is written alike, so idempotent and
       state coupling inside a word at distance 2, 4 or 8 went undetected (two listed misses).
     - medium
     - Five backgrounds, 0000h, 5555h, 3333h, 0F0Fh and 00FFh, each with its complement: 800 operations.
     - ``march`` bench: 60 intra-word cases at distances 2, 4 and 8 in both directions and 10 at distance 1, all
       detected; the two former misses left ``signoff/pending``; rows ``flow_*`` met in the CI run of d67be0c
       (no violation, setup slack 1.87 ns, hold slack 0.059 ns)
     - yes
   * - E3
     - Every deck ramped the supply with CLK low; with CLK high through the ramp a run stopped with 'timestep
       too small' in the clock buffer.
     - medium
     - A ``power_up`` bench holds CLK high through the ramp, then runs the two idle cycles, a write and a read of
       both values. It runs trapezoidal steps at reltol 1e-3 with KLU and gmin at 1e-15
       (Design notes, Power-up with CLK high stopped in the clock buffer).
     - ``power_up`` at every corner, row ``power_up_reads``
     - yes
   * - E4
     - The input pair drawn AABBBBAA with one dummy at each end put every finger of one device at the strip ends
       and 1.37 um from the NWell edge of the restoring pair, so strip-end and well-edge stress did not cancel.
     - low
     - The pair is drawn as a cross-coupled quad: AABB beside BBAA in two strips that end on TAIL, so each device
       has one finger pair at each strip end and the two share one centroid. Two dummy gates lie past each strip
       end on field oxide, because dummies on the diffusion, which LVS only drops when they sit on TAIL, slowed
       the sense-node precharge (48 to 58 mV short at ss). The NWell edge is 3.54 um from the nearest input gate.
       ABBAABBA in one strip was not drawn: with shared diffusion it puts A's drain on both strip ends, with three
       drain diffusions on S against two on SB. The datasheet gives the stress offset as an estimate.
     - column configuration (DRC clean, LVS match, row ``column_read``); row ``sense_offset``
     - yes
   * - E5
     - The crossing of slow, cold transistors with fast passives had not been run.
     - low
     - ss, 1.0 V, -40 C with bcs passives is a crossing of ``make crossings`` and of its table in the notes.
     - ``make crossings`` on 02e6dba: every block works at ss, 1.0 V, -40 C with bcs passives; ``setup_hold``
       there ran in a second run (Design notes, Crossings)
     - no, outside CI
   * - E6
     - This table gave the WritePulse and EnableWL delay sections as 38.2 um; both are 31.8 um. The datasheet did
       not say that the input hold margin at ff is 64 ps and that no timing view carries it.
     - low
     - Both corrected; the datasheet states the margin and that the macro has no timing view.
     - reading of this table (D3) and of the datasheet (Setup, hold and access)
     - yes
   * - E7
     - The tests of the access and read measures skipped when ngspice was missing and the layout-rule tests when
       KLayout was missing, so ``make test`` passed with those checks not run.
     - medium
     - The tests call ngspice and import KLayout directly, so a missing tool fails them.
     - ``make test``
     - yes
   * - E8
     - At ss with fast passives the whole macro lost reads with mismatch: Strobe ended before the output latch flipped.
     - high
     - Word-line driver sized for its extracted load, output-latch inverters and stacks widened.
     - rows ``macro_read_cold``, ``macro_read_mismatch``
     - yes
