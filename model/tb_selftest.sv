`timescale 1ps/1fs

// Known pulse, known eye: every lane sends PRBS7 and must come back error-free in both modes, and a
// balanced lane must follow the sign of its trim.
module tb_selftest;
`include "slice_idle.svh"

  // PRBS7 sources, x^7 + x^6 + 1, one phase a lane
  logic [6:0] state [8];
  initial foreach (state[lane]) begin
    state[lane] = 7'h7f;
    for (int n = 0; n < 16 * lane; n++) state[lane] = {state[lane][5:0], state[lane][6] ^ state[lane][5]};
  end

  always @(posedge ck312)
    foreach (tx_word[lane]) begin
      logic [7:0] word;
      for (int k = 0; k < 8; k++) begin
        state[lane] = {state[lane][5:0], state[lane][6] ^ state[lane][5]};
        word[k] = state[lane][0];
      end
      tx_word[lane] <= word;
    end

  // self-synchronising PRBS7 check on the received stream
  logic [6:0] history [8];
  int checked [8], errors [8], ones [8], words;
  bit counting = 0;
  always @(posedge fck312) begin
    words++;
    foreach (rx_word[lane])
      for (int k = 0; k < 8; k++) begin
        if (counting && checked[lane] >= 16 && rx_word[lane][k] != (history[lane][6] ^ history[lane][5]))
          errors[lane]++;
        if (counting) checked[lane]++;
        ones[lane] += rx_word[lane][k];
        history[lane] = {history[lane][5:0], rx_word[lane][k]};
      end
  end

  task automatic clear();
    foreach (errors[lane]) begin
      errors[lane] = 0;
      checked[lane] = 0;
      ones[lane] = 0;
    end
  endtask

  int failures = 0;

  task automatic expect_clean(string name);
    int worst = 0, least = 1 << 30;
    foreach (errors[lane]) begin
      if (errors[lane] > worst) worst = errors[lane];
      if (checked[lane] < least) least = checked[lane];
    end
    $display("%s_errors = %0d", name, worst);
    $display("%s_bits = %0d", name, least);
    if (worst != 0 || least < 1000) failures++;
  endtask

  initial begin
    wake(0);
    clear();
    counting = 1;
    #1us;
    counting = 0;
    expect_clean("full");

    // balanced lane 2 against the sign of its trim
    bal[2] = 1;
    offset_code[2] = 6'b000010;
    #100ns;
    clear();
    #400ns;
    $display("trim_plus_ones = %0d", ones[2]);
    if (ones[2] < 900) failures++;
    offset_code[2] = 6'b100010;
    #100ns;
    clear();
    #400ns;
    $display("trim_minus_ones = %0d", ones[2]);
    if (ones[2] != 0) failures++;
    bal[2] = 0;
    offset_code[2] = 0;

    // the sampling instant follows the deskew code
    deskew_code = 0;
    #10ns;
    $display("sampling_offset_code0_ps = %.4f", analog.sampling_offset_ps());
    deskew_code = 15;
    #10ns;
    $display("sampling_offset_code15_ps = %.4f", analog.sampling_offset_ps());
    deskew_code = 8;

    wake(1);
    clear();
    counting = 1;
    #1us;
    counting = 0;
    expect_clean("half");

    $display("selftest_failures = %0d", failures);
    $finish;
  end
endmodule
