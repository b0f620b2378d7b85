# Switch drains that moved with the code

## What failed

The output cascode and the two dump cascodes shared one gate, VG, which a replica loop set so that a 4 uA copy of one source stack had its switch drain at REF (4/9 of VDDA). Each cascode's source then sat at VG less its own VGS, and that VGS follows the cascode's current. OUTS, DMPM and DMPB were therefore at different voltages at almost every code: 135 mV apart at code 895 at tt (OUTS 0.778 V, DMPM 0.913 V), and at full scale OUTS was at 0.818 V against DMPM at 0.868 V at code 0 (ff_hot).

Two faults followed.
- A segment that changes sides moves its common node by the difference of the two drains, and that node's capacitance (126 cascode drains and their wiring for an MSB unit) is charged through the output switch. Every code step left a dip or a bump in IOUT, up to 30 LSB for about 20 ns at the load. One period of the 50 kHz full-scale sine through the whole circuit gave 63.3 dBc at tt from each sample's average load current, against 72.9 dBc from the settled values (doc/sine.rst).
- The cascodes' gate-drain charge moved VCN on a full-scale step, the source drains followed and passed it to VBN, and IOUT stayed 0.14 LSB short at tt from 100 ns to about 2 us after a rising full-scale step (0.142 LSB in the reworked settling bench, `signoff sim signoff/steer.toml settling --corner tt` on the replica circuit).

## Cause

One gate voltage can give one current density only. The output cascode runs from the 62.5 nA keep-alive to 255.75 uA, so its VGS spans about 460 mV, and no single gate holds its source still.

## Fix

Each cascode has its own gate amplifier, drain_hold, which holds its source at REF at every current (cells/cascode_bias.spice). The replica branch and its amplifier are gone, because the three loops now do what the replica did for each side. The sizing followed from block runs of the stability netlist with ideal switch gates (tt, outside the project):

1. A fast amplifier (6 uA tail, no added capacitance) settled a full-scale step in 29 ns with a tail of 0.003 LSB, but its loop phase margin was 24 to 35 degrees at the high-current codes, where the cascode's source pole (about 1/gm into 1.4 pF of common nodes at full scale) sits near 200 MHz.
2. A MIM on each gate brought the crossing down to 20 to 50 MHz and the margin over 60 degrees, but the gate then slewed its 460 mV in about 25 ns, OUTS fell to 0.44 V, and the rising step took 82 ns.
3. A slew boost, an unbalanced second pair that adds current only when the source is about 100 mV off REF, restored the speed without touching the small-signal margins much. A mirror-image fall boost shortened the falling step.
4. DMPB carried only 0.31 uA at full scale, and its loop had 16 to 37 degrees of margin there whatever its gate capacitance. A 4 uA keep-alive on DMPB in normal operation, off while CAL_MODE is high so that calibration still compares the matched bleeds, and a cascode twice as wide fixed it.

5. The amplifiers' input devices sit on OUTS. With the boost pair 16 to 1 (its large device w=16 on the sensed node) OUTS measured 0.152 pF at ss_cold, over the outs_cap row's 0.15 pF. Halving every input device brought it to 0.133 pF, but the main pair at w=4 then ran out of headroom under its tail at ss_cold (REF is 0.72 V there), and the rising step took 70 ns. The main pair is back at w=8, and the boost pairs are 8 to 1 with their large devices at w=8: 0.142 pF at ss_cold and 55.2 ns (`signoff sim signoff/steer.toml outs_cap settling --corner ss_cold`).

The figures of the finished circuit are in the README.
