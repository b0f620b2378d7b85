agreement: load current at the codes of the row and at codes that isolate each segment
* Written by benches/agreement_deck.py; change the script and run it again rather than editing this deck.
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

* clock, rising edges at 40 ns + k x 140 ns, stopped after the edge that applies the last code
* The data edges come 1 ns before the clock's falling edges, so the simulator steps through one
* burst for both, but the two sets of breakpoints never coincide.
vclk rclk clock_fast pulse(0 {vdd} 40n 0.2n 0.2n 69.8n 140n 26)
* then 12 edges 100 ns apart for the codes that step both ways, from a second source in series
vclk_fast clock_fast 0 pulse(0 {vdd} 3640n 0.2n 0.2n 49.8n 100n 12)

* 23 codes in rising order, then 12 that step both ways, one a period
* Code k of the rising part is taken at 180 ns + k x 140 ns and reaches the switches at 320 ns + k x 140 ns.
* Every step of the rising part rises, so no reading carries the falling-step tail of OUTS.
vd0 rd0 0 pwl(0n 0 248.8n 0 249n {vdd} 388.8n {vdd} 389n 0 1228.8n 0 1229n {vdd} 1368.8n {vdd} 1369n 0 1508.8n
+ 0 1509n {vdd} 1648.8n {vdd} 1649n 0 1788.8n 0 1789n {vdd} 1928.8n {vdd} 1929n 0 2068.8n 0 2069n {vdd}
+ 2208.8n {vdd} 2209n 0 2348.8n 0 2349n {vdd} 2488.8n {vdd} 2489n 0 2628.8n 0 2629n {vdd} 2768.8n {vdd} 2769n
+ 0 3188.8n 0 3189n {vdd} 3468.8n {vdd} 3469n 0 3588.8n 0 3589n {vdd} 3788.8n {vdd} 3789n 0 3888.8n 0 3889n
+ {vdd} 3988.8n {vdd} 3989n 0 4088.8n 0 4089n {vdd} 4188.8n {vdd} 4189n 0 4388.8n 0 4389n {vdd} 4488.8n {vdd}
+ 4489n 0)
vd1 rd1 0 pwl(0n 0 388.8n 0 389n {vdd} 528.8n {vdd} 529n 0 1228.8n 0 1229n {vdd} 1368.8n {vdd} 1369n 0 1508.8n
+ 0 1509n {vdd} 1648.8n {vdd} 1649n 0 1788.8n 0 1789n {vdd} 1928.8n {vdd} 1929n 0 2068.8n 0 2069n {vdd}
+ 2208.8n {vdd} 2209n 0 2348.8n 0 2349n {vdd} 2488.8n {vdd} 2489n 0 2628.8n 0 2629n {vdd} 2768.8n {vdd} 2769n
+ 0 3048.8n 0 3049n {vdd} 3328.8n {vdd} 3329n 0 3468.8n 0 3469n {vdd} 3788.8n {vdd} 3789n 0 3988.8n 0 3989n
+ {vdd} 4188.8n {vdd} 4189n 0 4288.8n 0 4289n {vdd})
vd2 rd2 0 pwl(0n 0 528.8n 0 529n {vdd} 668.8n {vdd} 669n 0 1228.8n 0 1229n {vdd} 1368.8n {vdd} 1369n 0 1508.8n
+ 0 1509n {vdd} 1648.8n {vdd} 1649n 0 1788.8n 0 1789n {vdd} 1928.8n {vdd} 1929n 0 2068.8n 0 2069n {vdd}
+ 2208.8n {vdd} 2209n 0 2348.8n 0 2349n {vdd} 2488.8n {vdd} 2489n 0 2628.8n 0 2629n {vdd} 2768.8n {vdd} 2769n
+ 0 3048.8n 0 3049n {vdd} 3588.8n {vdd} 3589n 0 3788.8n 0 3789n {vdd} 3888.8n {vdd} 3889n 0 3988.8n 0 3989n
+ {vdd} 4088.8n {vdd} 4089n 0 4188.8n 0 4189n {vdd} 4288.8n {vdd} 4289n 0 4388.8n 0 4389n {vdd} 4488.8n {vdd}
+ 4489n 0)
vd3 rd3 0 pwl(0n 0 668.8n 0 669n {vdd} 808.8n {vdd} 809n 0 1228.8n 0 1229n {vdd} 1368.8n {vdd} 1369n 0 1508.8n
+ 0 1509n {vdd} 1648.8n {vdd} 1649n 0 1788.8n 0 1789n {vdd} 1928.8n {vdd} 1929n 0 2068.8n 0 2069n {vdd}
+ 2208.8n {vdd} 2209n 0 2348.8n 0 2349n {vdd} 2488.8n {vdd} 2489n 0 2628.8n 0 2629n {vdd} 2768.8n {vdd} 2769n
+ 0 3048.8n 0 3049n {vdd} 3468.8n {vdd} 3469n 0 4288.8n 0 4289n {vdd})
vd4 rd4 0 pwl(0n 0 808.8n 0 809n {vdd} 948.8n {vdd} 949n 0 1228.8n 0 1229n {vdd} 1368.8n {vdd} 1369n 0 1508.8n
+ 0 1509n {vdd} 1648.8n {vdd} 1649n 0 1788.8n 0 1789n {vdd} 1928.8n {vdd} 1929n 0 2068.8n 0 2069n {vdd}
+ 2208.8n {vdd} 2209n 0 2348.8n 0 2349n {vdd} 2488.8n {vdd} 2489n 0 2628.8n 0 2629n {vdd} 2768.8n {vdd} 2769n
+ 0 3048.8n 0 3049n {vdd} 3588.8n {vdd} 3589n 0 3788.8n 0 3789n {vdd} 3888.8n {vdd} 3889n 0 3988.8n 0 3989n
+ {vdd})
vd5 rd5 0 pwl(0n 0 948.8n 0 949n {vdd} 1088.8n {vdd} 1089n 0 1228.8n 0 1229n {vdd} 1368.8n {vdd} 1369n 0
+ 1508.8n 0 1509n {vdd} 1648.8n {vdd} 1649n 0 1788.8n 0 1789n {vdd} 1928.8n {vdd} 1929n 0 2068.8n 0 2069n
+ {vdd} 2208.8n {vdd} 2209n 0 2348.8n 0 2349n {vdd} 2488.8n {vdd} 2489n 0 2628.8n 0 2629n {vdd} 2768.8n {vdd}
+ 2769n 0 3048.8n 0 3049n {vdd} 3588.8n {vdd} 3589n 0 3788.8n 0 3789n {vdd} 3888.8n {vdd} 3889n 0 4388.8n 0
+ 4389n {vdd} 4488.8n {vdd} 4489n 0)
vd6 rd6 0 pwl(0n 0 1088.8n 0 1089n {vdd} 1368.8n {vdd} 1369n 0 1508.8n 0 1509n {vdd} 1648.8n {vdd} 1649n 0
+ 1788.8n 0 1789n {vdd} 1928.8n {vdd} 1929n 0 2068.8n 0 2069n {vdd} 2208.8n {vdd} 2209n 0 2348.8n 0 2349n
+ {vdd} 2488.8n {vdd} 2489n 0 2628.8n 0 2629n {vdd} 2768.8n {vdd} 2769n 0 3048.8n 0 3049n {vdd} 3468.8n {vdd}
+ 3469n 0 3588.8n 0 3589n {vdd} 3688.8n {vdd} 3689n 0 3788.8n 0 3789n {vdd} 3888.8n {vdd} 3889n 0 3988.8n 0
+ 3989n {vdd} 4188.8n {vdd} 4189n 0 4388.8n 0 4389n {vdd} 4488.8n {vdd} 4489n 0)
vd7 rd7 0 pwl(0n 0 1368.8n 0 1369n {vdd} 1648.8n {vdd} 1649n 0 1928.8n 0 1929n {vdd} 2208.8n {vdd} 2209n 0
+ 2488.8n 0 2489n {vdd} 2768.8n {vdd} 2769n 0 2908.8n 0 2909n {vdd} 3788.8n {vdd} 3789n 0 4188.8n 0 4189n
+ {vdd})
vd8 rd8 0 pwl(0n 0 1648.8n 0 1649n {vdd} 2208.8n {vdd} 2209n 0 2768.8n 0 2769n {vdd} 3588.8n {vdd} 3589n 0
+ 3688.8n 0 3689n {vdd} 3788.8n {vdd} 3789n 0 4088.8n 0 4089n {vdd} 4188.8n {vdd} 4189n 0 4288.8n 0 4289n
+ {vdd})
vd9 rd9 0 pwl(0n 0 2208.8n 0 2209n {vdd} 3688.8n {vdd} 3689n 0 4188.8n 0 4189n {vdd})

