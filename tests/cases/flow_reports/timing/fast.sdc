###############################################################################
# Created by write_sdc
###############################################################################
current_design grulock_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_core -period 7.2000 [get_ports {clk_core}]
create_clock -name clk_word -period 3.6000 [get_ports {clk_word}]
set_timing_derate -early 0.9400
set_timing_derate -late 1.0500
