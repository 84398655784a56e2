`timescale 1ps/1fs

module slice_analog (
`include "slice_analog_ports.svh"
);
  import slice_params::*;

  localparam int LANES = 8;
  localparam int CLOCK_LANE = 8;
  localparam int HISTORY = 128;
  localparam int LATENCY = 2;
  localparam real CLOSED_EYE = 0.01;

  // options
  string       parameter_file;
  int unsigned seed;
  int unsigned random_state;
  int          closed_lane;
  real         far_delay_ns;
  string       dump_file;
  int          dump_lane;
  int          dump = 0;

  // line symbols (+1, -1, or 0 when balanced or off), eight lanes and the clock pair
  int         symbol [LANES + 1][HISTORY];
  logic [7:0] tx_shift [LANES];
  logic [7:0] rx_shift [LANES];
  real        offset_mv [LANES];
  real        victim_scale [LANES];

  // front end: the pad's comparator, and the latch input's edges still ahead of the sampler, in UI
  // of the line's bit count (bit n's centre at n)
  localparam int QUEUE = 8;
  bit         comparator [LANES];
  real        band;
  bit         latch_input [LANES];
  real        edge_at [LANES][QUEUE];
  bit         edge_to [LANES][QUEUE];
  int         edge_first [LANES];
  int         edge_count [LANES];
  string      latch_file;
  int         latch_dump = 0;

  // time base
  int      tick_count = 0;
  real     ui;
  realtime near_en_rise, far_en_rise;

  // near die
  bit      near_bias_ok = 0, near_armed = 0, near_clock_on = 0;
  realtime near_arm_time;
  int      near_count = 0;

  // far die
  bit      far_bias_ok = 0, far_armed = 0, far_clock_on = 0;
  realtime far_arm_time;
  int      far_count = 0;

  // pulse length in UI, taken again when the line's mode changes
  int cursors = 0;

  // seeded random numbers, the same in every simulator
  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return (real'(random_state) + 0.5) / 4294967296.0;
  endfunction

  // Box-Muller, keeping the second value of each pair
  bit  spare_ready = 0;
  real spare;

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.14159265358979 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // the line runs at the near die's rate; the far die reads its own mode's tables
  function automatic int line_mode();
    return near_half ? HALF : FULL;
  endfunction

  function automatic int far_mode();
    return far_half ? HALF : FULL;
  endfunction

  function automatic real mode_ui(int mode);
    return mode == HALF ? 2.0 * ui_ps : ui_ps;
  endfunction

  // Both clock edges sample, so only the clock's place within one UI counts. The result is the
  // sampling instant against the data eye centre at the pad, in ps.
  function automatic real clock_delay_ps();
    int mode;
    mode = far_mode();
    return far_clock_ps[mode] + deskew_ps[mode][deskew_code] - deskew_ps[mode][8] - far_data_ps[mode] + tx_clock_offset_ps;
  endfunction

  function automatic real sampling_offset_ps();
    real offset;
    offset = clock_delay_ps();
    return offset - mode_ui(far_mode()) * $floor(offset / mode_ui(far_mode()) + 0.5);
  endfunction

  // the forwarded clock edge that samples bit n left the near die at the centre of bit n less this
  function automatic int clock_bits_behind();
    return $rtoi($floor(clock_delay_ps() / mode_ui(far_mode()) + 0.5));
  endfunction

  function automatic real trim_mv(int lane);
    real step;
    step = dac_mv[far_mode()][offset_code[lane][4:0]];
    return offset_code[lane][5] ? -step : step;
  endfunction

  // lanes 0 and 7 have the clock pair as their outer neighbour
  function automatic int left_of(int lane);
    return lane == 0 ? CLOCK_LANE : lane - 1;
  endfunction

  function automatic int right_of(int lane);
    return lane == LANES - 1 ? CLOCK_LANE : lane + 1;
  endfunction

  function automatic int left_kind(int lane);
    return lane == 0 ? CLOCK : AGGRESSOR1;
  endfunction

  function automatic int right_kind(int lane);
    return lane == LANES - 1 ? CLOCK : AGGRESSOR2;
  endfunction

  function automatic int slot_of(int n);
    return (n % HISTORY + HISTORY) % HISTORY;
  endfunction

  function automatic int count_cursors(int mode);
    int count;
    count = 0;
    for (int kind = 0; kind < 4; kind++)
      if ((pulse_length[kind][mode] + spu - 1) / spu > count) count = (pulse_length[kind][mode] + spu - 1) / spu;
    if (count > HISTORY - 1) count = HISTORY - 1;
    return (count + 1) * spu > MAX_SAMPLES ? MAX_SAMPLES / spu - 1 : count;
  endfunction

  // Symbols that weigh on a lane's window, cursor k weighing bit n + 1 - k: the victim, then its left
  // and right neighbour. The window's pad voltages go in window_volts, spu steps from bit n's centre.
  localparam int MAX_STEPS = 64;
  real window_weight [3][HISTORY];
  real window_volts [MAX_STEPS + 1];
  int  window_kind [3];

  function automatic void window_symbols(int lane, int n);
    int slot;
    window_kind[0] = VICTIM;
    window_kind[1] = left_kind(lane);
    window_kind[2] = right_kind(lane);
    for (int k = 0; k < cursors; k++) begin
      slot = slot_of(n + 1 - k);
      window_weight[0][k] = victim_scale[lane] * symbol[lane][slot];
      window_weight[1][k] = symbol[left_of(lane)][slot];
      window_weight[2][k] = symbol[right_of(lane)][slot];
    end
  endfunction

  // For each mode, the largest size of each pulse's cursor over a window, and the smallest sum of the
  // victim's two cursors that span a window, for bounds on a window's pad voltage.
  real cursor_peak [4][2][HISTORY];
  real pair_floor [2];

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic void window_bounds();
    for (int mode = 0; mode < 2; mode++) begin
      pair_floor[mode] = 1e9;
      for (int step = 0; step <= spu; step++)
        if (pulse[VICTIM][mode][step] + pulse[VICTIM][mode][spu + step] < pair_floor[mode])
          pair_floor[mode] = pulse[VICTIM][mode][step] + pulse[VICTIM][mode][spu + step];
      for (int kind = 0; kind < 4; kind++)
        for (int k = 0; k < HISTORY && (k + 1) * spu < MAX_SAMPLES; k++) begin
          cursor_peak[kind][mode][k] = 0.0;
          for (int step = 0; step <= spu; step++)
            if (magnitude(pulse[kind][mode][k * spu + step]) > cursor_peak[kind][mode][k])
              cursor_peak[kind][mode][k] = magnitude(pulse[kind][mode][k * spu + step]);
        end
    end
  endfunction

  // True when the pad cannot carry the comparator's input past its threshold within the window: a
  // steady bit that the comparator already holds, or a line too quiet to reach the threshold.
  function automatic bit window_quiet(int lane, real input_mv);
    int  mode;
    bit  steady;
    real spread, floor_mv;
    mode = line_mode();
    steady = victim_scale[lane] == 1.0 && window_weight[0][0] == window_weight[0][1] && window_weight[0][0] != 0.0
             && comparator[lane] == (window_weight[0][0] > 0.0);
    spread = 0.0;
    for (int k = 0; k < cursors; k++)
      spread += (steady && k < 2 ? 0.0 : magnitude(window_weight[0][k]) * cursor_peak[window_kind[0]][mode][k])
              + magnitude(window_weight[1][k]) * cursor_peak[window_kind[1]][mode][k]
              + magnitude(window_weight[2][k]) * cursor_peak[window_kind[2]][mode][k];
    // the pad lies above floor_mv while the comparator is high, below -floor_mv while it is low
    floor_mv = 1e3 * ((steady ? pair_floor[mode] : 0.0) - spread);
    return comparator[lane] ? rx_gain * (floor_mv + input_mv) > -band
         : rx_gain * (-floor_mv + input_mv) < band;
  endfunction

  function automatic real window_step(int step);
    int  mode, place;
    real volts;
    mode = line_mode();
    volts = 0.0;
    place = step;
    for (int k = 0; k < cursors; k++) begin
      volts += pulse[window_kind[0]][mode][place] * window_weight[0][k] + pulse[window_kind[1]][mode][place] * window_weight[1][k]
             + pulse[window_kind[2]][mode][place] * window_weight[2][k];
      place += spu;
    end
    return volts;
  endfunction

  // Delay of the latch input's edge behind the comparator, less the isolated bit's, in UI. The table
  // holds rising edges after one, two and three or more equal bits, then falling edges.
  function automatic real front_delay(int lane, int n, bit rising);
    int run;
    run = 1;
    while (run < RUNS && symbol[lane][slot_of(n - run)] == symbol[lane][slot_of(n)]) run++;
    return (front_delay_ps[far_mode()][(rising ? 0 : RUNS) + run - 1] - far_data_ps[far_mode()]) / mode_ui(far_mode());
  endfunction

  // One change of the comparator, queued for the latch input behind the front end's delay. An edge
  // that would overtake the one before it is held behind it.
  function automatic void front_edge(int lane, int n, real at);
    int last;
    comparator[lane] = !comparator[lane];
    at += front_delay(lane, n, comparator[lane]);
    last = (edge_first[lane] + edge_count[lane] - 1) % QUEUE;
    if (edge_count[lane] > 0 && at < edge_at[lane][last]) at = edge_at[lane][last];
    if (edge_count[lane] == QUEUE) $fatal(1, "lane %0d: the front end holds more than %0d edges", lane, QUEUE);
    edge_at[lane][(edge_first[lane] + edge_count[lane]) % QUEUE] = at;
    edge_to[lane][(edge_first[lane] + edge_count[lane]) % QUEUE] = comparator[lane];
    edge_count[lane]++;
    if (latch_dump != 0 && lane == dump_lane) $fwrite(latch_dump, "edge %0d %.3f %0d\n", n + 1, place_ps(at), comparator[lane]);
  endfunction

  function automatic bit past(int lane, real volts);
    return comparator[lane] ? volts < -band : volts > band;
  endfunction

  // The comparator on the pad from bit n's centre to the next, with offset, trim and noise at its
  // input. Its band at rx_amp's output is latch_sens_mv across a change of the victim's bit, which
  // rx_replica needs to turn within a bit, and latch_hyst_mv, its static hysteresis, otherwise.
  // The window is read every fourth step, and in full only across a coarse step whose end lies past
  // the threshold, which cut training on the model from 101 to 21 CPU s at typ; a pulse shorter than a
  // coarse step that returns before its end is not seen. A trim or noise step between windows can put
  // the input past the threshold at the window's start, where the comparator then changes.
  function automatic void front_end(int lane, int n);
    real input_mv, threshold;
    int  coarse;
    coarse = spu % 4 == 0 ? 4 : 1;
    input_mv = offset_mv[lane] + trim_mv(lane) + noise_rms_mv * gaussian();
    window_symbols(lane, n);
    band = window_weight[0][0] != window_weight[0][1] ? latch_sens_mv : latch_hyst_mv;
    if (window_quiet(lane, input_mv)) return;
    window_volts[0] = rx_gain * (1e3 * window_step(0) + input_mv);
    if (past(lane, window_volts[0])) front_edge(lane, n, n);
    for (int start = 0; start < spu; start += coarse) begin
      window_volts[start + coarse] = rx_gain * (1e3 * window_step(start + coarse) + input_mv);
      if (past(lane, window_volts[start + coarse])) begin
        for (int step = start + 1; step < start + coarse; step++)
          window_volts[step] = rx_gain * (1e3 * window_step(step) + input_mv);
        for (int step = start + 1; step <= start + coarse; step++)
          if (past(lane, window_volts[step])) begin
            threshold = comparator[lane] ? -band : band;
            front_edge(lane, n, n + (step - 1 + (threshold - window_volts[step - 1])
                                     / (window_volts[step] - window_volts[step - 1])) / spu);
          end
      end
    end
  endfunction

  // time in ps of a place in UI of the line's bit count, at a tick of the far die
  function automatic real place_ps(real place);
    return $realtime - (tick_count - place) * ui;
  endfunction

  // One decision on bit n: the latch input's state at the far clock's instant, which jitter moves.
  // The dump gives each sample's instant without its jitter.
  function automatic bit decide(int lane, int n);
    real instant, jitter;
    bit  rising;
    front_end(lane, n);
    instant = n + sampling_offset_ps() / ui;
    jitter = jitter_rms_ps * gaussian() / ui;
    while (edge_count[lane] > 0 && edge_at[lane][edge_first[lane]] <= instant + jitter) begin
      latch_input[lane] = edge_to[lane][edge_first[lane]];
      edge_first[lane] = (edge_first[lane] + 1) % QUEUE;
      edge_count[lane]--;
    end
    if (latch_dump != 0 && lane == dump_lane) begin
      rising = symbol[CLOCK_LANE][slot_of(n - clock_bits_behind())] > 0;
      $fwrite(latch_dump, "sample %0d %.3f %0d %0d\n", n, place_ps(instant), rising, latch_input[lane]);
    end
    return latch_input[lane];
  endfunction

  // differential voltage at a lane's RX pad, t UI from the centre of bit n
  function automatic real pad_volts(int lane, int n, real t);
    int  mode, slot;
    real volts;
    mode = line_mode();
    volts = 0.0;
    for (int k = 0; k < cursors; k++) begin
      slot = slot_of(n + 1 - k);
      volts += victim_scale[lane] * pulse_at(VICTIM, mode, t + k - 1) * symbol[lane][slot]
             + pulse_at(left_kind(lane), mode, t + k - 1) * symbol[left_of(lane)][slot]
             + pulse_at(right_kind(lane), mode, t + k - 1) * symbol[right_of(lane)][slot];
    end
    return volts;
  endfunction

  // pad waveform of one lane at 32 phases a UI, for the comparison with the transistor lane
  task automatic write_pad(int lane, int n);
    real start_ps;
    start_ps = $realtime - (LATENCY + 0.5) * ui;
    for (int phase = 0; phase < 32; phase++)
      $fwrite(dump, "%.6e %.6e\n", (start_ps + phase * ui / 32.0) * 1e-12, pad_volts(lane, n, phase / 32.0 - 0.5));
  endtask

  // near die: bias, divider, serialiser, drivers, forwarded clock
  task automatic near_die();
    int slot;

    near_bias_ok = near_en && $realtime - near_en_rise >= bias_settle_ns_near * 1000.0;
    if (!near_bias_ok || near_div_rst) near_armed = 0;
    else if (!near_armed) begin
      near_armed = 1;
      near_arm_time = $realtime;
    end
    near_clock_on = near_armed && $realtime - near_arm_time >= div_start_ns * 1000.0;

    if (!near_clock_on) begin
      ck312 = 0;
      near_count = 0;
    end else begin
      if (near_count % 8 == 0) begin
        foreach (tx_shift[lane]) begin
          assert (!near_lane_en[lane] || bal[lane] || !$isunknown(tx_word[lane]))
            else $error("tx_word of lane %0d is unknown", lane);
          tx_shift[lane] = tx_word[lane];
        end
        ck312 = 1;
      end
      if (near_count % 8 == 4) ck312 = 0;
    end

    // a stopped tree holds the last bit on the line
    slot = slot_of(tick_count);
    for (int lane = 0; lane < LANES; lane++)
      if (!near_bias_ok || !near_lane_en[lane] || bal[lane]) symbol[lane][slot] = 0;
      else if (near_clock_on) symbol[lane][slot] = tx_shift[lane][near_count % 8] ? 1 : -1;
      else symbol[lane][slot] = symbol[lane][slot_of(tick_count - 1)];

    // the forwarded clock is parked high while the divider is held
    if (!near_bias_ok) symbol[CLOCK_LANE][slot] = 0;
    else if (!near_clock_on) symbol[CLOCK_LANE][slot] = 1;
    else symbol[CLOCK_LANE][slot] = near_count % 2 != 0 ? -1 : 1;

    fclk_running = near_clock_on;
    if (near_clock_on) near_count++;
    if (dump != 0 && near_clock_on && cursors > 0) write_pad(dump_lane, tick_count - LATENCY);
  endtask

  // far die: bias, divider with a random phase at every start, samplers, deserialiser
  task automatic far_die();
    bit decided;

    far_bias_ok = far_en && $realtime - far_en_rise >= bias_settle_ns_far * 1000.0;
    if (!far_bias_ok || far_div_rst || !fclk_running) far_armed = 0;
    else if (!far_armed) begin
      far_armed = 1;
      far_arm_time = $realtime;
      far_count = $rtoi(8.0 * uniform());
    end
    far_clock_on = far_armed && $realtime - far_arm_time >= (div_start_ns + far_delay_ns) * 1000.0;

    if (!far_clock_on) begin
      fck312 = 0;
      return;
    end

    assert (!$isunknown(deskew_code)) else $error("deskew_code is unknown");
    foreach (offset_code[lane])
      assert (!far_lane_en[lane] || !$isunknown(offset_code[lane])) else $error("offset_code of lane %0d is unknown", lane);

    for (int lane = 0; lane < LANES; lane++) begin
      decided = far_lane_en[lane] ? decide(lane, tick_count - LATENCY) : 1'b0;
      rx_shift[lane] = {decided, rx_shift[lane][7:1]};
    end

    // register bit k is serial bit k of the word, bit 0 first, as des4to8's inputs are wired
    if (far_count % 8 == 0) begin
      foreach (rx_word[lane]) rx_word[lane] = rx_shift[lane];
      fck312 = 1;
    end
    if (far_count % 8 == 4) fck312 = 0;
    far_count++;
  endtask

  // misuse
  always @(near_half) assert (!near_en) else $error("near_half changed while near_en is high");
  always @(far_half) assert (!far_en) else $error("far_half changed while far_en is high");

  always @(posedge near_en) near_en_rise = $realtime;
  always @(posedge far_en) far_en_rise = $realtime;

  initial begin
    ck312 = 0;
    fck312 = 0;
    fclk_running = 0;
    foreach (rx_word[lane]) rx_word[lane] = 0;
    foreach (tx_shift[lane]) tx_shift[lane] = 0;
    foreach (rx_shift[lane]) rx_shift[lane] = 0;
    foreach (symbol[lane, n]) symbol[lane][n] = 0;
    foreach (comparator[lane]) comparator[lane] = 0;
    foreach (latch_input[lane]) latch_input[lane] = 0;
    foreach (edge_first[lane]) edge_first[lane] = 0;
    foreach (edge_count[lane]) edge_count[lane] = 0;

    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "slice_analog needs +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    // small seeds would start xorshift on a run of tiny numbers, so they are spread first
    random_state = seed * 32'd2654435761 ^ 32'h9e3779b9;
    if (random_state == 0) random_state = 1;
    repeat (16) void'(uniform());
    if (!$value$plusargs("close_eye=%d", closed_lane)) closed_lane = -1;
    if (!$value$plusargs("far_delay_ns=%f", far_delay_ns)) far_delay_ns = 0.0;
    if (!$value$plusargs("pad_lane=%d", dump_lane)) dump_lane = 3;
    if ($value$plusargs("pad_dump=%s", dump_file)) begin
      dump = $fopen(dump_file, "w");
      if (dump == 0) $fatal(1, "cannot write %s", dump_file);
    end
    if ($value$plusargs("latch_dump=%s", latch_file)) begin
      latch_dump = $fopen(latch_file, "w");
      if (latch_dump == 0) $fatal(1, "cannot write %s", latch_file);
    end
    assert (dump_lane >= 0 && dump_lane < LANES) else $fatal(1, "pad_lane must be 0 to 7");

    load(parameter_file);
    for (int lane = 0; lane < LANES; lane++) begin
      offset_mv[lane] = offset_sigma_mv * gaussian();
      if ($test$plusargs("no_offsets")) offset_mv[lane] = 0.0;
      victim_scale[lane] = lane == closed_lane ? CLOSED_EYE : 1.0;
    end
    cursors = count_cursors(line_mode());
    window_bounds();

    // one tick a UI
    forever begin
      ui = mode_ui(line_mode());
      cursors = count_cursors(line_mode());
      #(ui);
      tick_count++;
      near_die();
      far_die();
    end
  end

  final begin
    if (dump != 0) $fclose(dump);
    if (latch_dump != 0) $fclose(latch_dump);
  end

endmodule
