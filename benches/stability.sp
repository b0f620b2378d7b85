stability: loop gain of each cascode's drain_hold by double injection at its sense input, at up to nine codes
.include $ROOT/cells/source_array.spice
.include $ROOT/cells/unit_array.spice
.include $ROOT/cells/bias_mirror.spice
.include $ROOT/cells/switch_driver.spice
.include $ROOT/cells/cal_sense.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddh vddh 0 {vddh}
vdump vdump 0 {vddh}

* reference
* 10 uA with 100 MOhm and 1 pF across it, as from a cascoded PMOS reference
iref vdda iref 10u
rref vdda iref 100meg
cref vdda iref 1p

* static controls
* FSTRIM at code 16, every trim at code 8, CAL_MODE, SEL, SWAP, BYPASS_N and STROBE low
xtie 0 0 vddd vddd hi lo sky130_fd_sc_hd__conb_1
vcal rcal 0 0
xbcal rcal 0 0 vddd vddd cal_mode sky130_fd_sc_hd__buf_2

* code
* Each segment input is held by a kit cell, as the retiming flops hold it with CLK stopped.
vtm0 rtm0 0 0
vtm1 rtm1 0 0
vtm2 rtm2 0 0
vtm3 rtm3 0 0
vtm4 rtm4 0 0
vtm5 rtm5 0 0
vtm6 rtm6 0 0
vtb0 rtb0 0 0
vtb1 rtb1 0 0
vtb2 rtb2 0 0
vtb3 rtb3 0 0
vtb4 rtb4 0 0
vtb5 rtb5 0 0
vtb6 rtb6 0 0
xbm0 rtm0 0 0 vddd vddd tm0 sky130_fd_sc_hd__buf_1
xbm1 rtm1 0 0 vddd vddd tm1 sky130_fd_sc_hd__buf_1
xbm2 rtm2 0 0 vddd vddd tm2 sky130_fd_sc_hd__buf_1
xbm3 rtm3 0 0 vddd vddd tm3 sky130_fd_sc_hd__buf_1
xbm4 rtm4 0 0 vddd vddd tm4 sky130_fd_sc_hd__buf_1
xbm5 rtm5 0 0 vddd vddd tm5 sky130_fd_sc_hd__buf_1
xbm6 rtm6 0 0 vddd vddd tm6 sky130_fd_sc_hd__buf_1
xbb0 rtb0 0 0 vddd vddd tb0 sky130_fd_sc_hd__buf_1
xbb1 rtb1 0 0 vddd vddd tb1 sky130_fd_sc_hd__buf_1
xbb2 rtb2 0 0 vddd vddd tb2 sky130_fd_sc_hd__buf_1
xbb3 rtb3 0 0 vddd vddd tb3 sky130_fd_sc_hd__buf_1
xbb4 rtb4 0 0 vddd vddd tb4 sky130_fd_sc_hd__buf_1
xbb5 rtb5 0 0 vddd vddd tb5 sky130_fd_sc_hd__buf_1
xbb6 rtb6 0 0 vddd vddd tb6 sky130_fd_sc_hd__buf_1

* blocks, wired as in steer_dac but for the three sense inputs
xbias iref hi lo lo lo lo cal_mode vbn vcn iba ibr ibd vdda 0 bias_mirror
xsrc vbn vcn lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi cal_mode
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpb vdda 0 source_array
xswitch tm0 tm1 tm2 tm3 tm4 tm5 tm6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 cal_mode lo lo lo lo lo lo lo
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpm dmpb ibd vdda 0 switch_driver
xdut outs dmpm dmpb iout drm drb fb_outs fb_dmpm fb_dmpb cal_mode iba ibr vdda vddh 0 cascode_bias
xsense drm drb vdump lo lo lo decision vdda vddh 0 cal_sense
xdload decision 0 0 vddd vddd decision_load sky130_fd_sc_hd__buf_1

* runs between blocks, as in steer_dac
cw_outs outs 0 5f
cw_dmpm dmpm 0 5f
cw_dmpb dmpb 0 5f
cw_ibd ibd 0 10f
cw_drm drm 0 20f
cw_drb drb 0 20f
cw_cal_mode cal_mode 0 30f

* output load
rout iout term 1k
cout iout term 5p
vterm term 0 2.0

* injection at each sense input
* A series source from the driven node to the amplifier input, and a current into the driven node. With
* both at zero the loop is closed and every node keeps its load.
vinj_outs fb_outs outs dc 0 ac 0
iinj_outs 0 outs dc 0 ac 0
vinj_dmpm fb_dmpm dmpm dc 0 ac 0
iinj_dmpm 0 dmpm dc 0 ac 0
vinj_dmpb fb_dmpb dmpb dc 0 ac 0
iinj_dmpb 0 dmpb dc 0 ac 0

.control
set num_threads=1
option klu
set wr_vecnames
set wr_singlescale
save v(vddd) v(iout) v(outs) v(dmpm) v(dmpb) v(fb_outs) v(fb_dmpm) v(fb_dmpb) i(vinj_outs) i(vinj_dmpm) i(vinj_dmpb)
op
let supply = v(vddd)
set vhi = "$&supply"

* nine codes, each loop injected in turn
* Codes 1 to 31 leave the output cascode a few binary cells in weak inversion, where its source pole
* meets the crossing. Units 0 to 3 are on at 512. The dump cascodes' currents change only with the
* units and with the binary complement, so their loops are opened at 0, 512 and 1023 alone, which hold
* each one's lowest and highest current. The lists must match benches/stability.py.
foreach code 0 1 2 3 7 15 31 512 1023
  let units = floor($code/128)
  let k = 0
  while k lt 7
    let level = $vhi*(k lt units)
    alter vtm$&k dc = $&level
    let level = $vhi*(floor($code/2^k) - 2*floor($code/2^(k+1)))
    alter vtb$&k dc = $&level
    let k = k + 1
  end
  op
  let isink = (2.0 - v(iout))/1k
  let sense_outs = v(outs)
  let sense_dmpm = v(dmpm)
  let sense_dmpb = v(dmpb)
  echo "stability: code $code, IOUT $&isink A, OUTS $&sense_outs V, DMPM $&sense_dmpm V, DMPB $&sense_dmpb V"
  set sides = ( outs )
  if ($code eq 0) or ($code eq 512) or ($code eq 1023)
    set sides = ( outs dmpm dmpb )
  end
  foreach side $sides
    alter @vinj_{$side}[acmag] = 1
    ac dec 20 1k 10g
    set voltage_plot = $curplot
    let tv = -v($side)/v(fb_$side)
    alter @vinj_{$side}[acmag] = 0
    alter @iinj_{$side}[acmag] = 1
    ac dec 20 1k 10g
    let into_amplifier = -i(vinj_$side)
    let ti = (1 - into_amplifier)/into_amplifier
    let tv = {$voltage_plot}.tv
    wrdata stability_{$code}_{$side}.txt tv ti
    alter @iinj_{$side}[acmag] = 0
    destroy $voltage_plot $curplot
  end
end
echo "stability: 15 loops written to stability_CODE_SIDE.txt"
.endc
.end
