//------------------------------------------------------------------------------
// band_search.sv  Counter-based binary search of the ring band
//------------------------------------------------------------------------------

module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] load_band,
  input  logic       run,
  input  logic [9:0] fb_count,
  output logic [4:0] band,
  output logic [7:0] count,
  output logic       done,
  output logic       fail
);

  //----------------------------------------------------------------------------
  // Step timing
  //----------------------------------------------------------------------------
  // A step is 68 cycles from the band change. fb_count lags the fb edges by one
  // cycle, so the read in cycle 3 is the count at the edge that ends cycle 1,
  // and the read in cycle 67 the count 64 cycles later. The band settles for two
  // cycles and the next band is set at the edge that ends cycle 67.
  localparam int STEP_CYCLES  = 68;
  localparam int WINDOW_START = 3;
  localparam int STEPS        = 6;
  localparam logic [9:0] TARGET     = 10'd64;
  localparam logic [9:0] SPREAD     = 10'd2;
  localparam logic [9:0] END_SPREAD = 10'd5;

  logic [6:0] cycle;
  logic [2:0] step;
  logic [9:0] window_start;
  logic [9:0] window_count;
  logic [9:0] window_error;
  logic       window_end;
  logic       too_slow;

  logic [4:0] last_band;
  logic [9:0] last_count;
  logic [9:0] last_error;

  logic [4:0] bit_mask;
  logic [4:0] kept_bits;
  logic [4:0] next_band;
  logic [4:0] final_band;
  logic [9:0] final_count;
  logic [9:0] final_error;
  logic       final_beyond;

  assign window_end   = run && cycle == 7'(STEP_CYCLES - 1);
  assign window_count = fb_count - window_start;
  assign too_slow     = window_count < TARGET;
  assign window_error = too_slow ? TARGET - window_count : window_count - TARGET;
  assign last_error   = last_count < TARGET ? TARGET - last_count : last_count - TARGET;

  //----------------------------------------------------------------------------
  // Decision
  //----------------------------------------------------------------------------
  // Steps 0 to 4 set band bits MSB first and keep a bit while the count is
  // below 64. Step 5 measures the other band of the pair that brackets the
  // target and keeps the count nearer 64, the slower band on a tie.
  always_comb begin
    bit_mask  = 5'b10000 >> step;
    kept_bits = too_slow ? band : band & ~bit_mask;
    next_band = kept_bits | (bit_mask >> 1);
    if (step == 3'd4) begin
      if (!too_slow)         next_band = band - 1'b1;
      else if (band != 5'd31) next_band = band + 1'b1;
      else                   next_band = band;
    end

    if (window_error < last_error ||
        (window_error == last_error && band < last_band)) begin
      final_band  = band;
      final_count = window_count;
      final_error = window_error;
    end else begin
      final_band  = last_band;
      final_count = last_count;
      final_error = last_error;
    end
  end

  // Band 0 still too fast, or band 31 still too slow, has no band beyond it,
  // and its window reaches further than a step. END_SPREAD takes five counts
  // there, 9.4% with the count that the fb phase adds, against the 9.5% that
  // band 0 reaches below its hold level at ff, 0.735 V and 105 C.
  assign final_beyond = (final_band == 5'd0 && final_count > TARGET) ||
                        (final_band == 5'd31 && final_count < TARGET);

  assign done = window_end && step == 3'(STEPS - 1);
  assign fail = final_error > (final_beyond ? END_SPREAD : SPREAD);

  //----------------------------------------------------------------------------
  // Registers
  //----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle        <= '0;
      step         <= '0;
      window_start <= '0;
    end else if (!run) begin
      cycle        <= '0;
      step         <= '0;
      window_start <= '0;
    end else begin
      if (cycle == 7'(WINDOW_START))
        window_start <= fb_count;
      if (window_end) begin
        cycle <= '0;
        step  <= step + 1'b1;
      end else begin
        cycle <= cycle + 1'b1;
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band       <= 5'd16;
      count      <= '0;
      last_band  <= '0;
      last_count <= '0;
    end else if (load) begin
      band <= load_band;
    end else if (window_end) begin
      count <= window_count > 10'd255 ? 8'd255 : window_count[7:0];
      if (done) begin
        band  <= final_band;
        count <= final_count > 10'd255 ? 8'd255 : final_count[7:0];
      end else begin
        band <= next_band;
      end
      if (step == 3'd4) begin
        last_band  <= band;
        last_count <= window_count;
      end
    end

endmodule
