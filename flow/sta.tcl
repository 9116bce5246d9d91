# Routed timing at one corner

foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $::env(STA_ODB)

# Extract at the corner's own RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $::env(STA_SPEF)
file delete trim_search.totCap

read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Every endpoint must be constrained
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  puts $problems
  error "check_setup is not clean at corner $::env(STA_CORNER)"
}

# Reports
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set setup [worst_slack -max]
set hold [worst_slack -min]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
set out [open $::env(STA_RESULT) w]
puts $out "setup $setup"
puts $out "hold $hold"
puts $out "electrical $electrical"
close $out
