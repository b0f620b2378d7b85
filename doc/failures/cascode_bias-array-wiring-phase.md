# drain_hold phase margin lost to the array's drain wiring

## What failed

With unit_array, switch_driver and cascode_bias all simulated from their extractions, the stability bench read a worst phase margin of 60.06 degrees at ff_hot, for the output loop at full scale (gain margin 23.6 dB), against a limit of 60. The dump loops at code 0 and the output loop at code 1 read 61.4 to 61.8 degrees. The same bench gave 67.7 degrees with cascode_bias extracted and unit_array from its schematic, and 62.7 degrees with unit_array extracted and cascode_bias from its schematic (both with the drain_hold MIMs alone on the gates).

## Cause

Each MSB unit's cascode drain (CM0 to CM6) carries about 0.56 pF of the array's own wiring, its channel tracks and its met3 spine, 0.19 pF of it coupling to the next unit's. A segment that is on hangs this node behind its switch, which acts as a further cascode of about 3 kOhm at 32 uA. That pole sits near 100 MHz, and the loops cross at 20 to 60 MHz, so at ff_hot each loop that holds several on units lost about 8 degrees. The schematic of unit_array has no wiring, which is why block runs on its schematic did not show it.

## Fix

A 4 kOhm res_high_po (w=0.5 l=5) now runs from each drain_hold's gate to its MIM, which puts a zero at about 160 MHz and returns the phase near the crossing. Tried on the extracted runs of the failing CI commit by editing the extraction's MIM lines (ideal resistors, one corner each):

| Change | Worst phase margin, ff_hot | Settling, ss_cold |
|---|---|---|
| none | 60.06 deg | 54.46 ns |
| output MIM 12 um (from 11) | 61.42 deg | 58.45 ns |
| every MIM 1 um larger | 63.75 deg | 58.27 ns |
| 2 kOhm under each MIM | 67.13 deg | 55.03 ns |
| 4 kOhm under each MIM | 72.81 deg | 55.87 ns |

A larger MIM buys phase only by slowing the output loop, which costs settling that has 5.5 ns left at ss_cold. The series resistor keeps the crossing where it is. With 4 kOhm the tt and ss_cold margins read 78.8 and 76.2 degrees and the gain margin is at least 24.5 dB. The resistor is drawn next to each MIM in cascode_bias, and the sign-off figures on the new layout are in the README.
