`timescale 1ns/1ps

module rx_gearbox
  import spalatch_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        word_en,
  input  logic [7:0]  rx_byte,
  input  logic        search,
  input  logic        force_realign,
  output logic [15:0] word,
  output logic        aligned,
  output logic [3:0]  slip
);

  // the oldest bit sits at bit 0 of the window
  logic [31:0] window;
  logic [15:0] match;
  logic [7:0]  match_early;
  logic [3:0]  match_slip, candidate;
  logic        match_found, candidate_valid, realign;
  logic        realign_set_n;
  logic        confirmed;
  logic [3:0]  next_slip;

  // The first eight slips lie a byte higher in the window of the clock before, so they are compared
  // there, together with the last eight, and kept for a clock.
  always_comb begin
    match_slip = '0;
    match_found = 1'b0;
    for (int s = 0; s < 16; s++) begin
      match[s] = s < 8 ? match_early[s % 8] : window[s +: 16] == PREAMBLE;
      if (match[s]) begin
        match_slip = 4'(s);
        match_found = 1'b1;
      end
    end
  end

  assign aligned = !realign;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window <= '0;
      match_early <= '0;
    end else begin
      window <= {rx_byte, window[31:8]};
      match_early <= match[15:8];
    end

  // EN low sets realign without a clock, because the far clock stops with it. EN rises with the
  // clock still stopped, so the release meets no edge.
  assign realign_set_n = en && rst_n;

  always_ff @(posedge clk or negedge realign_set_n)
    if (!realign_set_n) begin
      realign <= 1'b1;
      candidate_valid <= 1'b0;
      candidate <= '0;
    end else if (force_realign) begin
      realign <= 1'b1;
      candidate_valid <= 1'b0;
    end else if (word_en && realign && search) begin
      candidate_valid <= match_found;
      candidate <= match_slip;
      // two matches at one slip in a row
      if (confirmed) realign <= 1'b0;
    end

  // the word at the slip, shifted by the byte first
  logic [22:0] by_eight;
  logic [18:0] by_four;
  logic [16:0] by_two;
  logic [15:0] shifted;

  assign by_eight = slip[3] ? window[30:8] : window[22:0];
  assign by_four = slip[2] ? by_eight[22:4] : by_eight[18:0];
  assign by_two = slip[1] ? by_four[18:2] : by_four[16:0];
  assign shifted = slip[0] ? by_two[16:1] : by_two[15:0];

  assign confirmed = word_en && realign && search && match_found && candidate_valid && candidate == match_slip;
  assign next_slip = confirmed ? match_slip : slip;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slip <= '0;
    else slip <= next_slip;

  // the word of the confirming match already comes from its own slip, and there it is the preamble
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word <= '0;
    else if (word_en) word <= confirmed ? PREAMBLE : shifted;

endmodule
