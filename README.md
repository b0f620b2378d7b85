# lagoon-steer

lagoon-steer is a 10-bit segmented current-steering sink DAC on SKY130 for the bioimpedance excitation path of a wearable chip. Three MSBs drive seven thermometer units of 128 LSB and seven LSBs drive binary sources of 1 to 64 LSB, with a 250 nA LSB and 255.75 uA full scale into IOUT. Every source is an nfet_01v8 cell with its own cascode, steered by a differential nfet_01v8 pair.

The switch drains meet thick-oxide nfet_g5v0d10v5 cascodes on the output and on the two dump buses. Each cascode's gate is driven by its own amplifier, drain_hold, which holds the cascode's source at 4/9 of VDDA (0.80 V) at every current from the keep-alive to full scale. A segment's common node therefore sits at the same voltage whichever side it is steered to, so a code step moves no charge through the switches and kicks no bias. Each drain_hold has a slew boost, an unbalanced second pair that adds current only when its source is about 100 mV off, so a full-scale step settles fast while the loops keep at least 60 degrees of phase margin, the output loop at codes 0, 1, 2, 3, 7, 15, 31, 512 and 1023 and the dump loops at codes 0, 512 and 1023. The output loop's zero resistor is shunted by a pfet whose VSG is the output cascode's VGS, so its zero sits near 20 MHz at the low codes, where the output cascode runs in weak inversion, and well above the crossing at full scale. No clamp touches the switch or source nodes, so no clamp leakage reaches IOUT, and every switch, source and cascode-source node stays below 1.75 V while IOUT swings from 0 to 3.63 V. At start-up a StrongARM comparator on two 44 kOhm res_high_po loads compares each MSB unit with the binary sum plus one LSB and sets the unit's 4-bit trim. When calibration ends and CAL_DONE rises, the six parked units are released and IOUT runs up to 74% high for about 3.5 us, so allow 11 us after CAL_DONE before you use IOUT (doc/datasheet.md, Calibration, from benches/cal_handover.sp at the three corners, outside CI).

```
 D[9:0] -> data_path: input flops -> 3-to-7 decoder -> retiming flops
 CLK                                                        |
                                                            v
                    switch_driver: calibration override (park, dump) -> swing-limited drivers -> switch pairs
                                                                                         |        |
 IREF -> bias_mirror (FSTRIM) -> VBN, VCN -> source_array -> 15 cascoded segments -------+        |
                                 IBA, IBR, IBD  (unit_array, 7 trim DACs,             OUTS  DMPM, DMPB
                                                  keep-alive, half-step)               |        |
                                             cascode_bias: drain_hold on each cascode -> output cascode  dump cascodes
                                                                                  |          |
                                                                                IOUT     cal_sense -> VDUMP
                                                                                         (cross switch, 2 x 44 kOhm,
                                                                                          bypass, StrongARM, SR latch)
```

Each block is one SPICE subcircuit under cells/. The calibration controller steer_cal is synthesisable SystemVerilog (rtl/steer_cal.sv). The sine sequencer sine_seq (rtl/sine_seq.sv, doc/sequencer.rst) is synthesisable SystemVerilog too: it plays a sine at a programmed frequency and amplitude into the DAC at CLK, chooses the code that data_path takes (its own while SEQ_BUSY is high, D[9:0] otherwise), and is checked cycle by cycle against its Python reference (model/sequencer.py) in Icarus. steer_dac brings the calibration interface out as ports (TRIM[27:0], CAL_MODE, SEL[6:0], SWAP, BYPASS_N, STROBE, DECISION). In the calibration bench steer_cal drives them, co-simulated through d_cosim and Verilator, and the other benches drive them at static levels through kit buffer cells with every trim at code 8. The Python model (model/) takes its block figures from ngspice at each corner and seed and gives the calibrated DNL, INL and the SFDR of sines at 50 kHz, 234.4 kHz and 1.016 MHz over 1,000 mismatch draws. The datasheet for a designer who integrates the IP is doc/datasheet.md.

## Results

