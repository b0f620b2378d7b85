leakage: IOUT current at code 0 over the compliance range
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

* DUT at code 0, clock stopped after the code is loaded, FSTRIM 16, trims at 8
xh iout vdump vdda vddd vddh vdrv 0
+ 0 0 0 0 0 0 0 0 0 0 rclk 0 0 0 0 hi
+ 0 0 0 hi 0 0 0 0 0 0 0 0 0 0 0 decision steer_harness
vclk rclk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n 3)

* output held at 1.1, 2.0 and 2.9 V through 10 Ohm, after 3 us at 2.0 V
vsense iout drive 0
rsource drive force 10
vforce force 0 pwl(0 2.0 3u 2.0 3.2u 1.1 6u 1.1 6.2u 2.0 9u 2.0 9.2u 2.9 12u 2.9)

.control
set num_threads=1
option klu reltol=1e-6 abstol=1e-15 vntol=1e-7
save v(iout) i(vsense)
tran 1n 12u 0 5n

* average the last 0.5 us of each level
meas tran i_low avg i(vsense) from=5.5u to=6u
meas tran i_mid avg i(vsense) from=8.5u to=9u
meas tran i_high avg i(vsense) from=11.5u to=12u
let sink_na = -1e9*vector(3)
let sink_na[0] = -1e9*i_low
let sink_na[1] = -1e9*i_mid
let sink_na[2] = -1e9*i_high
let low_na = sink_na[0]
let mid_na = sink_na[1]
let high_na = sink_na[2]
echo "leakage: code 0 sinks $&low_na nA at 1.1 V, $&mid_na nA at 2.0 V, $&high_na nA at 2.9 V"
let worst = vecmax(sink_na)
echo "code0_na = $&worst"
.endc
.end
