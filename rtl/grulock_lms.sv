`timescale 1ns / 1ps

// Sign-sign LMS of the signed DFE tap and the error threshold. Each error sample of an even bit whose
// decision is 1 votes once for the threshold (up when the summer was above it) and once for the tap
// (up when the error and the previous odd decision have the same sign). The votes of a word add into
// an integrator, and a code moves by one when its integrator reaches the step size, which is larger
// in Track than in Train. While disabled (search) it holds the threshold at the detect code and the
// tap at zero, so every training starts from there.
module grulock_lms #(
  parameter int TRAIN_STEP = 16,
  parameter int TRACK_STEP = 64,
  parameter int THR_DETECT = 5
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       data,
  input  logic [7:0]        errors,
  input  logic              valid,
  input  logic              enable,
  input  logic              slow,
  input  logic              hold_tap,
  input  logic              hold_thr,
  output logic signed [6:0] tap_value,
  output logic [5:0]        thr,
  output logic              at_end
);

  localparam int AccWidth = 10;

  logic                       previous_odd;
  logic [7:0]                 decisions;
  logic [7:0]                 previous;
  logic [4:0]                 samples;
  logic [4:0]                 thr_up_votes;
  logic [4:0]                 tap_up_votes;
  logic signed [4:0]          thr_votes;
  logic signed [4:0]          tap_votes;
  logic signed [AccWidth-1:0] thr_acc;
  logic signed [AccWidth-1:0] tap_acc;
  logic signed [AccWidth-1:0] thr_sum;
  logic signed [AccWidth-1:0] tap_sum;
  logic signed [AccWidth-1:0] step;

  // votes of this word
  assign decisions    = {data[14], data[12], data[10], data[8], data[6], data[4], data[2], data[0]};
  assign previous     = {data[13], data[11], data[9], data[7], data[5], data[3], data[1], previous_odd};
  assign samples      = 5'($countones(decisions));
  assign thr_up_votes = 5'($countones(decisions & errors));
  assign tap_up_votes = 5'($countones(decisions & ~(errors ^ previous)));

  // a word's votes reach the integrators a cycle later, for timing at the slow corner
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      thr_votes <= '0;
      tap_votes <= '0;
    end else if (valid) begin
      thr_votes <= 5'(2 * thr_up_votes) - samples;
      tap_votes <= 5'(2 * tap_up_votes) - samples;
    end

  assign step    = slow ? AccWidth'(TRACK_STEP) : AccWidth'(TRAIN_STEP);
  assign thr_sum = thr_acc + AccWidth'(thr_votes);
  assign tap_sum = tap_acc + AccWidth'(tap_votes);
  assign at_end  = (tap_value == 7'sd63) || (tap_value == -7'sd63) || (thr == 6'd0) || (thr == 6'd63);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous_odd <= 1'b0;
      thr_acc      <= '0;
      tap_acc      <= '0;
      tap_value    <= '0;
      thr          <= 6'(THR_DETECT);
    end else if (valid) begin
      previous_odd <= data[15];

      if (!enable) begin
        thr_acc <= '0;
        thr     <= 6'(THR_DETECT);
      end else if (!hold_thr) begin
        if (thr_sum >= step) begin
          thr_acc <= '0;
          if (thr != 6'd63) thr <= thr + 6'd1;
        end else if (thr_sum <= -step) begin
          thr_acc <= '0;
          if (thr != 6'd0) thr <= thr - 6'd1;
        end else begin
          thr_acc <= thr_sum;
        end
      end else begin
        thr_acc <= '0;
      end

      // Search holds the tap at zero too, because a trained tap's feedback on an idle line
      // can reach the detect level after a loss of lock.
      if (!enable) begin
        tap_acc   <= '0;
        tap_value <= '0;
      end else if (!hold_tap) begin
        if (tap_sum >= step) begin
          tap_acc <= '0;
          if (tap_value != 7'sd63) tap_value <= tap_value + 7'sd1;
        end else if (tap_sum <= -step) begin
          tap_acc <= '0;
          if (tap_value != -7'sd63) tap_value <= tap_value - 7'sd1;
        end else begin
          tap_acc <= tap_sum;
        end
      end else begin
        tap_acc <= '0;
      end
    end

endmodule
