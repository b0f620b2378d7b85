Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and had only the requirements and the
plan. They worked concrete cases by hand from the kit's model files; nothing was simulated. A second reading of the
plan added case S1. Each finding is listed with the test or run that covers it and how far that run covers it now.
"Covered" means the named bench runs in ``signoff run`` at every corner and its figure meets the limit; "partly"
means the bench runs but the figure or the part behind it is not complete; "not yet" means the part is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Parked MSB units held their switch gates at the drivers' raised low level, so both switches conducted
       0.3 to 20 uA into DMPM and OUTS, swamping the trim range.
     - serious
     - Park pulls both switch gates to VSS through devices of their own, with the driver's pull-down to the low
       level disconnected.
     - ``park`` bench (row ``park_leak``, at most 2 nA a unit); calibration acceptance run.
     - covered: park_leak met at every corner (0.12 nA at ff_hot, every unit parked); the co-simulated calibration stores the model's code within one step at every corner and seed
   * - R2
     - In pass B the loads are exchanged, so the comparator's sense inverts and the same search stores a code
       about one LSB short.
     - serious
     - The controller reads the decision XOR swap.
     - Logic bench case with offset in both passes; calibration acceptance run.
     - covered: the logic testbench holds the R2 case (pass codes 8 and 14, stored 11); the co-simulated calibration meets its row at every corner and seed
   * - R3
     - The calibration override sat in front of the retiming flops, so with CLK idle at start-up every unit
       stayed on DMPM and every trim ended at 0.
     - serious
     - The override (park, forced dump) acts in switch_driver after the retiming flops, as static levels.
     - ``park`` and ``sense`` benches run in calibration with CLK stopped; calibration acceptance run.
     - partly
   * - R4
     - A falling full-scale step turned the output cascode off, leaving a weak-inversion tail of 0.5 LSB at
       57 ns for 0.23 pF.
     - serious
     - A 62.5 nA keep-alive on OUTS at every code, and OUTS at most 0.15 pF.
     - ``settling`` bench in both directions at every corner, schematic now, extracted later.
     - partly: met on the schematic at every corner (52.5 ns worst); extracted run not yet
   * - R5
     - 0.5 LSB is 125 uV on a 2 V node, below ngspice's default tolerance.
     - serious
     - Each bench sets its own reltol and vntol; halving reltol must move the figure by less than a tenth of its
       limit.
     - The convergence runs recorded in doc/convergence.rst for settling, compliance and sense.
     - covered
   * - R6
     - The first decision came 1 us after RST_N, before VBN and the replica loop settled.
     - serious
     - The controller waits 32 CAL_CLK cycles (16 us); the start-up limit is 10 us.
     - ``startup`` bench from a supply ramp; logic bench checks the wait.
     - covered: start-up 3.9 us at worst; the testbench checks the 32-cycle wait, and the units are parked at its start so that it also covers the bias recovery (doc/calibration.rst)
   * - R7
     - No strobe or latch was defined for the decision, so the controller could sample during precharge.
     - moderate
     - An SR latch behind the StrongARM; strobe on the falling edge after a trim change; decision registered on
       the next rising edge.
     - Comparator block bench (decision and latch at +-0.1 mV); calibration acceptance run.
     - covered: the testbench checks the strobe 750 ns after each trim change and the decision on the next rising edge; the co-simulated calibration meets its row
   * - R8
     - Offset, load mismatch and unit error reached 6.4 mV sigma against a pass range of 15 mV.
     - moderate
     - Comparator offset sigma at most 2.5 mV, loads at least 2 um wide; the model draws both.
     - Seeded offset run of the comparator; the model's DNL row.
     - covered: offset sigma 1.76, 1.57 and 2.06 mV over 30 samples (row comparator_offset); the model draws the load mismatch and offset, and calibrated DNL is at most 0.354 LSB at the 99th percentile
   * - R9
     - At ff_hot with low resistors a 40 kOhm load gave 2.20 mV a step, and FSTRIM at code 0 shrank it below
       2 mV.
     - moderate
     - 44 kOhm loads; FSTRIM held at code 16 while calibrating.
     - ``sense`` bench (row ``trim_step``) at every corner; a run outside CI at FSTRIM 0 and 31.
     - covered: trim_step met at every corner and at the six crossings (2.30 mV worst, doc/crossings.rst);
       FSTRIM 0 and 31 at ss_cold and ff_hot in doc/crossings.rst
   * - R10
     - The CI time had no breakdown, and six co-simulated calibrations could take 4 to 15 minutes each.
     - moderate
     - A time table; long runs start first, from an operating point, with CLK stopped.
     - CI's wall time, recorded in the README.
     - covered: CI took 153 minutes of CPU time and 1,350 s of wall time on 8 cores; the table a bench is in the README
   * - R11
     - Each pass truncates, so the average of two passes sat half a step low.
     - minor
     - A half-step cell (31.25 nA) on DMPB during calibration, so the search rounds to nearest.
     - Logic bench and model test with a unit balancing between codes.
     - covered: the testbench and tests/test_search.py hold a unit between two codes, rounded by the half-step
   * - R12
     - A replica branch of a whole MSB unit on VDDH would take 106 uW alone.
     - minor
     - Replica branch of at most 4 uA.
     - ``power`` bench (row ``power``).
     - covered: the replica branch ran at 4 uA (69.1 uW in all at tt); it has since been replaced by the three drain_hold
       loops (T1 below), and the power row reads 208 uW at tt against 350 uW in the clean-clone run of 2b41770
   * - S1
     - A stuck comparator decision averages to code 8 over the two passes, and the model's code is 7 to 9 in
       most draws, so the calibration row would pass with a dead comparator.
     - serious
     - In the calibration acceptance run the tested unit is skewed by +1 LSB in one seed and -1 LSB in the other,
       so that the expected codes are near 4 and 12; the model applies the same skew.
     - Calibration acceptance run and model, both listed in signoff/pending until built.
     - covered: unit 0 carries one extra cell in seed 1 and the reference in seed 2, so the stored codes are 5 and 12 or 13; tests/test_search.py and the testbench show that a stuck decision stores 8
   * - Plan said
     - Simulation showed
     - Correction
     - Test or run, status
   * - One wide device a segment, W = n x W_unit
     - A w=126 l=15 device carries 35% more current per um than 1 um cells in the kit model
     - Every cell-based device is a kit device of w=1 with m and mult set to the cell count, and the drawn array
       has one w=1 device a cell
     - ``function`` (rows ``main_typ``, ``main``) and ``array`` (row ``msb_error``); covered
   * - About 30 pF on VBN (R6)
     - The array gates are 100 to 120 pF
     - None needed, VBN still settles within the 16 us wait
     - ``startup`` (row ``startup``); covered
   * - Every cascode source floats to 1.2 to 1.5 V at zero current
     - The idle dump cascode's source floated to about 1.75 V
     - A matched 62.5 nA bleed on each dump bus
     - ``headroom`` (row ``node_max``), in normal operation and in calibration; covered
   * - Strobe on the falling edge after a trim change, yet 500 ns of settling
     - The two cannot both hold, and the bare sense node carries about 1.0 mV rms of noise
     - Two CAL_CLK cycles a bit with the strobe 750 ns after the trim change, and a filter MIM on each sense node
     - ``sense`` (row ``sense_settle``) and ``sense_noise`` (row ``sense_noise``); covered: 0.058 step at ss_cold (worst) and 0.33 mV rms at ff_hot (worst, a .noise estimate), schematic
   * - Keep-alive 62.5 nA, half-step 31.25 nA
     - A stack of n unit cells carries about 0.92/n of a cell, so both are about 8% low (57 and 28 nA)
     - Kept, calibration absorbs it
     - The model and the calibration run; not yet

