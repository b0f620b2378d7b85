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

* load: 1 kOhm parallel 5 pF to 2.0 V
rload iout ret 1k
cload iout ret 5p
vret ret 0 2.0

* clock, rising edges at 40 ns + k x 80 ns, stopped after the edge that applies full scale
* The data edges come 1 ns before the clock's falling edges, so the simulator steps through one
* burst for both, but the two sets of breakpoints never coincide.
vclk rclk 0 pulse(0 {vdd} 40n 0.2n 0.2n 39.8n 80n 18)

* codes in rising order, one a period, code 0 until 159 ns
* Bit sources written by benches/code_pwl.py --start-ns 159 --period-ns 80 with the codes below. Code k is
* taken at 120 ns + k x 80 ns and reaches the switches at 200 ns + k x 80 ns. Every step rises, so no
* reading carries the falling-step tail of OUTS.
vd0 rd0 0 pwl(0n 0 158.8n 0 159n {vdd} 318.8n {vdd} 319n 0 398.8n 0 399n {vdd} 478.8n {vdd} 479n 0 558.8n 0
+ 559n {vdd} 638.8n {vdd} 639n 0 718.8n 0 719n {vdd} 798.8n {vdd} 799n 0 878.8n 0 879n {vdd} 958.8n {vdd} 959n
+ 0 1038.8n 0 1039n {vdd} 1118.8n {vdd} 1119n 0 1278.8n 0 1279n {vdd})
vd1 rd1 0 pwl(0n 0 238.8n 0 239n {vdd} 318.8n {vdd} 319n 0 398.8n 0 399n {vdd} 478.8n {vdd} 479n 0 558.8n 0
+ 559n {vdd} 638.8n {vdd} 639n 0 718.8n 0 719n {vdd} 798.8n {vdd} 799n 0 878.8n 0 879n {vdd} 958.8n {vdd} 959n
+ 0 1038.8n 0 1039n {vdd} 1118.8n {vdd} 1119n 0 1198.8n 0 1199n {vdd})
vd2 rd2 0 pwl(0n 0 238.8n 0 239n {vdd} 318.8n {vdd} 319n 0 398.8n 0 399n {vdd} 478.8n {vdd} 479n 0 558.8n 0
+ 559n {vdd} 638.8n {vdd} 639n 0 718.8n 0 719n {vdd} 798.8n {vdd} 799n 0 878.8n 0 879n {vdd} 958.8n {vdd} 959n
+ 0 1038.8n 0 1039n {vdd} 1118.8n {vdd} 1119n 0 1198.8n 0 1199n {vdd})
vd3 rd3 0 pwl(0n 0 238.8n 0 239n {vdd} 318.8n {vdd} 319n 0 398.8n 0 399n {vdd} 478.8n {vdd} 479n 0 558.8n 0
+ 559n {vdd} 638.8n {vdd} 639n 0 718.8n 0 719n {vdd} 798.8n {vdd} 799n 0 878.8n 0 879n {vdd} 958.8n {vdd} 959n
+ 0 1038.8n 0 1039n {vdd} 1118.8n {vdd} 1119n 0 1198.8n 0 1199n {vdd})
vd4 rd4 0 pwl(0n 0 238.8n 0 239n {vdd} 318.8n {vdd} 319n 0 398.8n 0 399n {vdd} 478.8n {vdd} 479n 0 558.8n 0
+ 559n {vdd} 638.8n {vdd} 639n 0 718.8n 0 719n {vdd} 798.8n {vdd} 799n 0 878.8n 0 879n {vdd} 958.8n {vdd} 959n
+ 0 1038.8n 0 1039n {vdd} 1118.8n {vdd} 1119n 0 1198.8n 0 1199n {vdd})
vd5 rd5 0 pwl(0n 0 238.8n 0 239n {vdd} 318.8n {vdd} 319n 0 398.8n 0 399n {vdd} 478.8n {vdd} 479n 0 558.8n 0
+ 559n {vdd} 638.8n {vdd} 639n 0 718.8n 0 719n {vdd} 798.8n {vdd} 799n 0 878.8n 0 879n {vdd} 958.8n {vdd} 959n
+ 0 1038.8n 0 1039n {vdd} 1118.8n {vdd} 1119n 0 1198.8n 0 1199n {vdd})
vd6 rd6 0 pwl(0n 0 238.8n 0 239n {vdd} 318.8n {vdd} 319n 0 398.8n 0 399n {vdd} 478.8n {vdd} 479n 0 558.8n 0
+ 559n {vdd} 638.8n {vdd} 639n 0 718.8n 0 719n {vdd} 798.8n {vdd} 799n 0 878.8n 0 879n {vdd} 958.8n {vdd} 959n
+ 0 1038.8n 0 1039n {vdd} 1118.8n {vdd} 1119n 0 1198.8n 0 1199n {vdd})
vd7 rd7 0 pwl(0n 0 318.8n 0 319n {vdd} 478.8n {vdd} 479n 0 638.8n 0 639n {vdd} 798.8n {vdd} 799n 0 958.8n 0
+ 959n {vdd} 1118.8n {vdd} 1119n 0 1198.8n 0 1199n {vdd})
vd8 rd8 0 pwl(0n 0 478.8n 0 479n {vdd} 798.8n {vdd} 799n 0 1118.8n 0 1119n {vdd})
vd9 rd9 0 pwl(0n 0 798.8n 0 799n {vdd})

