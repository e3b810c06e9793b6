//------------------------------------------------------------------------------
// loop_cosim.sv  criquad_ctrl in the transistor loop deck
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module loop_cosim (
  input  logic [11:0] bridge_in,
  output logic [15:0] bridge_out
);

  //----------------------------------------------------------------------------
  // Deck signals
  //----------------------------------------------------------------------------
  // d_cosim takes one input and one output vector, first bit first.
  logic       ref_clk;
  logic       fb_clk;
  logic       lock_clean;
  logic [4:0] band_set;
  logic [3:0] trim_set;

  assign {ref_clk, fb_clk, lock_clean, band_set, trim_set} = bridge_in;

  //----------------------------------------------------------------------------
  // Logic under test
  //----------------------------------------------------------------------------
  logic       setup      = 1'b1;
  logic       setup_clk  = 1'b0;
  logic       rst_n;
  logic [3:0] reg_addr   = '0;
  logic [7:0] reg_wdata  = '0;
  logic       reg_we     = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       en;
  logic       div_clr;
  logic       hold;
  logic [4:0] band;
  logic [3:0] trim;
  logic       m_sel;
  logic       s1;
  logic       s0;

  wire clk = setup ? setup_clk : ref_clk;

  criquad_ctrl ctrl (
    .ref_clk    (clk),
    .rst_n      (rst_n),
    .fb_clk     (fb_clk),
    .lock_clean (lock_clean),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .lock       (lock),
    .en         (en),
    .div_clr    (div_clr),
    .hold       (hold),
    .band       (band),
    .trim       (trim),
    .m_sel      (m_sel),
    .s1         (s1),
    .s0         (s0)
  );

  //----------------------------------------------------------------------------
  // Register set-up
  //----------------------------------------------------------------------------
  // The registers are written on a bench clock within the first 40 ps, before
  // the first reference edge, so that the deck starts with the logic in the
  // bias start of its warm start. The restart is written until band and trim
  // show the override codes, and the bias start then runs its 16 reference
  // cycles on ref_clk.
  task automatic tick();
    #1 setup_clk = 1'b1;
    #1 setup_clk = 1'b0;
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    tick();
    reg_we    = 1'b0;
  endtask

  // rst_n starts unknown, so that driving it low is an edge that resets
  initial begin
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (3) tick();
    write(4'd2, {3'b0, band_set});
    write(4'd3, {4'b0, trim_set});
    repeat (4) begin
      write(4'd0, 8'h07);
      if (band === band_set && trim === trim_set) break;
    end
    if (band !== band_set || trim !== trim_set || en !== 1'b1 || div_clr !== 1'b1 || hold !== 1'b1
        || lock !== 1'b0 || {m_sel, s1, s0} !== 3'b100)
      $display("Error: loop_cosim set-up left band %0d trim %0d en %b div_clr %b hold %b lock %b divide %b",
               band, trim, en, div_clr, hold, lock, {m_sel, s1, s0});
    $display("loop_cosim: warm start set at %0t ps, band %0d trim %0d", $time, band, trim);
    setup = 1'b0;
  end

  //----------------------------------------------------------------------------
  // Outputs
  //----------------------------------------------------------------------------
  // d_cosim holds every output at 0 through the operating point. Each control
  // is therefore sent as its change from the warm-start level, and the deck
  // inverts the bits whose level is 1, so the operating point sees the bias
  // start and the pins follow the logic from the first step.
  logic [15:0] controls;
  logic [15:0] start;

  assign controls   = {en, div_clr, hold, band, trim, m_sel, s1, s0, lock};
  assign start      = {3'b111, band_set, trim_set, 4'b1000};
  assign bridge_out = setup ? '0 : controls ^ start;

endmodule
