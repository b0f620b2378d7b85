// steer_cal for d_cosim
// The d_cosim shim reads vector bits with an int shift, so every port stays at 31 bits or fewer.
module steer_cal_cosim #(parameter int WAIT_CYCLES = 32) (
  input  logic [2:0]  inputs,    // {decision, rst_n, cal_clk}
  output logic [27:0] trim,
  output logic [11:0] controls   // {cal_done, strobe, bypass_n, swap, cal_mode, sel[6:0]}
);

  steer_cal #(.WAIT_CYCLES(WAIT_CYCLES)) logic_core (
    .cal_clk  (inputs[0]),
    .rst_n    (inputs[1]),
    .decision (inputs[2]),
    .trim     (trim),
    .sel      (controls[6:0]),
    .cal_mode (controls[7]),
    .swap     (controls[8]),
    .bypass_n (controls[9]),
    .strobe   (controls[10]),
    .cal_done (controls[11])
  );

endmodule
