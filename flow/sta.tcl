# routed huncasc_ctrl at one corner

read_liberty $::env(HUNCASC_LIB)
read_db $::env(HUNCASC_ODB)
read_sdc $::env(HUNCASC_SDC)
read_spef $::env(HUNCASC_SPEF)
set_propagated_clock [all_clocks]

# timing
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# antennas
check_antennas
