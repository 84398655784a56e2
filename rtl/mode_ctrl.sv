`timescale 1ns/1ps

module mode_ctrl
  import spalatch_pkg::*;
#(
  parameter int QUIET_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  mode_t      mode,
  input  logic [5:0] settle_cycles,
  output logic       en,
  output logic       half,
  output logic       div_rst,
  output logic       steady
);

  typedef enum logic [1:0] {CTRL_OFF, CTRL_QUIET, CTRL_SETTLE, CTRL_RUN} state_t;

  state_t     state;
  logic [5:0] count;
  logic       want_half;

  assign want_half = mode == MODE_HALF;
  assign steady = mode == MODE_IDLE ? state == CTRL_OFF : state == CTRL_RUN && half == want_half;

  // every change of mode passes through idle: EN low, then HALF, then EN and the settling wait
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= CTRL_OFF;
      count <= '0;
      en <= 1'b0;
      half <= 1'b0;
      div_rst <= 1'b1;
    end else case (state)
      CTRL_OFF:
        // HALF moves a cycle ahead of EN
        if (mode != MODE_IDLE && half != want_half) half <= want_half;
        else if (mode != MODE_IDLE) begin
          state <= CTRL_SETTLE;
          count <= '0;
          en <= 1'b1;
        end

      CTRL_SETTLE:
        if (mode == MODE_IDLE || want_half != half) begin
          state <= CTRL_QUIET;
          count <= '0;
          en <= 1'b0;
        end else if (count >= settle_cycles - 6'd1) begin
          state <= CTRL_RUN;
          div_rst <= 1'b0;
        end else count <= count + 6'd1;

      CTRL_RUN:
        if (mode == MODE_IDLE || want_half != half) begin
          state <= CTRL_QUIET;
          count <= '0;
          en <= 1'b0;
          div_rst <= 1'b1;
        end

      default:
        if (count == 6'(QUIET_CYCLES - 1)) begin
          state <= CTRL_OFF;
          count <= '0;
        end else count <= count + 6'd1;
    endcase

endmodule
