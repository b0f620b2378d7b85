# lagoon-steer

lagoon-steer is a 10-bit segmented current-steering sink DAC on SKY130 for the bioimpedance excitation path of a wearable chip. Three MSBs drive seven thermometer units of 128 LSB and seven LSBs drive binary sources of 1 to 64 LSB, with a 250 nA LSB and 255.75 uA full scale into IOUT. Every source is an nfet_01v8 cell with its own cascode, steered by a differential nfet_01v8 pair.

The switch drains meet thick-oxide nfet_g5v0d10v5 cascodes on the output and on the two dump buses. Each cascode's gate is driven by its own amplifier, drain_hold, which holds the cascode's source at 4/9 of VDDA (0.80 V) at every current from the keep-alive to full scale. A segment's common node therefore sits at the same voltage whichever side it is steered to, so a code step moves no charge through the switches and kicks no bias. Each drain_hold has a slew boost, an unbalanced second pair that adds current only when its source is about 100 mV off, so a full-scale step settles while the loops keep over 60 degrees of phase margin. No clamp touches the switch or source nodes, so no clamp leakage reaches IOUT, and every switch, source and cascode-source node stays below 1.75 V while IOUT swings from 0 to 3.63 V. At start-up a StrongARM comparator on two 44 kOhm res_high_po loads compares each MSB unit with the binary sum plus one LSB and sets the unit's 4-bit trim.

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

Each block is one SPICE subcircuit under cells/. The calibration controller steer_cal is synthesisable SystemVerilog (rtl/steer_cal.sv). steer_dac brings the calibration interface out as ports (TRIM[27:0], CAL_MODE, SEL[6:0], SWAP, BYPASS_N, STROBE, DECISION). In the calibration bench steer_cal drives them, co-simulated through d_cosim and Verilator, and the other benches drive them at static levels through kit buffer cells with every trim at code 8. The Python model (model/) takes its block figures from ngspice at each corner and seed and gives the calibrated DNL, INL and SFDR over 1,000 mismatch draws. The datasheet for a designer who integrates the IP is doc/datasheet.md.

## Results

The whole circuit is signed off by `signoff run signoff/steer.toml`, and the drawn source array alone by `signoff run signoff/array.toml`. tt is 1.8/3.3 V at 25 C, ss_cold is 1.62/2.97 V at 0 C with high resistors and capacitors, ff_hot is 1.98/3.63 V at 85 C with low ones. Mismatch is off except in the rows run over seeded samples (unit_sigma, comparator_offset).

