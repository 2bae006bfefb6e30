# Trim search constraints

current_design trim_sar

# Clock
create_clock -name clk -period 1000 [get_ports clk]

# Derate on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Front-end ports
# The front end gets half of each period on either side. The latch answers
# within about 20 ns of the strobe and the level shifters add a few ns, so the
# logic needs only a small part of it. The latch can change its answer no
# sooner than the edge that clears the strobe, hence a minimum of zero.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 500 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 500 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
