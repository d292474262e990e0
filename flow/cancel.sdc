# ------------------------------------------------------------------
# cancel.sdc  Timing of the cancellation logic at 16 MHz
# ------------------------------------------------------------------
current_design cancel

# Modulator clock
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The latch outputs settle within a few ns of the strobe, which comes just
# after the clock edge, so y1 and t arrive late in the cycle
set_input_delay  -clock clk -max 20.0 [get_ports {y1 t[*]}]
set_input_delay  -clock clk -min  1.0 [get_ports {y1 t[*]}]
set_input_delay  -clock clk 0 [get_ports rst_n]
set_output_delay -clock clk 10.0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
