Transistor sine
===============

The sine benches play coherent full-scale sines at 10 MS/s through the whole circuit, at 50 kHz, 234.4 kHz and
1.016 MHz, and give their SFDR. They check the model's SFDR rows and its step charge against the transistors. Each record
also gives the circuit's own dynamic error, the part of the sample averages that no delay and no pole can
explain, which stays visible below the quantisation limit of the record. At 1 MHz a sample holds a step of up to
321 LSB, so the settling pole, the falling-step tail on OUTS, the switch gates' feed-through and the loops' slew
act on every sample. At tt the 1.016 MHz record took 11 minutes of CPU time and the 50 kHz record about 18, so
the benches stay outside CI.

Bench
-----

Each record is a bench of benches/sine.toml with a deck of its own. The decks drive steer_dac through
benches/steer_harness.spice as the agreement and settling benches do: FSTRIM 16, every trim at code 8, normal
operation, and a load of 1 kOhm parallel 5 pF to 2.0 V. CLK runs at 10 MHz through the harness's kit buffer.
Mismatch is off. benches/sine.toml simulates the cells of signoff/steer.toml: unit_array from its merged extraction
(build/extracted/unit_array_merged.spice), switch_driver and cascode_bias from Magic's extraction of their layouts
(build/gds/), and every other block from its schematic. The runs recorded before the output path was drawn
simulated switch_driver and cascode_bias from their schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sine
     - Samples N
     - Periods m
     - Code n, n = 0 to N - 1
     - Lead-in code
     - Run ends
   * - sine
     - 50 kHz
     - 200
     - 1
     - round(511.5 + 511.5 sin(2 pi n / 200))
     - 495
     - 24150 ns
   * - sine_234k
     - 234.4 kHz
     - 128
     - 3
     - round(511.5 + 511.5 sin(2 pi 3 n / 128))
     - 436
     - 16950 ns
   * - sine_1m
     - 1.016 MHz
     - 128
     - 13
     - round(511.5 + 511.5 sin(2 pi 13 n / 128))
     - 207
     - 16950 ns

Every deck follows the same timing.

.. list-table::
   :header-rows: 1

   * - Time
     - Code at the switches
     - Clock
   * - 0 to 4150 ns
     - the lead-in code, the last code of the record, loaded by three edges from 50 ns
     - stopped from 300 to 4050 ns
   * - 4150 + n x 100 ns
     - code n
     - 10 MHz from 4050 ns
   * - 4150 + N x 100 ns
     - end of the run
     -

The lead-in holds the code of the last sample for about 4 us with the clock stopped, so the bias has settled
before the record starts and the hold costs few time steps. The first step of the record is the step from the end
of the period to its start, so every sample carries the transition of a periodic sequence. A 128-sample record
covers 12.8 us of circuit.

benches/sine_deck.py writes the three decks, with their bit sources from benches/code_pwl.py. Run it after any
change to the records or their timing:

::

   python3 benches/sine_deck.py
   python3 benches/sine_deck.py sine_1m

The second line of each deck says that the script wrote it, and tests/test_sine.py checks every deck against the
script and its bit sources against the codes. The 50 kHz deck holds the same sources and analysis as the deck that
gave the results below, so its figures compare with them.

The runs use KLU with ``reltol`` 1e-4, ``abstol`` 1e-13 and ``vntol`` 1e-7, as the function bench does, and a
2 ns step ceiling. The edges add their own breakpoints, so each 100 ns period gets about 180 time steps.

Measurement
-----------

benches/sine.py, run after each deck with ``--record`` and the bench's name, reads the load current,
(V(RET) - V(IOUT)) / 1 kOhm, that the deck writes to its run folder as sine.txt, sine_234k.txt or sine_1m.txt.
Sample n covers 4150 + n x 100 ns to the next clock edge, which starts the next code. Two records of N values are
taken from it:

