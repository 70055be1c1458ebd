`timescale 1ns / 1ps

// Register block on a synchronous port in the clk_core domain. Read data follow the address one cycle
// later. Writing 1 to the cal_fail bit of the status register clears the flag, and the command
// register's bits are pulses that read back as 0. The counters saturate, and the command register's
// clear bit zeroes them.
module grulock_registers #(
  parameter int THR_DETECT = 5
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [3:0]        reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]       reg_wdata,    // the map leaves some bits unused
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic              reg_write,
  output logic [31:0]       reg_rdata,
  input  logic [2:0]        state,
  input  logic              lock,
  input  logic              cal_fail,
  input  logic              cal_fail_search,
  input  logic              cal_fail_train,
  input  logic              word_valid,
  input  logic [2:0]        band,
  input  logic [5:0]        tap,
  input  logic              tap_sign,
  input  logic [5:0]        thr,
  input  logic [31:0]       check_errors,
  input  logic [31:0]       check_bits,
  input  logic              lock_lost,
  input  logic              search_retry,
  output logic              band_override,
  output logic              tap_override,
  output logic              thr_override,
  output logic [2:0]        band_value,
  output logic [5:0]        tap_value,
  output logic              tap_sign_value,
  output logic [5:0]        thr_value,
  output logic              clear_cal_fail,
  output logic              restart,
  output logic              clear_counters
);

  localparam logic [3:0] AddrStatus   = 4'd0;
  localparam logic [3:0] AddrCodes    = 4'd1;
  localparam logic [3:0] AddrOverride = 4'd2;
  localparam logic [3:0] AddrCommand  = 4'd3;
  localparam logic [3:0] AddrErrors   = 4'd4;
  localparam logic [3:0] AddrBits     = 4'd5;
  localparam logic [3:0] AddrLosses   = 4'd6;
  localparam logic [3:0] AddrRetries  = 4'd7;

  logic [15:0] losses;
  logic [15:0] retries;
  logic [31:0] override_word;

  assign override_word = {2'b00, thr_value, 1'b0, tap_sign_value, tap_value, 5'b00000, band_value,
                          5'b00000, thr_override, tap_override, band_override};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_rdata      <= '0;
      band_override  <= 1'b0;
      tap_override   <= 1'b0;
      thr_override   <= 1'b0;
      band_value     <= 3'd7;
      tap_value      <= '0;
      tap_sign_value <= 1'b0;
      thr_value      <= 6'(THR_DETECT);
      clear_cal_fail <= 1'b0;
      restart        <= 1'b0;
      clear_counters <= 1'b0;
      losses         <= '0;
      retries        <= '0;
    end else begin
      clear_cal_fail <= reg_write && reg_addr == AddrStatus && reg_wdata[4];
      restart        <= reg_write && reg_addr == AddrCommand && reg_wdata[0];
      clear_counters <= reg_write && reg_addr == AddrCommand && reg_wdata[1];

      if (reg_write && reg_addr == AddrOverride) begin
        band_override  <= reg_wdata[0];
        tap_override   <= reg_wdata[1];
        thr_override   <= reg_wdata[2];
        band_value     <= reg_wdata[10:8];
        tap_value      <= reg_wdata[21:16];
        tap_sign_value <= reg_wdata[22];
        thr_value      <= reg_wdata[29:24];
      end

      if (clear_counters)
        losses <= '0;
      else if (lock_lost && losses != 16'hFFFF)
        losses <= losses + 16'd1;

      if (clear_counters)
        retries <= '0;
      else if (search_retry && retries != 16'hFFFF)
        retries <= retries + 16'd1;

      case (reg_addr)
        AddrStatus:   reg_rdata <= {21'd0, band, word_valid, cal_fail_train, cal_fail_search, cal_fail, lock, state};
        AddrCodes:    reg_rdata <= {13'd0, band, 2'b00, thr, 1'b0, tap_sign, tap};
        AddrOverride: reg_rdata <= override_word;
        AddrErrors:   reg_rdata <= check_errors;
        AddrBits:     reg_rdata <= check_bits;
        AddrLosses:   reg_rdata <= {16'd0, losses};
        AddrRetries:  reg_rdata <= {16'd0, retries};
        default:      reg_rdata <= '0;
      endcase
    end

endmodule
