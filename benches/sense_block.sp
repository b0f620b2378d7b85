* cal_sense sense loads and trim step

xdut drm drb vdump swap bypass_n strobe decision vdda vddh 0 cal_sense

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vdump vdump 0 {vddh}
vlogic logic 0 {vdd}
vfixture fixture 0 {vddh}

* drive controls through kit buffers
.param step_first=0
vswap_src swap_src 0 pwl(0 0 6u 0 6.002u {vdd} 12u {vdd} 12.002u 0)
vbypass_src bypass_src 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
vstrobe_src strobe_src 0 0
vstep_src step_src 0 pwl(0 {step_first*vdd} 3u {step_first*vdd} 3.002u {vdd} 9u {vdd} 9.002u 0)
vnormal_src normal_src 0 pwl(0 0 14u 0 14.002u {vdd})
xswap_buf swap_src 0 0 logic logic swap sky130_fd_sc_hd__buf_2
xbypass_buf bypass_src 0 0 logic logic bypass_n sky130_fd_sc_hd__buf_2
xstrobe_buf strobe_src 0 0 logic logic strobe sky130_fd_sc_hd__buf_2
xstep_buf step_src 0 0 logic logic step sky130_fd_sc_hd__buf_2
xnormal_buf normal_src 0 0 logic logic normal sky130_fd_sc_hd__buf_2

* load DECISION with a logic input
xdecision_load decision 0 0 logic logic decision_out sky130_fd_sc_hd__buf_2

* bias the sinks from diodes
ibn logic vbn 2u
xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 250 nA a micron, wide to avoid narrow-width error
cvbn vbn 0 1n
ibc logic vcn 2u
xbias_c vcn vcn bias_mid 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_cs bias_mid bias_mid 0 0 sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvcn vcn 0 1n
ig fixture vg 1u
xbias_g1 vg vg gate_mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two diodes put VG near 1.9 V
xbias_g2 gate_mid gate_mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvg vg 0 100p

* sink one MSB unit into DRM
xm_src m_src vbn 0 0 sky130_fd_pr__nfet_01v8 w=126 l=15 ad=36.54 as=36.54 pd=252.58 ps=252.58
xm_trim m_src vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim code 8
xm_casc m_casc vcn m_src 0 sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xm_thick drm vg m_casc 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* raise DRM to about 224 uA for normal operation
xn_src n_src vbn 0 0 sky130_fd_pr__nfet_01v8 w=504 l=15 ad=146.16 as=146.16 pd=1008.58 ps=1008.58
xn_casc n_casc vcn n_src 0 sky130_fd_pr__nfet_01v8 w=504 l=1 ad=146.16 as=146.16 pd=1008.58 ps=1008.58
xn_switch m_casc normal n_casc 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* sink the binary sum into DRB
xb_src b_src vbn 0 0 sky130_fd_pr__nfet_01v8 w=128 l=15 ad=37.12 as=37.12 pd=256.58 ps=256.58
xb_casc b_casc vcn b_src 0 sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xb_thick drb vg b_casc 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switch one trim step into DRB
xs_1 s_1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, near a quarter LSB
xs_2 s_2 vbn s_1 0 sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_3 s_3 vbn s_2 0 sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_switch step_meas step s_3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vstep b_src step_meas 0

* Halving reltol to 5e-7 moved trim_step_mv by less than 0.001 mV at tt, ss_cold and ff_hot.
.options reltol=1e-6 vntol=1e-7

.control
set num_threads=1
* take the step current from operating points, where it carries no charging current
alterparam step_first=1
reset
op
let step_on = i(vstep)
set step_on = $&step_on
alterparam step_first=0
reset
op
let step_dc = $step_on - i(vstep)
set step_dc = $&step_dc
let step_na = step_dc*1e9
echo "step_current_na = $&step_na"

save v(xdut.sa) v(xdut.sb) v(drm) v(drb) v(vg) v(vdump) i(vdump) i(vddh) i(vdda)
tran 2n 16u
echo "sense_block: transient done"

* sample settled sense nodes before each edge
meas tran sa_a_off find v(xdut.sa) at=2.9u
meas tran sb_a_off find v(xdut.sb) at=2.9u
meas tran sa_a_on find v(xdut.sa) at=5.9u
meas tran sb_a_on find v(xdut.sb) at=5.9u
meas tran sa_b_on find v(xdut.sa) at=8.9u
meas tran sb_b_on find v(xdut.sb) at=8.9u
meas tran sa_b_off find v(xdut.sa) at=11.9u
meas tran sb_b_off find v(xdut.sb) at=11.9u

* scale each step to exactly 62.5 nA, since the fixture stack is not an exact quarter LSB
let step_pass_a = 1e3*abs((sb_a_off - sa_a_off) - (sb_a_on - sa_a_on))*62.5e-9/$step_dc
let step_pass_b = 1e3*abs((sb_b_on - sa_b_on) - (sb_b_off - sa_b_off))*62.5e-9/$step_dc
let step_min = min(step_pass_a, step_pass_b)
echo "trim_step_mv = $&step_min"
echo "trim_step_a_mv = $&step_pass_a"
echo "trim_step_b_mv = $&step_pass_b"

* check the input rating over calibration and bypass
* The limit is the 5 V gate rating of nfet_g5v0d10v5 ("10.5V Vds, 5V Vgs"), from the kit document
* "XSCHEM Device symbols for the Google-Skywater SKY130 Process Design Kit (PDK)", section "DEVICE LIST".
meas tran sa_max max v(xdut.sa) from=0.1u to=16u
meas tran sb_max max v(xdut.sb) from=0.1u to=16u
let margin = 5.0 - max(sa_max, sb_max)
echo "input_margin_v = $&margin"

* report cascode drain headroom
meas tran drm_a find v(drm) at=2.9u
meas tran drb_a find v(drb) at=2.9u
meas tran drm_b find v(drm) at=11.9u
meas tran drb_b find v(drb) at=11.9u
meas tran drm_normal find v(drm) at=15.9u
meas tran vdump_normal find v(vdump) at=15.9u
meas tran idump_normal find i(vdump) at=15.9u
meas tran vg_cal find v(vg) at=2.9u
let drain_min = min(min(drm_a, drb_a), min(drm_b, drb_b))
let normal_drop = 1e3*(vdump_normal - drm_normal)
let normal_ua = -1e6*idump_normal
echo "sa_cal_v = $&sa_a_off"
echo "sb_cal_v = $&sb_a_off"
echo "drain_min_cal_v = $&drain_min"
echo "vg_fixture_v = $&vg_cal"
echo "normal_dump_ua = $&normal_ua"
echo "normal_drop_mv = $&normal_drop"

* report idle supply current
meas tran idd_h avg i(vddh) from=1u to=2.9u
meas tran idd_a avg i(vdda) from=1u to=2.9u
let idle_h = -1e9*idd_h
let idle_a = -1e9*idd_a
echo "idle_vddh_na = $&idle_h"
echo "idle_vdda_na = $&idle_a"
.endc
.end
