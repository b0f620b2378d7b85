Co-simulated calibration
========================

The calibration row of the specification is checked on the whole circuit at transistor level with steer_cal
acting. steer_cal (rtl/steer_cal.sv) is compiled by Verilator into a shared library that ngspice's d_cosim code
model runs beside the transistors. Its outputs reach steer_dac's calibration ports through the kit buffers of
benches/steer_harness.spice, and DECISION comes back through an XSPICE bridge. The bench calibrates MSB unit 0,
both passes, while the other six units hold their preset code 8, and stops once unit 0's code is stored. Its
stored code must lie within one trim step of the code that the model's search (model/search.py) finds on the
same devices.

Logic interface
---------------

The d_cosim shim of Verilator reads a vector port with an int shift, so no port may be wider than 31 bits.
rtl/steer_cal_cosim.sv wraps steer_cal in three vector ports, and benches/cal_logic.spice wires them to the
bridges.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Bits
   * - inputs[2:0]
     - input
     - {decision, rst_n, cal_clk}
   * - controls[11:0]
     - output
     - {cal_done, strobe, bypass_n, swap, cal_mode, sel[6:0]}
   * - trim[27:0]
     - output
     - trim[27:0], unit k on bits 4k+3 to 4k

Verilator's header lists controls before trim, and d_cosim takes each vector from its MSB, so the pins of the
d_cosim instance run inputs[2] to inputs[0], then controls[11] to controls[0], then trim[27] to trim[0]. Each run
of the bench prints the port order from the generated header (build/cosim/steer_cal.h), refuses any other order,
and then checks the wiring with a walking one. A test module with the same ports (benches/cosim/walk.sv) raises
one output bit on each CAL_CLK edge, clears them all while RST_N is low and inverts them all while DECISION is
high. The bench reads the 40 bridge outputs by their node names and fails unless each bit reaches its own pin.

The bridges and the model run with explicit delays, because the XSPICE defaults of 1 ns would skew the strobe.

.. list-table::
   :header-rows: 1

   * - Element
     - Setting
   * - adc_bridge (CAL_CLK, RST_N, DECISION)
     - thresholds at 0.4 and 0.6 of VDD, 1 ps delay
   * - d_cosim
     - 300 ps from input to output, about a kit flop's delay
   * - dac_bridge (40 outputs)
     - 0 to VDD, 100 ps edges, into the harness's kit buffers

Testbench
---------

benches/calibration.py writes two decks from one netlist, runs them with ngspice and prints the figures. The
netlist holds steer_dac in steer_harness with CLK stopped, D at code 0, FSTRIM at code 16 and IOUT held at 2.0 V
through 1 kOhm. CAL_CLK (2 MHz) and RST_N come from sources through kit buffers. The run starts from an operating
point with RST_N high, because the Verilated flops take their asynchronous reset only on a falling edge. RST_N
then falls at 20 ns and rises at 100 ns.

steer_cal waits WAIT_CYCLES rising edges of CAL_CLK after RST_N rises. The product keeps the default of 32. The
bench's model is built with ``-GWAIT_CYCLES=16`` (``make cosim``, variable COSIM_WAIT), so unit 0 is selected
and the six other units are parked 1.25 us into the run, its first strobe comes at 9.5 us and its code is stored
at 17.75 us. The run stops 0.3 us later. A wait of 16 cycles is the shortest in steps of the plan's timing that
covers the recovery of the bias after the units are parked (below).

One extra unit cell (a w=1 l=15 nfet_01v8 source under its own w=1 l=1 cascode, on VBN and VCN) follows the DUT
in the netlist, so that the DUT draws the same mismatch as in the other benches. The seed chooses its drain, so
that a stuck decision, which stores code 8, cannot pass.

.. list-table::
   :header-rows: 1

   * - Mismatch sample
     - Extra cell on
     - Expected code
   * - 1 (odd, or no mismatch)
     - unit 0's cascode drain (CM0), 1 LSB too large
     - near 4
   * - 2 (even)
     - the reference bus (DMPB)
     - near 12

Model code
----------

ngspice draws mismatch in netlist order, so the model's code is measured in a second deck that holds the same
devices in the same order, with the d_cosim instance and its bridges replaced by DC sources on the harness inputs.
That deck runs the search of model/search.py on static inputs. Each trial sets unit 0's trim code and the pass,
takes an operating point and strobes the comparator once, so the decision sees the settled sense input. Each
trial records the code read back on the DAC's own TRIM pins, the decision, both sense voltages below VDUMP with
their difference, and the VDUMP pin current. The two dump currents (unit 0 on DMPM, the reference on DMPB) come
from these readings alone, because a drawn cascode_bias renumbers its devices. In pass A the loads carry
V_A = I_M R_A and V_B = I_B R_B, and in pass B V_A' = I_B R_A and V_B' = I_M R_B, so the ratio of the loads is taken
from code 8 in both passes and the VDUMP pin current gives the sum of the two currents. The bench then runs ``search.calibrate`` on the
recorded decisions, and fails if the search asks for a code that was not strobed.

