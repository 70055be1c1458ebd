`timescale 1ns / 1ps

// Top of the closed-loop bench: the loop model drives the packed stimulus and clocks
module grulock_loop_top;

  logic [1:0]  clocks = 2'b00;      // {clk_core, clk_word}
  logic        rst_n = 1'b0;
  logic [15:0] stimulus = '0;       // {vc_lo, vc_hi, fact_dn, fact_up, eout, dout}
  logic [3:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_write = 1'b0;

  wire [2:0]  band;
  wire        vc_preset;
  wire        vc_narrow;
  wire        fd_en;
  wire [5:0]  tap;
  wire        tap_sign;
  wire [5:0]  thr;
  wire [15:0] word;
  wire        word_valid;
  wire        lock;
  wire        cal_fail;
  wire [31:0] reg_rdata;

  // what the loop model and the bench read once a clk_core period
  wire [23:0] observe = {lane_logic.state, cal_fail, lock, thr, tap_sign, tap, fd_en, vc_narrow, vc_preset, band};

  grulock_logic lane_logic (
    .clk_word(clocks[0]), .clk_core(clocks[1]), .rst_n,
    .dout(stimulus[7:0]), .eout(stimulus[11:8]), .fact_up(stimulus[12]), .fact_dn(stimulus[13]),
    .vc_hi(stimulus[14]), .vc_lo(stimulus[15]),
    .band, .vc_preset, .vc_narrow, .fd_en, .tap, .tap_sign, .thr, .word, .word_valid, .lock, .cal_fail,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata
  );

endmodule
