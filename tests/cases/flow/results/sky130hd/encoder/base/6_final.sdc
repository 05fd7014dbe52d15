###############################################################################
# Created by write_sdc
###############################################################################
current_design encoder
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name phi2 -period 1000.0000 [get_ports {phi2}]
set_clock_uncertainty 0.2000 phi2
set_propagated_clock [get_clocks {phi2}]
set_input_delay 12.0000 -clock [get_clocks {phi2}] -clock_fall -min -add_delay -reference_pin [get_pins {code[1]$_DFF_NN0_/CLK_N}] [get_ports {rst_n}]
set_input_delay 500.0000 -clock [get_clocks {phi2}] -clock_fall -max -add_delay -reference_pin [get_pins {code[1]$_DFF_NN0_/CLK_N}] [get_ports {rst_n}]
set_input_delay 490.0000 -clock [get_clocks {phi2}] -clock_fall -min -add_delay -reference_pin [get_pins {code[1]$_DFF_NN0_/CLK_N}] [get_ports {t[1]}]
set_input_delay 560.0000 -clock [get_clocks {phi2}] -clock_fall -max -add_delay -reference_pin [get_pins {code[1]$_DFF_NN0_/CLK_N}] [get_ports {t[1]}]
set_output_delay -0.8000 -clock [get_clocks {phi2}] -clock_fall -min -add_delay -reference_pin [get_pins {code[1]$_DFF_NN0_/CLK_N}] [get_ports {code[11]}]
set_output_delay 10.0000 -clock [get_clocks {phi2}] -clock_fall -max -add_delay -reference_pin [get_pins {code[1]$_DFF_NN0_/CLK_N}] [get_ports {code[11]}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
