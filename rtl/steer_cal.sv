// Trim calibration controller

module steer_cal #(parameter int WAIT_CYCLES = 32) (
  input  logic        cal_clk,
  input  logic        rst_n,
  input  logic        decision,
  output logic [27:0] trim,
  output logic [6:0]  sel,
  output logic        cal_mode,
  output logic        swap,
  output logic        bypass_n,
  output logic        strobe,
  output logic        cal_done
);

  localparam int UNITS = 7;
  localparam int UNIT_CYCLES = 20;
  localparam int PASS_CYCLES = 10;
  localparam logic [3:0] PRESET = 4'd8;

  // The two synchroniser stages count towards the wait, so WAIT_CYCLES must be 3 or more.
  localparam int WAIT_LAST = WAIT_CYCLES - 3;
  localparam int WAIT_WIDTH = (WAIT_LAST > 1) ? $clog2(WAIT_LAST + 1) : 1;

  if (WAIT_CYCLES < 3) begin : wait_check
    $error("steer_cal: WAIT_CYCLES must be 3 or more");
  end

  typedef enum logic [1:0] {
    WAITING,
    CALIBRATING,
    FINISHED
  } state_t;

  state_t                state;
  logic [1:0]            reset_sync;
  logic                  core_rst_n;
  logic [WAIT_WIDTH-1:0] wait_count;
  logic [4:0]            step;
  logic [3:0]            trial;
  logic [3:0]            mask;
  logic [3:0]            code_a;
  logic                  strobe_rise;
  logic                  strobe_fall;

  logic [4:0] pass_step;
  logic       deciding;
  logic       pass_b;
  logic       unit_larger;
  logic [3:0] kept;
  logic [3:0] stored;
  logic [3:0] trim_next;

  // synchronise the reset release
  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // decode the step within the unit
  assign pass_b    = step >= 5'(PASS_CYCLES);
  assign pass_step = pass_b ? step - 5'(PASS_CYCLES) : step;
  assign deciding  = (state == CALIBRATING) && pass_step[0] && (pass_step >= 5'd3);

  // next trim of the selected unit
  assign unit_larger = decision ^ swap;
  assign kept        = unit_larger ? (trial & ~mask) : trial;
  assign stored      = 4'((5'(code_a) + 5'(kept) + 5'd1) >> 1);

  assign trim_next = !mask[0] ? (kept | (mask >> 1)) :
                     pass_b   ? stored : PRESET;

  // sequence the wait, the units and the passes
  always_ff @(posedge cal_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      state      <= WAITING;
      wait_count <= '0;
      step       <= '0;
      sel        <= '0;
      cal_mode   <= 1'b0;
      swap       <= 1'b0;
      cal_done   <= 1'b0;
      trial      <= PRESET;
      mask       <= 4'b1000;
      code_a     <= '0;
    end else begin
      case (state)
        // Park units 1 to 6 at the start of the wait, not at its end. Parking collapses six source
        // stacks, whose gate charge pulls VBN down by about 45% for some 6 us, so the wait must
        // cover that recovery as well as the start-up.
        WAITING: begin
          sel      <= 7'b1;
          cal_mode <= 1'b1;
          if (wait_count == WAIT_WIDTH'(WAIT_LAST)) state <= CALIBRATING;
          else                                      wait_count <= wait_count + 1'b1;
        end

        CALIBRATING: begin
          step <= (step == 5'(UNIT_CYCLES - 1)) ? '0 : step + 1'b1;

          if (deciding) begin
            trial <= mask[0] ? PRESET : trim_next;
            mask  <= mask[0] ? 4'b1000 : mask >> 1;

            if (mask[0] && !pass_b) begin
              code_a <= kept;
              swap   <= 1'b1;
            end

            if (mask[0] && pass_b) begin
              swap <= 1'b0;
              sel  <= sel << 1;
              if (sel[UNITS-1]) begin
                state    <= FINISHED;
                cal_mode <= 1'b0;
                cal_done <= 1'b1;
              end
            end
          end
        end

        default: ;
      endcase
    end

  // load the selected unit's trim
  always_ff @(posedge cal_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      trim <= {UNITS{PRESET}};
    end else begin
      for (int unit = 0; unit < UNITS; unit++)
        if (deciding && sel[unit])
          trim[4*unit +: 4] <= trim_next;
    end

  // Raise the strobe on the falling edge and lower it on the next rising edge. Each edge toggles
  // one of the two registers, so the XOR of them cannot glitch.
  always_ff @(negedge cal_clk or negedge core_rst_n)
    if (!core_rst_n) strobe_rise <= 1'b0;
    else if (deciding) strobe_rise <= ~strobe_rise;

  always_ff @(posedge cal_clk or negedge core_rst_n)
    if (!core_rst_n) strobe_fall <= 1'b0;
    else             strobe_fall <= strobe_rise;

  assign strobe   = strobe_rise ^ strobe_fall;
  assign bypass_n = cal_mode;

endmodule