Review of the calibration timing, the drawn array and the model plan
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - A sense filter sized on a nominal 44 kOhm, without the node's own 0.35 pF, gives 198 ns at ss_cold and
       leaves 0.18 step at the strobe.
     - serious
     - The MIM is sized at ss_cold with every parasitic on the node drawn in the schematic.
     - Rows ``sense_settle`` and ``sense_noise`` at every corner.
     - covered: MIM of 2.5 pF, 156 ns at ss_cold with 0.32 pF of parasitics; settle error 0.017, 0.058 and
       0.003 step, noise 0.31, 0.30 and 0.33 mV rms at tt, ss_cold and ff_hot (schematic)
   * - F2
     - The installed co-simulation shim reads no bit above 30 of a port, so one 40-bit output vector of the
       calibration controller reads wrong.
     - serious
     - Every co-simulated port at 31 bits or fewer, checked with a walking one.
     - The co-simulated calibration run's log.
     - covered: the wrapper has ports of 3, 12 and 28 bits, and every calibration run prints the port order from the generated header and checks all 43 bits with a walking one
   * - F3
     - The CPU time of every run, with the flat extracted array doubling each whole-circuit step, overruns the
       180 minutes a CI run may use.
     - serious
     - Sign off on a merged extraction of the array with mult kept, and keep a time table in the README.
     - CI's time table in the README.
     - covered: CI took 153 minutes of CPU time, within the 180 allowed, with the merged extraction, KLU and shorter runs; the table a bench is in the README
   * - F4
     - A model fault planted in the drawn array's schematic only fails LVS, and no model figure moves.
     - moderate
     - Plant it in a block that stays schematic, such as the trim DAC.
     - The model fault run.
     - covered: the fault trim_bits_exchanged exchanges two trim cells of unit 3 in source_array, and moves calibrated DNL from 0.30 to 1.61 LSB at tt, failing spec:dnl
   * - F5
     - With mismatch off and a capacitance-only extraction, msb_error reads zero for any placement.
     - moderate
     - msb_error is kept as the row for count and wiring slips, and the map's centroid test holds placement.
     - ``array`` bench with the layout fault; tests/test_array_map.py.
     - covered: the planted centre_cell_slip reads 1.0 LSB at every corner and fails msb_error; the map test
       holds every centroid within half a pitch

