* drain_hold
* One cascode's gate amplifier. It holds SENSE, the cascode's source, at REF whatever current the cascode
* carries, so a segment's common node sits at the same voltage on either side of its switch pair.
.subckt drain_hold SENSE GATE ZERO REF NTB VDDA VDDH VSS tails=3 boost=3 cgate=11 lzero=5

* tail
xtail TAIL NTB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m={tails} mult={tails} ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA a copy of the diode

* input pair
* Thin oxide for its threshold at a 0.72 V input, in weak inversion for headroom under the tail. Thick
* cascodes on VDDA hold its drains near 1 V while the gate swings on VDDH.
xinr DREF REF TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xins DSEN SENSE TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkr LOAD VDDA DREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xks GATE VDDA DSEN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
xpr LOAD LOAD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, so the mirror pole sits far above the crossing
xps GATE LOAD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole
* The resistor puts a zero under the MIM, at about 160 MHz for l=5. It returns the phase that the segments'
* common nodes take at the crossing, since each on switch's 3 kOhm drives the 0.56 pF of the array's drain
* wiring behind it.
xcg ZERO VSS sky130_fd_pr__cap_mim_m3_1 w={cgate} l={cgate} $ crossing at 20 to 60 MHz, under the cascode's source pole
xrz GATE ZERO VSS sky130_fd_pr__res_high_po w=0.5 l={lzero} $ 4.0 kOhm at tt for l=5

* slew boost
* A full-scale step needs the gate about 460 mV higher, which the tail alone would slew in 25 ns. A second
* pair, 8 to 1 unbalanced, carries a ninth of its tail on the reference side at balance, and nearly all of it
* once SENSE falls about 100 mV under REF. That current pulls the gate up at twice its size, so it acts on
* large steps only and leaves the loop's small-signal margins almost as they are.
xbt BTAIL NTB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m={boost} mult={boost} ad=2.32 as=2.32 pd=16.58 ps=16.58
xbr BDR REF BTAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the whole boost tail at ss_cold
xbs VDDA SENSE BTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 x xbr, narrow since its gate loads OUTS
xbk BLD VDDA BDR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1 BLD BLD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 GATE BLD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xbp1

* fall boost
* The mirror image for a falling step, which leaves the cascode on until its gate is down and lifts SENSE.
* Its small device sinks from the gate once SENSE is about 100 mV over REF, so less charge is left on
* SENSE for the keep-alive to take back.
xft FTAIL NTB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m={boost} mult={boost} ad=2.32 as=2.32 pd=16.58 ps=16.58
xfr VDDA REF FTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 x xfs
xfs FDR SENSE FTAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfk GATE VDDA FDR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drain_hold

* cascode_bias
.subckt cascode_bias OUTS DMPM DMPB IOUT DRM DRB FBO FBM FBB CAL_MODE IBA IBR VDDA VDDH VSS

* output and dump cascodes
* Each gate has its own drain_hold, which holds the cascode's source at REF from the keep-alive to full
* scale. One gate for all three would leave each source at REF less a VGS that follows its own current.
xcout IOUT GO OUTS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 255.75 uA at 5.3 uA/um
xcdm DRM GM DMPM VSS sky130_fd_pr__nfet_g5v0d10v5 w=42 l=0.5 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 224 uA at 5.3 uA/um
xcdb DRB GB DMPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the width for 32 uA at 5.3 uA/um, so its source pole clears the crossing

* gate amplifiers
xholdo FBO GO ZO REF NTB VDDA VDDH VSS drain_hold boost=4 cgate=10 lzero=45 $ 460 mV of gate on a full-scale step
xholdm FBM GM ZM REF NTB VDDA VDDH VSS drain_hold boost=4 cgate=12 $ its loop is the fastest at code 0
xholdb FBB GB ZB REF NTB VDDA VDDH VSS drain_hold cgate=14 $ small gate, so more MIM for the same crossing

* output zero, moved with the output current
* At codes 1 to about 60 the output cascode runs in weak inversion, and its source pole, with the common
* nodes of the binary segments that are on, falls near the crossing. The 36 kOhm of xholdo's zero resistor
* puts its zero near 20 MHz there. At larger currents the cascode's VGS turns xshunt on, which brings the
* zero's resistance down to about 6 kOhm at full scale, so a full-scale step keeps the loop's speed. Its
* gate reads the sense input and its own well sits on GO, so its VSG is the cascode's VGS at every corner.
xshunt ZO FBO GO GO sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=1.16 pd=16.58 ps=8.58 $ 7.4 kOhm at full scale, 60 kOhm at code 31 (tt)

* bias current mirrors
xpba IBA IBA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbt NTB IBA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA to the tail diode
xntb NTB NTB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low VDSAT for the tails, 33 copies and 66 uA in all
xpbr IBR IBR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbl NBL IBR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA to the bleed diode
xnbl NBL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 uA, 16 x bleed

* dump bleeds
* A dump cascode with no current cannot hold its source, which rises to about 1.75 V on leakage alone, so
* DMPM carries a fixed 62.5 nA. DMPB carries a matched one, so the two cancel in the calibration comparison.
xblm DMPM NBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 62.5 nA
xblb DMPB NBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 62.5 nA, matches xblm

* DMPB keep-alive
* In normal operation DMPB carries 4 uA more, so its cascode never runs below 4 uA at full scale, where its
* drain_hold loop would otherwise lose phase margin. It is off while CAL_MODE is high, so the calibration
* comparison sees only the matched bleeds.
xkdp NCAL CAL_MODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkdn NCAL CAL_MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkds DMPB NCAL KDS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdm KDS NTB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the tail diode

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
.ends cascode_bias
