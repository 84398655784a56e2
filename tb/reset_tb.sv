`timescale 1ps/1fs

module reset_tb;
  import spalatch_pkg::*;

  logic host_clk = 1'b0, far_bus_clk = 1'b0, rst_n = 1'b1;
  logic ck312 = 1'b0, fck312 = 1'b0, fclk_running = 1'b0;

  always #3200 host_clk = !host_clk;
  always #3100 far_bus_clk = !far_bus_clk;

  logic [15:0] tx_data [LANES];
  logic [7:0]  rx_word [LANES];

  initial
    for (int lane = 0; lane < LANES; lane++) begin
      tx_data[lane] = 16'h0000;
      rx_word[lane] = 8'h00;
    end

  logic [5:0]  status_address = REG_STATUS;
  logic [15:0] near_read_data, far_read_data;
  logic        tx_ready, near_en, near_half, near_div_rst;
  logic [7:0]  near_lane_en, bal;
  logic [7:0]  tx_word [LANES];
  logic        far_en, far_half, far_div_rst;
  logic [7:0]  far_lane_en, rx_valid;
  logic [5:0]  offset_code [LANES];
  logic [3:0]  deskew_code;
  logic [15:0] rx_data [LANES];

  near_top near (
    .host_clk(host_clk), .host_rst_n(rst_n),
    .bus_write(1'b0), .bus_address(status_address), .bus_write_data(16'h0000), .bus_read_data(near_read_data),
    .tx_data(tx_data), .tx_ready(tx_ready),
    .near_en(near_en), .near_half(near_half), .near_lane_en(near_lane_en), .bal(bal),
    .near_div_rst(near_div_rst), .tx_word(tx_word), .ck312(ck312)
  );

  far_top far (
    .bus_clk(far_bus_clk), .bus_rst_n(rst_n),
    .bus_write(1'b0), .bus_address(status_address), .bus_write_data(16'h0000), .bus_read_data(far_read_data),
    .rx_data(rx_data), .rx_valid(rx_valid),
    .far_en(far_en), .far_half(far_half), .far_lane_en(far_lane_en), .far_div_rst(far_div_rst),
    .offset_code(offset_code), .deskew_code(deskew_code),
    .fck312(fck312), .rx_word(rx_word), .fclk_running(fclk_running)
  );

  // every output bit of both tops that is x or z
  integer unknown;

  task automatic count(input string name, input logic [15:0] value, input int width);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) begin
        unknown++;
        $display("unknown after reset: %s[%0d]", name, i);
      end
  endtask

  task automatic check_outputs();
    count("near.bus_read_data", near_read_data, 16);
    count("near.tx_ready", 16'(tx_ready), 1);
    count("near.near_en", 16'(near_en), 1);
    count("near.near_half", 16'(near_half), 1);
    count("near.near_lane_en", 16'(near_lane_en), 8);
    count("near.bal", 16'(bal), 8);
    count("near.near_div_rst", 16'(near_div_rst), 1);
    count("far.bus_read_data", far_read_data, 16);
    count("far.rx_valid", 16'(rx_valid), 8);
    count("far.far_en", 16'(far_en), 1);
    count("far.far_half", 16'(far_half), 1);
    count("far.far_lane_en", 16'(far_lane_en), 8);
    count("far.far_div_rst", 16'(far_div_rst), 1);
    count("far.deskew_code", 16'(deskew_code), 4);
    for (int lane = 0; lane < LANES; lane++) begin
      count($sformatf("near.tx_word[%0d]", lane), 16'(tx_word[lane]), 8);
      count($sformatf("far.offset_code[%0d]", lane), 16'(offset_code[lane]), 6);
      count($sformatf("far.rx_data[%0d]", lane), rx_data[lane], 16);
    end
  endtask

  // the analog clocks stay stopped through reset, as at power-up, and then run a few cycles
  initial begin
    unknown = 0;
    // +no_reset shows that the count sees what a missing reset leaves
    #1000 rst_n = $test$plusargs("no_reset") ? 1'b1 : 1'b0;
    repeat (4) @(posedge host_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge host_clk);
    check_outputs();
    repeat (8) begin
      #1600 ck312 = 1'b1;
      fck312 = 1'b1;
      #1600 ck312 = 1'b0;
      fck312 = 1'b0;
    end
    check_outputs();
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
