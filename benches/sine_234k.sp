sine_234k: 3 periods of a 234.4 kHz full-scale sine in 128 samples at 10 MS/s, nominal devices
* Written by benches/sine_deck.py. Change the script and run it again rather than editing this deck.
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

* clock: 3 edges from 50 ns load the lead-in code, then it stops until 4050 ns and runs at 10 MHz
* The two sources add, so the clock is still while the bias settles and the long hold costs few steps.
vload rclk run pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n 3)
vclk run 0 pulse(0 {vdd} 4050n 0.2n 0.2n 49.8n 100n)

* lead-in code 436 until 4000 ns, then the 128 codes of the record, one a period
* Code n is round(511.5 + 511.5 sin(2 pi 3 n / 128)) for n = 0 to 127. It is taken at 4050 ns + n x 100 ns
* and reaches the switches at 4150 ns + n x 100 ns, so the record runs from 4150 to 16950 ns
* and its first step is the step from the end of the period to its start.
vd0 rd0 0 pwl(0n 0 4099.8n 0 4100n {vdd} 4199.8n {vdd} 4200n 0 4499.8n 0 4500n {vdd} 4699.8n {vdd} 4700n 0
+ 4999.8n 0 5000n {vdd} 5099.8n {vdd} 5100n 0 5199.8n 0 5200n {vdd} 5499.8n {vdd} 5500n 0 5599.8n 0 5600n
+ {vdd} 5699.8n {vdd} 5700n 0 5799.8n 0 5800n {vdd} 5899.8n {vdd} 5900n 0 5999.8n 0 6000n {vdd} 6399.8n {vdd}
+ 6400n 0 6499.8n 0 6500n {vdd} 6799.8n {vdd} 6800n 0 6899.8n 0 6900n {vdd} 6999.8n {vdd} 7000n 0 7499.8n 0
+ 7500n {vdd} 7599.8n {vdd} 7600n 0 7699.8n 0 7700n {vdd} 7999.8n {vdd} 8000n 0 8099.8n 0 8100n {vdd} 8499.8n
+ {vdd} 8500n 0 8599.8n 0 8600n {vdd} 8699.8n {vdd} 8700n 0 8799.8n 0 8800n {vdd} 8899.8n {vdd} 8900n 0
+ 8999.8n 0 9000n {vdd} 9299.8n {vdd} 9300n 0 9399.8n 0 9400n {vdd} 9499.8n {vdd} 9500n 0 9799.8n 0 9800n
+ {vdd} 9999.8n {vdd} 10000n 0 10299.8n 0 10300n {vdd} 10399.8n {vdd} 10400n 0 10599.8n 0 10600n {vdd}
+ 10899.8n {vdd} 10900n 0 11099.8n 0 11100n {vdd} 11399.8n {vdd} 11400n 0 11499.8n 0 11500n {vdd} 11599.8n
+ {vdd} 11600n 0 11899.8n 0 11900n {vdd} 11999.8n {vdd} 12000n 0 12099.8n 0 12100n {vdd} 12199.8n {vdd} 12200n
+ 0 12299.8n 0 12300n {vdd} 12399.8n {vdd} 12400n 0 12799.8n 0 12800n {vdd} 12899.8n {vdd} 12900n 0 13199.8n 0
+ 13200n {vdd} 13299.8n {vdd} 13300n 0 13399.8n 0 13400n {vdd} 13899.8n {vdd} 13900n 0 13999.8n 0 14000n {vdd}
+ 14099.8n {vdd} 14100n 0 14399.8n 0 14400n {vdd} 14499.8n {vdd} 14500n 0 14899.8n 0 14900n {vdd} 14999.8n
+ {vdd} 15000n 0 15099.8n 0 15100n {vdd} 15199.8n {vdd} 15200n 0 15299.8n 0 15300n {vdd} 15399.8n {vdd} 15400n
+ 0 15699.8n 0 15700n {vdd} 15799.8n {vdd} 15800n 0 15899.8n 0 15900n {vdd} 16199.8n {vdd} 16200n 0 16399.8n 0
+ 16400n {vdd} 16699.8n {vdd} 16700n 0)
vd1 rd1 0 pwl(0n 0 4099.8n 0 4100n {vdd} 4199.8n {vdd} 4200n 0 4299.8n 0 4300n {vdd} 4399.8n {vdd} 4400n 0
+ 4499.8n 0 4500n {vdd} 4799.8n {vdd} 4800n 0 5099.8n 0 5100n {vdd} 5199.8n {vdd} 5200n 0 5399.8n 0 5400n
+ {vdd} 5599.8n {vdd} 5600n 0 5999.8n 0 6000n {vdd} 6099.8n {vdd} 6100n 0 6299.8n 0 6300n {vdd} 6399.8n {vdd}
+ 6400n 0 6599.8n 0 6600n {vdd} 6699.8n {vdd} 6700n 0 6799.8n 0 6800n {vdd} 6899.8n {vdd} 6900n 0 6999.8n 0
+ 7000n {vdd} 7199.8n {vdd} 7200n 0 7299.8n 0 7300n {vdd} 7499.8n {vdd} 7500n 0 7599.8n 0 7600n {vdd} 7699.8n
+ {vdd} 7700n 0 7799.8n 0 7800n {vdd} 7899.8n {vdd} 7900n 0 8099.8n 0 8100n {vdd} 8199.8n {vdd} 8200n 0
+ 8399.8n 0 8400n {vdd} 8499.8n {vdd} 8500n 0 8899.8n 0 8900n {vdd} 9099.8n {vdd} 9100n 0 9299.8n 0 9300n
+ {vdd} 9399.8n {vdd} 9400n 0 9699.8n 0 9700n {vdd} 9999.8n {vdd} 10000n 0 10099.8n 0 10100n {vdd} 10199.8n
+ {vdd} 10200n 0 10299.8n 0 10300n {vdd} 10399.8n {vdd} 10400n 0 10599.8n 0 10600n {vdd} 10699.8n {vdd} 10700n
+ 0 10799.8n 0 10800n {vdd} 10899.8n {vdd} 10900n 0 11199.8n 0 11200n {vdd} 11499.8n {vdd} 11500n 0 11599.8n 0
+ 11600n {vdd} 11799.8n {vdd} 11800n 0 11999.8n 0 12000n {vdd} 12399.8n {vdd} 12400n 0 12499.8n 0 12500n {vdd}
+ 12699.8n {vdd} 12700n 0 12799.8n 0 12800n {vdd} 12999.8n {vdd} 13000n 0 13099.8n 0 13100n {vdd} 13199.8n
+ {vdd} 13200n 0 13299.8n 0 13300n {vdd} 13399.8n {vdd} 13400n 0 13599.8n 0 13600n {vdd} 13699.8n {vdd} 13700n
+ 0 13899.8n 0 13900n {vdd} 13999.8n {vdd} 14000n 0 14099.8n 0 14100n {vdd} 14199.8n {vdd} 14200n 0 14299.8n 0
+ 14300n {vdd} 14499.8n {vdd} 14500n 0 14599.8n 0 14600n {vdd} 14799.8n {vdd} 14800n 0 14899.8n 0 14900n {vdd}
+ 15299.8n {vdd} 15300n 0 15499.8n 0 15500n {vdd} 15699.8n {vdd} 15700n 0 15799.8n 0 15800n {vdd} 16099.8n
+ {vdd} 16100n 0 16399.8n 0 16400n {vdd} 16499.8n {vdd} 16500n 0 16599.8n 0 16600n {vdd} 16699.8n {vdd} 16700n
+ 0)
vd2 rd2 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4199.8n 0 4200n {vdd} 4299.8n {vdd} 4300n 0 4399.8n 0 4400n {vdd}
+ 4599.8n {vdd} 4600n 0 4699.8n 0 4700n {vdd} 4799.8n {vdd} 4800n 0 4999.8n 0 5000n {vdd} 5299.8n {vdd} 5300n
+ 0 5899.8n 0 5900n {vdd} 5999.8n {vdd} 6000n 0 6199.8n 0 6200n {vdd} 6299.8n {vdd} 6300n 0 6399.8n 0 6400n
+ {vdd} 6499.8n {vdd} 6500n 0 6699.8n 0 6700n {vdd} 6899.8n {vdd} 6900n 0 6999.8n 0 7000n {vdd} 7199.8n {vdd}
+ 7200n 0 7299.8n 0 7300n {vdd} 7499.8n {vdd} 7500n 0 7599.8n 0 7600n {vdd} 7799.8n {vdd} 7800n 0 7999.8n 0
+ 8000n {vdd} 8099.8n {vdd} 8100n 0 8199.8n 0 8200n {vdd} 8299.8n {vdd} 8300n 0 8499.8n 0 8500n {vdd} 8599.8n
+ {vdd} 8600n 0 9199.8n 0 9200n {vdd} 9499.8n {vdd} 9500n 0 9699.8n 0 9700n {vdd} 9799.8n {vdd} 9800n 0
+ 9899.8n 0 9900n {vdd} 10099.8n {vdd} 10100n 0 10199.8n 0 10200n {vdd} 10299.8n {vdd} 10300n 0 10499.8n 0
+ 10500n {vdd} 10599.8n {vdd} 10600n 0 10699.8n 0 10700n {vdd} 10799.8n {vdd} 10800n 0 10999.8n 0 11000n {vdd}
+ 11099.8n {vdd} 11100n 0 11199.8n 0 11200n {vdd} 11399.8n {vdd} 11400n 0 11699.8n 0 11700n {vdd} 12299.8n
+ {vdd} 12300n 0 12399.8n 0 12400n {vdd} 12599.8n {vdd} 12600n 0 12699.8n 0 12700n {vdd} 12799.8n {vdd} 12800n
+ 0 12899.8n 0 12900n {vdd} 13099.8n {vdd} 13100n 0 13299.8n 0 13300n {vdd} 13399.8n {vdd} 13400n 0 13599.8n 0
+ 13600n {vdd} 13699.8n {vdd} 13700n 0 13899.8n 0 13900n {vdd} 13999.8n {vdd} 14000n 0 14199.8n 0 14200n {vdd}
+ 14399.8n {vdd} 14400n 0 14499.8n 0 14500n {vdd} 14599.8n {vdd} 14600n 0 14699.8n 0 14700n {vdd} 14899.8n
+ {vdd} 14900n 0 14999.8n 0 15000n {vdd} 15599.8n {vdd} 15600n 0 15899.8n 0 15900n {vdd} 16099.8n {vdd} 16100n
+ 0 16199.8n 0 16200n {vdd} 16299.8n {vdd} 16300n 0 16499.8n 0 16500n {vdd} 16599.8n {vdd} 16600n 0 16699.8n 0
+ 16700n {vdd})
vd3 rd3 0 pwl(0n 0 4099.8n 0 4100n {vdd} 4199.8n {vdd} 4200n 0 4299.8n 0 4300n {vdd} 4499.8n {vdd} 4500n 0
+ 4599.8n 0 4600n {vdd} 4699.8n {vdd} 4700n 0 4799.8n 0 4800n {vdd} 4899.8n {vdd} 4900n 0 4999.8n 0 5000n
+ {vdd} 5199.8n {vdd} 5200n 0 5499.8n 0 5500n {vdd} 5699.8n {vdd} 5700n 0 5899.8n 0 5900n {vdd} 5999.8n {vdd}
+ 6000n 0 6099.8n 0 6100n {vdd} 6299.8n {vdd} 6300n 0 6399.8n 0 6400n {vdd} 6699.8n {vdd} 6700n 0 7799.8n 0
+ 7800n {vdd} 8099.8n {vdd} 8100n 0 8199.8n 0 8200n {vdd} 8399.8n {vdd} 8400n 0 8499.8n 0 8500n {vdd} 8599.8n
+ {vdd} 8600n 0 8799.8n 0 8800n {vdd} 8999.8n {vdd} 9000n 0 9299.8n 0 9300n {vdd} 9499.8n {vdd} 9500n 0
+ 9599.8n 0 9600n {vdd} 9699.8n {vdd} 9700n 0 9799.8n 0 9800n {vdd} 9899.8n {vdd} 9900n 0 9999.8n 0 10000n
+ {vdd} 10199.8n {vdd} 10200n 0 10299.8n 0 10300n {vdd} 10399.8n {vdd} 10400n 0 10599.8n 0 10600n {vdd}
+ 10699.8n {vdd} 10700n 0 10899.8n 0 10900n {vdd} 10999.8n {vdd} 11000n 0 11099.8n 0 11100n {vdd} 11199.8n
+ {vdd} 11200n 0 11299.8n 0 11300n {vdd} 11399.8n {vdd} 11400n 0 11599.8n 0 11600n {vdd} 11899.8n {vdd} 11900n
+ 0 12099.8n 0 12100n {vdd} 12299.8n {vdd} 12300n 0 12399.8n 0 12400n {vdd} 12499.8n {vdd} 12500n 0 12699.8n 0
+ 12700n {vdd} 12799.8n {vdd} 12800n 0 13099.8n 0 13100n {vdd} 14199.8n {vdd} 14200n 0 14499.8n 0 14500n {vdd}
+ 14599.8n {vdd} 14600n 0 14799.8n 0 14800n {vdd} 14899.8n {vdd} 14900n 0 14999.8n 0 15000n {vdd} 15199.8n
+ {vdd} 15200n 0 15399.8n 0 15400n {vdd} 15699.8n {vdd} 15700n 0 15899.8n 0 15900n {vdd} 15999.8n {vdd} 16000n
+ 0 16099.8n 0 16100n {vdd} 16199.8n {vdd} 16200n 0 16299.8n 0 16300n {vdd} 16399.8n {vdd} 16400n 0 16599.8n 0
+ 16600n {vdd} 16699.8n {vdd} 16700n 0)
vd4 rd4 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4199.8n 0 4200n {vdd} 4599.8n {vdd} 4600n 0 4699.8n 0 4700n {vdd}
+ 5299.8n {vdd} 5300n 0 5499.8n 0 5500n {vdd} 5599.8n {vdd} 5600n 0 5699.8n 0 5700n {vdd} 5899.8n {vdd} 5900n
+ 0 6099.8n 0 6100n {vdd} 6199.8n {vdd} 6200n 0 6399.8n 0 6400n {vdd} 6699.8n {vdd} 6700n 0 6799.8n 0 6800n
+ {vdd} 7099.8n {vdd} 7100n 0 7399.8n 0 7400n {vdd} 7699.8n {vdd} 7700n 0 7799.8n 0 7800n {vdd} 8099.8n {vdd}
+ 8100n 0 8299.8n 0 8300n {vdd} 8399.8n {vdd} 8400n 0 8599.8n 0 8600n {vdd} 8799.8n {vdd} 8800n 0 8899.8n 0
+ 8900n {vdd} 8999.8n {vdd} 9000n 0 9199.8n 0 9200n {vdd} 9799.8n {vdd} 9800n 0 9899.8n 0 9900n {vdd} 10299.8n
+ {vdd} 10300n 0 10499.8n 0 10500n {vdd} 10599.8n {vdd} 10600n 0 10999.8n 0 11000n {vdd} 11099.8n {vdd} 11100n
+ 0 11699.8n 0 11700n {vdd} 11899.8n {vdd} 11900n 0 11999.8n 0 12000n {vdd} 12099.8n {vdd} 12100n 0 12299.8n 0
+ 12300n {vdd} 12499.8n {vdd} 12500n 0 12599.8n 0 12600n {vdd} 12799.8n {vdd} 12800n 0 13099.8n 0 13100n {vdd}
+ 13199.8n {vdd} 13200n 0 13499.8n 0 13500n {vdd} 13799.8n {vdd} 13800n 0 14099.8n 0 14100n {vdd} 14199.8n
+ {vdd} 14200n 0 14499.8n 0 14500n {vdd} 14699.8n {vdd} 14700n 0 14799.8n 0 14800n {vdd} 14999.8n {vdd} 15000n
+ 0 15199.8n 0 15200n {vdd} 15299.8n {vdd} 15300n 0 15399.8n 0 15400n {vdd} 15599.8n {vdd} 15600n 0 16199.8n 0
+ 16200n {vdd} 16299.8n {vdd} 16300n 0 16699.8n 0 16700n {vdd})
vd5 rd5 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4699.8n 0 4700n {vdd} 4799.8n {vdd} 4800n 0 4899.8n 0 4900n {vdd}
+ 5399.8n {vdd} 5400n 0 5599.8n 0 5600n {vdd} 6099.8n {vdd} 6100n 0 6399.8n 0 6400n {vdd} 6699.8n {vdd} 6700n
+ 0 6899.8n 0 6900n {vdd} 6999.8n {vdd} 7000n 0 7499.8n 0 7500n {vdd} 7599.8n {vdd} 7600n 0 7799.8n 0 7800n
+ {vdd} 8099.8n {vdd} 8100n 0 8399.8n 0 8400n {vdd} 8899.8n {vdd} 8900n 0 9099.8n 0 9100n {vdd} 9599.8n {vdd}
+ 9600n 0 9699.8n 0 9700n {vdd} 9799.8n {vdd} 9800n 0 10499.8n 0 10500n {vdd} 11099.8n {vdd} 11100n 0 11199.8n
+ 0 11200n {vdd} 11299.8n {vdd} 11300n 0 11799.8n 0 11800n {vdd} 11999.8n {vdd} 12000n 0 12499.8n 0 12500n
+ {vdd} 12799.8n {vdd} 12800n 0 13099.8n 0 13100n {vdd} 13299.8n {vdd} 13300n 0 13399.8n 0 13400n {vdd}
+ 13899.8n {vdd} 13900n 0 13999.8n 0 14000n {vdd} 14199.8n {vdd} 14200n 0 14499.8n 0 14500n {vdd} 14799.8n
+ {vdd} 14800n 0 15299.8n 0 15300n {vdd} 15499.8n {vdd} 15500n 0 15999.8n 0 16000n {vdd} 16099.8n {vdd} 16100n
+ 0 16199.8n 0 16200n {vdd})
vd6 rd6 0 pwl(0n 0 4099.8n 0 4100n {vdd} 4199.8n {vdd} 4200n 0 4299.8n 0 4300n {vdd} 4399.8n {vdd} 4400n 0
+ 4499.8n 0 4500n {vdd} 4599.8n {vdd} 4600n 0 4799.8n 0 4800n {vdd} 5499.8n {vdd} 5500n 0 5599.8n 0 5600n
+ {vdd} 5699.8n {vdd} 5700n 0 5799.8n 0 5800n {vdd} 5899.8n {vdd} 5900n 0 5999.8n 0 6000n {vdd} 6099.8n {vdd}
+ 6100n 0 6199.8n 0 6200n {vdd} 6299.8n {vdd} 6300n 0 6499.8n 0 6500n {vdd} 6599.8n {vdd} 6600n 0 6799.8n 0
+ 6800n {vdd} 6899.8n {vdd} 6900n 0 7599.8n 0 7600n {vdd} 7699.8n {vdd} 7700n 0 7899.8n 0 7900n {vdd} 7999.8n
+ {vdd} 8000n 0 8199.8n 0 8200n {vdd} 8299.8n {vdd} 8300n 0 8399.8n 0 8400n {vdd} 8499.8n {vdd} 8500n 0
+ 8599.8n 0 8600n {vdd} 8699.8n {vdd} 8700n 0 8799.8n 0 8800n {vdd} 8899.8n {vdd} 8900n 0 8999.8n 0 9000n
+ {vdd} 9699.8n {vdd} 9700n 0 9899.8n 0 9900n {vdd} 9999.8n {vdd} 10000n 0 10099.8n 0 10100n {vdd} 10199.8n
+ {vdd} 10200n 0 10299.8n 0 10300n {vdd} 10399.8n {vdd} 10400n 0 10599.8n 0 10600n {vdd} 10699.8n {vdd} 10700n
+ 0 10799.8n 0 10800n {vdd} 10899.8n {vdd} 10900n 0 10999.8n 0 11000n {vdd} 11199.8n {vdd} 11200n 0 11899.8n 0
+ 11900n {vdd} 11999.8n {vdd} 12000n 0 12099.8n 0 12100n {vdd} 12199.8n {vdd} 12200n 0 12299.8n 0 12300n {vdd}
+ 12399.8n {vdd} 12400n 0 12499.8n 0 12500n {vdd} 12599.8n {vdd} 12600n 0 12699.8n 0 12700n {vdd} 12899.8n
+ {vdd} 12900n 0 12999.8n 0 13000n {vdd} 13199.8n {vdd} 13200n 0 13299.8n 0 13300n {vdd} 13999.8n {vdd} 14000n
+ 0 14099.8n 0 14100n {vdd} 14299.8n {vdd} 14300n 0 14399.8n 0 14400n {vdd} 14599.8n {vdd} 14600n 0 14699.8n 0
+ 14700n {vdd} 14799.8n {vdd} 14800n 0 14899.8n 0 14900n {vdd} 14999.8n {vdd} 15000n 0 15099.8n 0 15100n {vdd}
+ 15199.8n {vdd} 15200n 0 15299.8n 0 15300n {vdd} 15399.8n {vdd} 15400n 0 16099.8n 0 16100n {vdd} 16299.8n
+ {vdd} 16300n 0 16399.8n 0 16400n {vdd} 16499.8n {vdd} 16500n 0 16599.8n 0 16600n {vdd} 16699.8n {vdd} 16700n
+ 0)
vd7 rd7 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4199.8n 0 4200n {vdd} 4399.8n {vdd} 4400n 0 4599.8n 0 4600n {vdd}
+ 5599.8n {vdd} 5600n 0 5799.8n 0 5800n {vdd} 5999.8n {vdd} 6000n 0 6199.8n 0 6200n {vdd} 6399.8n {vdd} 6400n
+ 0 6499.8n 0 6500n {vdd} 6799.8n {vdd} 6800n 0 7699.8n 0 7700n {vdd} 7999.8n {vdd} 8000n 0 8099.8n 0 8100n
+ {vdd} 8299.8n {vdd} 8300n 0 8499.8n 0 8500n {vdd} 8699.8n {vdd} 8700n 0 8899.8n 0 8900n {vdd} 9899.8n {vdd}
+ 9900n 0 10099.8n 0 10100n {vdd} 10299.8n {vdd} 10300n 0 10499.8n 0 10500n {vdd} 10599.8n {vdd} 10600n 0
+ 10799.8n 0 10800n {vdd} 10999.8n {vdd} 11000n 0 11999.8n 0 12000n {vdd} 12199.8n {vdd} 12200n 0 12399.8n 0
+ 12400n {vdd} 12599.8n {vdd} 12600n 0 12799.8n 0 12800n {vdd} 12899.8n {vdd} 12900n 0 13199.8n 0 13200n {vdd}
+ 14099.8n {vdd} 14100n 0 14399.8n 0 14400n {vdd} 14499.8n {vdd} 14500n 0 14699.8n 0 14700n {vdd} 14899.8n
+ {vdd} 14900n 0 15099.8n 0 15100n {vdd} 15299.8n {vdd} 15300n 0 16299.8n 0 16300n {vdd} 16499.8n {vdd} 16500n
+ 0 16699.8n 0 16700n {vdd})
vd8 rd8 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4399.8n 0 4400n {vdd} 5799.8n {vdd} 5800n 0 6199.8n 0 6200n {vdd}
+ 6499.8n {vdd} 6500n 0 7999.8n 0 8000n {vdd} 8299.8n {vdd} 8300n 0 8699.8n 0 8700n {vdd} 10099.8n {vdd}
+ 10100n 0 10499.8n 0 10500n {vdd} 10799.8n {vdd} 10800n 0 12199.8n 0 12200n {vdd} 12599.8n {vdd} 12600n 0
+ 12899.8n 0 12900n {vdd} 14399.8n {vdd} 14400n 0 14699.8n 0 14700n {vdd} 15099.8n {vdd} 15100n 0 16499.8n 0
+ 16500n {vdd})
vd9 rd9 0 pwl(0n 0 3999.8n 0 4000n {vdd} 6199.8n {vdd} 6200n 0 8299.8n 0 8300n {vdd} 10499.8n {vdd} 10500n 0
+ 12599.8n 0 12600n {vdd} 14699.8n {vdd} 14700n 0)

.control
set num_threads=1
option klu reltol=1e-4 abstol=1e-13 vntol=1e-7
save v(iout) v(ret)
tran 0.1n 16950n 0 2n

* load current of the record, for benches/sine.py
let load_current = (v(ret) - v(iout))/1k
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sine_234k.txt load_current
echo "sine_234k: load current written to sine_234k.txt"
.endc
.end
