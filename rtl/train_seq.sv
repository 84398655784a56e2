`timescale 1ns/1ps

module train_seq
  import spalatch_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_en,
  input  logic        start_train,
  input  logic        start_wake,
  input  logic        stop,
  output phase_t      phase,
  output logic [11:0] count,
  output logic        training,
  output logic        sampling,
  output logic        body_start,
  output logic        body_end
);

  logic [11:0] length;

  always_comb
    case (phase)
      PHASE_OFFSET_EVEN, PHASE_OFFSET_ODD: length = 12'(OFFSET_WORDS);
      PHASE_DESKEW: length = 12'(DESKEW_WORDS);
      PHASE_PREAMBLE: length = training ? 12'(PREAMBLE_WORDS) : 12'(WAKE_PREAMBLE_WORDS);
      default: length = 12'hFFF;
    endcase

  // The far die takes samples only between the opening and the closing guard of a phase. Whether
  // the count stands on either guard, between them or on the phase's last word is registered with
  // the count, so these reach the blocks straight from a register.
  logic opening, closing, in_body, ending, opening_next, closing_next;

  assign sampling = training && phase != PHASE_DATA && in_body;
  assign body_start = word_en && training && phase != PHASE_DATA && opening;
  assign body_end = word_en && training && phase != PHASE_DATA && closing;

  assign opening_next = count == 12'(GUARD - 1);
  assign closing_next = count == length - 12'(GUARD + 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      count <= '0;
      training <= 1'b0;
      opening <= 1'b0;
      closing <= 1'b0;
      in_body <= 1'b0;
      ending <= 1'b0;
    end else if (stop || start_train || start_wake) begin
      if (stop) phase <= PHASE_IDLE;
      else if (start_train) phase <= PHASE_OFFSET_EVEN;
      else phase <= PHASE_PREAMBLE;
      count <= '0;
      training <= !stop && start_train;
      opening <= 1'b0;
      closing <= 1'b0;
      in_body <= 1'b0;
      ending <= 1'b0;
    end else if (word_en && phase != PHASE_IDLE) begin
      if (phase == PHASE_DATA) begin
        if (count != 12'hFFF) count <= count + 12'd1;
      end else if (ending) begin
        count <= '0;
        opening <= 1'b0;
        closing <= 1'b0;
        in_body <= 1'b0;
        ending <= 1'b0;
        case (phase)
          PHASE_OFFSET_EVEN: phase <= PHASE_OFFSET_ODD;
          PHASE_OFFSET_ODD: phase <= PHASE_DESKEW;
          PHASE_DESKEW: phase <= PHASE_PREAMBLE;
          default: phase <= PHASE_DATA;
        endcase
      end else begin
        count <= count + 12'd1;
        opening <= opening_next;
        closing <= closing_next;
        in_body <= opening_next || in_body && !closing_next;
        ending <= count == length - 12'd2;
      end
    end

endmodule
