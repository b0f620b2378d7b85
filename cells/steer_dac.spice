* steer_dac
.subckt steer_dac IOUT VDUMP IREF FSTRIM0 FSTRIM1 FSTRIM2 FSTRIM3 FSTRIM4 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 CAL_MODE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SWAP BYPASS_N STROBE DECISION VDDA VDDD VDDH VSS

* bias
xbias IREF FSTRIM4 FSTRIM3 FSTRIM2 FSTRIM1 FSTRIM0 CAL_MODE VBN VCN IBA IBR IBD VDDA VSS bias_mirror

* sources
xsrc VBN VCN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 CAL_MODE CM0 CM1 CM2 CM3 CM4 CM5 CM6 CB0 CB1 CB2 CB3 CB4 CB5 CB6 OUTS DMPB VDDA VSS source_array

* data path and switches
xdata D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 CLK TM0 TM1 TM2 TM3 TM4 TM5 TM6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDDD VSS data_path
xswitch TM0 TM1 TM2 TM3 TM4 TM5 TM6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 CAL_MODE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CM0 CM1 CM2 CM3 CM4 CM5 CM6 CB0 CB1 CB2 CB3 CB4 CB5 CB6 OUTS DMPM DMPB IBD VDDA VSS switch_driver

* cascodes and their gate amplifiers
xcasc OUTS DMPM DMPB IOUT DRM DRB OUTS DMPM DMPB CAL_MODE IBA IBR VDDA VDDH VSS cascode_bias

* calibration sense
xsense DRM DRB VDUMP SWAP BYPASS_N STROBE DECISION VDDA VDDH VSS cal_sense

* wire loads
* Runs between blocks, until steer_dac is drawn. Each drawn block's own wiring comes from its extraction.
cw_outs OUTS VSS 5f $ switch row to the output cascode and its amplifier
cw_dmpm DMPM VSS 5f
cw_dmpb DMPB VSS 5f
cw_ibd IBD VSS 10f
cw_drm DRM VSS 20f
cw_drb DRB VSS 20f
cw_cal_mode CAL_MODE VSS 30f
.ends steer_dac
