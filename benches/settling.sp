settling: full-scale steps into 1 kOhm parallel 5 pF to 2.0 V, each held 5 us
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

* clock in three bursts of two rising edges, stopped during the holds
* Edges at 50 and 150 ns load code 0, at 250 and 350 ns apply 1023, at 5250 and 5350 ns apply 0.
vclk rclk 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0
+ 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0
+ 5250n 0 5250.2n {vdd} 5300n {vdd} 5300.2n 0 5350n 0 5350.2n {vdd} 5400n {vdd} 5400.2n 0)

* code 0, then 1023 from 200 ns, then 0 from 5200 ns
vdata rd 0 pwl(0 0 200n 0 200.2n {vdd} 5200n {vdd} 5200.2n 0)

* time points every 0.2 ns for 120 ns after each step
* The step ceiling is lifted for the holds. These idle sources give the simulator a breakpoint every
* 0.2 ns where the band is crossed, so the settling time is read as finely as with a 0.2 ns ceiling.
vfine_rise fine_rise 0 pulse(0 1 350n 0.2n 0.2n 0.2n 0.8n 150)
rfine_rise fine_rise 0 1meg
vfine_fall fine_fall 0 pulse(0 1 5350n 0.2n 0.2n 0.2n 0.8n 150)
rfine_fall fine_fall 0 1meg

.control
set num_threads=1
option klu reltol=1e-5 abstol=1e-13 vntol=1e-7
save v(iout) v(xh.clk) v(vdda)
tran 0.2n 10.35u 0 5n

let half = 0.5*vecmax(v(vdda))
let lsb = 250u
let band = 0.5*lsb
meas tran edge_rise when v(xh.clk)=$&half rise=1 td=340n
meas tran edge_fall when v(xh.clk)=$&half rise=1 td=5340n
meas tran hold_rise when v(xh.clk)=$&half rise=1 td=5200n
let hold_fall = 10.35u

* settled values, the mean of the last 300 ns of each hold
meas tran final_low avg v(iout) from=0.05u to=0.245u
meas tran final_rise avg v(iout) from={hold_rise - 300n} to=hold_rise
meas tran final_fall avg v(iout) from={hold_fall - 300n} to=hold_fall
echo "settling: edges at $&edge_rise and $&edge_fall s, settled $&final_low, $&final_rise, $&final_fall V"

* last time outside 0.5 LSB after each edge, up to the end of its hold
let window_rise = (time ge edge_rise) and (time lt hold_rise)
let window_fall = (time ge edge_fall) and (time le hold_fall)
let outside_rise = (abs(v(iout) - final_rise) gt band) and window_rise
let outside_fall = (abs(v(iout) - final_fall) gt band) and window_fall
let settle_rise_ns = (vecmax(time*outside_rise) - edge_rise)*1e9
let settle_fall_ns = (vecmax(time*outside_fall) - edge_fall)*1e9
let step_ua = (final_fall - final_rise)*1e3
echo "settling: step of $&step_ua uA, rising $&settle_rise_ns ns, falling $&settle_fall_ns ns"

* tail of the rising step, from 100 ns after its edge to the end of its hold
let late_rise = (time ge edge_rise + 100n) and (time lt hold_rise)
let tail_lsb = vecmax(abs(v(iout) - final_rise)*late_rise)/lsb
let late_fall = (time ge edge_fall + 100n) and (time le hold_fall)
let fall_tail_lsb = vecmax(abs(v(iout) - final_fall)*late_fall)/lsb
echo "settling: largest error from 100 ns on, rising $&tail_lsb LSB, falling $&fall_tail_lsb LSB"

let worst = settle_rise_ns
if settle_fall_ns > worst
  let worst = settle_fall_ns
end
echo "settle_ns = $&worst"
echo "tail_lsb = $&tail_lsb"
.endc
.end
