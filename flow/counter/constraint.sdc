current_design window_counter

# CLOCK
# Every input is taken as driven by a buf_2. CLK needs such a buffer ahead of the counter, because
# the bench's 5 ns edge is outside the cells' 1.5 ns transition limit.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# BIT
# BIT moves only once the retiming latch opens on PHI2, which rises 18 to 32 ns after CLK across
# the corners, so it changes between 15 ns and 100 ns after each rise.
set_input_delay -clock clk -max 100 [get_ports bitstream]
set_input_delay -clock clk -min 15 [get_ports bitstream]

# RST
# RST falls 50 ns after a CLK rise, clear of PHI1, so its release is timed as recovery and removal
# against the rises with 10 ns either way.
set_input_delay -clock clk -max 60 [get_ports rst]
set_input_delay -clock clk -min 40 [get_ports rst]

# TEST PINS
# TEST_ZERO and TEST_GAIN are asynchronous and enter through the two-stage synchroniser.
set_false_path -from [get_ports {test_zero test_gain}]

# CODE AND VALID
# CODE and VALID are read on the CLK fall, half a period after the rise that set them.
set_output_delay -clock clk -max 500 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# SWAP
# SWAP leaves a flip-flop on the CLK fall and moves the core's mirror switches, which must settle
# before the next rise. Against that rise, 400 ns leaves it 100 ns after the fall.
set_output_delay -clock clk -max 400 [get_ports swap]
set_output_delay -clock clk -min 0 [get_ports swap]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