Review of the finished specification
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The switch drains moved with the code, because each cascode's VGS follows its own current, and after a
       rising full-scale step the moved charge kicked VCN and VBN, so IOUT stayed 0.31 LSB short at ff_hot for
       about 2 us.
     - serious
     - Each cascode has its own drain_hold amplifier that holds its source at REF at every current
       (doc/failures/cascode_bias-moving-drains.md).
     - Row ``tail`` from the settling bench; ``agreement``.
     - covered: tail 0.023, 0.050 and 0.032 LSB at tt, ss_cold and ff_hot; agreement at most 0.064 (clean-clone CI run of 2b41770, every corner and seed) LSB
   * - T2
     - The settling bench took its final value 300 to 350 ns after each edge, before the bias had recovered.
     - moderate
     - Each step is held 5 us with CLK stopped, the band is taken against the mean of the last 300 ns of the
       hold, and the same run prints the tail.
     - ``settling`` bench.
     - covered: settling 44.4, 55.0 and 40.9 ns at tt, ss_cold and ff_hot
   * - T3
     - At ss_cold the falling switch gate nearly stalled, so both switches of an MSB unit shared its current
       for about 10 ns.
     - moderate
     - Each gate falls through low-threshold devices, one of them held by the other gate, so the pair still
       crosses high.
     - Rows ``switch_transition`` and ``switch_crossing`` from the switch_transition block bench.
     - covered: 0.42, 1.31 and 0.29 ns (at most 2 ns) and crossing margins 0.255, 0.249 and 0.295 V at tt, ss_cold and ff_hot
   * - T4
     - The model bench takes its comparator noise from a table typed in from an earlier CI run.
     - moderate
     - The model bench runs its own .noise at its corner.
     - The model bench's log.
     - covered: the model bench's noise deck builds the calibration state from the blocks and reads 0.317,
       0.300 and 0.348 mV rms at tt, ss_cold and ff_hot, the sense_noise bench's figures to the last printed
       digit; the table is gone
   * - T5
     - The model's comparator offset sigma from six copies reads about half the comparator_offset row.
     - minor
     - At least 30 copies, or the cause shown by a run.
     - The model bench; a recorded model run.
     - covered: six copies were too few to pin a sigma, and samples 1 and 2 drew the same devices at every
       corner (doc/failures/model-comparator-offset.md). The bench now runs 30 copies, each in its own deck with
       its own seed, and reads 1.59/1.52, 1.50/1.40 and 1.78/1.76 mV (samples 1/2) against the row's 1.76, 1.57
       and 2.06 mV. A model run with the row's sigma moved dnl_p99 by at most 0.0012 LSB and inl_p99 by -0.008
       to +0.012 LSB
   * - T6
     - The README said that signoff labels rows "on the schematic" although their netlists hold the extracted
       array.
     - minor
     - The README says which blocks each row simulates extracted, and why signoff's label differs.
     - README.
     - covered
   * - T7
     - The transition charge of the moving drains took the transistor sine to 63.3 dBc at tt (60.7 at ff_hot),
       and the model has no term for it.
     - serious
     - The circuit fix of T1; the model carries the step charge of its own block runs (model/dynamics.py).
     - ``make sine`` (doc/sine.rst); rows ``sfdr_234k``, ``sfdr_1m`` and ``dynamic_agreement``.
     - covered except the CI row: the transistor sine gives 72.79, 72.87 and 72.92 dBc at tt, ss_cold and ff_hot from the period
       averages. The model's step charge comes from its block runs at each corner, and its SFDR of the averages
       lies within 0.41 dB of make sine at 50 kHz, 234.4 kHz and 1.016 MHz at every corner. In CI the agreement
       bench holds the model's period averages against the transistors' (row ``dynamic_agreement``), which
       stays open at 0.91 LSB at ss_cold against 0.5 LSB, because the nominal step charge cannot follow each
       mismatch draw's switch timing (doc/failures/agreement-dynamic-mismatch.md)

