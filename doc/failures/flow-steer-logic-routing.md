# The flow did not route steer_cal and sine_seq together

## What failed

The first run of the stock OpenROAD flow on steer_logic (steer_cal and sine_seq as one top) kept steer_cal's settings: 35% core utilisation and a placement density of 0.60. The detailed router was left with 2,000 to 3,000 violations after each pass, mostly met1 shorts. Each pass took about 3.5 minutes, and the run was stopped. A second run at 25% and 0.40 routed clean but took about 16 minutes (950 s of user CPU time).

## Cause

ABC's default mapping for speed gave 3,565 cells. sine_seq's table interpolation and adder add many small gates, and the DONT_USE list keeps synthesis to simple gates. At a 10 MHz clock that speed is not needed.

## Fix

flow/config.mk maps for area (ABC_AREA = 1, about 2,400 cells before placement), with 25% utilisation and a density of 0.40, and gives its reason beside each. `make flow` then routes with no violation in 421 s of wall time. It gives 27.93 ns of setup slack and 0.074 ns of hold slack over the slow and fast corners, and the clean-clone CI run of commit 743f908 gave the same figures. The runs that failed were made by hand in the branch that added the top, under build/flow.
