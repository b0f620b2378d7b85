* steer_dac bench harness with every trim driven
.subckt steer_harness_trim IOUT VDUMP VDDA VDDD VDDH VDRV VSS
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RCLK RFS0 RFS1 RFS2 RFS3 RFS4
+ RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9 RT10 RT11 RT12 RT13 RT14 RT15 RT16 RT17 RT18 RT19 RT20 RT21 RT22 RT23 RT24 RT25 RT26 RT27
+ RCAL RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSWAP RBYP RSTB DECISION

* reference current
* 10 uA with 100 MOhm across it, as from a cascoded PMOS reference. It is fed from VDRV so that power
* excludes it, and it rises with VDRV so that a supply ramp brings it up too.
breference VDRV IREF i = 10u*min(1, max(0, v(VDRV)/1.5))
rreference VDRV IREF 100meg

* input drivers
* Every digital input is driven by a kit buffer on VDRV, so edges and source impedance are real and the
* drivers' power stays out of the DAC's.
xbd0 RD0 VSS VSS VDRV VDRV D0 sky130_fd_sc_hd__buf_2
xbd1 RD1 VSS VSS VDRV VDRV D1 sky130_fd_sc_hd__buf_2
xbd2 RD2 VSS VSS VDRV VDRV D2 sky130_fd_sc_hd__buf_2
xbd3 RD3 VSS VSS VDRV VDRV D3 sky130_fd_sc_hd__buf_2
xbd4 RD4 VSS VSS VDRV VDRV D4 sky130_fd_sc_hd__buf_2
xbd5 RD5 VSS VSS VDRV VDRV D5 sky130_fd_sc_hd__buf_2
xbd6 RD6 VSS VSS VDRV VDRV D6 sky130_fd_sc_hd__buf_2
xbd7 RD7 VSS VSS VDRV VDRV D7 sky130_fd_sc_hd__buf_2
xbd8 RD8 VSS VSS VDRV VDRV D8 sky130_fd_sc_hd__buf_2
xbd9 RD9 VSS VSS VDRV VDRV D9 sky130_fd_sc_hd__buf_2
xbclk RCLK VSS VSS VDRV VDRV CLK sky130_fd_sc_hd__clkbuf_4
xbfs0 RFS0 VSS VSS VDRV VDRV FS0 sky130_fd_sc_hd__buf_2
xbfs1 RFS1 VSS VSS VDRV VDRV FS1 sky130_fd_sc_hd__buf_2
xbfs2 RFS2 VSS VSS VDRV VDRV FS2 sky130_fd_sc_hd__buf_2
xbfs3 RFS3 VSS VSS VDRV VDRV FS3 sky130_fd_sc_hd__buf_2
xbfs4 RFS4 VSS VSS VDRV VDRV FS4 sky130_fd_sc_hd__buf_2
xbt0 RT0 VSS VSS VDRV VDRV T0 sky130_fd_sc_hd__buf_2
xbt1 RT1 VSS VSS VDRV VDRV T1 sky130_fd_sc_hd__buf_2
xbt2 RT2 VSS VSS VDRV VDRV T2 sky130_fd_sc_hd__buf_2
xbt3 RT3 VSS VSS VDRV VDRV T3 sky130_fd_sc_hd__buf_2
xbcal RCAL VSS VSS VDRV VDRV CAL sky130_fd_sc_hd__buf_2
xbsel0 RSEL0 VSS VSS VDRV VDRV SEL0 sky130_fd_sc_hd__buf_2
xbsel1 RSEL1 VSS VSS VDRV VDRV SEL1 sky130_fd_sc_hd__buf_2
xbsel2 RSEL2 VSS VSS VDRV VDRV SEL2 sky130_fd_sc_hd__buf_2
xbsel3 RSEL3 VSS VSS VDRV VDRV SEL3 sky130_fd_sc_hd__buf_2
xbsel4 RSEL4 VSS VSS VDRV VDRV SEL4 sky130_fd_sc_hd__buf_2
xbsel5 RSEL5 VSS VSS VDRV VDRV SEL5 sky130_fd_sc_hd__buf_2
xbsel6 RSEL6 VSS VSS VDRV VDRV SEL6 sky130_fd_sc_hd__buf_2
xbswap RSWAP VSS VSS VDRV VDRV SWAP sky130_fd_sc_hd__buf_2
xbbyp RBYP VSS VSS VDRV VDRV BYP sky130_fd_sc_hd__buf_2
xbstb RSTB VSS VSS VDRV VDRV STB sky130_fd_sc_hd__buf_2

