Sine sequencer
==============

sine_seq (rtl/sine_seq.sv) plays a sine into the DAC at a frequency and amplitude that you program, so the
electrodes can be excited from about 1 kHz to 1 MHz without a code stream on D[9:0]. A 24-bit phase accumulator
runs at CLK (10 MHz) and addresses an interpolated quarter-wave table. While the sequencer is idle, DAC_CODE
carries D, so the DAC works as it did without it. Starting, stopping, restarting and changing the sine move
DAC_CODE by at most one code a sample or by one step of the sine itself, so none of them steps the electrode
current. The reference is model/sequencer.py, which the testbench follows cycle by cycle.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLK, 10 MHz, the DAC's sample clock
   * - rst_n
     - input
     - RST_N, asserted low asynchronously, released through a two-stage synchroniser
   * - seq_en
     - input
     - SEQ_EN, a rising edge starts the sine and a low level stops it at the end of its period
   * - freq[23:0]
     - input
     - FREQ, the phase increment a sample
   * - amp[1:0]
     - input
     - AMP, full scale, 1/2, 1/4 or 1/8 about mid-scale for 0, 1, 2 or 3
   * - d[9:0]
     - input
     - D, the code from the pins, offset binary
   * - seq_busy
     - output
     - SEQ_BUSY, high while the sequencer drives DAC_CODE
   * - dac_code[9:0]
     - output
     - DAC_CODE, the code to data_path, offset binary with mid-scale at 512

SEQ_EN, FREQ, AMP and D are sampled on the rising edge of CLK and must be synchronous to it, as D already is.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Contents
   * - reset_sync
     - 2
     - 0
     - reset synchroniser
   * - state
     - 2
     - IDLE
     - IDLE, RAMP_IN, SINE or RAMP_OUT
   * - seq_en_last
     - 1
     - 0
     - SEQ_EN one sample earlier, to find its rising edge
   * - acc
     - 24
     - 0
     - phase accumulator
   * - amp_held
     - 2
     - 0
     - AMP in use by the sine
   * - seq_busy
     - 1
     - 0
     - SEQ_BUSY, high in every state but IDLE
   * - dac_code
     - 10
     - none
     - the sequencer's code while busy, else D

dac_code has no reset, so it loads D on every edge of CLK while RST_N is low and the DAC keeps playing the pins.
It is unknown only until the first edge after power-up. The synchroniser holds the other registers in reset for
two edges after RST_N rises, so the third edge is the first one that acts on SEQ_EN.

Operation
---------

A rising edge of SEQ_EN while the sequencer is idle raises SEQ_BUSY and ramps DAC_CODE from the present code on
D to mid-scale at one code a sample (RAMP_IN). On the sample that reaches 512, the phase is cleared and AMP is
taken, and from the next sample on the sine is played from phase zero (SINE).

When SEQ_EN is low, the sine plays on to the end of its period. That sample is replaced by mid-scale, and
DAC_CODE then ramps to the present code on D at one code a sample (RAMP_OUT). SEQ_BUSY falls on the edge after
DAC_CODE equals D. D is followed as it moves during the ramp, so you may change it while the sequencer stops.
A sequencer stopped during RAMP_IN turns round at once and ramps back to D.

The special cases are as follows:

* If SEQ_EN rises again before the period ends, the sine goes on without a break.
* If SEQ_EN rises during RAMP_OUT, the sequencer ramps back to mid-scale and starts the sine again at phase
  zero.
* A change of FREQ keeps the phase, so only the rate of the phase changes.
* A FREQ of zero holds the code. With SEQ_EN low it ends the period at once, and the ramp to D starts from the
  held code.
* A change of AMP takes effect at the next crossing of mid-scale, on the first sample after acc[23] changes.
* If SEQ_EN is high when the reset is released, the sequencer starts on the third edge.

The period ends on the sample at which acc[23] falls, which is a rising crossing of mid-scale. For FREQ below
2^23 this is the accumulator's wrap. A FREQ above 2^23 runs the phase backwards, and the period still ends at a
rising crossing of mid-scale rather than at every wrap.

