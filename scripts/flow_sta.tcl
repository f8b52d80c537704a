# Worst slacks of the routed phase counter at one corner, run by flow.tcl in openroad

read_db $::env(STA_ODB)
foreach library $::env(STA_LIBERTY) {
    read_liberty $library
}
if {abs([sta::unit_scale time] - 1e-9) > 1e-12} {
    error "flow_sta: the Liberty time unit is not 1 ns"
}

# The SDC carries the derate and the loads, so it goes in ahead of the SPEF.
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
