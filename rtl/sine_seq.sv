// Sine sequencer

module sine_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        seq_en,
  input  logic [23:0] freq,
  input  logic [1:0]  amp,
  input  logic [9:0]  d,
  output logic        seq_busy,
  output logic [9:0]  dac_code
);

  localparam logic [9:0] MID = 10'd512;

  typedef enum logic [1:0] {
    IDLE,
    RAMP_IN,
    SINE,
    RAMP_OUT
  } state_t;

  state_t      state;
  state_t      state_next;
  logic [1:0]  reset_sync;
  logic        core_rst_n;
  logic        seq_en_last;
  logic        start;
  logic [23:0] acc;
  logic [23:0] acc_sum;
  logic [23:0] acc_next;
  logic [1:0]  amp_held;
  logic [1:0]  amp_next;
  logic [9:0]  code_next;

  logic [9:0]  ramp_from;
  logic [9:0]  ramp_in;
  logic [9:0]  ramp_out;
  logic        crossing;
  logic        period_end;
  logic [1:0]  sine_amp;
  state_t      ramp_state;

  logic [1:0]  quadrant;
  logic [12:0] phase;
  logic [6:0]  entry;
  logic [5:0]  fraction;
  logic [13:0] level;
  logic [7:0]  slope;
  logic [14:0] step;
  logic [20:0] magnitude;
  logic [9:0]  truncated;
  logic [9:0]  offset;
  logic [9:0]  sine;

  // synchronise the reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // step one code towards mid-scale or towards D
  assign ramp_from  = (state == IDLE) ? d : dac_code;
  assign ramp_in    = ramp_from + 10'(ramp_from < MID) - 10'(ramp_from > MID);
  assign ramp_out   = dac_code + 10'(dac_code < d) - 10'(dac_code > d);
  assign ramp_state = state_t'((ramp_in == MID) ? SINE : RAMP_IN);

  // advance the phase
  assign start      = seq_en && !seq_en_last;
  assign acc_sum    = acc + freq;
  assign crossing   = acc_sum[23] ^ acc[23];
  assign period_end = acc[23] && !acc_sum[23];
  assign sine_amp   = crossing ? amp : amp_held;

  // fold the phase into the first quadrant
  assign quadrant = acc_sum[23:22];
  assign phase    = quadrant[0] ? ~acc_sum[21:9] : acc_sum[21:9];
  assign entry    = phase[12:6];
  assign fraction = phase[5:0];

  sine_seq_table table_rom (.entry, .level, .slope);

  // interpolate at the middle of the phase step, then scale by AMP with one rounding
  assign step      = slope * {fraction, 1'b1};
  assign magnitude = {level, 7'd0} + 21'(step);
  assign truncated = 10'(magnitude >> (5'd11 + 5'(sine_amp)));
  assign offset    = 10'((11'(truncated) + 11'd1) >> 1);
  assign sine      = quadrant[1] ? MID - offset : MID + offset;

  // choose the next state and code
  always_comb begin
    state_next = state;
    acc_next   = acc;
    amp_next   = amp_held;
    code_next  = dac_code;

    case (state)
      IDLE:
        if (start) begin
          state_next = ramp_state;
          code_next  = ramp_in;
        end

      RAMP_IN:
        if (seq_en) begin
          state_next = ramp_state;
          code_next  = ramp_in;
        end else begin
          state_next = RAMP_OUT;
          code_next  = ramp_out;
        end

      SINE:
        if (!seq_en && freq == '0) begin
          state_next = RAMP_OUT;
          code_next  = ramp_out;
        end else begin
          acc_next = acc_sum;
          amp_next = sine_amp;
          if (period_end && !seq_en) begin
            state_next = RAMP_OUT;
            code_next  = MID;
          end else begin
            code_next = sine;
          end
        end

      RAMP_OUT:
        if (start) begin
          state_next = ramp_state;
          code_next  = ramp_in;
        end else if (dac_code == d) begin
          state_next = IDLE;
        end else begin
          code_next = ramp_out;
        end

      default: ;
    endcase

    // start the sine at phase zero once mid-scale is reached
    if (state != SINE && state_next == SINE) begin
      acc_next = '0;
      amp_next = amp;
    end
  end

  // hold the state, phase and AMP
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      state       <= IDLE;
      seq_en_last <= 1'b0;
      acc         <= '0;
      amp_held    <= '0;
      seq_busy    <= 1'b0;
    end else begin
      state       <= state_next;
      seq_en_last <= seq_en;
      acc         <= acc_next;
      amp_held    <= amp_next;
      seq_busy    <= state_next != IDLE;
    end

  // The code register has no reset, so it follows D from the first edge of CLK in reset and the DAC
  // keeps playing the pins while the sequencer is held.
  always_ff @(posedge clk)
    dac_code <= (core_rst_n && state_next != IDLE) ? code_next : d;

endmodule
