// port check for the sequencer's d_cosim bridges
// Same ports as sine_seq_cosim. Each CLK edge moves a single high bit along the outputs, RST_N low
// clears them, and SEQ_EN high inverts them, so the analog side can tell each pin apart.
module walk_seq (
  input  logic [2:0]  inputs,   // {seq_en, rst_n, clk}
  output logic [10:0] outputs
);

  logic [3:0] position;

  always_ff @(posedge inputs[0] or negedge inputs[1])
    if (!inputs[1]) position <= 4'd0;
    else            position <= position + 4'd1;

  always_comb begin
    outputs = 11'd0;
    if (inputs[1] && position != 4'd0 && position <= 4'd11) outputs = 11'd1 << (position - 4'd1);
    if (inputs[2]) outputs = ~outputs;
  end

endmodule
