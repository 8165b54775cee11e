# ============================================================================
# report_slack.tcl  Worst slack of the routed block at one corner
# ============================================================================

read_liberty $::env(ESCAT_LIBERTY)
read_db $::env(ESCAT_ODB)
read_sdc $::env(ESCAT_FINAL_SDC)
read_spef $::env(ESCAT_SPEF)

# Reset release is timed as recovery and removal against CLK
set sta_recovery_removal_checks_enabled 1

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
