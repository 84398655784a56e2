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

  // the far die takes samples only between the opening and the closing guard of a phase
  assign sampling = training && phase != PHASE_DATA && count >= 12'(GUARD) && count < length - 12'(GUARD);
  assign body_start = word_en && training && phase != PHASE_DATA && count == 12'(GUARD);
  assign body_end = word_en && training && phase != PHASE_DATA && count == length - 12'(GUARD);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      count <= '0;
      training <= 1'b0;
    end else if (stop) begin
      phase <= PHASE_IDLE;
      count <= '0;
      training <= 1'b0;
    end else if (start_train) begin
      phase <= PHASE_OFFSET_EVEN;
      count <= '0;
      training <= 1'b1;
    end else if (start_wake) begin
      phase <= PHASE_PREAMBLE;
      count <= '0;
      training <= 1'b0;
    end else if (word_en && phase != PHASE_IDLE) begin
      if (phase == PHASE_DATA) begin
        if (count != 12'hFFF) count <= count + 12'd1;
      end else if (count == length - 12'd1) begin
        count <= '0;
        case (phase)
          PHASE_OFFSET_EVEN: phase <= PHASE_OFFSET_ODD;
          PHASE_OFFSET_ODD: phase <= PHASE_DESKEW;
          PHASE_DESKEW: phase <= PHASE_PREAMBLE;
          default: phase <= PHASE_DATA;
        endcase
      end else count <= count + 12'd1;
    end

endmodule
