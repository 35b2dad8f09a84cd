current_design sagpulse_seq

# CLOCK
create_clock -name clk -period 8.0128 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {en keep lag ch[*] rst_n}]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# HOST PORTS
# The host launches en, keep, lag, ch and rst_n just after a rising clk edge (1 ns in the benches), and the
# earliest launch is taken as a bare flop's clock-to-output time so that hold stays honest.
set_input_delay -clock clk -max 1.5 [get_ports {en keep lag ch[*] rst_n}]
set_input_delay -clock clk -min 0.2 [get_ports {en keep lag ch[*] rst_n}]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
