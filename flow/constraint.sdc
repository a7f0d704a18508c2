# trim_search constraints

# Define the clocks
# out is drawn as a 50 ns comparator pulse. Its period matters only to the pulse-width check,
# because the catch flop's data is constant.
create_clock -name clk -period 100 [get_ports clk]
create_clock -name out -period 200 -waveform {0 50} [get_ports out]

# The catch flop is clocked by the comparator's pulses, which bear no relation to clk. Its flag reaches
# the clk domain only through the two-flop synchroniser. Its clear is released with the strobe, ahead of
# any pulse that the strobe can cause, and is set again 1 us after the strobe ends.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks out]

# Add clock uncertainty
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Model the neighbouring logic
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the ports against clk
set inputs [get_ports {rst_n start}]
set outputs [all_outputs]
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs
