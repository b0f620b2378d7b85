* mirror_block

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vddl vddl 0 {vdd}
vbias vdda vdda_bias 0

* reference
* The reference is set to give exactly 10 uA into a 0.7 V pin, and its 10 MOhm lets the current
* follow the pin voltage from there.
vref_meter vdda iref_top 0
iref iref_top iref {10u - (vdd - 0.7)/10e6}
rref iref_top iref 10e6

* control inputs
* Every bit comes through a kit buffer on its own 1.8 V rail, so the levels are real gate outputs.
vfs0 fs0_in 0 dc 0
xbfs0 fs0_in 0 0 vddl vddl fstrim0 sky130_fd_sc_hd__buf_2
vfs1 fs1_in 0 dc 0
xbfs1 fs1_in 0 0 vddl vddl fstrim1 sky130_fd_sc_hd__buf_2
vfs2 fs2_in 0 dc 0
xbfs2 fs2_in 0 0 vddl vddl fstrim2 sky130_fd_sc_hd__buf_2
vfs3 fs3_in 0 dc 0
xbfs3 fs3_in 0 0 vddl vddl fstrim3 sky130_fd_sc_hd__buf_2
vfs4 fs4_in 0 dc 0
xbfs4 fs4_in 0 0 vddl vddl fstrim4 sky130_fd_sc_hd__buf_2
vcal cal_in 0 dc 0
xbcal cal_in 0 0 vddl vddl cal_mode sky130_fd_sc_hd__buf_2
vtr0 trim0_in 0 dc 0
xbtr0 trim0_in 0 0 vddl vddl trim0 sky130_fd_sc_hd__buf_2
vtr1 trim1_in 0 dc 0
xbtr1 trim1_in 0 0 vddl vddl trim1 sky130_fd_sc_hd__buf_2
vtr2 trim2_in 0 dc 0
xbtr2 trim2_in 0 0 vddl vddl trim2 sky130_fd_sc_hd__buf_2
vtr3 trim3_in 0 dc 0
xbtr3 trim3_in 0 0 vddl vddl trim3 sky130_fd_sc_hd__buf_2
* MSB units 1 to 6 sit at trim code 8
xbtr4 0 0 0 vddl vddl trim4 sky130_fd_sc_hd__buf_2
xbtr5 0 0 0 vddl vddl trim5 sky130_fd_sc_hd__buf_2
xbtr6 0 0 0 vddl vddl trim6 sky130_fd_sc_hd__buf_2
xbtr7 vddl 0 0 vddl vddl trim7 sky130_fd_sc_hd__buf_2
xbtr8 0 0 0 vddl vddl trim8 sky130_fd_sc_hd__buf_2
xbtr9 0 0 0 vddl vddl trim9 sky130_fd_sc_hd__buf_2
xbtr10 0 0 0 vddl vddl trim10 sky130_fd_sc_hd__buf_2
xbtr11 vddl 0 0 vddl vddl trim11 sky130_fd_sc_hd__buf_2
xbtr12 0 0 0 vddl vddl trim12 sky130_fd_sc_hd__buf_2
xbtr13 0 0 0 vddl vddl trim13 sky130_fd_sc_hd__buf_2
xbtr14 0 0 0 vddl vddl trim14 sky130_fd_sc_hd__buf_2
xbtr15 vddl 0 0 vddl vddl trim15 sky130_fd_sc_hd__buf_2
xbtr16 0 0 0 vddl vddl trim16 sky130_fd_sc_hd__buf_2
xbtr17 0 0 0 vddl vddl trim17 sky130_fd_sc_hd__buf_2
xbtr18 0 0 0 vddl vddl trim18 sky130_fd_sc_hd__buf_2
xbtr19 vddl 0 0 vddl vddl trim19 sky130_fd_sc_hd__buf_2
xbtr20 0 0 0 vddl vddl trim20 sky130_fd_sc_hd__buf_2
xbtr21 0 0 0 vddl vddl trim21 sky130_fd_sc_hd__buf_2
xbtr22 0 0 0 vddl vddl trim22 sky130_fd_sc_hd__buf_2
xbtr23 vddl 0 0 vddl vddl trim23 sky130_fd_sc_hd__buf_2
xbtr24 0 0 0 vddl vddl trim24 sky130_fd_sc_hd__buf_2
xbtr25 0 0 0 vddl vddl trim25 sky130_fd_sc_hd__buf_2
xbtr26 0 0 0 vddl vddl trim26 sky130_fd_sc_hd__buf_2
xbtr27 vddl 0 0 vddl vddl trim27 sky130_fd_sc_hd__buf_2

* blocks
xbias iref fstrim4 fstrim3 fstrim2 fstrim1 fstrim0 cal_mode vbn vcn iba ibr ibd vdda_bias 0 bias_mirror
xsrc vbn vcn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 cal_mode cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpb vdda 0 source_array

* switch drain holds
vhcm0 hcm0 0 0.75
rhcm0 hcm0 cm0 100
vhcm1 hcm1 0 0.75
rhcm1 hcm1 cm1 100
vhcm2 hcm2 0 0.75
rhcm2 hcm2 cm2 100
vhcm3 hcm3 0 0.75
rhcm3 hcm3 cm3 100
vhcm4 hcm4 0 0.75
rhcm4 hcm4 cm4 100
vhcm5 hcm5 0 0.75
rhcm5 hcm5 cm5 100
vhcm6 hcm6 0 0.75
rhcm6 hcm6 cm6 100
vhcb0 hcb0 0 0.75
rhcb0 hcb0 cb0 100
vhcb1 hcb1 0 0.75
rhcb1 hcb1 cb1 100
vhcb2 hcb2 0 0.75
rhcb2 hcb2 cb2 100
vhcb3 hcb3 0 0.75
rhcb3 hcb3 cb3 100
vhcb4 hcb4 0 0.75
rhcb4 hcb4 cb4 100
vhcb5 hcb5 0 0.75
rhcb5 hcb5 cb5 100
vhcb6 hcb6 0 0.75
rhcb6 hcb6 cb6 100
vhouts houts 0 0.75
rhouts houts outs 100
vhdmpb hdmpb 0 0.75
rhdmpb hdmpb dmpb 100

* bias loads
* IBA and IBR feed thick pfet diodes on VDDH, and IBD feeds the nfet diode of the drivers' low level.
vmiba vddh pa 0
xlda iba iba pa vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmibr vddh pr 0
xldr ibr ibr pr vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmibd ibd_meter 0 0
xldd ibd ibd ibd_meter 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1

* Each op opens a new plot, so the figures that must outlive it are kept as variables.

* read the logic high level
op
let level = v(vddl)
set high = "$&level"

* set full-scale trim 16 and unit 0 trim 8
alter vfs4 dc = $high
alter vtr3 dc = $high
op
let unit_na = -i(vhcb0)*1e9
let unit_b6_na = -i(vhcb6)/64*1e9
let msb_lsb = -i(vhcm0)/250e-9
let fs_na = -(i(vhcm0)+i(vhcm1)+i(vhcm2)+i(vhcm3)+i(vhcm4)+i(vhcm5)+i(vhcm6)+i(vhcb0)+i(vhcb1)+i(vhcb2)+i(vhcb3)+i(vhcb4)+i(vhcb5)+i(vhcb6))*1e9
let vs_node_v = v(xsrc.sm0)
let vs_b0_v = v(xsrc.sb0)
let vbn_v = v(vbn)
let vcn_v = v(vcn)
let iref_pin_v = v(iref)
let keepalive_na = -i(vhouts)*1e9
let dump_na = -i(vhdmpb)*1e9
let idd_ua = i(vbias)*1e6
let iba_ua = i(vmiba)*1e6
let ibr_ua = i(vmibr)*1e6
let ibd_ua = i(vmibd)*1e6
set fs16 = "$&fs_na"
set dump16 = "$&dump_na"
echo "unit_na = $&unit_na"
echo "unit_b6_na = $&unit_b6_na"
echo "msb_lsb = $&msb_lsb"
echo "fs_na = $&fs_na"
echo "vs_node_v = $&vs_node_v"
echo "vs_b0_v = $&vs_b0_v"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "iref_pin_v = $&iref_pin_v"
echo "keepalive_na = $&keepalive_na"
echo "idd_ua = $&idd_ua"
echo "iba_ua = $&iba_ua"
echo "ibr_ua = $&ibr_ua"
echo "ibd_ua = $&ibd_ua"

