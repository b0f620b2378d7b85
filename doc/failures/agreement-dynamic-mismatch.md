# The agreement bench's period averages move with each mismatch draw

## What failed

The agreement bench holds the model's average load current over every code period against the transistors' (row dynamic_agreement, at most 0.5 LSB). The model takes the segment currents of the same run and the step charge of its own block runs, which have nominal devices. At ss_cold the row fails with mismatch on.

| Attempt | Codes after the rising part | ss_cold, sample 1 | ss_cold, sample 2 | ss_cold, mismatch off |
|---|---|---|---|---|
| 1 | 922, 339, 1, 86, 660, 1023, 387, 0, 116, 512, 140 ns apart, 10 ns step ceiling | 0.61 LSB | not run | not run |
| 2 | samples 22 to 33 of the 1.016 MHz record, 140 ns apart, 10 ns step ceiling | 0.57 LSB | 0.70 LSB | 0.42 LSB |
| 3 | the same codes 100 ns apart, as the sines run, 2 ns step ceiling | 1.17 LSB | 0.84 LSB | 0.36 LSB |

At tt, attempt 1 gave 0.45 and 0.29 LSB. Each run is `signoff sim signoff/steer.toml agreement --corner ss_cold --samples 2`, or its run.sp with MC_MM_SWITCH=0 run again by hand for the column without mismatch.

## Cause

Two causes add up. The first is the bench's integration: a 10 ns step ceiling leaves too few time points on the step response for an average over the period, which moved the nominal figure from 0.36 to 0.55 LSB at 100 ns periods. The second is the switch timing of each draw, which the nominal model cannot know. In sample 1 of attempt 3 the step from code 16 to 32 (binary 4 off, binary 5 on) overshoots to 38.6 LSB for about 20 ns before it settles at 32.4 LSB, while the same step with mismatch off rises without overshoot. Binary 5 turns on several nanoseconds before binary 4 turns off, so both carry current. The same draw-to-draw timing moves the 1.016 MHz codes by up to 0.6 LSB between samples 1 and 2. A same-run delay, fitted to the rising codes and applied to the others, made sample 2 worse (0.28 and 1.27 LSB), because the timing belongs to single segments, not to the whole path.

## Status

The bench keeps attempt 3, whose timing is that of the sines the model predicts. The row stays open in signoff/pending with its best figures. With mismatch off the model comes within 0.36 LSB at ss_cold. The glitch of a late binary switch at ss_cold is a dynamic error of real parts that the model's 1,000 draws do not hold, because they draw currents, not switch timing, so the model's SFDR at 1.016 MHz may read high for some parts at ss_cold.
