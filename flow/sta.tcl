# Routed timing of the logic at one library corner, with the other corners unloaded, as sign-off
# judges forwarded clocks. Prints "name = value" lines for dahchord.benches.flow.

# LOAD
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)

# PARASITICS AND CONSTRAINTS
# Routed: the flow's own copy of flow/dahchord_top.sdc, which names the RX word clock's pin, with
# the clocks propagated through the tree. Synthesised: the SDC itself, ideal clocks, no wires.
if {$::env(FLOW_ROUTED)} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(FLOW_RCX)
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
} else {
  read_sdc $::env(FLOW_SDC)
}

# The derate comes with the SDC; the timer's own SDC writer reads it back.
write_sdc -no_timestamp $::env(FLOW_OUT)/written.sdc

# CHECKS
check_setup -verbose -no_clock -unconstrained_endpoints -generated_clocks -loops > $::env(FLOW_OUT)/check_setup.txt
report_checks -path_delay max -group_path_count 5 -format end > $::env(FLOW_OUT)/setup_end.txt
report_checks -path_delay min -group_path_count 5 -format end > $::env(FLOW_OUT)/hold_end.txt
report_checks -path_delay max -digits 1 > $::env(FLOW_OUT)/setup_path.txt
report_checks -path_delay min -digits 1 > $::env(FLOW_OUT)/hold_path.txt

puts "setup_slack_s = [sta::worst_slack_cmd max]"
puts "hold_slack_s = [sta::worst_slack_cmd min]"
set sampler_paths [find_timing_paths -from [get_ports sampler_q_i*] -path_delay max -sort_by_slack]
puts "sampler_setup_slack_s = [[lindex $sampler_paths 0] slack]"

# POWER
# Data inputs toggle at random; reset, supply-good, the comparator and the register port are quiet.
if {$::env(FLOW_POWER)} {
  set_power_activity -input -activity 0.0
  set_power_activity -input_ports [get_ports {tx_word_i* sampler_q_i*}] -activity 0.5
  report_power > $::env(FLOW_OUT)/power.txt
}
report_design_area