The same trials give the analog figures: unit 0's error against the reference at code 8, the code at which the
two currents balance, the two sense loads, and the bracket of the comparator offset that the eight decisions
allow.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - code_error_steps
     - absolute difference of the co-simulated and the model's stored code (the calibration row, at most 1)
   * - cosim_code_a, cosim_code_b, cosim_code
     - co-simulated pass codes, decoded from the trim pins and the decision at each strobe, and the stored code
   * - model_code_a, model_code_b, model_code
     - the same from the static trials
   * - unit0_error_lsb
     - unit 0 less the reference at code 8, in 250 nA LSB
   * - balance_code
     - trim code at which unit 0 equals the reference, interpolated between the strobed codes
   * - offset_mid_mv
     - middle of the comparator offset bracket
   * - load_mismatch_pct
     - sense load A over load B, less one
   * - unit0_code8_ua, unit0_code8_cosim_ua
     - unit 0 at code 8 in pass B, measured and co-simulated
   * - unit0_minus_reference_na, unit0_minus_reference_cosim_na
     - unit 0 less the reference at code 8 in pass B, measured and co-simulated
   * - wait_cycles
     - WAIT_CYCLES of the Verilated model

The bench also checks that steer_cal stores the rounded mean of its two pass codes and that the six waiting units
keep code 8.

Running it
----------

Build the Verilated model and the walking-one module, then run the bench at one corner. The row has two mismatch
samples, so each corner runs twice::

    make cosim
    signoff sim signoff/steer.toml calibration --corner tt

``make cosim`` needs Verilator and a C++ compiler, and writes build/cosim/. ``make signoff`` depends on it.

Results
-------

The table holds the figures of ``signoff sim signoff/steer.toml calibration`` at each corner, on the schematic
with the drawn unit_array from its merged extraction. These runs were made with a wait of 3 cycles and CAL_MODE
raised at the end of the wait, before the change described under the bias disturbance below. The figures of the
committed bench are those of the sign-off run in the README. The offset bracket is the
range of comparator offset that the eight static decisions allow. CPU time is ngspice's, measurement deck plus
co-simulation, and the whole run is a few seconds longer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Co-simulation, A B stored
     - Model, A B stored
     - code_error_steps
     - unit0_error_lsb
     - Offset bracket
     - CPU time
   * - tt
     - 1
     - 4 6 5
     - 4 6 5
     - 0
     - +0.702
     - -0.23 to +1.30 mV
     - 61 + 106 s
   * - tt
     - 2
     - 11 13 12
     - 11 13 12
     - 0
     - -1.165
     - +2.10 to +3.73 mV
     - 63 + 103 s
   * - ss_cold
     - 1
     - 4 6 5
     - 4 6 5
     - 0
     - +0.719
     - -0.09 to +1.42 mV
     - 67 + 83 s
   * - ss_cold
     - 2
     - 11 13 12
     - 11 13 12
     - 0
     - -1.142
     - +1.93 to +4.71 mV
     - 61 + 89 s
   * - ff_hot
     - 1
     - 3 6 5
     - 4 6 5
     - 0
     - +0.700
     - -0.21 to +1.03 mV
     - 63 + 91 s
   * - ff_hot
     - 2
     - 11 14 13
     - 11 14 13
     - 0
     - -1.180
     - +2.91 to +5.05 mV
     - 61 + 86 s

Every run meets the row. Sample 1 stores 5 and sample 2 stores 12 or 13, as the extra cell asks.

Unit 0 at code 8 in the two netlists
------------------------------------

Both netlists must draw the same mismatch. The log prints unit 0's current and the reference at code 8 from each.
The co-simulation takes them in the settling cycles of pass B, 4 to 5.5 us after CAL_MODE rose, where every source
still sits about 0.3 % under its settled current (see below). Their difference carries the mismatch and agrees
within 1.5 nA, against a spread of several hundred nA between the two samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Measured, unit and reference
     - Co-simulated, unit and reference
     - Difference, measured and co-simulated
   * - tt
     - 1
     - 32.3623, 32.1868 uA
     - 32.2587, 32.0844 uA
     - +175.5, +174.3 nA
   * - tt
     - 2
     - 32.1778, 32.4690 uA
     - 32.0429, 32.3335 uA
     - -291.2, -290.6 nA
   * - ss_cold
     - 1
     - 32.3399, 32.1602 uA
     - 32.2350, 32.0567 uA
     - +179.7, +178.3 nA
   * - ss_cold
     - 2
     - 32.1568, 32.4424 uA
     - 32.0245, 32.3097 uA
     - -285.6, -285.2 nA
   * - ff_hot
     - 1
     - 32.4116, 32.2365 uA
     - 32.2885, 32.1142 uA
     - +175.1, +174.3 nA
   * - ff_hot
     - 2
     - 32.2225, 32.5174 uA
     - 32.0606, 32.3544 uA
     - -294.9, -293.8 nA

Bias disturbance when CAL_MODE rises
------------------------------------

