sense: comparator input for one trim step, trim settling and input rating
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
+ rt0 0 0 rt3 rcal rcal 0 0 0 0 0 0 rswap rbyp 0 decision steer_harness

* output held at 2.0 V through 1 kOhm
rsource iout force 1k
vforce force 0 2.0

* pass A at trim 0 for 1 us, then windows of 2 us: pass A at trim 8 and 9, pass B at trim 9 and 8,
* then normal operation
vtrim rt0 0 pwl(0 0 3u 0 3.0002u {vdd} 7u {vdd} 7.0002u 0)
vtrim_top rt3 0 pwl(0 0 1u 0 1.0002u {vdd})
vswap rswap 0 pwl(0 0 5u 0 5.0002u {vdd})
vbyp rbyp 0 pwl(0 {vdd} 9u {vdd} 9.0002u 0)
vcal rcal 0 pwl(0 {vdd} 9u {vdd} 9.0002u 0)

.control
set num_threads=1
option klu reltol=1e-6 vntol=1e-8 abstol=1e-14
save v(xh.xdut.xsense.sa) v(xh.xdut.xsense.sb)
tran 2n 11u 0 20n

* sense difference at the end of each window
let diff = v(xh.xdut.xsense.sa) - v(xh.xdut.xsense.sb)
meas tran a8 avg diff from=2.5u to=3u
meas tran a9 avg diff from=4.5u to=5u
meas tran b9 avg diff from=6.5u to=7u
meas tran b8 avg diff from=8.5u to=9u
let step_a_mv = abs(a9 - a8)*1e3
let step_b_mv = abs(b9 - b8)*1e3
let step_mv = step_a_mv
if step_b_mv < step_mv
  let step_mv = step_b_mv
end
echo "sense: pass A $&step_a_mv mV a step, pass B $&step_b_mv mV a step"
echo "trim_step_mv = $&step_mv"

* residual of the eight-step change from trim 0 to 8 when the strobe rises, 750 ns after the trim edge
meas tran a0 avg diff from=0.5u to=1u
meas tran a8_strobe find diff at=1.75u
let change_mv = (a8 - a0)*1e3
let settle_steps = abs(a8_strobe - a8)/abs(a9 - a8)
echo "sense: trim 0 to 8 moves the input by $&change_mv mV"
echo "settle_error_steps = $&settle_steps"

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
