function: 16 codes clocked through the data path at 10 MS/s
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
vsense iout load 0
rload load ret 1k
cload load ret 5p
vret ret 0 2.0

* clock, rising edges at 50 ns + k x 100 ns
vclk rclk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* code sequence, one code a period, code 0 until 200 ns
* Bit sources written by benches/code_pwl.py --start-ns 200 with the codes below.
vd0 rd0 0 pwl(0n 0 199.8n 0 200n {vdd} 399.8n {vdd} 400n 0 499.8n 0 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0
+ 700n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1099.8n 0 1100n {vdd} 1199.8n {vdd}
+ 1200n 0 1299.8n 0 1300n {vdd} 1399.8n {vdd} 1400n 0 1599.8n 0 1600n {vdd})
vd1 rd1 0 pwl(0n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0
+ 700n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1099.8n 0 1100n {vdd} 1199.8n {vdd}
+ 1200n 0 1299.8n 0 1300n {vdd} 1399.8n {vdd} 1400n 0 1499.8n 0 1500n {vdd})
vd2 rd2 0 pwl(0n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0
+ 700n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1099.8n 0 1100n {vdd} 1199.8n {vdd}
+ 1200n 0 1299.8n 0 1300n {vdd} 1399.8n {vdd} 1400n 0 1499.8n 0 1500n {vdd})
vd3 rd3 0 pwl(0n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0
+ 700n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1099.8n 0 1100n {vdd} 1199.8n {vdd}
+ 1200n 0 1299.8n 0 1300n {vdd} 1399.8n {vdd} 1400n 0 1499.8n 0 1500n {vdd})
vd4 rd4 0 pwl(0n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0
+ 700n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1099.8n 0 1100n {vdd} 1199.8n {vdd}
+ 1200n 0 1299.8n 0 1300n {vdd} 1399.8n {vdd} 1400n 0 1499.8n 0 1500n {vdd})
vd5 rd5 0 pwl(0n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0
+ 700n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1099.8n 0 1100n {vdd} 1199.8n {vdd}
+ 1200n 0 1299.8n 0 1300n {vdd} 1399.8n {vdd} 1400n 0 1499.8n 0 1500n {vdd})
vd6 rd6 0 pwl(0n 0 299.8n 0 300n {vdd} 399.8n {vdd} 400n 0 499.8n 0 500n {vdd} 599.8n {vdd} 600n 0 699.8n 0
+ 700n {vdd} 799.8n {vdd} 800n 0 899.8n 0 900n {vdd} 999.8n {vdd} 1000n 0 1099.8n 0 1100n {vdd} 1199.8n {vdd}
+ 1200n 0 1299.8n 0 1300n {vdd} 1399.8n {vdd} 1400n 0 1499.8n 0 1500n {vdd})
vd7 rd7 0 pwl(0n 0 399.8n 0 400n {vdd} 599.8n {vdd} 600n 0 799.8n 0 800n {vdd} 999.8n {vdd} 1000n 0 1199.8n 0
+ 1200n {vdd} 1399.8n {vdd} 1400n 0 1499.8n 0 1500n {vdd})
vd8 rd8 0 pwl(0n 0 599.8n 0 600n {vdd} 999.8n {vdd} 1000n 0 1399.8n 0 1400n {vdd})
vd9 rd9 0 pwl(0n 0 999.8n 0 1000n {vdd})

.control
set num_threads=1
option klu reltol=1e-4 abstol=1e-13 vntol=1e-7
save v(iout)
tran 0.1n 1.85u 0 1n

* sample each code 90 ns after the retiming edge that applies it
* Code k is taken by the input flops at 150 ns + k x 100 ns and reaches the switches one period later.
compose codes values 0 1 127 128 255 256 383 384 511 512 639 640 767 768 1022 1023
echo "# code current_a" > function_codes.txt
let k = 0
while k < 16
  let tsample = 340n + k*100n
  let code_k = codes[k]
  meas tran vout_k find v(iout) at=$&tsample
  let isink = (2.0 - vout_k)/1k
  echo "$&code_k $&isink" >> function_codes.txt
  let k = k + 1
end
echo "function: 16 codes written to function_codes.txt"
.endc
.end
