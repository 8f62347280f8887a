# ---------------------------------------------------------------------------
# kick_sta.tcl: worst slacks of the routed block at one corner
# ---------------------------------------------------------------------------

read_db      $::env(KICK_ODB)
read_liberty $::env(KICK_LIB)
read_sdc     $::env(KICK_SDC)
read_spef    $::env(KICK_SPEF)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
