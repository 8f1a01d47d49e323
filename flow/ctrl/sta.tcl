# hb_ctrl's routed timing at one corner: that corner's Liberty alone, the flow's parasitics, the SDC

read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIBERTY)
read_spef $::env(CTRL_SPEF)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# reports
set report $::env(CTRL_REPORT)
write_sdc $::env(CTRL_CONSTRAINTS)
check_setup -verbose > $report
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
report_check_types -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
