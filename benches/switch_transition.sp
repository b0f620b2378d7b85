switch_transition: all fourteen segments switched together, both directions
.include $ROOT/cells/source_array.spice
.include $ROOT/cells/unit_array.spice
.include $ROOT/cells/bias_mirror.spice
.include $ROOT/cells/cascode_bias.spice

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vdrv vdrv 0 {vdd}
vdump vdump 0 {vddh}

* static inputs
* FSTRIM at code 16, every trim at code 8, CAL_MODE low and every SEL high.
xtie 0 0 vdrv vdrv hi lo sky130_fd_sc_hd__conb_1

* bias and sources
iref vdda iref 10u
rref vdda iref 100meg
xbias iref hi lo lo lo lo lo vbn vcn iba ibr vlow vdda 0 bias_mirror
xsrc vbn vcn lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpb vdda 0 source_array

* segment inputs
* Each T input has a kit buffer of its own, as from a retiming flop. All rise at 20 ns and fall at 170 ns.
vt t_in 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0)
xbm0 t_in 0 0 vdrv vdrv tm0 sky130_fd_sc_hd__buf_2
xbm1 t_in 0 0 vdrv vdrv tm1 sky130_fd_sc_hd__buf_2
xbm2 t_in 0 0 vdrv vdrv tm2 sky130_fd_sc_hd__buf_2
xbm3 t_in 0 0 vdrv vdrv tm3 sky130_fd_sc_hd__buf_2
xbm4 t_in 0 0 vdrv vdrv tm4 sky130_fd_sc_hd__buf_2
xbm5 t_in 0 0 vdrv vdrv tm5 sky130_fd_sc_hd__buf_2
xbm6 t_in 0 0 vdrv vdrv tm6 sky130_fd_sc_hd__buf_2
xbb0 t_in 0 0 vdrv vdrv tb0 sky130_fd_sc_hd__buf_2
xbb1 t_in 0 0 vdrv vdrv tb1 sky130_fd_sc_hd__buf_2
xbb2 t_in 0 0 vdrv vdrv tb2 sky130_fd_sc_hd__buf_2
xbb3 t_in 0 0 vdrv vdrv tb3 sky130_fd_sc_hd__buf_2
xbb4 t_in 0 0 vdrv vdrv tb4 sky130_fd_sc_hd__buf_2
xbb5 t_in 0 0 vdrv vdrv tb5 sky130_fd_sc_hd__buf_2
xbb6 t_in 0 0 vdrv vdrv tb6 sky130_fd_sc_hd__buf_2

* device under test
xdrv tm0 tm1 tm2 tm3 tm4 tm5 tm6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 lo hi hi hi hi hi hi hi
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpm dmpb vlow vdda 0 switch_driver

* cascodes and their gate amplifiers
xcasc outs dmpm dmpb iout drm drb outs dmpm dmpb lo iba ibr vdda vddh 0 cascode_bias

* output load and dump returns
rload iout ret 1k
cload iout ret 5p
vret ret 0 2.0
rdrm drm vdump 10
rdrb drb vdump 10

* off level of each pair
* A bench copy of the segment's switch, diode-connected on 1% of the segment's current with its source
* at the common node's settled voltage, sits at the gate voltage below which both switches are off.
ioffm0 vdda offm0 320n
xoffm0 offm0 offm0 srcm0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrcm0 srcm0 0 0.7
ioffm1 vdda offm1 320n
xoffm1 offm1 offm1 srcm1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrcm1 srcm1 0 0.7
ioffm2 vdda offm2 320n
xoffm2 offm2 offm2 srcm2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrcm2 srcm2 0 0.7
ioffm3 vdda offm3 320n
xoffm3 offm3 offm3 srcm3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrcm3 srcm3 0 0.7
ioffm4 vdda offm4 320n
xoffm4 offm4 offm4 srcm4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrcm4 srcm4 0 0.7
ioffm5 vdda offm5 320n
xoffm5 offm5 offm5 srcm5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrcm5 srcm5 0 0.7
ioffm6 vdda offm6 320n
xoffm6 offm6 offm6 srcm6 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrcm6 srcm6 0 0.7
ioffb0 vdda offb0 2.5n
xoffb0 offb0 offb0 srcb0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsrcb0 srcb0 0 0.7
ioffb1 vdda offb1 5n
xoffb1 offb1 offb1 srcb1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsrcb1 srcb1 0 0.7
ioffb2 vdda offb2 10n
xoffb2 offb2 offb2 srcb2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsrcb2 srcb2 0 0.7
ioffb3 vdda offb3 20n
xoffb3 offb3 offb3 srcb3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsrcb3 srcb3 0 0.7
ioffb4 vdda offb4 40n
xoffb4 offb4 offb4 srcb4 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsrcb4 srcb4 0 0.7
ioffb5 vdda offb5 80n
xoffb5 offb5 offb5 srcb5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsrcb5 srcb5 0 0.7
ioffb6 vdda offb6 160n
xoffb6 offb6 offb6 srcb6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsrcb6 srcb6 0 0.7

.control
set num_threads=1
option klu reltol=1e-4
echo "switch_transition: operating point at code 0"

