# Encoder timing: 1 MHz, every register on the falling edge of phi2
current_design encoder

set period 1000.0
create_clock -name phi2 -period $period -waveform {500 988} [get_ports phi2]
set_clock_uncertainty 0.2 [get_clocks phi2]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Input delays count from the falling edge at 988 ns. The comparators decide
# as phi1 falls (488 ns of the next period) and a late one settles by about
# 40 ns after phi2 rises, so t is stable from 560 ns after the edge until the
# next decision, 490 ns after the following edge.
set_input_delay -clock phi2 -clock_fall -max 560 [get_ports {t[*]}]
set_input_delay -clock phi2 -clock_fall -min 490 [get_ports {t[*]}]

# back end code, launched by the same falling edge
set_input_delay -clock phi2 -clock_fall -max 100 [get_ports {backend[*]}]
set_input_delay -clock phi2 -clock_fall -min 1 [get_ports {backend[*]}]

# rst_n is released while phi1 is high, 12 to 500 ns after a falling edge
set_input_delay -clock phi2 -clock_fall -max 500 [get_ports rst_n]
set_input_delay -clock phi2 -clock_fall -min 12 [get_ports rst_n]

# code is taken by a register on the next falling edge
set_output_delay -clock phi2 -clock_fall -max 10 [get_ports {code[*]}]
set_output_delay -clock phi2 -clock_fall -min 0 [get_ports {code[*]}]
