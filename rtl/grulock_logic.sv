`timescale 1ns / 1ps

// Lane logic: the gearbox, PRBS7 checker, register block, sequencer and LMS. Everything but the
// gearbox's input side runs on clk_core, and the register overrides take the codes from the
// sequencer and the LMS.
module grulock_logic #(
  parameter logic [63:0] CORE_CYCLES_PER_US = {8'd102, 8'd97, 8'd91, 8'd85, 8'd80, 8'd74, 8'd69, 8'd63},
  // Search holds the threshold here to judge data presence, and training starts from it. With the
  // error slicer's offset at 3 sigma (24 mV) either way, the level must stay clear of the idle
  // line's noise and the front end's offsets, and below the smallest main cursor (about 107 mV).
  // The DAC's step follows 1/(uCox R), so code 5 lies at 43 mV at ss and -40 C (7.2 mV a code from
  // +7 mV), 51 mV at tt and 83 mV at ff, 105 C, 1.71 V with low passives (20.5 mV a code from
  // -19 mV). Less the offset it leaves 19 mV for the front end's offsets at ss, and plus the
  // offset it reaches 107 mV at ff, against that corner's own main cursor of about 190 mV. Code 6
  // would reach 104 + 24 mV at ff, and code 4 would leave 12 mV at ss.
  parameter int          THR_DETECT         = 5
) (
  input  logic        clk_word,
  input  logic        clk_core,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  input  logic [3:0]  eout,
  input  logic        fact_up,
  input  logic        fact_dn,
  input  logic        vc_hi,
  input  logic        vc_lo,
  output logic [2:0]  band,
  output logic        vc_preset,
  output logic        vc_narrow,
  output logic        fd_en,
  output logic [5:0]  tap,
  output logic        tap_sign,
  output logic [5:0]  thr,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        lock,
  output logic        cal_fail,
  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  output logic [31:0] reg_rdata
);

  logic              word_rst_n;
  logic              core_rst_n;
  logic              vc_hi_sync;
  logic              vc_lo_sync;
  logic [7:0]        errors;
  logic [1:0]        fd_up;
  logic [1:0]        fd_dn;
  logic [2:0]        search_band;
  logic              lms_enable;
  logic              lms_slow;
  logic              cal_fail_search;
  logic              cal_fail_train;
  logic [2:0]        state;
  logic              lock_lost;
  logic              search_retry;
  logic signed [6:0] tap_trained;
  logic [5:0]        thr_trained;
  logic              at_end;
  logic [31:0]       check_errors;
  logic [31:0]       check_bits;
  logic              band_override;
  logic              tap_override;
  logic              thr_override;
  logic [2:0]        band_value;
  logic [5:0]        tap_value;
  logic              tap_sign_value;
  logic [5:0]        thr_value;
  logic              clear_cal_fail;
  logic              restart;
  logic              clear_counters;

  // resets and synchronisers
  grulock_reset_sync word_reset (.clk(clk_word), .rst_n, .rst_sync_n(word_rst_n));
  grulock_reset_sync core_reset (.clk(clk_core), .rst_n, .rst_sync_n(core_rst_n));
  grulock_sync vc_hi_synchroniser (.clk(clk_core), .rst_n(core_rst_n), .d(vc_hi), .q(vc_hi_sync));
  grulock_sync vc_lo_synchroniser (.clk(clk_core), .rst_n(core_rst_n), .d(vc_lo), .q(vc_lo_sync));

  grulock_gearbox gearbox (
    .clk_word, .word_rst_n, .clk_core, .core_rst_n,
    .dout, .eout, .fact_up, .fact_dn,
    .data(word), .errors, .fd_up, .fd_dn, .valid(word_valid)
  );

  grulock_prbs_check prbs_checker (
    .clk(clk_core), .rst_n(core_rst_n), .data(word), .valid(word_valid), .enable(lock),
    .clear(clear_counters), .errors(check_errors), .bits(check_bits)
  );

  grulock_sequencer #(.CORE_CYCLES_PER_US(CORE_CYCLES_PER_US)) sequencer (
    .clk(clk_core), .rst_n(core_rst_n), .valid(word_valid), .data(word), .errors, .fd_up, .fd_dn,
    .vc_hi(vc_hi_sync), .vc_lo(vc_lo_sync), .at_end, .clock_band(band), .restart, .clear_cal_fail,
    .band(search_band), .vc_preset, .vc_narrow, .fd_en, .lock, .lms_enable, .lms_slow,
    .cal_fail_search, .cal_fail_train, .state, .lock_lost, .search_retry
  );

  grulock_lms #(.THR_DETECT(THR_DETECT)) lms (
    .clk(clk_core), .rst_n(core_rst_n), .data(word), .errors, .valid(word_valid),
    .enable(lms_enable), .slow(lms_slow), .hold_tap(tap_override), .hold_thr(thr_override),
    .tap_value(tap_trained), .thr(thr_trained), .at_end
  );

  grulock_registers #(.THR_DETECT(THR_DETECT)) registers (
    .clk(clk_core), .rst_n(core_rst_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .state, .lock, .cal_fail, .cal_fail_search, .cal_fail_train, .word_valid, .band, .tap, .tap_sign,
    .thr, .check_errors, .check_bits, .lock_lost, .search_retry, .band_override, .tap_override, .thr_override,
    .band_value, .tap_value, .tap_sign_value, .thr_value, .clear_cal_fail, .restart, .clear_counters
  );

  assign cal_fail = cal_fail_search || cal_fail_train;

  // codes to the analog side, registered so that they never glitch
  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) begin
      band     <= 3'd7;
      tap      <= '0;
      tap_sign <= 1'b0;
      thr      <= 6'(THR_DETECT);
    end else begin
      band     <= band_override ? band_value : search_band;
      tap      <= tap_override ? tap_value : 6'(tap_trained < 0 ? -tap_trained : tap_trained);
      tap_sign <= tap_override ? tap_sign_value : tap_trained < 0;
      thr      <= thr_override ? thr_value : thr_trained;
    end

endmodule
