* source_array
.subckt source_array VBN VCN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 CAL_MODE CM0 CM1 CM2 CM3 CM4 CM5 CM6 CB0 CB1 CB2 CB3 CB4 CB5 CB6 OUTS DMPB VDDA VSS

* source cells
xcells VBN SM0 SM1 SM2 SM3 SM4 SM5 SM6 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SX VSS unit_array

* segment cascodes
* Cells are w=1 devices with m and mult, as in unit_array. The MSB cascodes count 128 cells,
* so they run at the cell density of the binary cascodes with the trim at code 8.
xcm0 CM0 VCN SM0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 128 LSB at code 8
xcm1 CM1 VCN SM1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm2 CM2 VCN SM2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm3 CM3 VCN SM3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm4 CM4 VCN SM4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm5 CM5 VCN SM5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm6 CM6 VCN SM6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb0 CB0 VCN SB0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1 CB1 VCN SB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2 CB2 VCN SB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb3 CB3 VCN SB3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb4 CB4 VCN SB4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb5 CB5 VCN SB5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb6 CB6 VCN SB6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx DMPB VCN SX VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ extra LSB, always to DMPB

* trim DACs
* The fractional cells are unit cells in series (four for a quarter, two for a half). A stack of
* long cells acts as one longer cell and tracks the array over corners, which a narrow single device
* does not. A stack of n gives about 0.92/n of a cell, because the lone cell gains a few percent
* from its drain voltage. Calibration absorbs that, and the steps stay monotonic.

* MSB unit 0
xst0q SM0 TRIM0 TQ0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low leakage when off
xtq0a TQ0 VBN TQ0_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter cell
xtq0b TQ0_1 VBN TQ0_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq0c TQ0_2 VBN TQ0_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq0d TQ0_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst0h SM0 TRIM1 TH0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth0a TH0 VBN TH0_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half cell
xth0b TH0_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst0o SM0 TRIM2 TO0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto0 TO0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst0t SM0 TRIM3 TT0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtt0 TT0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSB unit 1
xst1q SM1 TRIM4 TQ1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtq1a TQ1 VBN TQ1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq1b TQ1_1 VBN TQ1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq1c TQ1_2 VBN TQ1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq1d TQ1_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst1h SM1 TRIM5 TH1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth1a TH1 VBN TH1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth1b TH1_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst1o SM1 TRIM6 TO1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto1 TO1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst1t SM1 TRIM7 TT1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtt1 TT1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSB unit 2
xst2q SM2 TRIM8 TQ2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtq2a TQ2 VBN TQ2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq2b TQ2_1 VBN TQ2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq2c TQ2_2 VBN TQ2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq2d TQ2_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2h SM2 TRIM9 TH2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth2a TH2 VBN TH2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth2b TH2_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2o SM2 TRIM10 TO2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto2 TO2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2t SM2 TRIM11 TT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtt2 TT2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSB unit 3
xst3q SM3 TRIM12 TQ3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtq3a TQ3 VBN TQ3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq3b TQ3_1 VBN TQ3_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq3c TQ3_2 VBN TQ3_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq3d TQ3_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3h SM3 TRIM13 TH3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth3a TH3 VBN TH3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth3b TH3_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3o SM3 TRIM14 TO3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto3 TO3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3t SM3 TRIM15 TT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtt3 TT3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSB unit 4
xst4q SM4 TRIM16 TQ4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtq4a TQ4 VBN TQ4_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq4b TQ4_1 VBN TQ4_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq4c TQ4_2 VBN TQ4_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq4d TQ4_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4h SM4 TRIM17 TH4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth4a TH4 VBN TH4_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth4b TH4_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4o SM4 TRIM18 TO4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto4 TO4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4t SM4 TRIM19 TT4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtt4 TT4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSB unit 5
xst5q SM5 TRIM20 TQ5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtq5a TQ5 VBN TQ5_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq5b TQ5_1 VBN TQ5_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq5c TQ5_2 VBN TQ5_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq5d TQ5_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst5h SM5 TRIM21 TH5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth5a TH5 VBN TH5_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth5b TH5_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst5o SM5 TRIM22 TO5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto5 TO5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst5t SM5 TRIM23 TT5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtt5 TT5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSB unit 6
xst6q SM6 TRIM24 TQ6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtq6a TQ6 VBN TQ6_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq6b TQ6_1 VBN TQ6_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq6c TQ6_2 VBN TQ6_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq6d TQ6_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst6h SM6 TRIM25 TH6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth6a TH6 VBN TH6_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth6b TH6_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst6o SM6 TRIM26 TO6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto6 TO6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst6t SM6 TRIM27 TT6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtt6 TT6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keep-alive
xck OUTS VCN SK VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own cascode on OUTS
xska SK VBN SK_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter cell, about 57 nA
xskb SK_1 VBN SK_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskc SK_2 VBN SK_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskd SK_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-step cell
xchs DMPB VCN CHS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswhs CHS CAL_MODE SHS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshsa SHS VBN SHS_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of a cell, half the real trim step
xshsb SHS_1 VBN SHS_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshsc SHS_2 VBN SHS_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshsd SHS_3 VBN SHS_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshse SHS_4 VBN SHS_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshsf SHS_5 VBN SHS_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshsg SHS_6 VBN SHS_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshsh SHS_7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cvbn VBN VSS 2p
cvcn VCN VSS 1p
csm0 SM0 VSS 100f
csm1 SM1 VSS 100f
csm2 SM2 VSS 100f
csm3 SM3 VSS 100f
csm4 SM4 VSS 100f
csm5 SM5 VSS 100f
csm6 SM6 VSS 100f
csb0 SB0 VSS 5f
csb1 SB1 VSS 5f
csb2 SB2 VSS 10f
csb3 SB3 VSS 15f
csb4 SB4 VSS 25f
csb5 SB5 VSS 40f
csb6 SB6 VSS 60f
ccm0 CM0 VSS 30f
ccm1 CM1 VSS 30f
ccm2 CM2 VSS 30f
ccm3 CM3 VSS 30f
ccm4 CM4 VSS 30f
ccm5 CM5 VSS 30f
ccm6 CM6 VSS 30f
ccb0 CB0 VSS 20f
ccb1 CB1 VSS 20f
ccb2 CB2 VSS 20f
ccb3 CB3 VSS 20f
ccb4 CB4 VSS 20f
ccb5 CB5 VSS 20f
ccb6 CB6 VSS 20f
.ends source_array
