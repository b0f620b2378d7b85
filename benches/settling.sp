settling: full-scale steps into 1 kOhm parallel 5 pF to 2.0 V
.include $ROOT/cells/source_array.spice
.include $ROOT/cells/steer_dac.spice
.include $ROOT/benches/steer_harness.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddh vddh 0 {vddh}
vdump vdump 0 {vddh}
vdrv vdrv 0 {vdd}
vhi hi 0 {vdd}

* DUT with FSTRIM 16, trims at 8, normal operation
xh iout vdump vdda vddd vddh vdrv 0
+ rd rd rd rd rd rd rd rd rd rd rclk 0 0 0 0 hi
+ 0 0 0 hi 0 0 0 0 0 0 0 0 0 0 0 decision steer_harness

* load
rload iout ret 1k
cload iout ret 5p
vret ret 0 2.0

* clock, rising edges at 50 ns + k x 100 ns
vclk rclk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* code 0, then 1023 from 200 ns, then 0 from 600 ns
* The retiming edges that apply them are at 350 ns and 750 ns.
vdata rd 0 pwl(0 0 200n 0 200.2n {vdd} 600n {vdd} 600.2n 0)

.control
set num_threads=1
option klu reltol=1e-5 abstol=1e-13 vntol=1e-7
save v(iout) v(xh.clk) v(vdda)
tran 0.05n 1.1u 0 0.2n

let half = 0.5*vecmax(v(vdda))
let band = 125u
meas tran edge_rise when v(xh.clk)=$&half rise=1 td=340n
meas tran edge_fall when v(xh.clk)=$&half rise=1 td=740n

* final values from 300 to 350 ns after each edge
meas tran final_rise avg v(iout) from=650n to=700n
meas tran final_fall avg v(iout) from=1050n to=1100n

* last time outside 0.5 LSB (125 uV on 1 kOhm) after each edge
let window_rise = (time ge edge_rise) and (time le edge_rise + 300n)
let window_fall = (time ge edge_fall) and (time le edge_fall + 300n)
let outside_rise = (abs(v(iout) - final_rise) gt band) and window_rise
let outside_fall = (abs(v(iout) - final_fall) gt band) and window_fall
let settle_rise_ns = (vecmax(time*outside_rise) - edge_rise)*1e9
let settle_fall_ns = (vecmax(time*outside_fall) - edge_fall)*1e9
let step_ua = (final_fall - final_rise)*1e3
echo "settling: step of $&step_ua uA, rising $&settle_rise_ns ns, falling $&settle_fall_ns ns"
let worst = settle_rise_ns
if settle_fall_ns > worst
  let worst = settle_fall_ns
end
echo "settle_ns = $&worst"
.endc
.end