When CAL_MODE rises and six units are parked, their source stacks collapse, and the extra gate charge pulls VBN
down, so the current of every source drops by about 45 % and recovers over about 6 us. The first version of
steer_cal raised CAL_MODE at the end of its wait, and with the bench's wait of 3 cycles the reference on DMPB fell
from 32.18 uA to 17.65 uA and was still 27.68 uA at the first strobe, 1.75 us after the edge (tt, sample 1). Unit 0
and the reference fall together, so their ratio holds, but at ff_hot in sample 1 pass A moved by one code
(co-simulation 3, model 4). The stored codes still agreed.

steer_cal now selects unit 0 and raises CAL_MODE at the start of its wait, so the wait covers the recovery. In the
run with a wait of 16 cycles (``make cosim COSIM_WAIT=16``, then ``signoff sim signoff/steer.toml calibration
--corner tt --samples 2``), DMPB read 32.18 uA before the edge, 18.07 uA 0.2 us after it, 31.52 uA after 4 us,
32.11 uA after 6 us and 32.20 uA at the first strobe. Both samples stored the model's codes in both passes (4 6 5
and 11 13 12), and each run took about 164 CPU seconds. When the selection moves from one unit to the next, one
unit is parked as another is released, so their gate charges largely cancel.

Simulator settings and CPU time
-------------------------------

Both decks run at ``reltol`` 1e-4 with KLU. ngspice lowers ``trtol`` from 7 to 1 once XSPICE devices are present,
which takes several times the time steps around each strobe. The co-simulation sets it to 20 with
``set xtrtol=20``, and the static trials use ``trtol`` 40, because their inputs come from the operating point and
their transient only has to regenerate the latch. The six runs of the table were also made with the co-simulation
at ``trtol`` 7, and stored the same pass and stored codes at every corner and sample, with unit 0 less the
reference within 0.1 nA of the figures above.

Halving ``reltol`` to 5e-5 in both decks (``CALIBRATE_RELTOL=5e-5``) at tt leaves the codes of both samples
unchanged (4 6 5 and 11 13 12, co-simulation and model alike), and unit 0 less the reference in the
co-simulation stays at +174.31 and -290.58 nA. That run took 53 + 96 and 58 + 95 CPU seconds.

The budget is 300 CPU seconds a run, and each run of the table took 147 to 167 s, all but a few seconds of it in
ngspice. Each run parses the netlist twice (about 20 s each). The eight static trials take 6 to 8 s each, an
operating point of 2.7 s and about 100 time steps of strobe. The co-simulation of 11.55 us takes about 1,900
accepted time steps, of which each strobe with its trim edge takes about 110 and each quiet CAL_CLK edge about 12.
The same run costs up to a half more on a machine with six other simulations running: at ``trtol`` 7 the runs took
215 s with three others running and 304 to 354 s with six.

All seven units
---------------

``make calibrate-all`` runs the same bench with CALIBRATE_UNITS=7 at tt, both mismatch samples. The harness is
then benches/steer_harness_trim.spice, which buffers all 28 trim bits from the logic, and the run lasts until
CAL_DONE rises, 71.25 us after the start. The static trials of unit k hold the other units at code 8. In sample 2
the extra cell sits on the reference bus, so every unit is 1 LSB short of it.

The table holds the run of build/calibrate-all, made before the co-simulation's ``trtol`` went from 7 to 20. Its
bench first stopped on the strobe of unit 0 that falls as SEL1 rises, and the figures come from the same
waveforms and trials decoded again with ``benches/calibration.py --decode`` after that was mended.

.. list-table::
   :header-rows: 1

   * - Unit
     - Sample 1, co-simulation A B stored
     - Sample 1, model A B stored
     - Sample 1, unit error at code 8
     - Sample 2, co-simulation A B stored
     - Sample 2, model A B stored
     - Sample 2, unit error at code 8
   * - 0
     - 4 6 5
     - 4 6 5
     - +0.716 LSB
     - 11 13 12
     - 11 13 12
     - -1.153 LSB
   * - 1
     - 7 10 9
     - 7 10 9
     - -0.212 LSB
     - 11 12 12
     - 11 13 12
     - -1.035 LSB
   * - 2
     - 8 10 9
     - 8 10 9
     - -0.346 LSB
     - 12 14 13
     - 12 14 13
     - -1.276 LSB
   * - 3
     - 6 8 7
     - 6 8 7
     - +0.174 LSB
     - 11 12 12
     - 11 12 12
     - -0.997 LSB
   * - 4
     - 7 9 8
     - 7 9 8
     - -0.001 LSB
     - 12 13 13
     - 12 13 13
     - -1.251 LSB
   * - 5
     - 8 10 9
     - 8 10 9
     - -0.345 LSB
     - 11 12 12
     - 11 13 12
     - -1.024 LSB
   * - 6
     - 7 9 8
     - 7 9 8
     - -0.000 LSB
     - 11 13 12
     - 11 13 12
     - -1.115 LSB

Every unit of both samples stores the model's code (worst code error 0 steps). Two passes differ by one code
(sample 2, units 1 and 5, pass B), while the stored codes agree. The run took 1,455 CPU seconds for sample 1
(473 s of static trials, 982 s of co-simulation) and 1,622 s for sample 2 (690 and 932 s).