- the average, the mean load current over the whole 100 ns of each sample, which holds the transition charge
  and the load's 5 ns pole,
- the settled value, the mean over the last 20 ns of each sample (80 to 100 ns after the edge), after the step
  has settled.

Each record is coherent, with the fundamental in bin m of its discrete Fourier transform. The SFDR is the
fundamental over the largest of bins 1 to N/2 - 1 other than bin m, so DC and the bin at half the sample rate
are left out, as they were in the first 50 kHz runs (bins 2 to 99). In a 128-sample record the harmonics fold:
harmonic h falls in bin h m mod N, or in N less that bin when it lies above N/2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Bins of harmonics 2 to 7
     - SFDR of the ideal codes
   * - sine
     - 2, 3, 4, 5, 6, 7
     - 72.77 dBc
   * - sine_234k
     - 6, 9, 12, 15, 18, 21
     - 70.02 dBc
   * - sine_1m
     - 26, 39, 52, 63, 50, 37
     - 69.98 dBc

The SFDR of the ideal codes is the quantisation limit of the record, and the SFDR of the averages cannot go
beyond it. The script also turns each value into a code, on the straight line fitted through the record against
the applied codes, and prints how far the average and the settled value stray from their codes. A run fails if a
settled value strays by more than 4 LSB, because the windows would then miss the record.

The circuit's own dynamic error is what remains of the averages after the best two-tap linear response to the
codes. The fit takes a, b and c by least squares over the record, with the codes in circular order because the
record is periodic:

::

   avg(n) = a code(n) + b code(n - 1) + c + r(n),     code(-1) = code(N - 1)
   LSB    = a + b
   residue_rms_lsb = sqrt(mean of r(n)^2) / LSB
   residue_dbc     = largest of 20 log10(|R(bin of h)| / |AVG(m)|) for h = 2 to 7

R and AVG are the discrete Fourier transforms of the residue and of the averages, and LSB is the fitted gain per
code at DC. A delay and a pole that settle within a sample give exactly a code(n) + b code(n - 1) + c, so they
leave no residue, and the fit also takes out the codes' own rounding error, filtered as the circuit filters it. The
residue holds what depends nonlinearly on the code or on the step: a transition charge that grows with the step,
slew, settling that changes with the code, and the static error of the settled values. The script prints the
residue of the settled values beside it, fitted the same way, which holds the static error alone, and
b / (a + b) x 100 ns, the lag of the averages behind the codes.

Two taps fit any phase of a sine, so a record one sample early or late against its codes would still fit without
residue. The fit therefore fails a record in which a + b is not positive, as for codes in the reverse order, or in
which b weighs half the step or more, as for a record shifted by a sample.

Each bench prints five figures, which signoff lists under the bench's name, for example
``sine_1m.residue_dbc``. The 50 kHz record keeps the names of its first runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sfdr_average_dbc``
     - SFDR of the averages
   * - ``sfdr_settled_dbc``
     - SFDR of the settled values
   * - ``sfdr_codes_dbc``
     - SFDR of the ideal codes, the quantisation limit of the record
   * - ``residue_rms_lsb``
     - rms of the residue of the averages, in LSB
   * - ``residue_dbc``
     - largest of harmonics 2 to 7 of the residue, against the fundamental of the averages

The spectrum plot, sine_spectrum.png, sine_234k_spectrum.png or sine_1m_spectrum.png, sits in the run folder
beside the waveform. It holds the averages, the settled values and the residue in dBc against frequency, and its
title names the record, the corner, the run folder and the commit.

Running
-------

``make sine`` runs the three records at tt, ss_cold and ff_hot, three simulations at a time. The nine runs take
about two hours of CPU time and about 45 minutes of wall time, an estimate from the 1.016 MHz run at tt below and
the 50 kHz runs above. ``CORNER`` picks fewer corners:

::

   make sine CORNER=tt
   make sine CORNER=ss_cold,ff_hot

