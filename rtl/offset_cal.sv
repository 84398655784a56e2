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

  typedef enum logic [1:0] {CAL_IDLE, CAL_SETTLE, CAL_VOTE} state_t;

  localparam logic [9:0] HALF_VOTE = 10'd256;

  state_t            state;
  logic [3:0]        step;
  logic [5:0]        count;
  logic [9:0]        ones, total, ones_top, best_distance, distance;
  logic signed [6:0] value, low, high, middle, best_value, centre;
  logic              falling, positive;
  logic [4:0]        word_ones;
  logic              busy;

  always_comb begin
    word_ones = '0;
    for (int i = 0; i < 16; i++) word_ones = word_ones + 5'(word[i]);
  end

  assign total = ones + 10'(word_ones);
  assign distance = total > HALF_VOTE ? total - HALF_VOTE : HALF_VOTE - total;
  assign positive = (total > HALF_VOTE) ^ falling;
  assign busy = state != CAL_IDLE;
  assign code = value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};

  // next bisection point from the vote at the present one
  always_comb begin
    logic signed [7:0] sum;
    sum = positive ? 8'(low) + 8'(value) : 8'(value) + 8'(high);
    middle = sum < -8'sd62 ? -7'sd31 : 7'(sum >>> 1);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= CAL_IDLE;
      step <= '0;
      count <= '0;
      ones <= '0;
      ones_top <= '0;
      best_distance <= '0;
      value <= '0;
      low <= '0;
      high <= '0;
      centre <= '0;
      best_value <= '0;
      falling <= 1'b0;
      failed <= 1'b0;
    end else if (word_en) begin
      if (start) begin
        state <= CAL_SETTLE;
        step <= '0;
        count <= '0;
        value <= 7'sd31;
        failed <= 1'b0;
      end else if (stop && busy) begin
        state <= CAL_IDLE;
        failed <= 1'b1;
      end else case (state)
        CAL_SETTLE:
          if (count == 6'(OFFSET_SETTLE_WORDS - 1)) begin
            state <= CAL_VOTE;
            count <= '0;
            ones <= '0;
          end else count <= count + 6'd1;

        CAL_VOTE:
          if (count != 6'(OFFSET_VOTE_WORDS - 1)) begin
            count <= count + 6'd1;
            ones <= total;
          end else begin
            state <= CAL_SETTLE;
            count <= '0;
            step <= step + 4'd1;
            case (step)
              // both ends of the range first, for the direction and the reach
              4'd0: begin
                ones_top <= total;
                value <= -7'sd31;
              end
              4'd1: begin
                if ((ones_top > total ? ones_top - total : total - ones_top) < HALF_VOTE) begin
                  state <= CAL_IDLE;
                  failed <= 1'b1;
                end
                falling <= total > ones_top;
                low <= -7'sd32;
                high <= 7'sd31;
                value <= -7'sd1;
              end

              // bisection down to two neighbouring codes
              4'd2, 4'd3, 4'd4, 4'd5, 4'd6: begin
                if (positive) high <= value;
                else low <= value;
                value <= middle;
              end
              4'd7: begin
                centre <= positive ? value : high;
                value <= positive ? value : high;
                best_distance <= 10'h3FF;
              end

              // +-1 check around the crossing, the nearest vote to half wins
              default: begin
                if (distance < best_distance) begin
                  best_distance <= distance;
                  best_value <= value;
                end
                if (step == 4'd8) value <= centre == -7'sd31 ? centre : centre - 7'sd1;
                else if (step == 4'd9) value <= centre == 7'sd31 ? centre : centre + 7'sd1;
                else begin
                  state <= CAL_IDLE;
                  value <= distance < best_distance ? value : best_value;
                end
              end
            endcase
          end

        default: ;
      endcase
    end

endmodule
