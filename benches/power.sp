power: supplies at mid-scale codes, 10 MS/s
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

* clock, rising edges at 50 ns + k x 100 ns
vclk rclk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* sixteen mid-scale codes, one a period, repeated
* Bit sources written by benches/code_pwl.py --start-ns 100 --repeat with the codes below.
vd0 rd0 0 pwl(0n 0 299.8n 0 300n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 1099.8n {vdd} 1100n 0 1199.8n 0
+ 1200n {vdd} 1299.8n {vdd} 1300n 0 1600n 0) r=0
vd1 rd1 0 pwl(0n 0 99.8n 0 100n {vdd} 299.8n {vdd} 300n 0 399.8n 0 400n {vdd} 499.8n {vdd} 500n 0 699.8n 0
+ 700n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1199.8n 0 1200n {vdd} 1299.8n {vdd}
+ 1300n 0 1499.8n 0 1500n {vdd} 1599.8n {vdd} 1600n 0) r=0
vd2 rd2 0 pwl(0n 0 399.8n 0 400n {vdd} 499.8n {vdd} 500n 0 599.8n 0 600n {vdd} 1399.8n {vdd} 1400n 0 1600n 0)
+ r=0
vd3 rd3 0 pwl(0n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0 500n {vdd} 799.8n {vdd} 800n 0 899.8n 0
+ 900n {vdd} 1099.8n {vdd} 1100n 0 1299.8n 0 1300n {vdd} 1399.8n {vdd} 1400n 0 1499.8n 0 1500n {vdd} 1599.8n
+ {vdd} 1600n 0) r=0
vd4 rd4 0 pwl(0n 0 99.8n 0 100n {vdd} 399.8n {vdd} 400n 0 599.8n 0 600n {vdd} 899.8n {vdd} 900n 0 1199.8n 0
+ 1200n {vdd} 1399.8n {vdd} 1400n 0 1600n 0) r=0
vd5 rd5 0 pwl(0n 0 99.8n 0 100n {vdd} 199.8n {vdd} 200n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0
+ 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0 700n {vdd} 899.8n {vdd} 900n 0 999.8n 0 1000n {vdd} 1099.8n {vdd}
+ 1100n 0 1299.8n 0 1300n {vdd} 1499.8n {vdd} 1500n 0 1600n 0) r=0
vd6 rd6 0 pwl(0n 0 99.8n 0 100n {vdd} 199.8n {vdd} 200n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0
+ 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0 700n {vdd} 899.8n {vdd} 900n 0 999.8n 0 1000n {vdd} 1099.8n {vdd}
+ 1100n 0 1299.8n 0 1300n {vdd} 1499.8n {vdd} 1500n 0 1600n 0) r=0
vd7 rd7 0 pwl(0n 0 99.8n 0 100n {vdd} 199.8n {vdd} 200n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0
+ 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0 700n {vdd} 899.8n {vdd} 900n 0 999.8n 0 1000n {vdd} 1099.8n {vdd}
+ 1100n 0 1299.8n 0 1300n {vdd} 1499.8n {vdd} 1500n 0 1600n 0) r=0
vd8 rd8 0 pwl(0n 0 99.8n 0 100n {vdd} 199.8n {vdd} 200n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0
+ 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0 700n {vdd} 899.8n {vdd} 900n 0 999.8n 0 1000n {vdd} 1099.8n {vdd}
+ 1100n 0 1299.8n 0 1300n {vdd} 1499.8n {vdd} 1500n 0 1600n 0) r=0
vd9 rd9 0 pwl(0n {vdd} 99.8n {vdd} 100n 0 199.8n 0 200n {vdd} 299.8n {vdd} 300n 0 399.8n 0 400n {vdd} 499.8n
+ {vdd} 500n 0 599.8n 0 600n {vdd} 699.8n {vdd} 700n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1099.8n 0
+ 1100n {vdd} 1299.8n {vdd} 1300n 0 1499.8n 0 1500n {vdd} 1600n {vdd}) r=0

.control
set num_threads=1
option klu reltol=1e-4
save i(vdda) i(vddd) i(vddh) v(vdda) v(vddh)
tran 0.1n 2.2u 0 1n

* one whole pattern of 16 codes after a 600 ns lead-in
meas tran ia avg i(vdda) from=600n to=2.2u
meas tran id avg i(vddd) from=600n to=2.2u
meas tran ih avg i(vddh) from=600n to=2.2u
let va = vecmax(v(vdda))
let vh = vecmax(v(vddh))
let analog_uw = -1e6*va*ia
let logic_uw = -1e6*va*id
let high_uw = -1e6*vh*ih
let total_uw = analog_uw + logic_uw + high_uw
echo "power: VDDA $&analog_uw uW, VDDD $&logic_uw uW, VDDH $&high_uw uW"
echo "supply_uw = $&total_uw"
.endc
.end
