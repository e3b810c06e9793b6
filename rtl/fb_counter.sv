//------------------------------------------------------------------------------
// fb_counter.sv  fb edge counter and its crossing to ref_clk
//------------------------------------------------------------------------------
// The counter runs free in Gray code and the ref side reads it through two
// flops, so a window is the difference of two reads and no handshake can stall
// on a stopped fb_clk. Only one Gray bit changes per fb edge, so the bits must
// reach the first ref flops within one fb period of each other.

module fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             rst_n,
  input  logic             fb_clk,
  input  logic             fb_clear,
  output logic [WIDTH-1:0] count
);

  //----------------------------------------------------------------------------
  // fb domain reset
  //----------------------------------------------------------------------------
  // Asserted at once by rst_n or a restart, released by two fb_clk edges.
  logic fb_reset_n;
  logic fb_release_meta;
  logic fb_run_n;

  assign fb_reset_n = rst_n & ~fb_clear;

  always_ff @(posedge fb_clk or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_release_meta <= 1'b0;
      fb_run_n        <= 1'b0;
    end else begin
      fb_release_meta <= 1'b1;
      fb_run_n        <= fb_release_meta;
    end

  //----------------------------------------------------------------------------
  // Gray counter
  //----------------------------------------------------------------------------
  logic [WIDTH-1:0] fb_binary;
  logic [WIDTH-1:0] fb_gray;
  logic [WIDTH-1:0] next_binary;

  assign next_binary = fb_binary + 1'b1;

  always_ff @(posedge fb_clk or negedge fb_run_n)
    if (!fb_run_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= next_binary;
      fb_gray   <= next_binary ^ (next_binary >> 1);
    end

  //----------------------------------------------------------------------------
  // ref side
  //----------------------------------------------------------------------------
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < WIDTH; i++)
      count[i] = ^(gray_sync >> i);

endmodule