Accumulator and table
---------------------

The accumulator adds FREQ on every sample, so the sine's frequency is FREQ x 10 MHz / 2^24 (0.596 Hz a step).
Its top 15 bits are used as the phase: acc[23:22] select the quadrant and acc[21:9] give 13 bits of phase within
it. In the second and fourth quadrants these 13 bits are inverted, which mirrors the phase about the quadrant's
middle because every phase step is read at its centre.

rtl/sine_seq_table.sv holds 128 intervals of a quarter-wave, written by model/sine_table.py. Entry j gives the
level T(j) = round(511 x 2^5 sin(pi/2 j / 128)), 5 bits below the code's LSB, and the slope T(j + 1) - T(j).
The upper 7 bits of the folded phase select the entry, and the lower 6 bits r interpolate::

    m = 2^7 T(j) + (T(j + 1) - T(j)) (2r + 1)

    offset = (m + 2^(11 + AMP)) >> (12 + AMP)

    DAC_CODE = 512 + offset in the first half of the period, 512 - offset in the second

AMP is applied in the same shift as the interpolation, so each code is rounded once. Full scale runs from code 1
to 1023.

The table was sized with model/sine_sfdr.py, whose --table option takes the number of entry bits, interpolation
bits and bits below the LSB. A table addressed directly by 11 bits (13 phase bits) with 3 bits below the LSB
falls 5.43 dB short of the ideal codes at full scale and 1 kHz, where phase quantisation dominates. Addressed
by 13 bits (15 phase bits) with 8 bits below the LSB, it is within 0.49 dB everywhere, but it is 8192 entries
long. Linear interpolation gives the same 15 phase bits from 128 intervals. With 64 intervals the sequencer
reads 1.37 dB above the ideal codes at 500 kHz, so 128 were kept, and 5 bits below the LSB were enough.

Spur budget
-----------

The table below gives the SFDR in dBc of the sequencer's codes over 2^18 samples, with the SFDR of ideally
rounded codes of the same sine, round(512 + 511/2^AMP sin(2 pi acc / 2^24)), in parentheses. FREQ is the word
nearest each frequency, so the records are not coherent. Each record has its mean removed and a 7-term
Blackman-Harris window applied. The power of a tone is summed over 17 bins about it, and spurs are sought more
than 16 bins (610 Hz) from DC and from the fundamental.

.. list-table::
   :header-rows: 1

   * - Sine
     - FREQ
     - AMP 0
     - AMP 1
     - AMP 2
     - AMP 3
   * - 1 kHz
     - 1678
     - 83.96 (83.63)
     - 75.92 (75.58)
     - 66.97 (66.98)
     - 59.94 (59.88)
   * - 5 kHz
     - 8389
     - 83.56 (83.41)
     - 75.64 (75.64)
     - 66.90 (66.85)
     - 59.95 (59.85)
   * - 10 kHz
     - 16777
     - 83.21 (83.18)
     - 74.19 (74.26)
     - 66.11 (66.04)
     - 59.87 (59.79)
   * - 50 kHz
     - 83886
     - 76.68 (76.51)
     - 67.92 (68.11)
     - 61.83 (61.80)
     - 56.19 (56.14)
   * - 100 kHz
     - 167772
     - 74.67 (74.48)
     - 66.98 (67.18)
     - 60.06 (59.94)
     - 52.98 (53.02)
   * - 250 kHz
     - 419430
     - 75.21 (75.16)
     - 66.22 (66.51)
     - 58.98 (58.95)
     - 52.23 (52.22)
   * - 500 kHz
     - 838861
     - 69.76 (69.55)
     - 61.36 (61.36)
     - 55.89 (55.80)
     - 49.77 (49.78)
   * - 1 MHz
     - 1677722
     - 69.09 (69.11)
     - 61.65 (61.77)
     - 53.44 (53.48)
     - 47.58 (47.60)

