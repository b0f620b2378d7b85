# Falling switch gate stalled at ss_cold

## What failed

With all fourteen segments switching together, an MSB unit's falling dump gate was still at 1.55 V 3 ns after its input edge and 1.15 V after 10 ns at ss_cold, against 0.69 V within 1 ns at tt, so both switches of the pair shared the unit's current for about 10 ns. The switch_transition bench, which waits until the rising gate is within 50 mV of VDDA and the falling one within 50 mV of VLOW at the same instant, read 24.8 ns at ss_cold and 26.6 ns at ss_cold with low passives, against 2 ns. The same stall made the agreement miss at ss_cold, sample 1: 80 ns after a step that had lifted VLOW, unit 1's dump gate was still at 1.37 V 50 ns into code 256 (doc/failures/agreement-bias-kick.md).

## Cause

The fall path was a standard-threshold w=0.42 l=0.5 device in series with the VLOW enable. Its source sits on VLOW, about 0.55 V, with body effect, so at ss_cold and 1.62 V it was nearly off. It was weak on purpose, so that the pair's gates cross high.

## Fix

Each gate now falls through three low-threshold devices in series, w=2 l=0.15 each: the driver's own input, the VLOW enable, and a device held by the other gate of the pair. A gate can only fall once the other has risen, so the pair crosses high however fast the fall is. Stronger devices without the third one settled in 1.1 ns but crossed 60 to 214 mV under the switches' off level at tt and ff_hot. The bench reads 0.43, 1.31 and 0.29 ns at tt, ss_cold and ff_hot and at most 1.37 ns at the six crossings, with the gates crossing at least 0.24 V above the off level (doc/crossings.rst). VLOW now rises by up to 103 mV at ff_hot when every segment switches, which leaves the off switches far below threshold.