Review of the plan after the specification
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - The bias memory could not explain the agreement miss at ss_cold, sample 1.
     - serious
     - Reproduce the split before the circuit change, and judge the fix by readings after fast steps.
     - Runs recorded in doc/failures/agreement-bias-kick.md.
     - covered: held codes agree within 0.007 LSB and the fast reading misses by 0.352 LSB; the cause was the
       stalled falling gate of T3 with VLOW not yet recovered, not the bias. After both fixes agreement reads
       each code 100 to 138 ns after the previous one and meets the row at every corner and seed
   * - G2
     - A tail row on both steps would fail for the keep-alive tail of OUTS after the falling step.
     - serious
     - The tail row holds the rising step; the falling tail stays under the settling row.
     - ``settling`` bench.
     - covered: the falling step's tail from 100 ns is printed (0.41 to 0.43 LSB) and stays inside the settling band
   * - G3
     - The agreement, calibration and park benches read device currents inside blocks that will be drawn.
     - serious
     - Readings from the IOUT pin at isolating codes, node voltages and pin currents.
     - Each bench.
     - covered: no bench reads a device inside the IP; agreement takes its segment currents from seven isolating
       codes, calibration its dump currents from the sense nodes and the VDUMP pin, park its leakage at
       switch_driver's DMPM pin
   * - G4
     - CI had 27 of its 180 CPU-minutes left.
     - serious
     - Time every addition and list it with the savings.
     - The README's CPU table from the clean-clone run.
     - covered: the clean-clone CI run took 124 CPU-minutes, and the README lists each bench and what each change cost or saved
   * - G5
     - A falling gate judged against a fixed level measured VLOW's own recovery.
     - moderate
     - The falling gate is judged against VLOW at the same instant.
     - ``switch_transition`` bench.
     - covered
   * - G6
     - switch_driver and cascode_bias keep estimated wire loads inside their subcircuits, which fail LVS once
       drawn.
     - minor
     - Move them to the level above when each block is drawn.
     - LVS of each drawn block.
     - covered: both subcircuits hold devices only and match their layouts in LVS (signoff/switch_driver.toml
       and signoff/cascode_bias.toml). The runs between blocks are capacitors in steer_dac and in the block
       benches that wire blocks as steer_dac does. Every configuration that simulates either block simulates
       its extraction, so no run needs the old estimates; a run with ``--schematic`` has no wiring inside
       these two blocks

Review after the held drains
----------------------------

