# Lane logic, timed at the ring's fastest band before lock

current_design grulock_logic

# clocks
# The deserialiser divides ck0 by 4 and by 8, so clk_core rises with every other clk_word edge. Both
# come in at ports with their edges at 0, which keeps them in one group and times the gearbox's
# hand-over as a same-source path. The deserialiser's dividers leave up to 0.2 ns between them.
set word_period 3.6
set core_period 7.2
create_clock -name clk_word -period $word_period -waveform [list 0 [expr {$word_period / 2}]] [get_ports clk_word]
create_clock -name clk_core -period $core_period -waveform [list 0 [expr {$core_period / 2}]] [get_ports clk_core]
set_clock_uncertainty 0.2 -from [get_clocks clk_word] -to [get_clocks clk_core]
set_clock_uncertainty 0.2 -from [get_clocks clk_core] -to [get_clocks clk_word]
set_clock_uncertainty 0.05 [get_clocks {clk_word clk_core}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# deserialiser word
# The deserialiser's word is valid within 1.0 ns of clk_word.
set word_inputs [get_ports {dout[*] eout[*] fact_up fact_dn}]
set_input_delay -clock clk_word -max 1.0 $word_inputs
set_input_delay -clock clk_word -min 0.0 $word_inputs

# register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock clk_core -max 2.0 $register_inputs
set_input_delay -clock clk_core -min 0.0 $register_inputs

# asynchronous inputs
# rst_n, vc_hi and vc_lo have no clock of their own. Each lands on a two-flop synchroniser, so we
# time it against clk_core in a window of 0 to 1.0 ns after the edge, which bounds its wire and
# buffers and keeps the hold and removal checks, instead of cutting the path. rst_n also reaches
# clk_word's synchroniser, half a clk_core period later, where a later arrival leaves no room
# for the delay that its removal check needs.
set async_inputs [get_ports {rst_n vc_hi vc_lo}]
set_input_delay -clock clk_core -max 1.0 $async_inputs
set_input_delay -clock clk_core -min 0.0 $async_inputs

# outputs
set_output_delay -clock clk_core -max 2.0 [all_outputs]
set_output_delay -clock clk_core -min 0.0 [all_outputs]