Each set of corners gets its own folder, for example build/sine/tt/spec/sine_1m/tt/ for ``CORNER=tt``. The
target first remakes the merged extraction of the array (``make extracted``). ``make sine SOURCE=sequencer`` plays the 1.016 MHz period from sine_seq instead, co-simulated through
d_cosim (bench sine_1m_sequencer, benches/sequencer.py ``--record``, results under
build/sine/CORNERS_sequencer/). To run one record at one corner, name its bench:

::

   signoff sim benches/sine.toml sine_1m --corner tt --out build/sine_check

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

Residue at 1.016 MHz
--------------------

The circuit is that of commit 6a89633, with the wire loads of switch_driver and cascode_bias moved to steer_dac.
The run is bench sine_1m at tt with nominal devices (mismatch off, so no seed), made at commit 71b7f98 with
``signoff sim benches/sine.toml sine_1m --corner tt --out build/sine_check``. unit_array is simulated from its
merged extraction, and switch_driver, cascode_bias and every other block from their schematics, so signoff labels
the run as the schematic's.

.. list-table::
   :header-rows: 1

   * - Figure
     - sine_1m at tt
   * - ``sfdr_average_dbc``
     - 71.30 dBc
   * - ``sfdr_settled_dbc``
     - 69.14 dBc
   * - ``sfdr_codes_dbc``
     - 69.98 dBc
   * - ``residue_rms_lsb``
     - 0.160 LSB
   * - ``residue_dbc``
     - -72.7 dBc, harmonic 2
   * - CPU time
     - 654 s user and 3 s system, in 10 min 55 s of wall time

Harmonics 2 to 7 of the residue lie at -72.7, -73.0, -74.2, -76.2, -79.2 and -81.5 dBc. The settled values leave a
residue of 0.046 LSB rms with no harmonic above -102 dBc, so nearly all of the 0.160 LSB comes from the
transitions. The fit puts 0.939 of the LSB on the present code and 0.061 on the previous one, a lag of 6.1 ns, close
to the load's 5 ns pole. The largest spur of all three spectra is the codes' own rounding spur in bin 51, near
4 MHz. The averages sit 1.3 dB above the codes' limit because the pole and the averaging weaken that spur more
than the fundamental, and the settled values sit 0.8 dB below it, with the worst settled value 0.35 LSB above its
code (sample 27, code 1). The record's SFDR therefore says nothing about the transitions at 1 MHz, while the
residue puts them at about 3 dB under the 69.98 dBc limit of the record.

The run took 25,671 time steps, 181 for each 100 ns period of the record. The taps and the plot,
doc/sine_1m_spectrum_tt.png, come from the same waveform read again by benches/sine.py of commit 19d07d1, which
prints the taps as parts of the LSB and gives the residue its own line in the plot's title.

.. image:: sine_1m_spectrum_tt.png

Results with the output path drawn
----------------------------------

The circuit is that of commit d0742d4: unit_array, switch_driver and cascode_bias are simulated from their
extractions, with a 4 kOhm zero resistor under each drain_hold gate MIM, and every other block from its schematic.
make sine has not been rerun since the output loop's zero resistor became 36 kOhm with its shunt
(doc/failures/cascode_bias-low-code-phase.md), so the records below and the model's figures set beside them
are of the earlier circuit. On the present circuit the model's 1.016 MHz SFDR row reads 0.3 to 0.9 dB lower
(README).
The nine runs were made side by side with ``make sine SINE_JOBS=9`` at that commit, nominal devices (mismatch
off, so no seed). Each run is one ngspice thread, so its CPU time is close to the wall time in the last column,
read from the modification times of run.sp and run.log, on a machine that had nine runs on eight cores.