The sequencer is within -0.29 to +0.34 dB of the ideal codes. At full scale it reaches 70 dBc from 1 kHz to
250 kHz, but not at 500 kHz (69.76 dBc) or 1 MHz (69.09 dBc), where the ideal codes are also below 70 dBc
(69.55 and 69.11 dBc). At these frequencies a period is close to a whole number of samples, so the rounding
error repeats and gathers into a few spurs. Read from the peak bin instead (--lobe 0), the full-scale figures
at 500 kHz and 1 MHz are 74.47 and 72.12 dBc for the sequencer and 73.73 and 72.00 dBc for the ideal codes.

To reproduce the table, run::

    python3 -m model.sine_sfdr

Latency
-------

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Latency
   * - D, while idle
     - DAC_CODE
     - 1 edge
   * - SEQ_EN rising
     - SEQ_BUSY and the first ramp code
     - 1 edge
   * - SEQ_EN falling
     - the ramp to D
     - the rest of the period, then 1 edge a code
   * - FREQ
     - DAC_CODE
     - 1 edge
   * - AMP
     - DAC_CODE
     - the first edge at which the phase crosses mid-scale
   * - RST_N falling
     - SEQ_BUSY low
     - none, asynchronous
   * - RST_N falling
     - DAC_CODE equal to D
     - 1 edge
   * - RST_N rising
     - first edge that acts on SEQ_EN
     - 3 edges

An edge is a rising edge of CLK, and the edge that samples an input counts as the first. data_path adds two CLK
edges between DAC_CODE and the switches.

Programming a frequency and an amplitude
----------------------------------------

To program a frequency f, set FREQ = round(f x 2^24 / 10 MHz). For example, 1 kHz is 1678, 100 kHz is 167772 and
1 MHz is 1677722. model.sequencer.frequency_word() gives the same word. Set AMP to 0 for full scale, or to 1, 2
or 3 to halve the amplitude once, twice or three times.

You may set FREQ and AMP before you raise SEQ_EN or while the sine plays. A new FREQ applies on the next sample
with the phase kept, and a new AMP waits for the next crossing of mid-scale. Hold SEQ_EN high for as long as the
sine should play, and then set it low. Wait for SEQ_BUSY to fall before you rely on D reaching the DAC directly.

Verification
------------

model/seq_cases.py runs the reference through a set of scenarios and writes tests/cases/sine_seq_vectors.txt,
one line of inputs and expected outputs a CLK edge. The scenarios cover every AMP, a FREQ of zero, one and
2^24 - 1, words on either side of 2^23, SEQ_EN falling and rising again in the middle of a period and during both
ramps, AMP changes at a peak and a trough, a reset in the middle of a period, and a stretch of random inputs.
benches/sine_seq_tb.sv applies each line on the falling edge of CLK and compares DAC_CODE and SEQ_BUSY after
the next rising edge. benches/sine_seq_reset_tb.sv asserts RST_N between edges, during the sine as well as at
power-up, and counts the output bits that are ever unknown. benches/logic.py runs both with the steer_cal
benches and prints the figures below, which signoff/steer.toml holds at zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - seq_bench_failures
     - cycles whose DAC_CODE or SEQ_BUSY differ from the reference
   * - seq_cases_checked
     - cycles compared, which must equal the lines of the vector file
   * - seq_reset_unknown_outputs
     - output bits seen unknown after RST_N fell
   * - seq_reset_samples
     - samples taken by the reset test

tests/faults/sine_sign_bit.patch takes the sine's sign from acc[22] instead of acc[23], and the testbench must
fail with it. tests/test_sequencer.py checks the reference, the table, the vector file and the SFDR
measurement, and applies the fault to a copy of the RTL.

Through the DAC
---------------