* set each copy's source to its common node
op
let c_m0 = v(cm0)
set c_m0 = "$&c_m0"
alter vsrcm0 dc = $c_m0
let c_m1 = v(cm1)
set c_m1 = "$&c_m1"
alter vsrcm1 dc = $c_m1
let c_m2 = v(cm2)
set c_m2 = "$&c_m2"
alter vsrcm2 dc = $c_m2
let c_m3 = v(cm3)
set c_m3 = "$&c_m3"
alter vsrcm3 dc = $c_m3
let c_m4 = v(cm4)
set c_m4 = "$&c_m4"
alter vsrcm4 dc = $c_m4
let c_m5 = v(cm5)
set c_m5 = "$&c_m5"
alter vsrcm5 dc = $c_m5
let c_m6 = v(cm6)
set c_m6 = "$&c_m6"
alter vsrcm6 dc = $c_m6
let c_b0 = v(cb0)
set c_b0 = "$&c_b0"
alter vsrcb0 dc = $c_b0
let c_b1 = v(cb1)
set c_b1 = "$&c_b1"
alter vsrcb1 dc = $c_b1
let c_b2 = v(cb2)
set c_b2 = "$&c_b2"
alter vsrcb2 dc = $c_b2
let c_b3 = v(cb3)
set c_b3 = "$&c_b3"
alter vsrcb3 dc = $c_b3
let c_b4 = v(cb4)
set c_b4 = "$&c_b4"
alter vsrcb4 dc = $c_b4
let c_b5 = v(cb5)
set c_b5 = "$&c_b5"
alter vsrcb5 dc = $c_b5
let c_b6 = v(cb6)
set c_b6 = "$&c_b6"
alter vsrcb6 dc = $c_b6

* both edges
echo "switch_transition: transient, T rising at 20 ns and falling at 170 ns"
save v(vdda) v(vlow) v(tm0) v(xdrv.xunit0.go) v(xdrv.xunit0.gd) v(offm0) v(tm1) v(xdrv.xunit1.go) v(xdrv.xunit1.gd) v(offm1) v(tm2) v(xdrv.xunit2.go)
+ v(xdrv.xunit2.gd) v(offm2) v(tm3) v(xdrv.xunit3.go) v(xdrv.xunit3.gd) v(offm3) v(tm4) v(xdrv.xunit4.go)
+ v(xdrv.xunit4.gd) v(offm4) v(tm5) v(xdrv.xunit5.go) v(xdrv.xunit5.gd) v(offm5) v(tm6) v(xdrv.xunit6.go)
+ v(xdrv.xunit6.gd) v(offm6) v(tb0) v(xdrv.xbit0.go) v(xdrv.xbit0.gd) v(offb0) v(tb1) v(xdrv.xbit1.go)
+ v(xdrv.xbit1.gd) v(offb1) v(tb2) v(xdrv.xbit2.go) v(xdrv.xbit2.gd) v(offb2) v(tb3) v(xdrv.xbit3.go)
+ v(xdrv.xbit3.gd) v(offb3) v(tb4) v(xdrv.xbit4.go) v(xdrv.xbit4.gd) v(offb4) v(tb5) v(xdrv.xbit5.go)
+ v(xdrv.xbit5.gd) v(offb5) v(tb6) v(xdrv.xbit6.go) v(xdrv.xbit6.gd) v(offb6)
tran 0.01n 320n 0 0.05n
set wr_vecnames
set wr_singlescale
wrdata switch_transition_wave.txt v(vdda) v(vlow) v(tm0) v(xdrv.xunit0.go) v(xdrv.xunit0.gd) v(offm0) v(tm1) v(xdrv.xunit1.go) v(xdrv.xunit1.gd) v(offm1) v(tm2) v(xdrv.xunit2.go)
+ v(xdrv.xunit2.gd) v(offm2) v(tm3) v(xdrv.xunit3.go) v(xdrv.xunit3.gd) v(offm3) v(tm4) v(xdrv.xunit4.go)
+ v(xdrv.xunit4.gd) v(offm4) v(tm5) v(xdrv.xunit5.go) v(xdrv.xunit5.gd) v(offm5) v(tm6) v(xdrv.xunit6.go)
+ v(xdrv.xunit6.gd) v(offm6) v(tb0) v(xdrv.xbit0.go) v(xdrv.xbit0.gd) v(offb0) v(tb1) v(xdrv.xbit1.go)
+ v(xdrv.xbit1.gd) v(offb1) v(tb2) v(xdrv.xbit2.go) v(xdrv.xbit2.gd) v(offb2) v(tb3) v(xdrv.xbit3.go)
+ v(xdrv.xbit3.gd) v(offb3) v(tb4) v(xdrv.xbit4.go) v(xdrv.xbit4.gd) v(offb4) v(tb5) v(xdrv.xbit5.go)
+ v(xdrv.xbit5.gd) v(offb5) v(tb6) v(xdrv.xbit6.go) v(xdrv.xbit6.gd) v(offb6)
echo "switch_transition: waveforms written to switch_transition_wave.txt"
.endc
.end
