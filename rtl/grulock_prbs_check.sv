`timescale 1ns / 1ps

// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker with saturating counters
module grulock_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic        valid,
  input  logic        enable,
  input  logic        clear,
  output logic [31:0] errors,
  output logic [31:0] bits
);

  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [4:0]  mismatches;
  logic [4:0]  word_mismatches;
  logic        word_counted;

  // each bit against the two it was made from, seven and six bits back
  assign stream     = {data, history};
  assign mismatch   = stream[22:7] ^ stream[16:1] ^ stream[15:0];
  assign mismatches = 5'($countones(mismatch));

  // a word's count adds into the totals a cycle later, for timing at the slow corner
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history         <= '0;
      word_mismatches <= '0;
      word_counted    <= 1'b0;
      errors          <= '0;
      bits            <= '0;
    end else begin
      if (valid)
        history <= data[15:9];
      word_mismatches <= mismatches;
      word_counted    <= valid && enable;

      if (clear) begin
        errors <= '0;
        bits   <= '0;
      end else if (word_counted) begin
        errors <= (errors > 32'hFFFF_FFFF - 32'(word_mismatches)) ? 32'hFFFF_FFFF
                                                                  : errors + 32'(word_mismatches);
        bits   <= (bits > 32'hFFFF_FFEF) ? 32'hFFFF_FFFF : bits + 32'd16;
      end
    end

endmodule
