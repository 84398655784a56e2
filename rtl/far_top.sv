`timescale 1ns/1ps

module far_top
  import spalatch_pkg::*;
(
  input  logic             bus_clk,
  input  logic             bus_rst_n,

  // host bus, on the far die's host bus clock
  input  logic             bus_write,
  input  logic [5:0]       bus_address,
  input  logic [15:0]      bus_write_data,
  output logic [15:0]      bus_read_data,

  // received words, on fck312, one a lane where rx_valid is high
  output logic [15:0]      rx_data [LANES],
  output logic [LANES-1:0] rx_valid,

  // analog
  output logic             far_en,
  output logic             far_half,
  output logic [LANES-1:0] far_lane_en,
  output logic             far_div_rst,
  output logic [5:0]       offset_code [LANES],
  output logic [3:0]       deskew_code,
  input  logic             fck312,
  input  logic [7:0]       rx_word [LANES],
  input  logic             fclk_running
);

  mode_t            mode;
  logic [5:0]       settle_cycles;
  logic [LANES-1:0] lane_enable;
  logic             check, steady, busy;

  mode_ctrl control (
    .clk(bus_clk), .rst_n(bus_rst_n), .mode(mode), .settle_cycles(settle_cycles),
    .en(far_en), .half(far_half), .div_rst(far_div_rst), .steady(steady)
  );

  // Lane logic on fck312. It keeps its state while the clock is stopped, and its reset is released
  // at power-up, before the clock first starts.
  logic       clk;
  logic       rst_n;
  logic [1:0] half_sync, check_sync;
  logic       half;
  logic       word_en;

  assign clk = fck312;
  assign rst_n = bus_rst_n;
  assign half = half_sync[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half_sync <= '0;
      check_sync <= '0;
      word_en <= 1'b0;
    end else begin
      half_sync <= {half_sync[0], far_half};
      check_sync <= {check_sync[0], check};
      word_en <= !word_en;
    end

  // a set not yet trained is trained as soon as the clock has run a few cycles
  logic [2:0] run_count;
  logic       run_count_n;
  logic       start_train;
  logic [1:0] trained;

  assign run_count_n = far_en && rst_n;
  assign start_train = run_count == 3'd3 && !trained[half];

  always_ff @(posedge clk or negedge run_count_n)
    if (!run_count_n) run_count <= '0;
    else if (run_count != 3'd7) run_count <= run_count + 3'd1;

  phase_t      phase;
  logic [11:0] count;
  logic        training, sampling, body_start, body_end;

  train_seq schedule (
    .clk(clk), .rst_n(rst_n), .word_en(word_en),
    .start_train(start_train), .start_wake(1'b0), .stop(1'b0),
    .phase(phase), .count(count), .training(training), .sampling(sampling),
    .body_start(body_start), .body_end(body_end)
  );

  logic in_offset, in_deskew, in_preamble, to_data;

  assign in_offset = training && (phase == PHASE_OFFSET_EVEN || phase == PHASE_OFFSET_ODD);
  assign in_deskew = training && phase == PHASE_DESKEW;
  assign in_preamble = training && phase == PHASE_PREAMBLE;
  assign to_data = in_preamble && word_en && count == 12'(PREAMBLE_WORDS - 1);

  // Icarus drops enum compares written into port connections, so these are named
  logic search_enable, realign_now;

  assign search_enable = phase == PHASE_DATA || (in_preamble && sampling);
  assign realign_now = in_preamble && word_en && count == '0;

  // lanes
  logic [15:0]      word [LANES];
  logic [LANES-1:0] aligned, bad7, bad15, cal_failed;
  logic [5:0]       cal_code [LANES];
  logic [3:0]       slip [LANES];
  logic [LANES-1:0] offset_failed, deskew_failed, align_failed;
  logic [LANES-1:0] fail_set [2];
  logic [1:0]       reason_set [2][LANES];
  logic [5:0]       offset_set [2][LANES];
  logic [3:0]       deskew_set [2];
  logic [15:0]      error_count [LANES];
  logic [15:0]      error_gray [LANES];

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    rx_gearbox gearbox (
      .clk(clk), .rst_n(rst_n), .en(far_en), .word_en(word_en), .rx_byte(rx_word[lane]),
      .search(search_enable), .force_realign(realign_now),
      .word(word[lane]), .aligned(aligned[lane]), .slip(slip[lane])
    );

    logic error7, error15;

    prbs_check check7 (
      .clk(clk), .rst_n(rst_n), .enable(word_en), .select15(1'b0),
      .word(word[lane]), .word_error(error7)
    );

    prbs_check check15 (
      .clk(clk), .rst_n(rst_n), .enable(word_en), .select15(1'b1),
      .word(word[lane]), .word_error(error15)
    );

    // a word and the checkers' history change only at word_en, so the flags of the off clock are the word's
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        bad7[lane] <= 1'b0;
        bad15[lane] <= 1'b0;
      end else begin
        bad7[lane] <= error7;
        bad15[lane] <= error15;
      end

    // errored words in data, Gray-coded for the bus side
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        error_count[lane] <= '0;
        error_gray[lane] <= '0;
      end else begin
        if (word_en && check_sync[1] && phase == PHASE_DATA && aligned[lane] && bad15[lane] && error_count[lane] != 16'hFFFF)
          error_count[lane] <= error_count[lane] + 16'd1;
        error_gray[lane] <= error_count[lane] ^ (error_count[lane] >> 1);
      end

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) rx_data[lane] <= '0;
      else rx_data[lane] <= word[lane];

    // EN low clears valid, so the last word before a stop is not taken again at the first edge after it
    always_ff @(posedge clk or negedge run_count_n)
      if (!run_count_n) rx_valid[lane] <= 1'b0;
      else rx_valid[lane] <= word_en && aligned[lane] && phase == PHASE_DATA;
  end

  // Even and odd lanes calibrate in turn, so one calibration serves each pair. It shows the lane that
  // it serves; the other lane's code and failure wait in held_code and held_failed.
  for (genvar pair = 0; pair < LANES / 2; pair++) begin : pairs
    logic       odd_phase, serving_odd, failed, held_failed;
    logic [5:0] code, held_code;

    assign odd_phase = phase == PHASE_OFFSET_ODD;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        serving_odd <= 1'b0;
        held_code <= '0;
        held_failed <= 1'b0;
      end else if (in_offset && body_start && serving_odd != odd_phase) begin
        serving_odd <= odd_phase;
        held_code <= code;
        held_failed <= failed;
      end

    offset_cal calibration (
      .clk(clk), .rst_n(rst_n), .word_en(word_en),
      .start(in_offset && body_start), .stop(in_offset && body_end),
      .word(word[2 * pair + int'(serving_odd)]), .code(code), .failed(failed)
    );

    assign cal_code[2 * pair] = serving_odd ? held_code : code;
    assign cal_code[2 * pair + 1] = serving_odd ? code : held_code;
    assign cal_failed[2 * pair] = serving_odd ? held_failed : failed;
    assign cal_failed[2 * pair + 1] = serving_odd ? failed : held_failed;
  end

  assign offset_failed = cal_failed;

  // deskew over the lanes that calibrated
  logic [3:0]       search_code;
  logic             search_busy;
  logic [5:0]       search_lane_code [LANES];

  deskew_search search (
    .clk(clk), .rst_n(rst_n), .word_en(word_en), .half(half),
    .start(in_deskew && body_start), .stop(in_deskew && body_end),
    .lane_ok(lane_enable & ~offset_failed), .word_bad(bad7), .trim(cal_code),
    .follow(trained[0]), .follow_code(deskew_set[0]),
    .deskew_code(search_code), .lane_code(search_lane_code),
    .busy(search_busy), .failed(deskew_failed)
  );

  // results of a training go into the set of its mode
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trained <= '0;
      align_failed <= '0;
      for (int s = 0; s < 2; s++) begin
        fail_set[s] <= '0;
        deskew_set[s] <= 4'd8;
        for (int lane = 0; lane < LANES; lane++) begin
          offset_set[s][lane] <= '0;
          reason_set[s][lane] <= FAIL_NONE;
        end
      end
    end else if (start_train) begin
      trained[half] <= 1'b0;
      align_failed <= '0;
    end else if (in_preamble && body_end) begin
      align_failed <= lane_enable & ~offset_failed & ~deskew_failed & ~aligned;
    end else if (to_data) begin
      trained[half] <= 1'b1;
      fail_set[half] <= offset_failed | deskew_failed | align_failed;
      deskew_set[half] <= search_code;
      for (int lane = 0; lane < LANES; lane++) begin
        offset_set[half][lane] <= cal_code[lane];
        reason_set[half][lane] <= offset_failed[lane] ? FAIL_OFFSET
                                : deskew_failed[lane] ? FAIL_DESKEW
                                : align_failed[lane] ? FAIL_ALIGN : FAIL_NONE;
      end
    end

  logic [7:0] trainings, trainings_gray;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trainings <= '0;
      trainings_gray <= '0;
    end else begin
      if (to_data) trainings <= trainings + 8'd1;
      trainings_gray <= trainings ^ (trainings >> 1);
    end

  // codes to the analog: the search or the calibration while they run, else the stored set
  logic             live;
  logic [LANES-1:0] live_failed;

  // A failure counts only once this training has reached it, since the calibration and the search
  // still hold the last training's results at the start. A lane once gated then stays gated until
  // EN falls, so no lane switch closes on the running bias.
  logic [LANES-1:0] offset_done;
  logic             past_deskew;

  assign past_deskew = phase == PHASE_PREAMBLE || phase == PHASE_DATA;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) offset_done <= '0;
    else if (start_train) offset_done <= '0;
    else if (in_offset && body_end)
      for (int lane = 0; lane < LANES; lane++)
        if ((phase == PHASE_OFFSET_EVEN) == (lane % 2 == 0)) offset_done[lane] <= 1'b1;

  assign live = training && phase != PHASE_DATA;
  assign live_failed = (offset_failed & offset_done) | (past_deskew ? deskew_failed : '0) | align_failed;

  always_comb begin
    deskew_code = deskew_set[far_half];
    for (int lane = 0; lane < LANES; lane++) offset_code[lane] = offset_set[far_half][lane];
    if (live && search_busy) begin
      deskew_code = search_code;
      for (int lane = 0; lane < LANES; lane++) offset_code[lane] = search_lane_code[lane];
    end else if (live) begin
      deskew_code = phase == PHASE_DESKEW || phase == PHASE_PREAMBLE ? search_code : 4'd8;
      for (int lane = 0; lane < LANES; lane++) offset_code[lane] = cal_code[lane];
    end
  end

  assign far_lane_en = lane_enable & ~(live ? live_failed : fail_set[far_half]);

  // bus side: every crossing value is static once a training is over, or Gray-coded
  logic [1:0]       trained_sync [2];
  logic [LANES-1:0] fail_sync [2][2];
  logic [LANES-1:0] aligned_sync [2];
  logic [7:0]       deskew_sync [2];
  logic [7:0]       trainings_sync [2];
  logic [15:0]      reason_sync [2][2];
  logic [15:0]      offset_sync [2][LANES];
  logic [15:0]      error_sync [2][LANES];
  logic [15:0]      slip_sync [2][2];
  logic [1:0]       clock_sync;
  logic [15:0]      reason_word [2];
  logic [15:0]      offset_word [LANES];
  logic [15:0]      error_word [LANES];

  always_comb
    for (int s = 0; s < 2; s++)
      for (int lane = 0; lane < LANES; lane++) reason_word[s][2*lane +: 2] = reason_set[s][lane];

  always_ff @(posedge bus_clk or negedge bus_rst_n)
    if (!bus_rst_n) begin
      for (int stage = 0; stage < 2; stage++) begin
        trained_sync[stage] <= '0;
        fail_sync[stage][0] <= '0;
        fail_sync[stage][1] <= '0;
        aligned_sync[stage] <= '0;
        deskew_sync[stage] <= '0;
        trainings_sync[stage] <= '0;
        reason_sync[stage][0] <= '0;
        reason_sync[stage][1] <= '0;
        for (int lane = 0; lane < LANES; lane++) begin
          offset_sync[stage][lane] <= '0;
          error_sync[stage][lane] <= '0;
        end
      end
      for (int stage = 0; stage < 2; stage++) begin
        slip_sync[stage][0] <= '0;
        slip_sync[stage][1] <= '0;
      end
      clock_sync <= '0;
    end else begin
      slip_sync[0][0] <= {slip[3], slip[2], slip[1], slip[0]};
      slip_sync[0][1] <= {slip[7], slip[6], slip[5], slip[4]};
      slip_sync[1][0] <= slip_sync[0][0];
      slip_sync[1][1] <= slip_sync[0][1];
      trained_sync[0] <= trained;
      fail_sync[0][0] <= fail_set[0];
      fail_sync[0][1] <= fail_set[1];
      aligned_sync[0] <= aligned;
      deskew_sync[0] <= {deskew_set[1], deskew_set[0]};
      trainings_sync[0] <= trainings_gray;
      reason_sync[0][0] <= reason_word[0];
      reason_sync[0][1] <= reason_word[1];
      for (int lane = 0; lane < LANES; lane++) begin
        offset_sync[0][lane] <= {2'b0, offset_set[1][lane], 2'b0, offset_set[0][lane]};
        error_sync[0][lane] <= error_gray[lane];
      end
      trained_sync[1] <= trained_sync[0];
      fail_sync[1][0] <= fail_sync[0][0];
      fail_sync[1][1] <= fail_sync[0][1];
      aligned_sync[1] <= aligned_sync[0];
      deskew_sync[1] <= deskew_sync[0];
      trainings_sync[1] <= trainings_sync[0];
      reason_sync[1][0] <= reason_sync[0][0];
      reason_sync[1][1] <= reason_sync[0][1];
      for (int lane = 0; lane < LANES; lane++) begin
        offset_sync[1][lane] <= offset_sync[0][lane];
        error_sync[1][lane] <= error_sync[0][lane];
      end
      clock_sync <= {clock_sync[0], fclk_running};
    end

  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      offset_word[lane] = offset_sync[1][lane];
      error_word[lane] = gray_to_binary(error_sync[1][lane]);
    end

  logic [15:0] status;
  logic [15:0] trainings_count;

  assign trainings_count = gray_to_binary({8'b0, trainings_sync[1]});

  assign busy = !steady || (mode != MODE_IDLE && !trained_sync[1][mode == MODE_HALF]);
  assign status = {8'b0, steady, mode, clock_sync[1], 1'b0, trained_sync[1], busy};

  regs #(.SETTLE_DEFAULT(6'd5)) registers (
    .clk(bus_clk), .rst_n(bus_rst_n),
    .write(bus_write), .address(bus_address), .write_data(bus_write_data), .read_data(bus_read_data),
    .mode(mode), .lane_enable(lane_enable), .check(check), .settle_cycles(settle_cycles), .busy(busy), .running(far_en), .status(status),
    .fail_full(fail_sync[1][0]), .fail_half(fail_sync[1][1]), .aligned(aligned_sync[1]),
    .deskew(deskew_sync[1]), .trainings(trainings_count), .slip_low(slip_sync[1][0]), .slip_high(slip_sync[1][1]),
    .reason_full(reason_sync[1][0]), .reason_half(reason_sync[1][1]),
    .offset(offset_word), .errors(error_word)
  );

endmodule
