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
  real        last_input [LANES];
  bit         last_decision [LANES];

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

  // Cursors of every pulse at the sampling instant, and their slopes in V/ps, so that a decision
  // needs no interpolation. They are taken again at the first decision after the mode or the deskew
  // code has moved the instant. An event control on those ports missed changes in Verilator, which
  // then sampled at a stale instant, so the far die compares them at every tick instead.
  real cursor [4][HISTORY];
  real slope [4][HISTORY];
  int  cursors = 0;
  int  cursor_key = -1;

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
  function automatic real sampling_offset_ps();
    int  mode;
    real offset;
    mode = far_mode();
    offset = far_clock_ps[mode] + deskew_ps[mode][deskew_code] - deskew_ps[mode][8]
           - far_data_ps[mode] + tx_clock_offset_ps;
    return offset - mode_ui(mode) * $floor(offset / mode_ui(mode) + 0.5);
  endfunction

  // everything that sets the sampling instant
  function automatic int instant_key();
    return int'({near_half, far_half, deskew_code});
  endfunction

  function automatic real trim_mv(int lane);
    real step;
    step = dac_mv[offset_code[lane][4:0]] * (dac_coarse ? 4.0 : 1.0);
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

  task automatic take_cursors(int mode, real offset_ps);
    real t, step;
    t = offset_ps / mode_ui(mode);
    step = 1.0 / spu;
    cursors = 0;
    for (int kind = 0; kind < 4; kind++)
      if ((pulse_length[kind][mode] + spu - 1) / spu > cursors) cursors = (pulse_length[kind][mode] + spu - 1) / spu;
    if (cursors > HISTORY - 1) cursors = HISTORY - 1;

    for (int kind = 0; kind < 4; kind++)
      for (int k = 0; k < cursors; k++) begin
        cursor[kind][k] = pulse_at(kind, mode, t + k - 1);
        slope[kind][k] = (pulse_at(kind, mode, t + k - 1 + step) - pulse_at(kind, mode, t + k - 1 - step))
                       / (2.0 * step * mode_ui(mode));
      end
    cursor_key = instant_key();
  endtask

  // One decision on bit n: jitter moves the instant, offset, trim and noise add at the input.
  // The path after rx_amp keeps its last decision until its input passes latch_hyst_mv, or
  // latch_sens_mv on a bit whose input changed sign, where it is slow to turn.
  // Cursor k weighs bit n + 1 - k.
  function automatic bit decide(int lane, int n);
    int  left, right, left_pulse, right_pulse, slot;
    real jitter_ps, volts, input_volts, sampler_volts, band;
    left = left_of(lane);
    right = right_of(lane);
    left_pulse = left_kind(lane);
    right_pulse = right_kind(lane);
    jitter_ps = jitter_rms_ps * gaussian();

    volts = 0.0;
    slot = slot_of(n + 1);
    for (int k = 0; k < cursors; k++) begin
      volts += victim_scale[lane] * (cursor[VICTIM][k] + jitter_ps * slope[VICTIM][k]) * symbol[lane][slot]
             + (cursor[left_pulse][k] + jitter_ps * slope[left_pulse][k]) * symbol[left][slot]
             + (cursor[right_pulse][k] + jitter_ps * slope[right_pulse][k]) * symbol[right][slot];
      slot = slot == 0 ? HISTORY - 1 : slot - 1;
    end

    input_volts = volts + 1e-3 * (offset_mv[lane] + trim_mv(lane) + noise_rms_mv * gaussian());
    sampler_volts = rx_gain * input_volts;
    band = 1e-3 * ((sampler_volts > 0.0) != (last_input[lane] > 0.0) ? latch_sens_mv : latch_hyst_mv);
    last_input[lane] = sampler_volts;
    if (sampler_volts > band) last_decision[lane] = 1;
    else if (sampler_volts < -band) last_decision[lane] = 0;
    return last_decision[lane];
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

    assert (!$isunknown(deskew_code) && !$isunknown(dac_coarse)) else $error("deskew_code or dac_coarse is unknown");
    foreach (offset_code[lane])
      assert (!far_lane_en[lane] || !$isunknown(offset_code[lane])) else $error("offset_code of lane %0d is unknown", lane);
    if (cursor_key != instant_key()) take_cursors(line_mode(), sampling_offset_ps());

    for (int lane = 0; lane < LANES; lane++) begin
      decided = far_lane_en[lane] ? decide(lane, tick_count - LATENCY) : 1'b0;
      rx_shift[lane] = {decided, rx_shift[lane][7:1]};
    end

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
    foreach (last_input[lane]) last_input[lane] = 0.0;
    foreach (last_decision[lane]) last_decision[lane] = 0;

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
    assert (dump_lane >= 0 && dump_lane < LANES) else $fatal(1, "pad_lane must be 0 to 7");

    load(parameter_file);
    for (int lane = 0; lane < LANES; lane++) begin
      offset_mv[lane] = offset_sigma_mv * gaussian();
      victim_scale[lane] = lane == closed_lane ? CLOSED_EYE : 1.0;
    end
    take_cursors(line_mode(), sampling_offset_ps());

    // one tick a UI
    forever begin
      ui = mode_ui(line_mode());
      #(ui);
      tick_count++;
      near_die();
      far_die();
    end
  end

  final if (dump != 0) $fclose(dump);

endmodule
