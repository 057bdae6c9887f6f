# one Liberty corner a session, so that no corner's latency leaks into the other's
read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
read_spef $::env(CTRL_SPEF)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "end of timing report"
