`timescale 1ns/1ps

module offset_cal
  import spalatch_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_en,
  input  logic        start,
  input  logic        stop,
  input  logic [15:0] word,
  output logic [5:0]  code,
  output logic        failed
);

  typedef enum logic [1:0] {CAL_IDLE, CAL_PRESET, CAL_SETTLE, CAL_VOTE} state_t;

  localparam logic [3:0] LAST_STEP = 4'd13;

  // The path after rx_amp has hysteresis, so every vote starts from a known side: the code is
  // first held at the far end of the range below or above, and the vote at the test code then
  // finds the trip point of that side. The trim is the middle of the two trip points.
  state_t            state;
  logic [3:0]        step;
  logic [5:0]        count;
  logic [9:0]        ones, total, ones_low;
  logic signed [6:0] value, low, high, rising_trip;
  logic              falling, above, from_above;
  logic [4:0]        word_ones;
  logic signed [6:0] applied;

  // steps 0 and 8 to 13 come from above, the others from below
  assign from_above = step == 4'd0 || step >= 4'd8;
  assign applied = state == CAL_PRESET ? (from_above ? 7'sd31 : -7'sd31) : value;
  assign code = applied < 0 ? {1'b1, 5'(-applied)} : {1'b0, 5'(applied)};

  // A word stands for two clocks, because word_en alternates, and the state below changes only at
  // word_en. The clock between holds the word's ones and the counts that the last word of a vote
  // must reach, so a vote is judged by comparing five-bit counts.
  logic [4:0]        need_above, need_near, need_far, need_falling;
  logic signed [6:0] middle_low, middle_high, centre_low, centre_value;

  assign middle_low = 7'((8'(low) + 8'(value)) >>> 1);
  assign middle_high = 7'((8'(value) + 8'(high)) >>> 1);

  // level plus offset held to 0 to 17, compared on the level itself so that no second carry chain
  // follows the first
  function automatic logic [4:0] clamp(input logic signed [11:0] level, input logic signed [11:0] offset);
    return level < -offset ? 5'd0 : level > 12'sd17 - offset ? 5'd17 : 5'(level[4:0] + offset[4:0]);
  endfunction

  // the middle of the two trip points, a half rounded to even, stays on the DAC
  function automatic logic signed [6:0] centre(input logic signed [6:0] rising, input logic signed [6:0] falling_code);
    logic signed [7:0] sum;
    sum = 8'(rising) + 8'(falling_code);
    return 7'((sum + 8'(sum[1] & sum[0])) >>> 1);
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_ones <= '0;
      need_above <= '0;
      need_near <= '0;
      need_far <= '0;
      need_falling <= '0;
      centre_low <= '0;
      centre_value <= '0;
    end else begin
      logic signed [11:0] gap;
      logic [4:0]         ones_now;
      ones_now = '0;
      for (int i = 0; i < 16; i++) ones_now = ones_now + 5'(word[i]);
      gap = 12'(ones_low) - 12'(ones);
      word_ones <= ones_now;
      need_above <= ones > 10'd257 ? 5'd0 : ones < 10'd240 ? 5'd17 : 5'd1 - ones[4:0];
      need_near <= clamp(gap, -12'sd255);
      need_far <= clamp(gap, 12'sd256);
      need_falling <= clamp(gap, 12'sd0);
      centre_low <= centre(rising_trip, low);
      centre_value <= centre(rising_trip, value);
    end

  assign total = ones + 10'(word_ones);
  assign above = (word_ones >= need_above) ^ falling;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= CAL_IDLE;
      step <= '0;
      count <= '0;
      ones <= '0;
      ones_low <= '0;
      value <= '0;
      low <= '0;
      high <= '0;
      rising_trip <= '0;
      falling <= 1'b0;
      failed <= 1'b0;
    end else if (word_en) begin
      if (start) begin
        state <= CAL_PRESET;
        step <= '0;
        count <= '0;
        value <= -7'sd31;
        falling <= 1'b0;
        failed <= 1'b0;
      end else if (stop && state != CAL_IDLE) begin
        state <= CAL_IDLE;
        failed <= 1'b1;
      end else case (state)
        CAL_PRESET, CAL_SETTLE:
          if (count == 6'(OFFSET_SETTLE_WORDS - 1)) begin
            if (state == CAL_PRESET) state <= CAL_SETTLE;
            else state <= CAL_VOTE;
            count <= '0;
            ones <= '0;
          end else count <= count + 6'd1;

        CAL_VOTE:
          if (count != 6'(OFFSET_VOTE_WORDS - 1)) begin
            count <= count + 6'd1;
            ones <= total;
          end else begin
            state <= CAL_PRESET;
            count <= '0;
            step <= step + 4'd1;
            case (step)
              // each end of the range from the other end: the direction, and the reach past the hysteresis
              4'd0: begin
                ones_low <= total;
                value <= 7'sd31;
              end
              4'd1: begin
                if (word_ones >= need_near && word_ones < need_far) begin
                  state <= CAL_IDLE;
                  failed <= 1'b1;
                end
                falling <= word_ones < need_falling;
                low <= -7'sd31;
                high <= 7'sd31;
                value <= '0;
              end

              // bisection from below, then from above, each down to two neighbouring codes
              default: begin
                if (above) high <= value;
                else low <= value;
                value <= above ? middle_low : middle_high;
                if (step == 4'd7) begin
                  rising_trip <= above ? value : high;
                  low <= -7'sd31;
                  high <= 7'sd31;
                  value <= '0;
                end
                if (step == LAST_STEP) begin
                  state <= CAL_IDLE;
                  value <= above ? centre_low : centre_value;
                end
              end
            endcase
          end

        default: ;
      endcase
    end

endmodule
