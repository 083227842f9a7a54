current_design sar_logic

# the logic runs on a 20 kHz clock, and is timed at 20 ns because no setup path
# could ever fail at 50 us. the platform reads the synthesis period from this line.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en from the system and cmp from the detector arrive through a kit buffer, and trim, cal
# and done leave through one. each side of the boundary is given 4 ns of the 20 ns period,
# and inputs change no sooner than 0.5 ns after the edge. en is asynchronous in use, so its
# delays only keep the recovery and removal paths of the synchroniser bounded.
set inputs [get_ports {en cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

set_load 0.01 $outputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
