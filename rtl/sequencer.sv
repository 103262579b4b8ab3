// Start-up sequencer

// The search picks the band whose count at the mid preset is nearest the
// target and counts it once more at the bottom preset, from which the loop is
// released. The band holds the target when its bottom count is not above the
// target, since the loop rises from there, and when its mid count stepped up
// by its distance from the bottom count is not below the target: a band rises
// less above the mid preset than below it, so that step lies over its top.
// Otherwise no band holds the target, and cal_fail is set.
module sequencer #(
  parameter logic [11:0] TARGET       = 12'd256,
  parameter int          SETTLE       = 32,
  parameter int          WARMUP       = 4096,
  parameter int          LOCK_WINDOWS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic        word_changed,
  input  logic        word_busy,
  input  logic        band_override,
  input  logic [2:0]  override_band,
  input  logic        ref_lost,
  input  logic        count_valid,
  input  logic [11:0] count,
  input  logic        locked,
  input  logic        lost,

  output logic [2:0]  band,
  output logic [1:0]  preset,
  output logic        sel,
  output logic        cal_fail,
  output logic        trusted,
  output logic        monitor_restart,
  output logic        lock_clear,
  output logic        ref_clear,
  output logic [3:0]  state
);

  localparam logic [3:0] IDLE       = 4'd0;
  localparam logic [3:0] PRESET     = 4'd1;
  localparam logic [3:0] SEARCH     = 4'd2;
  localparam logic [3:0] BOTTOM     = 4'd3;
  localparam logic [3:0] RELEASE    = 4'd4;
  localparam logic [3:0] LOCKED     = 4'd5;
  localparam logic [3:0] FAIL       = 4'd6;
  localparam logic [3:0] REF_RETURN = 4'd7;
  localparam logic [3:0] RECOUNT    = 4'd8;

  localparam logic [1:0] PRESET_MID    = 2'b01;
  localparam logic [1:0] PRESET_BOTTOM = 2'b10;
  localparam logic [1:0] PRESET_OFF    = 2'b00;

  logic        enable_seen;
  logic        restart;
  logic        valid_late;
  logic [5:0]  settle;
  logic [12:0] warm;
  logic        warm_done;
  logic [1:0]  bit_index;
  logic [2:0]  result;
  logic        zero_window;
  logic [2:0]  best_band;
  logic [11:0] best_error;
  logic [11:0] best_count;
  logic [11:0] mid_count;
  logic        searched;
  logic [2:0]  windows;
  logic        missed;
  logic        recount_second;
  logic [2:0]  first_band;
  logic [2:0]  second_band;
  logic [12:0] first_sum;
  logic [12:0] second_sum;

  // Search arithmetic
  logic [11:0] error;
  logic        slow;
  logic [2:0]  next_result;
  logic        nearer;
  logic [11:0] pick_error;
  logic [11:0] other_error;
  logic        close;
  logic        holds;

  assign error       = (count > TARGET) ? count - TARGET : TARGET - count;
  assign slow        = (count <= TARGET);
  assign next_result = slow ? band : result;
  assign nearer      = (error < best_error);
  assign pick_error  = nearer ? error : best_error;
  assign other_error = nearer ? best_error : error;
  assign close       = (other_error - pick_error <= 12'd1) && (band != best_band);
  // count is the bottom window's here: bottom <= target <= 2 * mid - bottom
  assign holds       = (count <= TARGET) &&
                       ({mid_count, 1'b0} >= {1'b0, count} + {1'b0, TARGET});
  assign restart     = start || word_changed || (enable && !enable_seen);
  assign warm_done   = (warm == 13'(WARMUP - 1));

  // Hold the first search until the ring's filtered bias lines have settled, about 80 us
  // after the bias starts, because a search on a slow ring picks a band that runs away.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warm <= '0;
    end else if (!enable) begin
      warm <= '0;
    end else if (!warm_done) begin
      warm <= warm + 13'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= PRESET;
      band            <= 3'd4;
      preset          <= PRESET_MID;
      sel             <= 1'b0;
      cal_fail        <= 1'b0;
      trusted         <= 1'b0;
      monitor_restart <= 1'b0;
      lock_clear      <= 1'b1;
      ref_clear       <= 1'b0;
      enable_seen     <= 1'b1;
      valid_late      <= 1'b0;
      settle          <= '0;
      bit_index       <= 2'd2;
      result          <= 3'd0;
      zero_window     <= 1'b0;
      best_band       <= 3'd4;
      best_error      <= 12'hFFF;
      best_count      <= '0;
      mid_count       <= '0;
      searched        <= 1'b0;
      windows         <= '0;
      missed          <= 1'b0;
      recount_second  <= 1'b0;
      first_band      <= 3'd4;
      second_band     <= 3'd4;
      first_sum       <= '0;
      second_sum      <= '0;
    end else begin
      enable_seen     <= enable;
      valid_late      <= count_valid;
      monitor_restart <= 1'b0;
      trusted         <= (state == LOCKED) && locked && !ref_lost;

      if (ref_lost) begin
        // Preset the filter while hold is still high, then clear ref_lost
        state      <= REF_RETURN;
        preset     <= PRESET_MID;
        sel        <= 1'b0;
        cal_fail   <= 1'b0;
        trusted    <= 1'b0;
        lock_clear <= 1'b1;
        ref_clear  <= 1'b1;
        missed     <= 1'b0;
        settle     <= '0;
      end else if (!enable) begin
        state      <= IDLE;
        preset     <= PRESET_MID;
        sel        <= 1'b0;
        cal_fail   <= 1'b0;
        lock_clear <= 1'b1;
      end else if (restart || state == REF_RETURN || state == IDLE) begin
        state      <= PRESET;
        preset     <= PRESET_MID;
        sel        <= 1'b0;
        cal_fail   <= 1'b0;
        trusted    <= 1'b0;
        lock_clear <= 1'b1;
        ref_clear  <= 1'b0;
        missed     <= 1'b0;
        settle     <= '0;
      end else begin
        case (state)
          PRESET: begin
            // Let vd settle at 0 and the new word reach div
            if (settle != 6'(SETTLE - 1)) begin
              settle <= settle + 6'd1;
            end else if (!word_busy && warm_done) begin
              monitor_restart <= 1'b1;
              best_error      <= 12'hFFF;
              zero_window     <= 1'b0;
              if (band_override) begin
                band     <= override_band;
                preset   <= PRESET_BOTTOM;
                searched <= 1'b0;
                state    <= BOTTOM;
              end else begin
                band      <= 3'd4;
                bit_index <= 2'd2;
                result    <= 3'd0;
                state     <= SEARCH;
              end
            end
          end

          SEARCH: begin
            // Find the highest band not above the target, then take the nearer
            // of it and the band above, both of which the search has counted
            if (count_valid) begin
              if (nearer) begin
                best_band  <= band;
                best_error <= error;
                best_count <= count;
              end
              result          <= next_result;
              monitor_restart <= 1'b1;
              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                band      <= next_result | (3'd1 << (bit_index - 2'd1));
              end else if (next_result == 3'd0 && !zero_window) begin
                zero_window <= 1'b1;
                band        <= 3'd0;
              end else if (close) begin
                // Two bands within one count of each other are counted again, because a
                // window's count can round either way by one
                first_band     <= band;
                first_sum      <= {1'b0, error};
                second_band    <= best_band;
                second_sum     <= {1'b0, best_error};
                recount_second <= 1'b0;
                state          <= RECOUNT;
              end else begin
                band      <= nearer ? band : best_band;
                mid_count <= nearer ? count : best_count;
                searched  <= 1'b1;
                preset    <= PRESET_BOTTOM;
                state     <= BOTTOM;
              end
            end
          end

          RECOUNT: begin
            // Count the last band again, then the other, and keep the smaller sum
            if (count_valid) begin
              if (!recount_second) begin
                first_sum       <= first_sum + {1'b0, error};
                mid_count       <= count;
                band            <= second_band;
                recount_second  <= 1'b1;
                monitor_restart <= 1'b1;
              end else begin
                if (second_sum + {1'b0, error} < first_sum) begin
                  band      <= second_band;
                  mid_count <= count;
                end else begin
                  band      <= first_band;
                end
                searched <= 1'b1;
                preset   <= PRESET_BOTTOM;
                state    <= BOTTOM;
              end
            end
          end

          BOTTOM: begin
            // Hold vd at the bottom for one window, then release, or set cal_fail
            // where the searched band does not hold the target
            if (count_valid) begin
              if (searched && !holds) begin
                cal_fail <= 1'b1;
                preset   <= PRESET_MID;
                state    <= FAIL;
              end else begin
                preset          <= PRESET_OFF;
                lock_clear      <= 1'b0;
                monitor_restart <= 1'b1;
                windows         <= '0;
                state           <= RELEASE;
              end
            end
          end

          RELEASE: begin
            // Search again after four windows without lock, and fail on a second miss.
            // Count windows on the monitor's pulse and judge them a cycle later, once
            // the lock detector has seen the same count. The bottom window's late
            // pulse also lands here and must not count.
            if (count_valid) begin
              windows <= windows + 3'd1;
            end
            if (locked) begin
              sel    <= 1'b1;
              missed <= 1'b0;
              state  <= LOCKED;
            end else if (valid_late) begin
              if (windows == 3'(LOCK_WINDOWS)) begin
                lock_clear <= 1'b1;
                preset     <= PRESET_MID;
                if (missed) begin
                  cal_fail <= 1'b1;
                  state    <= FAIL;
                end else begin
                  missed <= 1'b1;
                  settle <= '0;
                  state  <= PRESET;
                end
              end
            end
          end

          LOCKED: begin
            // Return the output to ref and search again on loss of lock
            if (lost) begin
              sel        <= 1'b0;
              trusted    <= 1'b0;
              lock_clear <= 1'b1;
              preset     <= PRESET_MID;
              settle     <= '0;
              state      <= PRESET;
            end
          end

          FAIL: begin
            sel    <= 1'b0;
            preset <= PRESET_MID;
          end

          default: state <= PRESET;
        endcase
      end
    end
  end

endmodule