.control
set num_threads=1
* Gear integration and a 1 pA abstol. With the trapezoidal rule and 0.1 pA, one seed's run stopped at
* 320 ns with a time step too small on a data source's branch current.
option klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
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
tran 0.1n 1480n 0 2n
set numdgt=12
echo "# agreement" > agreement.txt

* settled load current at each code, from the last 28 ns before the next code arrives
* Each value is printed, because echo keeps only six digits.
let load_current = (v(ret) - v(iout))/1k
meas tran current0 avg load_current from=250n to=278n
let code0 = 0
print code0 >> agreement.txt
print current0 >> agreement.txt
meas tran current1 avg load_current from=330n to=358n
let code1 = 1
print code1 >> agreement.txt
print current1 >> agreement.txt
meas tran current2 avg load_current from=410n to=438n
let code2 = 127
print code2 >> agreement.txt
print current2 >> agreement.txt
meas tran current3 avg load_current from=490n to=518n
let code3 = 128
print code3 >> agreement.txt
print current3 >> agreement.txt
meas tran current4 avg load_current from=570n to=598n
let code4 = 255
print code4 >> agreement.txt
print current4 >> agreement.txt
meas tran current5 avg load_current from=650n to=678n
let code5 = 256
print code5 >> agreement.txt
print current5 >> agreement.txt
meas tran current6 avg load_current from=730n to=758n
let code6 = 383
print code6 >> agreement.txt
print current6 >> agreement.txt
meas tran current7 avg load_current from=810n to=838n
let code7 = 384
print code7 >> agreement.txt
print current7 >> agreement.txt
meas tran current8 avg load_current from=890n to=918n
let code8 = 511
print code8 >> agreement.txt
print current8 >> agreement.txt
meas tran current9 avg load_current from=970n to=998n
let code9 = 512
print code9 >> agreement.txt
print current9 >> agreement.txt
meas tran current10 avg load_current from=1050n to=1078n
let code10 = 639
print code10 >> agreement.txt
print current10 >> agreement.txt
meas tran current11 avg load_current from=1130n to=1158n
let code11 = 640
print code11 >> agreement.txt
print current11 >> agreement.txt
meas tran current12 avg load_current from=1210n to=1238n
let code12 = 767
print code12 >> agreement.txt
print current12 >> agreement.txt
meas tran current13 avg load_current from=1290n to=1318n
let code13 = 768
print code13 >> agreement.txt
print current13 >> agreement.txt
meas tran current14 avg load_current from=1370n to=1398n
let code14 = 1022
print code14 >> agreement.txt
print current14 >> agreement.txt
meas tran current15 avg load_current from=1450n to=1478n
let code15 = 1023
print code15 >> agreement.txt
print current15 >> agreement.txt

* segment currents through their output switches at full scale
meas tran unit0 avg @m.xh.xdut.xswitch.xunit0.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print unit0 >> agreement.txt
meas tran unit1 avg @m.xh.xdut.xswitch.xunit1.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print unit1 >> agreement.txt
meas tran unit2 avg @m.xh.xdut.xswitch.xunit2.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print unit2 >> agreement.txt
meas tran unit3 avg @m.xh.xdut.xswitch.xunit3.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print unit3 >> agreement.txt
meas tran unit4 avg @m.xh.xdut.xswitch.xunit4.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print unit4 >> agreement.txt
meas tran unit5 avg @m.xh.xdut.xswitch.xunit5.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print unit5 >> agreement.txt
meas tran unit6 avg @m.xh.xdut.xswitch.xunit6.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print unit6 >> agreement.txt
meas tran binary0 avg @m.xh.xdut.xswitch.xbit0.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print binary0 >> agreement.txt
meas tran binary1 avg @m.xh.xdut.xswitch.xbit1.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print binary1 >> agreement.txt
meas tran binary2 avg @m.xh.xdut.xswitch.xbit2.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print binary2 >> agreement.txt
meas tran binary3 avg @m.xh.xdut.xswitch.xbit3.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print binary3 >> agreement.txt
meas tran binary4 avg @m.xh.xdut.xswitch.xbit4.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print binary4 >> agreement.txt
meas tran binary5 avg @m.xh.xdut.xswitch.xbit5.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print binary5 >> agreement.txt
meas tran binary6 avg @m.xh.xdut.xswitch.xbit6.xso.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print binary6 >> agreement.txt
meas tran keepalive avg @m.xh.xdut.xsrc.xck.msky130_fd_pr__nfet_01v8[id] from=1450n to=1478n
print keepalive >> agreement.txt

* output voltage at full scale
meas tran full_v avg v(iout) from=1450n to=1478n
print full_v >> agreement.txt
echo "agreement: 16 codes written to agreement.txt"
.endc
.end
