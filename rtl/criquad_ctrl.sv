//------------------------------------------------------------------------------
// criquad_ctrl.sv  Control logic top of the criquad PLL
//------------------------------------------------------------------------------

module criquad_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       lock_clean,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       en,
  output logic       div_clr,
  output logic       hold,
  output logic [4:0] band,
  output logic [3:0] trim,
  output logic       m_sel,
  output logic       s1,
  output logic       s0
);

  //----------------------------------------------------------------------------
  // ref domain reset
  //----------------------------------------------------------------------------
  logic reset_meta;
  logic ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      ref_rst_n  <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      ref_rst_n  <= reset_meta;
    end

  //----------------------------------------------------------------------------
  // Blocks
  //----------------------------------------------------------------------------
  logic [2:0] state;
  logic       restart;
  logic       band_override;
  logic       trim_override;
  logic [4:0] band_set;
  logic [3:0] trim_set;
  logic [3:0] trim_base;
  logic [7:0] trim_slope;
  logic [4:0] trim_offset;
  logic       fb_clear;
  logic [9:0] fb_count;
  logic       biasing;
  logic       searching;
  logic       trimming;
  logic       waiting;
  logic       locked;
  logic       search_done;
  logic       search_fail;
  logic [7:0] search_count;
  logic       lock_found;
  logic       lock_timeout;
  logic       lock_loss;
  logic       cal_fail;
  logic       lock_fail;
  logic       lost_event;

  regs u_regs (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .addr          (reg_addr),
    .wdata         (reg_wdata),
    .we            (reg_we),
    .rdata         (reg_rdata),
    .lock          (lock),
    .lost_event    (lost_event),
    .cal_fail      (cal_fail),
    .lock_fail     (lock_fail),
    .state         (state),
    .band          (band),
    .trim          (trim),
    .count         (search_count),
    .restart       (restart),
    .band_override (band_override),
    .trim_override (trim_override),
    .band_set      (band_set),
    .trim_set      (trim_set),
    .trim_base     (trim_base),
    .trim_slope    (trim_slope),
    .trim_offset   (trim_offset),
    .m_sel         (m_sel),
    .s1            (s1),
    .s0            (s0)
  );

  sequencer u_sequencer (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .restart       (restart),
    .band_override (band_override),
    .trim_override (trim_override),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .lock_found    (lock_found),
    .lock_timeout  (lock_timeout),
    .lock_loss     (lock_loss),
    .state         (state),
    .en            (en),
    .div_clr       (div_clr),
    .hold          (hold),
    .lock          (lock),
    .fb_clear      (fb_clear),
    .biasing       (biasing),
    .searching     (searching),
    .trimming      (trimming),
    .waiting       (waiting),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .lock_fail     (lock_fail),
    .lost_event    (lost_event)
  );

  fb_counter u_fb_counter (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .rst_n     (rst_n),
    .fb_clk    (fb_clk),
    .fb_clear  (fb_clear),
    .count     (fb_count)
  );

  band_search u_band_search (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .load      (biasing),
    .load_band (band_override ? band_set : 5'd16),
    .run       (searching),
    .fb_count  (fb_count),
    .band      (band),
    .count     (search_count),
    .done      (search_done),
    .fail      (search_fail)
  );

  // Trim is loaded through bias start as well, which sets a warm start's code.
  cp_trim u_cp_trim (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .load     (biasing || trimming),
    .override (trim_override),
    .trim_set (trim_set),
    .base     (trim_base),
    .slope    (trim_slope),
    .offset   (trim_offset),
    .band     (band),
    .trim     (trim)
  );

  lock_detect u_lock_detect (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .waiting    (waiting),
    .locked     (locked),
    .lock_clean (lock_clean),
    .fb_count   (fb_count),
    .found      (lock_found),
    .timeout    (lock_timeout),
    .loss       (lock_loss)
  );

endmodule
