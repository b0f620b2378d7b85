* seq_logic
* sine_seq through d_cosim, with its bridges. The model seq_core (d_cosim) and the bridge models
* to_logic and from_logic are defined by the deck that instantiates this.
.subckt seq_logic CLK RST_N SEQ_EN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 SEQ_BUSY

* inputs
abridge_in [CLK RST_N SEQ_EN] [d_clk d_rst_n d_seq_en] to_logic

* sequencer
* The pins follow the port order of the Verilated header: inputs[2:0], then outputs[10:0], each from its MSB.
acore [d_seq_en d_rst_n d_clk] [d_busy d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] seq_core

* outputs
abridge_out [d_d0 d_d1 d_d2 d_d3 d_d4 d_d5 d_d6 d_d7 d_d8 d_d9 d_busy]
+ [D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 SEQ_BUSY] from_logic
.ends seq_logic
