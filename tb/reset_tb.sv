//------------------------------------------------------------------------------
// reset_tb.sv  Reset of criquad_ctrl from every sequencer state
//------------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_tb;

  //----------------------------------------------------------------------------
  // Settings
  //----------------------------------------------------------------------------
  localparam int REF_HALF_PS   = 2000;
  localparam int RESET_CYCLES  = 17;
  localparam int REACH_CYCLES  = 4000;
  localparam int OUTPUT_BITS   = 24;

  localparam int RESET     = 0;
  localparam int BIAS      = 1;
  localparam int SEARCH    = 2;
  localparam int TRIM      = 3;
  localparam int RELEASE   = 4;
  localparam int LOCK_WAIT = 5;
  localparam int LOCKED    = 6;
  localparam int FAIL      = 7;

  // fb_clk: gated by en and div_clr, never toggling, or free-running
  localparam int FB_RUN   = 0;
  localparam int FB_STILL = 1;
  localparam int FB_FREE  = 2;

  // lock_clean: clean once the loop is released, never clean, or a fixed pattern
  localparam int CLEAN   = 0;
  localparam int UNCLEAN = 1;
  localparam int PATTERN = 2;

  //----------------------------------------------------------------------------
  // Device
  //----------------------------------------------------------------------------
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb_clk = 1'b0;
  logic       lock_clean = 1'b0;
  logic [3:0] reg_addr = 4'd11;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  wire  [7:0] reg_rdata;
  wire        lock;
  wire        en;
  wire        div_clr;
  wire        hold;
  wire  [4:0] band;
  wire  [3:0] trim;
  wire        m_sel;
  wire        s1;
  wire        s0;

  criquad_ctrl dut (
    .ref_clk    (ref_clk),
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

  wire [OUTPUT_BITS-1:0] outputs = {reg_rdata, lock, en, div_clr, hold, band, trim, m_sel, s1, s0};

  always #(REF_HALF_PS) ref_clk = ~ref_clk;

  //----------------------------------------------------------------------------
  // Reset values
  //----------------------------------------------------------------------------
  function automatic logic [7:0] reset_read(input logic [3:0] address);
    case (address)
      4'd1:    reset_read = 8'h20;
      4'd2:    reset_read = 8'd16;
      4'd3:    reset_read = 8'd8;
      4'd4:    reset_read = 8'd6;
      4'd5:    reset_read = 8'd1;
      4'd6:    reset_read = 8'd24;
      4'd7:    reset_read = 8'd20;
      4'd8:    reset_read = 8'd28;
      4'd9:    reset_read = 8'd25;
      4'd10:   reset_read = 8'd27;
      4'd12:   reset_read = 8'd16;
      4'd13:   reset_read = 8'd8;
      4'd15:   reset_read = 8'hC4;
      default: reset_read = 8'd0;
    endcase
  endfunction

  // lock 0, en 0, div_clr 1, hold 1, band 16, trim 8, M = 4, S = 0
  function automatic logic [OUTPUT_BITS-1:0] reset_outputs(input logic [3:0] address);
    reset_outputs = {reset_read(address), 1'b0, 1'b0, 1'b1, 1'b1, 5'd16, 4'd8, 1'b1, 1'b0, 1'b0};
  endfunction

  function automatic int ones(input logic [OUTPUT_BITS-1:0] value);
    ones = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) ones += value[i];
  endfunction

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] value);
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown_bits[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
  endfunction

  //----------------------------------------------------------------------------
  // Ring and divider stand-in
  //----------------------------------------------------------------------------
  // Bands 3.2% apart with the target between bands 20 and 21 for every N. With
  // the loop released, fb follows ref 50 ps late, as a locked loop would.
  int  fb_mode = FB_RUN;
  real fb_half_ps;

  always @* begin
    int ratio;
    ratio = m_sel === 1'b1 ? 16 : 12 + 2 * (s1 === 1'b1) + (s0 === 1'b1);
    fb_half_ps = 0.5e12 * ratio / (4.0e9 * (1.032 ** ($itor(band) - 20.5)) * ratio / 16.0);
    if (^band === 1'bx) fb_half_ps = 2000.0;
  end

  always begin
    if (fb_mode == FB_STILL ||
        (fb_mode == FB_RUN && (div_clr !== 1'b0 || en !== 1'b1))) begin
      fb_clk = 1'b0;
      #100;
    end else if (fb_mode == FB_RUN && hold === 1'b0) begin
      @(posedge ref_clk);
      #50 fb_clk = 1'b1;
      #(REF_HALF_PS) fb_clk = 1'b0;
    end else begin
      fb_clk = 1'b1;
      #(fb_half_ps);
      fb_clk = 1'b0;
      #(fb_half_ps);
    end
  end

  //----------------------------------------------------------------------------
  // Lock sampler stand-in
  //----------------------------------------------------------------------------
  int clean_mode = CLEAN;
  int released_cycles = 0;
  logic [15:0] pattern = 16'hACE1;

  always @(negedge ref_clk) begin
    released_cycles <= hold === 1'b0 ? released_cycles + 1 : 0;
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    case (clean_mode)
      CLEAN:   lock_clean <= hold === 1'b0 && released_cycles >= 20;
      UNCLEAN: lock_clean <= 1'b0;
      default: lock_clean <= hold === 1'b0 && released_cycles >= 20 &&
                             (released_cycles < 60 || pattern[0] || pattern[1]);
    endcase
  end

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------
  // Outputs are sampled at every falling ref edge: after a release for unknown
  // bits, and while rst_n is low against their reset values.
  logic [OUTPUT_BITS-1:0] case_unknown;
  logic [OUTPUT_BITS-1:0] case_mismatch;
  bit   checking = 1'b0;

  task automatic check_reset_values();
    case_mismatch |= (outputs ^ reset_outputs(reg_addr)) | unknown_bits(outputs);
  endtask

  always @(negedge ref_clk)
    if (checking) begin
      if (rst_n === 1'b0) check_reset_values();
      else                case_unknown |= unknown_bits(outputs);
    end

  //----------------------------------------------------------------------------
  // Register port
  //----------------------------------------------------------------------------
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(posedge ref_clk);
    #500;
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(posedge ref_clk);
    #500;
    reg_we    = 1'b0;
    reg_addr  = 4'd11;
  endtask

  function automatic int state_now();
    state_now = reg_addr == 4'd11 ? int'(reg_rdata[7:5]) : -1;
  endfunction

  //----------------------------------------------------------------------------
  // Cases
  //----------------------------------------------------------------------------
  // Each case releases rst_n, drives the logic into one state, waits a number
  // of cycles in it and drops rst_n again part way through a cycle.
  // setup: 0 none, 1 trim law and set registers written, 2 warm start,
  // 3 N = 13, 4 band override alone
  int case_state [$];
  int case_cycles [$];
  int case_fb [$];
  int case_clean [$];
  int case_setup [$];

  task automatic add(input int state, input int cycles, input int fb, input int clean,
                     input int setup);
    case_state.push_back(state);
    case_cycles.push_back(cycles);
    case_fb.push_back(fb);
    case_clean.push_back(clean);
    case_setup.push_back(setup);
  endtask

  initial begin
    add(RESET,     0,   FB_RUN,   CLEAN,   0);
    add(RESET,     1,   FB_FREE,  CLEAN,   0);
    add(BIAS,      0,   FB_RUN,   CLEAN,   0);
    add(BIAS,      7,   FB_FREE,  CLEAN,   1);
    add(BIAS,      15,  FB_STILL, CLEAN,   0);
    add(SEARCH,    0,   FB_RUN,   CLEAN,   1);
    add(SEARCH,    1,   FB_RUN,   CLEAN,   0);
    add(SEARCH,    3,   FB_RUN,   CLEAN,   3);
    add(SEARCH,    4,   FB_FREE,  CLEAN,   0);
    add(SEARCH,    66,  FB_RUN,   CLEAN,   1);
    add(SEARCH,    67,  FB_RUN,   CLEAN,   0);
    add(SEARCH,    68,  FB_RUN,   CLEAN,   0);
    add(SEARCH,    70,  FB_STILL, CLEAN,   0);
    add(SEARCH,    137, FB_RUN,   CLEAN,   3);
    add(SEARCH,    205, FB_FREE,  CLEAN,   0);
    add(SEARCH,    273, FB_RUN,   CLEAN,   1);
    add(SEARCH,    339, FB_RUN,   CLEAN,   0);
    add(SEARCH,    340, FB_STILL, CLEAN,   0);
    add(SEARCH,    372, FB_RUN,   CLEAN,   0);
    add(SEARCH,    407, FB_RUN,   CLEAN,   1);
    add(TRIM,      0,   FB_RUN,   CLEAN,   1);
    add(TRIM,      0,   FB_RUN,   CLEAN,   4);
    add(RELEASE,   0,   FB_RUN,   CLEAN,   0);
    add(RELEASE,   0,   FB_FREE,  CLEAN,   2);
    add(LOCK_WAIT, 0,   FB_RUN,   CLEAN,   1);
    add(LOCK_WAIT, 12,  FB_RUN,   CLEAN,   2);
    add(LOCK_WAIT, 31,  FB_RUN,   CLEAN,   3);
    add(LOCK_WAIT, 200, FB_RUN,   UNCLEAN, 0);
    add(LOCKED,    0,   FB_RUN,   CLEAN,   1);
    add(LOCKED,    130, FB_RUN,   CLEAN,   3);
    add(LOCKED,    300, FB_RUN,   CLEAN,   2);
    add(LOCKED,    5,   FB_RUN,   PATTERN, 0);
    add(FAIL,      0,   FB_STILL, CLEAN,   0);
    add(FAIL,      20,  FB_STILL, CLEAN,   1);
    add(FAIL,      0,   FB_RUN,   UNCLEAN, 3);
    add(FAIL,      9,   FB_FREE,  UNCLEAN, 0);
  end

  //----------------------------------------------------------------------------
  // Run
  //----------------------------------------------------------------------------
  int total_unknown = 0;
  int total_mismatch = 0;
  int unreached = 0;

  int dropped_state;

  // The drop lands phase_ps after the next rising ref edge, or, with now set,
  // that far into the rest of the present cycle.
  task automatic drop_reset(input int phase_ps, input bit now);
    if (now) #(phase_ps / 2);
    else     @(posedge ref_clk) #(phase_ps);
    dropped_state = state_now();
    rst_n = 1'b0;
    #1 check_reset_values();
    for (int i = 0; i < RESET_CYCLES; i++) begin
      @(posedge ref_clk);
      #500 reg_addr = 4'(i);
    end
    @(posedge ref_clk);
    #500 reg_addr = 4'd11;
  endtask

  task automatic setup_registers(input int setup);
    case (setup)
      1: begin
        write_register(4'd4, 8'h03);
        write_register(4'd5, 8'h85);
        write_register(4'd8, 8'h05);
        write_register(4'd2, 8'h07);
        write_register(4'd3, 8'h02);
      end
      2: begin
        write_register(4'd2, 8'd20);
        write_register(4'd3, 8'd11);
        write_register(4'd0, 8'h07);
      end
      3: write_register(4'd1, 8'h19);
      4: begin
        write_register(4'd2, 8'd21);
        write_register(4'd0, 8'h03);
      end
      default: ;
    endcase
  endtask

  function automatic int phase(input int index);
    case (index % 4)
      0:       phase = 100;
      1:       phase = 1300;
      2:       phase = 2100;
      default: phase = 3900;
    endcase
  endfunction

  initial begin
    #700;
    checking = 1'b1;
    drop_reset(phase(3), 1'b0);

    for (int k = 0; k < case_state.size(); k++) begin
      int reached;
      int waited;

      // release, with this case's fb and lock_clean behaviour
      case_unknown  = '0;
      case_mismatch = '0;
      fb_mode       = case_fb[k];
      clean_mode    = case_clean[k];
      #(phase(k + 1)) rst_n = 1'b1;

      // drive to the state
      setup_registers(case_setup[k]);
      reached = 0;
      for (waited = 0; waited < REACH_CYCLES && !reached; waited++) begin
        @(negedge ref_clk);
        if (state_now() == case_state[k]) reached = 1;
      end
      for (int i = 1; i < case_cycles[k]; i++)
        @(posedge ref_clk);

      // reset from that state, then report
      drop_reset(phase(k), case_cycles[k] == 0);
      if (dropped_state != case_state[k]) reached = 0;
      if (!reached) unreached++;
      total_unknown  += ones(case_unknown);
      total_mismatch += ones(case_mismatch);
      $display("case %0d state %0d cycles %0d fb %0d clean %0d setup %0d: dropped in %0d, unknown %0d mismatch %0d",
               k, case_state[k], case_cycles[k], case_fb[k], case_clean[k], case_setup[k],
               dropped_state, ones(case_unknown), ones(case_mismatch));
    end

    $display("unknown_bits = %0d", total_unknown);
    $display("reset_mismatch_bits = %0d", total_mismatch);
    $display("unreached_cases = %0d", unreached);
    $display("reset_cases = %0d", case_state.size());
    $display("reset test done");
    $finish;
  end

endmodule
