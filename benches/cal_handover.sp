cal_handover: IOUT after CAL_MODE, SEL6 and BYPASS_N fall together at the end of calibration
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

* DUT in the calibration state of unit 6, D at 512, FSTRIM 16, every trim at 8
* One source drives the buffers of CAL_MODE, SEL6 and BYPASS_N, so the three fall together.
xh iout vdump vdda vddd vddh vdrv 0
+ 0 0 0 0 0 0 0 0 0 hi rclk 0 0 0 0 hi
+ 0 0 0 hi rcal 0 0 0 0 0 0 rcal 0 rcal 0 decision steer_harness

* load
rload iout ret 1k
cload iout ret 5p
vret ret 0 2.0

* two clock edges load code 512 while the calibration override holds every segment
vclk rclk 0 pwl(0 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 200n 0 200.2n {vdd} 250n {vdd} 250.2n 0)

* calibration ends at 1 us
vcal rcal 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)

.control
set num_threads=1
option klu reltol=1e-5 abstol=1e-13 vntol=1e-7
save v(iout) v(xh.xdut.vbn) v(xh.xdut.vcn)
tran 2n 21u 0 10n

* load current against its value 19 to 20 us after the edge
let edge = 1u
let lsb = 250n
let load = (2.0 - v(iout))/1k
meas tran final avg load from=20u to=21u
meas tran vbn_before find v(xh.xdut.vbn) at=0.9u
meas tran vbn_peak max v(xh.xdut.vbn) from=1u to=21u
meas tran vcn_before find v(xh.xdut.vcn) at=0.9u
meas tran vcn_peak max v(xh.xdut.vcn) from=1u to=21u
let vbn_rise_mv = (vbn_peak - vbn_before)*1e3
let vcn_rise_mv = (vcn_peak - vcn_before)*1e3
let error = (load - final)/lsb
echo "cal_handover: final load current $&final A, VBN up $&vbn_rise_mv mV, VCN up $&vcn_rise_mv mV"

* error at fixed times after the edge
foreach delay 100n 500n 1u 1.5u 2u 3.5u 5u 10u
  meas tran at_delay find error at={1u + $delay}
  echo "cal_handover: $delay after the edge, $&at_delay LSB"
end

* peak after the 0 to 512 step, last times outside 10, 1 and 0.5 LSB, largest undershoot
let after = time ge (edge + 100n)
let peak_lsb = vecmax(error*after)
let peak_pct = 100*peak_lsb*lsb/final
let outside10 = (abs(error) gt 10) and after
let outside1 = (abs(error) gt 1) and after
let outside05 = (abs(error) gt 0.5) and after
let within10_us = (vecmax(time*outside10) - edge)*1e6
let within1_us = (vecmax(time*outside1) - edge)*1e6
let within05_us = (vecmax(time*outside05) - edge)*1e6
let undershoot_lsb = -vecmin(error*after)
echo "peak_lsb = $&peak_lsb"
echo "peak_pct = $&peak_pct"
echo "within10_us = $&within10_us"
echo "within1_us = $&within1_us"
echo "within05_us = $&within05_us"
echo "undershoot_lsb = $&undershoot_lsb"
.endc
.end
