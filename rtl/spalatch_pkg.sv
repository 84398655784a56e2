`timescale 1ns/1ps

// each die uses its own part of these constants
/* verilator lint_off UNUSEDPARAM */
package spalatch_pkg;

  localparam int LANES = 8;

  // every rotation differs from the word itself in at least 8 bits
  localparam logic [15:0] PREAMBLE = 16'h06B7;

  // schedule, in words
  localparam int GUARD = 16;
  localparam int OFFSET_SETTLE_WORDS = 4;
  localparam int OFFSET_VOTE_WORDS = 32;
  localparam int OFFSET_STEPS = 14;
  localparam int OFFSET_WORDS = 2 * GUARD + OFFSET_STEPS * (2 * OFFSET_SETTLE_WORDS + OFFSET_VOTE_WORDS) + 8;
  localparam int DESKEW_SETTLE_WORDS = 2;
  localparam int DESKEW_COUNT_WORDS = 8;
  localparam int DESKEW_THRESHOLDS = 12;
  localparam int DESKEW_WORDS = 2 * GUARD + DESKEW_THRESHOLDS * (32 * (DESKEW_SETTLE_WORDS + DESKEW_COUNT_WORDS) + 1) + 8;
  localparam int PREAMBLE_WORDS = 2 * GUARD + 16;
  localparam int WAKE_PREAMBLE_WORDS = 8;

  // the near die reports a set trained only this far into data, so the far die is done first
  localparam int NEAR_DONE_WORDS = 64;

  // deskew threshold steps, in offset codes
  localparam int DESKEW_FIRST_THRESHOLD = 2;
  localparam int DESKEW_THRESHOLD_STEP = 3;
  localparam int DESKEW_FEW_CODES = 5;

  typedef enum logic [2:0] {
    PHASE_IDLE,
    PHASE_OFFSET_EVEN,
    PHASE_OFFSET_ODD,
    PHASE_DESKEW,
    PHASE_PREAMBLE,
    PHASE_DATA
  } phase_t;

  typedef enum logic [1:0] {
    MODE_IDLE = 2'd0,
    MODE_FULL = 2'd1,
    MODE_HALF = 2'd2
  } mode_t;

  typedef enum logic [1:0] {
    FAIL_NONE = 2'd0,
    FAIL_OFFSET = 2'd1,
    FAIL_DESKEW = 2'd2,
    FAIL_ALIGN = 2'd3
  } fail_t;

  // register map
  localparam logic [5:0] REG_MODE = 6'h00;
  localparam logic [5:0] REG_LANE_ENABLE = 6'h01;
  localparam logic [5:0] REG_CONFIG = 6'h02;
  localparam logic [5:0] REG_STATUS = 6'h03;
  localparam logic [5:0] REG_CLEAR = 6'h04;
  localparam logic [5:0] REG_FAIL_FULL = 6'h05;
  localparam logic [5:0] REG_FAIL_HALF = 6'h06;
  localparam logic [5:0] REG_ALIGNED = 6'h07;
  localparam logic [5:0] REG_DESKEW = 6'h08;
  localparam logic [5:0] REG_TRAININGS = 6'h09;
  localparam logic [5:0] REG_REASON_FULL = 6'h0A;
  localparam logic [5:0] REG_REASON_HALF = 6'h0B;
  localparam logic [5:0] REG_SETTLE = 6'h0E;
  localparam logic [5:0] REG_SLIP_LOW = 6'h0C;
  localparam logic [5:0] REG_SLIP_HIGH = 6'h0D;
  localparam logic [5:0] REG_OFFSET = 6'h10;
  localparam logic [5:0] REG_ERRORS = 6'h18;

  function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
    logic [15:0] value;
    value[15] = gray[15];
    for (int i = 14; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

endpackage
/* verilator lint_on UNUSEDPARAM */
