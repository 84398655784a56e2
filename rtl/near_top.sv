`timescale 1ns/1ps

module near_top
  import spalatch_pkg::*;
(
  input  logic             host_clk,
  input  logic             host_rst_n,

  // host bus, on the host word clock
  input  logic             bus_write,
  input  logic [5:0]       bus_address,
  input  logic [15:0]      bus_write_data,
  output logic [15:0]      bus_read_data,

  // host words, one a lane, taken where tx_ready is high
  input  logic [15:0]      tx_data [LANES],
  output logic             tx_ready,

  // analog
  output logic             near_en,
  output logic             near_half,
  output logic [LANES-1:0] near_lane_en,
  output logic [LANES-1:0] bal,
  output logic             near_div_rst,
  output logic [7:0]       tx_word [LANES],
  input  logic             ck312
);

  mode_t            mode;
  logic [5:0]       settle_cycles;
  logic [LANES-1:0] lane_enable;
  logic             prbs_data, steady, busy;
  logic [15:0]      status;

  // control
  mode_ctrl control (
    .clk(host_clk), .rst_n(host_rst_n), .mode(mode), .settle_cycles(settle_cycles),
    .en(near_en), .half(near_half), .div_rst(near_div_rst), .steady(steady)
  );

  assign near_lane_en = lane_enable;

  // one word a clock, or every other clock at half rate
  logic word_toggle, word_en;

  always_ff @(posedge host_clk or negedge host_rst_n)
    if (!host_rst_n) word_toggle <= 1'b0;
    else word_toggle <= near_half ? !word_toggle : 1'b1;

  assign word_en = near_half ? word_toggle : 1'b1;

  // the schedule starts once the serialiser's clock runs
  logic       write_ready, ready_seen, start_train, start_wake, underflow;
  logic [1:0] trained;
  logic [7:0] trainings;
  phase_t     phase;
  logic [11:0] count;
  logic       training;

  always_ff @(posedge host_clk or negedge host_rst_n)
    if (!host_rst_n) ready_seen <= 1'b0;
    else ready_seen <= write_ready;

  assign start_train = write_ready && !ready_seen && !trained[near_half];
  assign start_wake = write_ready && !ready_seen && trained[near_half];

  // the sampling window is the far die's business
  /* verilator lint_off PINCONNECTEMPTY */
  train_seq schedule (
    .clk(host_clk), .rst_n(host_rst_n), .word_en(word_en),
    .start_train(start_train), .start_wake(start_wake), .stop(near_div_rst),
    .phase(phase), .count(count), .training(training), .sampling(), .body_start(), .body_end()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  always_ff @(posedge host_clk or negedge host_rst_n)
    if (!host_rst_n) begin
      trained <= '0;
      trainings <= '0;
    end else if (training && phase == PHASE_DATA && count == 12'(NEAR_DONE_WORDS) && word_en && !trained[near_half]) begin
      trained[near_half] <= 1'b1;
      trainings <= trainings + 8'd1;
    end

  // patterns
  logic [15:0] prbs7_word [LANES];
  logic [15:0] prbs15_word [LANES];
  logic [15:0] host_word [LANES];

  // Icarus drops enum compares written into port connections, so this is named
  logic prbs7_enable;

  assign prbs7_enable = word_en && phase == PHASE_DESKEW;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    prbs_gen #(.SEED(15'h7FFF ^ 15'(lane * 1237))) prbs7 (
      .clk(host_clk), .rst_n(host_rst_n), .enable(prbs7_enable),
      .select15(1'b0), .word(prbs7_word[lane])
    );

    prbs_gen #(.SEED(15'h7FFF ^ 15'(lane * 4421))) prbs15 (
      .clk(host_clk), .rst_n(host_rst_n), .enable(word_en),
      .select15(1'b1), .word(prbs15_word[lane])
    );

    always_comb
      case (phase)
        PHASE_OFFSET_EVEN, PHASE_OFFSET_ODD: host_word[lane] = prbs15_word[lane];
        PHASE_DESKEW: host_word[lane] = prbs7_word[lane];
        PHASE_PREAMBLE: host_word[lane] = PREAMBLE;
        PHASE_DATA: host_word[lane] = prbs_data ? prbs15_word[lane] : tx_data[lane];
        default: host_word[lane] = '0;
      endcase

    // the forwarded clock has no BAL, so the far divider keeps its clock through calibration
    assign bal[lane] = (phase == PHASE_OFFSET_EVEN && lane % 2 == 0) || (phase == PHASE_OFFSET_ODD && lane % 2 == 1);
  end

  assign tx_ready = word_en && phase == PHASE_DATA && write_ready;

  logic write_en;

  // named for Icarus, as above
  assign write_en = word_en && phase != PHASE_IDLE;

  tx_gearbox gearbox (
    .host_clk(host_clk), .rst_n(host_rst_n), .clear(near_div_rst),
    .write_en(write_en), .host_word(host_word), .write_ready(write_ready),
    .ck312(ck312), .tx_word(tx_word), .underflow(underflow)
  );

  // registers
  assign busy = !steady || (mode != MODE_IDLE && !trained[mode == MODE_HALF]);
  logic [1:0] underflow_sync;

  always_ff @(posedge host_clk or negedge host_rst_n)
    if (!host_rst_n) underflow_sync <= '0;
    else underflow_sync <= {underflow_sync[0], underflow};

  assign status = {7'b0, underflow_sync[1], steady, mode, write_ready, 1'b0, trained, busy};

  logic [15:0] no_words [LANES];
  for (genvar lane = 0; lane < LANES; lane++) begin : no_codes
    assign no_words[lane] = '0;
  end

  regs #(.SETTLE_DEFAULT(6'd6)) registers (
    .clk(host_clk), .rst_n(host_rst_n),
    .write(bus_write), .address(bus_address), .write_data(bus_write_data), .read_data(bus_read_data),
    .mode(mode), .lane_enable(lane_enable), .check(prbs_data), .settle_cycles(settle_cycles), .busy(busy), .running(near_en), .status(status),
    .fail_full('0), .fail_half('0), .aligned('0), .deskew('0), .trainings({8'b0, trainings}), .slip_low('0), .slip_high('0),
    .reason_full('0), .reason_half('0), .offset(no_words), .errors(no_words)
  );

endmodule
