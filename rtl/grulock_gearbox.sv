`timescale 1ns / 1ps

// The gearbox packs two deserialiser words into one clk_core word, the older word in the low byte.
// The error samples and the frequency detector's flags travel with their data. clk_core is clk_word
// divided by two in the deserialiser and rises with every other clk_word edge, so we hand the pair
// across as a same-source path of two clk_word periods without a synchroniser.
module grulock_gearbox (
  input  logic        clk_word,
  input  logic        word_rst_n,
  input  logic        clk_core,
  input  logic        core_rst_n,
  input  logic [7:0]  dout,
  input  logic [3:0]  eout,
  input  logic        fact_up,
  input  logic        fact_dn,
  output logic [15:0] data,
  output logic [7:0]  errors,
  output logic [1:0]  fd_up,
  output logic [1:0]  fd_dn,
  output logic        valid
);

  logic [13:0] older;
  logic [13:0] newer;
  logic [1:0]  fill;

  // clk_word side: the last two words
  always_ff @(posedge clk_word or negedge word_rst_n)
    if (!word_rst_n) begin
      older <= '0;
      newer <= '0;
      fill  <= '0;
    end else begin
      older <= newer;
      newer <= {fact_dn, fact_up, eout, dout};
      fill  <= {fill[0], 1'b1};
    end

  // clk_core side: the pair as it stood at the previous clk_word edge
  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) begin
      data   <= '0;
      errors <= '0;
      fd_up  <= '0;
      fd_dn  <= '0;
      valid  <= 1'b0;
    end else begin
      data   <= {newer[7:0], older[7:0]};
      errors <= {newer[11:8], older[11:8]};
      fd_up  <= {newer[12], older[12]};
      fd_dn  <= {newer[13], older[13]};
      valid  <= fill[1];
    end

endmodule
