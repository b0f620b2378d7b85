* vbn_startup_block

* supplies
vdda vdda 0 pwl(0 0 1u {vdd})
vddh vddh 0 {vddh}
vbias vdda vdda_bias 0

* reference ramped with VDDA
* The reference is set to give exactly 10 uA into a 0.7 V pin, and its 10 MOhm lets the current
* follow the pin voltage from there.
vref_meter vdda iref_top 0
iref iref_top iref pwl(0 0 1u {10u - (vdd - 0.7)/10e6})
rref iref_top iref 10e6

* control inputs
* full-scale trim 16 and trim code 8 from kit buffers on the ramped VDDA
xbfs0 0 0 0 vdda vdda fstrim0 sky130_fd_sc_hd__buf_2
xbfs1 0 0 0 vdda vdda fstrim1 sky130_fd_sc_hd__buf_2
xbfs2 0 0 0 vdda vdda fstrim2 sky130_fd_sc_hd__buf_2
xbfs3 0 0 0 vdda vdda fstrim3 sky130_fd_sc_hd__buf_2
xbfs4 vdda 0 0 vdda vdda fstrim4 sky130_fd_sc_hd__buf_2
xbcal 0 0 0 vdda vdda cal_mode sky130_fd_sc_hd__buf_2
xbtr0 0 0 0 vdda vdda trim0 sky130_fd_sc_hd__buf_2
xbtr1 0 0 0 vdda vdda trim1 sky130_fd_sc_hd__buf_2
xbtr2 0 0 0 vdda vdda trim2 sky130_fd_sc_hd__buf_2
xbtr3 vdda 0 0 vdda vdda trim3 sky130_fd_sc_hd__buf_2
* MSB units 1 to 6 sit at trim code 8
xbtr4 0 0 0 vdda vdda trim4 sky130_fd_sc_hd__buf_2
xbtr5 0 0 0 vdda vdda trim5 sky130_fd_sc_hd__buf_2
xbtr6 0 0 0 vdda vdda trim6 sky130_fd_sc_hd__buf_2
xbtr7 vdda 0 0 vdda vdda trim7 sky130_fd_sc_hd__buf_2
xbtr8 0 0 0 vdda vdda trim8 sky130_fd_sc_hd__buf_2
xbtr9 0 0 0 vdda vdda trim9 sky130_fd_sc_hd__buf_2
xbtr10 0 0 0 vdda vdda trim10 sky130_fd_sc_hd__buf_2
xbtr11 vdda 0 0 vdda vdda trim11 sky130_fd_sc_hd__buf_2
xbtr12 0 0 0 vdda vdda trim12 sky130_fd_sc_hd__buf_2
xbtr13 0 0 0 vdda vdda trim13 sky130_fd_sc_hd__buf_2
xbtr14 0 0 0 vdda vdda trim14 sky130_fd_sc_hd__buf_2
xbtr15 vdda 0 0 vdda vdda trim15 sky130_fd_sc_hd__buf_2
xbtr16 0 0 0 vdda vdda trim16 sky130_fd_sc_hd__buf_2
xbtr17 0 0 0 vdda vdda trim17 sky130_fd_sc_hd__buf_2
xbtr18 0 0 0 vdda vdda trim18 sky130_fd_sc_hd__buf_2
xbtr19 vdda 0 0 vdda vdda trim19 sky130_fd_sc_hd__buf_2
xbtr20 0 0 0 vdda vdda trim20 sky130_fd_sc_hd__buf_2
xbtr21 0 0 0 vdda vdda trim21 sky130_fd_sc_hd__buf_2
xbtr22 0 0 0 vdda vdda trim22 sky130_fd_sc_hd__buf_2
xbtr23 vdda 0 0 vdda vdda trim23 sky130_fd_sc_hd__buf_2
xbtr24 0 0 0 vdda vdda trim24 sky130_fd_sc_hd__buf_2
xbtr25 0 0 0 vdda vdda trim25 sky130_fd_sc_hd__buf_2
xbtr26 0 0 0 vdda vdda trim26 sky130_fd_sc_hd__buf_2
xbtr27 vdda 0 0 vdda vdda trim27 sky130_fd_sc_hd__buf_2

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


.option reltol=1e-5 vntol=1e-7 abstol=1e-14

.control
set num_threads=1
save v(vdda) v(vbn) v(vcn) v(iref) v(xsrc.sm0)
echo "ramping VDDA and IREF from 0 in 1 us"
tran 5n 40u 0 20n

* settle against the value at the end of the run
meas tran vbn_end avg v(vbn) from=38u to=40u
meas tran vcn_end avg v(vcn) from=38u to=40u
meas tran vdd_end avg v(vdda) from=38u to=40u
meas tran t_vdd90 when v(vdda)=0.9*vdd_end rise=1
let vbn_error = abs(v(vbn) - vbn_end)
let vcn_error = abs(v(vcn) - vcn_end)
meas tran t_vbn when vbn_error=0.5e-3 fall=last
meas tran t_vcn when vcn_error=1e-3 fall=last
meas tran vbn_peak max v(vbn)
let vbn_settle_us = (t_vbn - t_vdd90)*1e6
let vcn_settle_us = (t_vcn - t_vdd90)*1e6
let vbn_overshoot_mv = (vbn_peak - vbn_end)*1e3
echo "vbn_settle_us = $&vbn_settle_us"
echo "vcn_settle_us = $&vcn_settle_us"
echo "vbn_overshoot_mv = $&vbn_overshoot_mv"
echo "vbn_final_v = $&vbn_end"
echo "vcn_final_v = $&vcn_end"
.endc
.end