.. list-table::
   :header-rows: 1

   * - Record
     - Corner
     - SFDR, averages
     - SFDR, settled
     - SFDR, codes
     - Residue rms
     - Residue, largest harmonic
     - Time
   * - sine (50 kHz, 200 samples)
     - tt
     - 72.79 dBc
     - 72.80 dBc
     - 72.77 dBc
     - 0.036 LSB
     - -92.9 dBc
     - 1206 s
   * - sine (50 kHz, 200 samples)
     - ss_cold
     - 72.90 dBc
     - 72.57 dBc
     - 72.77 dBc
     - 0.087 LSB
     - -82.1 dBc
     - 1216 s
   * - sine (50 kHz, 200 samples)
     - ff_hot
     - 72.89 dBc
     - 73.06 dBc
     - 72.77 dBc
     - 0.037 LSB
     - -92.5 dBc
     - 1207 s
   * - sine_234k (234.4 kHz, 3 cycles in 128)
     - tt
     - 70.80 dBc
     - 69.91 dBc
     - 70.02 dBc
     - 0.080 LSB
     - -82.5 dBc
     - 899 s
   * - sine_234k (234.4 kHz, 3 cycles in 128)
     - ss_cold
     - 70.91 dBc
     - 69.87 dBc
     - 70.02 dBc
     - 0.126 LSB
     - -75.3 dBc
     - 943 s
   * - sine_234k (234.4 kHz, 3 cycles in 128)
     - ff_hot
     - 70.74 dBc
     - 69.98 dBc
     - 70.02 dBc
     - 0.089 LSB
     - -82.4 dBc
     - 881 s
   * - sine_1m (1.016 MHz, 13 cycles in 128)
     - tt
     - 71.36 dBc
     - 69.20 dBc
     - 69.97 dBc
     - 0.176 LSB
     - -72.1 dBc
     - 926 s
   * - sine_1m (1.016 MHz, 13 cycles in 128)
     - ss_cold
     - 69.31 dBc
     - 69.49 dBc
     - 69.97 dBc
     - 0.235 LSB
     - -69.6 dBc
     - 950 s
   * - sine_1m (1.016 MHz, 13 cycles in 128)
     - ff_hot
     - 70.70 dBc
     - 69.30 dBc
     - 69.97 dBc
     - 0.195 LSB
     - -70.7 dBc
     - 930 s

At 50 kHz every corner still sits at the 72.77 dBc quantisation limit of its record, as it did with the output
path from its schematics (72.79, 72.87 and 72.92 dBc from the averages, commit 4234b2f above). At 234.4 kHz and
1.016 MHz the plain SFDR lies between 0.8 dB under and 1.4 dB over the codes' own limit at every corner, because
the pole and the averaging weaken the codes' rounding spur, so the records' SFDR again says little about the
transitions. The residue after the
two-tap fit does. At 1.016 MHz and tt it reads 0.176 LSB rms with its largest harmonic at -72.1 dBc, against
0.160 LSB and -72.7 dBc on the schematics' output path (the run of commit 71b7f98 above), and ss_cold is the worst
corner at 0.235 LSB and -69.6 dBc. The residue grows with frequency at every corner, from under 0.09 LSB at
50 kHz to 0.18 to 0.24 LSB at 1.016 MHz, which is the dynamic error that the model's transition term must carry.

The model against the records
-----------------------------

The model predicts each record from the step charge of its own block runs (model/dynamics.py). The model
bench drives every analog block but data_path with nominal devices through 114 codes at 10 MS/s: a rising
staircase through the knots 0, 1, 2, 4 to 64, then 128 to 896 in steps of 128, and 1023, each level held two
samples, the same staircase falling one sample a level, and 64 samples of a 1.09 MHz sine at a phase that no
record shares. The switch inputs get the delay and slope of data_path's retiming flops, which a short run of
data_path alone measures at the bench's corner (doc/failures/model-switch-drive.md). From the mean IOUT
current of each sample less the settled current of its code, the bench fits two charges, piecewise linear in
the code between the knots, one for rising and one for falling steps:

