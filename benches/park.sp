park: leakage of the seven parked MSB units into DMPM, from the current at the DMPM pin of switch_driver
.include $ROOT/cells/source_array.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddh vddh 0 {vddh}
vdump vdump 0 {vddh}
vdrv vdrv 0 {vdd}

* reference current, as in steer_harness
breference vdrv iref i = 10u*min(1, max(0, v(vdrv)/1.5))
rreference vdrv iref 100meg

* static inputs from a kit tie cell
* CAL_MODE high with every SEL low parks all seven units, BYPASS_N high opens the bypass, and CLK, D,
* SWAP and STROBE sit low. FSTRIM is 16 and every trim 8.
xtie 0 0 vdrv vdrv tiehi tielo sky130_fd_sc_hd__conb_1

* steer_dac's blocks, wired as in cells/steer_dac.spice except for the DMPM meter
* The meter carries exactly the current that leaves cascode_bias for switch_driver's dump switches, and
* it stands outside both blocks, so it reads the same on a drawn switch_driver.
xbias iref tiehi tielo tielo tielo tielo tiehi vbn vcn iba ibr ibd vdda 0 bias_mirror
xsrc vbn vcn tielo tielo tielo tiehi tielo tielo tielo tiehi tielo tielo tielo tiehi tielo tielo tielo tiehi
+ tielo tielo tielo tiehi tielo tielo tielo tiehi tielo tielo tielo tiehi tiehi
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpb vdda 0 source_array
xdata tielo tielo tielo tielo tielo tielo tielo tielo tielo tielo tielo
+ tm0 tm1 tm2 tm3 tm4 tm5 tm6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vddd 0 data_path
xswitch tm0 tm1 tm2 tm3 tm4 tm5 tm6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tiehi tielo tielo tielo tielo tielo tielo tielo
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpm_switch dmpb ibd vdda 0 switch_driver
vmeter dmpm dmpm_switch 0
xcasc outs dmpm dmpb iout drm drb outs dmpm dmpb tiehi iba ibr vdda vddh 0 cascode_bias
xsense drm drb vdump tielo tiehi tielo decision vdda vddh 0 cal_sense
cw_drm drm 0 20f
cw_drb drb 0 20f
cw_cal_mode tiehi 0 30f
xdload decision 0 0 vdrv vdrv decision_load sky130_fd_sc_hd__buf_1

* output held at 2.9 V through 10 Ohm
rsource iout force 10
vforce force 0 2.9

.control
set num_threads=1
option klu reltol=1e-6 abstol=1e-15
save i(vmeter) v(dmpm) v(cm1)
tran 10n 4u 0 20n

* meter current over the seven parked units, at the end of the run
let last = length(time) - 1
let leak_total = i(vmeter)[last]
let leak_na = 1e9*leak_total/7
let dmpm = v(dmpm)[last]
let common = v(cm1)[last]
echo "park: DMPM at $&dmpm V, unit 1 common node at $&common V, $&leak_total A into the seven dump switches"
echo "dmpm_v = $&dmpm"
echo "leak_na = $&leak_na"
.endc
.end
