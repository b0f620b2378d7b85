# lagoon-steer datasheet

lagoon-steer is a 10-bit current-steering sink DAC for SKY130, made for the excitation path of a bioimpedance front end. It sinks 0 to 255.75 uA into IOUT in steps of 250 nA over an electrode compliance of 1.1 to 2.9 V. The three MSBs steer seven thermometer units of 128 LSB and the seven LSBs steer binary sources of 1 to 64 LSB. Each MSB unit carries a 4-bit trim that a calibration controller sets once after reset, so the calibrated DNL stays within 0.8 LSB in 99% of mismatch draws.

Every source is a cascoded nfet_01v8 cell, steered by a differential nfet_01v8 pair. The switch drains meet thick-oxide nfet_g5v0d10v5 cascodes on the output and on the two dump buses. Each cascode's gate comes from its own amplifier, which holds the cascode's source, the switch drain, at 4/9 of VDDA at every code, so a code step moves no charge through the switches. No clamp touches the switch or source nodes, so no clamp leakage reaches IOUT, and every switch, source and cascode-source node stays below 1.75 V for any IOUT from 0 to 3.63 V.

## Block diagram

```
 D[9:0], SEQ_EN, FREQ, AMP, CLK -> sine_seq (logic): ramps, phase accumulator, quarter-wave table -> SEQ_BUSY
                                       |
                                   DAC_CODE -> data_path: input flops -> 3-to-7 decoder -> retiming flops
                                                                  |
                 switch_driver: calibration override (park, dump) -> swing-limited drivers -> switch pairs
                                                                                     |         |
 IREF -> bias_mirror (FSTRIM) -> VBN, VCN -> source_array: 15 cascoded segments -----+         |
                                             7 trim DACs, keep-alive, half-step    OUTS   DMPM, DMPB
                                                                                     |         |
                                  cascode_bias: drain_hold on each cascode -> output cascode    dump cascodes
                                                                           |               |
                                                                         IOUT     cal_sense -> VDUMP
                                                                                  (cross switch, 2 x 44 kOhm,
                                                                                   bypass, StrongARM, SR latch)
 RST_N, CAL_CLK -> steer_cal (logic) -> TRIM[27:0], CAL_MODE, SEL[6:0], SWAP, BYPASS_N, STROBE
                                     <- DECISION
```

The analog part is steer_dac (cells/steer_dac.spice and the blocks it instantiates). The calibration controller is steer_cal (rtl/steer_cal.sv), synthesised with the stock OpenROAD flow on sky130hd. The sine sequencer sine_seq (rtl/sine_seq.sv, doc/sequencer.rst) chooses the code that data_path takes: its own while SEQ_BUSY is high, D[9:0] otherwise. Three blocks are drawn: the source array (unit_array) in common centroid with a ring of dummies, the switch row (switch_driver) and the cascodes with their gate amplifiers (cascode_bias) (doc/layout.rst).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| IOUT | output (sink) | 0 to 3.63 V, specified 1.1 to 2.9 V | DAC current, 0 to 255.75 uA into the pin |
| VDUMP | supply | 3.3 V | dump return; join it to VDDH at the chip level. It is a pin of its own so that the dump current can be kept out of the supply power |
| IREF | input | about 0.7 V | 10 uA reference current, sunk by the pin |
| FSTRIM[4:0] | input | 1.8 V CMOS | full-scale trim, code 16 nominal, about 1% a step |
| D[9:0] | input | 1.8 V CMOS | data code, taken on the rising edge of CLK while SEQ_BUSY is low |
| SEQ_EN | input | 1.8 V CMOS | high: the sine sequencer plays; low: it finishes its period and hands the codes back to D[9:0] |
| FREQ[23:0] | input | 1.8 V CMOS | sequencer phase step, f = FREQ x 10 MHz / 2^24, synchronous to CLK |
| AMP[1:0] | input | 1.8 V CMOS | sequencer amplitude about mid-scale: 0 full scale, 1 half, 2 a quarter, 3 an eighth; taken at the next mid-scale crossing |
| SEQ_BUSY | output | 1.8 V CMOS | high while the sequencer drives the codes |
| CLK | input | 1.8 V CMOS | 10 MHz sample clock |
| CAL_CLK | input | 1.8 V CMOS | 2 MHz calibration clock |
| RST_N | input | 1.8 V CMOS | low resets the logic and presets every trim to code 8; calibration starts when it rises |
| CAL_DONE | output | 1.8 V CMOS | high once every MSB unit is trimmed |
| VDDA, VDDD | supply | 1.8 V | analog bias and drivers; logic |
| VDDH | supply | 3.3 V | cascode gate amplifiers, comparator, level shifters, calibration switches |
| VSS | ground | 0 V | one ground for every block |

