* bias_mirror
.subckt bias_mirror IREF FSTRIM4 FSTRIM3 FSTRIM2 FSTRIM1 FSTRIM0 CAL_MODE VBN VCN IBA IBR IBD VDDA VSS

* Cells are kit devices of w=1 with m and mult set to the cell count, as in unit_array. A single
* wide device does not carry the current of the same number of 1 um cells in the kit model.

* reference cascode
xcref IREF VCN VSR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 nA per cell, as in the array

* fixed diode cells
xdfix VSR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32.5 fixed, 40 at code 16
xdhalfa VSR VBN DHALF VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, half a cell
xdhalfb DHALF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim segments
* A segment is in the diode while its effective bit is low, half a cell a code, so a step is 1 to 1.6%.
* CAL_MODE forces the effective code to 16.
xen0 CAL_MODE FSTRIM0 VSS VSS VDDA VDDA EN0 sky130_fd_sc_hd__or2b_1
xen1 CAL_MODE FSTRIM1 VSS VSS VDDA VDDA EN1 sky130_fd_sc_hd__or2b_1
xen2 CAL_MODE FSTRIM2 VSS VSS VDDA VDDA EN2 sky130_fd_sc_hd__or2b_1
xen3 CAL_MODE FSTRIM3 VSS VSS VDDA VDDA EN3 sky130_fd_sc_hd__or2b_1
xen4 CAL_MODE FSTRIM4 VSS VSS VDDA VDDA EN4 sky130_fd_sc_hd__nor2_1

xsw0 VSR EN0 DT0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt0a DT0 VBN DT0B VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, half a cell
xdt0b DT0B VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 VSR EN1 DT1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt1 DT1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 VSR EN2 DT2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt2 DT2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 VSR EN3 DT3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 mV drop at 1 uA
xdt3 DT3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 VSR EN4 DT4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 mV drop at 2 uA
xdt4 DT4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate feed and start-up boost
* The diode closes through RGATE, which carries no current once VBN has settled. While the array
* gates charge, the drop across it turns on the two followers, which lift VBN and VCN from VDDA.
* The VCN follower keeps the reference cascode conducting early on. A starved cascode would let
* the VBN follower drive VBN past its final value.
xrgate IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, 1 V at 10 uA of charge current
xbstn VDDA IREF VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 120 pF of array gates
xbstc VDDA IREF VCN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 pF of cascode gates

* pfet mirror reference
xnref PREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, uncascoded for headroom at ss_cold
xpref PREF PREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
* VCN sits one cascode VGS above 4 uA x RLOW, so the array sources see about 0.37 V. Below about
* 0.3 V the L=15 sources leave saturation, and a few mV on VCN then moves the whole array current.
xpcas VCN PREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA for a fast VCN
xncas VCN VCN VLOW VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 nA per cell, as the array cascodes
xrlow VLOW VSS VSS sky130_fd_pr__res_high_po w=0.35 l=92.5 $ 92.5 kOhm

* VCN decoupling
* A full-scale step moves every switch source by up to 0.4 V, and the cascodes' gate-drain charge
* lands on VCN. About 30 pF of gate holds that kick to a few mV.
xcvcn1 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ MOS capacitor, 15 pF
xcvcn2 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ MOS capacitor, 15 pF

* IBD source
xpibd IBD PREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBA sink
xniba NIBA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
xciba HIBA VCN NIBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhiba IBA VDDA HIBA VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds off up to VDDH

* IBR sink
xnibr NIBR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA
xcibr HIBR VCN NIBR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhibr IBR VDDA HIBR VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds off up to VDDH

* wire loads
* VBN and VCN are loaded in source_array, where their long runs are.
cw_iref IREF VSS 50f
cw_vsr VSR VSS 10f
cw_pref PREF VSS 10f
cw_vlow VLOW VSS 5f
cw_iba IBA VSS 20f
cw_ibr IBR VSS 20f
cw_ibd IBD VSS 20f
.ends bias_mirror
