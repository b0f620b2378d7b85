# The first calibration decisions were taken on a disturbed bias

## What failed

In the co-simulated calibration with a wait of 3 cycles, the reference current on DMPB fell from 32.18 uA to 17.65 uA when CAL_MODE rose, and was still 27.68 uA at the first strobe, 1.75 us later (tt, sample 1). At ff_hot in sample 1, pass A of unit 0 stored one code off the model (3 against 4), though the stored code still agreed.

## Cause

CAL_MODE parks units 1 to 6. Their source stacks collapse, and the extra gate charge of 756 cells pulls VBN down, so every source current drops by about 45% and recovers over about 6 us. steer_cal raised CAL_MODE at the end of its 32-cycle wait, so the wait covered the start-up but not this recovery.

## Fix

steer_cal selects unit 0 and raises CAL_MODE at the start of its wait. With a wait of 16 cycles in the bench, DMPB read 32.20 uA at the first strobe against 32.18 uA settled (doc/calibration.rst). The calibration bench now runs with that wait, and the product keeps 32.
