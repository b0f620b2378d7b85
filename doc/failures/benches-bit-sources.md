# Whole-circuit benches crawled through every code change

## What failed

The first function bench at tt had not finished after 18 minutes of CPU time. A profile of its first 1.3 us took 290 s, with 13,500 time points where the 0.5 ns step limit asks for 2,600. Around each code change the simulator took about a hundred steps of 10 ps.

## Cause

The data bits came from behavioural sources that took floor() of a code waveform. Each bit jumped at a time that the simulator could not know in advance, so every jump was found by cutting the step down until the truncation error passed.

## Fix

Each bit is now its own PWL source with a 0.2 ns edge, written by benches/code_pwl.py from the code list. The simulator places a breakpoint at every edge. The function bench then ran at tt in a few minutes.
