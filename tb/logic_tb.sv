`timescale 1ps/1fs

module logic_tb;
  import spalatch_pkg::*;

  // the wake limit less the 30 ns that the bias may take to settle is the logic's own share
  localparam int WAKE_LIMIT = 32;
  localparam int BIAS_WORDS = 5;

  logic rst_n = 1'b1;

`include "slice_bench.svh"

  // results
  integer misses = 0;
  integer cases = 0;

  task automatic report(input string name, input string reason);
    cases++;
    if (reason == "") $display("CASE %s PASS", name);
    else begin
      misses++;
      $display("CASE %s MISS %s", name, reason);
    end
  endtask

  // host words
  logic [7:0] sequence_number [LANES];

  // a frozen lane sends a static level
  logic [7:0] frozen = '0;

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      tx_data[lane] = frozen[lane] ? 16'h0000 : data_word(lane, sequence_number[lane]);

  always @(posedge host_clk)
    if (tx_ready)
      for (int lane = 0; lane < LANES; lane++) sequence_number[lane] <= sequence_number[lane] + 8'd1;

  // word checker on the far word clock
  logic [7:0] checking = '0;
  logic [7:0] synced = '0;
  logic [7:0] last_number [LANES];
  integer     errors [LANES];
  integer     good_words [LANES];
  realtime    first_good [LANES];

  integer logged = 0;

  task automatic error(input int lane, input logic [15:0] word, input string what);
    errors[lane]++;
    if (logged < 40) $display("%0t ps: lane %0d word %h, %s (last %h)", $realtime, lane, word, what, last_number[lane]);
    logged++;
  endtask

  always @(posedge fck312)
    for (int lane = 0; lane < LANES; lane++)
      if (rx_valid[lane] && checking[lane]) begin
        logic [15:0] word;
        word = rx_data[lane];
        if (word == PREAMBLE) begin
          if (synced[lane]) error(lane, word, "preamble in data");
        end else if (word != data_word(lane, word[7:0])) begin
          error(lane, word, "no data word");
          synced[lane] = 1'b0;
        end else begin
          if (synced[lane] && word[7:0] != last_number[lane] + 8'd1) error(lane, word, "out of order");
          if (!synced[lane] && first_good[lane] == 0) first_good[lane] = $realtime;
          synced[lane] = 1'b1;
          last_number[lane] = word[7:0];
          good_words[lane]++;
        end
      end

  task automatic check_start(input logic [7:0] lanes);
    for (int lane = 0; lane < LANES; lane++) begin
      errors[lane] = 0;
      good_words[lane] = 0;
      first_good[lane] = 0;
    end
    synced = '0;
    checking = lanes;
  endtask

  // errors and words of the checked lanes since check_start
  function automatic string check_result(input int least_words);
    string text;
    text = "";
    for (int lane = 0; lane < LANES; lane++)
      if (checking[lane]) begin
        if (errors[lane] != 0) text = {text, $sformatf("lane %0d has %0d errors; ", lane, errors[lane])};
        else if (good_words[lane] < least_words)
          text = {text, $sformatf("lane %0d carried %0d of %0d words; ", lane, good_words[lane], least_words)};
      end
    return text;
  endfunction

  task automatic words(input int count);
    repeat (count) @(posedge host_clk);
    if (near_half) repeat (count) @(posedge host_clk);
  endtask

  // codes of both sets as the far registers hold them, at start-up and now
  logic [15:0] codes_stored [9];
  logic [15:0] codes_now [9];

  task automatic read_codes(input logic stored);
    logic [15:0] data;
    for (int i = 0; i < 9; i++) begin
      far_read(i < 8 ? REG_OFFSET + 6'(i) : REG_DESKEW, data);
      if (stored) codes_stored[i] = data;
      else codes_now[i] = data;
    end
  endtask

  function automatic string codes_changed();
    for (int i = 0; i < 9; i++)
      if (codes_stored[i] !== codes_now[i])
        return $sformatf("code word %0d changed from %h to %h; ", i, codes_stored[i], codes_now[i]);
    return "";
  endfunction

  // the codes at the analog must be the stored set of the present mode
  function automatic string codes_loaded();
    int set;
    set = far_half ? 8 : 0;
    for (int lane = 0; lane < LANES; lane++)
      if (far_lane_en[lane] && offset_code[lane] !== codes_stored[lane][set +: 6])
        return $sformatf("lane %0d offset code %h, stored %h; ", lane, offset_code[lane], codes_stored[lane][set +: 6]);
    if (deskew_code !== codes_stored[8][(far_half ? 4 : 0) +: 4])
      return $sformatf("deskew code %0d, stored %0d; ", deskew_code, codes_stored[8][(far_half ? 4 : 0) +: 4]);
    return "";
  endfunction

  task automatic trainings(output integer near_count, output integer far_count);
    logic [15:0] data;
    near_read(REG_TRAININGS, data);
    near_count = data;
    far_read(REG_TRAININGS, data);
    far_count = data;
  endtask

  // failed lanes of the set in use are gated on the near die too
  logic [7:0] failed_lanes;

  task automatic gate_failed_lanes(input logic half);
    logic [15:0] data;
    far_read(half ? REG_FAIL_HALF : REG_FAIL_FULL, data);
    failed_lanes = data[7:0];
    near_bus(REG_LANE_ENABLE, {8'b0, ~failed_lanes});
  endtask

  // Wake into a mode. Word clocks are counted from the mode write to error-free words on every
  // lane, and from the first ck312 edge, which the model holds until the near bias has settled.
  integer  wake_words, wake_clock_words;
  realtime clock_start;
  logic    clock_armed = 1'b0;

  always @(posedge ck312)
    if (clock_armed) begin
      clock_start = $realtime;
      clock_armed = 1'b0;
    end

  task automatic wake(input mode_t mode, input logic [7:0] lanes, output string reason);
    realtime start;
    logic ok;
    reason = "";
    check_start(lanes);
    start = $realtime;
    clock_armed = 1'b1;
    set_mode(mode);
    wait_ready(4096, ok);
    if (!ok) reason = "mode switch never settled; ";
    words(96);
    wake_words = 0;
    wake_clock_words = 0;
    for (int lane = 0; lane < LANES; lane++)
      if (lanes[lane]) begin
        if (first_good[lane] == 0) reason = {reason, $sformatf("lane %0d never carried a word; ", lane)};
        else begin
          if (int'((first_good[lane] - start) / HOST_PERIOD) + 1 > wake_words)
            wake_words = int'((first_good[lane] - start) / HOST_PERIOD) + 1;
          if (int'((first_good[lane] - clock_start) / HOST_PERIOD) + 1 > wake_clock_words)
            wake_clock_words = int'((first_good[lane] - clock_start) / HOST_PERIOD) + 1;
        end
      end
    reason = {reason, check_result(64)};
  endtask

  task automatic leave(output string reason);
    logic ok;
    reason = "";
    set_mode(MODE_IDLE);
    wait_ready(256, ok);
    if (!ok) reason = "idle never reached; ";
    checking = '0;
  endtask

  // start-up: full, idle, half, back to full
  task automatic start_up(input logic both, output string reason);
    logic ok;
    string text;
    reason = "";
    set_mode(MODE_FULL);
    wait_ready(60000, ok);
    if (!ok) begin
      reason = "full-rate training never finished; ";
      return;
    end
    gate_failed_lanes(1'b0);
    if (!both) return;
    leave(text);
    reason = {reason, text};
    set_mode(MODE_HALF);
    wait_ready(60000, ok);
    if (!ok) begin
      reason = {reason, "half-rate training never finished; "};
      return;
    end
    leave(text);
    reason = {reason, text};
    set_mode(MODE_FULL);
    wait_ready(4096, ok);
    if (!ok) reason = {reason, "return to full rate never settled; "};
  endtask

  // far divider output while the data lanes are balanced
  realtime last_edge = 0;
  realtime worst_period = 0;
  realtime best_period = 0;
  logic    watch_clock = 1'b0;

  always @(posedge fck312) begin
    if (watch_clock && last_edge != 0 && (far.phase == PHASE_OFFSET_EVEN || far.phase == PHASE_OFFSET_ODD)) begin
      if ($realtime - last_edge > worst_period) worst_period = $realtime - last_edge;
      if (best_period == 0 || $realtime - last_edge < best_period) best_period = $realtime - last_edge;
    end
    last_edge = $realtime;
  end

  // a lane switch must never close while its die's EN is high
  integer     gate_rises = 0;
  logic [7:0] near_gate_last = '0, far_gate_last = '0;

  always @(near_lane_en) begin
    if (near_en === 1'b1 && (near_lane_en & ~near_gate_last) != 0) gate_rises++;
    near_gate_last = near_lane_en;
  end

  always @(far_lane_en) begin
    if (far_en === 1'b1 && (far_lane_en & ~far_gate_last) != 0) gate_rises++;
    far_gate_last = far_lane_en;
  end

  function automatic string gate_result();
    return gate_rises == 0 ? "" : $sformatf("%0d lane switches closed with EN high; ", gate_rises);
  endfunction

  // rx_gearbox alone, fed the preamble and data at every slip
  logic        unit_clk = 1'b0, unit_rst_n = 1'b1, unit_en = 1'b1, unit_word_en = 1'b0;
  logic [7:0]  unit_byte = '0;
  logic [15:0] unit_word;
  logic        unit_aligned;
  logic [3:0]  unit_slip;

  rx_gearbox unit (
    .clk(unit_clk), .rst_n(unit_rst_n), .en(unit_en), .word_en(unit_word_en), .rx_byte(unit_byte),
    .search(1'b1), .force_realign(1'b0), .word(unit_word), .aligned(unit_aligned), .slip(unit_slip)
  );

  task automatic every_slip(output string reason);
    logic [15:0] stream_words [64];
    logic [1023:0] bits;
    int found, expected_index;
    reason = "";
    for (int w = 0; w < 64; w++) stream_words[w] = w < 2 ? 16'h5555 : w < 10 ? PREAMBLE : data_word(1, 8'(w));
    for (int shift = 0; shift < 16; shift++) begin
      bits = '0;
      for (int w = 0; w < 64; w++) bits[16*w +: 16] = stream_words[w];
      bits = bits >> shift;
      // EN falls at every start, as it does before every wake
      unit_rst_n = 1'b1;
      unit_en = 1'b1;
      #100 unit_rst_n = 1'b0;
      unit_en = 1'b0;
      unit_word_en = 1'b0;
      #100 unit_rst_n = 1'b1;
      unit_en = 1'b1;
      found = 0;
      expected_index = -1;
      for (int b = 0; b < 120; b++) begin
        unit_byte = bits[8*b +: 8];
        #100 unit_clk = 1'b1;
        #100 unit_clk = 1'b0;
        unit_word_en = !unit_word_en;
        if (unit_aligned && unit_word_en && unit_word != PREAMBLE && unit_word != 16'h0000) begin
          if (expected_index < 0) begin
            for (int w = 10; w < 64; w++) if (stream_words[w] == unit_word) expected_index = w;
            if (expected_index < 0) begin
              reason = {reason, $sformatf("slip %0d: word %h is no data word; ", shift, unit_word)};
              break;
            end
          end else if (expected_index < 64 && unit_word != stream_words[expected_index]) begin
            reason = {reason, $sformatf("slip %0d: word %h where %h was due; ", shift, unit_word, stream_words[expected_index])};
            break;
          end
          expected_index++;
          found++;
        end
      end
      if (found < 20 && reason == "") reason = $sformatf("slip %0d: only %0d data words; ", shift, found);
    end
  endtask

  // scenarios
  string scenario;
  integer random_seed = 7;
  integer expect_code = 8;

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

  initial begin
    string reason, text;
    logic ok;
    logic [15:0] data;
    integer near_before, far_before, near_after, far_after;

    for (int lane = 0; lane < LANES; lane++) sequence_number[lane] = 8'(lane * 31);
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "main";
    void'($value$plusargs("expect_code=%d", expect_code));
    #1000 rst_n = 1'b0;
    repeat (4) @(posedge host_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge host_clk);

    // divider resets held past the model's own bias settling
    begin
      integer cycles;
      if ($value$plusargs("settle_near=%d", cycles)) near_bus(REG_SETTLE, 16'(cycles));
      if ($value$plusargs("settle_far=%d", cycles)) far_bus(REG_SETTLE, 16'(cycles));
    end

    if (scenario == "main") begin
        // cold training of both sets with the neighbours switching
        watch_clock = 1'b1;
        start_up(1'b1, reason);
        watch_clock = 1'b0;
        far_read(REG_FAIL_FULL, data);
        if (data != 0) reason = {reason, $sformatf("lanes %b failed at full rate; ", data[7:0])};
        far_read(REG_FAIL_HALF, data);
        if (data != 0) reason = {reason, $sformatf("lanes %b failed at half rate; ", data[7:0])};
        check_start(8'hFF);
        words(256);
        reason = {reason, check_result(200)};
        report("cold_training", reason);

        // the forwarded clock stays unbalanced through calibration
        if (best_period < 8 * 400.0 - 1 || worst_period > 8 * 800.0 + 1)
          report("calibration_clock", $sformatf("far word clock period from %0.0f to %0.0f ps while balanced", best_period, worst_period));
        else report("calibration_clock", "");

        // reserved values and writes during training are refused
        reason = "";
        near_bus(REG_MODE, 16'd3);
        near_read(REG_STATUS, data);
        if (!data[3]) reason = "reserved mode not flagged; ";
        near_read(REG_MODE, data);
        if (data != MODE_FULL) reason = {reason, "reserved mode applied; "};
        near_bus(REG_CLEAR, 16'd1);
        far_bus(REG_LANE_ENABLE, 16'h1FF);
        far_read(REG_STATUS, data);
        if (!data[3]) reason = {reason, "reserved lane enable not flagged; "};
        far_read(REG_LANE_ENABLE, data);
        if (data != 16'hFF) reason = {reason, "reserved lane enable applied; "};
        far_bus(REG_CLEAR, 16'd1);
        far_read(REG_STATUS, data);
        if (data[3]) reason = {reason, "flag not cleared; "};
        report("register_refusal", reason);

        // idle and wake: codes kept, no training, no error
        read_codes(1'b1);
        trainings(near_before, far_before);
        reason = "";
        for (int n = 0; n < 3; n++) begin
          leave(text);
          reason = {reason, text};
          repeat (200) @(posedge host_clk);
          wake(MODE_FULL, 8'hFF, text);
          reason = {reason, text};
          $display("wake %0d: %0d word clocks from EN to error-free words, %0d from the first ck312 edge",
                   n, wake_words, wake_clock_words);
          if (wake_clock_words > WAKE_LIMIT - BIAS_WORDS)
            reason = {reason, $sformatf("%0d word clocks after the clock started; ", wake_clock_words)};
        end
        read_codes(1'b0);
        trainings(near_after, far_after);
        reason = {reason, codes_changed(), codes_loaded()};
        if (near_after != near_before || far_after != far_before) reason = {reason, "trained again; "};
        report("idle_wake", reason);

        // half speed and back with the sets from start-up
        reason = "";
        leave(text);
        reason = {reason, text};
        wake(MODE_HALF, 8'hFF, text);
        reason = {reason, text, codes_loaded()};
        leave(text);
        reason = {reason, text};
        wake(MODE_FULL, 8'hFF, text);
        reason = {reason, text, codes_loaded()};
        trainings(near_after, far_after);
        if (near_after != near_before || far_after != far_before) reason = {reason, "trained again; "};
        // the half-rate set follows the full-rate code, which was trained first
        if (far.deskew_set[1] != far.deskew_set[0])
          reason = {reason, $sformatf("half-rate deskew code %0d, full-rate %0d; ", far.deskew_set[1], far.deskew_set[0])};
        report("half_speed", reason);

        // Lanes 2 and 4 stop switching and start again, then their tails are gated during data.
        // A lane is turned back on only through idle, so that a lane switch never closes on a
        // running bias, and a write that would do it while running is refused.
        reason = "";
        check_start(8'b1110_1011);
        words(32);
        for (int n = 0; n < 6; n++) begin
          frozen = n % 2 ? 8'h00 : 8'b0001_0100;
          words(48);
        end
        near_bus(REG_LANE_ENABLE, 16'hEB);
        words(64);
        near_bus(REG_LANE_ENABLE, 16'hFF);
        near_read(REG_STATUS, data);
        if (!data[3]) reason = {reason, "lane turned on while running; "};
        near_bus(REG_CLEAR, 16'd1);
        words(64);
        reason = {reason, check_result(400)};
        leave(text);
        near_bus(REG_LANE_ENABLE, 16'hFF);
        wake(MODE_FULL, 8'hFF, text);
        reason = {reason, text};
        report("neighbours_stop_start", reason);

        // twenty random switches from a fixed seed
        reason = "";
        begin
          mode_t present, next;
          present = MODE_FULL;
          for (int n = 0; n < 20; n++) begin
            do next = mode_t'($unsigned($random(random_seed)) % 3); while (next == present);
            if (next == MODE_IDLE) leave(text);
            else begin
              if (present != MODE_IDLE) leave(text);
              wake(next, 8'hFF, text);
              text = {text, codes_loaded()};
            end
            if (text != "") reason = {reason, $sformatf("switch %0d to mode %0d: %s", n, next, text)};
            present = next;
          end
          if (present == MODE_IDLE) begin
            wake(MODE_FULL, 8'hFF, text);
            reason = {reason, text};
          end
        end
        trainings(near_after, far_after);
        if (near_after != near_before || far_after != far_before) reason = {reason, "trained again; "};
        report("random_mode_switches", reason);

        // wakes with the far divider at random phases: word order and realignment each time
        reason = "";
        begin
          logic [15:0] slips;
          logic [15:0] seen;
          seen = '0;
          for (int n = 0; n < 8; n++) begin
            leave(text);
            wake(mode_t'(n % 3 == 2 ? MODE_HALF : MODE_FULL), 8'hFF, text);
            if (text != "") reason = {reason, $sformatf("wake %0d: %s", n, text)};
            far_read(REG_SLIP_LOW, slips);
            seen[slips[3:0]] = 1'b1;
          end
          $display("far slips seen on lane 0: %b", seen);
          if ($countones(seen) < 2) reason = {reason, "the far divider phase never moved; "};
          leave(text);
          wake(MODE_FULL, 8'hFF, text);
          reason = {reason, text};
        end
        report("realign_random_phase", reason);

        every_slip(reason);
        report("word_order_every_slip", reason);

        report("lane_switch_interlock", gate_result());
    end else if (scenario == "failed_lane") begin
        // the model closes one lane's eye: calibration passes on BAL, the deskew finds no window
        int lane;
        lane = 3;
        void'($value$plusargs("failed=%d", lane));
        start_up(1'b0, reason);
        far_read(REG_FAIL_FULL, data);
        if (data[7:0] != 8'(1 << lane)) reason = {reason, $sformatf("failed lanes %b; ", data[7:0])};
        far_read(REG_REASON_FULL, data);
        if (fail_t'(data[2*lane +: 2]) != FAIL_DESKEW)
          reason = {reason, $sformatf("lane %0d reason %0d, not %0d; ", lane, data[2*lane +: 2], FAIL_DESKEW)};
        if (far_lane_en[lane] || near_lane_en[lane]) reason = {reason, "failed lane not gated; "};
        check_start(8'hFF & ~8'(1 << lane));
        words(256);
        reason = {reason, check_result(200), gate_result()};
        report(scenario, reason);
    end else if (scenario == "offset_unreachable") begin
        // Lanes whose drawn offset lies well beyond the DAC's reach must fail calibration, those well
        // inside it must train. The model's own draw decides which lanes these are.
        real reach, drawn;
        logic [7:0] beyond, near_zero;
        reach = 77.5;
        void'($value$plusargs("reach_mv=%f", reach));
        beyond = '0;
        near_zero = '0;
        for (int lane = 0; lane < LANES; lane++) begin
          drawn = analog.offset_mv[lane];
          $display("lane %0d offset %0.1f mV, reach %0.1f mV", lane, drawn, reach);
          if (drawn > 1.15 * reach || drawn < -1.15 * reach) beyond[lane] = 1'b1;
          if (drawn < 0.85 * reach && drawn > -0.85 * reach) near_zero[lane] = 1'b1;
        end
        start_up(1'b0, reason);
        if (beyond == 0) reason = {reason, "no lane's offset lies beyond reach; "};
        far_read(REG_FAIL_FULL, data);
        if ((data[7:0] & beyond) != beyond || (data[7:0] & near_zero) != 0)
          reason = {reason, $sformatf("failed lanes %b, beyond reach %b, near_zero %b; ", data[7:0], beyond, near_zero)};
        failed_lanes = data[7:0];
        far_read(REG_REASON_FULL, data);
        for (int lane = 0; lane < LANES; lane++)
          if (beyond[lane] && fail_t'(data[2*lane +: 2]) != FAIL_OFFSET)
            reason = {reason, $sformatf("lane %0d reason %0d, not %0d; ", lane, data[2*lane +: 2], FAIL_OFFSET)};
        check_start(8'hFF & ~failed_lanes);
        words(256);
        reason = {reason, check_result(200), gate_result()};
        report(scenario, reason);
    end else if (scenario == "clock_held_off") begin
        // the far die is ready long before the near die sends a clock
        far_bus(REG_MODE, 16'(MODE_FULL));
        repeat (800) @(posedge host_clk);
        far_read(REG_STATUS, data);
        reason = "";
        if (!data[0] || data[1] || data[4]) reason = $sformatf("far status %h while the clock is off; ", data);
        near_bus(REG_MODE, 16'(MODE_FULL));
        wait_ready(60000, ok);
        if (!ok) reason = {reason, "training never finished; "};
        far_read(REG_FAIL_FULL, data);
        if (data != 0) reason = {reason, $sformatf("lanes %b failed; ", data[7:0])};
        check_start(8'hFF);
        words(256);
        reason = {reason, check_result(200), gate_result()};
        report(scenario, reason);
    end else if (scenario == "eye_shift" || scenario == "far_delay") begin
        start_up(1'b0, reason);
        far_read(REG_FAIL_FULL, data);
        if (data != 0) reason = {reason, $sformatf("lanes %b failed; ", data[7:0])};
        far_read(REG_DESKEW, data);
        $display("deskew code %0d, eye centre at code %0d", data[3:0], expect_code);
        if (scenario == "eye_shift" && (int'(data[3:0]) > expect_code + 1 || int'(data[3:0]) < expect_code - 1))
          reason = {reason, $sformatf("deskew code %0d, centre at %0d; ", data[3:0], expect_code)};
        check_start(8'hFF);
        words(256);
        reason = {reason, check_result(200), gate_result()};
        report(scenario, reason);
    end else $display("no scenario %s", scenario);

    $display("misses = %0d", misses);
    $display("cases run = %0d", cases);
    $finish;
  end

  // offsets and codes found, for the log
  final begin
    for (int lane = 0; lane < LANES; lane++)
      $display("lane %0d: offset code full %h half %h", lane, far.offset_set[0][lane], far.offset_set[1][lane]);
    $display("deskew code full %0d half %0d", far.deskew_set[0], far.deskew_set[1]);
  end

endmodule
