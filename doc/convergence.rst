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
     - 2.8677 mV
     - 2.8677 mV
     - below 0.0001 mV
     - 0.2 mV
   * - ss_cold
     - settle_error_steps
     - 0.058963
     - 0.058963
     - below 0.000001
     - 0.01
   * - ff_hot
     - trim_step_mv
     - 2.1499 mV
     - 2.1499 mV
     - below 0.0001 mV
     - 0.2 mV
   * - ff_hot
     - settle_error_steps
     - 0.003811
     - 0.003817
     - 0.000006
     - 0.01

Every shift is far under a tenth of its limit.

Settling and compliance at the extreme corners
----------------------------------------------

The settling and compliance benches were rerun with ``python3 benches/convergence.py --corner CORNER settling
compliance sense`` at ss_cold and ff_hot, with the drawn array simulated from its merged extraction as in sign-off,
KLU as the solver and the shorter settling run described below. Mismatch is off. The sense rows above at ss_cold
and ff_hot come from the same runs, and those at tt from the earlier run with the sparse solver.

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
     - 52.552 ns
     - 52.553 ns
     - 0.001 ns
     - 6 ns
   * - ff_hot
     - settling, settle_ns
     - 47.835 ns
     - 47.735 ns
     - 0.100 ns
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

Solver and run length
---------------------

Every whole-circuit transient selects KLU (``option klu``). It leaves the figures as they were and takes about
40% less CPU time than the sparse solver on the function bench. The ``.noise`` run of sense_noise keeps the
sparse solver, because KLU breaks ``.noise``.

The settling bench applies the falling step 400 ns after the rising one and takes each final value 300 to 350 ns
after its edge, where it used 500 to 550 ns. The weak-inversion tail of OUTS has a time constant of about 60 ns
with the keep-alive, so it has died away long before either window. At tt the shorter run gave 46.650 ns,
against 46.739 ns before (``signoff sim signoff/steer.toml settling --corner tt``).

The function bench runs with ``reltol`` 1e-4. At tt it gave the same figures at 1e-5 and at 1e-4 to the last
printed digit: fs_error_pct 0.2283 % and inl16_lsb 0.1645 LSB, against limits of 1 % and 1 LSB
(``signoff sim signoff/steer.toml function --corner tt``, mismatch off). The start-up bench ends at 14 us with the
final value taken from 12 to 14 us, and its clock runs for the first ten cycles only. At tt the settling time
read 3.287 us, against 3.310 us with a 30 us run and a clock of 30 cycles.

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

CI runs the agreement bench with ``reltol`` 1e-4, because at 1e-6 one run takes 12 to 20 minutes of CPU time. The
bench was run at ff_hot with both mismatch samples at three tolerances (``signoff sim signoff/steer.toml agreement
--corner ff_hot --samples 2``), and the figure moved by less than 0.001 LSB over a factor of 100 in ``reltol``.

.. list-table::
   :header-rows: 1

   * - reltol
     - Sample 1
     - Sample 2
     - CPU time a run
   * - 1e-6
     - 0.37672 LSB
     - 0.29743 LSB
     - about 915 s
   * - 1e-5
     - 0.37632 LSB
     - 0.29699 LSB
     - about 410 s
   * - 1e-4
     - 0.37711 LSB
     - 0.29719 LSB
     - about 220 s

Settling, tail and agreement on the circuit with drain_hold
-----------------------------------------------------------

The settling bench now holds each step 5 us with the clock stopped, lifts its step ceiling to 5 ns during the holds
and keeps a breakpoint every 0.2 ns for 120 ns after each step. The agreement bench reads 23 codes 100 to 138 ns
after each arrives, with a 10 ns step ceiling and breakpoints at both ends of every reading window. Both were rerun
with ``python3 benches/convergence.py --corner ss_cold settling agreement`` on commit 4234b2f, mismatch off.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - As written
     - reltol halved
     - Shift
     - Tenth of the limit
   * - settling, settle_ns
     - 55.047 ns
     - 55.057 ns
     - 0.010 ns
     - 6 ns
   * - settling, tail_lsb
     - 0.04987 LSB
     - 0.04966 LSB
     - 0.0002 LSB
     - 0.01 LSB
   * - agreement, max_error_lsb
     - 0.0271 LSB
     - 0.0228 LSB
     - 0.0043 LSB
     - 0.025 LSB

At tt with mismatch off, the agreement bench moved every code by under 0.004 LSB between a 2 ns and a 10 ns step
ceiling. Its period averages of the codes that step both ways do need 2 ns: in runs of its deck by hand at ss_cold
with mismatch off, outside signoff and so without signoff's ngspice settings, a 10 ns ceiling read them up to
0.5 LSB away from a 2 ns one. At 2 ns each period's average less its settled value
still differs from that of make sine's 1.016 MHz record at the same codes by up to 0.24 LSB, which is left to the
bench's Gear integration against the sine bench's trapezoidal rule. The bench now runs at 2 ns
(benches/agreement_deck.py).
