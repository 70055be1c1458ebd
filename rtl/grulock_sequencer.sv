`timescale 1ns / 1ps

// The sequencer brings the lane up and watches its lock. Coarse search steps down from band 7 while
// the recovered bits toggle less often than the data would (the ring is fast), fine search then
// steps either way on the window comparators with the frequency detector pulling, acquire waits for
// the frequency detector to fall quiet, and Train and Track run the LMS. Every wait is counted in
// one-microsecond windows whose length in clk_core cycles follows the current band, because the
// clock we count is the ring being tuned. A coarse window whose head saw no data is not judged,
// so data that arrive partway through one wait for the next. After a failed search it waits in
// band 0, the slowest clock for the ring and all it drives, and retries from band 7 once data are
// present. The wait doubles up to a cap of about 1 ms after a search that had data throughout,
// and goes back to the first wait after one that lost them.
module grulock_sequencer #(
  // clk_core cycles in 1 us per band (band 7 in the top byte): ceil((500 + 45 * band) MHz / 8)
  parameter logic [63:0] CORE_CYCLES_PER_US     = {8'd102, 8'd97, 8'd91, 8'd85, 8'd80, 8'd74, 8'd69, 8'd63},
  parameter int          COARSE_SETTLE_CYCLES   = 8,
  parameter int          COARSE_CYCLES          = 128,
  parameter int          COARSE_HEAD_CYCLES     = 16,
  parameter int          COARSE_MIN_TRANSITIONS = 860,
  parameter int          FD_LIMIT               = 2,
  parameter int          PRESET_CYCLES          = 8,
  parameter int          FINE_DWELL_WINDOWS     = 3,
  parameter int          FINE_MAX_WINDOWS       = 20,
  parameter int          LOCK_WINDOWS           = 2,
  parameter int          ACQUIRE_MAX_WINDOWS    = 16,
  parameter int          LOSS_WINDOWS           = 2,
  parameter int          TRAIN_WINDOWS          = 10,
  parameter int          END_HOLD_WINDOWS       = 10,
  // The first wait of 2 windows delays a host that starts sending after an idle-line failure by
  // about a microsecond against an immediate retry.
  parameter int          BACKOFF_FIRST_WINDOWS  = 2,
  parameter int          BACKOFF_CAP_WINDOWS    = 1000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        valid,
  input  logic [15:0] data,
  input  logic [7:0]  errors,
  input  logic [1:0]  fd_up,
  input  logic [1:0]  fd_dn,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        at_end,
  input  logic [2:0]  clock_band,
  input  logic        restart,
  input  logic        clear_cal_fail,
  output logic [2:0]  band,
  output logic        vc_preset,
  output logic        vc_narrow,
  output logic        fd_en,
  output logic        lock,
  output logic        lms_enable,
  output logic        lms_slow,
  output logic        cal_fail_search,
  output logic        cal_fail_train,
  output logic [2:0]  state,
  output logic        lock_lost,
  output logic        search_retry
);

  // lock and the LMS come straight from state bits
  localparam logic [2:0] Coarse   = 3'd0;
  localparam logic [2:0] Fine     = 3'd1;
  localparam logic [2:0] Acquire  = 3'd2;
  localparam logic [2:0] WaitData = 3'd3;
  localparam logic [2:0] Train    = 3'd4;
  localparam logic [2:0] Track    = 3'd5;

  localparam logic [1:0] StepNone = 2'd0;
  localparam logic [1:0] StepUp   = 2'd1;
  localparam logic [1:0] StepDown = 2'd2;

  logic        last_bit;
  logic [15:0] toggles;
  logic [4:0]  word_transitions_now;
  logic [3:0]  word_error_samples_now;
  logic [2:0]  word_fd_events_now;
  logic [4:0]  word_transitions;
  logic [3:0]  word_error_samples;
  logic [2:0]  word_fd_events;

  logic [7:0]  cycles_per_us;
  logic [7:0]  window_length;
  logic [7:0]  window_timer;
  logic [7:0]  settle;
  logic [11:0] transitions;
  logic [10:0] error_samples;
  logic [7:0]  fd_events;
  logic        vc_seen;
  logic [11:0] transitions_total;
  logic [10:0] error_samples_total;
  logic [7:0]  fd_events_total;
  logic        window_last;
  logic        window_quiet;
  logic        window_has_data;
  logic        head_last;
  logic        head_has_data;
  logic        head_data;
  logic        window_in_range;

  logic [4:0]  windows;
  logic [4:0]  fine_windows;
  logic [2:0]  run_windows;
  logic [4:0]  end_windows;
  logic        end_held;
  logic [7:0]  out_cycles;
  logic [1:0]  last_step;
  logic [10:0] wait_windows;
  logic [10:0] wait_limit;
  logic        wait_over;
  logic [10:0] next_wait_limit;
  logic        data_gone;
  logic        lost_data;
  logic        wait_doubles;
  logic        wait_restarts;

  // transitions, error samples of ones, and frequency detector events of this word
  // A word's counts are registered and join the window's totals with the next word: counting and
  // summing in one clk_core cycle missed 7.2 ns by 3.3 ns at ss_100C_1v60 after routing.
  assign toggles = data ^ {data[14:0], last_bit};

  assign word_transitions_now   = 5'($countones(toggles));
  assign word_error_samples_now = 4'($countones(errors & {data[14], data[12], data[10], data[8],
                                                          data[6], data[4], data[2], data[0]}));
  assign word_fd_events_now     = 3'($countones({fd_up, fd_dn}));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_transitions   <= '0;
      word_error_samples <= '0;
      word_fd_events     <= '0;
    end else if (valid) begin
      word_transitions   <= word_transitions_now;
      word_error_samples <= word_error_samples_now;
      word_fd_events     <= word_fd_events_now;
    end

  // window of 1 us in the band the ring runs, or the coarse count window
  // registered too, a cycle after a change of state or band, when the window has just restarted
  assign cycles_per_us = CORE_CYCLES_PER_US[8 * clock_band +: 8];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      window_length <= 8'(COARSE_CYCLES);
    else
      window_length <= (state == Coarse) ? 8'(COARSE_CYCLES) : cycles_per_us;

  assign window_last         = (settle == '0) && (window_timer == window_length - 8'd1);
  assign transitions_total   = transitions + 12'(word_transitions);
  assign error_samples_total = error_samples + 11'(word_error_samples);
  assign fd_events_total     = (fd_events > 8'd250) ? fd_events : fd_events + 8'(word_fd_events);
  assign window_quiet        = fd_events_total <= 8'(FD_LIMIT);
  // An idle line's noise toggles the decisions as often as data do, but it never reaches the
  // error threshold, which the LMS holds at its detect code outside Train and Track. So data are
  // present when one adjacent pair in eight differs and one even sample in sixteen is a one above
  // the threshold.
  assign window_has_data     = transitions_total >= {3'b000, window_length, 1'b0} &&
                               error_samples_total >= {4'b0000, window_length[7:1]};
  assign window_in_range     = !vc_seen && !vc_hi && !vc_lo;

  // data in the head of the window, by the same measure
  assign head_last = (settle == '0) && (window_timer == 8'(COARSE_HEAD_CYCLES - 1));
  assign head_data = transitions_total >= 12'(2 * COARSE_HEAD_CYCLES) &&
                     error_samples_total >= 11'(COARSE_HEAD_CYCLES / 2);

  // back-off between retries
  assign lost_data       = data_gone || !window_has_data;
  assign wait_over       = wait_windows + 11'd1 >= wait_limit;
  assign next_wait_limit = ({1'b0, wait_limit} << 1 > 12'(BACKOFF_CAP_WINDOWS)) ? 11'(BACKOFF_CAP_WINDOWS)
                                                                                : wait_limit << 1;

  assign lock       = state[2];
  assign lms_enable = state[2];
  assign lms_slow   = state[2] && state[0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_bit        <= 1'b0;
      state           <= Coarse;
      band            <= 3'd7;
      vc_preset       <= 1'b1;
      vc_narrow       <= 1'b1;
      fd_en           <= 1'b0;
      cal_fail_search <= 1'b0;
      cal_fail_train  <= 1'b0;
      lock_lost       <= 1'b0;
      search_retry    <= 1'b0;
      window_timer    <= '0;
      settle          <= 8'(COARSE_SETTLE_CYCLES);
      transitions     <= '0;
      error_samples   <= '0;
      fd_events       <= '0;
      vc_seen         <= 1'b0;
      windows         <= '0;
      fine_windows    <= '0;
      run_windows     <= '0;
      end_windows     <= '0;
      end_held        <= 1'b1;
      out_cycles      <= '0;
      last_step       <= StepNone;
      wait_windows    <= '0;
      wait_limit      <= 11'(BACKOFF_FIRST_WINDOWS);
      head_has_data   <= 1'b0;
      data_gone       <= 1'b0;
      wait_doubles    <= 1'b0;
      wait_restarts   <= 1'b0;
    end else begin
      lock_lost    <= 1'b0;
      search_retry <= 1'b0;

      if (clear_cal_fail) begin
        cal_fail_search <= 1'b0;
        cal_fail_train  <= 1'b0;
      end

      if (valid) begin
        last_bit <= data[15];

        // window counts
        if (settle != '0) begin
          settle        <= settle - 8'd1;
          window_timer  <= '0;
          transitions   <= '0;
          error_samples <= '0;
          fd_events     <= '0;
          vc_seen       <= 1'b0;
        end else if (window_last) begin
          window_timer  <= '0;
          transitions   <= '0;
          error_samples <= '0;
          fd_events     <= '0;
          vc_seen       <= 1'b0;
        end else begin
          window_timer  <= window_timer + 8'd1;
          transitions   <= transitions_total;
          error_samples <= error_samples_total;
          fd_events    <= fd_events_total;
          vc_seen      <= vc_seen | vc_hi | vc_lo;
        end

        if (head_last)
          head_has_data <= head_data;

        // a search window without data
        if (window_last && !window_has_data && (state == Coarse || state == Fine || state == Acquire))
          data_gone <= 1'b1;

        if (state == Fine && window_timer == 8'(PRESET_CYCLES) && windows == '0)
          vc_preset <= 1'b0;

        // a code at an end for whole windows
        if (!at_end)
          end_held <= 1'b0;
        if (window_last) begin
          if (!(end_held && at_end))
            end_windows <= '0;
          else if (end_windows != 5'h1F)
            end_windows <= end_windows + 5'd1;
          end_held    <= 1'b1;
        end
        if (clear_cal_fail)
          end_windows <= '0;

        // Vctrl outside the wide window
        out_cycles <= (vc_hi || vc_lo) ? ((out_cycles == 8'hFF) ? out_cycles : out_cycles + 8'd1) : '0;

        case (state)
          // A window whose head saw no data is not judged, and the next one counts afresh. Data
          // that first appear in it would mix the idle line's toggles, about 0.5, into its density
          // and hold a fast band.
          Coarse:
            if (window_last) begin
              if (!window_has_data) begin
                cal_fail_search <= 1'b1;
                state           <= WaitData;
                band            <= 3'd0;
                settle          <= 8'(COARSE_SETTLE_CYCLES);
                wait_windows    <= '0;
                wait_restarts   <= 1'b1;
                wait_doubles    <= 1'b0;
              end else if (head_has_data) begin
                if (transitions_total < 12'(COARSE_MIN_TRANSITIONS) && band != 3'd0) begin
                  band   <= band - 3'd1;
                  settle <= 8'(COARSE_SETTLE_CYCLES);
                end else begin
                  state        <= Fine;
                  vc_preset    <= 1'b1;
                  vc_narrow    <= 1'b1;
                  fd_en        <= 1'b1;
                  windows      <= '0;
                  fine_windows <= '0;
                  last_step    <= StepNone;
                end
              end
            end

          Fine:
            if (window_last) begin
              windows      <= windows + 5'd1;
              fine_windows <= fine_windows + 5'd1;
              if (windows + 5'd1 >= 5'(FINE_DWELL_WINDOWS)) begin
                if (!window_has_data || fine_windows + 5'd1 >= 5'(FINE_MAX_WINDOWS)) begin
                  cal_fail_search <= 1'b1;
                  state           <= WaitData;
                  band            <= 3'd0;
                  vc_preset       <= 1'b1;
                  fd_en           <= 1'b0;
                  settle          <= 8'(COARSE_SETTLE_CYCLES);
                  wait_windows    <= '0;
                  wait_restarts   <= lost_data;
                  wait_doubles    <= !lost_data;
                end else if (vc_hi) begin
                  // at the top or after stepping down, this band is the nearest
                  if (band == 3'd7 || last_step == StepDown) begin
                    state       <= Acquire;
                    vc_narrow   <= 1'b0;
                    windows     <= '0;
                    run_windows <= '0;
                  end else begin
                    band      <= band + 3'd1;
                    last_step <= StepUp;
                    vc_preset <= 1'b1;
                    windows   <= '0;
                  end
                end else if (vc_lo) begin
                  if (band == 3'd0 || last_step == StepUp) begin
                    state       <= Acquire;
                    vc_narrow   <= 1'b0;
                    windows     <= '0;
                    run_windows <= '0;
                  end else begin
                    band      <= band - 3'd1;
                    last_step <= StepDown;
                    vc_preset <= 1'b1;
                    windows   <= '0;
                  end
                end else if (window_quiet && window_in_range) begin
                  state       <= Acquire;
                  vc_narrow   <= 1'b0;
                  windows     <= '0;
                  run_windows <= '0;
                end
              end
            end

          Acquire:
            if (window_last) begin
              windows <= windows + 5'd1;
              if (!window_has_data || windows + 5'd1 >= 5'(ACQUIRE_MAX_WINDOWS)) begin
                cal_fail_search <= 1'b1;
                state           <= WaitData;
                band            <= 3'd0;
                vc_preset       <= 1'b1;
                vc_narrow       <= 1'b1;
                fd_en           <= 1'b0;
                settle          <= 8'(COARSE_SETTLE_CYCLES);
                wait_windows    <= '0;
                wait_restarts   <= lost_data;
                wait_doubles    <= !lost_data;
              end else if (!window_quiet) begin
                run_windows <= '0;
              end else if (run_windows + 3'd1 >= 3'(LOCK_WINDOWS)) begin
                state           <= Train;
                cal_fail_search <= 1'b0;
                wait_limit      <= 11'(BACKOFF_FIRST_WINDOWS);
                wait_restarts   <= 1'b0;
                windows         <= '0;
                run_windows     <= '0;
                end_windows     <= '0;
                end_held        <= 1'b1;
              end else begin
                run_windows <= run_windows + 3'd1;
              end
            end

          Train, Track: begin
            if (window_last) begin
              windows     <= (windows == 5'h1F) ? windows : windows + 5'd1;
              run_windows <= window_quiet ? '0 : ((run_windows == 3'd7) ? run_windows : run_windows + 3'd1);
              if (state == Train && windows + 5'd1 >= 5'(TRAIN_WINDOWS))
                state <= Track;
              if (end_held && at_end && end_windows + 5'd1 >= 5'(END_HOLD_WINDOWS)) begin
                cal_fail_train <= 1'b1;
                state          <= Track;
              end
            end

            if ((window_last && !window_quiet && run_windows + 3'd1 >= 3'(LOSS_WINDOWS)) ||
                ((vc_hi || vc_lo) && out_cycles + 8'd1 >= cycles_per_us)) begin
              lock_lost   <= 1'b1;
              state       <= Coarse;
              band        <= 3'd7;
              vc_preset   <= 1'b1;
              vc_narrow   <= 1'b1;
              fd_en       <= 1'b0;
              settle      <= 8'(COARSE_SETTLE_CYCLES);
              run_windows <= '0;
              out_cycles  <= '0;
              data_gone   <= 1'b0;
            end
          end

          // An idle line holds the wait at its end without doubling it, so a search starts in the
          // first window that sees data once the wait is over.
          // A search that lost its data goes back to the first wait here, a cycle after it
          // ended, which keeps the window's count out of the wait limit's path. The wait is
          // judged only at a window's end, after the settle cycles.
          WaitData:
            if (wait_restarts) begin
              wait_limit    <= 11'(BACKOFF_FIRST_WINDOWS);
              wait_restarts <= 1'b0;
            end else if (window_last) begin
              if (!wait_over) begin
                wait_windows <= wait_windows + 11'd1;
              end else if (window_has_data) begin
                state        <= Coarse;
                band         <= 3'd7;
                settle       <= 8'(COARSE_SETTLE_CYCLES);
                search_retry <= 1'b1;
                data_gone    <= 1'b0;
                wait_limit   <= wait_doubles ? next_wait_limit : wait_limit;
              end
            end

          default: state <= Coarse;
        endcase

        if (restart) begin
          state         <= Coarse;
          band          <= 3'd7;
          vc_preset     <= 1'b1;
          vc_narrow     <= 1'b1;
          fd_en         <= 1'b0;
          settle        <= 8'(COARSE_SETTLE_CYCLES);
          run_windows   <= '0;
          wait_limit    <= 11'(BACKOFF_FIRST_WINDOWS);
          wait_restarts <= 1'b0;
          data_gone     <= 1'b0;
        end
      end
    end

endmodule
