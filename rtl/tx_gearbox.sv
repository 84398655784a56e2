`timescale 1ns/1ps

module tx_gearbox
  import spalatch_pkg::*;
(
  input  logic        host_clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        write_en,
  input  logic [15:0] host_word [LANES],
  output logic        write_ready,
  input  logic        ck312,
  output logic [7:0]  tx_word [LANES],
  output logic        underflow
);

  localparam int DEPTH = 4;

  logic [15:0] memory [DEPTH][LANES];
  logic        alive;

  // The two clocks come from one reference, so the read pointer trails the write pointer by a fixed
  // distance once started. A full or empty test through two-flop synchronisers in both directions
  // would not fit in four entries, so the writer never waits and the reader only flags an underflow.

  // write side, host word clock
  logic [2:0] write_pointer, write_gray;
  logic [1:0] alive_sync;

  assign write_ready = alive_sync[1] && !clear;

  always_ff @(posedge host_clk or negedge rst_n)
    if (!rst_n) begin
      write_pointer <= '0;
      write_gray <= '0;
    end else if (clear) begin
      write_pointer <= '0;
      write_gray <= '0;
    end else if (write_en && write_ready) begin
      write_pointer <= write_pointer + 3'd1;
      write_gray <= (write_pointer + 3'd1) ^ ((write_pointer + 3'd1) >> 1);
    end

  always_ff @(posedge host_clk or negedge rst_n)
    if (!rst_n) begin
      for (int entry = 0; entry < DEPTH; entry++)
        for (int lane = 0; lane < LANES; lane++) memory[entry][lane] <= '0;
    end else if (write_en && write_ready) begin
      for (int lane = 0; lane < LANES; lane++) memory[write_pointer[1:0]][lane] <= host_word[lane];
    end

  always_ff @(posedge host_clk or negedge rst_n)
    if (!rst_n) alive_sync <= '0;
    else alive_sync <= {alive_sync[0], alive};

  // read side, word clock of the serialiser. clear resets it while the divider is held, so the
  // release is never near a ck312 edge.
  logic       read_rst_n;
  logic       started, high_byte;
  logic [2:0] read_pointer;
  logic [2:0] write_gray_sync1, write_gray_sync2;
  logic [2:0] write_count;

  assign read_rst_n = rst_n && !clear;

  always_comb begin
    logic [2:0] write_binary;
    write_binary[2] = write_gray_sync2[2];
    write_binary[1] = write_binary[2] ^ write_gray_sync2[1];
    write_binary[0] = write_binary[1] ^ write_gray_sync2[0];
    write_count = write_binary - read_pointer;
  end

  always_ff @(posedge ck312 or negedge read_rst_n)
    if (!read_rst_n) begin
      write_gray_sync1 <= '0;
      write_gray_sync2 <= '0;
      alive <= 1'b0;
    end else begin
      write_gray_sync1 <= write_gray;
      write_gray_sync2 <= write_gray_sync1;
      alive <= 1'b1;
    end

  always_ff @(posedge ck312 or negedge read_rst_n)
    if (!read_rst_n) begin
      started <= 1'b0;
      high_byte <= 1'b0;
      read_pointer <= '0;
      underflow <= 1'b0;
      for (int lane = 0; lane < LANES; lane++) tx_word[lane] <= '0;
    end else if (!started) begin
      // one word seen, so about two written: the reader then trails by about two entries
      started <= write_count != 3'd0;
      for (int lane = 0; lane < LANES; lane++) tx_word[lane] <= '0;
    end else if (!high_byte) begin
      if (write_count == 3'd0) underflow <= 1'b1;
      high_byte <= 1'b1;
      for (int lane = 0; lane < LANES; lane++) tx_word[lane] <= memory[read_pointer[1:0]][lane][7:0];
    end else begin
      high_byte <= 1'b0;
      read_pointer <= read_pointer + 3'd1;
      for (int lane = 0; lane < LANES; lane++) tx_word[lane] <= memory[read_pointer[1:0]][lane][15:8];
    end

endmodule
