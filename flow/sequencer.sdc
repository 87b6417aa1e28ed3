# Sequencer at 48 MHz

current_design sequencer

# The platform reads ABC's clock target from the first "set clk_period" line, so keep it a number
set clk_period 20.833
set settle 2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {dec rst_n bg_req}]

# dec comes from the comparator's latch, which fires on the falling edge and holds until the next
# one. It is timed from the fall, so the rising edge that takes it has the whole high phase of hold.
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dec]

# bg_req comes from the user's logic on the rising edge and may take half a cycle to arrive
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports bg_req]
set_input_delay -clock clk -min 0.0 [get_ports bg_req]

# rst_n is asynchronous and reaches only the two-flop synchroniser
set_false_path -from [get_ports rst_n]

# Outputs
# Every output drives an analog block's input inverter (20 fF with its wire) and must be steady
# 2 ns after the rising edge.
set outputs [get_ports -filter "direction == output && name != rst" *]
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period - $settle}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst rises with reset_phase on the rising edge and falls with reset_end on the falling edge. We
# bound it 2 ns after both edges of a virtual copy of clk. A change always meets the bound of its own
# edge first, and across edges STA would place the bound before the launch, so those pairs are cut.
create_clock -name rst_sample -period $clk_period
set_output_delay -clock rst_sample -max [expr {$clk_period - $settle}] [get_ports rst]
set_output_delay -clock rst_sample -min 0.0 [get_ports rst]
set_output_delay -clock rst_sample -clock_fall -add_delay -max [expr {$clk_period - $settle}] [get_ports rst]
set_output_delay -clock rst_sample -clock_fall -add_delay -min 0.0 [get_ports rst]
set_false_path -rise_from [get_clocks clk] -fall_to [get_clocks rst_sample]
set_false_path -fall_from [get_clocks clk] -rise_to [get_clocks rst_sample]
