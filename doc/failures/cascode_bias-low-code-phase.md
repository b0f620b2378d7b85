# Output drain_hold loop short of phase margin at the lowest binary codes

## What failed

Opened by double injection at its sense input on the whole output path, with the switch row drawn, the output drain_hold loop read 49.0 degrees at code 3 (tt), 59.4 degrees at code 1 (ss_cold) and 45.3 degrees at code 3 (ff_hot), against 60. Code 0 read 76.9, 70.8 and 81.4 degrees, and full scale 73.8 degrees or more. The dump loops kept 65 degrees or more. The stability bench had opened the loops at code 0, with units 0 to 3 on and at full scale only, broke them with an inductor, which took the amplifier's input capacitance off OUTS, and used plain switch devices, so it read 73.2 degrees at its worst.

## Cause

At codes 1 to about 31 the output cascode carries 0.3 to 8 uA in weak inversion, where its transconductance is the current over n kT/q. OUTS carries about 0.14 pF of its own, and each binary segment that is on adds its common node through a switch of a few kOhm: 70 fF for bit 0, 97 fF for bit 1, up to 332 fF for bit 4 in the drawn array. The cascode's source pole therefore stays between about 10 and 35 MHz over that range of codes, on the 16 to 55 MHz crossing, and takes up to 35 degrees there. At code 0 the pole lies far below the crossing, and from about code 60 far above it.

## Attempts

Each was tried at one corner on a scratch copy of the extracted netlists of benches/stability.sp and benches/settling.sp, with the change written into the extracted cascode_bias. Settling marked (short) is from a copy of the settling deck cut to the rising step and 700 ns, against the value at 700 ns, which reads about 0.2 ns under the full deck.

| Change to the output loop | Worst phase margin, ff_hot | Rising settling, ss_cold |
|---|---|---|
| none | 45.3 deg | 56.4 ns |
| zero resistor 16 kOhm (l=20) | 58.1 deg | 62.0 ns |
| zero resistor 16 kOhm, MIM 13 um | 63.7 deg | 75.6 ns |
| zero resistor 16 kOhm, MIM 15 um | 68.5 deg | 91.0 ns |
| zero resistor 16 kOhm, MIM 13 um, 1.5 and 2 times the boost tails | 65.5, 67.0 deg | 73.8, 73.0 ns (short) |
| zero resistor 16 kOhm, slew and fall boosts into the MIM node | 50.3 deg | 59.3 ns (short) |
| 25 fF from GO to OUTS, zero resistor 8 kOhm | 56.3 deg | not run |
| zero resistor 16 kOhm, thin pfet across it, gate VDDA/9 over REF | 54.8 deg | 57.1 ns (short) |

A zero low enough to give the phase back at the low codes also lies under the full-scale crossing, where it leaves a slow closed-loop pole. After a full-scale step the MIM's voltage then settles late, and OUTS drifts by a few millivolts, which the 4.5 pF of common nodes on OUTS turns into a fraction of an LSB at IOUT. A larger MIM or a smaller amplifier current lowers the crossing at every code and slows settling in the same way, and more boost current does not reach the slow part. With its gate on a fixed level over REF the shunt was already partly on at the low codes at ff_hot.

## Fix

The output loop's zero now moves with the output current. Its resistor is 36 kOhm (l=45, nine pieces in the layout) under a 10 um MIM, and xshunt, a pfet_g5v0d10v5 of w=8 l=0.5 in its own well on GO with its gate on the sense input, lies across it. Its VSG is the cascode's VGS, so it is off at the low codes and shunts the resistor to about 6 kOhm at full scale (7.4 kOhm for xshunt alone at tt). On the extracted output path the worst output-loop margin is 70.6, 86.0 and 65.0 degrees at tt, ss_cold and ff_hot (`signoff sim signoff/steer.toml stability --corner CORNER`), the rising settling at ss_cold 54.6 ns and its tail 0.044 LSB (`signoff sim signoff/steer.toml settling --corner ss_cold`). The pfet's gate adds about 11 fF to OUTS. The dump loops are unchanged.
