agreement: settled current at 16 codes against the model of the same run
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
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rclk 0 0 0 0 hi
+ 0 0 0 hi 0 0 0 0 0 0 0 0 0 0 0 decision steer_harness

* load: 1 kOhm parallel 5 pF to 2.0 V, the return raised to 3.0 V once full scale has settled
rload iout ret 1k
cload iout ret 5p
vret ret 0 pwl(0 2.0 1480n 2.0 1490n 3.0)

* clock, rising edges at 40 ns + k x 80 ns, stopped after the edge that applies full scale
* The clock's falling edges fall with the data edges, so the simulator steps through one burst
* instead of two.
vclk rclk 0 pulse(0 {vdd} 40n 0.2n 0.2n 39.8n 80n 18)

* codes in rising order, one a period, code 0 until 160 ns
* Bit sources written by benches/code_pwl.py --start-ns 160 --period-ns 80 with the codes below. Code k is
* taken at 120 ns + k x 80 ns and reaches the switches at 200 ns + k x 80 ns. Every step rises, so no
* reading carries the falling-step tail of OUTS.
vd0 rd0 0 pwl(0n 0 159.8n 0 160n {vdd} 319.8n {vdd} 320n 0 399.8n 0 400n {vdd} 479.8n {vdd} 480n 0 559.8n 0
+ 560n {vdd} 639.8n {vdd} 640n 0 719.8n 0 720n {vdd} 799.8n {vdd} 800n 0 879.8n 0 880n {vdd} 959.8n {vdd} 960n
+ 0 1039.8n 0 1040n {vdd} 1119.8n {vdd} 1120n 0 1279.8n 0 1280n {vdd})
vd1 rd1 0 pwl(0n 0 239.8n 0 240n {vdd} 319.8n {vdd} 320n 0 399.8n 0 400n {vdd} 479.8n {vdd} 480n 0 559.8n 0
+ 560n {vdd} 639.8n {vdd} 640n 0 719.8n 0 720n {vdd} 799.8n {vdd} 800n 0 879.8n 0 880n {vdd} 959.8n {vdd} 960n
+ 0 1039.8n 0 1040n {vdd} 1119.8n {vdd} 1120n 0 1199.8n 0 1200n {vdd})
vd2 rd2 0 pwl(0n 0 239.8n 0 240n {vdd} 319.8n {vdd} 320n 0 399.8n 0 400n {vdd} 479.8n {vdd} 480n 0 559.8n 0
+ 560n {vdd} 639.8n {vdd} 640n 0 719.8n 0 720n {vdd} 799.8n {vdd} 800n 0 879.8n 0 880n {vdd} 959.8n {vdd} 960n
+ 0 1039.8n 0 1040n {vdd} 1119.8n {vdd} 1120n 0 1199.8n 0 1200n {vdd})
vd3 rd3 0 pwl(0n 0 239.8n 0 240n {vdd} 319.8n {vdd} 320n 0 399.8n 0 400n {vdd} 479.8n {vdd} 480n 0 559.8n 0
+ 560n {vdd} 639.8n {vdd} 640n 0 719.8n 0 720n {vdd} 799.8n {vdd} 800n 0 879.8n 0 880n {vdd} 959.8n {vdd} 960n
+ 0 1039.8n 0 1040n {vdd} 1119.8n {vdd} 1120n 0 1199.8n 0 1200n {vdd})
vd4 rd4 0 pwl(0n 0 239.8n 0 240n {vdd} 319.8n {vdd} 320n 0 399.8n 0 400n {vdd} 479.8n {vdd} 480n 0 559.8n 0
+ 560n {vdd} 639.8n {vdd} 640n 0 719.8n 0 720n {vdd} 799.8n {vdd} 800n 0 879.8n 0 880n {vdd} 959.8n {vdd} 960n
+ 0 1039.8n 0 1040n {vdd} 1119.8n {vdd} 1120n 0 1199.8n 0 1200n {vdd})
vd5 rd5 0 pwl(0n 0 239.8n 0 240n {vdd} 319.8n {vdd} 320n 0 399.8n 0 400n {vdd} 479.8n {vdd} 480n 0 559.8n 0
+ 560n {vdd} 639.8n {vdd} 640n 0 719.8n 0 720n {vdd} 799.8n {vdd} 800n 0 879.8n 0 880n {vdd} 959.8n {vdd} 960n
+ 0 1039.8n 0 1040n {vdd} 1119.8n {vdd} 1120n 0 1199.8n 0 1200n {vdd})
vd6 rd6 0 pwl(0n 0 239.8n 0 240n {vdd} 319.8n {vdd} 320n 0 399.8n 0 400n {vdd} 479.8n {vdd} 480n 0 559.8n 0
+ 560n {vdd} 639.8n {vdd} 640n 0 719.8n 0 720n {vdd} 799.8n {vdd} 800n 0 879.8n 0 880n {vdd} 959.8n {vdd} 960n
+ 0 1039.8n 0 1040n {vdd} 1119.8n {vdd} 1120n 0 1199.8n 0 1200n {vdd})
vd7 rd7 0 pwl(0n 0 319.8n 0 320n {vdd} 479.8n {vdd} 480n 0 639.8n 0 640n {vdd} 799.8n {vdd} 800n 0 959.8n 0
+ 960n {vdd} 1119.8n {vdd} 1120n 0 1199.8n 0 1200n {vdd})
vd8 rd8 0 pwl(0n 0 479.8n 0 480n {vdd} 799.8n {vdd} 800n 0 1119.8n 0 1120n {vdd})
vd9 rd9 0 pwl(0n 0 799.8n 0 800n {vdd})