The latency from D to IOUT is three CLK cycles: sine_seq registers the code that it hands to data_path, whose two flops follow. The sequencer's ports, registers and latencies are in doc/sequencer.rst. steer_dac alone brings the calibration interface out as ports (TRIM[27:0], CAL_MODE, SEL[6:0], SWAP, BYPASS_N, STROBE, DECISION), and steer_cal drives them through buffer cells.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| VDDH, VDUMP | 2.97 | 3.3 | 3.63 | V |
| Temperature | 0 | 25 | 85 | C |
| IREF | | 10 | | uA |
| CLK | | 10 | | MHz |
| CAL_CLK | | 2 | | MHz |
| IOUT voltage, specified | 1.1 | | 2.9 | V |
| IOUT voltage, safe for the circuit | 0 | | 3.63 | V |
| Load in the benches | | 1 kOhm in parallel with 5 pF, returned to 2.0 V | | |

The circuit was simulated at three corners: tt (1.8 and 3.3 V, 25 C), ss_cold (slow devices, 1.62 and 2.97 V, 0 C, resistors and capacitors high) and ff_hot (fast devices, 1.98 and 3.63 V, 85 C, resistors and capacitors low).

## Electrical characteristics

Min, typ and max are taken over the three corners, and over both mismatch seeds where a row is sampled. Typ is the tt figure. The source column says where each figure comes from: the model (the Python model fed with block simulations at the same corner and seed), the schematic, or the schematic with the three drawn blocks (unit_array, switch_driver and cascode_bias) simulated from their extractions (output path extracted). Every figure is from `signoff run signoff/steer.toml` or `signoff run signoff/array.toml` in the CI run of commit 56a112c on a clean clone (`.ci/run`), and the bench that prints it is named. Every row meets its limit.

<!-- characteristics: written by doc/datasheet.py from the run's values.csv; do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|
| DNL after calibration, 99th percentile | 1,000 mismatch draws a seed | 0.288 | 0.3, 0.329 | 0.354 | LSB | model | model |
| INL after calibration, 99th percentile | 1,000 mismatch draws a seed | 0.406 | 0.426, 0.411 | 0.426 | LSB | model | model |
| DNL before trim, 99th percentile | every trim at code 8 | 0.511 | 0.533, 0.566 | 0.603 | LSB | model | model |
| INL before trim, 99th percentile | every trim at code 8 | 0.559 | 0.589, 0.595 | 0.617 | LSB | model | model |
| SFDR, 1st percentile | 50 kHz full-scale sine, 10 MS/s | 69.7 | 70.0, 69.8 | 70.0 | dBc | model | model |
| SFDR, 1st percentile | 234.4 kHz full-scale sine, 10 MS/s | 69.6 | 69.8, 69.6 | 69.8 | dBc | model | model |
| SFDR, 1st percentile | 1.016 MHz full-scale sine, 10 MS/s | 65.9 | 67.4, 67.4 | 67.4 | dBc | model | model |
| Full-scale error before calibration | FSTRIM 16, clocked at 10 MS/s | 0.254 | 0.254 | 0.254 | % | function | output path extracted |
| Endpoint INL at 16 codes before calibration | nominal devices | 0.0129 | 0.0129 | 0.0375 | LSB | function | output path extracted |
| Model against transistors, settled current at 16 codes | same mismatch draw | 0.0111 | 0.0111, 0.0169 | 0.029 | LSB | agreement | output path extracted |
| Model against transistors, average load current over a code period | same mismatch draw, 35 codes, steps both ways | 0.192 | 0.203, 0.268 | 0.861 | LSB | agreement | output path extracted |
| Calibrated code of unit 0 against the model | steer_cal co-simulated, unit 0 skewed by 1 LSB | 0 | 0, 0 | 0 | steps | calibration | output path extracted |
| Full-scale shift | IOUT 1.1 to 2.9 V | 0.0008 | 0.0008 | 0.002 | LSB | compliance | output path extracted |
| Highest switch, source or cascode-source node | IOUT 0 to 3.63 V, five codes and calibration | 1.08 | 1.12 | 1.12 | V | headroom | output path extracted |
| Full-scale step settling to 0.5 LSB | 1 kOhm and 5 pF, worse direction, against the value 5 us on | 38.0 | 38.9 | 54.6 | ns | settling | output path extracted |
| Largest error from 100 ns after a rising full-scale step | to 5 us, against the settled value | 0.0209 | 0.0209 | 0.0441 | LSB | settling | output path extracted |
| IOUT current at code 0 | IOUT 1.1 to 2.9 V | 56.1 |  | 56.1 | nA | leakage | output path extracted |
| Supply power, output and dump currents excluded | mid-scale codes at 10 MS/s | 208 | 208 | 208 | uW | power | output path extracted |
| Start-up of the switch drain | from supplies at 90% | 1.37 | 1.84 | 2.24 | us | startup | output path extracted |
| Cascode loop phase margin | worst of the output loop at codes 0, 1, 2, 3, 7, 15, 31, 512, 1023 and the dump loops at 0, 512, 1023 | 65.0 | 69.5 | 69.5 | deg | stability | output path extracted |
| Cascode loop gain margin | worst of the output loop at codes 0, 1, 2, 3, 7, 15, 31, 512, 1023 and the dump loops at 0, 512, 1023 | 19.2 | 24.9 | 26.7 | dB | stability | output path extracted |
| Switch gate transition | all fourteen segments switching together | 0.357 | 0.522 | 1.65 | ns | switch_transition | output path extracted |
| Switch gate crossing above the off level | all fourteen segments switching together | 0.248 | 0.264 | 0.297 | V | switch_transition | output path extracted |
| Comparator input for one trim step | calibration state | 2.15 | 2.51 | 2.87 | mV | sense | output path extracted |
| Comparator input 750 ns after an eight-step trim change | in trim steps | 0.00342 | 0.0177 | 0.0585 | steps | sense | output path extracted |
| Comparator input rating less its highest input | calibration and normal operation | 1.37 | 1.70 | 2.03 | V | sense | output path extracted |
| Differential noise at the comparator input | .noise estimate, 10 Hz to 1 GHz | 0.3 | 0.317 | 0.348 | mV | sense_noise | output path extracted |
| Comparator offset, sigma of 30 samples | with its sense loads | 1.57 | 1.76 | 2.06 | mV | comparator_offset | schematic |
| Unit-cell current sigma over mean | 48 cells a seed | 0.992 | 1.07, 1.12 | 1.15 | % | unit_sigma | schematic |
| Leakage of a parked MSB unit into DMPM | every unit parked, IOUT 2.9 V | 0.00148 | 0.00228 | 0.0905 | nA | park | output path extracted |
| OUTS capacitance | every output switch off, loop opened | 0.114 | 0.122 | 0.132 | pF | outs_cap | output path extracted |
| Largest MSB unit error against 126 binary cells | mismatch off | 0.000115 | 0.000115 | 0.000147 | LSB | array | extracted (flat) |
<!-- end of characteristics -->

