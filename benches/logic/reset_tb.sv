`timescale 1ns / 1ps

// Reset testbench: every output bit must be 0 or 1 from reset onwards
module reset_tb;

  localparam int OutputBits = 3 + 1 + 1 + 1 + 6 + 1 + 6 + 16 + 1 + 1 + 1 + 32;

  logic        clk_word = 1'b0;
  logic        clk_core = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  dout = '0;
  logic [3:0]  eout = '0;
  logic        fact_up = 1'b0;
  logic        fact_dn = 1'b0;
  logic        vc_hi = 1'b0;
  logic        vc_lo = 1'b0;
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

  wire [OutputBits-1:0] outputs = {band, vc_preset, vc_narrow, fd_en, tap, tap_sign, thr, word,
                                   word_valid, lock, cal_fail, reg_rdata};

  logic [OutputBits-1:0] unknown = '0;
  logic [6:0]            prbs = 7'h7F;
  int                    samples = 0;
  int                    count;
  logic [3:0]            read_addr = '0;
  int                    retry_reads = 0;
  int                    retry_nonzero = 0;

  grulock_logic dut (.*);

  // clk_word at 156.25 MHz, clk_core at half of it rising together
  always #3.2 clk_word = ~clk_word;
  always @(posedge clk_word) clk_core <= ~clk_core;

  // PRBS7 data, error samples on the ones, a few frequency detector events
  always @(negedge clk_word) begin
    for (int i = 0; i < 8; i++) begin
      dout[i] = prbs[6] ^ prbs[5];
      prbs    = {prbs[5:0], dout[i]};
    end
    eout    = {dout[6], dout[4], dout[2], dout[0]};
    fact_up = ($urandom % 64) == 0;
    fact_dn = ($urandom % 64) == 0;
    vc_hi   = ($urandom % 16) == 0;
    vc_lo   = ($urandom % 16) == 0;
  end

  // register reads over the whole map, one override write
  always @(negedge clk_core) begin
    reg_addr  <= reg_addr + 4'd1;
    reg_write <= (samples == 150);
    reg_wdata <= 32'h2000_0000;
  end

  task automatic sample();
    samples += 1;
    for (int i = 0; i < OutputBits; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  // every output once a clk_core period, in reset and after it
  always @(negedge clk_core) sample();

  // No search can fail within the run, so the retry counter must read 0 once out of reset
  always @(posedge clk_core) read_addr <= reg_addr;
  always @(negedge clk_core)
    if (dut.core_rst_n && read_addr == dut.registers.AddrRetries) begin
      retry_reads += 1;
      if (reg_rdata !== 32'd0)
        retry_nonzero += 1;
    end

  // the reset is asserted before the first clock edge, so it must act without one
  initial begin
    #1 rst_n = 1'b0;
    #1 sample();
    repeat (20) @(posedge clk_core);
    #1.7 rst_n = 1'b1;
    repeat (400) @(posedge clk_core);
    @(negedge clk_core);
    #1;
    count = 0;
    for (int i = 0; i < OutputBits; i++)
      count += unknown[i];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", count);
    $display("retry_reads = %0d", retry_reads);
    $display("retry_nonzero = %0d", retry_nonzero);
    $finish;
  end

endmodule
