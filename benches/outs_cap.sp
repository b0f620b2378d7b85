outs_cap: capacitance of OUTS with every output switch off
.include $ROOT/cells/source_array.spice

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vdump vdump 0 {vddh}
vlogic logic 0 {vdd}

* reference
iref vdda iref 10u
rref vdda iref 100meg

* controls
* FSTRIM at code 16, every trim at code 8, normal operation. The data path's outputs are held low by
* kit buffers, so every segment is on its dump switch and the circuit has a single operating point.
vhigh high_src 0 {vdd}
xbfs4 high_src 0 0 logic logic fs4 sky130_fd_sc_hd__buf_2
xbt8 high_src 0 0 logic logic t8 sky130_fd_sc_hd__buf_2
xblo 0 0 0 logic logic lo sky130_fd_sc_hd__buf_2
xbtm0 0 0 0 logic logic tm0 sky130_fd_sc_hd__buf_2
xbtm1 0 0 0 logic logic tm1 sky130_fd_sc_hd__buf_2
xbtm2 0 0 0 logic logic tm2 sky130_fd_sc_hd__buf_2
xbtm3 0 0 0 logic logic tm3 sky130_fd_sc_hd__buf_2
xbtm4 0 0 0 logic logic tm4 sky130_fd_sc_hd__buf_2
xbtm5 0 0 0 logic logic tm5 sky130_fd_sc_hd__buf_2
xbtm6 0 0 0 logic logic tm6 sky130_fd_sc_hd__buf_2
xbtb0 0 0 0 logic logic tb0 sky130_fd_sc_hd__buf_2
xbtb1 0 0 0 logic logic tb1 sky130_fd_sc_hd__buf_2
xbtb2 0 0 0 logic logic tb2 sky130_fd_sc_hd__buf_2
xbtb3 0 0 0 logic logic tb3 sky130_fd_sc_hd__buf_2
xbtb4 0 0 0 logic logic tb4 sky130_fd_sc_hd__buf_2
xbtb5 0 0 0 logic logic tb5 sky130_fd_sc_hd__buf_2
xbtb6 0 0 0 logic logic tb6 sky130_fd_sc_hd__buf_2

* blocks on OUTS, wired as in steer_dac
xbias iref fs4 lo lo lo lo lo vbn vcn iba ibr ibd vdda 0 bias_mirror
xsrc vbn vcn lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpb vdda 0 source_array
xswitch tm0 tm1 tm2 tm3 tm4 tm5 tm6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 lo lo lo lo lo lo lo lo cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpm dmpb ibd vdda 0 switch_driver
xcasc outs dmpm dmpb iout drm drb fb_outs dmpm dmpb lo iba ibr vdda vddh 0 cascode_bias

* runs between blocks, as in steer_dac
cw_outs outs 0 5f
cw_dmpm dmpm 0 5f
cw_dmpb dmpb 0 5f

* output load: 1 kOhm parallel 5 pF to 2.0 V
vsense iout load 0
rload load ret 1k
cload load ret 5p
vret ret 0 2.0

* dump returns through the closed bypass switches
rdrm drm vdump 1k
rdrb drb vdump 1k

* loop break and probes
* The inductor gives OUTS's drain_hold its input at DC and opens the loop for AC, so the cascode's gate
* holds still as it does in the microseconds of a keep-alive tail. The amplifier's input capacitance,
* which sits on OUTS in the circuit, is then on fb_outs, and the second probe measures it.
lbreak outs fb_outs 1g
iprobe 0 outs dc 0 ac 1
iprobe_input 0 fb_outs dc 0 ac 0

.control
set num_threads=1

* operating point
op
let keepalive_na = -i(vsense)*1e9
let outs_v = v(outs)
echo "outs_cap: OUTS at $&outs_v V with $&keepalive_na nA through the output cascode"
echo "outs_v = $&outs_v"

* node admittance at 1, 1.8 and 3.2 MHz, amplifier input at 32, 56 and 100 MHz
* Every switch is off, as after a falling full-scale step, when OUTS recovers through the cascode in
* weak inversion. At full scale the on switches tie OUTS to the segment nodes, so the admittance there
* is not a node capacitance at any frequency. A scratch copy with 0.1 pF added on OUTS moved the figure
* from 0.1019 to 0.2019 pF (tt, schematic, before drain_hold). The output gate's MIM sits behind its
* 36 kOhm zero resistor, and above that zero at about 20 MHz the opened loop's gate no longer holds
* still, so the node is read a decade below it. There the cascode's weak-inversion conductance is
* comparable with the node's susceptance, so the node must show a flat conductance as well as a flat
* capacitance to count as a plain one.
ac dec 4 1meg 3.17meg
let y = 1/v(outs)
let c_node = imag(y)/(2*pi*real(frequency))*1e12
let g_node = real(y)
alter iprobe ac = 0
alter iprobe_input ac = 1
ac dec 4 31.6meg 100meg
let y = 1/v(fb_outs)
let c_input = imag(y)/(2*pi*real(frequency))*1e12
* The largest node reading stands for the node. The amplifier's input is not a plain capacitance, because
* its devices' drains move with the input and its gate swings below 10 MHz, so its part is taken at
* 100 MHz, where the gate holds still, and its spread printed beside it.
let c_pf = {ac1.c_node}
let g_s = {ac1.g_node}
let c_low = c_pf[0]
let c_mid = c_pf[1]
let c_high = c_pf[2]
let c_largest = vecmax(c_pf)
let spread_pct = 100*(vecmax(c_pf) - vecmin(c_pf))/c_high
let g_spread_pct = 100*(vecmax(g_s) - vecmin(g_s))/g_s[2]
let g_us = g_s[2]*1e6
let input_high = c_input[2]
let input_spread_pct = 100*(vecmax(c_input) - vecmin(c_input))/input_high
let total = c_largest + input_high
echo "outs_cap: node $&c_low pF at 1 MHz, $&c_mid pF at 1.8 MHz, $&c_high pF at 3.2 MHz, spread $&spread_pct %"
echo "outs_cap: node conductance $&g_us uS at 3.2 MHz, spread $&g_spread_pct %"
echo "outs_cap: amplifier input $&input_high pF at 100 MHz, spread $&input_spread_pct % from 32 to 100 MHz"
echo "spread_pct = $&spread_pct"

* figure only where OUTS is plainly a capacitance beside a conductance
let plain = (spread_pct lt 2) & (g_spread_pct lt 2)
if plain
  echo "outs_pf = $&total"
else
  echo "outs_cap: OUTS is not a plain capacitance here, so no figure is printed"
end
.endc
.end