Drawing the output path answers H1, H3 and H5 of this review, the model's step charge answers H2 and H4, the output zero's shunt answers H6, and the datasheet's wait after CAL_DONE answers H7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - On a clean machine with the tools and the kit, the README's two commands failed: a test of the sine
       bench needs matplotlib, which requirements.txt did not list, so 1 of 194 tests failed and ``.ci/run``
       exited 2. CI had passed only where matplotlib was already installed.
     - serious
     - requirements.txt lists every package that the project imports: pytest, numpy, matplotlib, and klayout
       for the layout scripts.
     - ``.ci/run`` on a clean clone with nothing installed beyond the tools, the kit and the README's commands.
     - covered: with matplotlib, klayout and pytest removed from the machine's python3, ``.ci/run`` on a clean
       clone of commit 56a112c with an empty HOME installed them from requirements.txt, passed 268 tests and
       ended every configuration with SIGNOFF PASS
   * - H2
     - A 50 kHz record of 200 samples sits at its quantisation limit at every corner, so it cannot tell a model
       with no dynamic term from a good one, while bioimpedance spectroscopy excites up to about 1 MHz, where a
       sample carries steps of up to 350 LSB.
     - serious
     - Coherent records at 234.4 kHz and 1.016 MHz with the residue beyond a two-tap linear response, and a
       model with a step charge from its own block runs, held to them.
     - ``make sine`` at every corner (doc/sine.rst); the model bench's ``residue_1m_dbc``; tests/test_sine.py and
       tests/test_dynamics.py.
     - covered except one figure: the model's largest residue harmonic lies within 1.0 dB of make sine at
       1.016 MHz at every corner and at 234.4 kHz at tt and ff_hot, and 5.0 dB low at 234.4 kHz and ss_cold
       after three recorded attempts (open in signoff/pending)
   * - H3
     - Drawing spends margins that are already small: settling 55.0 ns at ss_cold against 60 ns, outs_cap
       0.142 pF against 0.15 pF with 35 fF of estimated OUTS wiring.
     - moderate
     - An OUTS wiring budget of 35 fF set before drawing (switch_driver 20 fF, cascode_bias 10 fF, 5 fF for the
       run between them) and checked on each block's first extraction (doc/layout.rst).
     - outs_cap and settling with the output path extracted.
     - covered: the drawn OUTS carries 15.99 fF in switch_driver and 13.80 fF in cascode_bias. outs_cap reads
       0.122, 0.132 and 0.114 pF and settling 38.9, 54.6 and 38.0 ns at tt, ss_cold and ff_hot, with the
       zero resistors that the drawn array's wiring and the low codes made necessary
       (doc/failures/cascode_bias-array-wiring-phase.md, doc/failures/cascode_bias-low-code-phase.md)
   * - H4
     - After a falling full-scale step IOUT stays about 0.4 LSB off from 100 ns for about 0.5 us at ff_hot,
       while the keep-alive recharges OUTS.
     - minor
     - None in the circuit; the model's falling charge H_fall carries the part of the tail in the sample of each
       step.
     - The model against the records of H2.
     - covered: at ff_hot the model's residue lies within 0.3 dB of make sine at 234.4 kHz and 0.1 dB at
       1.016 MHz. What of the tail lands in later samples is left out, and the fit of the step run leaves
       0.036 LSB rms at ff_hot
   * - H5
     - The locked rows phase_margin and gain_margin named the replica loop, which is gone.
     - minor
     - Their about text names the cascode gate loops; the limits are unchanged.
     - ``signoff lock``.
     - covered: the project's copy equals the locked file, and the lock check passes in every configuration
   * - H6
     - Output loop under 60 degrees at codes 1 to 31 (45.3 at ff_hot).
     - serious
     - Zero resistor shunted by a pfet driven by the cascode's VGS.
     - ``stability``, double injection at nine codes.
     - covered (doc/failures/cascode_bias-low-code-phase.md)
   * - H7
     - IOUT runs up to 74% high for about 3.5 us after CAL_DONE, as the parked units are released.
     - moderate
     - The datasheet and README give the wait, 11 us after CAL_DONE.
     - ``benches/cal_handover.sp`` at three corners, outside CI.
     - covered by that run


Review of the modes
-------------------

The sine sequencer answers K3 and K4 of the review of the plan with its modes. K1, K2 and K5 follow with sleep.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - K3
     - A 70 dBc spur target for the sequencer's codes cannot hold at 1/2, 1/4 and 1/8 amplitude, nor at full
       scale with 12 phase bits or over a 2^16-sample record.
     - serious
     - Each AMP within 1 dB of ideally rounded codes of the same sine over a 2^18-sample record, with a
       quarter-wave table of 128 intervals interpolated over a 6-bit fraction (a 13-bit quarter index, 15 phase
       bits).
     - model/sine_sfdr.py and tests/test_sequencer.py; the logic bench.
     - covered except one figure: every AMP at the eight frequencies lies within -0.29 to +0.34 dB of the
       ideal codes (doc/sequencer.rst). At full scale the codes reach 69.76 dBc at 500 kHz and 69.09 dBc at
       1 MHz, where the ideal codes themselves read 69.55 and 69.11 dBc with that measure (open in
       signoff/pending)
   * - K4
     - Stopping or restarting the sequencer steps the output.
     - moderate
     - SEQ_BUSY selects the codes, ramps of one code a sample at start and end, SEQ_EN rising while busy
       continues the sine, AMP changes at a mid-scale crossing.
     - benches/sine_seq_tb.sv against model/sequencer.py, cycle by cycle (row ``seq_logic_bench``).
     - covered: 9,245 cycles with SEQ_EN falling and rising in a period and during both ramps, AMP changes at a
       peak and a trough, FREQ of 0, 1 and the largest word, and a reset in a period, 0 failures
