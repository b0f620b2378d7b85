* cal_sense comparator offset

xdut drm drb vdump swap bypass_n strobe decision vdda vddh 0 cal_sense

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vdump vdump 0 {vddh}
vlogic logic 0 {vdd}

* drive controls through kit buffers
vswap_src swap_src 0 0
vbypass_src bypass_src 0 {vdd}
vstrobe_src strobe_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
xswap_buf swap_src 0 0 logic logic swap sky130_fd_sc_hd__buf_2
xbypass_buf bypass_src 0 0 logic logic bypass_n sky130_fd_sc_hd__buf_2
xstrobe_buf strobe_src 0 0 logic logic strobe sky130_fd_sc_hd__buf_2

* load DECISION with a logic input
xdecision_load decision 0 0 logic logic decision_out sky130_fd_sc_hd__buf_2

* sink dump currents through cascode impedance
idrm drm 0 32u
rdrm drm 0 50meg
cdrm drm 0 0.3p
idrb drb 0 32u
rdrb drb 0 50meg
cdrb drb 0 0.3p

* ramp load A from 136 nA less to 136 nA more than load B
iramp drm 0 pwl(0 -136n 200n -136n 16.2u 136n)

.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save vdda strobe decision xdut.sa xdut.sb
tran 0.2n 16.5u
echo "comparator_offset: transient done"
let vin = v(xdut.sb) - v(xdut.sa)
let vhalf = 0.5*v(vdda)[0]

* read the input 10 ns before the first strobe that gives 1
* Kickback moves the sense nodes by several mV after the edge, so the input is read ahead of it.
meas tran t_flip when v(decision)=vhalf rise=1
let t_edge = t_flip - 10n
meas tran vin_flip find vin at=$&t_edge

* place the trip point half a ramp step below that input
meas tran vin_start find vin at=245n
meas tran vin_end find vin at=16.24u
let step_mv = 1e3*(vin_end - vin_start)/32
let offset = 1e3*vin_flip - step_mv/2
echo "offset_mv = $&offset"
echo "offset_resolution_mv = $&step_mv"
.endc
.end
