`timescale 1ps/1fs

// Stand-in for the real-number model of the slice, for testbench work only: bits are looped from
// tx_word to rx_word with a raised-cosine pulse, two neighbours and the clock as aggressors, a
// per-lane offset, the offset DAC, the deskew table and a random far divider phase at every start.
module slice_analog (
`include "slice_analog_ports.svh"
);

  localparam int DEPTH = 1024;
  localparam int LAG = 24;

  real    ui_full = 400.0;
  real    deskew_ps [16];
  real    offset_sigma_mv = 10.0;
  real    noise_rms_mv = 1.5;
  real    jitter_rms_ps = 3.0;
  real    latch_sens_mv = 1.0;
  real    settle_near_ps = 25000.0;
  real    settle_far_ps = 25000.0;
  real    div_start_ps = 2000.0;
  real    clock_error_ps = 0.0;
  real    amplitude_mv = 200.0;
  real    crosstalk = 0.06;
  real    far_delay_ps = 0.0;
  real    offset_mv [8];
  integer seed = 1;
  integer close_eye = -1;

  // parameters from the same file format as the model's
  initial begin
    string  path, key;
    integer fd, status, extra_lane;
    real    value, far_clock_ps, far_data_ps, tx_clock_offset_ps, extra_mv;

    far_clock_ps = 0.0;
    far_data_ps = 0.0;
    tx_clock_offset_ps = 0.0;
    for (int c = 0; c < 16; c++) deskew_ps[c] = 16.0 * c;
    if ($value$plusargs("params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "cannot open %s", path);
      while (!$feof(fd)) begin
        status = $fscanf(fd, "%s", key);
        if (status != 1) break;
        if (key.substr(0, 0) == "#") status = $fgets(key, fd);
        else if (key == "deskew_ps") for (int c = 0; c < 16; c++) status = $fscanf(fd, "%f", deskew_ps[c]);
        else begin
          status = $fscanf(fd, "%f", value);
          if (key == "ui_ps") ui_full = value;
          else if (key == "offset_sigma_mv") offset_sigma_mv = value;
          else if (key == "noise_rms_mv") noise_rms_mv = value;
          else if (key == "jitter_rms_ps") jitter_rms_ps = value;
          else if (key == "latch_sens_mv") latch_sens_mv = value;
          else if (key == "bias_settle_ns_near") settle_near_ps = 1000.0 * value;
          else if (key == "bias_settle_ns_far") settle_far_ps = 1000.0 * value;
          else if (key == "div_start_ns") div_start_ps = 1000.0 * value;
          else if (key == "far_clock_ps") far_clock_ps = value;
          else if (key == "far_data_ps") far_data_ps = value;
          else if (key == "tx_clock_offset_ps") tx_clock_offset_ps = value;
          else if (key == "amplitude_mv") amplitude_mv = value;
        end
      end
      $fclose(fd);
    end
    clock_error_ps = far_clock_ps - far_data_ps + tx_clock_offset_ps;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("close_eye=%d", close_eye));
    if ($value$plusargs("far_delay_ns=%f", value)) far_delay_ps = 1000.0 * value;
    for (int lane = 0; lane < 8; lane++) offset_mv[lane] = offset_sigma_mv * $dist_normal(seed, 0, 1000) / 1000.0;
    if ($value$plusargs("offset_lane=%d", extra_lane) && $value$plusargs("offset_mv=%f", extra_mv))
      offset_mv[extra_lane] = extra_mv;
  end

  // biases
  realtime near_rise, far_rise, near_release, far_release, far_go;
  logic    near_settled, far_settled, near_running, far_running, far_ready;

  always @(posedge near_en) near_rise = $realtime;
  always @(posedge far_en) far_rise = $realtime;
  always @(negedge near_div_rst) near_release = $realtime;
  always @(negedge far_div_rst) far_release = $realtime;

  always @(posedge near_half or negedge near_half)
    if (near_en) $error("HALF changed while EN is high");

  // line state: +1, -1 or 0 a bit
  integer stream [8][DEPTH];
  integer write_pointer, read_pointer, near_phase, far_phase, slip;
  real    ui;

  function automatic real pulse(input real t);
    real width;
    width = 1.25 * ui;
    return (t > -width && t < width) ? 0.5 * (1.0 + $cos(3.14159265 * t / width)) : 0.0;
  endfunction

  function automatic integer at(input integer n);
    return (n % DEPTH + DEPTH) % DEPTH;
  endfunction

  function automatic logic decide(input integer lane, input integer n);
    real phase, level, amplitude, aggressor_left, aggressor_right, trim;
    phase = clock_error_ps + deskew_ps[deskew_code] - deskew_ps[8] + jitter_rms_ps * $dist_normal(seed, 0, 1000) / 1000.0;
    while (phase > ui / 2) phase = phase - ui;
    while (phase < -ui / 2) phase = phase + ui;
    amplitude = (near_half ? 0.5 : 1.0) * amplitude_mv * (lane == close_eye ? 0.02 : 1.0);
    level = amplitude * (stream[lane][at(n)] * pulse(phase) + stream[lane][at(n - 1)] * pulse(phase + ui)
                         + stream[lane][at(n + 1)] * pulse(phase - ui));
    aggressor_left = lane == 0 ? ((n % 2) ? 1.0 : -1.0) : stream[lane-1][at(n)];
    aggressor_right = lane == 7 ? ((n % 2) ? 1.0 : -1.0) : stream[lane+1][at(n)];
    level = level + crosstalk * (near_half ? 0.5 : 1.0) * amplitude_mv * (aggressor_left + aggressor_right);
    trim = 2.5 * offset_code[lane][4:0] * (offset_code[lane][5] ? -1.0 : 1.0);
    level = level + offset_mv[lane] + trim + noise_rms_mv * $dist_normal(seed, 0, 1000) / 1000.0;
    if (!far_lane_en[lane]) return 1'b0;
    if (level < latch_sens_mv && level > -latch_sens_mv) return $dist_uniform(seed, 0, 1) == 1;
    return level > 0.0;
  endfunction

  initial begin
    ck312 = 1'b0;
    fck312 = 1'b0;
    fclk_running = 1'b0;
    near_running = 1'b0;
    far_running = 1'b0;
    far_ready = 1'b0;
    near_rise = 0;
    far_rise = 0;
    near_release = 0;
    far_release = 0;
    far_go = 0;
    write_pointer = 0;
    read_pointer = 0;
    near_phase = 0;
    far_phase = 0;
    slip = 0;
    for (int lane = 0; lane < 8; lane++) begin
      rx_word[lane] = '0;
      for (int n = 0; n < DEPTH; n++) stream[lane][n] = 0;
    end

    // one pass a UI
    forever begin
      ui = near_half === 1'b1 ? 2.0 * ui_full : ui_full;
      #(ui);
      near_settled = near_en && $realtime - near_rise >= settle_near_ps;
      far_settled = far_en && $realtime - far_rise >= settle_far_ps;
      near_running = near_settled && !near_div_rst && $realtime - near_release >= div_start_ps;
      fclk_running = near_running;
      if (!near_running) begin
        ck312 = 1'b0;
        near_phase = 0;
      end else begin
        if (near_phase == 0) begin
          for (int lane = 0; lane < 8; lane++)
            for (int k = 0; k < 8; k++)
              stream[lane][at(write_pointer + k)] = (bal[lane] || !near_lane_en[lane]) ? 0 : (tx_word[lane][k] ? 1 : -1);
          write_pointer = write_pointer + 8;
          ck312 = 1'b1;
        end
        if (near_phase == 4) ck312 = 1'b0;
        near_phase = (near_phase + 1) % 8;
      end

      // the far divider starts on the forwarded clock at a random phase
      far_ready = fclk_running && far_settled && !far_div_rst;
      if (!far_ready) begin
        far_running = 1'b0;
        far_go = 0;
        fck312 = 1'b0;
      end else if (!far_running) begin
        if (far_go == 0) far_go = $realtime + far_delay_ps;
        if ($realtime >= far_go) begin
          far_running = 1'b1;
          slip = $dist_uniform(seed, 0, 7);
          read_pointer = write_pointer - LAG - slip;
          far_phase = 0;
        end
      end
      if (far_running) begin
        if (far_phase == 0) begin
          for (int lane = 0; lane < 8; lane++)
            for (int k = 0; k < 8; k++) rx_word[lane][k] <= #(10) decide(lane, read_pointer + k);
          read_pointer = read_pointer + 8;
          fck312 = 1'b1;
        end
        if (far_phase == 4) fck312 = 1'b0;
        far_phase = (far_phase + 1) % 8;
      end
    end
  end

endmodule