::

   Q(a -> b) = -(H_rise(b) - H_rise(a))       rising step
             = -(H_fall(b) - H_fall(a))       falling step
   pin(k)    = I(c_k) + Q(c_{k-1} -> c_k) / T
   load(k)   = pin(k) - (tau_load / T) (I(c_k) - I(c_{k-1})),   tau_load = 1 kOhm x 5 pF

A segment of w codes that switches on at code c therefore takes about H_rise'(c) w from IOUT, and gives back
H_fall'(c) w when it switches off. The slope is steepest near code 0, where the output cascode carries little
current, and H_fall exceeds H_rise, because the falling step recovers more slowly. The charge holds the switch
gates' feed-through, the drain_hold loops' response and the part of the falling-step tail that lands in the
sample of the step. The fit leaves 0.034, 0.077 and 0.036 LSB rms of a sample average at tt, ss_cold and ff_hot.

The bench then takes the nominal static curve of its static run with every trim at 8, forms the load averages of
each record, and measures them as benches/sine.py measures the transistors. The table compares them with the
runs of commit d0742d4 above. The model's figures come from the model bench at sample 1 of each corner, made at
commit fb7cf43 with ``signoff sim signoff/steer.toml model --corner CORNER --samples 2``. They have nominal
devices, so they do not depend on the seed, and the clean-clone CI run gives the same figures.

.. list-table::
   :header-rows: 1

   * - Record
     - Corner
     - SFDR, averages, model
     - SFDR, averages, transistors
     - Residue, model
     - Residue, transistors
     - Model less transistors
   * - sine (50 kHz)
     - tt
     - 73.05 dBc
     - 72.79 dBc
     - -96.4 dBc, 0.026 LSB
     - -92.9 dBc, 0.036 LSB
     - SFDR +0.25 dB
   * - sine (50 kHz)
     - ss_cold
     - 72.83 dBc
     - 72.90 dBc
     - -92.5 dBc, 0.028 LSB
     - -82.1 dBc, 0.087 LSB
     - SFDR -0.07 dB
   * - sine (50 kHz)
     - ff_hot
     - 73.30 dBc
     - 72.89 dBc
     - -93.8 dBc, 0.031 LSB
     - -92.5 dBc, 0.037 LSB
     - SFDR +0.41 dB
   * - sine_234k
     - tt
     - 70.73 dBc
     - 70.80 dBc
     - -83.6 dBc, 0.080 LSB
     - -82.5 dBc, 0.080 LSB
     - SFDR -0.07 dB, residue -1.0 dB
   * - sine_234k
     - ss_cold
     - 70.83 dBc
     - 70.91 dBc
     - -80.2 dBc, 0.090 LSB
     - -75.3 dBc, 0.126 LSB
     - SFDR -0.08 dB, residue -5.0 dB (missed)
   * - sine_234k
     - ff_hot
     - 70.69 dBc
     - 70.74 dBc
     - -82.7 dBc, 0.090 LSB
     - -82.4 dBc, 0.089 LSB
     - SFDR -0.05 dB, residue -0.3 dB
   * - sine_1m
     - tt
     - 71.24 dBc
     - 71.36 dBc
     - -72.0 dBc, 0.174 LSB
     - -72.1 dBc, 0.176 LSB
     - SFDR -0.12 dB, residue +0.1 dB
   * - sine_1m
     - ss_cold
     - 68.99 dBc
     - 69.31 dBc
     - -69.2 dBc, 0.219 LSB
     - -69.6 dBc, 0.235 LSB
     - SFDR -0.33 dB, residue +0.3 dB
   * - sine_1m
     - ff_hot
     - 70.58 dBc
     - 70.70 dBc
     - -70.6 dBc, 0.195 LSB
     - -70.7 dBc, 0.195 LSB
     - SFDR -0.12 dB, residue +0.1 dB

