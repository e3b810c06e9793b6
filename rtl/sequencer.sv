//------------------------------------------------------------------------------
// sequencer.sv  Start-up, calibration and lock state machine
//------------------------------------------------------------------------------

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       band_override,
  input  logic       trim_override,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock_found,
  input  logic       lock_timeout,
  input  logic       lock_loss,
  output logic [2:0] state,
  output logic       en,
  output logic       div_clr,
  output logic       hold,
  output logic       lock,
  output logic       fb_clear,
  output logic       biasing,
  output logic       searching,
  output logic       trimming,
  output logic       waiting,
  output logic       locked,
  output logic       cal_fail,
  output logic       lock_fail,
  output logic       lost_event
);

  //----------------------------------------------------------------------------
  // States (STATUS[7:5])
  //----------------------------------------------------------------------------
  localparam logic [2:0] RESET     = 3'd0;
  localparam logic [2:0] BIAS      = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] TRIM      = 3'd3;
  localparam logic [2:0] RELEASE   = 3'd4;
  localparam logic [2:0] LOCK_WAIT = 3'd5;
  localparam logic [2:0] LOCKED    = 3'd6;
  localparam logic [2:0] FAIL      = 3'd7;

  localparam int BIAS_CYCLES = 16;

  logic [2:0] next_state;
  logic [3:0] bias_count;
  logic       bias_end;
  logic       warm;
  logic       retried;

  assign warm     = band_override & trim_override;
  assign bias_end = bias_count == 4'(BIAS_CYCLES - 1);

  //----------------------------------------------------------------------------
  // Next state
  //----------------------------------------------------------------------------
  always_comb begin
    next_state = state;
    case (state)
      RESET:     next_state = BIAS;
      BIAS:      if (bias_end) next_state = warm ? RELEASE : (band_override ? TRIM : SEARCH);
      SEARCH:    if (search_done) next_state = search_fail ? FAIL : TRIM;
      TRIM:      next_state = RELEASE;
      RELEASE:   next_state = LOCK_WAIT;
      LOCK_WAIT: if (lock_found) next_state = LOCKED;
                 else if (lock_timeout) next_state = retried ? FAIL : BIAS;
      LOCKED:    if (lock_loss) next_state = BIAS;
      default:   next_state = state;
    endcase
    if (restart) next_state = BIAS;
  end

  //----------------------------------------------------------------------------
  // State and outputs
  //----------------------------------------------------------------------------
  // Outputs are decoded from the next state into flops. At loop release hold
  // falls one ref edge after div_clr, so the up pulse that the detector holds
  // from the cleared cycle is ended by the first fb edge before the pump runs.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= RESET;
      en       <= 1'b0;
      div_clr  <= 1'b1;
      hold     <= 1'b1;
      lock     <= 1'b0;
      fb_clear <= 1'b1;
    end else begin
      state    <= next_state;
      en       <= next_state != RESET;
      div_clr  <= next_state == RESET || next_state == BIAS || next_state == RELEASE;
      hold     <= !((state == LOCK_WAIT && next_state == LOCK_WAIT) || next_state == LOCKED);
      lock     <= next_state == LOCKED;
      fb_clear <= next_state == RESET || next_state == BIAS;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                        bias_count <= '0;
    else if (state == BIAS && !restart) bias_count <= bias_count + 1'b1;
    else                               bias_count <= '0;

  //----------------------------------------------------------------------------
  // Failure flags
  //----------------------------------------------------------------------------
  // A second lock-wait time-out without a lock in between gives lock_fail.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_fail  <= 1'b0;
      lock_fail <= 1'b0;
      retried   <= 1'b0;
    end else if (restart) begin
      cal_fail  <= 1'b0;
      lock_fail <= 1'b0;
      retried   <= 1'b0;
    end else begin
      if (state == SEARCH && search_done && search_fail)
        cal_fail <= 1'b1;
      if (state == LOCK_WAIT && !lock_found && lock_timeout) begin
        retried <= 1'b1;
        if (retried) lock_fail <= 1'b1;
      end
      if (state == LOCKED)
        retried <= 1'b0;
    end

  //----------------------------------------------------------------------------
  // Strobes for the other blocks
  //----------------------------------------------------------------------------
  assign biasing    = state == BIAS;
  assign searching  = state == SEARCH;
  assign trimming   = state == TRIM;
  assign waiting    = state == LOCK_WAIT;
  assign locked     = state == LOCKED;
  assign lost_event = state == LOCKED && lock_loss;

endmodule
