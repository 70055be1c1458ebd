# Routed logic at one Liberty corner, with the flow's extracted parasitics

set root $::env(GRULOCK_ROOT)
set results $::env(RESULTS)
set corner $::env(CORNER)
set out $::env(OUT)
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty [dict create \
  slow $kit/sky130_fd_sc_hd__ss_100C_1v60.lib \
  fast $kit/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  typical $kit/sky130_fd_sc_hd__tt_025C_1v80.lib]

# design
read_liberty [dict get $liberty $corner]
read_db $results/6_final.odb
read_sdc $root/flow/grulock_logic.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

if { $corner != "typical" } {
  set report [open $out/$corner.rpt w]
  puts $report "corner $corner [dict get $liberty $corner]"
  close $report

  # constraints as the timer holds them
  report_clock_properties >> $out/$corner.rpt
  write_sdc -no_timestamp $out/$corner.sdc

  # slack
  report_worst_slack -max -digits 3 >> $out/$corner.rpt
  report_worst_slack -min -digits 3 >> $out/$corner.rpt
  report_tns -digits 3 >> $out/$corner.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out/$corner.rpt

  # worst paths
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3 > $out/${corner}_setup_paths.rpt
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3 > $out/${corner}_hold_paths.rpt

  # the gearbox's hand-over from clk_word to clk_core
  report_checks -path_delay max -from [get_clocks clk_word] -to [get_clocks clk_core] -format full_clock_expanded -digits 3 > $out/${corner}_crossing_paths.rpt
  report_checks -path_delay min -from [get_clocks clk_word] -to [get_clocks clk_core] -format full_clock_expanded -digits 3 >> $out/${corner}_crossing_paths.rpt
} else {
  # Power is read with the ring locked, clk_word at 156.25 MHz and clk_core at 78.125 MHz, and random
  # data on the deserialiser's word; the register port and the comparators stay still.
  create_clock -name clk_word -period 6.4 -waveform {0 3.2} [get_ports clk_word]
  create_clock -name clk_core -period 12.8 -waveform {0 6.4} [get_ports clk_core]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0
  set_power_activity -input_ports [get_ports {dout[*] eout[*]}] -activity 0.5
  set_power_activity -input_ports [get_ports {fact_up fact_dn}] -activity 0.05

  set report [open $out/typical.rpt w]
  puts $report "corner typical [dict get $liberty $corner]"
  set die [[ord::get_db_block] getDieArea]
  set microns [[ord::get_db_tech] getDbUnitsPerMicron]
  puts $report [format "die area %.1f um^2" [expr {double([$die dx]) * [$die dy] / $microns / $microns}]]
  close $report

  # OpenROAD's own reports take no redirection
  sta::redirect_file_append_begin $out/typical.rpt
  report_clock_properties
  report_design_area
  report_cell_usage
  report_power -digits 6
  sta::redirect_file_end
}
