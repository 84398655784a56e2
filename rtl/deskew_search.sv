`timescale 1ns/1ps

module deskew_search
  import spalatch_pkg::*;
(
  input  logic             clk,
  input  logic             rst_n,
  input  logic             word_en,
  input  logic             start,
  input  logic             stop,
  input  logic [LANES-1:0] lane_ok,
  input  logic [LANES-1:0] word_bad,
  input  logic [5:0]       trim [LANES],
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
  logic             best_valid, refining;
  logic [4:0]       best_threshold;
  logic [5:0]       ceiling;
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

  // the code is the mean of the two windows' centres, each centre the middle of its passing codes
  function automatic logic [4:0] span(input logic [15:0] map);
    logic [3:0] lowest, highest;
    lowest = '0;
    highest = '0;
    for (int k = 15; k >= 0; k--) if (map[k]) lowest = 4'(k);
    for (int k = 0; k < 16; k++) if (map[k]) highest = 4'(k);
    return 5'(lowest) + 5'(highest);
  endfunction

  logic [6:0] centre_sum;
  assign centre_sum = 7'(span(best[0])) + 7'(span(best[1])) + 7'd2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= SEARCH_IDLE;
      threshold <= '0;
      side <= 1'b0;
      first <= 1'b0;
      point <= '0;
      count <= '0;
      pass <= '0;
      best_valid <= 1'b0;
      refining <= 1'b0;
      best_threshold <= '0;
      ceiling <= '0;
      result <= 4'd8;
      failed <= '0;
      for (int s = 0; s < 2; s++) begin
        best[s] <= '0;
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
        best_valid <= 1'b0;
        refining <= 1'b0;
        ceiling <= 6'd32;
        failed <= '0;
      end else if (stop && busy) begin
        // time-out: the last shared windows stand, or no lane passes
        state <= SEARCH_IDLE;
        if (best_valid) result <= 4'(centre_sum >> 2);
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

        // Thresholds step outwards by DESKEW_THRESHOLD_STEP, and by one code from the last threshold
        // with shared windows once a step overshoots the eye or the DAC's range.
        SEARCH_JUDGE: begin
          first <= 1'b0;
          state <= SEARCH_SETTLE;
          if (first) failed <= failed | (no_window & lane_ok) | disjoint;
          if (common[0] == '0 || common[1] == '0) begin
            ceiling <= 6'(threshold);
            if (best_valid && 6'(best_threshold) + 6'd1 < 6'(threshold)) begin
              threshold <= best_threshold + 5'd1;
              refining <= 1'b1;
            end else begin
              state <= SEARCH_IDLE;
              if (best_valid) result <= 4'(centre_sum >> 2);
              else failed <= lane_ok;
            end
          end else if (common_count[0] <= 5'(DESKEW_FEW_CODES) && common_count[1] <= 5'(DESKEW_FEW_CODES)) begin
            state <= SEARCH_IDLE;
            result <= 4'((7'(span(common[0])) + 7'(span(common[1])) + 7'd2) >> 2);
          end else begin
            best[0] <= common[0];
            best[1] <= common[1];
            best_valid <= 1'b1;
            best_threshold <= threshold;
            if (!refining && 6'(threshold) + 6'(DESKEW_THRESHOLD_STEP) < ceiling)
              threshold <= threshold + 5'(DESKEW_THRESHOLD_STEP);
            else if (6'(threshold) + 6'd1 < ceiling) begin
              threshold <= threshold + 5'd1;
              refining <= 1'b1;
            end else begin
              state <= SEARCH_IDLE;
              result <= 4'((7'(span(common[0])) + 7'(span(common[1])) + 7'd2) >> 2);
            end
          end
        end

        default: ;
      endcase
    end

endmodule
