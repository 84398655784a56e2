`timescale 1ps/1fs

package slice_params;

  localparam int MAX_SAMPLES = 1024;
  localparam int FULL = 0, HALF = 1;
  localparam int VICTIM = 0, AGGRESSOR1 = 1, AGGRESSOR2 = 2, CLOCK = 3;
  localparam int KEYS = 36;
  localparam int RUNS = 3;

  string corner;
  real   ui_ps;
  int    spu;
  real   pulse [4][2][MAX_SAMPLES];
  int    pulse_length [4][2];
  real   rx_gain;
  real   dac_mv [2][32];
  real   offset_sigma_mv;
  real   latch_sens_mv;
  real   latch_hyst_mv;
  real   deskew_ps [2][16];
  real   front_delay_ps [2][2 * RUNS];
  real   latch_centre_ps [2];
  real   far_clock_ps [2];
  real   far_data_ps [2];
  real   tx_clock_offset_ps;
  real   bias_settle_ns_near;
  real   bias_settle_ns_far;
  real   div_start_ns;
  real   jitter_rms_ps;
  real   noise_rms_mv;

  string key_names [KEYS] = '{
    "corner", "ui_ps", "spu",
    "pulse_victim", "pulse_agg1", "pulse_agg2", "pulse_clock",
    "pulse_victim_half", "pulse_agg1_half", "pulse_agg2_half",
    "rx_gain", "dac_mv", "dac_mv_half", "offset_sigma_mv", "latch_sens_mv", "latch_hyst_mv", "deskew_ps", "deskew_ps_half",
    "front_delay_ps", "front_delay_ps_half", "centre_rise_ps", "centre_fall_ps", "centre_half_rise_ps",
    "centre_half_fall_ps",
    "far_clock_ps", "far_data_ps", "far_clock_ps_half", "far_data_ps_half", "latch_centre_ps", "latch_centre_ps_half",
    "tx_clock_offset_ps",
    "bias_settle_ns_near", "bias_settle_ns_far", "div_start_ns", "jitter_rms_ps", "noise_rms_mv"};

  string path;
  int    file;

  function automatic bit is_number(string word);
    if (word.len() == 0) return 0;
    for (int n = 0; n < word.len(); n++)
      if (!(word[n] >= "0" && word[n] <= "9" || word[n] == "+" || word[n] == "-" || word[n] == "."
            || word[n] == "e" || word[n] == "E")) return 0;
    return 1;
  endfunction

  function automatic string next_word();
    string word;
    if ($fscanf(file, "%s", word) != 1) return "";
    return word;
  endfunction

  function automatic real next_value(string key);
    string word;
    real value;
    word = next_word();
    if (!is_number(word) || $sscanf(word, "%f", value) != 1)
      $fatal(1, "%s: %s expects a number, found '%s'", path, key, word);
    return value;
  endfunction

  task automatic read_pulse(string key, int kind, int mode);
    real count;
    count = next_value(key);
    if (count != $rtoi(count) || count < 2 || count > MAX_SAMPLES)
      $fatal(1, "%s: %s has a sample count of %0g", path, key, count);
    pulse_length[kind][mode] = $rtoi(count);
    for (int n = 0; n < pulse_length[kind][mode]; n++) pulse[kind][mode][n] = next_value(key);
  endtask

  // response of a pulse at t UI from the main cursor's centre
  function automatic real pulse_at(int kind, int mode, real t);
    real place, fraction;
    int below;
    place = (t + 1.0) * spu;
    below = $rtoi($floor(place));
    if (below < 0 || below + 1 >= pulse_length[kind][mode]) return 0.0;
    fraction = place - below;
    return (1.0 - fraction) * pulse[kind][mode][below] + fraction * pulse[kind][mode][below + 1];
  endfunction

  // The half-rate clock pulse is not in the file: the clock pair then sends 800 ps pulses at half the
  // swing, each the sum of two full-rate pulses 400 ps apart.
  task automatic make_half_clock();
    real t;
    pulse_length[CLOCK][HALF] = pulse_length[CLOCK][FULL] / 2 + spu;
    if (pulse_length[CLOCK][HALF] > MAX_SAMPLES) pulse_length[CLOCK][HALF] = MAX_SAMPLES;
    for (int n = 0; n < pulse_length[CLOCK][HALF]; n++) begin
      t = 2.0 * (real'(n) / spu - 1.0);
      pulse[CLOCK][HALF][n] = 0.5 * (pulse_at(CLOCK, FULL, t - 0.5) + pulse_at(CLOCK, FULL, t + 0.5));
    end
  endtask

  task automatic load(string file_path);
    string key;
    bit seen [KEYS];
    int found;

    path = file_path;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);

    forever begin
      key = next_word();
      if (key == "") break;
      if (key[0] == "#") begin
        void'($fgets(key, file));
        continue;
      end

      found = -1;
      foreach (key_names[n]) if (key_names[n] == key) found = n;
      if (found < 0) $fatal(1, "%s: unknown parameter '%s'", path, key);
      if (seen[found]) $fatal(1, "%s: %s given twice", path, key);
      seen[found] = 1;

      if (key == "corner") begin
        corner = next_word();
        if (corner == "" || corner[0] == "#") $fatal(1, "%s: corner has no name", path);
      end else if (key == "ui_ps") ui_ps = next_value(key);
      else if (key == "spu") spu = $rtoi(next_value(key));
      else if (key == "pulse_victim") read_pulse(key, VICTIM, FULL);
      else if (key == "pulse_agg1") read_pulse(key, AGGRESSOR1, FULL);
      else if (key == "pulse_agg2") read_pulse(key, AGGRESSOR2, FULL);
      else if (key == "pulse_clock") read_pulse(key, CLOCK, FULL);
      else if (key == "pulse_victim_half") read_pulse(key, VICTIM, HALF);
      else if (key == "pulse_agg1_half") read_pulse(key, AGGRESSOR1, HALF);
      else if (key == "pulse_agg2_half") read_pulse(key, AGGRESSOR2, HALF);
      else if (key == "rx_gain") rx_gain = next_value(key);
      else if (key == "dac_mv") for (int n = 0; n < 32; n++) dac_mv[FULL][n] = next_value(key);
      else if (key == "dac_mv_half") for (int n = 0; n < 32; n++) dac_mv[HALF][n] = next_value(key);
      else if (key == "offset_sigma_mv") offset_sigma_mv = next_value(key);
      else if (key == "latch_sens_mv") latch_sens_mv = next_value(key);
      else if (key == "latch_hyst_mv") latch_hyst_mv = next_value(key);
      else if (key == "deskew_ps") for (int n = 0; n < 16; n++) deskew_ps[FULL][n] = next_value(key);
      else if (key == "deskew_ps_half") for (int n = 0; n < 16; n++) deskew_ps[HALF][n] = next_value(key);
      else if (key == "front_delay_ps") for (int n = 0; n < 2 * RUNS; n++) front_delay_ps[FULL][n] = next_value(key);
      else if (key == "front_delay_ps_half") for (int n = 0; n < 2 * RUNS; n++) front_delay_ps[HALF][n] = next_value(key);
      else if (key == "centre_rise_ps" || key == "centre_fall_ps" || key == "centre_half_rise_ps" || key == "centre_half_fall_ps")
        repeat (16) void'(next_value(key));
      else if (key == "latch_centre_ps") latch_centre_ps[FULL] = next_value(key);
      else if (key == "latch_centre_ps_half") latch_centre_ps[HALF] = next_value(key);
      else if (key == "far_clock_ps") far_clock_ps[FULL] = next_value(key);
      else if (key == "far_data_ps") far_data_ps[FULL] = next_value(key);
      else if (key == "far_clock_ps_half") far_clock_ps[HALF] = next_value(key);
      else if (key == "far_data_ps_half") far_data_ps[HALF] = next_value(key);
      else if (key == "tx_clock_offset_ps") tx_clock_offset_ps = next_value(key);
      else if (key == "bias_settle_ns_near") bias_settle_ns_near = next_value(key);
      else if (key == "bias_settle_ns_far") bias_settle_ns_far = next_value(key);
      else if (key == "div_start_ns") div_start_ns = next_value(key);
      else if (key == "jitter_rms_ps") jitter_rms_ps = next_value(key);
      else if (key == "noise_rms_mv") noise_rms_mv = next_value(key);
    end
    $fclose(file);

    foreach (seen[n]) if (!seen[n]) $fatal(1, "%s: %s is missing", path, key_names[n]);

    // sanity of the values
    assert (ui_ps == 400.0) else $fatal(1, "%s: ui_ps must be 400, found %0g", path, ui_ps);
    assert (spu >= 2 && spu <= 64) else $fatal(1, "%s: spu must be 2 to 64", path);
    for (int kind = 0; kind < 4; kind++)
      for (int mode = 0; mode < 2; mode++)
        if (!(kind == CLOCK && mode == HALF))
          assert (pulse_length[kind][mode] >= 2 * spu)
            else $fatal(1, "%s: %s pulse %0d holds less than two UI", path, mode == HALF ? "half-rate" : "full-rate", kind);
    assert (rx_gain > 0.0) else $fatal(1, "%s: rx_gain must be positive", path);
    for (int mode = 0; mode < 2; mode++)
      for (int n = 1; n < 32; n++)
        assert (dac_mv[mode][n] >= dac_mv[mode][n - 1]) else $fatal(1, "%s: a trim table falls at code %0d", path, n);
    for (int mode = 0; mode < 2; mode++)
      for (int n = 1; n < 16; n++)
        assert (deskew_ps[mode][n] >= deskew_ps[mode][n - 1]) else $fatal(1, "%s: deskew table falls at code %0d", path, n);
    assert (offset_sigma_mv >= 0.0 && latch_sens_mv >= 0.0 && latch_hyst_mv >= 0.0 && jitter_rms_ps >= 0.0 && noise_rms_mv >= 0.0)
      else $fatal(1, "%s: a sigma or sensitivity is negative", path);
    for (int mode = 0; mode < 2; mode++)
      for (int n = 0; n < 2 * RUNS; n++)
        assert (front_delay_ps[mode][n] > 0.0) else $fatal(1, "%s: front end delay %0d is not positive", path, n);
    assert (bias_settle_ns_near >= 0.0 && bias_settle_ns_far >= 0.0 && div_start_ns >= 0.0)
      else $fatal(1, "%s: a settling time is negative", path);

    make_half_clock();
  endtask

endpackage
