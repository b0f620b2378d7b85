headroom: switch, source and cascode-source nodes over codes and IOUT from 0 to 3.63 V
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

* DUT with FSTRIM 16, trims at 8, normal operation, then calibration of unit 0
xh iout vdump vdda vddd vddh vdrv 0
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rclk 0 0 0 0 hi
+ 0 0 0 hi rcal rcal 0 0 0 0 0 0 0 rcal 0 decision steer_harness

* calibration state in the sixth window
* CAL_MODE and SEL0 rise and BYPASS_N rises to open the bypass switches, so unit 0 sinks from DMPM,
* units 1 to 6 are parked and the binary sources sink from DMPB, each dump return through its own
* sense load. SWAP stays low.
vcal rcal 0 pwl(0 0 9u 0 9.0002u {vdd})

* output swept from 0 to 3.64 V through 10 Ohm in each 1.8 us window
* The 10 mV over 3.63 V covers the drop across the source resistance at full scale.
rsource iout force 10
vforce force 0 pwl(0 0 0.4u 0 1.4u 3.64 1.6u 3.64 1.8u 0) r=0

* three clock pulses at the start of each window load the code, then the clock stops
vclk rclk 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0
+ 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 1.8u 0) r=0

* codes 0, 127, 896, 1023 and 512, one a window, and code 512 held under calibration
* Bit sources written by benches/code_pwl.py --start-ns 1800 --period-ns 1800 with these codes.
vd0 rd0 0 pwl(0n 0 1799.8n 0 1800n {vdd} 3599.8n {vdd} 3600n 0 5399.8n 0 5400n {vdd} 7199.8n {vdd} 7200n 0)
vd1 rd1 0 pwl(0n 0 1799.8n 0 1800n {vdd} 3599.8n {vdd} 3600n 0 5399.8n 0 5400n {vdd} 7199.8n {vdd} 7200n 0)
vd2 rd2 0 pwl(0n 0 1799.8n 0 1800n {vdd} 3599.8n {vdd} 3600n 0 5399.8n 0 5400n {vdd} 7199.8n {vdd} 7200n 0)
vd3 rd3 0 pwl(0n 0 1799.8n 0 1800n {vdd} 3599.8n {vdd} 3600n 0 5399.8n 0 5400n {vdd} 7199.8n {vdd} 7200n 0)
vd4 rd4 0 pwl(0n 0 1799.8n 0 1800n {vdd} 3599.8n {vdd} 3600n 0 5399.8n 0 5400n {vdd} 7199.8n {vdd} 7200n 0)
vd5 rd5 0 pwl(0n 0 1799.8n 0 1800n {vdd} 3599.8n {vdd} 3600n 0 5399.8n 0 5400n {vdd} 7199.8n {vdd} 7200n 0)
vd6 rd6 0 pwl(0n 0 1799.8n 0 1800n {vdd} 3599.8n {vdd} 3600n 0 5399.8n 0 5400n {vdd} 7199.8n {vdd} 7200n 0)
vd7 rd7 0 pwl(0n 0 3599.8n 0 3600n {vdd} 7199.8n {vdd} 7200n 0)
vd8 rd8 0 pwl(0n 0 3599.8n 0 3600n {vdd} 7199.8n {vdd} 7200n 0)
vd9 rd9 0 pwl(0n 0 3599.8n 0 3600n {vdd})

