* segment_switch
* One segment's calibration override, its two swing-limited drivers and its switch pair. The switch
* width keeps each switch at or under 8 uA/um at its segment's full current (about 0.1 V drop), and
* 0.5 um is the narrowest.
.subckt segment_switch T SEL CAL_MODE C OUT DUMP VLOW VDDA VSS wswitch=4

* calibration override
xlno CAL_MODE T VSS VSS VDDA VDDA NO sky130_fd_sc_hd__nand2b_1
xlpn SEL CAL_MODE VSS VSS VDDA VDDA PN sky130_fd_sc_hd__nand2b_1
xlpk PN VSS VSS VDDA VDDA PK sky130_fd_sc_hd__inv_1
xlnd PN NO VSS VSS VDDA VDDA ND sky130_fd_sc_hd__nand2_1

* fall paths
* A gate falls only through a device held by the other gate, so it starts down once the other gate has
* risen past VLOW plus a threshold, and the pair crosses high however fast the fall is. The fall devices
* are low-threshold because their sources sit near VLOW with body effect, where standard devices are
* nearly off at ss_cold.

* output side
xpo GO NO VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xno GO NO MO VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MSB gate within 50 mV of VLOW in 1.3 ns at ss_cold
xco MO GD LO VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ waits for GD, as wide as xno
xeo LO PN VLOW VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as xno
xko GO PK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xso OUT GO C VSS sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={0.29*wswitch} as={0.29*wswitch} pd={2*wswitch+0.58} ps={2*wswitch+0.58}

* dump side
xpd GD ND VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnd GD ND MD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xno
xcd MD GO LD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ waits for GO
xed LD PN VLOW VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xeo
xkd GD PK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsd DUMP GD C VSS sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={0.29*wswitch} as={0.29*wswitch} pd={2*wswitch+0.58} ps={2*wswitch+0.58}
.ends segment_switch

* switch_driver
.subckt switch_driver TM0 TM1 TM2 TM3 TM4 TM5 TM6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 CAL_MODE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CM0 CM1 CM2 CM3 CM4 CM5 CM6 CB0 CB1 CB2 CB3 CB4 CB5 CB6 OUTS DMPM DMPB VLOW VDDA VSS

* driver low level
* VLOW is a diode fed by IBD from the bias mirror. The falling gates dump their charge into it. When all fourteen
* segments switch, the MIM holds the rise to about 50 mV at ss_cold and 100 mV at ff_hot, and the diode returns
* it over about 100 ns.
xvl VLOW VLOW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.55 V at 1 uA
xcvl VLOW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF against gate charge

* MSB units
xunit0 TM0 SEL0 CAL_MODE CM0 OUTS DMPM VLOW VDDA VSS segment_switch wswitch=4 $ 0.1 V drop at 32 uA
xunit1 TM1 SEL1 CAL_MODE CM1 OUTS DMPM VLOW VDDA VSS segment_switch wswitch=4
xunit2 TM2 SEL2 CAL_MODE CM2 OUTS DMPM VLOW VDDA VSS segment_switch wswitch=4
xunit3 TM3 SEL3 CAL_MODE CM3 OUTS DMPM VLOW VDDA VSS segment_switch wswitch=4
xunit4 TM4 SEL4 CAL_MODE CM4 OUTS DMPM VLOW VDDA VSS segment_switch wswitch=4
xunit5 TM5 SEL5 CAL_MODE CM5 OUTS DMPM VLOW VDDA VSS segment_switch wswitch=4
xunit6 TM6 SEL6 CAL_MODE CM6 OUTS DMPM VLOW VDDA VSS segment_switch wswitch=4

* binary bits
* SEL is tied high, so calibration steers every bit to DMPB and never parks it.
xbit0 TB0 VDDA CAL_MODE CB0 OUTS DMPB VLOW VDDA VSS segment_switch wswitch=0.5
xbit1 TB1 VDDA CAL_MODE CB1 OUTS DMPB VLOW VDDA VSS segment_switch wswitch=0.5
xbit2 TB2 VDDA CAL_MODE CB2 OUTS DMPB VLOW VDDA VSS segment_switch wswitch=0.5
xbit3 TB3 VDDA CAL_MODE CB3 OUTS DMPB VLOW VDDA VSS segment_switch wswitch=0.5
xbit4 TB4 VDDA CAL_MODE CB4 OUTS DMPB VLOW VDDA VSS segment_switch wswitch=0.5
xbit5 TB5 VDDA CAL_MODE CB5 OUTS DMPB VLOW VDDA VSS segment_switch wswitch=1
xbit6 TB6 VDDA CAL_MODE CB6 OUTS DMPB VLOW VDDA VSS segment_switch wswitch=2
.ends switch_driver
