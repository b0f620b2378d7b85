// Steering logic top

module steer_logic (
  input  logic        rst_n,

  input  logic        cal_clk,
  input  logic        decision,
  output logic [27:0] trim,
  output logic [6:0]  sel,
  output logic        cal_mode,
  output logic        swap,
  output logic        bypass_n,
  output logic        strobe,
  output logic        cal_done,

  input  logic        clk,
  input  logic        seq_en,
  input  logic [23:0] freq,
  input  logic [1:0]  amp,
  input  logic [9:0]  d,
  output logic        seq_busy,
  output logic [9:0]  dac_code
);

  steer_cal calibration (
    .cal_clk,
    .rst_n,
    .decision,
    .trim,
    .sel,
    .cal_mode,
    .swap,
    .bypass_n,
    .strobe,
    .cal_done
  );

  sine_seq sequencer (
    .clk,
    .rst_n,
    .seq_en,
    .freq,
    .amp,
    .d,
    .seq_busy,
    .dac_code
  );

endmodule