The residue columns give the largest of harmonics 2 to 7 and the rms. The model bench prints the 1.016 MHz
residue as ``model.residue_1m_dbc`` and the others under the names of the table in benches/model.py. The SFDR of
the averages is within 0.41 dB at every record and corner, and the largest harmonic of the residue within 1.0 dB
at 234.4 kHz and 1.016 MHz, except at 234.4 kHz and ss_cold, where the model reads 5.0 dB low. Only the
residues at 234.4 kHz and 1.016 MHz are held to 2 dB, so the 50 kHz residue, which sits near the record's
quantisation limit, is given for reference.

At ss_cold the transistors' averages carry an error of about 0.1 LSB rms that follows the sine's direction even at
50 kHz, where each step holds at most 16 codes, while their settled values hold only 0.011 LSB rms. The model's
charge is a difference of two level functions and has no term that stays finite as the step shrinks, so it
gives none of this. Three attempts at the 234.4 kHz residue at ss_cold are recorded:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model
     - Residue at 234.4 kHz, ss_cold
   * - 1
     - level functions fitted to a run that drove the switch inputs through kit buffers
     - not usable: the block run itself read -71.8 dBc against -75.3 dBc, and -65.4 dBc at 1.016 MHz against -69.6 dBc
   * - 2
     - level functions fitted to a run with data_path's edges (the model as built)
     - -80.2 dBc; the same block run driven through the record itself reads -77.4 dBc, so 2.1 dB of the miss
       lies in the edges
   * - 3
     - attempt 2 plus a charge that depends on the size of the step (knots at 0, 8, 32, 64, 96, 160, 300 and 1023
       codes), a spill of each step into the next two samples, or counts of the switches that turn on and off
     - -77.5 to -81.1 dBc depending on the knots, while the same terms moved ff_hot at 234.4 kHz by up to 3 dB
       the wrong way; not adopted

The runs of attempts 1 and 3 were made outside the project from the netlists of the model bench's run folders,
with nominal devices. The row stays open in signoff/pending with its best figure, 5.0 dB outside the 2 dB.

The record from the sequencer
-----------------------------

``make sine SOURCE=sequencer`` plays the 1.016 MHz period from sine_seq (doc/sequencer.rst), co-simulated through
d_cosim with FREQ 1703936 (13 x 2^17), full scale, and D parked at 510. The sequencer ramps from 510 to mid-scale,
and the record is the 128 samples that follow, which are exactly 13 periods, with mid-scale before the first as
after the last. Its codes are the sequencer's, whose own SFDR over the record is 70.84 dBc against 69.97 dBc for
the bench's codes, and benches/sequencer.py ``--record`` measures them as benches/sine.py measures the bench's
records. The runs were made with commit 37b5310 at every corner side by side, each in about 12.5 minutes of
wall time, which is close to its CPU time; the measurement was then read again from the same waveforms with
``--decode`` at commit f9eb895, which fixes how the script read them.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR, averages
     - SFDR, settled
     - SFDR, codes
     - Residue rms
     - Residue, largest harmonic
     - Bench's own codes, residue
   * - tt
     - 70.77 dBc
     - 70.42 dBc
     - 70.84 dBc
     - 0.152 LSB
     - -72.6 dBc
     - -72.1 dBc, 0.176 LSB
   * - ss_cold
     - 69.37 dBc
     - 70.72 dBc
     - 70.84 dBc
     - 0.220 LSB
     - -69.4 dBc
     - -69.6 dBc, 0.235 LSB
   * - ff_hot
     - 70.73 dBc
     - 70.49 dBc
     - 70.84 dBc
     - 0.169 LSB
     - -71.5 dBc
     - -70.7 dBc, 0.195 LSB

The co-simulated DAC_CODE and SEQ_BUSY matched model/sequencer.py after all 143 edges at every corner. The
residue of the sequencer's period lies within 1 dB of that of the bench's own codes at every corner, so the
sequencer adds no dynamic error of its own.
