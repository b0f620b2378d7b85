* cal_logic
* steer_cal through d_cosim, with its bridges. The model steer_logic (d_cosim) and the bridge models
* to_logic and from_logic are defined by the deck that instantiates this.
.subckt cal_logic CAL_CLK RST_N DECISION T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CAL_MODE SWAP
+ BYPASS_N STROBE CAL_DONE

* inputs
abridge_in [CAL_CLK RST_N DECISION] [d_cal_clk d_rst_n d_decision] to_logic

* logic
* The pins follow the port order of the Verilated header: inputs[2:0] from its MSB, then
* controls[11:0] and trim[27:0], each from its MSB.
acore [d_decision d_rst_n d_cal_clk] [d_cal_done d_strobe d_bypass_n d_swap d_cal_mode
+ d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ steer_logic

* outputs
abridge_out
+ [d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_cal_mode d_swap d_bypass_n d_strobe d_cal_done]
+ [T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CAL_MODE SWAP BYPASS_N STROBE CAL_DONE]
+ from_logic
.ends cal_logic