## Calibration

After RST_N rises, steer_cal waits 32 CAL_CLK cycles (16 us) so that the bias and the cascode loops have settled, then trims units 0 to 6 in turn. While a unit is trimmed, CAL_MODE steers every binary source, the extra LSB and a half-step cell to DMPB and the unit to DMPM, parks the other six units, holds FSTRIM at code 16 and opens the bypass of the two sense loads. The comparator then sees the unit against the binary sum plus one LSB. CLK is not needed during calibration.

Each unit is searched twice, MSB first, with the sense loads exchanged in the second pass, and stores the rounded average of the two codes, which cancels the comparator offset and the load mismatch.

| Event | CAL_CLK rising edges after SEL selects the unit |
|---|---|
| first trial of pass A (code 8) | 2 |
| STROBE high (falling edge, 750 ns after the trial) | 3.5 |
| decision registered, STROBE low, next trial | 4 |
| SWAP high, pass B | 10 |
| first trial of pass B | 12 |
| code stored, next unit selected | 20 |

A unit takes 20 cycles (10 us), and CAL_DONE rises on the 172nd rising edge after RST_N rises, about 86 us at 2 MHz. Until then IOUT carries only the keep-alive current. When CAL_DONE rises, CAL_MODE, SEL6 and BYPASS_N fall together, and the six parked units are released. VBN and VCN rise by up to 73 and 104 mV while the released units' source stacks return to their operating point, so IOUT runs high by up to 74% for about 3.5 us and then undershoots by up to 0.8 LSB before it settles. Allow 11 us after CAL_DONE before you use IOUT.

| Time after CAL_DONE | 100 ns | 1 us | 2 us | 3.5 us | 5 us | 10 us |
|---|---|---|---|---|---|---|
| IOUT error at code 512, LSB (ss_cold, tt, ff_hot) | +376, +377, +379 | +122, +126, +140 | +39, +41, +49 | +7.1, +7.5, +9.8 | +0.89, +0.89, +1.24 | -0.29, -0.35, -0.56 |

IOUT stays within 0.5 LSB of its settled value from 5.3, 5.2 and 10.5 us after the edge at ss_cold, tt and ff_hot. These figures are from one run outside CI, benches/cal_handover.sp (`signoff sim benches/handover.toml cal_handover --corner tt,ss_cold,ff_hot`), on the output path extracted and nominal devices. It starts in the settled calibration state of unit 6 with D at 512, FSTRIM 16 and every trim at 8, drops the three pins together through kit buffers, and takes IOUT into 1 kOhm in parallel with 5 pF to 2.0 V against its mean 19 to 20 us after the edge. steer_cal itself is not in that run. The controller's states and its test are in doc/logic.rst, and the co-simulated calibration with the transistors is in doc/calibration.rst.

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the noise at the comparator input while calibrating is an estimate from a `.noise` run of the whole circuit in its calibration state (bench sense_noise). It stays near 0.3 mV rms, an eighth of one trim step, at every corner. The output noise of the DAC in normal operation has not been simulated.