.control
set num_threads=1
option klu reltol=1e-6 abstol=1e-13 vntol=1e-7
save v(iout) v(ret)
save @m.xh.xdut.xswitch.xunit0.xso.msky130_fd_pr__nfet_01v8[id] @m.xh.xdut.xswitch.xunit1.xso.msky130_fd_pr__nfet_01v8[id]
save @m.xh.xdut.xswitch.xunit2.xso.msky130_fd_pr__nfet_01v8[id] @m.xh.xdut.xswitch.xunit3.xso.msky130_fd_pr__nfet_01v8[id]
save @m.xh.xdut.xswitch.xunit4.xso.msky130_fd_pr__nfet_01v8[id] @m.xh.xdut.xswitch.xunit5.xso.msky130_fd_pr__nfet_01v8[id]
save @m.xh.xdut.xswitch.xunit6.xso.msky130_fd_pr__nfet_01v8[id]
save @m.xh.xdut.xswitch.xbit0.xso.msky130_fd_pr__nfet_01v8[id] @m.xh.xdut.xswitch.xbit1.xso.msky130_fd_pr__nfet_01v8[id]
save @m.xh.xdut.xswitch.xbit2.xso.msky130_fd_pr__nfet_01v8[id] @m.xh.xdut.xswitch.xbit3.xso.msky130_fd_pr__nfet_01v8[id]
save @m.xh.xdut.xswitch.xbit4.xso.msky130_fd_pr__nfet_01v8[id] @m.xh.xdut.xswitch.xbit5.xso.msky130_fd_pr__nfet_01v8[id]
save @m.xh.xdut.xswitch.xbit6.xso.msky130_fd_pr__nfet_01v8[id]
save @m.xh.xdut.xsrc.xck.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 1560n 0 2n
echo "# agreement" > agreement.txt

* settled output at each code, from the last 28 ns before the next code arrives
compose codes values 0 1 127 128 255 256 383 384 511 512 639 640 767 768 1022 1023
let k = 0
while k < 16
  let tstart = 250n + k*80n
  let tend = 278n + k*80n
  let code_k = codes[k]
  meas tran vout_k avg v(iout) from=$&tstart to=$&tend
  let current = (2.0 - vout_k)/1k
  echo "code$&k $&code_k" >> agreement.txt
  echo "current$&k $&current" >> agreement.txt
  let k = k + 1
end

* segment currents through their output switches at full scale
meas tran segment avg @m.xh.xdut.xswitch.xunit0.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "unit0 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xunit1.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "unit1 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xunit2.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "unit2 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xunit3.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "unit3 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xunit4.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "unit4 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xunit5.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "unit5 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xunit6.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "unit6 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xbit0.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "binary0 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xbit1.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "binary1 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xbit2.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "binary2 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xbit3.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "binary3 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xbit4.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "binary4 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xbit5.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "binary5 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xswitch.xbit6.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "binary6 $&segment" >> agreement.txt
meas tran segment avg @m.xh.xdut.xsrc.xck.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
echo "keepalive $&segment" >> agreement.txt

* full scale with the return at 3.0 V
meas tran vout_full avg v(iout) from=1450n to=1478n
meas tran vout_raised avg v(iout) from=1530n to=1558n
meas tran vret_raised avg v(ret) from=1530n to=1558n
let current = (vret_raised - vout_raised)/1k
echo "full_v $&vout_full" >> agreement.txt
echo "raised_v $&vout_raised" >> agreement.txt
echo "raised_a $&current" >> agreement.txt
echo "agreement: 16 codes written to agreement.txt"
.endc
.end
