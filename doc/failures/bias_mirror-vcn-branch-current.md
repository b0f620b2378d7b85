# Cascode bias branch ran 17% low

## What failed

The first VCN branch drew 1.67 uA instead of 2 uA, so the array source drain nodes sat at 0.217 V at tt instead of about 0.27 V. mirror_block at tt showed it in vs_node_v.

## Cause

The branch pfet was a w=4 l=4 device mirrored from a w=2 l=4 diode. The two widths fall in different model bins, and the narrow-width effect does not scale between them. The pfet diode also dropped 1.24 V at 1 uA, which left its cascoded nfet reference without headroom at ss_cold.

## Fix

Every pfet of the mirror is now the same w=4 l=2 device, repeated with m and mult for larger currents. The nfet reference of the pfet diode lost its cascode, because its bias only sets IBD and the VCN branch current, where a few percent is harmless. The branch was then raised to 4 uA with a 67.5 kOhm resistor, so VCN settles in under 6 us with the wire load of the array.
