current_design near_top
source /opt/signoff/sdc.tcl

set word_period 6.4
set ck312_period 3.2

create_clock -name host_clk -period $word_period [get_ports host_clk]
create_clock -name ck312 -period $ck312_period [get_ports ck312]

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
set host_inputs [get_ports {host_rst_n bus_write bus_address* bus_write_data* tx_data*}]
set host_outputs [get_ports {bus_read_data* tx_ready near_en near_half near_lane_en* bal* near_div_rst}]
set host_outside [at_mean_arrival host_clk]
set_input_delay {*}$host_outside -max [expr {0.3 * $word_period}] $host_inputs
set_input_delay {*}$host_outside -min 0 $host_inputs
set_output_delay {*}$host_outside -max [expr {0.3 * $word_period}] $host_outputs
set_output_delay {*}$host_outside -min 0 $host_outputs

set word_outside [at_mean_arrival ck312]
set_output_delay {*}$word_outside -max [expr {0.3 * $ck312_period}] [get_ports tx_word*]
set_output_delay {*}$word_outside -min 0 [get_ports tx_word*]

# The two clocks share a reference but no known phase. tx_gearbox carries the write pointer in Gray
# code through two ck312 flops and reads an entry only after its pointer has crossed, and alive and
# underflow each cross through two flops. Each crossing is held to one ck312 period and has no hold
# check.
set_max_delay $ck312_period -ignore_clock_latency -from [get_clocks host_clk] -to [get_clocks ck312]
set_max_delay $ck312_period -ignore_clock_latency -from [get_clocks ck312] -to [get_clocks host_clk]
set_false_path -hold -from [get_clocks host_clk] -to [get_clocks ck312]
set_false_path -hold -from [get_clocks ck312] -to [get_clocks host_clk]

# The read side's reset is released only while ck312 is stopped. clear is near_div_rst itself, which
# holds the divider, and mode_ctrl resets it high, so host_rst_n also rises with the divider held
# (tx_gearbox, mode_ctrl).
set_false_path -from [get_clocks host_clk] -to [all_registers -clock ck312 -async_pins]