The whole circuit is signed off by `signoff run signoff/steer.toml`, and each drawn block alone by its own configuration: signoff/array.toml (the source array), signoff/switch_driver.toml (the switch row) and signoff/cascode_bias.toml (the cascodes and their gate amplifiers). tt is 1.8/3.3 V at 25 C, ss_cold is 1.62/2.97 V at 0 C with high resistors and capacitors, ff_hot is 1.98/3.63 V at 85 C with low ones. Mismatch is off except in the rows run over seeded samples.

Three blocks are drawn, and every whole-circuit bench simulates all three from their extractions: unit_array from its Magic extraction with each segment's parallel cells merged (build/extracted/unit_array_merged.spice, made by `make extracted`), and switch_driver and cascode_bias from Magic's flat extraction, which signoff writes itself (cells.spice in each run folder holds all three). bias_mirror, source_array's trim DACs, keep-alive and half-step cell, cal_sense, data_path and the harness's kit cells are simulated from their schematics, and the runs between blocks are estimated capacitors in steer_dac. signoff labels a row "extracted" only when every cell that its run simulates is extracted, so every row of signoff/steer.toml still reads "on the schematic" in signoff's own table. The Extracted column below names the drawn blocks that each run simulates from their extractions: "output path" is unit_array, switch_driver and cascode_bias. The figures are from the clean-clone CI run of commit f1425c5 (steer.toml 35 of 36 rows and 4 of 4 faults, dynamic_agreement open at ss_cold, sample 2; the other configurations SIGNOFF PASS). The clean-clone run of commit 5af15d5 ended the same way, and doc/datasheet.py wrote the same datasheet table from its values.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Extracted |
|---|---|---|---|---|---|---|
| Full-scale error before calibration, FSTRIM 16 (main_typ) | within +-1 % | 0.25 % | | | function | output path |
| Endpoint INL at 16 codes before calibration (main) | at most 1 LSB | 0.013 LSB | 0.021 LSB | 0.038 LSB | function | output path |
| Full-scale shift, IOUT 1.1 to 2.9 V (fs_shift) | at most 0.5 LSB | 0.0008 LSB | 0.002 LSB | 0.0008 LSB | compliance | output path |
| Highest switch, source or cascode-source node, five codes and calibration of unit 0 (node_max) | at most 1.75 V | 1.12 V | 1.08 V | 1.12 V | headroom | output path |
| Full-scale step settling to 0.5 LSB of the value 5 us on, worse direction (settling) | at most 60 ns | 38.9 ns | 54.6 ns | 38.0 ns | settling | output path |
| Largest error from 100 ns after a rising full-scale step to 5 us (tail, own row) | at most 0.1 LSB | 0.021 LSB | 0.044 LSB | 0.029 LSB | settling | output path |
| Code-0 current, IOUT 1.1 to 2.9 V (code0_current) | at most 125 nA | | | 56.1 nA | leakage | output path |
| Supply power, mid-scale codes at 10 MS/s (power) | at most 350 uW | 208 uW | | | power | output path |
| Comparator input for one trim step (trim_step) | at least 2 mV | 2.51 mV | 2.87 mV | 2.15 mV | sense | output path |
| Input rating less highest comparator input (input_rating) | at least 0 V | 1.70 V | 2.03 V | 1.37 V | sense | output path |
| Worst phase margin of the output drain_hold loop at nine codes and the dump loops at three (phase_margin) | at least 60 deg | 69.5 deg | 65.7 deg | 65.0 deg | stability | output path |
| Worst gain margin of the same loops (gain_margin) | at least 10 dB | 24.9 dB | 19.2 dB | 26.7 dB | stability | output path |
| Start-up of the switch drain from a supply ramp (startup) | at most 10 us | 1.84 us | 2.24 us | 1.37 us | startup | output path |
| Switch gate transition, all fourteen segments (switch_transition, own row) | at most 2 ns | 0.52 ns | 1.65 ns | 0.36 ns | switch_transition | output path |
| Switch gates' crossing above the off level (switch_crossing, own row) | at least 0 V | 0.264 V | 0.249 V | 0.297 V | switch_transition | output path |
| Leakage of a parked MSB unit into DMPM, every unit parked (park_leak, own row) | at most 2 nA | 0.0023 nA | 0.0015 nA | 0.090 nA | park | output path |
| OUTS capacitance with every output switch off and its loop opened (outs_cap, own row) | at most 0.15 pF | 0.122 pF | 0.132 pF | 0.114 pF | outs_cap | output path |
| Unit-cell current sigma over mean, 48 cells, seeds 1 and 2 (unit_sigma, own row) | at most 1.5 % | 1.07, 1.12 % | 1.10, 1.15 % | 0.99, 1.04 % | unit_sigma | none |
| Sense input 750 ns after an eight-step trim change (sense_settle, own row) | at most 0.1 step | 0.018 step | 0.058 step | 0.003 step | sense | output path |
| Differential sense noise while calibrating, a .noise estimate (sense_noise, own row) | at most 0.5 mV rms | 0.32 mV | 0.30 mV | 0.35 mV | sense_noise | output path |
| Comparator offset sigma, 30 seeded samples (comparator_offset, own row) | at most 2.5 mV | 1.76 mV | 1.57 mV | 2.06 mV | comparator_offset | none |
| Calibrated DNL, 99th percentile of 1,000 draws, seeds 1 and 2 (dnl) | at most 0.8 LSB | 0.301, 0.329 LSB | 0.309, 0.354 LSB | 0.288, 0.296 LSB | model | model, fed from output path runs |
| Calibrated INL, 99th percentile, seeds 1 and 2 (inl) | at most 1.5 LSB | 0.426, 0.411 LSB | 0.423, 0.415 LSB | 0.406, 0.416 LSB | model | model, fed from output path runs |
| DNL before trim, 99th percentile (dnl_untrimmed, reported) | 0.8 LSB | 0.533, 0.566 LSB | 0.545, 0.603 LSB | 0.536, 0.511 LSB | model | model, fed from output path runs |
| INL before trim, 99th percentile (inl_untrimmed, reported) | 1.5 LSB | 0.589, 0.595 LSB | 0.569, 0.617 LSB | 0.559, 0.559 LSB | model | model, fed from output path runs |
| SFDR of a 50 kHz full-scale sine, 1st percentile (sfdr_56, sfdr_60, stretch) | at least 56 and 60 dBc | 70.0, 69.8 dBc | 69.7, 69.7 dBc | 70.0, 70.0 dBc | model | model, fed from output path runs |
| SFDR of a 234.4 kHz full-scale sine, 1st percentile, seeds 1 and 2 (sfdr_234k, own row) | at least 60 dBc | 69.8, 69.6 dBc | 69.6, 69.7 dBc | 69.8, 69.8 dBc | model | model, step charge from its own runs |
| SFDR of a 1.016 MHz full-scale sine, 1st percentile, seeds 1 and 2 (sfdr_1m, own row) | at least 60 dBc | 67.4, 67.4 dBc | 66.0, 65.9 dBc | 66.3, 66.5 dBc | model | model, step charge from its own runs |
| Model against transistors at 16 codes, seeds 1 and 2 (agreement) | at most 0.25 LSB | 0.011, 0.017 LSB | 0.013, 0.029 LSB | 0.016, 0.015 LSB | agreement | output path |
| Model against transistors, average over each code period, seeds 1 and 2 (dynamic_agreement, own row, open) | at most 0.5 LSB | 0.203, 0.268 LSB | 0.339, 0.861 LSB | 0.192, 0.245 LSB | agreement | output path |
| Co-simulated code of unit 0 against the model, seeds 1 and 2 (calibration) | at most 1 step | 0, 0 | 0, 0 | 0, 0 | calibration | output path |
| Settled error of the co-simulated sine_seq playing 1.016 MHz through the whole circuit (sequencer, own row) | at most 0.5 LSB | 0.0072 LSB | 0.0147 LSB | 0.0164 LSB | sequencer | output path |
| Failed checks of the logic testbench, 294 units (logic_bench) | 0 | 0 | | | logic | RTL in Icarus |
| Cycles of sine_seq that differ from its reference, 9,245 cycles (seq_logic_bench, own row) | 0 | 0 | | | logic | RTL in Icarus |
| Unknown sine_seq outputs after reset (seq_logic_reset, own row) | 0 | 0 | | | logic | RTL in Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | logic | RTL in Icarus |
| Routing, DRC and antenna violations (flow_violations) | 0 | 0 | | | flow | OpenROAD, sky130hd |
| Worst setup and hold slack, slow and fast corners, 5% derate (flow_setup, flow_hold) | at least 0 ns | 27.93 ns, 0.074 ns | | | flow | OpenROAD, sky130hd |
| Largest MSB unit error against 126 binary cells, mismatch off (array: msb_error) | at most 0.25 LSB | 0.0001 LSB | 0.0001 LSB | 0.0001 LSB | array | unit_array (Magic's flat extraction) |
| Switch gate transition on the drawn switch row alone (switch_driver: switch_transition) | at most 2 ns | 0.52 ns | 1.66 ns | 0.36 ns | switch_transition | switch_driver |
| Worst drain_hold phase margin on the drawn cascodes alone (cascode_bias: phase_margin) | at least 60 deg | 68.9 deg | 67.9 deg | 67.4 deg | stability | cascode_bias |

Each drawn block passes KLayout's DRC deck (one thread) and Magic's full rules with no error, and LVS matches (doc/layout.rst). signoff's DRC does not report the implant enclosure of tap and diffusion (psd.5a, nsd.5a), so layout/implant_enclosure.py checks it, and a unit test requires it of all three blocks. The two block configurations simulate their one row on the block's own extraction, with the other blocks of the bench taken from their schematics by the deck's own includes. The planted layout fault msb_gate_detour, unit 6's gate wire strapped the length of the switch row, passes LVS and fails switch_transition at ss_cold. The OUTS wiring was budgeted at 35 fF before drawing. The drawn switch row carries 15.99 fF, the cascodes 13.80 fF, and 5 fF is estimated for the run between them. Each gate MIM sits behind a zero resistor, 4 kOhm in the dump loops, because the drawn array's drain wiring, about 0.56 pF on each MSB unit's common node, costs the loops phase near the crossing (doc/failures/cascode_bias-array-wiring-phase.md). The output loop's is 36 kOhm with its shunt, because at codes 1 to about 31 the output cascode's source pole meets the crossing (doc/failures/cascode_bias-low-code-phase.md).

The stability bench builds the output path as steer_dac does, with the drawn switch row and cal_sense, and opens each drain_hold loop at its sense input by double injection, a series voltage and a shunt current combined, so that the sense node keeps every load it has in the closed loop. It opens the output loop at codes 0, 1, 2, 3, 7, 15, 31, 512 and 1023 and the two dump loops at codes 0, 512 and 1023, and the rows hold the worst of the fifteen. The locked rows now name these cascode gate loops. The SFDR rows are judged by the model, from the sample averages of each record with the step charge that the model bench fits to its own block runs (model/dynamics.py). `make sine` (doc/sine.rst) plays full-scale sines at 50 kHz, 234.4 kHz and 1.016 MHz through the whole circuit with the output path extracted, outside CI, and doc/sine.rst sets the model's figures beside them. `make sine SOURCE=sequencer` plays the 1.016 MHz period from the co-simulated sine_seq instead. The agreement bench adds 12 codes of the 1.016 MHz record to its rising codes and holds the model's average load current over every code period to the transistors' (row dynamic_agreement); it runs the model bench's step run in its own run folder, with nominal devices, so that no bench reads another's results.

The sense_noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices make no noise in a transient run. Each changed block's shortest bench has also been run outside CI at six crossings of supply, temperature, process and passives (doc/crossings.rst). The calibration bench builds steer_cal with a wait of 16 CAL_CLK cycles (`make cosim`, variable COSIM_WAIT) in place of the product's 32, which rtl/steer_cal.sv keeps as the default of its parameter WAIT_CYCLES, so that the run stays short. 16 cycles cover the recovery of the bias after the units are parked (doc/calibration.rst). In this run the co-simulated code of unit 0 matched the model's at every corner and seed.

## Use

You need the tools that the project runs, on PATH: `signoff` (the project's sign-off command), ngspice 45, Magic, Netgen, KLayout with its Python module (in `$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Verilator with a C++ compiler, Python 3.11 or later, make, and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. signoff/array.toml, signoff/switch_driver.toml and signoff/cascode_bias.toml end `SIGNOFF PASS` today. signoff/steer.toml ends `SIGNOFF OPEN`, because the row dynamic_agreement fails at ss_cold, sample 2; it, one figure of the model against `make sine` and the sequencer's 70 dBc floor stand in signoff/pending with their reasons.

Install the Python packages that the project imports (its tests, benches, model, layout scripts and plots):

```
python3 -m pip install -r requirements.txt
```

Run the unit tests, draw the three blocks and extract the source array (`make gds`, `make extracted`), and run every sign-off configuration in signoff/ whole (this is the test command that CI runs):

```
make test
```

While designing, run one bench at one corner with `make sim BENCH=settling CORNER=ss_cold`, and a block bench with `signoff sim benches/blocks.toml mirror_block --corner tt`. Both simulate the drawn blocks from their extractions (run `make gds` first). With `--schematic` signoff simulates every block from its schematic, and switch_driver and cascode_bias then have no wiring inside them, because their estimated wire loads gave way to their extractions. `make convergence` reruns the settling, compliance and sense benches with reltol halved (at tt, or at the corner that CORNER names). `make crossings` runs each block's shortest bench at the corners that the specification's ranges allow beyond the three sign-off corners (doc/crossings.rst). `make sine` plays coherent full-scale sines at 50 kHz, 234.4 kHz and 1.016 MHz through the whole circuit at each corner, outside CI, and prints each one's SFDR and the residue of its sample averages after the best two-tap linear response to the codes (doc/sine.rst). `make flow` takes steer_cal and sine_seq, under the top steer_logic, through the stock OpenROAD flow on one thread, `make cosim` builds the Verilated controller for the calibration bench, and `make calibrate-all` co-simulates the calibration of all seven units at tt outside CI (doc/calibration.rst). `python3 doc/datasheet.py` writes the datasheet's table and plots from the last sign-off run, and `make picture` renders each drawn block into doc/.

CI runs `.ci/run`, which checks the tools, installs the requirements, runs `make test` and prints signoff/pending, the wall time and the CPU time of every run it started. On a clean clone of commit 9f304c5 on an 8-core machine, beside the shared folder as in CI, it passed 379 tests and exited 0 in 2,374 s of wall time and 212.9 minutes of CPU time (209.1 minutes user, 3.8 minutes system); on a clean clone of commit 5af15d5, with the same circuits and benches and an empty HOME, it took 2,732 s and 249.9 minutes (245.8 user, 4.2 system). That is more than the 180 minutes that a CI run may use on a 2-core machine, where 212.9 minutes would take about 106 minutes of wall time at best, close to CI's 120-minute stop, and it must come down before anything is added. signoff/array.toml, signoff/switch_driver.toml and signoff/cascode_bias.toml end with `SIGNOFF PASS`. signoff/steer.toml ends with `SIGNOFF OPEN`: 35 of its 36 rows pass, its four faults are caught, and dynamic_agreement fails at ss_cold, sample 2, as signoff/pending says. The clean-clone run of commit f1425c5, whose circuits and benches are the same as those of 5af15d5 (5af15d5 adds two psdm boxes to the switch row and a unit test), took 4,529 s and 378.7 minutes a day earlier on a machine of the same kind: each bench took 1.2 to 1.9 times as long there, so a run's cost moves by that much with the machine it lands on. The run of commit 743f908 took 2,463 s and 208.6 minutes. The largest costs to cut are the agreement bench's 2 ns step ceiling over its whole run, the model bench's step run, which both of its seeds repeat, and the fault trim_bits_exchanged, which reruns the model bench. signoff runs the benches side by side, one core each. The table holds each bench's time in seconds in the clean-clone run of 5af15d5, from the modification times of the first and last files in its run folder (symbolic links left out), summed over samples where a row has them, with the sums of the runs of f1425c5 and 743f908 beside it.

| Bench | tt | ss_cold | ff_hot | Sum | f1425c5 | 743f908 |
|---|---|---|---|---|---|---|
| agreement, 2 samples a corner | 1,277 | 1,308 | 1,245 | 3,831 | 5,685 | 3,354 |
| model, 2 samples a corner | 748 | 667 | 716 | 2,131 | 3,360 | 1,488 |
| calibration, 2 samples a corner | 418 | 397 | 430 | 1,245 | 1,703 | 1,074 |
| settling | 277 | 274 | 276 | 827 | 1,007 | 617 |
| function | 183 | 189 | 186 | 558 | 678 | 389 |
| compliance | 167 | 177 | 183 | 527 | 701 | 381 |
| headroom | 168 | 164 | 159 | 490 | 628 | 341 |
| startup | 154 | 168 | 155 | 477 | 603 | 357 |
| sequencer | 157 | 144 | 146 | 447 | 542 | 383 |
| flow (no corner), steer_cal and sine_seq as one top | 444 | | | 444 | 824 | 443 |
| comparator_offset, 30 samples a corner | 132 | 119 | 119 | 371 | 656 | 395 |
| switch_transition | 81 | 73 | 88 | 242 | 316 | 195 |
| power | 232 | | | 232 | 287 | 177 |
| sense | 83 | 73 | 74 | 231 | 276 | 177 |
| stability, double injection at nine codes | 47 | 76 | 64 | 187 | 289 | in the 55 below |
| leakage | | | 127 | 127 | 153 | 100 |
| sense_noise | 40 | 36 | 46 | 121 | 189 | 101 |
| park | 13 | 13 | 14 | 40 | 52 | 31 |
| outs_cap, unit_sigma, logic | 12 | 14 | 13 | 39 | 42 | 55, stability included |
| Planted faults diode_cell_count, trim_bits_exchanged, swap_xor_dropped and sine_sign_bit | | | | 825 wall | 1,718 wall | 906 wall |
| signoff/array.toml, spec and fault | | | | 29 wall | 44 wall | 27 wall |
| signoff/switch_driver.toml, spec and fault msb_gate_detour | | | | 136 wall | 231 wall | 142 wall |
| signoff/cascode_bias.toml, spec | | | | 45 wall | 96 wall | 14 wall |

The spec check of signoff/steer.toml took 1,615 s of wall time (2,318 s in the run of f1425c5). The per-bench times depend on which benches share the machine at the same moment, so a change of a few tens of seconds between two runs is within that spread.

What changed in cost, each timed at one corner before it was adopted:

| Change | Effect |
|---|---|
| the model's 30 comparator decks and its own .noise run | about 45 s of CPU time a model run at tt, against 15 s for the six-copy deck |
| the model's edge run of data_path and its step run of 114 codes | 25 s and 75 s at tt, alone, on the machine of commit 743f908 |
| the agreement bench's 12 codes at 10 MS/s, a 2 ns step ceiling and its own edge and step runs | about 7.5 min a sample at ss_cold side by side, against about 2.5 min before |
| make sine with three records, outside CI | 9,169 s of CPU time for the nine runs at commit d0742d4 (doc/sine.rst) |

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | Findings of the plan review and the runs that cover them |
| doc/datasheet.md | The datasheet: pins, operating conditions, electrical characteristics, calibration timing, typical curves |
| doc/convergence.rst | The halved-reltol runs of the settling, compliance, sense and agreement benches, and the solver and run lengths |
| doc/logic.rst | The calibration controller, its testbench, reset test and flow |
| doc/calibration.rst | The co-simulated calibration of steer_cal with the transistors |
| doc/layout.rst | The drawn blocks (unit_array in common centroid, switch_driver, cascode_bias), the OUTS wiring budget, their checks and extracted results |
| doc/sense_filter.rst | The sense filter capacitors, their settling and noise, and the comparator offset runs |
| doc/crossings.rst | Each block's shortest bench at six crossings of supply, temperature, process and passives |
| doc/sine.rst | The transistor sines of `make sine`, their SFDR and two-tap residue, and the 50 kHz record before and after the drains were held |
| doc/failures/ | One note for each design failure met, with its cause and fix |
