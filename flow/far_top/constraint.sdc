current_design far_top
source /opt/signoff/sdc.tcl

# the logic bench runs the far host bus at 6.2 ns, apart from the near die's 6.4
set bus_period 6.2
set fck312_period 3.2

create_clock -name bus_clk -period $bus_period [get_ports bus_clk]
create_clock -name fck312 -period $fck312_period [get_ports fck312]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports, 30 % of the period outside
set bus_inputs [get_ports {bus_rst_n bus_write bus_address* bus_write_data*}]
set bus_outputs [get_ports {bus_read_data* far_en far_half far_div_rst}]
set bus_outside [at_mean_arrival bus_clk]
set_input_delay {*}$bus_outside -max [expr {0.3 * $bus_period}] $bus_inputs
set_input_delay {*}$bus_outside -min 0 $bus_inputs
set_output_delay {*}$bus_outside -max [expr {0.3 * $bus_period}] $bus_outputs
set_output_delay {*}$bus_outside -min 0 $bus_outputs

# fclk_running comes from the forwarded clock's detector and crosses through clock_sync
set lane_inputs [get_ports {rx_word* fclk_running}]
set lane_outputs [get_ports {rx_data* rx_valid* far_lane_en* offset_code* deskew_code*}]
set lane_outside [at_mean_arrival fck312]
set_input_delay {*}$lane_outside -max [expr {0.3 * $fck312_period}] $lane_inputs
set_input_delay {*}$lane_outside -min 0 $lane_inputs
set_output_delay {*}$lane_outside -max [expr {0.3 * $fck312_period}] $lane_outputs
set_output_delay {*}$lane_outside -min 0 $lane_outputs

# Every value that crosses to the bus side passes two bus_clk flops and is static once a training is
# over or Gray-coded (far_top). The lane side takes HALF and CHECK through two fck312 flops, and
# LANE_ENABLE and far_half directly. Each crossing is held to one fck312 period and has no hold check.
set_max_delay $fck312_period -ignore_clock_latency -from [get_clocks bus_clk] -to [get_clocks fck312]
set_max_delay $fck312_period -ignore_clock_latency -from [get_clocks fck312] -to [get_clocks bus_clk]
set_false_path -hold -from [get_clocks bus_clk] -to [get_clocks fck312]
set_false_path -hold -from [get_clocks fck312] -to [get_clocks bus_clk]

# The lane side's resets are released only while fck312 is stopped: bus_rst_n at power-up before the
# clock first runs (far_top), and far_en, which rises with the clock still stopped (rx_gearbox).
set_false_path -from [get_clocks bus_clk] -to [all_registers -clock fck312 -async_pins]
