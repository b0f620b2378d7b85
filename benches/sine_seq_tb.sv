// Self-checking testbench of sine_seq
`timescale 1ns / 1ps

module sine_seq_tb;

  localparam real HALF_PERIOD = 50.0;
  localparam real CHECK_DELAY = 20.0;
  localparam int REPORT_LIMIT = 30;
  localparam int PROGRESS_CYCLES = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        seq_en = 1'b0;
  logic [23:0] freq = '0;
  logic [1:0]  amp = '0;
  logic [9:0]  d = '0;
  logic        seq_busy;
  logic [9:0]  dac_code;

  sine_seq dut (.clk, .rst_n, .seq_en, .freq, .amp, .d, .seq_busy, .dac_code);

  always #(HALF_PERIOD) clk = ~clk;

  integer failures = 0;
  integer cases_checked = 0;
  integer number = 0;
  integer vector [7];

  task automatic fail(input integer number, input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("logic: FAIL at vector line %0d: %s", number, message);
  endtask

  // read the next vector, skipping comments; found is low at the end of the file
  task automatic read_vector(input integer file, output bit found);
    string line;
    integer count;
    found = 1'b0;
    while (!found && $fgets(line, file)) begin
      number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%d %d %d %d %d %d %d", vector[0], vector[1], vector[2], vector[3], vector[4],
                      vector[5], vector[6]);
      if (count != 7) $fatal(1, "logic: vector line %0d: cannot parse '%s'", number, line);
      found = 1'b1;
    end
  endtask

  initial begin
    string  path;
    integer file;
    bit     found;
    bit     was_reset_released;

    if (!$value$plusargs("cases=%s", path)) path = "tests/cases/sine_seq_vectors.txt";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic: cannot open %s", path);
    $display("logic: sine_seq vectors from %s", path);

    read_vector(file, found);
    if (!found) $fatal(1, "logic: %s holds no vectors", path);

    // apply each vector on the falling edge and check it after the next rising edge
    #(HALF_PERIOD / 5);
    forever begin
      was_reset_released = rst_n;
      {rst_n, seq_en, freq, amp, d} = {1'(vector[0]), 1'(vector[1]), 24'(vector[2]), 2'(vector[3]), 10'(vector[4])};

      // SEQ_BUSY falls with RST_N, ahead of the clock
      if (was_reset_released && !rst_n) begin
        #1;
        if (seq_busy !== 1'b0) fail(number, "SEQ_BUSY still high 1 ns after RST_N fell");
      end

      @(posedge clk);
      #(CHECK_DELAY);
      cases_checked++;
      if (dac_code !== 10'(vector[5]) || seq_busy !== 1'(vector[6]))
        fail(number, $sformatf("DAC_CODE %0d SEQ_BUSY %b, expected %0d and %0d", dac_code, seq_busy,
                               vector[5], vector[6]));
      if (cases_checked % PROGRESS_CYCLES == 0)
        $display("logic: %0d cycles checked, %0d failures", cases_checked, failures);

      read_vector(file, found);
      if (!found) break;
      @(negedge clk);
    end
    $fclose(file);

    $display("seq_bench_failures = %0d", failures);
    $display("seq_cases_checked = %0d", cases_checked);
    $finish(0);
  end

endmodule
