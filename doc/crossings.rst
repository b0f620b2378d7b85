Crossing runs
=============

The sign-off corners pair slow transistors with cold, low supplies and high resistors and capacitors, and fast
transistors with hot, high supplies and low ones. The specification's ranges allow other pairings (supplies
within 10%, 0 to 85 C, process tt, ss or ff, passives low or high). Each block's shortest bench has been run once
at six of these crossings, outside CI. Every block works at every crossing and meets its rows and targets there,
so no crossing needed a mend or a row of its own in signoff/steer.toml.

Every figure on this page is from the schematic (transistor level with estimated wire loads), with mismatch off, except those of the section Drawn output path, which simulate switch_driver and cascode_bias from their extractions.

Corners
-------

The crossings are the ``[[corner]]`` entries of benches/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA / VDDH
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62 / 2.97 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 / 2.97 V
     - 85 C
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62 / 2.97 V
     - 0 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 / 3.63 V
     - 85 C
     - high
   * - tt_cold
     - tt
     - 1.8 / 3.3 V
     - 0 C
     - typical
   * - tt_hot
     - tt
     - 1.8 / 3.3 V
     - 85 C
     - typical

Rerunning
---------

``make crossings`` reruns every bench at every crossing, two simulations at a time, and runs the cal_sense
benches last. It takes about 70 minutes of CPU time, most of it in the function bench, so about 35 minutes on
two cores. To rerun one bench at
one crossing, use for example::

    signoff sim benches/crossings.toml park --corner ff_hot_low

signoff prints a verdict beside each figure that has a row in benches/crossings.toml.

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Why this bench
   * - bias_mirror
     - mirror_block
     - operating points of the mirror with the source array, FSTRIM and trim sweeps
   * - cascode_bias
     - cascode_headroom_block, stability
     - cascode headroom at full scale and code 0, and the margins of the three drain_hold loops
   * - switch_driver
     - park, switch_transition
     - a static calibration state, 4 us of transient; every segment switching together in both directions
   * - source_array, unit_array, data_path
     - function
     - 16 codes clocked through the data path exercise every segment of the array, so one run serves three
       blocks; compliance would need a run of its own for the data path
   * - cal_sense
     - sense_block, comparator_block
     - trim step and input rating, and the decision for +-0.1 mV

Results
-------