* add the half-step cell by calibration mode
alter vcal dc = $high
op
let halfstep_na = -i(vhdmpb)*1e9 - $dump16
echo "halfstep_na = $&halfstep_na"

* hold code 16 in calibration mode with FSTRIM at 0
alter vfs4 dc = 0
op
let fs_cal = -(i(vhcm0)+i(vhcm1)+i(vhcm2)+i(vhcm3)+i(vhcm4)+i(vhcm5)+i(vhcm6)+i(vhcb0)+i(vhcb1)+i(vhcb2)+i(vhcb3)+i(vhcb4)+i(vhcb5)+i(vhcb6))*1e9
let cal_error_ppm = (fs_cal/$fs16 - 1)*1e6
set cal_forces_16 = 0
if abs(cal_error_ppm) < 100
  set cal_forces_16 = 1
end
echo "cal_error_ppm = $&cal_error_ppm"
echo "cal_forces_16 = $cal_forces_16"
alter vcal dc = 0

* sweep full-scale trim
echo "sweeping FSTRIM 0 to 31"
set monotonic = 1
set step_min = 1000
set step_max = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let bit = rest - 2*floor(rest/2)
  alter vfs0 dc = bit*$high
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vfs1 dc = bit*$high
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vfs2 dc = bit*$high
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vfs3 dc = bit*$high
  let rest = floor(rest/2)
  alter vfs4 dc = rest*$high
  op
  let fs_now = -(i(vhcm0)+i(vhcm1)+i(vhcm2)+i(vhcm3)+i(vhcm4)+i(vhcm5)+i(vhcm6)+i(vhcb0)+i(vhcb1)+i(vhcb2)+i(vhcb3)+i(vhcb4)+i(vhcb5)+i(vhcb6))*1e9
  if $code > 0
    let step = (fs_now/$fs_prev - 1)*100
    if step <= 0
      set monotonic = 0
    end
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  if $code = 0
    set fs0 = "$&fs_now"
  end
  if $code = 31
    set fs31 = "$&fs_now"
  end
  set fs_prev = "$&fs_now"
end
let fstrim_low_pct = ($fs0/$fs16 - 1)*100
let fstrim_high_pct = ($fs31/$fs16 - 1)*100
echo "fstrim_low_pct = $&fstrim_low_pct"
echo "fstrim_high_pct = $&fstrim_high_pct"
echo "fstrim_monotonic = $monotonic"
echo "fstrim_step_min_pct = $step_min"
echo "fstrim_step_max_pct = $step_max"
alter vfs0 dc = 0
alter vfs1 dc = 0
alter vfs2 dc = 0
alter vfs3 dc = 0
alter vfs4 dc = $high

* sweep the trim of MSB unit 0
echo "sweeping unit 0 trim 0 to 15"
set monotonic = 1
set step_min = 1e6
set step_max = -1e6
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $code
  let bit = rest - 2*floor(rest/2)
  alter vtr0 dc = bit*$high
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vtr1 dc = bit*$high
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vtr2 dc = bit*$high
  let rest = floor(rest/2)
  alter vtr3 dc = rest*$high
  op
  let msb_now = -i(vhcm0)*1e9
  if $code > 0
    let step = msb_now - $msb_prev
    if step <= 0
      set monotonic = 0
    end
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  if $code = 0
    set msb0 = "$&msb_now"
  end
  if $code = 8
    set msb8 = "$&msb_now"
  end
  if $code = 15
    set msb15 = "$&msb_now"
  end
  set msb_prev = "$&msb_now"
end
let trim_low_lsb = ($msb0 - $msb8)/250
let trim_high_lsb = ($msb15 - $msb8)/250
echo "trim_step_min_na = $step_min"
echo "trim_step_max_na = $step_max"
echo "trim_monotonic = $monotonic"
echo "trim_low_lsb = $&trim_low_lsb"
echo "trim_high_lsb = $&trim_high_lsb"
.endc
.end
