# The agreement bench's period averages move with each mismatch draw

## What failed

The agreement bench holds the model's average load current over every code period against the transistors' (row dynamic_agreement, at most 0.5 LSB). The model takes the segment currents of the same run and the step charge of its own block runs, which have nominal devices. The row fails at ss_cold and ff_hot with mismatch on.

| Attempt | Codes after the rising part | tt, samples 1 and 2 | ss_cold, samples 1 and 2 | ff_hot, samples 1 and 2 |
|---|---|---|---|---|
| 1 | 922, 339, 1, 86, 660, 1023, 387, 0, 116, 512, 140 ns apart, 10 ns step ceiling | 0.45, 0.29 LSB | 0.61 LSB, sample 2 not run | not run |
| 2 | samples 22 to 33 of the 1.016 MHz record, 140 ns apart, 10 ns step ceiling | not run | 0.57, 0.70 LSB | not run |
| 3 | the same codes 100 ns apart, as the sines run, 2 ns step ceiling | 0.50, 0.44 LSB | 0.60, 0.91 LSB | 0.57, 0.20 LSB |
| 3a | as 3 with a 10 ns ceiling and a breakpoint every 0.5 ns, then 2 ns, after each edge of the last 12 codes | not run | 0.36, 0.76 LSB | not run |

Attempts 1, 2 and 3a were run with `signoff sim signoff/steer.toml agreement --corner CORNER --samples 2`. Attempt 3 is the clean-clone CI run of commit 28e862b. The bench keeps attempt 3.

## Cause

The model's charge is nominal, while each sample draws its own mismatch, and the worst periods move by up to 0.4 LSB between the two samples of one corner (period 27 at ss_cold: -0.03 and -0.65 LSB). The switch timing of each segment moves with the draw. A run of sample 1's deck at ss_cold outside signoff, without signoff's ngspice settings (ngbehavior=hsa), so with a mismatch draw of its own, showed the step from code 16 to 32 (binary 4 off, binary 5 on) overshooting to 38.6 LSB for about 20 ns before it settled at 32.4 LSB: binary 5 turned on several nanoseconds before binary 4 turned off. A delay for the whole path, fitted to the rising codes of the same run and applied to the others, made the worse sample of attempt 2 worse still (1.27 LSB), because the timing belongs to single segments.

The bench's own integration adds to it. At 100 ns periods a 10 ns step ceiling leaves too few time points on each step response, which is why attempt 3 runs at 2 ns. Attempt 3a kept the breakpoints only where the codes step both ways and misread the rising part.

## Status

The row stays open in signoff/pending with its best figure, 0.91 LSB at ss_cold, sample 2, in the bench as built. A late binary switch at ss_cold is a dynamic error of real parts that the model's 1,000 draws do not hold, because they draw currents, not switch timing, so the model's SFDR at 1.016 MHz may read high for some parts.
