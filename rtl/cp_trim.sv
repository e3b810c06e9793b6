//------------------------------------------------------------------------------
// cp_trim.sv  Charge pump trim law by band and divide ratio
//------------------------------------------------------------------------------

module cp_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       override,
  input  logic [3:0] trim_set,
  input  logic [3:0] base,
  input  logic [7:0] slope,
  input  logic [4:0] offset,
  input  logic [4:0] band,
  output logic [3:0] trim
);

  //----------------------------------------------------------------------------
  // Trim law
  //----------------------------------------------------------------------------
  // The shift is arithmetic, so a negative product rounds toward minus
  // infinity.
  logic signed [5:0]  distance;
  logic signed [13:0] product;
  logic signed [13:0] step;
  logic signed [13:0] sum;
  logic [3:0]         law;

  assign distance = $signed({1'b0, band}) - $signed({1'b0, offset});
  assign product  = $signed(slope) * distance;
  assign step     = product >>> 3;
  assign sum      = step + $signed({10'd0, base});

  assign law = sum < 0 ? 4'd0 : (sum > 15 ? 4'd15 : sum[3:0]);

  //----------------------------------------------------------------------------
  // Trim in use
  //----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    trim <= 4'd8;
    else if (load) trim <= override ? trim_set : law;

endmodule
