compliance: full-scale current over IOUT from 1.1 to 2.9 V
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

* DUT at full scale, clock stopped after the code is loaded
xh iout vdump vdda vddd vddh vdrv 0
+ hi hi hi hi hi hi hi hi hi hi rclk 0 0 0 0 hi
+ 0 0 0 hi 0 0 0 0 0 0 0 0 0 0 0 decision steer_harness
vclk rclk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n 3)

* output moved over five levels after 10 us at 2.0 V
* VBN carries 120 pF of array gates on the diode's 0.1 mS, so each move of the output kicks it
* through the array and it takes microseconds to return. The moves take 1 us and each level is held
* for 4 us.
vsense iout drive 0
rsource drive force 10
vforce force 0 pwl(0 2.0 10u 2.0 11u 1.1 14u 1.1 15u 1.55 18u 1.55 19u 2.0 22u 2.0 23u 2.45 26u 2.45
+ 27u 2.9 30u 2.9)

.control
set num_threads=1
option klu reltol=1e-6 abstol=1e-15 vntol=1e-8
save v(iout) i(vsense) v(xh.xdut.vbn)
tran 1n 30u 0 10n

* average the last 0.4 us of each level
let sink = vector(5)
let k = 0
while k < 5
  let tend = 14u + k*4u
  let tstart = tend - 0.4u
  meas tran level_k avg i(vsense) from=$&tstart to=$&tend
  let sink[k] = -level_k
  let k = k + 1
end
let lsb_shift = (vecmax(sink) - vecmin(sink))/250n
let low_ua = sink[0]*1e6
let high_ua = sink[4]*1e6
echo "compliance: full scale $&low_ua uA at 1.1 V, $&high_ua uA at 2.9 V"
echo "fs_shift_lsb = $&lsb_shift"
.endc
.end