The limit column holds the specification's limit where a row has one, and otherwise the block's own target from
the architecture. Each row was met at all six crossings. The cascode_headroom_block, stability, park and
switch_transition rows were rerun on the circuit with drain_hold and the low-threshold fall paths
(``signoff sim benches/crossings.toml cascode_headroom_block stability park switch_transition --corner ...``); the
other rows are from the earlier circuit, whose bias_mirror, cal_sense, source_array and data_path are unchanged. The
function bench was not rerun at the crossings after the change.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - tt_cold
     - tt_hot
   * - mirror_block fstrim_low_pct
     - at most -15 %
     - -16.61
     - -16.64
     - -16.59
     - -16.65
     - -16.63
     - -16.63
   * - mirror_block fstrim_high_pct
     - at least 15 %
     - 22.92
     - 22.93
     - 22.94
     - 22.94
     - 22.96
     - 22.93
   * - mirror_block fstrim_monotonic, trim_monotonic, cal_forces_16
     - 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - mirror_block unit_na
     - 250 nA
     - 250.37
     - 250.50
     - 250.16
     - 250.50
     - 250.23
     - 250.43
   * - mirror_block trim_low_lsb, trim_high_lsb
     - -2.0, +1.75 LSB nominal
     - -2.02, 1.71
     - -1.97, 1.67
     - -2.02, 1.72
     - -1.98, 1.67
     - -2.00, 1.70
     - -2.00, 1.69
   * - cascode_headroom_block dmpm_idle_v
     - at most 1.55 V
     - 0.733
     - 0.738
     - 0.727
     - 0.903
     - 0.812
     - 0.818
   * - cascode_headroom_block outs_code0_v
     - at most 1.55 V
     - 0.733
     - 0.738
     - 0.727
     - 0.904
     - 0.812
     - 0.818
   * - cascode_headroom_block fs_change_lsb
     - at most 0.5 LSB
     - 0.0016
     - 0.0016
     - 0.0021
     - 0.0006
     - 0.0011
     - 0.0010
   * - stability phase_margin_deg
     - at least 60 deg
     - 69.4
     - 73.0
     - 72.7
     - 72.1
     - 73.8
     - 71.6
   * - stability gain_margin_db
     - at least 10 dB
     - 29.2
     - 30.8
     - 28.3
     - 30.1
     - 31.6
     - 31.9
   * - park leak_na
     - at most 2 nA
     - 0.014
     - 0.095
     - 0.00077
     - 0.121
     - 0.00097
     - 0.037
   * - switch_transition transition_ns
     - at most 2 ns
     - 0.90
     - 0.47
     - 1.37
     - 0.29
     - 0.43
     - 0.42
   * - switch_transition crossing_margin_v
     - at least 0 V
     - 0.289
     - 0.306
     - 0.249
     - 0.296
     - 0.244
     - 0.298
   * - function inl16_lsb
     - at most 1 LSB
     - 0.123
     - 0.149
     - 0.097
     - 0.104
     - 0.099
     - 0.140
   * - function fs_error_pct
     - reported (held at tt only)
     - 0.265
     - 0.236
     - 0.205
     - 0.285
     - 0.221
     - 0.271
   * - sense_block trim_step_mv
     - at least 2 mV
     - 2.83
     - 2.86
     - 2.30
     - 3.25
     - 2.72
     - 2.84
   * - sense_block input_margin_v
     - at least 0 V
     - 2.04
     - 2.04
     - 2.04
     - 1.37
     - 1.70
     - 1.71
   * - comparator_block decision_pos, decision_neg
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - comparator_block decide_ns
     - at most 100 ns
     - 4.25
     - 3.63
     - 3.39
     - 2.78
     - 2.65
     - 3.30

Note that the trim range of unit 0 sits 2 to 5% short of the nominal +1.75 LSB at every crossing, as it does at
the sign-off corners (1.66 to 1.72 LSB), because a stack of n unit cells carries about 0.92/n of a cell. Calibration
absorbs this.

The passive crossings bound the sense step. Slow transistors with low resistors give the smallest trim step seen
anywhere, 2.30 mV at ss_cold_rc_low against 2.83 mV at ss_cold, and fast transistors with high resistors give the
largest sense-node swing, which leaves 1.37 V of input rating at ff_hot_rc_high as at ff_hot.

The cal_sense rows were rerun after the sense filter MIMs were added to cells/cal_sense.spice and
benches/comparator_block.sp was changed. The trim step (a DC figure) did not move, and the decision time moved by
less than 0.2 ns. A later change to those files needs these rows rerun.

Drawn output path
-----------------

After switch_driver and cascode_bias were drawn and each drain_hold gate MIM got its zero resistor, the two
blocks' benches and the cascode headroom bench were rerun at the six crossings with both blocks simulated from
their extractions (benches/crossings.toml lists their layouts) and the rest from their schematics:

::

   signoff sim benches/crossings.toml stability switch_transition cascode_headroom_block \
       --corner ss_hot_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high,tt_cold,tt_hot -j 2

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - tt_cold
     - tt_hot
   * - stability, phase margin
     - at least 60 deg
     - 64.2
     - 68.3
     - 66.4
     - 66.8
     - 68.1
     - 67.6
   * - stability, gain margin
     - at least 10 dB
     - 19.5
     - 19.3
     - 17.4
     - 18.7
     - 18.3
     - 19.8
   * - switch_transition
     - at most 2 ns
     - 1.11
     - 0.57
     - 1.75
     - 0.36
     - 0.53
     - 0.52
   * - switch_crossing
     - at least 0 V
     - 0.292
     - 0.306
     - 0.249
     - 0.297
     - 0.251
     - 0.297
   * - cascode_headroom_block, fs_change
     - at most 0.5 LSB
     - 0.0016
     - 0.0015
     - 0.0020
     - 0.0006
     - 0.0011
     - 0.0009
   * - cascode_headroom_block, outs_code0
     - at most 1.55 V
     - 0.737
     - 0.744
     - 0.730
     - 0.909
     - 0.816
     - 0.823

