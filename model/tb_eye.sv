`timescale 1ps/1fs

// The lane bench's pattern on lane 3 (PRBS7 from all ones, bit 0 first) with PRBS15 on both
// neighbours, as the transistor lane sends it, while the model writes lane 3's pad waveform.
module tb_eye;
`include "slice_idle.svh"

  int words = 400;
  logic [6:0]  victim = 7'h7f;
  logic [14:0] aggressor1 = 15'h7fff, aggressor2 = 15'h7fff;

  function automatic logic [14:0] prbs15_step(logic [14:0] state);
    return {state[13:0], state[14] ^ state[13]};
  endfunction

  // lane 3 and its neighbours only
  initial begin
    near_lane_en = 8'b0001_1100;
    far_lane_en = 8'b0001_1100;
    repeat (1000) aggressor1 = prbs15_step(aggressor1);
    repeat (9000) aggressor2 = prbs15_step(aggressor2);
  end

  always @(posedge ck312) begin
    logic [7:0] word3, word2, word4;
    for (int k = 0; k < 8; k++) begin
      victim = {victim[5:0], victim[6] ^ victim[5]};
      aggressor1 = prbs15_step(aggressor1);
      aggressor2 = prbs15_step(aggressor2);
      word3[k] = victim[0];
      word2[k] = aggressor1[0];
      word4[k] = aggressor2[0];
    end
    tx_word[3] <= word3;
    tx_word[2] <= word2;
    tx_word[4] <= word4;
  end

  initial begin
    int code;
    void'($value$plusargs("words=%d", words));
    // after the idle set-up's own time-zero values
    #1ps;
    if ($value$plusargs("deskew=%d", code)) deskew_code = 4'(code);
    if ($value$plusargs("offset_code=%d", code)) offset_code[3] = code < 0 ? {1'b1, 5'(-code)} : {1'b0, 5'(code)};
    wake(0);
    repeat (words) @(posedge ck312);
    $finish;
  end
endmodule
