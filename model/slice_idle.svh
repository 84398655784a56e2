  // the model's ports, both dies off with every lane on
  logic       near_en = 0, near_half = 0, near_div_rst = 1;
  logic [7:0] near_lane_en = 8'hff, bal = 0;
  logic [7:0] tx_word [8];
  logic       ck312;
  logic       far_en = 0, far_half = 0, far_div_rst = 1;
  logic [7:0] far_lane_en = 8'hff;
  logic [5:0] offset_code [8];
  logic [3:0] deskew_code = 8;
  logic       fck312;
  logic [7:0] rx_word [8];
  logic       fclk_running;

  slice_analog analog (.*);

  initial begin
    foreach (tx_word[lane]) tx_word[lane] = 0;
    foreach (offset_code[lane]) offset_code[lane] = 0;
  end

  // both dies off, the mode set, both on, the dividers released
  task automatic wake(bit half);
    near_en = 0;
    far_en = 0;
    near_div_rst = 1;
    far_div_rst = 1;
    #20ns;
    near_half = half;
    far_half = half;
    #5ns;
    near_en = 1;
    far_en = 1;
    #40ns;
    near_div_rst = 0;
    far_div_rst = 0;
    #100ns;
  endtask
