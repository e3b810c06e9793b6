//------------------------------------------------------------------------------
// lock_detect.sv  Lock, loss of lock and lock-wait time-out
//------------------------------------------------------------------------------

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       waiting,
  input  logic       locked,
  input  logic       lock_clean,
  input  logic [9:0] fb_count,
  output logic       found,
  output logic       timeout,
  output logic       loss
);

  //----------------------------------------------------------------------------
  // Lock wait
  //----------------------------------------------------------------------------
  localparam logic [4:0] CLEAN_LAST = 5'd31;
  localparam logic [7:0] WAIT_LAST  = 8'd255;

  logic [4:0] clean_run;
  logic [7:0] wait_time;

  assign found   = waiting && lock_clean && clean_run == CLEAN_LAST;
  assign timeout = waiting && !found && wait_time == WAIT_LAST;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean_run <= '0;
      wait_time <= '0;
    end else if (!waiting) begin
      clean_run <= '0;
      wait_time <= '0;
    end else begin
      clean_run <= lock_clean ? clean_run + 1'b1 : 5'd0;
      wait_time <= wait_time + 1'b1;
    end

  //----------------------------------------------------------------------------
  // Unclean cycles in blocks of 16
  //----------------------------------------------------------------------------
  logic [3:0] block_position;
  logic [1:0] unclean;
  logic       unclean_loss;

  assign unclean_loss = locked && !lock_clean && unclean == 2'd3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      block_position <= '0;
      unclean        <= '0;
    end else if (!locked) begin
      block_position <= '0;
      unclean        <= '0;
    end else begin
      block_position <= block_position + 1'b1;
      if (block_position == 4'd15) unclean <= '0;
      else if (!lock_clean)        unclean <= unclean + 1'b1;
    end

  //----------------------------------------------------------------------------
  // fb count over 256 ref cycles
  //----------------------------------------------------------------------------
  // A locked loop reads 255 to 257 from the edge quantisation, so 2 off is
  // the least slip that can be told apart.
  localparam logic [9:0] COUNT_LOW  = 10'd254;
  localparam logic [9:0] COUNT_HIGH = 10'd258;

  logic [7:0] window_position;
  logic       window_valid;
  logic [9:0] window_start;
  logic [9:0] window_count;
  logic       count_loss;

  assign window_count = fb_count - window_start;
  assign count_loss   = locked && window_valid && window_position == 8'd0 &&
                        (window_count <= COUNT_LOW || window_count >= COUNT_HIGH);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_position <= '0;
      window_valid    <= 1'b0;
      window_start    <= '0;
    end else if (!locked) begin
      window_position <= '0;
      window_valid    <= 1'b0;
      window_start    <= '0;
    end else begin
      window_position <= window_position + 1'b1;
      if (window_position == 8'd0) begin
        window_start <= fb_count;
        window_valid <= 1'b1;
      end
    end

  assign loss = unclean_loss || count_loss;

endmodule
