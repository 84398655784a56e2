`timescale 1ps/1fs

// Cold training of both code sets, a wake at full rate and a switch to half rate, on the model with
// the logic of both dies. Prints the wake time in host word clocks and the codes found.
module tb_train;
  import spalatch_pkg::*;

  logic rst_n = 0;

`include "slice_bench.svh"

  // host words
  logic [7:0] count [LANES];

  always_comb for (int lane = 0; lane < LANES; lane++) tx_data[lane] = data_word(lane, count[lane]);

  always @(posedge host_clk)
    if (tx_ready) for (int lane = 0; lane < LANES; lane++) count[lane] <= count[lane] + 8'd1;

  // Received words. A lane is synced from its first good word after the last error; the wake ends
  // there, and an error after it fails the lane.
  logic [7:0] checking = 0, synced = 0;
  logic [7:0] last [LANES];
  int         errors [LANES], good [LANES];
  realtime    first_good [LANES];

  always @(posedge fck312)
    for (int lane = 0; lane < LANES; lane++)
      if (rx_valid[lane] && checking[lane]) begin
        if (rx_data[lane] == PREAMBLE && !synced[lane]) continue;
        if (rx_data[lane] != data_word(lane, rx_data[lane][7:0])
            || synced[lane] && rx_data[lane][7:0] != last[lane] + 8'd1) begin
          errors[lane]++;
          synced[lane] = 0;
        end else begin
          if (!synced[lane]) begin
            first_good[lane] = $realtime;
            errors[lane] = 0;
            good[lane] = 0;
          end
          synced[lane] = 1;
          last[lane] = rx_data[lane][7:0];
          good[lane]++;
        end
      end

  task automatic check_start(logic [7:0] lanes);
    foreach (errors[lane]) begin
      errors[lane] = 0;
      good[lane] = 0;
      first_good[lane] = 0;
    end
    synced = 0;
    checking = lanes;
  endtask

  // sequences
  int failures = 0;
  logic [7:0] failed = 0;

  task automatic fail(string reason);
    failures++;
    $display("# %s", reason);
  endtask

  task automatic enter(mode_t mode, int words, string name);
    logic ready;
    set_mode(mode);
    wait_ready(words, ready);
    if (!ready) fail($sformatf("%s never settled", name));
  endtask

  // host word clocks from the mode write to error-free words on every lane that trained
  task automatic wake(mode_t mode, string name, output int words);
    realtime start;
    int least;
    enter(MODE_IDLE, 512, {name, ": idle"});
    repeat (64) @(posedge host_clk);
    check_start(~failed);
    start = $realtime;
    enter(mode, 4096, name);
    repeat (mode == MODE_HALF ? 256 : 128) @(posedge host_clk);
    words = 0;
    least = 1 << 30;
    for (int lane = 0; lane < LANES; lane++)
      if (!failed[lane]) begin
        if (errors[lane] != 0) fail($sformatf("%s: lane %0d has %0d errors", name, lane, errors[lane]));
        if (good[lane] < least) least = good[lane];
        if (first_good[lane] == 0) fail($sformatf("%s: lane %0d carried no word", name, lane));
        else if (int'((first_good[lane] - start) / HOST_PERIOD) + 1 > words)
          words = int'((first_good[lane] - start) / HOST_PERIOD) + 1;
      end
    if (least < 64) fail($sformatf("%s: only %0d words on a lane", name, least));
  endtask

  function automatic int signed_code(logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  // codes at the analog over time, one line at each change, for the training plot
  int trace = 0;
  string trace_line, last_line = "";

  always @(posedge host_clk)
    if (trace != 0) begin
      trace_line = $sformatf("%0d %0d %0d", far_half, far_en, deskew_code);
      foreach (offset_code[lane]) trace_line = {trace_line, $sformatf(" %0d", signed_code(offset_code[lane]))};
      if (trace_line != last_line) $fdisplay(trace, "%.1f %s", $realtime * 1e-3, trace_line);
      last_line = trace_line;
    end

  // each threshold's shared windows as the search judges them, lowest and highest code a side
  always @(posedge far.search.clk)
    if (far.search.word_en && far.search.state == 3'd3 && !far.search.first && !far.search.start && !far.search.stop)
      $display("# window %0d %0d %0d-%0d %0d-%0d", far.search.half, far.search.threshold,
               far.search.found_above.lowest, far.search.found_above.highest,
               far.search.found_below.lowest, far.search.found_below.highest);
    else if (far.search.walk == 2'd2 && far.search.walk_code == 4'd15)
      $display("# window %0d %0d %0d-%0d %0d-%0d", far.search.half, DESKEW_FIRST_THRESHOLD,
               far.search.walk_above.lowest, far.search.walk_above.highest,
               far.search.walk_below.lowest, far.search.walk_below.highest);

  realtime trained_at;
  int      settle;
  int      wake_full, wake_half, wake_back;
  logic [15:0] data;

  initial begin
    string trace_file;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      $fdisplay(trace, "# time_ns far_half far_en deskew_code offset_code_0 ... offset_code_7");
    end
    for (int lane = 0; lane < LANES; lane++) count[lane] = 8'(lane * 31);
    repeat (4) @(posedge host_clk);
    rst_n = 1;
    repeat (4) @(posedge host_clk);

    // divider resets held past each die's bias settling, in bus cycles
    if ($value$plusargs("settle_near=%d", settle)) near_bus(REG_SETTLE, 16'(settle));
    if ($value$plusargs("settle_far=%d", settle)) far_bus(REG_SETTLE, 16'(settle));

    // cold start: full rate, then half rate, both trained
    enter(MODE_FULL, 60000, "full-rate training");
    trained_at = $realtime;
    $display("# full-rate search: highest windows %0d-%0d at threshold %0d above, %0d-%0d at %0d below",
             far.search.best_above.lowest, far.search.best_above.highest, far.search.best_threshold[0],
             far.search.best_below.lowest, far.search.best_below.highest, far.search.best_threshold[1]);
    far_read(REG_FAIL_FULL, data);
    failed = data[7:0];
    near_bus(REG_LANE_ENABLE, {8'b0, ~failed});
    check_start(~failed);
    repeat (256) @(posedge host_clk);
    foreach (errors[lane])
      if (!failed[lane] && (errors[lane] != 0 || good[lane] < 200))
        fail($sformatf("after full-rate training lane %0d has %0d errors in %0d words", lane, errors[lane], good[lane]));
    enter(MODE_IDLE, 512, "idle after training");
    enter(MODE_HALF, 60000, "half-rate training");
    far_read(REG_FAIL_HALF, data);
    if (data[7:0] != failed) fail($sformatf("lanes %b failed at half rate, %b at full rate", data[7:0], failed));
    $display("training_us = %.2f", $realtime * 1e-6);

    // wake at full rate, then a switch to half rate and back, with the stored codes
    wake(MODE_FULL, "wake at full rate", wake_full);
    wake(MODE_HALF, "switch to half rate", wake_half);
    wake(MODE_FULL, "switch back to full rate", wake_back);

    // a half-rate word clock is two host word clocks
    wake_half = (wake_half + 1) / 2;
    $display("wake_full_word_clocks = %0d", wake_full);
    $display("wake_half_word_clocks = %0d", wake_half);
    $display("wake_back_word_clocks = %0d", wake_back);
    if (wake_back > wake_full) wake_full = wake_back;
    $display("wake_word_clocks = %0d", wake_full > wake_half ? wake_full : wake_half);
    far_read(REG_DESKEW, data);
    $display("deskew_code = %0d", data[3:0]);
    $display("deskew_code_half = %0d", data[7:4]);
    for (int lane = 0; lane < LANES; lane++) begin
      far_read(REG_OFFSET + 6'(lane), data);
      $display("offset_code_%0d = %0d", lane, signed_code(data[5:0]));
      $display("offset_code_half_%0d = %0d", lane, signed_code(data[13:8]));
      $display("offset_before_trim_mv_%0d = %.2f", lane, analog.offset_mv[lane]);
    end
    $display("failed_lanes = %0d", $countones(failed));
    $display("# failed lanes %b", failed);
    $display("train_failures = %0d", failures);
    if (trace != 0) $fclose(trace);
    $finish;
  end
endmodule
