`timescale 1ns/1ps

// offset_cal alone on a comparator with an offset, hysteresis and a fixed-seed noise
module offset_cal_tb;
  import spalatch_pkg::*;

  localparam real STEP_MV = 2.5;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, word_en = 1'b0;
  logic [15:0] word;
  logic [5:0]  code;
  logic        failed;

  always #5 clk = !clk;

  // one word every other clock, as on the far die
  always @(posedge clk) word_en <= !word_en;

  offset_cal dut (
    .clk(clk), .rst_n(rst_n), .word_en(word_en), .start(start), .stop(1'b0),
    .word(word), .code(code), .failed(failed)
  );

  real    offset_mv, hysteresis_mv, noise_mv, polarity;
  integer seed = 11;
  logic   state = 1'b0;

  function automatic real trim_mv(input logic [5:0] value);
    return polarity * STEP_MV * (value[5] ? -1.0 : 1.0) * value[4:0];
  endfunction

  // sixteen decisions a word on the code in force
  always @(negedge clk) if (!word_en) begin
    real level;
    for (int k = 0; k < 16; k++) begin
      level = offset_mv + trim_mv(code) + noise_mv * $dist_normal(seed, 0, 1000) / 1000.0;
      if (level > hysteresis_mv) state = 1'b1;
      else if (level < -hysteresis_mv) state = 1'b0;
      word[k] = state;
    end
  end

  integer misses = 0, runs = 0;
  real    offsets [8] = '{-61.0, -40.3, -8.6, -1.2, 0.0, 3.7, 22.0, 59.9};

  task automatic calibrate(input real offset, input real hysteresis, input real sign, input logic reachable);
    real residual;
    offset_mv = offset;
    hysteresis_mv = hysteresis;
    polarity = sign;
    @(negedge clk);
    if (!word_en) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (2 * (OFFSET_WORDS - 2 * GUARD)) @(posedge clk);
    residual = offset + trim_mv(code);
    runs++;
    if (failed == reachable || reachable && (residual > 1.01 * STEP_MV || residual < -1.01 * STEP_MV)) begin
      misses++;
      $display("offset %0.1f mV, hysteresis %0.1f mV, polarity %0.0f: code %h, residual %0.2f mV, failed %b",
               offset, hysteresis, sign, code, residual, failed);
    end
  endtask

  initial begin
    noise_mv = 0.3;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    for (int h = 0; h < 3; h++)
      for (int s = 0; s < 2; s++)
        foreach (offsets[n])
          calibrate(offsets[n], 5.0 * h, s ? -1.0 : 1.0, 1'b1);

    // beyond the range less the hysteresis
    calibrate(70.0, 10.0, 1.0, 1'b0);
    calibrate(-70.0, 10.0, -1.0, 1'b0);
    calibrate(-90.0, 0.0, 1.0, 1'b0);
    $display("offset_cal_runs = %0d", runs);
    $display("offset_cal_misses = %0d", misses);
    $finish;
  end

endmodule
