read_liberty $::env(LIBERTY)
read_verilog $::env(OUT)/multiplier.v
link_design multiplier
create_clock -name clock -period 1.0 [get_ports clock]
set_input_delay 0 -clock clock [delete_from_list [all_inputs] [get_ports clock]]
set_output_delay 0 -clock clock [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.05 [all_inputs]
report_checks -path_delay max -format full
set worst [sta::time_sta_ui [sta::worst_slack_cmd max]]
puts "fmax_mhz = [format %.1f [expr {1000.0 / (1.0 - $worst)}]]"
