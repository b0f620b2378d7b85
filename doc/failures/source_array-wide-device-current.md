# Wide source devices do not act as unit cells

## What failed

A segment drawn as one nfet_01v8 of w=n and l=15 did not carry n times the current of a w=1 cell at the same VBN. At tt a w=126 device carried 170.5 cells' worth of current (35% high), and a w=40 diode device 22% high, so an MSB unit would have read about 172 LSB against 128. With nf=n the ratio was exact at tt but 4.6% high at ss_cold and 2.9% low at ff_hot, which is more than the trim range of -2.0 to +1.75 LSB.

## Cause

The kit model bins its parameters by device width, and its narrow-width effect makes a 1 um cell weaker per um than a wide device. The kit wrapper also scales the corner shift of the threshold by the total width, so fingers (nf) get the corner shift of a wide device.

## Fix

Every cell-based device in unit_array, source_array and bias_mirror is one kit instance of w=1 with m and mult set to the cell count (w=1 l=15 m=126 mult=126 for an MSB unit). m gives the current of n separate 1 um cells at every corner, and mult scales the mismatch sigma with the total area. ngspice keeps m on the kit device, which was checked against a single w=1 cell (ratio exactly 126 at tt and ss_cold). Cascodes use the same form with l=1.

## Where it showed

A device sweep of w=1 to 126 at l=15 and VBN for 250 nA, at tt, ss_cold and ff_hot, before the array was written. mirror_block now prints unit_na and msb_lsb within 0.2% of 250 nA and 128 LSB at all three corners.