Every figure meets its limit. The slowest gate transition is at ss_cold with low passives, 1.75 ns, where the
sign-off corner ss_cold gives 1.65 ns on the same extraction.

The stability and cascode_headroom_block rows are from the circuit with the output zero's shunt, whose stability
bench opens the output loop by double injection at nine codes and the dump loops at three:

::

   signoff sim benches/crossings.toml cascode_headroom_block stability \
       --corner ss_hot_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high,tt_cold,tt_hot -j 4

The worst loop is the MSB dump loop at full scale at ss_hot_low, ff_hot_low, ss_cold_rc_low and tt_hot, and the
output loop at code 15 at ff_hot_rc_high and tt_cold. That run took 629 s of CPU time. The switch_transition rows
are from the layout before the shunt, since switch_driver did not change.

Sense bench at the FSTRIM extremes
----------------------------------

While calibrating, CAL_MODE forces the effective FSTRIM code in bias_mirror to 16, because trim codes are
current ratios and a low FSTRIM code would shrink the comparator input for one trim step. The sense bench drives
FSTRIM at code 0 throughout. To check that the code really has no effect in calibration, the bench was also run
from a scratch copy with FSTRIM at code 31, at ss_cold and ff_hot. These runs are outside CI.

Make the scratch copy and its configuration, then run both codes at both corners:

.. code-block:: sh

   mkdir -p build/crossings
   sed 's/^+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0$/+ 0 0 0 0 0 0 0 0 0 0 0 hi hi hi hi hi/' \
       benches/sense.sp > build/crossings/sense_fstrim31.sp
   sed 's|benches/sense.sp|build/crossings/sense_fstrim31.sp|' signoff/steer.toml > build/crossings/fstrim31.toml
   signoff sim signoff/steer.toml sense --corner ss_cold
   signoff sim build/crossings/fstrim31.toml sense --corner ss_cold

The sed line ties the harness inputs RFS0 to RFS4 high. Check in the run's ``run.sp`` that the harness line ends
in five ``hi`` before you trust the result.

Results at the FSTRIM extremes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All figures are from the schematic with mismatch off.

.. list-table::
   :header-rows: 1

   * - Corner
     - FSTRIM
     - trim_step_mv
     - settle_error_steps
     - input_margin_v
     - Verdict
   * - ss_cold
     - 0
     - 2.8311
     - 0.0575
     - 2.031
     - met
   * - ss_cold
     - 31
     - 2.8311
     - 0.0575
     - 2.031
     - met
   * - ff_hot
     - 0
     - 2.1778
     - 0.0032
     - 1.371
     - met
   * - ff_hot
     - 31
     - 2.1778
     - 0.0032
     - 1.371
     - met

The trim step is the same to five digits at both codes, so CAL_MODE holds FSTRIM at 16 as intended. The smallest
step is 2.18 mV at ff_hot, where the low resistors make the load about 39 kOhm, which leaves 0.18 mV above the
2 mV limit.

CPU time
--------

Each figure is the time of one ngspice run on one core, taken from the modification times of its run.sp and
run.log.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - tt_cold
     - tt_hot
   * - mirror_block
     - 21 s
     - 21 s
     - 23 s
     - 36 s
     - 29 s
     - 30 s
   * - cascode_headroom_block
     - 2 s
     - 3 s
     - 3 s
     - 4 s
     - 3 s
     - 3 s
   * - stability
     - 3 s
     - 3 s
     - 3 s
     - 3 s
     - 3 s
     - 4 s
   * - park
     - 19 s
     - 26 s
     - 24 s
     - 22 s
     - 20 s
     - 17 s
   * - function
     - 617 s
     - 580 s
     - 638 s
     - 606 s
     - 630 s
     - 599 s
   * - sense_block
     - 13 s
     - 13 s
     - 12 s
     - 10 s
     - 9 s
     - 9 s
   * - comparator_block
     - 22 s
     - 19 s
     - 16 s
     - 16 s
     - 20 s
     - 16 s
