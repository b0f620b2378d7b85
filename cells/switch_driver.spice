* switch_driver
.subckt switch_driver TM0 TM1 TM2 TM3 TM4 TM5 TM6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 CAL_MODE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CM0 CM1 CM2 CM3 CM4 CM5 CM6 CB0 CB1 CB2 CB3 CB4 CB5 CB6 OUTS DMPM DMPB VLOW VDDA VSS

* driver low level
* VLOW is a diode fed by IBD from the bias mirror. The falling gates dump their charge into it, so the MIM holds it
* to a few mV while the diode returns it.
xvl VLOW VLOW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.55 V at 1 uA
xcvl VLOW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF against gate charge

* MSB unit 0
xlnom0 CAL_MODE TM0 VSS VSS VDDA VDDA NOM0 sky130_fd_sc_hd__nand2b_1
xlpnm0 SEL0 CAL_MODE VSS VSS VDDA VDDA PNM0 sky130_fd_sc_hd__nand2b_1
xlpkm0 PNM0 VSS VSS VDDA VDDA PKM0 sky130_fd_sc_hd__inv_1
xlndm0 PNM0 NOM0 VSS VSS VDDA VDDA NDM0 sky130_fd_sc_hd__nand2_1
xpom0 GOM0 NOM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnom0 GOM0 NOM0 LOM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeom0 LOM0 PNM0 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkom0 GOM0 PKM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsom0 OUTS GOM0 CM0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 V drop at 32 uA
xpdm0 GDM0 NDM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndm0 GDM0 NDM0 LDM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedm0 LDM0 PNM0 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdm0 GDM0 PKM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdm0 DMPM GDM0 CM0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MSB unit 1
xlnom1 CAL_MODE TM1 VSS VSS VDDA VDDA NOM1 sky130_fd_sc_hd__nand2b_1
xlpnm1 SEL1 CAL_MODE VSS VSS VDDA VDDA PNM1 sky130_fd_sc_hd__nand2b_1
xlpkm1 PNM1 VSS VSS VDDA VDDA PKM1 sky130_fd_sc_hd__inv_1
xlndm1 PNM1 NOM1 VSS VSS VDDA VDDA NDM1 sky130_fd_sc_hd__nand2_1
xpom1 GOM1 NOM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnom1 GOM1 NOM1 LOM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeom1 LOM1 PNM1 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkom1 GOM1 PKM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsom1 OUTS GOM1 CM1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 V drop at 32 uA
xpdm1 GDM1 NDM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndm1 GDM1 NDM1 LDM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedm1 LDM1 PNM1 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdm1 GDM1 PKM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdm1 DMPM GDM1 CM1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MSB unit 2
xlnom2 CAL_MODE TM2 VSS VSS VDDA VDDA NOM2 sky130_fd_sc_hd__nand2b_1
xlpnm2 SEL2 CAL_MODE VSS VSS VDDA VDDA PNM2 sky130_fd_sc_hd__nand2b_1
xlpkm2 PNM2 VSS VSS VDDA VDDA PKM2 sky130_fd_sc_hd__inv_1
xlndm2 PNM2 NOM2 VSS VSS VDDA VDDA NDM2 sky130_fd_sc_hd__nand2_1
xpom2 GOM2 NOM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnom2 GOM2 NOM2 LOM2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeom2 LOM2 PNM2 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkom2 GOM2 PKM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsom2 OUTS GOM2 CM2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 V drop at 32 uA
xpdm2 GDM2 NDM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndm2 GDM2 NDM2 LDM2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedm2 LDM2 PNM2 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdm2 GDM2 PKM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdm2 DMPM GDM2 CM2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MSB unit 3
xlnom3 CAL_MODE TM3 VSS VSS VDDA VDDA NOM3 sky130_fd_sc_hd__nand2b_1
xlpnm3 SEL3 CAL_MODE VSS VSS VDDA VDDA PNM3 sky130_fd_sc_hd__nand2b_1
xlpkm3 PNM3 VSS VSS VDDA VDDA PKM3 sky130_fd_sc_hd__inv_1
xlndm3 PNM3 NOM3 VSS VSS VDDA VDDA NDM3 sky130_fd_sc_hd__nand2_1
xpom3 GOM3 NOM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnom3 GOM3 NOM3 LOM3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeom3 LOM3 PNM3 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkom3 GOM3 PKM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsom3 OUTS GOM3 CM3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 V drop at 32 uA
xpdm3 GDM3 NDM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndm3 GDM3 NDM3 LDM3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedm3 LDM3 PNM3 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdm3 GDM3 PKM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdm3 DMPM GDM3 CM3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MSB unit 4
xlnom4 CAL_MODE TM4 VSS VSS VDDA VDDA NOM4 sky130_fd_sc_hd__nand2b_1
xlpnm4 SEL4 CAL_MODE VSS VSS VDDA VDDA PNM4 sky130_fd_sc_hd__nand2b_1
xlpkm4 PNM4 VSS VSS VDDA VDDA PKM4 sky130_fd_sc_hd__inv_1
xlndm4 PNM4 NOM4 VSS VSS VDDA VDDA NDM4 sky130_fd_sc_hd__nand2_1
xpom4 GOM4 NOM4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnom4 GOM4 NOM4 LOM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeom4 LOM4 PNM4 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkom4 GOM4 PKM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsom4 OUTS GOM4 CM4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 V drop at 32 uA
xpdm4 GDM4 NDM4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndm4 GDM4 NDM4 LDM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedm4 LDM4 PNM4 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdm4 GDM4 PKM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdm4 DMPM GDM4 CM4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MSB unit 5
xlnom5 CAL_MODE TM5 VSS VSS VDDA VDDA NOM5 sky130_fd_sc_hd__nand2b_1
xlpnm5 SEL5 CAL_MODE VSS VSS VDDA VDDA PNM5 sky130_fd_sc_hd__nand2b_1
xlpkm5 PNM5 VSS VSS VDDA VDDA PKM5 sky130_fd_sc_hd__inv_1
xlndm5 PNM5 NOM5 VSS VSS VDDA VDDA NDM5 sky130_fd_sc_hd__nand2_1
xpom5 GOM5 NOM5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnom5 GOM5 NOM5 LOM5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeom5 LOM5 PNM5 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkom5 GOM5 PKM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsom5 OUTS GOM5 CM5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 V drop at 32 uA
xpdm5 GDM5 NDM5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndm5 GDM5 NDM5 LDM5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedm5 LDM5 PNM5 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdm5 GDM5 PKM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdm5 DMPM GDM5 CM5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MSB unit 6
xlnom6 CAL_MODE TM6 VSS VSS VDDA VDDA NOM6 sky130_fd_sc_hd__nand2b_1
xlpnm6 SEL6 CAL_MODE VSS VSS VDDA VDDA PNM6 sky130_fd_sc_hd__nand2b_1
xlpkm6 PNM6 VSS VSS VDDA VDDA PKM6 sky130_fd_sc_hd__inv_1
xlndm6 PNM6 NOM6 VSS VSS VDDA VDDA NDM6 sky130_fd_sc_hd__nand2_1
xpom6 GOM6 NOM6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnom6 GOM6 NOM6 LOM6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeom6 LOM6 PNM6 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkom6 GOM6 PKM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsom6 OUTS GOM6 CM6 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 V drop at 32 uA
xpdm6 GDM6 NDM6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndm6 GDM6 NDM6 LDM6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedm6 LDM6 PNM6 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdm6 GDM6 PKM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdm6 DMPM GDM6 CM6 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* binary bit 0
* SEL is tied high, so calibration steers this bit to DMPB and never parks it.
xlnob0 CAL_MODE TB0 VSS VSS VDDA VDDA NOB0 sky130_fd_sc_hd__nand2b_1
xlpnb0 VDDA CAL_MODE VSS VSS VDDA VDDA PNB0 sky130_fd_sc_hd__nand2b_1
xlpkb0 PNB0 VSS VSS VDDA VDDA PKB0 sky130_fd_sc_hd__inv_1
xlndb0 PNB0 NOB0 VSS VSS VDDA VDDA NDB0 sky130_fd_sc_hd__nand2_1
xpob0 GOB0 NOB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnob0 GOB0 NOB0 LOB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeob0 LOB0 PNB0 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkob0 GOB0 PKB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsob0 OUTS GOB0 CB0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdb0 GDB0 NDB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndb0 GDB0 NDB0 LDB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedb0 LDB0 PNB0 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdb0 GDB0 PKB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdb0 DMPB GDB0 CB0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary bit 1
* SEL is tied high, so calibration steers this bit to DMPB and never parks it.
xlnob1 CAL_MODE TB1 VSS VSS VDDA VDDA NOB1 sky130_fd_sc_hd__nand2b_1
xlpnb1 VDDA CAL_MODE VSS VSS VDDA VDDA PNB1 sky130_fd_sc_hd__nand2b_1
xlpkb1 PNB1 VSS VSS VDDA VDDA PKB1 sky130_fd_sc_hd__inv_1
xlndb1 PNB1 NOB1 VSS VSS VDDA VDDA NDB1 sky130_fd_sc_hd__nand2_1
xpob1 GOB1 NOB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnob1 GOB1 NOB1 LOB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeob1 LOB1 PNB1 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkob1 GOB1 PKB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsob1 OUTS GOB1 CB1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdb1 GDB1 NDB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndb1 GDB1 NDB1 LDB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedb1 LDB1 PNB1 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdb1 GDB1 PKB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdb1 DMPB GDB1 CB1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary bit 2
* SEL is tied high, so calibration steers this bit to DMPB and never parks it.
xlnob2 CAL_MODE TB2 VSS VSS VDDA VDDA NOB2 sky130_fd_sc_hd__nand2b_1
xlpnb2 VDDA CAL_MODE VSS VSS VDDA VDDA PNB2 sky130_fd_sc_hd__nand2b_1
xlpkb2 PNB2 VSS VSS VDDA VDDA PKB2 sky130_fd_sc_hd__inv_1
xlndb2 PNB2 NOB2 VSS VSS VDDA VDDA NDB2 sky130_fd_sc_hd__nand2_1
xpob2 GOB2 NOB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnob2 GOB2 NOB2 LOB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeob2 LOB2 PNB2 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkob2 GOB2 PKB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsob2 OUTS GOB2 CB2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdb2 GDB2 NDB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndb2 GDB2 NDB2 LDB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedb2 LDB2 PNB2 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdb2 GDB2 PKB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdb2 DMPB GDB2 CB2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary bit 3
* SEL is tied high, so calibration steers this bit to DMPB and never parks it.
xlnob3 CAL_MODE TB3 VSS VSS VDDA VDDA NOB3 sky130_fd_sc_hd__nand2b_1
xlpnb3 VDDA CAL_MODE VSS VSS VDDA VDDA PNB3 sky130_fd_sc_hd__nand2b_1
xlpkb3 PNB3 VSS VSS VDDA VDDA PKB3 sky130_fd_sc_hd__inv_1
xlndb3 PNB3 NOB3 VSS VSS VDDA VDDA NDB3 sky130_fd_sc_hd__nand2_1
xpob3 GOB3 NOB3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnob3 GOB3 NOB3 LOB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeob3 LOB3 PNB3 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkob3 GOB3 PKB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsob3 OUTS GOB3 CB3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdb3 GDB3 NDB3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndb3 GDB3 NDB3 LDB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedb3 LDB3 PNB3 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdb3 GDB3 PKB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdb3 DMPB GDB3 CB3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary bit 4
* SEL is tied high, so calibration steers this bit to DMPB and never parks it.
xlnob4 CAL_MODE TB4 VSS VSS VDDA VDDA NOB4 sky130_fd_sc_hd__nand2b_1
xlpnb4 VDDA CAL_MODE VSS VSS VDDA VDDA PNB4 sky130_fd_sc_hd__nand2b_1
xlpkb4 PNB4 VSS VSS VDDA VDDA PKB4 sky130_fd_sc_hd__inv_1
xlndb4 PNB4 NOB4 VSS VSS VDDA VDDA NDB4 sky130_fd_sc_hd__nand2_1
xpob4 GOB4 NOB4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnob4 GOB4 NOB4 LOB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeob4 LOB4 PNB4 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkob4 GOB4 PKB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsob4 OUTS GOB4 CB4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdb4 GDB4 NDB4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndb4 GDB4 NDB4 LDB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedb4 LDB4 PNB4 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdb4 GDB4 PKB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdb4 DMPB GDB4 CB4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary bit 5
* SEL is tied high, so calibration steers this bit to DMPB and never parks it.
xlnob5 CAL_MODE TB5 VSS VSS VDDA VDDA NOB5 sky130_fd_sc_hd__nand2b_1
xlpnb5 VDDA CAL_MODE VSS VSS VDDA VDDA PNB5 sky130_fd_sc_hd__nand2b_1
xlpkb5 PNB5 VSS VSS VDDA VDDA PKB5 sky130_fd_sc_hd__inv_1
xlndb5 PNB5 NOB5 VSS VSS VDDA VDDA NDB5 sky130_fd_sc_hd__nand2_1
xpob5 GOB5 NOB5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnob5 GOB5 NOB5 LOB5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeob5 LOB5 PNB5 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkob5 GOB5 PKB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsob5 OUTS GOB5 CB5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb5 GDB5 NDB5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndb5 GDB5 NDB5 LDB5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedb5 LDB5 PNB5 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdb5 GDB5 PKB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdb5 DMPB GDB5 CB5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary bit 6
* SEL is tied high, so calibration steers this bit to DMPB and never parks it.
xlnob6 CAL_MODE TB6 VSS VSS VDDA VDDA NOB6 sky130_fd_sc_hd__nand2b_1
xlpnb6 VDDA CAL_MODE VSS VSS VDDA VDDA PNB6 sky130_fd_sc_hd__nand2b_1
xlpkb6 PNB6 VSS VSS VDDA VDDA PKB6 sky130_fd_sc_hd__inv_1
xlndb6 PNB6 NOB6 VSS VSS VDDA VDDA NDB6 sky130_fd_sc_hd__nand2_1
xpob6 GOB6 NOB6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xnob6 GOB6 NOB6 LOB6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xeob6 LOB6 PNB6 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkob6 GOB6 PKB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsob6 OUTS GOB6 CB6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdb6 GDB6 NDB6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xndb6 GDB6 NDB6 LDB6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the gates cross high
xedb6 LDB6 PNB6 VLOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdb6 GDB6 PKB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park to VSS
xsdb6 DMPB GDB6 CB6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_outs OUTS VSS 25f
cw_dmpm DMPM VSS 25f
cw_dmpb DMPB VSS 20f
cw_vlow VLOW VSS 30f
cw_gom0 GOM0 VSS 2f
cw_gdm0 GDM0 VSS 2f
cw_gom1 GOM1 VSS 2f
cw_gdm1 GDM1 VSS 2f
cw_gom2 GOM2 VSS 2f
cw_gdm2 GDM2 VSS 2f
cw_gom3 GOM3 VSS 2f
cw_gdm3 GDM3 VSS 2f
cw_gom4 GOM4 VSS 2f
cw_gdm4 GDM4 VSS 2f
cw_gom5 GOM5 VSS 2f
cw_gdm5 GDM5 VSS 2f
cw_gom6 GOM6 VSS 2f
cw_gdm6 GDM6 VSS 2f
cw_gob0 GOB0 VSS 2f
cw_gdb0 GDB0 VSS 2f
cw_gob1 GOB1 VSS 2f
cw_gdb1 GDB1 VSS 2f
cw_gob2 GOB2 VSS 2f
cw_gdb2 GDB2 VSS 2f
cw_gob3 GOB3 VSS 2f
cw_gdb3 GDB3 VSS 2f
cw_gob4 GOB4 VSS 2f
cw_gdb4 GDB4 VSS 2f
cw_gob5 GOB5 VSS 2f
cw_gdb5 GDB5 VSS 2f
cw_gob6 GOB6 VSS 2f
cw_gdb6 GDB6 VSS 2f
.ends switch_driver
