current_design wake_sequencer

# bench clock, 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous clears
# pd and rst_n clear every register and are synchronised on release, so their
# phase against clk is free and hold is not checked. The bound keeps the
# release well inside one period at every register.
set clears [get_ports {rst_n pd}]
set_input_delay 0 -clock clk $clears
set_max_delay 10 -ignore_clock_latency -from $clears
set_false_path -hold -from $clears

# phase outputs
# No register captures them. They steer the channel's switches through kit
# gates, so each must settle within 10 ns of the clock edge.
set_output_delay -max 90 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
