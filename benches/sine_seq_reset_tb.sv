// Reset test of sine_seq
`timescale 1ns / 1ps

module sine_seq_reset_tb;

  localparam int OUTPUT_BITS = 11;
  localparam int LOW_CYCLES = 6;
  localparam int RUN_CYCLES = 400;
  localparam real HALF_PERIOD = 50.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        seq_en = 1'b1;
  logic [23:0] freq = 24'd167772;
  logic [1:0]  amp = 2'd0;
  logic [9:0]  d = 10'd420;
  logic        seq_busy;
  logic [9:0]  dac_code;

  sine_seq dut (.clk, .rst_n, .seq_en, .freq, .amp, .d, .seq_busy, .dac_code);

  always #(HALF_PERIOD) clk = ~clk;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  integer samples = 0;

  assign outputs = {seq_busy, dac_code};

  task automatic sample(input logic [OUTPUT_BITS-1:0] watched);
    integer index;
    samples++;
    for (index = 0; index < OUTPUT_BITS; index++)
      if (watched[index] && (outputs[index] === 1'bx || outputs[index] === 1'bz)) begin
        if (!unknown_seen[index]) $display("logic: output bit %0d unknown at %0.3f us", index, $realtime / 1000.0);
        unknown_seen[index] = 1'b1;
      end
  endtask

  // sample every output shortly after each clock edge and just before the next one
  task automatic watch(input integer cycles);
    repeat (2 * cycles) begin
      @(clk);
      #(10.0);
      sample('1);
      #(HALF_PERIOD - 20.0);
      sample('1);
    end
  endtask

  initial begin
    integer count;
    integer index;

    // DAC_CODE has no reset and holds its power-up value until the first edge of CLK, so only SEQ_BUSY
    // is sampled before it
    #1130;
    rst_n = 1'b0;
    #1 sample({1'b1, 10'b0});
    @(posedge clk);
    watch(LOW_CYCLES);
    $display("logic: checked %0d cycles with RST_N low", LOW_CYCLES);

    #27 rst_n = 1'b1;
    watch(RUN_CYCLES);
    $display("logic: released with SEQ_EN high, SEQ_BUSY %b, DAC_CODE %0d", seq_busy, dac_code);

    // fall again in the middle of a period, between edges
    #33 rst_n = 1'b0;
    #1 sample('1);
    watch(LOW_CYCLES);
    #61 rst_n = 1'b1;
    watch(RUN_CYCLES);
    $display("logic: checked %0d cycles after the second release, SEQ_BUSY %b", RUN_CYCLES, seq_busy);

    count = 0;
    for (index = 0; index < OUTPUT_BITS; index++) count += unknown_seen[index];
    $display("seq_reset_unknown_outputs = %0d", count);
    $display("seq_reset_samples = %0d", samples);
    $finish(0);
  end

endmodule
