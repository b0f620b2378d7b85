Transistor sine
===============

The sine bench plays one period of a 50 kHz full-scale sine at 10 MS/s through the whole circuit and gives its
SFDR. It checks the model's SFDR rows against the transistors, because the model has no term for the charge that
a segment's switch common node moves when the segment changes sides. The run takes about 25 minutes of CPU time
a corner, so it stays outside CI.

Bench
-----

benches/sine.sp drives steer_dac through benches/steer_harness.spice as the agreement and settling benches do:
FSTRIM 16, every trim at code 8, normal operation, and a load of 1 kOhm parallel 5 pF to 2.0 V. CLK runs at
10 MHz through the harness's kit buffer. Mismatch is off. benches/sine.toml simulates the cells of
signoff/steer.toml, with unit_array taken from its merged extraction (build/extracted/unit_array_merged.spice)
and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Time
     - Code at the switches
     - Clock
   * - 0 to 4150 ns
     - 495, the last code of the period, loaded by three edges from 50 ns
     - stopped from 300 to 4050 ns
   * - 4150 + n x 100 ns, n = 0 to 199
     - round(511.5 + 511.5 sin(2 pi n / 200))
     - 10 MHz from 4050 ns
   * - 24150 ns
     - end of the run
     -

The lead-in holds the code of the last sample for about 4 us with the clock stopped, so the bias has settled
before the record starts and the hold costs few time steps. The first step of the record is the step from the end
of the period to its start, so every sample carries the transition of a periodic sequence. The bit sources are
written by ``benches/code_pwl.py --start-ns 4000`` with the 201 codes, and tests/test_sine.py checks the deck
against them.

The run uses KLU with ``reltol`` 1e-4, ``abstol`` 1e-13 and ``vntol`` 1e-7, as the function bench does, and a
2 ns step ceiling. The edges add their own breakpoints, so each 100 ns period gets about 180 time steps.

Measurement
-----------

benches/sine.py reads the load current, (V(RET) - V(IOUT)) / 1 kOhm, that the deck writes to sine.txt. Sample n
covers 4150 + n x 100 ns to the next clock edge, which starts the next code. Two records of 200 values are
taken from it:

- the average, the mean load current over the whole 100 ns of each sample, which holds the transition charge
  and the load's 5 ns pole,
- the settled value, the mean over the last 20 ns of each sample (80 to 100 ns after the edge), after the step
  has settled.

Each record is coherent, with the fundamental in bin 1 of its discrete Fourier transform. The SFDR is the
fundamental over the largest of bins 2 to 99. The script also turns each value into a code, on the straight line
fitted through the record against the applied codes, and prints how far the average and the settled value
stray from their codes. A run fails if a settled value strays by more than 4 LSB, because the windows would then
miss the record. The record of the ideal codes alone has an SFDR of 72.77 dBc, the quantisation limit of a
200-sample record.

The figures are printed as ``sfdr_average_dbc`` and ``sfdr_settled_dbc``. The spectrum plot,
sine_spectrum.png, holds both records in dBc and sits in the run folder beside sine.txt. Its title names the
corner, the run folder and the commit.

Running
-------

``make sine`` runs tt, ss_cold and ff_hot side by side on three cores. ``CORNER`` picks fewer corners:

::

   make sine CORNER=tt
   make sine CORNER=ss_cold,ff_hot

Each set of corners gets its own folder, for example build/sine/tt/spec/sine/tt/ for ``CORNER=tt``. The target
first remakes the merged extraction of the array (``make extracted``).

Results before the circuit fix
------------------------------

The circuit is that of commit e82cd12. The run was made at commit 9cf6b0a, which adds this bench and changes no
cell, with ``make sine CORNER=tt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR from the averages
     - Largest spur
     - SFDR from the settled values
     - Largest spur
     - CPU time
   * - tt
     - 63.33 dBc
     - harmonic 21
     - 72.94 dBc
     - harmonic 75
     - 1,485 s

At tt the average of sample 128 (code 117) sits 2.26 LSB above its code, and the settled values stay within
0.15 LSB of theirs. The settled record is at its quantisation limit, so the whole loss of 9.6 dB comes from the
transitions. The run took 37,252 time steps. ss_cold and ff_hot were not run with this bench on this circuit.

Results after the circuit fix
-----------------------------

The circuit is that of commit 4234b2f, with a drain_hold amplifier on each cascode and the low-threshold fall
paths in switch_driver. The run was made with ``make sine`` at that commit (the work tree held only document
changes, so the plot titles read 4234b2f-dirty), the three corners side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR from the averages
     - SFDR from the settled values
     - Largest spur
     - Worst average off its code
     - Wall time
   * - tt
     - 72.79 dBc
     - 72.79 dBc
     - harmonic 21
     - +1.08 LSB (code 495)
     - about 18 min
   * - ss_cold
     - 72.87 dBc
     - 72.55 dBc
     - harmonic 21
     - +1.24 LSB (code 495)
     - about 19 min
   * - ff_hot
     - 72.92 dBc
     - 73.04 dBc
     - harmonic 21
     - +1.04 LSB (code 495)
     - about 17 min

Every corner meets the 68 dBc target and sits at the 72.77 dBc quantisation limit of the record, so the
transitions no longer cost anything that this record can resolve. Each run is one ngspice thread, so its CPU time
is close to its wall time, read from the modification times of run.sp and run.log. doc/sine_spectrum_tt.png is
the tt spectrum of this run.

.. image:: sine_spectrum_tt.png
