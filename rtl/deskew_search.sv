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
  output logic [5:0]       lane_code [LANES],
  output logic             busy,
  output logic [LANES-1:0] failed
);

  typedef enum logic [2:0] {SEARCH_IDLE, SEARCH_SETTLE, SEARCH_COUNT, SEARCH_JUDGE, SEARCH_WAIT, SEARCH_FINISH} state_t;
  typedef enum logic [1:0] {WALK_NONE, WALK_VOTE, WALK_COMMON} walk_t;

  // a window of codes, gathered one code at a time from code 0 up
  typedef struct packed {
    logic       any;
    logic       at_zero;
    logic [3:0] lowest;
    logic [3:0] highest;
    logic [4:0] width;
  } window_t;

  function automatic window_t window_add(input window_t window, input logic hit, input logic [3:0] code);
    window_t next;
    next = code == 4'd0 ? '0 : window;
    if (hit) begin
      if (!next.any) next.lowest = code;
      next.any = 1'b1;
      next.at_zero = next.at_zero || code == 4'd0;
      next.highest = code;
      next.width = next.width + 5'd1;
    end
    return next;
  endfunction

  state_t           state;
  walk_t            walk;
  logic [3:0]       walk_code;
  logic [4:0]       threshold;
  logic             side, first;
  logic [3:0]       point, count;
  logic [LANES-1:0] pass;
  logic [15:0]      pass_map [2][LANES];
  logic [LANES-1:0] any_both, hits;
  window_t          found_above, found_below, best_above, best_below;
  logic [1:0]       best_valid;
  logic [4:0]       best_threshold [2];
  logic [5:0]       ceiling [2];
  logic             refining;
  logic [3:0]       result;

  assign busy = state != SEARCH_IDLE;
  assign deskew_code = busy ? point : result;

  // offset code a lane: the threshold, below or above, plus its own trim, worked out in sign and
  // magnitude
  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      logic [4:0] fine;
      logic       fine_below, below;
      logic [5:0] sum, difference;
      logic [4:0] level;
      fine = trim[lane][4:0];
      fine_below = trim[lane][5] && fine != '0;
      sum = 6'(threshold) + 6'(fine);
      difference = 6'(threshold) - 6'(fine);
      if (fine_below == side || fine == '0) begin
        level = sum > 6'd31 ? 5'd31 : 5'(sum);
        below = side;
      end else if (difference[5]) begin
        level = 5'(-difference);
        below = fine_below;
      end else begin
        level = 5'(difference);
        below = side;
      end
      lane_code[lane] = {below && level != '0, level};
    end

  // Lanes still in the search. lane_ok stands while training runs (the host cannot change the lane
  // enable then, and the calibration is over), so it is taken at the start and narrowed by the
  // first judgement.
  logic [LANES-1:0] kept, passed, first_column;
  logic             code_passed;
  logic             last_point;

  assign passed = pass & ~word_bad;
  assign code_passed = kept != '0 && (passed | ~kept) == '1;
  assign last_point = state == SEARCH_COUNT && count == 4'(DESKEW_COUNT_WORDS - 1) && point == 4'd15;

  // The first threshold also judges the lanes, so its pass maps are kept and walked code by code
  // once both sides are in: first the majority vote, then each side's window over the lanes that
  // are left. The walks run on every clock while the next threshold settles and counts, and a
  // first threshold that ends the search stops that count once its judgement is in.
  logic [LANES-1:0] both, hits_next;
  logic [3:0]       windowed, votes;
  logic             majority;
  logic [1:0]       walk_passed;
  window_t          walk_above, walk_below;

  always_comb begin
    windowed = '0;
    votes = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      windowed = windowed + 4'(kept[lane] & any_both[lane]);
      both[lane] = kept[lane] & pass_map[0][lane][0] & pass_map[1][lane][0];
      votes = votes + 4'(both[lane]);
    end
    majority = {votes, 1'b0} > {1'b0, windowed};
    hits_next = hits | (majority ? both : '0);

    for (int lane = 0; lane < LANES; lane++) first_column[lane] = pass_map[0][lane][0];

    for (int s = 0; s < 2; s++) begin
      logic [LANES-1:0] column;
      for (int lane = 0; lane < LANES; lane++) column[lane] = pass_map[s][lane][0];
      walk_passed[s] = kept != '0 && (column | ~kept) == '1;
    end
    walk_above = window_add(best_above, walk_passed[0], walk_code);
    walk_below = window_add(best_below, walk_passed[1], walk_code);
  end

  // each side's highest window and lowest threshold without one, as committed after the count
  logic       refine_found;
  logic [4:0] refine_threshold;

  always_comb begin
    refine_found = 1'b0;
    refine_threshold = '1;
    for (int s = 0; s < 2; s++)
      if (best_valid[s] && 6'(best_threshold[s]) + 6'd1 < ceiling[s]
          && (!refine_found || best_threshold[s] + 5'd1 < refine_threshold)) begin
        refine_found = 1'b1;
        refine_threshold = best_threshold[s] + 5'd1;
      end
  end

  // At full rate the code is the mean of the early ends of the two sides' highest windows, rounded
  // down. Near the top the latch input's eye is wider than the codes' reach and lies late of its
  // crossing centre, so the middle of a window near the top samples late. A window that reaches code
  // 0 has no early end in reach and counts with its middle. At half rate the top is wider than the
  // codes' reach and its window is set by ripple, so the mean of the two windows' middles is taken
  // there when no full-rate code is held.
  function automatic logic [4:0] window_point(input logic [3:0] lowest, input logic [3:0] highest, input logic at_zero,
                                             input logic early);
    return early && !at_zero ? {lowest, 1'b0} : 5'(lowest) + 5'(highest);
  endfunction

  logic [5:0] point_sum;
  assign point_sum = 6'(window_point(best_above.lowest, best_above.highest, best_above.at_zero, !half))
                   + 6'(window_point(best_below.lowest, best_below.highest, best_below.at_zero, !half)) + (half ? 6'd2 : 6'd0);

  // At half rate every code passes, so the windows carry no centre. The replica matches both modes,
  // so a half-rate search that follows a trained full-rate code ends on that code; its windows still
  // judge the lanes.
  logic [3:0] chosen, fallback;
  logic       fallback_valid;

  assign chosen = half && follow ? follow_code : 4'(point_sum >> 2);

  // a time-out takes the windows as they stood a clock before, so one on the judging word leaves out
  // the count just committed
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fallback <= 4'd8;
      fallback_valid <= 1'b0;
    end else begin
      fallback <= chosen;
      fallback_valid <= &best_valid;
    end

  // pass maps of the first threshold, shifted in a code at a time and rotated by the walks
  logic [1:0] map_shift;
  logic       map_write;

  // the count and the state move only at word_en, so the write is known a clock ahead
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) map_write <= 1'b0;
    else map_write <= !word_en && first && state == SEARCH_COUNT && count == 4'(DESKEW_COUNT_WORDS - 1);

  assign map_shift = {walk != WALK_NONE || map_write && side, walk != WALK_NONE || map_write};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int s = 0; s < 2; s++)
        for (int lane = 0; lane < LANES; lane++) pass_map[s][lane] <= '0;
    end else
      for (int s = 0; s < 2; s++)
        if (map_shift[s])
          for (int lane = 0; lane < LANES; lane++)
            pass_map[s][lane] <= {walk == WALK_NONE && side == 1'(s) ? passed[lane] : pass_map[s][lane][0],
                                  pass_map[s][lane][15:1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= SEARCH_IDLE;
      walk <= WALK_NONE;
      walk_code <= '0;
      threshold <= '0;
      side <= 1'b0;
      first <= 1'b0;
      point <= '0;
      count <= '0;
      pass <= '0;
      any_both <= '0;
      hits <= '0;
      kept <= '0;
      best_valid <= '0;
      refining <= 1'b0;
      result <= 4'd8;
      failed <= '0;
      found_above <= '0;
      found_below <= '0;
      best_above <= '0;
      best_below <= '0;
      for (int s = 0; s < 2; s++) begin
        best_threshold[s] <= '0;
        ceiling[s] <= '0;
      end
    end else if (word_en && start) begin
      state <= SEARCH_SETTLE;
      walk <= WALK_NONE;
      threshold <= 5'(DESKEW_FIRST_THRESHOLD);
      side <= 1'b0;
      first <= 1'b1;
      point <= '0;
      count <= '0;
      any_both <= '0;
      hits <= '0;
      kept <= lane_ok;
      best_valid <= '0;
      refining <= 1'b0;
      for (int s = 0; s < 2; s++) ceiling[s] <= 6'd32;
      failed <= '0;
    end else if (word_en && stop && busy && (walk == WALK_NONE || state == SEARCH_JUDGE)) begin
      // time-out: the last windows stand, or no lane passes
      walk <= WALK_NONE;
      state <= SEARCH_IDLE;
      if (fallback_valid) result <= fallback;
      else failed <= lane_ok;
    end else begin
      if (state == SEARCH_FINISH) begin
        state <= SEARCH_IDLE;
        result <= chosen;
      end

      // commit the count between its last word and the judgement
      if (state == SEARCH_JUDGE && !word_en && !first) begin
        if (found_above.any && (!best_valid[0] || threshold >= best_threshold[0])) begin
          best_above <= found_above;
          best_threshold[0] <= threshold;
        end
        if (found_below.any && (!best_valid[1] || threshold >= best_threshold[1])) begin
          best_below <= found_below;
          best_threshold[1] <= threshold;
        end
        best_valid <= best_valid | {found_below.any, found_above.any};
        if (!found_above.any && 6'(threshold) < ceiling[0]) ceiling[0] <= 6'(threshold);
        if (!found_below.any && 6'(threshold) < ceiling[1]) ceiling[1] <= 6'(threshold);
      end

      // a time-out after the first judgement waits for the walks that finish it
      if (word_en && stop && busy) state <= SEARCH_WAIT;
      else if (word_en) case (state)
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
            if (first && side) any_both <= any_both | (passed & first_column);
            if (!first && !side) found_above <= window_add(found_above, code_passed, point);
            if (!first && side) found_below <= window_add(found_below, code_passed, point);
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
          state <= SEARCH_SETTLE;
          if (first) begin
            first <= 1'b0;
            threshold <= threshold + 5'(DESKEW_THRESHOLD_STEP);
          end else if (found_above.any && found_below.any
                       && found_above.width <= 5'(DESKEW_FEW_CODES) && found_below.width <= 5'(DESKEW_FEW_CODES))
            state <= SEARCH_FINISH;
          else if (!refining && (found_above.any || found_below.any)
                   && 6'(threshold) + 6'(DESKEW_THRESHOLD_STEP) < 6'd32)
            threshold <= threshold + 5'(DESKEW_THRESHOLD_STEP);
          else if (refine_found) begin
            threshold <= refine_threshold;
            refining <= 1'b1;
          end else if (&best_valid) state <= SEARCH_FINISH;
          else begin
            state <= SEARCH_IDLE;
            failed <= lane_ok;
          end
        end

        default: ;
      endcase

      // the walks of the first threshold
      case (walk)
        WALK_VOTE: begin
          hits <= hits_next;
          walk_code <= walk_code + 4'd1;
          if (walk_code == 4'd15) begin
            walk <= WALK_COMMON;
            failed <= failed | (lane_ok & ~hits_next);
            kept <= kept & hits_next;
          end
        end

        WALK_COMMON: begin
          best_above <= walk_above;
          best_below <= walk_below;
          walk_code <= walk_code + 4'd1;
          if (walk_code == 4'd15) begin
            walk <= WALK_NONE;
            best_valid <= {walk_below.any, walk_above.any};
            for (int s = 0; s < 2; s++) best_threshold[s] <= 5'(DESKEW_FIRST_THRESHOLD);
            if (!walk_above.any || !walk_below.any) begin
              state <= SEARCH_IDLE;
              failed <= lane_ok;
            end else if (state == SEARCH_WAIT || walk_above.width <= 5'(DESKEW_FEW_CODES)
                         && walk_below.width <= 5'(DESKEW_FEW_CODES))
              state <= SEARCH_FINISH;
          end
        end

        default:
          if (word_en && first && side && last_point) begin
            walk <= WALK_VOTE;
            walk_code <= '0;
          end
      endcase
    end

endmodule