.control
set num_threads=1
option klu reltol=1e-4
save v(xh.xdut.outs) v(xh.xdut.dmpm) v(xh.xdut.dmpb) v(xh.xdut.cm0) v(xh.xdut.cm1)
+ v(xh.xdut.cm2) v(xh.xdut.cm3) v(xh.xdut.cm4) v(xh.xdut.cm5) v(xh.xdut.cm6) v(xh.xdut.cb0) v(xh.xdut.cb1)
+ v(xh.xdut.cb2) v(xh.xdut.cb3) v(xh.xdut.cb4) v(xh.xdut.cb5) v(xh.xdut.cb6) v(xh.xdut.xsrc.sm0)
+ v(xh.xdut.xsrc.sm1) v(xh.xdut.xsrc.sm2) v(xh.xdut.xsrc.sm3) v(xh.xdut.xsrc.sm4) v(xh.xdut.xsrc.sm5)
+ v(xh.xdut.xsrc.sm6) v(xh.xdut.xsrc.sb0) v(xh.xdut.xsrc.sb1) v(xh.xdut.xsrc.sb2) v(xh.xdut.xsrc.sb3)
+ v(xh.xdut.xsrc.sb4) v(xh.xdut.xsrc.sb5) v(xh.xdut.xsrc.sb6) v(xh.xdut.xsrc.sx) v(xh.xdut.xsrc.sk)
+ v(xh.xdut.xsrc.chs) v(xh.xdut.xsrc.shs) v(xh.xdut.xsrc.xtrim0.tq) v(xh.xdut.xsrc.xtrim1.tq)
+ v(xh.xdut.xsrc.xtrim2.tq) v(xh.xdut.xsrc.xtrim3.tq) v(xh.xdut.xsrc.xtrim4.tq) v(xh.xdut.xsrc.xtrim5.tq)
+ v(xh.xdut.xsrc.xtrim6.tq) v(xh.xdut.xsrc.xtrim0.th) v(xh.xdut.xsrc.xtrim1.th) v(xh.xdut.xsrc.xtrim2.th)
+ v(xh.xdut.xsrc.xtrim3.th) v(xh.xdut.xsrc.xtrim4.th) v(xh.xdut.xsrc.xtrim5.th) v(xh.xdut.xsrc.xtrim6.th)
+ v(xh.xdut.xsrc.xtrim0.to) v(xh.xdut.xsrc.xtrim1.to) v(xh.xdut.xsrc.xtrim2.to) v(xh.xdut.xsrc.xtrim3.to)
+ v(xh.xdut.xsrc.xtrim4.to) v(xh.xdut.xsrc.xtrim5.to) v(xh.xdut.xsrc.xtrim6.to) v(xh.xdut.xsrc.xtrim0.tt)
+ v(xh.xdut.xsrc.xtrim1.tt) v(xh.xdut.xsrc.xtrim2.tt) v(xh.xdut.xsrc.xtrim3.tt) v(xh.xdut.xsrc.xtrim4.tt)
+ v(xh.xdut.xsrc.xtrim5.tt) v(xh.xdut.xsrc.xtrim6.tt) v(xh.xdut.xcasc.kds)
+ v(xh.xdut.drm) v(xh.xdut.drb)
tran 1n 10.8u 0 10n

* highest voltage of each node in each state
let in_cal = time ge 9u
let in_normal = 1 - in_cal
let worst = 0
let worst_cal = 0
set worst_node = none
set worst_cal_node = none
foreach node outs dmpm dmpb cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 xsrc.sm0 xsrc.sm1 xsrc.sm2 xsrc.sm3 xsrc.sm4 xsrc.sm5 xsrc.sm6 xsrc.sb0 xsrc.sb1 xsrc.sb2 xsrc.sb3 xsrc.sb4 xsrc.sb5 xsrc.sb6 xsrc.sx xsrc.sk xsrc.chs xsrc.shs xsrc.xtrim0.tq xsrc.xtrim1.tq xsrc.xtrim2.tq xsrc.xtrim3.tq xsrc.xtrim4.tq xsrc.xtrim5.tq xsrc.xtrim6.tq xsrc.xtrim0.th xsrc.xtrim1.th xsrc.xtrim2.th xsrc.xtrim3.th xsrc.xtrim4.th xsrc.xtrim5.th xsrc.xtrim6.th xsrc.xtrim0.to xsrc.xtrim1.to xsrc.xtrim2.to xsrc.xtrim3.to xsrc.xtrim4.to xsrc.xtrim5.to xsrc.xtrim6.to xsrc.xtrim0.tt xsrc.xtrim1.tt xsrc.xtrim2.tt xsrc.xtrim3.tt xsrc.xtrim4.tt xsrc.xtrim5.tt xsrc.xtrim6.tt xcasc.kds
  let peak = vecmax(v(xh.xdut.$node)*in_normal)
  if peak > worst
    let worst = peak
    set worst_node = $node
  end
  let peak = vecmax(v(xh.xdut.$node)*in_cal)
  if peak > worst_cal
    let worst_cal = peak
    set worst_cal_node = $node
  end
end
let outs_peak = vecmax(v(xh.xdut.outs))
let dmpm_peak = vecmax(v(xh.xdut.dmpm))
let both = worst
if worst_cal > worst
  let both = worst_cal
end
echo "headroom: OUTS peaks at $&outs_peak V, DMPM at $&dmpm_peak V"
echo "headroom: highest node is $worst_node in normal operation, $worst_cal_node in calibration"

* dump returns at the end of calibration, through the sense loads
let drm_cal = v(xh.xdut.drm)[length(time)-1]
let drb_cal = v(xh.xdut.drb)[length(time)-1]
echo "headroom: in calibration DRM ends at $&drm_cal V and DRB at $&drb_cal V"
echo "node_max_normal_v = $&worst"
echo "node_max_cal_v = $&worst_cal"
echo "node_max_v = $&both"
.endc
.end
