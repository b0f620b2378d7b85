# Tap strip ends without psdm enclosure in the switch row

## What failed

The kit's rule psd.5a asks psdm to enclose a tap by 0.125 um. At both ends of switch_driver's p+ tap strip, at x = 0 and x = 109.48 um (y 6.88 to 7.30 um), the psdm ended flush with the tap. signoff's DRC passed the row: its KLayout deck, sky130A_mr.drc, holds no implant enclosure rule, and Magic's full rules do not flag it.

## Cause

Each slice draws its tap and the psdm over it flush with the slice's sides, so that the slices' taps abut into one strip. Inside the row that is right; at the row's two ends nothing grew the psdm past the tap.

## Fix

layout/switch_driver.py adds a 0.125 um psdm box at each end of the strip. DRC, LVS and extraction of switch_driver pass (`signoff run signoff/switch_driver.toml --only drc,lvs,pex`), with devices and wiring unchanged. layout/implant_enclosure.py checks psd.5a and nsd.5a on the flattened top cell, and tests/test_implant_enclosure.py requires no miss in unit_array, switch_driver and cascode_bias; on the row without the two boxes it finds exactly these two places.
