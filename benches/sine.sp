sine: one period of a 50 kHz full-scale sine in 200 samples at 10 MS/s, nominal devices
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

* lead-in code 495 until 4000 ns, then the 200 codes of the record, one a period
* Code n is round(511.5 + 511.5 sin(2 pi n / 200)) for n = 0 to 199. It is taken at 4050 ns + n x 100 ns
* and reaches the switches at 4150 ns + n x 100 ns, so the record runs from 4150 to 24150 ns
* and its first step is the step from the end of the period to its start.
vd0 rd0 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4599.8n 0 4600n {vdd} 4899.8n {vdd} 4900n 0 5099.8n 0 5100n {vdd}
+ 5199.8n {vdd} 5200n 0 5299.8n 0 5300n {vdd} 5499.8n {vdd} 5500n 0 5899.8n 0 5900n {vdd} 5999.8n {vdd} 6000n
+ 0 6099.8n 0 6100n {vdd} 6199.8n {vdd} 6200n 0 6499.8n 0 6500n {vdd} 6599.8n {vdd} 6600n 0 6699.8n 0 6700n
+ {vdd} 6799.8n {vdd} 6800n 0 6999.8n 0 7000n {vdd} 7299.8n {vdd} 7300n 0 7499.8n 0 7500n {vdd} 7599.8n {vdd}
+ 7600n 0 7699.8n 0 7700n {vdd} 7999.8n {vdd} 8000n 0 8099.8n 0 8100n {vdd} 8399.8n {vdd} 8400n 0 8499.8n 0
+ 8500n {vdd} 8799.8n {vdd} 8800n 0 8899.8n 0 8900n {vdd} 9199.8n {vdd} 9200n 0 9299.8n 0 9300n {vdd} 9599.8n
+ {vdd} 9600n 0 9699.8n 0 9700n {vdd} 9999.8n {vdd} 10000n 0 10099.8n 0 10100n {vdd} 10399.8n {vdd} 10400n 0
+ 10499.8n 0 10500n {vdd} 10599.8n {vdd} 10600n 0 10799.8n 0 10800n {vdd} 11099.8n {vdd} 11100n 0 11299.8n 0
+ 11300n {vdd} 11399.8n {vdd} 11400n 0 11499.8n 0 11500n {vdd} 11599.8n {vdd} 11600n 0 11899.8n 0 11900n {vdd}
+ 11999.8n {vdd} 12000n 0 12099.8n 0 12100n {vdd} 12199.8n {vdd} 12200n 0 12599.8n 0 12600n {vdd} 12799.8n
+ {vdd} 12800n 0 12899.8n 0 12900n {vdd} 12999.8n {vdd} 13000n 0 13199.8n 0 13200n {vdd} 13499.8n {vdd} 13500n
+ 0 14099.8n 0 14100n {vdd} 14599.8n {vdd} 14600n 0 14899.8n 0 14900n {vdd} 15099.8n {vdd} 15100n 0 15199.8n 0
+ 15200n {vdd} 15299.8n {vdd} 15300n 0 15499.8n 0 15500n {vdd} 15899.8n {vdd} 15900n 0 15999.8n 0 16000n {vdd}
+ 16099.8n {vdd} 16100n 0 16199.8n 0 16200n {vdd} 16499.8n {vdd} 16500n 0 16599.8n 0 16600n {vdd} 16699.8n
+ {vdd} 16700n 0 16799.8n 0 16800n {vdd} 16999.8n {vdd} 17000n 0 17299.8n 0 17300n {vdd} 17499.8n {vdd} 17500n
+ 0 17599.8n 0 17600n {vdd} 17699.8n {vdd} 17700n 0 17999.8n 0 18000n {vdd} 18099.8n {vdd} 18100n 0 18399.8n 0
+ 18400n {vdd} 18499.8n {vdd} 18500n 0 18799.8n 0 18800n {vdd} 18899.8n {vdd} 18900n 0 19199.8n 0 19200n {vdd}
+ 19299.8n {vdd} 19300n 0 19599.8n 0 19600n {vdd} 19699.8n {vdd} 19700n 0 19999.8n 0 20000n {vdd} 20099.8n
+ {vdd} 20100n 0 20399.8n 0 20400n {vdd} 20499.8n {vdd} 20500n 0 20599.8n 0 20600n {vdd} 20799.8n {vdd} 20800n
+ 0 21099.8n 0 21100n {vdd} 21299.8n {vdd} 21300n 0 21399.8n 0 21400n {vdd} 21499.8n {vdd} 21500n 0 21599.8n 0
+ 21600n {vdd} 21899.8n {vdd} 21900n 0 21999.8n 0 22000n {vdd} 22099.8n {vdd} 22100n 0 22199.8n 0 22200n {vdd}
+ 22599.8n {vdd} 22600n 0 22799.8n 0 22800n {vdd} 22899.8n {vdd} 22900n 0 22999.8n 0 23000n {vdd} 23199.8n
+ {vdd} 23200n 0 23499.8n 0 23500n {vdd})
vd1 rd1 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4599.8n 0 4600n {vdd} 5099.8n {vdd} 5100n 0 5299.8n 0 5300n {vdd}
+ 5399.8n {vdd} 5400n 0 5599.8n 0 5600n {vdd} 5699.8n {vdd} 5700n 0 5799.8n 0 5800n {vdd} 5999.8n {vdd} 6000n
+ 0 6199.8n 0 6200n {vdd} 6499.8n {vdd} 6500n 0 6699.8n 0 6700n {vdd} 6899.8n {vdd} 6900n 0 7099.8n 0 7100n
+ {vdd} 7299.8n {vdd} 7300n 0 7499.8n 0 7500n {vdd} 7699.8n {vdd} 7700n 0 7799.8n 0 7800n {vdd} 7899.8n {vdd}
+ 7900n 0 7999.8n 0 8000n {vdd} 8499.8n {vdd} 8500n 0 8599.8n 0 8600n {vdd} 8699.8n {vdd} 8700n 0 8799.8n 0
+ 8800n {vdd} 9299.8n {vdd} 9300n 0 9399.8n 0 9400n {vdd} 9499.8n {vdd} 9500n 0 9599.8n 0 9600n {vdd} 10099.8n
+ {vdd} 10100n 0 10199.8n 0 10200n {vdd} 10299.8n {vdd} 10300n 0 10399.8n 0 10400n {vdd} 10599.8n {vdd} 10600n
+ 0 10799.8n 0 10800n {vdd} 10999.8n {vdd} 11000n 0 11199.8n 0 11200n {vdd} 11399.8n {vdd} 11400n 0 11599.8n 0
+ 11600n {vdd} 11899.8n {vdd} 11900n 0 12099.8n 0 12100n {vdd} 12299.8n {vdd} 12300n 0 12399.8n 0 12400n {vdd}
+ 12499.8n {vdd} 12500n 0 12699.8n 0 12700n {vdd} 12799.8n {vdd} 12800n 0 12999.8n 0 13000n {vdd} 13499.8n
+ {vdd} 13500n 0 14099.8n 0 14100n {vdd} 14599.8n {vdd} 14600n 0 15099.8n 0 15100n {vdd} 15299.8n {vdd} 15300n
+ 0 15399.8n 0 15400n {vdd} 15599.8n {vdd} 15600n 0 15699.8n 0 15700n {vdd} 15799.8n {vdd} 15800n 0 15999.8n 0
+ 16000n {vdd} 16199.8n {vdd} 16200n 0 16499.8n 0 16500n {vdd} 16699.8n {vdd} 16700n 0 16899.8n 0 16900n {vdd}
+ 17099.8n {vdd} 17100n 0 17299.8n 0 17300n {vdd} 17499.8n {vdd} 17500n 0 17699.8n 0 17700n {vdd} 17799.8n
+ {vdd} 17800n 0 17899.8n 0 17900n {vdd} 17999.8n {vdd} 18000n 0 18499.8n 0 18500n {vdd} 18599.8n {vdd} 18600n
+ 0 18699.8n 0 18700n {vdd} 18799.8n {vdd} 18800n 0 19299.8n 0 19300n {vdd} 19399.8n {vdd} 19400n 0 19499.8n 0
+ 19500n {vdd} 19599.8n {vdd} 19600n 0 20099.8n 0 20100n {vdd} 20199.8n {vdd} 20200n 0 20299.8n 0 20300n {vdd}
+ 20399.8n {vdd} 20400n 0 20599.8n 0 20600n {vdd} 20799.8n {vdd} 20800n 0 20999.8n 0 21000n {vdd} 21199.8n
+ {vdd} 21200n 0 21399.8n 0 21400n {vdd} 21599.8n {vdd} 21600n 0 21899.8n 0 21900n {vdd} 22099.8n {vdd} 22100n
+ 0 22299.8n 0 22300n {vdd} 22399.8n {vdd} 22400n 0 22499.8n 0 22500n {vdd} 22699.8n {vdd} 22700n 0 22799.8n 0
+ 22800n {vdd} 22999.8n {vdd} 23000n 0 23499.8n 0 23500n {vdd})
vd2 rd2 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4599.8n 0 4600n {vdd} 5299.8n {vdd} 5300n 0 5599.8n 0 5600n {vdd}
+ 5799.8n {vdd} 5800n 0 5899.8n 0 5900n {vdd} 6099.8n {vdd} 6100n 0 6199.8n 0 6200n {vdd} 6299.8n {vdd} 6300n
+ 0 6399.8n 0 6400n {vdd} 6499.8n {vdd} 6500n 0 6599.8n 0 6600n {vdd} 6799.8n {vdd} 6800n 0 6899.8n 0 6900n
+ {vdd} 7299.8n {vdd} 7300n 0 7499.8n 0 7500n {vdd} 7799.8n {vdd} 7800n 0 7999.8n 0 8000n {vdd} 8099.8n {vdd}
+ 8100n 0 8199.8n 0 8200n {vdd} 8299.8n {vdd} 8300n 0 8399.8n 0 8400n {vdd} 8499.8n {vdd} 8500n 0 8699.8n 0
+ 8700n {vdd} 9399.8n {vdd} 9400n 0 9599.8n 0 9600n {vdd} 9699.8n {vdd} 9700n 0 9799.8n 0 9800n {vdd} 9899.8n
+ {vdd} 9900n 0 9999.8n 0 10000n {vdd} 10099.8n {vdd} 10100n 0 10299.8n 0 10300n {vdd} 10599.8n {vdd} 10600n 0
+ 10799.8n 0 10800n {vdd} 11199.8n {vdd} 11200n 0 11299.8n 0 11300n {vdd} 11499.8n {vdd} 11500n 0 11599.8n 0
+ 11600n {vdd} 11699.8n {vdd} 11700n 0 11799.8n 0 11800n {vdd} 11899.8n {vdd} 11900n 0 11999.8n 0 12000n {vdd}
+ 12199.8n {vdd} 12200n 0 12299.8n 0 12300n {vdd} 12499.8n {vdd} 12500n 0 12799.8n 0 12800n {vdd} 13499.8n
+ {vdd} 13500n 0 14099.8n 0 14100n {vdd} 14599.8n {vdd} 14600n 0 15299.8n 0 15300n {vdd} 15599.8n {vdd} 15600n
+ 0 15799.8n 0 15800n {vdd} 15899.8n {vdd} 15900n 0 16099.8n 0 16100n {vdd} 16199.8n {vdd} 16200n 0 16299.8n 0
+ 16300n {vdd} 16399.8n {vdd} 16400n 0 16499.8n 0 16500n {vdd} 16599.8n {vdd} 16600n 0 16799.8n 0 16800n {vdd}
+ 16899.8n {vdd} 16900n 0 17299.8n 0 17300n {vdd} 17499.8n {vdd} 17500n 0 17799.8n 0 17800n {vdd} 17999.8n
+ {vdd} 18000n 0 18099.8n 0 18100n {vdd} 18199.8n {vdd} 18200n 0 18299.8n 0 18300n {vdd} 18399.8n {vdd} 18400n
+ 0 18499.8n 0 18500n {vdd} 18699.8n {vdd} 18700n 0 19399.8n 0 19400n {vdd} 19599.8n {vdd} 19600n 0 19699.8n 0
+ 19700n {vdd} 19799.8n {vdd} 19800n 0 19899.8n 0 19900n {vdd} 19999.8n {vdd} 20000n 0 20099.8n 0 20100n {vdd}
+ 20299.8n {vdd} 20300n 0 20599.8n 0 20600n {vdd} 20799.8n {vdd} 20800n 0 21199.8n 0 21200n {vdd} 21299.8n
+ {vdd} 21300n 0 21499.8n 0 21500n {vdd} 21599.8n {vdd} 21600n 0 21699.8n 0 21700n {vdd} 21799.8n {vdd} 21800n
+ 0 21899.8n 0 21900n {vdd} 21999.8n {vdd} 22000n 0 22199.8n 0 22200n {vdd} 22299.8n {vdd} 22300n 0 22499.8n 0
+ 22500n {vdd} 22799.8n {vdd} 22800n 0 23499.8n 0 23500n {vdd})
vd3 rd3 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4599.8n 0 4600n {vdd} 5599.8n {vdd} 5600n 0 5899.8n 0 5900n {vdd}
+ 6199.8n {vdd} 6200n 0 6399.8n 0 6400n {vdd} 6599.8n {vdd} 6600n 0 6699.8n 0 6700n {vdd} 6899.8n {vdd} 6900n
+ 0 6999.8n 0 7000n {vdd} 7099.8n {vdd} 7100n 0 7199.8n 0 7200n {vdd} 7399.8n {vdd} 7400n 0 7599.8n 0 7600n
+ {vdd} 7699.8n {vdd} 7700n 0 7799.8n 0 7800n {vdd} 7899.8n {vdd} 7900n 0 8099.8n 0 8100n {vdd} 8299.8n {vdd}
+ 8300n 0 8499.8n 0 8500n {vdd} 9599.8n {vdd} 9600n 0 9799.8n 0 9800n {vdd} 9999.8n {vdd} 10000n 0 10199.8n 0
+ 10200n {vdd} 10299.8n {vdd} 10300n 0 10399.8n 0 10400n {vdd} 10499.8n {vdd} 10500n 0 10699.8n 0 10700n {vdd}
+ 10899.8n {vdd} 10900n 0 10999.8n 0 11000n {vdd} 11099.8n {vdd} 11100n 0 11199.8n 0 11200n {vdd} 11399.8n
+ {vdd} 11400n 0 11499.8n 0 11500n {vdd} 11699.8n {vdd} 11700n 0 11899.8n 0 11900n {vdd} 12199.8n {vdd} 12200n
+ 0 12499.8n 0 12500n {vdd} 13499.8n {vdd} 13500n 0 14099.8n 0 14100n {vdd} 14599.8n {vdd} 14600n 0 15599.8n 0
+ 15600n {vdd} 15899.8n {vdd} 15900n 0 16199.8n 0 16200n {vdd} 16399.8n {vdd} 16400n 0 16599.8n 0 16600n {vdd}
+ 16699.8n {vdd} 16700n 0 16899.8n 0 16900n {vdd} 16999.8n {vdd} 17000n 0 17099.8n 0 17100n {vdd} 17199.8n
+ {vdd} 17200n 0 17399.8n 0 17400n {vdd} 17599.8n {vdd} 17600n 0 17699.8n 0 17700n {vdd} 17799.8n {vdd} 17800n
+ 0 17899.8n 0 17900n {vdd} 18099.8n {vdd} 18100n 0 18299.8n 0 18300n {vdd} 18499.8n {vdd} 18500n 0 19599.8n 0
+ 19600n {vdd} 19799.8n {vdd} 19800n 0 19999.8n 0 20000n {vdd} 20199.8n {vdd} 20200n 0 20299.8n 0 20300n {vdd}
+ 20399.8n {vdd} 20400n 0 20499.8n 0 20500n {vdd} 20699.8n {vdd} 20700n 0 20899.8n 0 20900n {vdd} 20999.8n
+ {vdd} 21000n 0 21099.8n 0 21100n {vdd} 21199.8n {vdd} 21200n 0 21399.8n 0 21400n {vdd} 21499.8n {vdd} 21500n
+ 0 21699.8n 0 21700n {vdd} 21899.8n {vdd} 21900n 0 22199.8n 0 22200n {vdd} 22499.8n {vdd} 22500n 0 23499.8n 0
+ 23500n {vdd})
vd4 rd4 0 pwl(0n 0 4099.8n 0 4100n {vdd} 4199.8n {vdd} 4200n 0 4299.8n 0 4300n {vdd} 4399.8n {vdd} 4400n 0
+ 4499.8n 0 4500n {vdd} 4699.8n {vdd} 4700n 0 4799.8n 0 4800n {vdd} 4899.8n {vdd} 4900n 0 4999.8n 0 5000n
+ {vdd} 5099.8n {vdd} 5100n 0 5199.8n 0 5200n {vdd} 5299.8n {vdd} 5300n 0 5399.8n 0 5400n {vdd} 5499.8n {vdd}
+ 5500n 0 5599.8n 0 5600n {vdd} 5699.8n {vdd} 5700n 0 5799.8n 0 5800n {vdd} 5999.8n {vdd} 6000n 0 6099.8n 0
+ 6100n {vdd} 6199.8n {vdd} 6200n 0 6299.8n 0 6300n {vdd} 6499.8n {vdd} 6500n 0 6599.8n 0 6600n {vdd} 6799.8n
+ {vdd} 6800n 0 6899.8n 0 6900n {vdd} 7099.8n {vdd} 7100n 0 7299.8n 0 7300n {vdd} 7399.8n {vdd} 7400n 0
+ 7699.8n 0 7700n {vdd} 7899.8n {vdd} 7900n 0 8299.8n 0 8300n {vdd} 9799.8n {vdd} 9800n 0 10199.8n 0 10200n
+ {vdd} 10399.8n {vdd} 10400n 0 10699.8n 0 10700n {vdd} 10799.8n {vdd} 10800n 0 10999.8n 0 11000n {vdd}
+ 11199.8n {vdd} 11200n 0 11299.8n 0 11300n {vdd} 11499.8n {vdd} 11500n 0 11599.8n 0 11600n {vdd} 11799.8n
+ {vdd} 11800n 0 11899.8n 0 11900n {vdd} 11999.8n {vdd} 12000n 0 12099.8n 0 12100n {vdd} 12299.8n {vdd} 12300n
+ 0 12399.8n 0 12400n {vdd} 12499.8n {vdd} 12500n 0 12599.8n 0 12600n {vdd} 12699.8n {vdd} 12700n 0 12799.8n 0
+ 12800n {vdd} 12899.8n {vdd} 12900n 0 12999.8n 0 13000n {vdd} 13099.8n {vdd} 13100n 0 13199.8n 0 13200n {vdd}
+ 13299.8n {vdd} 13300n 0 13399.8n 0 13400n {vdd} 13599.8n {vdd} 13600n 0 13699.8n 0 13700n {vdd} 13799.8n
+ {vdd} 13800n 0 13899.8n 0 13900n {vdd} 13999.8n {vdd} 14000n 0 14199.8n 0 14200n {vdd} 14299.8n {vdd} 14300n
+ 0 14399.8n 0 14400n {vdd} 14499.8n {vdd} 14500n 0 14699.8n 0 14700n {vdd} 14799.8n {vdd} 14800n 0 14899.8n 0
+ 14900n {vdd} 14999.8n {vdd} 15000n 0 15099.8n 0 15100n {vdd} 15199.8n {vdd} 15200n 0 15299.8n 0 15300n {vdd}
+ 15399.8n {vdd} 15400n 0 15499.8n 0 15500n {vdd} 15599.8n {vdd} 15600n 0 15699.8n 0 15700n {vdd} 15799.8n
+ {vdd} 15800n 0 15999.8n 0 16000n {vdd} 16099.8n {vdd} 16100n 0 16199.8n 0 16200n {vdd} 16299.8n {vdd} 16300n
+ 0 16499.8n 0 16500n {vdd} 16599.8n {vdd} 16600n 0 16799.8n 0 16800n {vdd} 16899.8n {vdd} 16900n 0 17099.8n 0
+ 17100n {vdd} 17299.8n {vdd} 17300n 0 17399.8n 0 17400n {vdd} 17699.8n {vdd} 17700n 0 17899.8n 0 17900n {vdd}
+ 18299.8n {vdd} 18300n 0 19799.8n 0 19800n {vdd} 20199.8n {vdd} 20200n 0 20399.8n 0 20400n {vdd} 20699.8n
+ {vdd} 20700n 0 20799.8n 0 20800n {vdd} 20999.8n {vdd} 21000n 0 21199.8n 0 21200n {vdd} 21299.8n {vdd} 21300n
+ 0 21499.8n 0 21500n {vdd} 21599.8n {vdd} 21600n 0 21799.8n 0 21800n {vdd} 21899.8n {vdd} 21900n 0 21999.8n 0
+ 22000n {vdd} 22099.8n {vdd} 22100n 0 22299.8n 0 22300n {vdd} 22399.8n {vdd} 22400n 0 22499.8n 0 22500n {vdd}
+ 22599.8n {vdd} 22600n 0 22699.8n 0 22700n {vdd} 22799.8n {vdd} 22800n 0 22899.8n 0 22900n {vdd} 22999.8n
+ {vdd} 23000n 0 23099.8n 0 23100n {vdd} 23199.8n {vdd} 23200n 0 23299.8n 0 23300n {vdd} 23399.8n {vdd} 23400n
+ 0 23599.8n 0 23600n {vdd} 23699.8n {vdd} 23700n 0 23799.8n 0 23800n {vdd} 23899.8n {vdd} 23900n 0)
vd5 rd5 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4199.8n 0 4200n {vdd} 4399.8n {vdd} 4400n 0 4699.8n 0 4700n {vdd}
+ 4899.8n {vdd} 4900n 0 5099.8n 0 5100n {vdd} 5299.8n {vdd} 5300n 0 5499.8n 0 5500n {vdd} 5699.8n {vdd} 5700n
+ 0 5999.8n 0 6000n {vdd} 6199.8n {vdd} 6200n 0 6499.8n 0 6500n {vdd} 6799.8n {vdd} 6800n 0 7099.8n 0 7100n
+ {vdd} 7399.8n {vdd} 7400n 0 7899.8n 0 7900n {vdd} 10199.8n {vdd} 10200n 0 10699.8n 0 10700n {vdd} 10999.8n
+ {vdd} 11000n 0 11299.8n 0 11300n {vdd} 11599.8n {vdd} 11600n 0 11899.8n 0 11900n {vdd} 12099.8n {vdd} 12100n
+ 0 12399.8n 0 12400n {vdd} 12599.8n {vdd} 12600n 0 12799.8n 0 12800n {vdd} 12999.8n {vdd} 13000n 0 13199.8n 0
+ 13200n {vdd} 13399.8n {vdd} 13400n 0 13699.8n 0 13700n {vdd} 13899.8n {vdd} 13900n 0 14099.8n 0 14100n {vdd}
+ 14199.8n {vdd} 14200n 0 14399.8n 0 14400n {vdd} 14699.8n {vdd} 14700n 0 14899.8n 0 14900n {vdd} 15099.8n
+ {vdd} 15100n 0 15299.8n 0 15300n {vdd} 15499.8n {vdd} 15500n 0 15699.8n 0 15700n {vdd} 15999.8n {vdd} 16000n
+ 0 16199.8n 0 16200n {vdd} 16499.8n {vdd} 16500n 0 16799.8n 0 16800n {vdd} 17099.8n {vdd} 17100n 0 17399.8n 0
+ 17400n {vdd} 17899.8n {vdd} 17900n 0 20199.8n 0 20200n {vdd} 20699.8n {vdd} 20700n 0 20999.8n 0 21000n {vdd}
+ 21299.8n {vdd} 21300n 0 21599.8n 0 21600n {vdd} 21899.8n {vdd} 21900n 0 22099.8n 0 22100n {vdd} 22399.8n
+ {vdd} 22400n 0 22599.8n 0 22600n {vdd} 22799.8n {vdd} 22800n 0 22999.8n 0 23000n {vdd} 23199.8n {vdd} 23200n
+ 0 23399.8n 0 23400n {vdd} 23699.8n {vdd} 23700n 0 23899.8n 0 23900n {vdd})
vd6 rd6 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4399.8n 0 4400n {vdd} 4899.8n {vdd} 4900n 0 5299.8n 0 5300n {vdd}
+ 5699.8n {vdd} 5700n 0 6199.8n 0 6200n {vdd} 6799.8n {vdd} 6800n 0 7399.8n 0 7400n {vdd} 10699.8n {vdd}
+ 10700n 0 11299.8n 0 11300n {vdd} 11899.8n {vdd} 11900n 0 12399.8n 0 12400n {vdd} 12799.8n {vdd} 12800n 0
+ 13199.8n 0 13200n {vdd} 13699.8n {vdd} 13700n 0 14099.8n 0 14100n {vdd} 14399.8n {vdd} 14400n 0 14899.8n 0
+ 14900n {vdd} 15299.8n {vdd} 15300n 0 15699.8n 0 15700n {vdd} 16199.8n {vdd} 16200n 0 16799.8n 0 16800n {vdd}
+ 17399.8n {vdd} 17400n 0 20699.8n 0 20700n {vdd} 21299.8n {vdd} 21300n 0 21899.8n 0 21900n {vdd} 22399.8n
+ {vdd} 22400n 0 22799.8n 0 22800n {vdd} 23199.8n {vdd} 23200n 0 23699.8n 0 23700n {vdd})
vd7 rd7 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 4899.8n 0 4900n {vdd} 5699.8n {vdd} 5700n 0 6799.8n 0 6800n {vdd}
+ 11299.8n {vdd} 11300n 0 12399.8n 0 12400n {vdd} 13199.8n {vdd} 13200n 0 14099.8n 0 14100n {vdd} 14899.8n
+ {vdd} 14900n 0 15699.8n 0 15700n {vdd} 16799.8n {vdd} 16800n 0 21299.8n 0 21300n {vdd} 22399.8n {vdd} 22400n
+ 0 23199.8n 0 23200n {vdd})
vd8 rd8 0 pwl(0n {vdd} 3999.8n {vdd} 4000n 0 5699.8n 0 5700n {vdd} 12399.8n {vdd} 12400n 0 14099.8n 0 14100n
+ {vdd} 15699.8n {vdd} 15700n 0 22399.8n 0 22400n {vdd})
vd9 rd9 0 pwl(0n 0 3999.8n 0 4000n {vdd} 14099.8n {vdd} 14100n 0)

.control
set num_threads=1
option klu reltol=1e-4 abstol=1e-13 vntol=1e-7
save v(iout) v(ret)
tran 0.1n 24150n 0 2n

* load current of the record, for benches/sine.py
let load_current = (v(ret) - v(iout))/1k
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sine.txt load_current
echo "sine: load current written to sine.txt"
.endc
.end
