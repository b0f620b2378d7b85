# cal_sense: SR latch loads gave the comparator hysteresis

The first cut of cal_sense fed the StrongARM outputs straight into a NAND SR latch. In the comparator_block testbench at tt, DECISION stayed high for both the +0.1 mV and the -0.1 mV input after a first decision of 1 taken at the operating point.

The input capacitance of a NAND input depends on the state of the other input. With the latch holding 1, the gate driven by one StrongARM output had its series transistor conducting and the other had it off, so the two regenerating nodes saw unequal loads. The offset this adds is far above 0.1 mV and always favours the decision already held, so the comparator could not leave its old state.

Both StrongARM outputs now drive an identical inverter, whose input capacitance does not depend on the latch state, and the inverters set and reset a NOR latch. The comparator_block testbench now decides +0.1 mV and -0.1 mV correctly at tt, ss_cold and ff_hot.
