// port check for the d_cosim bridges
// Same ports as steer_cal_cosim. Each CAL_CLK edge moves a single high bit along {controls, trim},
// RST_N low clears every output, and DECISION high inverts them, so the analog side can tell each
// pin apart.
module walk (
  input  logic [2:0]  inputs,    // {decision, rst_n, cal_clk}
  output logic [27:0] trim,
  output logic [11:0] controls
);

  logic [5:0] position;

  always_ff @(posedge inputs[0] or negedge inputs[1])
    if (!inputs[1]) position <= 6'd0;
    else            position <= position + 6'd1;

  always_comb begin
    {controls, trim} = 40'd0;
    if (inputs[1] && position != 6'd0 && position <= 6'd40) {controls, trim} = 40'd1 << (position - 6'd1);
    if (inputs[2]) {controls, trim} = ~{controls, trim};
  end

endmodule