* tie cell
* It drives nothing here. It stays so that the DUT's mismatch draw is that of steer_harness.
xtie VSS VSS VDRV VDRV TIEHI TIELO sky130_fd_sc_hd__conb_1

* device under test
xdut IOUT VDUMP IREF FS0 FS1 FS2 FS3 FS4 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 CLK
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27
+ CAL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SWAP BYP STB DECISION VDDA VDDD VDDH VSS steer_dac

* decision load
xdload DECISION VSS VSS VDRV VDRV DECISION_LOAD sky130_fd_sc_hd__buf_1

* trims of units 1 to 6
* These follow the DUT for the same reason.
xbt4 RT4 VSS VSS VDRV VDRV T4 sky130_fd_sc_hd__buf_2
xbt5 RT5 VSS VSS VDRV VDRV T5 sky130_fd_sc_hd__buf_2
xbt6 RT6 VSS VSS VDRV VDRV T6 sky130_fd_sc_hd__buf_2
xbt7 RT7 VSS VSS VDRV VDRV T7 sky130_fd_sc_hd__buf_2
xbt8 RT8 VSS VSS VDRV VDRV T8 sky130_fd_sc_hd__buf_2
xbt9 RT9 VSS VSS VDRV VDRV T9 sky130_fd_sc_hd__buf_2
xbt10 RT10 VSS VSS VDRV VDRV T10 sky130_fd_sc_hd__buf_2
xbt11 RT11 VSS VSS VDRV VDRV T11 sky130_fd_sc_hd__buf_2
xbt12 RT12 VSS VSS VDRV VDRV T12 sky130_fd_sc_hd__buf_2
xbt13 RT13 VSS VSS VDRV VDRV T13 sky130_fd_sc_hd__buf_2
xbt14 RT14 VSS VSS VDRV VDRV T14 sky130_fd_sc_hd__buf_2
xbt15 RT15 VSS VSS VDRV VDRV T15 sky130_fd_sc_hd__buf_2
xbt16 RT16 VSS VSS VDRV VDRV T16 sky130_fd_sc_hd__buf_2
xbt17 RT17 VSS VSS VDRV VDRV T17 sky130_fd_sc_hd__buf_2
xbt18 RT18 VSS VSS VDRV VDRV T18 sky130_fd_sc_hd__buf_2
xbt19 RT19 VSS VSS VDRV VDRV T19 sky130_fd_sc_hd__buf_2
xbt20 RT20 VSS VSS VDRV VDRV T20 sky130_fd_sc_hd__buf_2
xbt21 RT21 VSS VSS VDRV VDRV T21 sky130_fd_sc_hd__buf_2
xbt22 RT22 VSS VSS VDRV VDRV T22 sky130_fd_sc_hd__buf_2
xbt23 RT23 VSS VSS VDRV VDRV T23 sky130_fd_sc_hd__buf_2
xbt24 RT24 VSS VSS VDRV VDRV T24 sky130_fd_sc_hd__buf_2
xbt25 RT25 VSS VSS VDRV VDRV T25 sky130_fd_sc_hd__buf_2
xbt26 RT26 VSS VSS VDRV VDRV T26 sky130_fd_sc_hd__buf_2
xbt27 RT27 VSS VSS VDRV VDRV T27 sky130_fd_sc_hd__buf_2
.ends steer_harness_trim
