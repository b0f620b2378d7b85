sense: comparator input for one trim step, and input rating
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

* DUT calibrating unit 0 with CLK stopped, FSTRIM 0 (calibration holds it at 16), strobe low
xh iout vdump vdda vddd vddh vdrv 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rt0 0 0 hi rcal rcal 0 0 0 0 0 0 rswap rbyp 0 decision steer_harness

* output held at 2.0 V through 1 kOhm
rsource iout force 1k
vforce force 0 2.0

* windows of 3 us: pass A at trim 8 and 9, pass B at trim 9 and 8, then normal operation
vtrim rt0 0 pwl(0 0 3u 0 3.0002u {vdd} 9u {vdd} 9.0002u 0)
vswap rswap 0 pwl(0 0 6u 0 6.0002u {vdd})
vbyp rbyp 0 pwl(0 {vdd} 12u {vdd} 12.0002u 0)
vcal rcal 0 pwl(0 {vdd} 12u {vdd} 12.0002u 0)

.control
set num_threads=1
option reltol=1e-6 vntol=1e-8 abstol=1e-14
save v(xh.xdut.xsense.sa) v(xh.xdut.xsense.sb)
tran 2n 15u 0 20n

* sense difference at the end of each window
let diff = v(xh.xdut.xsense.sa) - v(xh.xdut.xsense.sb)
meas tran a8 avg diff from=2.5u to=3u
meas tran a9 avg diff from=5.5u to=6u
meas tran b9 avg diff from=8.5u to=9u
meas tran b8 avg diff from=11.5u to=12u
let step_a_mv = abs(a9 - a8)*1e3
let step_b_mv = abs(b9 - b8)*1e3
let step_mv = step_a_mv
if step_b_mv < step_mv
  let step_mv = step_b_mv
end
echo "sense: pass A $&step_a_mv mV a step, pass B $&step_b_mv mV a step"
echo "trim_step_mv = $&step_mv"

* highest comparator input over calibration and normal operation
* The input pair is nfet_g5v0d10v5, whose gate is rated to 5.0 V.
let highest = vecmax(v(xh.xdut.xsense.sa))
if vecmax(v(xh.xdut.xsense.sb)) > highest
  let highest = vecmax(v(xh.xdut.xsense.sb))
end
let margin = 5.0 - highest
echo "sense: highest comparator input $&highest V"
echo "input_margin_v = $&margin"
.endc
.end