* window marks
* A source on a node of its own puts a breakpoint at both ends of every reading window, so that each
* average has samples at its limits however long the steps between the edges grow.
vmark mark 0 pwl(0n 0 420n 0 458n 0 560n 0 598n 0 700n 0 738n 0 840n 0 878n 0 980n 0 1018n 0 1120n 0 1158n 0
+ 1260n 0 1298n 0 1400n 0 1438n 0 1540n 0 1578n 0 1680n 0 1718n 0 1820n 0 1858n 0 1960n 0 1998n 0 2100n 0
+ 2138n 0 2240n 0 2278n 0 2380n 0 2418n 0 2520n 0 2558n 0 2660n 0 2698n 0 2800n 0 2838n 0 2940n 0 2978n 0
+ 3080n 0 3118n 0 3220n 0 3258n 0 3360n 0 3398n 0 3500n 0 3538n 0)
rmark mark 0 1k

.control
set num_threads=1
* Gear integration and a 1 pA abstol. With the trapezoidal rule and 0.1 pA, one seed's run stopped at
* 320 ns with a time step too small on a data source's branch current.
option klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
save v(iout) v(ret)
* The sources put a breakpoint at every clock and data edge, so the step ceiling only has to follow
* the settling between them.
tran 0.1n 4742n 0 2n
set numdgt=12
echo "# agreement" > agreement.txt

