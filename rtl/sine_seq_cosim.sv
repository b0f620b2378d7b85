// sine_seq for d_cosim
// The d_cosim shim reads vector bits with an int shift, so every port stays at 31 bits or fewer, and
// FREQ, AMP and D are fixed by parameters.
module sine_seq_cosim #(
  parameter int unsigned FREQ = 1703936,  // 13 x 2^17, 1.015625 MHz at 10 MS/s
  parameter int unsigned AMP  = 0,
  parameter int unsigned D    = 510
) (
  input  logic [2:0]  inputs,   // {seq_en, rst_n, clk}
  output logic [10:0] outputs   // {seq_busy, dac_code}
);

  sine_seq sequencer (
    .clk      (inputs[0]),
    .rst_n    (inputs[1]),
    .seq_en   (inputs[2]),
    .freq     (24'(FREQ)),
    .amp      (2'(AMP)),
    .d        (10'(D)),
    .seq_busy (outputs[10]),
    .dac_code (outputs[9:0])
  );

endmodule