The model bench plays the sequencer's full-scale codes at the eight frequencies through its calibrated
mismatch draws at each corner, with its step charge, and takes the SFDR of the sample averages as
model/sine_sfdr.py takes it for the codes (``sequencer_<kHz>k_median_dbc`` and ``sequencer_<kHz>k_p1_dbc`` in
its log). Each record starts at phase zero and holds at least 40 periods and 16,384 samples or more. The slow
sines need long records, so they take the first draws only: 32 at 1 kHz, 128 at 5 kHz, 256 at 10 kHz and every
one of the 1,000 from 50 kHz. The table gives the median and the first percentile in dBc, from the block runs
of the model bench's first seed at each corner in the clean-clone CI run of commit 28e862b, drawn again by
model/draws.py as doc/datasheet.py does for its plot.

.. list-table::
   :header-rows: 1

   * - Sine
     - tt
     - ss_cold
     - ff_hot
   * - 1 kHz
     - 79.7, 74.3
     - 81.2, 72.8
     - 80.9, 73.5
   * - 5 kHz
     - 80.7, 71.4
     - 81.0, 72.7
     - 80.4, 73.0
   * - 10 kHz
     - 79.5, 71.7
     - 79.6, 72.7
     - 79.5, 71.7
   * - 50 kHz
     - 75.2, 70.7
     - 75.3, 70.7
     - 75.2, 70.0
   * - 100 kHz
     - 71.9, 69.6
     - 71.6, 69.2
     - 71.8, 69.4
   * - 250 kHz
     - 71.6, 69.6
     - 71.4, 69.3
     - 71.5, 69.4
   * - 500 kHz
     - 66.4, 64.6
     - 65.9, 64.3
     - 66.2, 64.9
   * - 1 MHz
     - 63.2, 61.5
     - 62.8, 60.9
     - 63.0, 61.3

Up to 250 kHz the DAC's static error and the codes' own spurs set the figure. At 500 kHz and 1 MHz the step
charge of each sample adds, and the first percentile falls to about 61 dBc at 1 MHz.
Co-simulation with the DAC
--------------------------

The bench sequencer (benches/sequencer.py) plays sine_seq into the whole transistor circuit through ngspice's
d_cosim at every corner. rtl/sine_seq_cosim.sv fixes FREQ at 1703936 (1.015625 MHz), AMP at 0 and D at 510,
because a d_cosim port carries 31 bits at most. You build it, and the walking-one module
benches/cosim/walk_seq.sv that checks its pins, with ``make seq-cosim``, which ``make cosim`` also runs.

CLK runs at 10 MHz from the start. RST_N is released after the third edge and SEQ_EN rises after the seventh,
so the sequencer plays two parked codes, the ramp-in to 512 and 12 samples of the sine. The bench compares
DAC_CODE and SEQ_BUSY on the bridge outputs with model/sequencer.py after every edge. It then takes the settled
load current of each sample, the mean over the last 20 ns before the edge that replaces its code at the
switches, and fits a straight line against the reference codes by least squares. The figure max_error_lsb is
the largest distance of a sample from that line, in fitted LSB, and signoff/steer.toml holds it to 0.5 LSB.

The bench fails, rather than reporting a figure, when a pin sits between the rails, a code differs from the
reference, a sample lies over 4 LSB from the line (a record one sample early or late does), or the fitted LSB
is over 20 % from 250 nA. tests/test_sequencer_bench.py checks these cases on written waveforms.

Size
----

A quick Yosys synthesis to the sky130_fd_sc_hd cells at the typical corner gives 1149 cells (8224 um^2), 44 of
them flip-flops. Yosys's generic synth alone gives 1534 cells. The run reads the RTL with read_slang::

    read_slang rtl/sine_seq.sv rtl/sine_seq_table.sv --top sine_seq
    synth -top sine_seq -flatten
    dfflibmap -liberty sky130_fd_sc_hd__tt_025C_1v80.lib
    abc -liberty sky130_fd_sc_hd__tt_025C_1v80.lib
    stat -liberty sky130_fd_sc_hd__tt_025C_1v80.lib

No dont-use list was applied, so the OpenROAD flow's count will differ.