* load current at each code, from 100 to 138 ns after it reaches the switches
* Each value is printed, because echo keeps only six digits.
let load_current = (v(ret) - v(iout))/1k
meas tran current0 avg load_current from=420n to=458n
let code0 = 0
print code0 >> agreement.txt
print current0 >> agreement.txt
meas tran current1 avg load_current from=560n to=598n
let code1 = 1
print code1 >> agreement.txt
print current1 >> agreement.txt
meas tran current2 avg load_current from=700n to=738n
let code2 = 2
print code2 >> agreement.txt
print current2 >> agreement.txt
meas tran current3 avg load_current from=840n to=878n
let code3 = 4
print code3 >> agreement.txt
print current3 >> agreement.txt
meas tran current4 avg load_current from=980n to=1018n
let code4 = 8
print code4 >> agreement.txt
print current4 >> agreement.txt
meas tran current5 avg load_current from=1120n to=1158n
let code5 = 16
print code5 >> agreement.txt
print current5 >> agreement.txt
meas tran current6 avg load_current from=1260n to=1298n
let code6 = 32
print code6 >> agreement.txt
print current6 >> agreement.txt
meas tran current7 avg load_current from=1400n to=1438n
let code7 = 64
print code7 >> agreement.txt
print current7 >> agreement.txt
meas tran current8 avg load_current from=1540n to=1578n
let code8 = 127
print code8 >> agreement.txt
print current8 >> agreement.txt
meas tran current9 avg load_current from=1680n to=1718n
let code9 = 128
print code9 >> agreement.txt
print current9 >> agreement.txt
meas tran current10 avg load_current from=1820n to=1858n
let code10 = 255
print code10 >> agreement.txt
print current10 >> agreement.txt
meas tran current11 avg load_current from=1960n to=1998n
let code11 = 256
print code11 >> agreement.txt
print current11 >> agreement.txt
meas tran current12 avg load_current from=2100n to=2138n
let code12 = 383
print code12 >> agreement.txt
print current12 >> agreement.txt
meas tran current13 avg load_current from=2240n to=2278n
let code13 = 384
print code13 >> agreement.txt
print current13 >> agreement.txt
meas tran current14 avg load_current from=2380n to=2418n
let code14 = 511
print code14 >> agreement.txt
print current14 >> agreement.txt
meas tran current15 avg load_current from=2520n to=2558n
let code15 = 512
print code15 >> agreement.txt
print current15 >> agreement.txt
meas tran current16 avg load_current from=2660n to=2698n
let code16 = 639
print code16 >> agreement.txt
print current16 >> agreement.txt
meas tran current17 avg load_current from=2800n to=2838n
let code17 = 640
print code17 >> agreement.txt
print current17 >> agreement.txt
meas tran current18 avg load_current from=2940n to=2978n
let code18 = 767
print code18 >> agreement.txt
print current18 >> agreement.txt
meas tran current19 avg load_current from=3080n to=3118n
let code19 = 768
print code19 >> agreement.txt
print current19 >> agreement.txt
meas tran current20 avg load_current from=3220n to=3258n
let code20 = 896
print code20 >> agreement.txt
print current20 >> agreement.txt
meas tran current21 avg load_current from=3360n to=3398n
let code21 = 1022
print code21 >> agreement.txt
print current21 >> agreement.txt
meas tran current22 avg load_current from=3500n to=3538n
let code22 = 1023
print code22 >> agreement.txt
print current22 >> agreement.txt

* output voltage at full scale
meas tran full_v avg v(iout) from=3500n to=3538n
print full_v >> agreement.txt

* load current over the whole run, for the average of every period
wrdata agreement_wave.txt load_current
echo "agreement: 23 codes written to agreement.txt"
.endc
.end
