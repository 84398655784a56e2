`timescale 1ns/1ps

module prbs_gen #(
  parameter logic [14:0] SEED = 15'h7FFF
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        select15,
  output logic [15:0] word
);

  // bit 0 of a word is sent first; history holds the last 15 bits, the newest at bit 14
  logic [14:0] history;
  logic [30:0] stream;

  always_comb begin
    stream = {16'b0, history};
    for (int j = 0; j < 16; j++)
      stream[15+j] = select15 ? stream[j] ^ stream[j+1] : stream[j+8] ^ stream[j+9];
  end

  assign word = stream[30:15];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) history <= SEED;
    else if (enable) history <= stream[30:16];

endmodule
