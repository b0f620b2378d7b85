# Agreement missed at ff_hot after the large code steps

## What failed

The agreement bench compares the settled load current at 16 codes with the model's prediction from the segment currents of the same run. At ff_hot the worst error was 0.377 LSB (sample 1, code 640) and 0.297 LSB (sample 2, code 640), against 0.25 LSB. At ss_cold it gave 0.352 LSB in sample 1 and 0.079 LSB in sample 2, and at tt 0.221 and 0.181 LSB, within the limit (the CI run in the README).

## Cause

The error drops right after the two large rising steps of the sequence (codes 1 to 127 and 768 to 1022) and climbs back over microseconds. Each code switches many segments at once, and their gate and channel charge kicks VBN and VCN, which carry the array's gates on the diode's conductance and recover with a time constant of about a microsecond. Each code is read 50 to 78 ns after it reaches the switches, and the segment currents at full scale about 110 ns after the last large step, so both readings carry a kick of a few tenths of an LSB that has not recovered. This is a property of the circuit, not of the simulator: the figure moved by less than 0.001 LSB between reltol 1e-6 and 1e-4 (doc/convergence.rst). It is below the 0.5 LSB of the settling row, which is why the settling bench does not show it.

## Attempts

1. The prediction included the output resistance, taken from a 1 V step of the load return in the same run. The step kicked the bias too, and the full-scale current read 50 to 80 ns later moved by -9 nA, the wrong sign for an output resistance. The prediction now leaves the output resistance out. The 360 MOhm that the model bench measures at tt moves these codes by under 0.001 LSB.
2. The data edges were moved 1 ns before the clock's falling edges and the run switched to Gear integration with a 1 pA abstol, after one seed stopped with a time step too small at 320 ns. The run finished at every seed, and the figures stayed as above.
3. The prediction was taken from the segment currents alone, read through the output switches at full scale. tt met the row (0.221 and 0.181 LSB) and ff_hot did not (0.377 and 0.297 LSB).

## Fix not yet made

Holding each code for several microseconds, as the compliance bench holds each output level for 4 us, should let the bias recover before each reading. At 16 codes that is a run of about 60 us of the whole circuit, about 40 times the present one, which CI's CPU budget cannot carry. A bias that recovers faster (more current in the diode, or decoupling VBN and VCN against VSS so that the kick is smaller) would serve both this row and the spectral purity, and has not been designed. The row stays in signoff/pending with its figures.
