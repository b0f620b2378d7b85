startup: switch drain from a supply ramp
.include $ROOT/cells/source_array.spice
.include $ROOT/cells/steer_dac.spice
.include $ROOT/benches/steer_harness.spice

* supplies ramp from zero in 1 us, so they pass 90% at 0.9 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vddh vddh 0 pwl(0 0 1u {vddh})
vdump vdump 0 pwl(0 0 1u {vddh})
vdrv vdrv 0 pwl(0 0 1u {vdd})

* DUT at code 512, FSTRIM 16, trims at 8; the inputs follow VDRV
xh iout vdump vdda vddd vddh vdrv 0
+ 0 0 0 0 0 0 0 0 0 vdrv rclk 0 0 0 0 vdrv
+ 0 0 0 vdrv 0 0 0 0 0 0 0 0 0 0 0 decision steer_harness

* load
rload iout ret 1k
cload iout ret 5p
vret ret 0 2.0

* clock for the first 2 us only, enough to load the code
vclk rclk 0 pulse(0 {vdd} 1.05u 0.2n 0.2n 49.8n 100n 10)

.control
set num_threads=1
option klu reltol=1e-5 vntol=1e-7
save v(xh.xdut.outs) v(vdda)
tran 1n 14u 0 40n

* time from 0.9 us until OUTS stays within 10 mV of its final value
meas tran final avg v(xh.xdut.outs) from=12u to=14u
let outside = (abs(v(xh.xdut.outs) - final) gt 10m) and (time ge 0.9u)
let settle_us = (vecmax(time*outside) - 0.9u)*1e6
echo "startup: OUTS settles to $&final V"
echo "settle_us = $&settle_us"
.endc
.end