## Typical curves

The table and the plots are written by `python3 doc/datasheet.py` (it needs matplotlib), from the values of the last sign-off run and from the model at tt with the block figures that the model bench measured for its first seed in that run (the SFDR plot uses every corner). The table and every plot but the SFDR plot are from the clean-clone CI run of commit f1425c5. The SFDR plot is from the run of commit 743f908 and its make sine records, on the circuit before the output loop's zero was shunted, because make sine has not been rerun since (its model curve at 1.016 MHz now lies 0.3 to 0.9 dB lower, as the table shows).

![Transfer curve](datasheet_transfer.png)

![DNL and INL of one calibrated draw](datasheet_linearity.png)

![Calibrated DNL and INL over 1,000 draws](datasheet_histogram.png)

![Error of full-scale steps into 1 kOhm and 5 pF against the settled value](datasheet_step.png)

The SFDR plot holds, at each corner, the model's median and first percentile over 1,000 draws (from the model bench's first seed at that corner) and the transistor points of `make sine` (nominal devices, the run of doc/sine.rst). The SFDR is taken from the mean load current of each 100 ns sample, as the sine benches take it.

![SFDR of full-scale sines against frequency](datasheet_sfdr.png)

The sequencer plot plays the sequencer's full-scale codes at the eight frequencies of doc/sequencer.rst through the model's calibrated draws at each corner, from the block runs of the model bench's first seed. Each record starts at phase zero and holds at least 40 periods, 16,384 samples or more, and the slow sines take the first draws only (32 at 1 kHz, 128 at 5 kHz, 256 at 10 kHz, every draw from 50 kHz). The dotted line is the codes alone over 2^18 samples.

![SFDR of the sequencer's full-scale sines through the model](datasheet_sequencer.png)

The transistor spectrum below is not written by the script. It is the tt record of `make sine` (one period of the 50 kHz full-scale sine through the whole circuit, nominal devices, 72.79 dBc from the period averages), from the run recorded in doc/sine.rst.

![Transistor sine at tt, period averages and settled values](sine_spectrum_tt.png)

![Layout of the source array](unit_array.png)

![Layout of the switch row](switch_driver.png)

![Layout of the cascodes and their gate amplifiers](cascode_bias.png)

## What is not verified

The following were not simulated or do not meet the specification, and you should allow for them:

- The model's SFDR has no term for the charge that a switching segment moves. One period of the 50 kHz full-scale sine through the whole circuit with nominal devices and the output path extracted gives 72.79, 72.90 and 72.89 dBc at tt, ss_cold and ff_hot from each sample's average load current (`make sine`, doc/sine.rst, outside CI), at the quantisation limit of that record, against the model's 69.7 to 69.9 dBc over mismatch draws. At 1.016 MHz the averages keep 0.18 to 0.24 LSB rms of dynamic error beyond a two-tap linear response, with its largest harmonic at -72.1 to -69.6 dBc, which the model does not predict yet. The transistor sines were not run with mismatch.
- After a falling full-scale step the keep-alive takes back the charge that OUTS gained while its cascode turned off, and IOUT stays about 0.4 LSB off its settled value from 100 ns to about 0.5 us. This is inside the settling row's 0.5 LSB band; the tail row holds the rising step only.
- Calibration was co-simulated for unit 0 only at the three corners, with a wait of 16 CAL_CLK cycles in place of 32. All seven units were calibrated once at tt outside CI (doc/calibration.rst).
- DNL, INL and SFDR come from the model, which draws the mismatch of the sources, the sense loads and the comparator around block figures measured in ngspice. It leaves out the bleed mismatch, glitch energy, the transition charge and the output noise.
- Noise is a `.noise` estimate, because ngspice devices make no noise in a transient run.
- Only the source array, the switch row and the cascodes are drawn. bias_mirror, the trim DACs, keep-alive and half-step cell of source_array, cal_sense and data_path are simulated from their schematics with estimated wire loads, the runs between blocks are estimated capacitors in steer_dac, and steer_dac itself has no layout.
- The corners are tt, ss_cold and ff_hot. Six further crossings of supply, temperature, process and passives were run on each block's shortest bench only (doc/crossings.rst).
- Mismatch is off in the whole-circuit rows, except where a row is sampled over two or thirty seeds.
- The calibration controller was timed by the stock OpenROAD flow on sky130hd with the platform's single RC setting at both corners.
