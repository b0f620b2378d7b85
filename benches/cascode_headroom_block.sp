* cascode_headroom_block

* supplies
vdda vdda 0 {vdd}
vhb vddh_blk 0 {vddh}
vab vdda_blk 0 {vdd}

* bias and sources
* FSTRIM sits at code 16 and every trim at code 8.
iref vdda iref 10u
rref vdda iref 100meg
vfs4 fs4 0 {vdd}
vlo lo 0 0
vt8 t8 0 {vdd}
xbias iref fs4 lo lo lo lo lo vbn vcn iba ibr ibd vdda 0 bias_mirror
xvl ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drivers' low level
xsrc vbn vcn lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpb vdda 0 source_array

* segment switches
* GO drives the output switches and GD the dump switches, each from VDDA (on) or the drivers' low level (off).
vgo go 0 {vdd}
vgd gd 0 0.55
xom0 outs go cm0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm0 dmpm gd cm0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom1 outs go cm1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm1 dmpm gd cm1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom2 outs go cm2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm2 dmpm gd cm2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom3 outs go cm3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm3 dmpm gd cm3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom4 outs go cm4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm4 dmpm gd cm4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom5 outs go cm5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm5 dmpm gd cm5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom6 outs go cm6 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm6 dmpm gd cm6 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob6 outs go cb6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb6 dmpb gd cb6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob5 outs go cb5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb5 dmpb gd cb5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xob4 outs go cb4 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb4 dmpb gd cb4 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob3 outs go cb3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb3 dmpb gd cb3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob2 outs go cb2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb2 dmpb gd cb2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob1 outs go cb1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb1 dmpb gd cb1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob0 outs go cb0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb0 dmpb gd cb0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output and dump returns
vout iout 0 3.63
vdrm drm 0 3.63
vdrb drb 0 3.63

* device under test
xdut outs dmpm dmpb iout drm drb outs dmpm dmpb lo iba ibr vdda_blk vddh_blk 0 cascode_bias

.options reltol=1e-6 vntol=1e-9 abstol=1e-14 gmin=1e-15
.control
set num_threads=1
echo "cascode_headroom_block: full scale, IOUT and DRM at 3.63 V"

* operating point at full scale
op
let vhi = v(vdda)
set gate_on = "$&vhi"
let go_v = v(xdut.go)
let gm_v = v(xdut.gm)
let dmpm_idle = v(dmpm)
let dmpb_fs = v(dmpb)
let ivddh_ua = -i(vhb)*1e6
let ivdda_ua = -i(vab)*1e6
let power = -i(vhb)*v(vddh_blk)*1e6 - i(vab)*v(vdda_blk)*1e6
echo "go_v = $&go_v"
echo "gm_v = $&gm_v"
echo "dmpm_idle_v = $&dmpm_idle"
echo "dmpb_fs_v = $&dmpb_fs"
echo "vddh_current_ua = $&ivddh_ua"
echo "vdda_current_ua = $&ivdda_ua"
echo "block_power_uw = $&power"

* full scale at IOUT 1.1 V and 2.9 V
echo "cascode_headroom_block: full scale, IOUT at 1.1 and 2.9 V"
dc vout 1.1 2.9 1.8
let outs_fs = v(outs)[0]
let ifs = -i(vout)
let ifs_ua = ifs[0]*1e6
let fs_change = (ifs[1] - ifs[0])/250e-9
echo "outs_fs_v = $&outs_fs"
echo "fs_current_ua = $&ifs_ua"
echo "fs_change_lsb = $&fs_change"

* code 0 at IOUT 3.63 V
echo "cascode_headroom_block: code 0, IOUT at 3.63 V"
alter vgo dc = 0.55
alter vgd dc = $gate_on
op
let outs_c0 = v(outs)
let dmpm_c0 = v(dmpm)
let icode0 = -i(vout)*1e9
echo "outs_code0_v = $&outs_c0"
echo "dmpm_code0_v = $&dmpm_c0"
echo "code0_current_na = $&icode0"
.endc
.end
