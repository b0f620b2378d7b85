# cascode_bias: idle dump node floats above its limit

## What failed

With every MSB unit steered to the output, the MSB dump node DMPM carried nothing but switch leakage and rose to 1.78 V at tt, 1.75 V at ss_cold and 1.73 V at ff_hot, with DRM at 3.63 V. The limit for this node is 1.55 V (0.2 V under the 1.75 V rating of the switch and source devices). The cascode_headroom_block bench showed it at all three corners, as `dmpm_idle_v`.

## Cause

The dump cascode shares VG with the output cascode, so VG is set for 224 uA to 256 uA at a 0.8 V source. At a few pA the cascode source settles where the weak-inversion current equals the leakage, which is about 0.15 V under VG. A float of 1.2 V to 1.5 V holds only for a node that keeps a current near the 62.5 nA keep-alive, and only OUTS has one.

## Fix

A bleed of 62.5 nA now sinks from DMPM at every code, mirrored from IBR. DMPB gets a matched bleed, because in calibration a current on one dump bus alone would shift the comparison by one trim step, and the swap of the sense loads does not cancel it. The idle DMPM now sits at 1.18 V (tt), 1.10 V (ss_cold) and 1.28 V (ff_hot). The bleeds are dump current, so they add nothing to IOUT, and their mirror takes 1 uA from VDDH.
