# Agreement missed at ff_hot after the large code steps

## What failed

The agreement bench compares the settled load current at 16 codes with the model's prediction from the segment currents of the same run. At ff_hot the worst error was 0.377 LSB (sample 1, code 640) and 0.297 LSB (sample 2, code 640), against 0.25 LSB. At ss_cold it gave 0.352 LSB in sample 1 and 0.079 LSB in sample 2, and at tt 0.221 and 0.181 LSB, within the limit (the CI run in the README).

## Cause

The error drops right after the two large rising steps of the sequence (codes 1 to 127 and 768 to 1022) and climbs back over microseconds. Each code switches many segments at once, and their gate and channel charge kicks VBN and VCN, which carry the array's gates on the diode's conductance and recover with a time constant of about a microsecond. Each code is read 50 to 78 ns after it reaches the switches, and the segment currents at full scale about 110 ns after the last large step, so both readings carry a kick of a few tenths of an LSB that has not recovered. This is a property of the circuit, not of the simulator: the figure moved by less than 0.001 LSB between reltol 1e-6 and 1e-4 (doc/convergence.rst). It is below the 0.5 LSB of the settling row, which is why the settling bench does not show it.

## Attempts

1. The prediction included the output resistance, taken from a 1 V step of the load return in the same run. The step kicked the bias too, and the full-scale current read 50 to 80 ns later moved by -9 nA, the wrong sign for an output resistance. The prediction now leaves the output resistance out. The 360 MOhm that the model bench measures at tt moves these codes by under 0.001 LSB.
2. The data edges were moved 1 ns before the clock's falling edges and the run switched to Gear integration with a 1 pA abstol, after one seed stopped with a time step too small at 320 ns. The run finished at every seed, and the figures stayed as above.
3. The prediction was taken from the segment currents alone, read through the output switches at full scale. tt met the row (0.221 and 0.181 LSB) and ff_hot did not (0.377 and 0.297 LSB).

## Fix not yet made

Holding each code for several microseconds, as the compliance bench holds each output level for 4 us, should let the bias recover before each reading. At 16 codes that is a run of about 60 us of the whole circuit, about 40 times the present one, which CI's CPU budget cannot carry. A bias that recovers faster (more current in the diode, or decoupling VBN and VCN against VSS so that the kick is smaller) would serve both this row and the spectral purity, and has not been designed. The row stays in signoff/pending with its figures.

## Held codes against fast steps at ss_cold, sample 1

The miss at ss_cold, sample 1, was split into a static and a dynamic part on the circuit of commit e82cd12, with the drawn array simulated from its merged extraction.

The bench as committed was run with `signoff sim signoff/steer.toml agreement --corner ss_cold --samples 2 -j 2 --out /tmp/helper-c/g1_fast`. signoff takes `--samples 0` or at least 2, and sample N is seed N, so sample 1 is the run with seed 1. It gave 0.35233 LSB at code 256 in sample 1 and 0.07857 LSB at code 512 in sample 2, as in CI. Each sample took about 110 s of CPU time.

The held run used the same netlist and seed. Its deck is the run.sp of sample 1 with only the bit sources, the clock and the control block replaced (kept under /tmp, not in the project). Each of the 16 codes is held 2 us, and the clock gives two edges to load each code and then stops. The step ceiling is 10 ns in place of 2 ns, and the tolerances are those of the committed deck. The load current is read twice for each code, 50 to 78 ns after the code reaches the switches (as the committed deck reads it, but after a held predecessor) and over the last 28 ns of the hold. The segment currents are read through the output switches at full scale, at the end of the 1023 hold. The run simulates 32.1 us and took 320 s of CPU time.

| Code | Committed deck, 80 ns a code (LSB) | Held 2 us, read at the end (LSB) | Held predecessor, read 50 to 78 ns after (LSB) |
|---|---|---|---|
| 1 | +0.0432 | +0.0001 | +0.0536 |
| 255 | +0.0480 | +0.0045 | +0.0242 |
| 256 | **-0.3523** | +0.0005 | +0.0345 |
| 512 | +0.0890 | -0.0007 | -0.0067 |
| 639 | +0.0841 | +0.0069 | +0.0258 |
| 768 | +0.0934 | -0.0043 | -0.0148 |
| 1022 | -0.1086 | -0.0020 | -0.1465 |
| Worst of 16 | 0.3523 at 256 | 0.0069 at 639 | 0.1465 at 1022 |

With every code held, the transistors agree with the model within 0.007 LSB, so the static model is exact for this draw. The miss needs the fast succession 128, 255, 256. The code 255 turns 127 LSB of binary bits on, and their falling dump gates lift VLOW, which the diode returns over about 100 ns. When 256 arrives 80 ns later, VLOW still sits at 0.684 V, against 0.668 V after a held predecessor. Unit 1's dump gate falls through the slow-fall device onto VLOW, so it falls more slowly. It is still at 1.37 V 50 ns after the code arrives and 1.11 V at 78 ns, against 1.23 V and 0.89 V after a held predecessor, and unit 1 keeps part of its current on DMPM through the reading. The load current 50 ns after 256 arrives is 253.5 LSB in the fast sequence and 255.8 LSB after a held 255. This is the stalled falling gate of the switch transitions at ss_cold, not the bias memory, because VBN moves by less than 0.01 mV in either run. A fix of the bias alone would leave this reading, so the circuit fix must be judged by readings after fast successive steps.

These node voltages come from copies of the two decks that also save VLOW, the gates of unit 1 and bit 6, and the switch drains, run with the same netlist and seed. The copy of the committed deck gave the same 16 errors as signoff to the last printed digit.

A deck taken out of a signoff run folder must be run with signoff's ngspice start-up file (SPICE_USERINIT_DIR pointing at the spice folder of that run, which sets `ngbehavior=hsa`). Without it, the same deck gave -28.7 LSB at code 768 in the fast sequence and -8.4 LSB 50 to 78 ns after a held 767, because an MSB unit's dump gate then takes about 300 ns to fall.

## Fix made

The cause of the remaining miss at ss_cold was the stalled falling gate (doc/failures/switch_driver-stalled-fall.md), and the bias memory at ff_hot came from the moving switch drains (doc/failures/cascode_bias-moving-drains.md). With both fixed, the agreement bench reads each of its 23 codes 100 to 138 ns after the code reaches the switches, in one rising sequence with 140 ns a code, and takes the segment currents from the load at seven codes that isolate each bit and unit. `signoff sim signoff/steer.toml agreement --corner tt,ss_cold,ff_hot --samples 2` on commit 4234b2f gave at most 0.0502 LSB at tt, 0.0643 LSB at ss_cold and 0.0610 LSB at ff_hot over both samples, against 0.25 LSB. With reltol halved and mismatch off the figure at ss_cold moved from 0.0271 to 0.0228 LSB (`python3 benches/convergence.py --corner ss_cold agreement`).
