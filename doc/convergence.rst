Simulator tolerance
===================

Half an LSB at the output is 125 uV on a 2 V node, below ngspice's default tolerance, so each bench sets its own
``reltol`` and ``vntol``. To show that a bench's tolerance is tight enough, ``make convergence`` runs the settling,
compliance and sense benches at tt as written and again with every ``reltol`` halved (benches/convergence.py).
The shift of each figure must stay under a tenth of its limit.

The table holds the figures of that run, on the schematic at tt with mismatch off. It was made before the bias
mirror got its wire loads, which moved the settling figure at tt from 46.70 to 46.60 ns in CI.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - reltol as written
     - As written
     - reltol halved
     - Shift
     - Tenth of the limit
   * - settling, settle_ns
     - 1e-5
     - 46.699 ns
     - 46.665 ns
     - 0.034 ns
     - 6 ns
   * - compliance, fs_shift_lsb
     - 1e-6
     - 0.0184 LSB
     - 0.0184 LSB
     - below 0.0001 LSB
     - 0.05 LSB
   * - sense, trim_step_mv
     - 1e-6
     - 2.5061 mV
     - 2.5061 mV
     - below 0.0001 mV
     - 0.2 mV

The settling bench was first run with ``reltol`` at 1e-6 and a 0.1 ns step limit, which gave 46.729 ns at tt in
11 minutes. At 1e-5 and 0.2 ns it gives 46.699 ns in under 5 minutes, so CI uses the looser setting. The other
corners were not rerun with halved tolerance.

Sense bench at the other corners
--------------------------------

The sense bench carries two binding rows, trim_step and sense_settle, and its settling figure is read 750 ns after
an eight-step trim change on a node with a time constant of 100 to 156 ns, where a loose tolerance would show
first. ``benches/convergence.py`` takes ``--corner`` (``make convergence CORNER=ss_cold``), and checks every
binding row of a bench with a nonzero limit. The sense bench was run with it at each corner, once with ``reltol``
1e-6 as written and once with 5e-7. The figures are from the schematic with the sense filter capacitors in place,
mismatch off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - As written
     - reltol halved
     - Shift
     - Tenth of the limit
   * - tt
     - trim_step_mv
     - 2.5061 mV
     - 2.5061 mV
     - below 0.0001 mV
     - 0.2 mV
   * - tt
     - settle_error_steps
     - 0.017411
     - 0.017410
     - 0.000001
     - 0.01
   * - ss_cold
     - trim_step_mv
     - 2.8311 mV
     - 2.8311 mV
     - below 0.0001 mV
     - 0.2 mV
   * - ss_cold
     - settle_error_steps
     - 0.057530
     - 0.057455
     - 0.000075
     - 0.01
   * - ff_hot
     - trim_step_mv
     - 2.1778 mV
     - 2.1778 mV
     - below 0.0001 mV
     - 0.2 mV
   * - ff_hot
     - settle_error_steps
     - 0.0032084
     - 0.0032141
     - 0.0000057
     - 0.01

Every shift is far under a tenth of its limit.

Settling and compliance at the extreme corners
----------------------------------------------

The settling and compliance benches were rerun with ``python3 benches/convergence.py --corner CORNER BENCH`` at
ss_cold and ff_hot, with the drawn array simulated from its merged extraction as in sign-off. Mismatch is off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench and figure
     - As written
     - reltol halved
     - Shift
     - Tenth of the limit
   * - ss_cold
     - settling, settle_ns
     - 52.541 ns
     - 52.552 ns
     - 0.011 ns
     - 6 ns
   * - ff_hot
     - settling, settle_ns
     - 48.080 ns
     - 48.001 ns
     - 0.079 ns
     - 6 ns
   * - ss_cold
     - compliance, fs_shift_lsb
     - 0.0128 LSB
     - 0.0128 LSB
     - below 0.0001 LSB
     - 0.05 LSB
   * - ff_hot
     - compliance, fs_shift_lsb
     - 0.0264 LSB
     - 0.0264 LSB
     - below 0.0001 LSB
     - 0.05 LSB

Every shift is far under a tenth of its limit.

Agreement of the model with the transistors
-------------------------------------------

The agreement bench runs the whole circuit through 16 codes with ``reltol`` 1e-6 and compares the settled load
current at each code with the sum of the segment currents that the same run reads through the output switches at
full scale (benches/agreement.sp, benches/agreement.py). The row allows 0.25 LSB, so halving ``reltol`` must move
``max_error_lsb`` by less than 0.025 LSB. The bench and its copy with ``reltol`` 5e-7 were run side by side at tt by
``python3 benches/convergence.py agreement``, with mismatch off and the drawn array simulated from its merged
extraction. That run stopped before printing its verdict, because signoff's summary line left the figure out, so
the figures below were read from the two post logs. The script now reads them from there itself.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - As written
     - reltol halved
     - Shift
     - Tenth of the limit
   * - tt
     - agreement, max_error_lsb
     - 0.17878 LSB (code 640)
     - 0.17886 LSB (code 640)
     - 0.00008 LSB
     - 0.025 LSB

The shift is far under a tenth of the limit. The run as written took 758 s of CPU time and the halved one 940 s.