Every whole-circuit run simulates unit_array, the drawn source array, from its Magic extraction with each segment's parallel cells merged (build/extracted/unit_array_merged.spice, made by `make extracted`), and every other block from its schematic with estimated wire loads. signoff's own table labels these rows "on the schematic", although the netlist of each run (cells.spice in its folder) holds the extracted unit_array. The figures below are from the clean-clone CI run of the configurations as committed.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Full-scale error before calibration, FSTRIM 16 (main_typ) | within +-1 % | 0.23 % | | | function | array extracted |
| Endpoint INL at 16 codes before calibration (main) | at most 1 LSB | 0.16 LSB | 0.08 LSB | 0.27 LSB | function | array extracted |
| Full-scale shift, IOUT 1.1 to 2.9 V (fs_shift) | at most 0.5 LSB | 0.019 LSB | 0.013 LSB | 0.026 LSB | compliance | array extracted |
| Highest switch, source or cascode-source node, five codes and calibration of unit 0 (node_max) | at most 1.75 V | 1.19 V | 1.10 V | 1.32 V | headroom | array extracted |
| Full-scale step settling to 0.5 LSB, worse direction (settling) | at most 60 ns | 46.7 ns | 52.6 ns | 47.8 ns | settling | array extracted |
| Code-0 current, IOUT 1.1 to 2.9 V (code0_current) | at most 125 nA | | | 56.2 nA | leakage | array extracted |
| Supply power, mid-scale codes at 10 MS/s (power) | at most 350 uW | 69.1 uW | | | power | array extracted |
| Comparator input for one trim step (trim_step) | at least 2 mV | 2.51 mV | 2.87 mV | 2.15 mV | sense | array extracted |
| Input rating less highest comparator input (input_rating) | at least 0 V | 1.70 V | 2.03 V | 1.37 V | sense | array extracted |
| Replica loop phase margin (phase_margin) | at least 60 deg | 87.9 deg | 88.3 deg | 87.6 deg | stability | array extracted |
| Replica loop gain margin (gain_margin) | at least 10 dB | 40.4 dB | 41.8 dB | 38.3 dB | stability | array extracted |
| Start-up of the switch drain from a supply ramp (startup) | at most 10 us | 3.29 us | 3.88 us | 2.54 us | startup | array extracted |
| Leakage of a parked MSB unit into DMPM (park_leak, own row) | at most 2 nA | 0.001 nA | 0.00004 nA | 0.13 nA | park | array extracted |
| OUTS capacitance with every output switch off (outs_cap, own row) | at most 0.15 pF | 0.102 pF | 0.107 pF | 0.094 pF | outs_cap | array extracted |
| Unit-cell current sigma over mean, 48 cells, seeds 1 and 2 (unit_sigma, own row) | at most 1.5 % | 1.07, 1.12 % | 1.10, 1.15 % | 0.99, 1.04 % | unit_sigma | schematic cells |
| Sense input 750 ns after an eight-step trim change (sense_settle, own row) | at most 0.1 step | 0.019 step | 0.059 step | 0.004 step | sense | array extracted |
| Differential sense noise while calibrating, a .noise estimate (sense_noise, own row) | at most 0.5 mV rms | 0.31 mV | 0.30 mV | 0.32 mV | sense_noise | array extracted |
| Comparator offset sigma, 30 seeded samples (comparator_offset, own row) | at most 2.5 mV | 1.76 mV | 1.57 mV | 2.06 mV | comparator_offset | schematic |
| Calibrated DNL, 99th percentile of 1,000 draws, seeds 1 and 2 (dnl) | at most 0.8 LSB | 0.302, 0.329 LSB | 0.309, 0.354 LSB | 0.289, 0.296 LSB | model | model |
| Calibrated INL, 99th percentile, seeds 1 and 2 (inl) | at most 1.5 LSB | 0.411, 0.429 LSB | 0.439, 0.417 LSB | 0.416, 0.411 LSB | model | model |
| DNL before trim, 99th percentile (dnl_untrimmed, reported) | 0.8 LSB | 0.533, 0.566 LSB | 0.545, 0.603 LSB | 0.536, 0.511 LSB | model | model |
| INL before trim, 99th percentile (inl_untrimmed, reported) | 1.5 LSB | 0.590, 0.595 LSB | 0.569, 0.617 LSB | 0.558, 0.560 LSB | model | model |
| SFDR of a 50 kHz full-scale sine, 1st percentile (sfdr_56, sfdr_60, stretch) | at least 56 and 60 dBc | 69.9, 69.7 dBc | 69.7, 69.7 dBc | 69.7, 69.9 dBc | model | model |
| Model against transistors at 16 codes, seeds 1 and 2 (agreement) | at most 0.25 LSB | 0.221, 0.181 LSB | **0.352**, 0.079 LSB | **0.377**, **0.297** LSB | agreement | array extracted |
| Co-simulated code of unit 0 against the model, seeds 1 and 2 (calibration) | at most 1 step | 0, 0 | 0, 1 | 0, 0 | calibration | array extracted |
| Failed checks of the logic testbench, 294 units (logic_bench) | 0 | 0 | | | logic | RTL in Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | logic | RTL in Icarus |
| Routing, DRC and antenna violations (flow_violations) | 0 | 0 | | | flow | OpenROAD, sky130hd |
| Worst setup and hold slack, slow and fast corners, 5% derate (flow_setup, flow_hold) | at least 0 ns | 49.98 ns, 0.122 ns | | | flow | OpenROAD, sky130hd |
| Largest MSB unit error against 126 binary cells, mismatch off (array: msb_error) | at most 0.25 LSB | 0.0001 LSB | 0.0001 LSB | 0.0002 LSB | array | Magic's flat extraction |

The drawn array passes KLayout's DRC deck and Magic's full rules with no error, and LVS matches (doc/layout.rst). At tt the merged and the flat extraction give the same fs_shift (0.0192 LSB) and settling within 0.01 ns (46.739 and 46.733 ns), while the flat netlist costs two to three times the CPU time. The sense_noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices make no noise in a transient run. Each block's shortest bench has also been run outside CI at six crossings of supply, temperature, process and passives (doc/crossings.rst), and every one met its limit.

The agreement row misses its limit at ss_cold and ff_hot. After a code step that switches many segments, the bias of the array recovers over about a microsecond, and each code is read 50 ns after it arrives (doc/failures/agreement-bias-kick.md). The row stands in signoff/pending with its figures, and CI prints that list. The calibration bench builds steer_cal with a wait of 16 CAL_CLK cycles (`make cosim`, variable COSIM_WAIT) in place of the product's 32, which rtl/steer_cal.sv keeps as the default of its parameter WAIT_CYCLES, so that the run stays short. 16 cycles cover the recovery of the bias after the units are parked (doc/calibration.rst).

