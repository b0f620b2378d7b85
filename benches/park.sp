park: leakage of six parked MSB units into DMPM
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

* DUT in calibration of unit 0: units 1 to 6 parked, loads open, clock stopped
xh iout vdump vdda vddd vddh vdrv 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi
+ 0 0 0 hi hi hi 0 0 0 0 0 0 0 hi 0 decision steer_harness

* output held at 2.9 V through 10 Ohm
rsource iout force 10
vforce force 0 2.9

.control
set num_threads=1
option klu reltol=1e-6 abstol=1e-15
save @m.xh.xdut.xswitch.xunit1.xsd.msky130_fd_pr__nfet_01v8[id]
+ @m.xh.xdut.xswitch.xunit2.xsd.msky130_fd_pr__nfet_01v8[id]
+ @m.xh.xdut.xswitch.xunit3.xsd.msky130_fd_pr__nfet_01v8[id]
+ @m.xh.xdut.xswitch.xunit4.xsd.msky130_fd_pr__nfet_01v8[id]
+ @m.xh.xdut.xswitch.xunit5.xsd.msky130_fd_pr__nfet_01v8[id]
+ @m.xh.xdut.xswitch.xunit6.xsd.msky130_fd_pr__nfet_01v8[id]
+ v(xh.xdut.dmpm) v(xh.xdut.cm1)
tran 10n 4u 0 20n

* drain current of each parked unit's dump switch, which flows from DMPM
let leak = vector(6)
let leak[0] = @m.xh.xdut.xswitch.xunit1.xsd.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let leak[1] = @m.xh.xdut.xswitch.xunit2.xsd.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let leak[2] = @m.xh.xdut.xswitch.xunit3.xsd.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let leak[3] = @m.xh.xdut.xswitch.xunit4.xsd.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let leak[4] = @m.xh.xdut.xswitch.xunit5.xsd.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let leak[5] = @m.xh.xdut.xswitch.xunit6.xsd.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let leak_na = 1e9*leak
let worst = vecmax(abs(leak_na))
let dmpm = v(xh.xdut.dmpm)[length(time)-1]
let common = v(xh.xdut.cm1)[length(time)-1]
echo "park: DMPM at $&dmpm V, parked unit 1 common node at $&common V"
echo "leak_na = $&worst"
.endc
.end
