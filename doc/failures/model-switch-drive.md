# The model's step run drove the switches through kit buffers

## What failed

The first step-charge runs of the model bench drove switch_driver's inputs from PWL sources through kit buffers (sky130_fd_sc_hd__buf_2), as the model's output run does. Run on the 1.016 MHz and 234.4 kHz records of `make sine` (nominal devices, every analog block but data_path, extracted output path), that block run gave a larger dynamic error than the whole circuit, whose codes come through data_path's retiming flops.

| Corner | Record | Residue, buffers | Residue, data_path | Residue, `make sine` |
|---|---|---|---|---|
| tt | 1.016 MHz | -70.2 dBc, 0.191 LSB rms | -72.1 dBc, 0.176 LSB rms | -72.1 dBc, 0.176 LSB rms |
| tt | 234.4 kHz | -79.1 dBc | -82.5 dBc | -82.5 dBc |
| ss_cold | 1.016 MHz | -65.4 dBc | -69.5 dBc | -69.6 dBc |
| ss_cold | 234.4 kHz | -71.8 dBc | -75.3 dBc | -75.3 dBc |

With data_path in the block run, the residue of every sample agreed with the whole circuit's to 0.006 LSB rms at tt. A model fitted to the buffer-driven run could not come within 2 dB of the transistors, however its step charge was shaped.

## Cause

The charge of a step depends on when each switch gate moves against the others. The retiming flops (sky130_fd_sc_hd__dfxtp_2) put their outputs up about 740 ps and down about 714 ps after the clock edge at tt, the falling edge twice as fast as the rising one. The buffers put every edge at one time with their own shapes.

## Fix

data_path itself costs about six times the simulation time of the analog blocks (48 against 8.7 s of CPU time a microsecond of circuit at tt), so the step run keeps PWL sources at the switch inputs. A short run of data_path alone (`edges` in benches/model.py) measures the delay and the 20 to 80 % time of the rising and the falling outputs at the bench's corner, and the step run gives each switch input edges of that delay and slope. On the two records at tt this block run leaves a residue within 0.034 LSB rms of the whole circuit's (-72.3 against -72.1 dBc at 1.016 MHz, -83.6 against -82.5 dBc at 234.4 kHz). At ss_cold it gives -77.4 dBc at 234.4 kHz against -75.3 dBc, so some of the model's miss there comes from the PWL edges (doc/sine.rst).

The runs were made outside the project at tt and ss_cold with nominal devices, from the netlists of the model bench's run folders.
