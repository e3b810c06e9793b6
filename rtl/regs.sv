//------------------------------------------------------------------------------
// regs.sv  Register block of criquad_ctrl
//------------------------------------------------------------------------------

module regs #(
  // Trim law defaults from build/model/fit_trim on the model bench's tt, ss
  // and ff parameter files (make trim-law)
  parameter logic [3:0] TRIM_BASE_RESET  = 4'd6,
  parameter logic [7:0] TRIM_SLOPE_RESET = 8'sd1,
  parameter logic [4:0] OFFSET_12_RESET  = 5'd24,
  parameter logic [4:0] OFFSET_13_RESET  = 5'd20,
  parameter logic [4:0] OFFSET_14_RESET  = 5'd28,
  parameter logic [4:0] OFFSET_15_RESET  = 5'd25,
  parameter logic [4:0] OFFSET_16_RESET  = 5'd27
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  input  logic       lock,
  input  logic       lost_event,
  input  logic       cal_fail,
  input  logic       lock_fail,
  input  logic [2:0] state,
  input  logic [4:0] band,
  input  logic [3:0] trim,
  input  logic [7:0] count,

  output logic       restart,
  output logic       band_override,
  output logic       trim_override,
  output logic [4:0] band_set,
  output logic [3:0] trim_set,
  output logic [3:0] trim_base,
  output logic [7:0] trim_slope,
  output logic [4:0] trim_offset,
  output logic       m_sel,
  output logic       s1,
  output logic       s0
);

  //----------------------------------------------------------------------------
  // Addresses
  //----------------------------------------------------------------------------
  localparam logic [3:0] CTRL       = 4'd0;
  localparam logic [3:0] DIVIDE     = 4'd1;
  localparam logic [3:0] BAND_SET   = 4'd2;
  localparam logic [3:0] TRIM_SET   = 4'd3;
  localparam logic [3:0] TRIM_BASE  = 4'd4;
  localparam logic [3:0] TRIM_SLOPE = 4'd5;
  localparam logic [3:0] OFFSET_12  = 4'd6;
  localparam logic [3:0] OFFSET_13  = 4'd7;
  localparam logic [3:0] OFFSET_14  = 4'd8;
  localparam logic [3:0] OFFSET_15  = 4'd9;
  localparam logic [3:0] OFFSET_16  = 4'd10;
  localparam logic [3:0] STATUS     = 4'd11;
  localparam logic [3:0] BAND       = 4'd12;
  localparam logic [3:0] TRIM       = 4'd13;
  localparam logic [3:0] COUNT      = 4'd14;
  localparam logic [3:0] ID         = 4'd15;

  localparam logic [7:0] ID_VALUE   = 8'hC4;

  logic [2:0] divide_m;
  logic [2:0] divide_s;
  logic [4:0] offset [5];
  logic       lost;
  logic       reg_error;

  //----------------------------------------------------------------------------
  // Write decode
  //----------------------------------------------------------------------------
  logic [2:0] write_m;
  logic [2:0] write_s;
  logic [5:0] write_n;
  logic       divide_ok;
  logic       divide_write;

  assign write_m      = wdata[5:3];
  assign write_s      = wdata[2:0];
  assign write_n      = {1'b0, write_m, 2'b00} + {3'b000, write_s};
  assign divide_ok    = write_n >= 6'd12 && write_n <= 6'd16 && write_s <= write_m;
  assign divide_write = we && addr == DIVIDE;

  assign restart = we && ((addr == CTRL && wdata[0]) ||
                          (addr == DIVIDE && divide_ok) ||
                          (addr == BAND_SET && band_override) ||
                          (addr == TRIM_SET && trim_override));

  //----------------------------------------------------------------------------
  // Control registers
  //----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_override <= 1'b0;
      trim_override <= 1'b0;
      divide_m      <= 3'd4;
      divide_s      <= 3'd0;
      band_set      <= 5'd16;
      trim_set      <= 4'd8;
      trim_base     <= TRIM_BASE_RESET;
      trim_slope    <= TRIM_SLOPE_RESET;
      offset[0]     <= OFFSET_12_RESET;
      offset[1]     <= OFFSET_13_RESET;
      offset[2]     <= OFFSET_14_RESET;
      offset[3]     <= OFFSET_15_RESET;
      offset[4]     <= OFFSET_16_RESET;
    end else if (we) begin
      case (addr)
        CTRL:       {trim_override, band_override} <= wdata[2:1];
        DIVIDE:     if (divide_ok) {divide_m, divide_s} <= {write_m, write_s};
        BAND_SET:   band_set   <= wdata[4:0];
        TRIM_SET:   trim_set   <= wdata[3:0];
        TRIM_BASE:  trim_base  <= wdata[3:0];
        TRIM_SLOPE: trim_slope <= wdata;
        OFFSET_12:  offset[0]  <= wdata[4:0];
        OFFSET_13:  offset[1]  <= wdata[4:0];
        OFFSET_14:  offset[2]  <= wdata[4:0];
        OFFSET_15:  offset[3]  <= wdata[4:0];
        OFFSET_16:  offset[4]  <= wdata[4:0];
        default:    ;
      endcase
    end

  //----------------------------------------------------------------------------
  // Sticky status
  //----------------------------------------------------------------------------
  // Setting wins over a clear written in the same cycle.
  logic status_write;

  assign status_write = we && addr == STATUS;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lost      <= 1'b0;
      reg_error <= 1'b0;
    end else begin
      if (lost_event)                       lost <= 1'b1;
      else if (status_write && wdata[1])    lost <= 1'b0;
      if (divide_write && !divide_ok)       reg_error <= 1'b1;
      else if (status_write && wdata[4])    reg_error <= 1'b0;
    end

  //----------------------------------------------------------------------------
  // Running ratio and trim offset
  //----------------------------------------------------------------------------
  // Only M = 3 with S = 0 to 3 and M = 4 with S = 0 are ever accepted.
  assign m_sel       = divide_m == 3'd4;
  assign s1          = divide_s[1];
  assign s0          = divide_s[0];
  assign trim_offset = offset[m_sel ? 3'd4 : 3'(divide_s[1:0])];

  //----------------------------------------------------------------------------
  // Read
  //----------------------------------------------------------------------------
  always_comb
    case (addr)
      CTRL:       rdata = {5'd0, trim_override, band_override, 1'b0};
      DIVIDE:     rdata = {2'd0, divide_m, divide_s};
      BAND_SET:   rdata = {3'd0, band_set};
      TRIM_SET:   rdata = {4'd0, trim_set};
      TRIM_BASE:  rdata = {4'd0, trim_base};
      TRIM_SLOPE: rdata = trim_slope;
      OFFSET_12:  rdata = {3'd0, offset[0]};
      OFFSET_13:  rdata = {3'd0, offset[1]};
      OFFSET_14:  rdata = {3'd0, offset[2]};
      OFFSET_15:  rdata = {3'd0, offset[3]};
      OFFSET_16:  rdata = {3'd0, offset[4]};
      STATUS:     rdata = {state, reg_error, lock_fail, cal_fail, lost, lock};
      BAND:       rdata = {3'd0, band};
      TRIM:       rdata = {4'd0, trim};
      COUNT:      rdata = count;
      ID:         rdata = ID_VALUE;
      default:    rdata = 8'd0;
    endcase

endmodule
