`timescale 1ns/1ps

module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        select15,
  input  logic [15:0] word,
  output logic        word_error
);

  // self-synchronising: each bit is checked against the received bits before it
  logic [14:0] history;
  logic [30:0] stream;
  logic [15:0] bit_error;

  always_comb begin
    stream = {word, history};
    for (int j = 0; j < 16; j++)
      bit_error[j] = stream[15+j] ^ (select15 ? stream[j] ^ stream[j+1] : stream[j+8] ^ stream[j+9]);
  end

  // a stuck lane would pass the recurrence, and neither pattern holds 16 equal bits in a row
  assign word_error = (|bit_error) || (word == 16'h0000) || (word == 16'hFFFF);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) history <= '0;
    else if (enable) history <= stream[30:16];

endmodule