## Use

You need the tools that the project runs, on PATH: `signoff` (the project's sign-off command), ngspice 45, Magic, Netgen, KLayout with its Python module (in `$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Verilator with a C++ compiler, Python 3.11 or later with numpy, make, and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today signoff/array.toml ends `SIGNOFF PASS`, and signoff/steer.toml ends `SIGNOFF OPEN`, because the agreement row in signoff/pending is still open.

Set up the Python test requirements:

```
python3 -m pip install -r requirements.txt
```

Run the unit tests, draw and extract the source array (`make gds`, `make extracted`), and run both sign-off configurations whole (this is the test command that CI runs):

```
make test
```

While designing, run one bench at one corner with `make sim BENCH=settling CORNER=ss_cold`, and a block bench with `signoff sim benches/blocks.toml mirror_block --corner tt`. `make convergence` reruns the settling, compliance and sense benches with reltol halved (at tt, or at the corner that CORNER names). `make crossings` runs each block's shortest bench at the corners that the specification's ranges allow beyond the three sign-off corners (doc/crossings.rst). `make flow` takes steer_cal through the stock OpenROAD flow on one thread, `make cosim` builds the Verilated controller for the calibration bench, and `make calibrate-all` co-simulates the calibration of all seven units at tt outside CI (doc/calibration.rst). `python3 doc/datasheet.py` writes the datasheet's table and plots from the last sign-off run (it needs matplotlib).

CI runs `.ci/run`, which checks the tools, installs the requirements, runs `make test` and prints signoff/pending, the wall time and the CPU time of every run it started. On a clean clone on an 8-core machine it took 1,350 s of wall time and 153 minutes of CPU time (150.2 minutes user, 2.4 minutes system), within the 180 minutes that a CI run may use on a 2-core machine. signoff runs the benches side by side, one core each. The table holds each bench's time in seconds in that run, from the modification times of the first and last files in its run folder, summed over samples where a row has them. The whole-circuit transients use KLU and runs of the least length that their figures need (doc/convergence.rst); before that change CI took 200 minutes.

| Bench | tt | ss_cold | ff_hot | Sum |
|---|---|---|---|---|
| calibration, 2 samples a corner | 480 | 445 | 443 | 1,368 |
| agreement, 2 samples a corner | 474 | 458 | 434 | 1,367 |
| settling | 322 | 360 | 321 | 1,003 |
| compliance | 219 | 225 | 196 | 640 |
| function | 202 | 226 | 200 | 629 |
| model, 2 samples a corner | 194 | 198 | 193 | 585 |
| comparator_offset, 30 samples a corner | 200 | 196 | 178 | 574 |
| headroom | 187 | 200 | 181 | 568 |
| startup | 180 | 190 | 186 | 555 |
| sense | 95 | 89 | 90 | 275 |
| power | 255 | | | 255 |
| flow (no corner) | 252 | | | 252 |
| leakage | | | 129 | 129 |
| sense_noise | 36 | 37 | 40 | 113 |
| park | 23 | 29 | 25 | 76 |
| outs_cap, stability, unit_sigma, logic | 15 | 19 | 17 | 51 |
| Planted faults diode_cell_count, trim_bits_exchanged and swap_xor_dropped | | | | 218 wall |
| signoff/array.toml whole, fault included | | | | about 60 wall |

The spec check of signoff/steer.toml took 1,062 s of wall time and its three faults 218 s. Every whole-circuit bench simulates the merged extraction of the array. Magic's flat extraction would cost two to three times as much (doc/layout.rst).

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | Findings of the plan review and the runs that cover them |
| doc/datasheet.md | The datasheet: pins, operating conditions, electrical characteristics, calibration timing, typical curves |
| doc/convergence.rst | The halved-reltol runs of the settling, compliance, sense and agreement benches, and the solver and run lengths |
| doc/logic.rst | The calibration controller, its testbench, reset test and flow |
| doc/calibration.rst | The co-simulated calibration of steer_cal with the transistors |
| doc/layout.rst | The common-centroid layout of unit_array, its map, checks and extracted results |
| doc/sense_filter.rst | The sense filter capacitors, their settling and noise, and the comparator offset runs |
| doc/crossings.rst | Each block's shortest bench at six crossings of supply, temperature, process and passives |
| doc/failures/ | One note for each design failure met, with its cause and fix |
