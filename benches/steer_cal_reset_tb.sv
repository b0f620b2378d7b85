// Reset test of steer_cal
`timescale 1ns / 1ps

module steer_cal_reset_tb;

  localparam int OUTPUT_BITS = 43;
  localparam int LOW_CYCLES = 6;
  localparam int HIGH_CYCLES = 200;
  localparam int RESET_AGAIN_CYCLE = 100;
  localparam real HALF_PERIOD = 250.0;
  localparam real BALANCE = 9.3;

  logic        cal_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        decision = 1'bx;
  logic [27:0] trim;
  logic [6:0]  sel;
  logic        cal_mode;
  logic        swap;
  logic        bypass_n;
  logic        strobe;
  logic        cal_done;

  steer_cal dut (
    .cal_clk, .rst_n, .decision, .trim, .sel, .cal_mode, .swap, .bypass_n, .strobe, .cal_done
  );

  always #(HALF_PERIOD) cal_clk = ~cal_clk;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  integer samples = 0;

  assign outputs = {cal_done, strobe, bypass_n, swap, cal_mode, sel, trim};

  // The SR latch powers up unknown and holds the first answer from its first strobe on.
  always @(posedge strobe) begin : comparator
    integer unit;
    real difference;
    for (unit = 0; unit < 7; unit++)
      if (sel[unit]) begin
        difference = real'(trim[4*unit +: 4]) - BALANCE;
        if (swap) difference = -difference;
        #20 decision = difference > 0.0;
      end
  end

  task automatic sample();
    integer index;
    samples++;
    for (index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        if (!unknown_seen[index]) $display("logic: output bit %0d unknown at %0.3f us", index, $realtime / 1000.0);
        unknown_seen[index] = 1'b1;
      end
  endtask

  // sample every output shortly after each clock edge and just before the next one
  task automatic watch(input integer cycles);
    repeat (2 * cycles) begin
      @(cal_clk);
      #(10.0);
      sample();
      #(HALF_PERIOD - 20.0);
      sample();
    end
  endtask

  initial begin
    integer count;
    integer index;

    // registers start unknown with RST_N high, so nothing is sampled before it falls
    #1100;
    rst_n = 1'b0;
    #1 sample();
    watch(LOW_CYCLES);
    $display("logic: checked %0d cycles with RST_N low", LOW_CYCLES);

    #130 rst_n = 1'b1;
    watch(RESET_AGAIN_CYCLE);

    // fall again during calibration, with the latch holding an answer
    rst_n = 1'b0;
    decision = 1'bx;
    #1 sample();
    watch(LOW_CYCLES);
    #130 rst_n = 1'b1;
    watch(HIGH_CYCLES);
    $display("logic: checked %0d cycles after the second release, cal_done %b", HIGH_CYCLES, cal_done);

    count = 0;
    for (index = 0; index < OUTPUT_BITS; index++) count += unknown_seen[index];
    $display("reset_unknown_outputs = %0d", count);
    $display("reset_samples = %0d", samples);
    $finish(0);
  end

endmodule
