# Poiram conversion control constraints

current_design poiram_ctrl

# Clock
set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port environment
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget the ports
# The pad inputs (rst_n, servo_init) and the outputs, which drive the level shifters into the
# analog blocks, get 2 ns of the period.
set_input_delay -clock clk -max 2.0 [get_ports {rst_n servo_init}]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Budget comp from the measured path
# With the latch and its clock shifter drawn and extracted, comp follows the clock edge by
# 3.7 ns at slow (ls_up_crossing delay_ns 1.18 ns, then comp_polarity delay_ns 2.55 ns) and
# by 4.25 ns with dvss 50 mV low. The 5.0 ns budget leaves 0.75 ns for the wire from the
# down-shifter to the logic beyond the 10 fF that comp_polarity puts on comp.
set_input_delay -clock clk -max 5.0 [get_ports comp]

# Keep the min arrival low
# Every input keeps 0.1 ns, below any real path, because the hold check is worst at the earliest
# arrival and both benches time only the slower edge.
set_input_delay -clock clk -min 0.1 $inputs

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
