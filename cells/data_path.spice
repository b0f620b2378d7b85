* data_path
.subckt data_path D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 CLK TM0 TM1 TM2 TM3 TM4 TM5 TM6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDDD VSS

* clock tree
xckin CLK VSS VSS VDDD VDDD CKI sky130_fd_sc_hd__clkbuf_2
xckin_flops CKI VSS VSS VDDD VDDD CKA sky130_fd_sc_hd__clkbuf_4
xckin_retime CKI VSS VSS VDDD VDDD CKR sky130_fd_sc_hd__clkbuf_4

* input flops
xin0 CKA D0 VSS VSS VDDD VDDD Q0 sky130_fd_sc_hd__dfxtp_1
xin1 CKA D1 VSS VSS VDDD VDDD Q1 sky130_fd_sc_hd__dfxtp_1
xin2 CKA D2 VSS VSS VDDD VDDD Q2 sky130_fd_sc_hd__dfxtp_1
xin3 CKA D3 VSS VSS VDDD VDDD Q3 sky130_fd_sc_hd__dfxtp_1
xin4 CKA D4 VSS VSS VDDD VDDD Q4 sky130_fd_sc_hd__dfxtp_1
xin5 CKA D5 VSS VSS VDDD VDDD Q5 sky130_fd_sc_hd__dfxtp_1
xin6 CKA D6 VSS VSS VDDD VDDD Q6 sky130_fd_sc_hd__dfxtp_1
xin7 CKA D7 VSS VSS VDDD VDDD Q7 sky130_fd_sc_hd__dfxtp_1
xin8 CKA D8 VSS VSS VDDD VDDD Q8 sky130_fd_sc_hd__dfxtp_1
xin9 CKA D9 VSS VSS VDDD VDDD Q9 sky130_fd_sc_hd__dfxtp_1

* thermometer decoder
xdec0 Q9 Q8 Q7 VSS VSS VDDD VDDD T0 sky130_fd_sc_hd__or3_1
xdec1 Q9 Q8 VSS VSS VDDD VDDD T1 sky130_fd_sc_hd__or2_1
xdec2 Q8 Q7 Q9 VSS VSS VDDD VDDD T2 sky130_fd_sc_hd__a21o_1
xdec3 Q9 VSS VSS VDDD VDDD T3 sky130_fd_sc_hd__buf_1
xdec4 Q8 Q7 Q9 VSS VSS VDDD VDDD T4 sky130_fd_sc_hd__o21a_1
xdec5 Q9 Q8 VSS VSS VDDD VDDD T5 sky130_fd_sc_hd__and2_1
xdec6 Q9 Q8 Q7 VSS VSS VDDD VDDD T6 sky130_fd_sc_hd__and3_1

* binary delay match
* Each binary bit passes one buffer, so its path to the retiming flop is no shorter than a decoder output's and
* hold at the retiming flops is met with margin.
xbm0 Q0 VSS VSS VDDD VDDD B0 sky130_fd_sc_hd__buf_1
xbm1 Q1 VSS VSS VDDD VDDD B1 sky130_fd_sc_hd__buf_1
xbm2 Q2 VSS VSS VDDD VDDD B2 sky130_fd_sc_hd__buf_1
xbm3 Q3 VSS VSS VDDD VDDD B3 sky130_fd_sc_hd__buf_1
xbm4 Q4 VSS VSS VDDD VDDD B4 sky130_fd_sc_hd__buf_1
xbm5 Q5 VSS VSS VDDD VDDD B5 sky130_fd_sc_hd__buf_1
xbm6 Q6 VSS VSS VDDD VDDD B6 sky130_fd_sc_hd__buf_1

* retiming flops
xrm0 CKR T0 VSS VSS VDDD VDDD TM0 sky130_fd_sc_hd__dfxtp_2
xrm1 CKR T1 VSS VSS VDDD VDDD TM1 sky130_fd_sc_hd__dfxtp_2
xrm2 CKR T2 VSS VSS VDDD VDDD TM2 sky130_fd_sc_hd__dfxtp_2
xrm3 CKR T3 VSS VSS VDDD VDDD TM3 sky130_fd_sc_hd__dfxtp_2
xrm4 CKR T4 VSS VSS VDDD VDDD TM4 sky130_fd_sc_hd__dfxtp_2
xrm5 CKR T5 VSS VSS VDDD VDDD TM5 sky130_fd_sc_hd__dfxtp_2
xrm6 CKR T6 VSS VSS VDDD VDDD TM6 sky130_fd_sc_hd__dfxtp_2
xrb0 CKR B0 VSS VSS VDDD VDDD TB0 sky130_fd_sc_hd__dfxtp_2
xrb1 CKR B1 VSS VSS VDDD VDDD TB1 sky130_fd_sc_hd__dfxtp_2
xrb2 CKR B2 VSS VSS VDDD VDDD TB2 sky130_fd_sc_hd__dfxtp_2
xrb3 CKR B3 VSS VSS VDDD VDDD TB3 sky130_fd_sc_hd__dfxtp_2
xrb4 CKR B4 VSS VSS VDDD VDDD TB4 sky130_fd_sc_hd__dfxtp_2
xrb5 CKR B5 VSS VSS VDDD VDDD TB5 sky130_fd_sc_hd__dfxtp_2
xrb6 CKR B6 VSS VSS VDDD VDDD TB6 sky130_fd_sc_hd__dfxtp_2

* wire loads
cw_cki CKI VSS 8f
cw_cka CKA VSS 15f
cw_ckr CKR VSS 20f
cw_q0 Q0 VSS 3f
cw_q1 Q1 VSS 3f
cw_q2 Q2 VSS 3f
cw_q3 Q3 VSS 3f
cw_q4 Q4 VSS 3f
cw_q5 Q5 VSS 3f
cw_q6 Q6 VSS 3f
cw_q7 Q7 VSS 3f
cw_q8 Q8 VSS 3f
cw_q9 Q9 VSS 3f
cw_tm0 TM0 VSS 10f
cw_tm1 TM1 VSS 10f
cw_tm2 TM2 VSS 10f
cw_tm3 TM3 VSS 10f
cw_tm4 TM4 VSS 10f
cw_tm5 TM5 VSS 10f
cw_tm6 TM6 VSS 10f
cw_tb0 TB0 VSS 10f
cw_tb1 TB1 VSS 10f
cw_tb2 TB2 VSS 10f
cw_tb3 TB3 VSS 10f
cw_tb4 TB4 VSS 10f
cw_tb5 TB5 VSS 10f
cw_tb6 TB6 VSS 10f
.ends data_path
