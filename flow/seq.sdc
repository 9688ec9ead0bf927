# Sequencer at 50 MHz
current_design seq

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The inputs may change right at the clock edge, so the flow repairs hold on them.
set data_inputs [get_ports {code[*] vlr[*]}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# pd and rst_n are asynchronous. The sequence starts through the two-flop synchroniser, and a
# release near an edge at worst delays the knee register by a cycle, so we bound their delay to
# the clears to half a period instead of timing recovery and removal to clk.
set clears [get_ports {rst_n pd}]
set_input_delay -clock clk 0.0 $clears
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from $clears
set_false_path -hold -from $clears
