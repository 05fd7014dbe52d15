# Encoder timing: 1 MHz, every register on the falling edge of phi2
current_design encoder

set period 1000.0
create_clock -name phi2 -period $period -waveform {500 988} [get_ports phi2]
set_clock_uncertainty 0.2 [get_clocks phi2]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Every port budget counts from the mean arrival of phi2 at the registers. That is
# the ideal edge until the flow sets clock_tree_built and reads this file again after
# the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival phi2]

# Input delays count from the falling edge at 988 ns. The comparators decide
# as phi1 falls (488 ns of the next period) and a late one settles by about
# 40 ns after phi2 rises, so t is stable from 560 ns after the edge until the
# next decision, 490 ns after the following edge.
set_input_delay {*}$outside -clock_fall -max 560 [get_ports {t[*]}]
set_input_delay {*}$outside -clock_fall -min 490 [get_ports {t[*]}]

# back end code, launched by the same falling edge
set_input_delay {*}$outside -clock_fall -max 100 [get_ports {backend[*]}]
set_input_delay {*}$outside -clock_fall -min 1 [get_ports {backend[*]}]

# rst_n is released while phi1 is high, 12 to 500 ns after a falling edge
set_input_delay {*}$outside -clock_fall -max 500 [get_ports rst_n]
set_input_delay {*}$outside -clock_fall -min 12 [get_ports rst_n]

# The back end takes code into a falling-edge sky130_fd_sc_hd__dfrtn_1 on the next
# edge, with setup up to 0.6 ns and hold up to 0.3 ns at slews up to 0.5 ns (Liberty
# ss_100C_1v60). Its clock pin may sit 0.5 ns either side of our mean arrival, and no
# wire delay is credited to hold. The maximum stays at 10 ns, which leaves 8.9 ns of
# wire and buffering beyond setup and skew.
set_output_delay {*}$outside -clock_fall -max 10 [get_ports {code[*]}]
set_output_delay {*}$outside -clock_fall -min -0.8 [get_ports {code[*]}]
