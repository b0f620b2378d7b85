# The model took its comparator offset sigma from six copies

## What failed

The model bench feeds the calibration model a comparator offset sigma that it measures itself. At samples 1 and 2, as in CI, it read 0.75 to 1.4 mV, between 0.43 and 0.68 of the comparator_offset row at every corner and sample.

| Corner | Model, sample 1 | Model, sample 2 | comparator_offset row, 30 samples |
|---|---|---|---|
| tt | 0.755 mV | 1.050 mV | 1.756 mV |
| ss_cold | 0.874 mV | 0.940 mV | 1.573 mV |
| ff_hot | 0.977 mV | 1.404 mV | 2.056 mV |

## Cause

The bench took the sigma of six cal_sense copies in one deck. Its method is not at fault. When the row's own 30 single-copy decks at tt (seeds 1 to 30) are run the model's way (6 bisection steps, `tran 2n 100n`, the sink altered in place), they give 1.757 mV against the row's 1.756 mV, and each offset agrees with the row's within the 0.41 mV bracket. With only the alter changed (samples 1 to 10), the offsets match the row's to the last printed digit. A 0.5 ns time step gives the same offsets as 2 ns. Separate decks and copies in one deck also draw alike. In one run, twelve w=60 l=1 nfet_g5v0d10v5 devices spread as much as the same device does over 30 seeds (1.30 and 1.29 % for a pair's current difference).

The sigma of six samples scatters widely. About one estimate in four reads under 0.75 of the true sigma, and one in seventeen under half. The model's two samples also draw the same devices at every corner, because the seed and the netlist are the same and only the models change. The low draws of samples 1 and 2 therefore showed at all three corners. The same six-copy deck at tt with seeds 3 to 12 read 0.74 to 2.08 mV. Over 120 seeds of a single copy at tt the sigma is 1.63 mV, so the row's first 30 seeds also read about 8 % high.

## Fix

The bench now runs 30 copies, each in a deck of its own, with its own seed (the sample's seed times 1000, plus 1 to 30). The seed option is written ahead of the header's, because ngspice keeps the first one that it reads. If the seed option were ignored, every copy would have the same draw. The bench therefore fails if two copies show the same load mismatch.

Copies that share a deck also share its time points, so 30 copies in one deck took 223 s of CPU time at tt. Thirty decks take 49 to 56 s at the three corners, against 15 s for the old six-copy deck.

| Corner | Model, sample 1 | Model, sample 2 | comparator_offset row |
|---|---|---|---|
| tt | 1.594 mV | 1.521 mV | 1.756 mV |
| ss_cold | 1.503 mV | 1.399 mV | 1.573 mV |
| ff_hot | 1.779 mV | 1.758 mV | 2.056 mV |

The model and the row now agree within the spread of a 30-sample sigma (about 13 %).

The linearity figures hardly depend on this sigma, because the two calibration passes cancel the offset. With the row's sigma typed in for a trial run in place of the model's own (samples 1 and 2 at each corner), dnl_p99_lsb moved by at most 0.0012 LSB and inl_p99_lsb by -0.008 to +0.012 LSB.

## Where it showed

`signoff sim signoff/steer.toml model --corner CORNER -j 2`, samples 1 and 2, against `signoff sim signoff/steer.toml comparator_offset --corner CORNER`.
