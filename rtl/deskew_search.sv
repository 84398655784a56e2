`timescale 1ns/1ps

module deskew_search
  import spalatch_pkg::*;
(
  input  logic             clk,
  input  logic             rst_n,
  input  logic             word_en,
  input  logic             half,
  input  logic             start,
  input  logic             stop,
  input  logic [LANES-1:0] lane_ok,
  input  logic [LANES-1:0] word_bad,
  input  logic [5:0]       trim [LANES],
  input  logic             follow,
  input  logic [3:0]       follow_code,
  output logic [3:0]       deskew_code,
  output logic             coarse,
  output logic [5:0]       lane_code [LANES],
  output logic             busy,
  output logic [LANES-1:0] failed
);

  typedef enum logic [1:0] {SEARCH_IDLE, SEARCH_SETTLE, SEARCH_COUNT, SEARCH_JUDGE} state_t;

  state_t           state;
  logic [4:0]       threshold;
  logic             side, first;
  logic [3:0]       point, count;
  logic [LANES-1:0] pass;
  logic [15:0]      pass_map [2][LANES];
  logic [15:0]      best [2];
  logic [1:0]       best_valid;
  logic [4:0]       best_threshold [2];
  logic [5:0]       ceiling [2];
  logic             refining;
  logic [3:0]       result;

  assign busy = state != SEARCH_IDLE;
  assign coarse = busy;
  assign deskew_code = busy ? point : result;

  // coarse code a lane: the threshold, below or above, plus its own trim in coarse steps
  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      logic signed [6:0] fine, level, bias;
      fine = trim[lane][5] ? -7'(trim[lane][4:0]) : 7'(trim[lane][4:0]);
      bias = side ? -7'(threshold) : 7'(threshold);
      fine = (fine + 7'sd2) >>> 2;
      level = bias + fine;
      if (level > 7'sd31) level = 7'sd31;
      if (level < -7'sd31) level = -7'sd31;
      lane_code[lane] = level < 0 ? {1'b1, 5'(-level)} : {1'b0, 5'(level)};
    end

  // judging one threshold: lanes left out, then the window that the others share
  logic [LANES-1:0] no_window, disjoint, kept;
  logic [15:0]      both [LANES];
  logic [15:0]      majority;
  logic [15:0]      common [2];
  logic [4:0]       common_count [2];
  logic [3:0]       windowed;

  always_comb begin
    windowed = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      both[lane] = pass_map[0][lane] & pass_map[1][lane];
      no_window[lane] = lane_ok[lane] && !failed[lane] && both[lane] == '0;
      if (lane_ok[lane] && !failed[lane] && !no_window[lane]) windowed = windowed + 4'd1;
    end

    for (int k = 0; k < 16; k++) begin
      logic [3:0] votes;
      votes = '0;
      for (int lane = 0; lane < LANES; lane++)
        if (lane_ok[lane] && !failed[lane]) votes = votes + 4'(both[lane][k]);
      majority[k] = {votes, 1'b0} > {1'b0, windowed};
    end

    for (int lane = 0; lane < LANES; lane++) begin
      disjoint[lane] = first && lane_ok[lane] && !failed[lane] && !no_window[lane] && (both[lane] & majority) == '0;
      kept[lane] = lane_ok[lane] && !failed[lane] && !(first && (no_window[lane] || disjoint[lane]));
    end

    for (int s = 0; s < 2; s++) begin
      common[s] = kept == '0 ? '0 : '1;
      for (int lane = 0; lane < LANES; lane++)
        if (kept[lane]) common[s] = common[s] & pass_map[s][lane];
      common_count[s] = '0;
      for (int k = 0; k < 16; k++) common_count[s] = common_count[s] + 5'(common[s][k]);
    end
  end

  // each side's highest window and lowest threshold without one, this threshold included
  logic [1:0]  valid_next;
  logic [15:0] best_next [2];
  logic [4:0]  top_next [2];
  logic [5:0]  ceiling_next [2];
  logic        refine_found;
  logic [4:0]  refine_threshold;

  always_comb begin
    refine_found = 1'b0;
    refine_threshold = '1;
    for (int s = 0; s < 2; s++) begin
      valid_next[s] = best_valid[s] || common[s] != '0;
      if (common[s] != '0 && (!best_valid[s] || threshold >= best_threshold[s])) begin
        best_next[s] = common[s];
        top_next[s] = threshold;
      end else begin
        best_next[s] = best[s];
        top_next[s] = best_threshold[s];
      end
      ceiling_next[s] = common[s] == '0 && 6'(threshold) < ceiling[s] ? 6'(threshold) : ceiling[s];
      if (valid_next[s] && 6'(top_next[s]) + 6'd1 < ceiling_next[s]
          && (!refine_found || top_next[s] + 5'd1 < refine_threshold)) begin
        refine_found = 1'b1;
        refine_threshold = top_next[s] + 5'd1;
      end
    end
  end

  // At full rate the code is the mean of the early ends of the two sides' highest windows, rounded
  // down. Near the top the latch input's eye is wider than the codes' reach and lies late of its
  // crossing centre, so the middle of a window near the top samples late. A window that reaches code
  // 0 has no early end in reach and counts with its middle. At half rate the top is wider than the
  // codes' reach and its window is set by ripple, so the mean of the two windows' middles is taken
  // there when no full-rate code is held.
  function automatic logic [4:0] window_point(input logic [15:0] map, input logic early);
    logic [3:0] lowest, highest;
    lowest = '0;
    highest = '0;
    for (int k = 15; k >= 0; k--) if (map[k]) lowest = 4'(k);
    for (int k = 0; k < 16; k++) if (map[k]) highest = 4'(k);
    return early && !map[0] ? {lowest, 1'b0} : 5'(lowest) + 5'(highest);
  endfunction

  function automatic logic [5:0] windows_point(input logic [15:0] above, input logic [15:0] below, input logic half_rate);
    return 6'(window_point(above, !half_rate)) + 6'(window_point(below, !half_rate)) + (half_rate ? 6'd2 : 6'd0);
  endfunction

  logic [5:0] point_sum, point_sum_next;
  assign point_sum = windows_point(best[0], best[1], half);
  assign point_sum_next = windows_point(best_next[0], best_next[1], half);

  // At half rate every code passes, so the windows carry no centre. The replica matches both modes,
  // so a half-rate search that follows a trained full-rate code ends on that code; its windows still
  // judge the lanes.
  function automatic logic [3:0] chosen(input logic [5:0] sum);
    return half && follow ? follow_code : 4'(sum >> 2);
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= SEARCH_IDLE;
      threshold <= '0;
      side <= 1'b0;
      first <= 1'b0;
      point <= '0;
      count <= '0;
      pass <= '0;
      best_valid <= '0;
      refining <= 1'b0;
      result <= 4'd8;
      failed <= '0;
      for (int s = 0; s < 2; s++) begin
        best[s] <= '0;
        best_threshold[s] <= '0;
        ceiling[s] <= '0;
        for (int lane = 0; lane < LANES; lane++) pass_map[s][lane] <= '0;
      end
    end else if (word_en) begin
      if (start) begin
        state <= SEARCH_SETTLE;
        threshold <= 5'(DESKEW_FIRST_THRESHOLD);
        side <= 1'b0;
        first <= 1'b1;
        point <= '0;
        count <= '0;
        best_valid <= '0;
        refining <= 1'b0;
        for (int s = 0; s < 2; s++) ceiling[s] <= 6'd32;
        failed <= '0;
      end else if (stop && busy) begin
        // time-out: the last windows stand, or no lane passes
        state <= SEARCH_IDLE;
        if (&best_valid) result <= chosen(point_sum);
        else failed <= lane_ok;
      end else case (state)
        SEARCH_SETTLE:
          if (count == 4'(DESKEW_SETTLE_WORDS - 1)) begin
            state <= SEARCH_COUNT;
            count <= '0;
            pass <= '1;
          end else count <= count + 4'd1;

        SEARCH_COUNT:
          if (count != 4'(DESKEW_COUNT_WORDS - 1)) begin
            count <= count + 4'd1;
            pass <= pass & ~word_bad;
          end else begin
            count <= '0;
            for (int lane = 0; lane < LANES; lane++)
              pass_map[side][lane][point] <= pass[lane] && !word_bad[lane];
            point <= point + 4'd1;
            state <= SEARCH_SETTLE;
            if (point == 4'd15) begin
              side <= !side;
              if (side) state <= SEARCH_JUDGE;
            end
          end

        // Thresholds step outwards by DESKEW_THRESHOLD_STEP while either side has a window, then each
        // side is refined by one code above its highest window up to its lowest threshold without one.
        SEARCH_JUDGE: begin
          first <= 1'b0;
          state <= SEARCH_SETTLE;
          best_valid <= valid_next;
          for (int s = 0; s < 2; s++) begin
            best[s] <= best_next[s];
            best_threshold[s] <= top_next[s];
            ceiling[s] <= ceiling_next[s];
          end
          if (first) failed <= failed | (no_window & lane_ok) | disjoint;
          if (first && (common[0] == '0 || common[1] == '0)) begin
            state <= SEARCH_IDLE;
            failed <= lane_ok;
          end else if (common[0] != '0 && common[1] != '0
                       && common_count[0] <= 5'(DESKEW_FEW_CODES) && common_count[1] <= 5'(DESKEW_FEW_CODES)) begin
            state <= SEARCH_IDLE;
            result <= chosen(point_sum_next);
          end else if (!refining && (common[0] != '0 || common[1] != '0)
                       && 6'(threshold) + 6'(DESKEW_THRESHOLD_STEP) < 6'd32)
            threshold <= threshold + 5'(DESKEW_THRESHOLD_STEP);
          else if (refine_found) begin
            threshold <= refine_threshold;
            refining <= 1'b1;
          end else begin
            state <= SEARCH_IDLE;
            if (&valid_next) result <= chosen(point_sum_next);
            else failed <= lane_ok;
          end
        end

        default: ;
      endcase
    end

endmodule
