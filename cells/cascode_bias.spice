* cascode_bias
.subckt cascode_bias OUTS DMPM DMPB IOUT DRM DRB VG RSW FB VBN VCN IBA IBR VDDA VDDH VSS

* output and dump cascodes
* Each cascode carries the full-scale density of the replica (4 uA in W=0.75) at the largest current
* of its own node, so no switch drain sits below the replica's at any code.
xcout IOUT VG OUTS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 255.75 uA at replica density
xcdm DRM VG DMPM VSS sky130_fd_pr__nfet_g5v0d10v5 w=42 l=0.5 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 224 uA at replica density
xcdb DRB VG DMPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 32 uA at replica density

* replica stack
* Sixteen separate w=1 cells and cascodes, as in the array. One wide device carries more current per
* um than 1 um cells in the kit model, so it would misplace the replica density.
xrs0 RSRC0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc0 RCAS VCN RSRC0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs1 RSRC1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc1 RCAS VCN RSRC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 RSRC2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc2 RCAS VCN RSRC2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3 RSRC3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc3 RCAS VCN RSRC3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 RSRC4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc4 RCAS VCN RSRC4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs5 RSRC5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc5 RCAS VCN RSRC5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs6 RSRC6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc6 RCAS VCN RSRC6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs7 RSRC7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc7 RCAS VCN RSRC7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs8 RSRC8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc8 RCAS VCN RSRC8 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs9 RSRC9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc9 RCAS VCN RSRC9 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs10 RSRC10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc10 RCAS VCN RSRC10 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs11 RSRC11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc11 RCAS VCN RSRC11 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs12 RSRC12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc12 RCAS VCN RSRC12 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs13 RSRC13 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc13 RCAS VCN RSRC13 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs14 RSRC14 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc14 RCAS VCN RSRC14 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs15 RSRC15 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc15 RCAS VCN RSRC15 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrw RSW VDDA RCAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 uA/um, as the MSB switch
xrt VDDH VG RSW VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ output cascode / 64

* bias current mirrors
xpba IBA IBA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbt NTB IBA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA to the tail diode
xntb NTB NTB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low VDSAT for the tail
xpbr IBR IBR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbl NBL IBR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA to the bleed diode
xnbl NBL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 uA, 16 x bleed

* dump bleeds
* With no current the dump cascode source rises to about 1.75 V on leakage alone, so DMPM carries a
* fixed 62.5 nA. DMPB carries a matched one, so the two cancel in the calibration comparison.
xblm DMPM NBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 62.5 nA
xblb DMPB NBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 62.5 nA, matches xblm

* reference divider
* REF is 4/9 of VDDA from nine equal segments. A ratio ignores the poly sheet spread and whatever
* IBR does with FSTRIM, and the +-10% of VDDA moves REF by only +-80 mV.
xrd1 VDDA RD1 VSS sky130_fd_pr__res_high_po w=0.5 l=250 $ about 170 kOhm, 1.2 uA in all
xrd2 RD1 RD2 VSS sky130_fd_pr__res_high_po w=0.5 l=250
xrd3 RD2 RD3 VSS sky130_fd_pr__res_high_po w=0.5 l=250
xrd4 RD3 RD4 VSS sky130_fd_pr__res_high_po w=0.5 l=250
xrd5 RD4 REF VSS sky130_fd_pr__res_high_po w=0.5 l=250
xrd6 REF RD6 VSS sky130_fd_pr__res_high_po w=0.5 l=250
xrd7 RD6 RD7 VSS sky130_fd_pr__res_high_po w=0.5 l=250
xrd8 RD7 RD8 VSS sky130_fd_pr__res_high_po w=0.5 l=250
xrd9 RD8 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=250
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ filters VDDA, 0.4 MHz with the divider

* replica amplifier
* The input pair is thin oxide for its threshold at a 0.8 V input, so thick cascodes on VDDA hold its
* drains under 1.3 V while the load swings on VDDH.
xnt TAIL NTB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, wide for headroom at a 0.72 V input
xni1 CIN1 REF TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, offset
xni2 CIN2 FB TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, offset
xnk1 DLD VDDA CIN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk2 VG VDDA CIN2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl1 DLD DLD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl2 VG DLD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VG decoupling
xcvg VG VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ dominant pole, about 2 pF

* wire loads
cw_outs OUTS VSS 10f
cw_dmpm DMPM VSS 10f
cw_dmpb DMPB VSS 5f
cw_vg VG VSS 20f
cw_rsw RSW VSS 5f
.ends cascode_bias
