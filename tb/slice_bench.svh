  // clocks of the two hosts
  localparam realtime HOST_PERIOD = 6400.0;
  localparam realtime FAR_BUS_PERIOD = 6200.0;

  logic host_clk = 1'b0;
  logic far_bus_clk = 1'b0;

  always #(HOST_PERIOD / 2) host_clk = !host_clk;
  always #(FAR_BUS_PERIOD / 2) far_bus_clk = !far_bus_clk;

  // buses
  logic        near_write = 1'b0, far_write = 1'b0;
  logic [5:0]  near_address = '0, far_address = '0;
  logic [15:0] near_write_data = '0, far_write_data = '0;
  logic [15:0] near_read_data, far_read_data;

  // both dies and the analog between them
  logic [15:0] tx_data [LANES];
  logic        tx_ready;
  logic        near_en, near_half, near_div_rst;
  logic [7:0]  near_lane_en, bal;
  logic [7:0]  tx_word [LANES];
  logic        ck312;
  logic        far_en, far_half, far_div_rst, fck312, fclk_running;
  logic [7:0]  far_lane_en;
  logic [5:0]  offset_code [LANES];
  logic [3:0]  deskew_code;
  logic [7:0]  rx_word [LANES];
  logic [15:0] rx_data [LANES];
  logic [7:0]  rx_valid;

  near_top near (
    .host_clk(host_clk), .host_rst_n(rst_n),
    .bus_write(near_write), .bus_address(near_address), .bus_write_data(near_write_data),
    .bus_read_data(near_read_data),
    .tx_data(tx_data), .tx_ready(tx_ready),
    .near_en(near_en), .near_half(near_half), .near_lane_en(near_lane_en), .bal(bal),
    .near_div_rst(near_div_rst), .tx_word(tx_word), .ck312(ck312)
  );

  far_top far (
    .bus_clk(far_bus_clk), .bus_rst_n(rst_n),
    .bus_write(far_write), .bus_address(far_address), .bus_write_data(far_write_data),
    .bus_read_data(far_read_data),
    .rx_data(rx_data), .rx_valid(rx_valid),
    .far_en(far_en), .far_half(far_half), .far_lane_en(far_lane_en), .far_div_rst(far_div_rst),
    .offset_code(offset_code), .deskew_code(deskew_code),
    .fck312(fck312), .rx_word(rx_word), .fclk_running(fclk_running)
  );

  slice_analog analog (
    .near_en(near_en), .near_half(near_half), .near_lane_en(near_lane_en), .bal(bal),
    .near_div_rst(near_div_rst), .tx_word(tx_word), .ck312(ck312),
    .far_en(far_en), .far_half(far_half), .far_lane_en(far_lane_en), .far_div_rst(far_div_rst),
    .offset_code(offset_code), .deskew_code(deskew_code),
    .fck312(fck312), .rx_word(rx_word), .fclk_running(fclk_running)
  );

  // bus cycles
  task automatic near_bus(input logic [5:0] address, input logic [15:0] data);
    @(negedge host_clk);
    near_address = address;
    near_write_data = data;
    near_write = 1'b1;
    @(negedge host_clk);
    near_write = 1'b0;
  endtask

  task automatic far_bus(input logic [5:0] address, input logic [15:0] data);
    @(negedge far_bus_clk);
    far_address = address;
    far_write_data = data;
    far_write = 1'b1;
    @(negedge far_bus_clk);
    far_write = 1'b0;
  endtask

  task automatic near_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge host_clk);
    near_address = address;
    #1;
    data = near_read_data;
  endtask

  task automatic far_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge far_bus_clk);
    far_address = address;
    #1;
    data = far_read_data;
  endtask

  // host words: a count in the low byte, its scrambled copy and the lane in the high byte
  function automatic logic [15:0] data_word(input int lane, input logic [7:0] number);
    logic [7:0] scrambled;
    scrambled = 8'(number * 8'd167 + 8'd90) ^ 8'(lane << 5);
    return {scrambled, number};
  endfunction

  // mode switches, both dies at once
  task automatic set_mode(input mode_t mode);
    fork
      near_bus(REG_MODE, 16'(mode));
      far_bus(REG_MODE, 16'(mode));
    join
  endtask

  task automatic wait_ready(input int limit_words, output logic ok);
    logic [15:0] near_status, far_status;
    ok = 1'b0;
    for (int poll = 0; poll < limit_words / 16; poll++) begin
      repeat (16) @(posedge host_clk);
      near_read(REG_STATUS, near_status);
      far_read(REG_STATUS, far_status);
      if (!near_status[0] && !far_status[0] && near_status[7] && far_status[7]) begin
        ok = 1'b1;
        break;
      end
    end
  endtask
