# Timing of the routed design at one corner
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The parasitics are read after the SDC, because a load set after them is timed wrongly.
read_spef $::env(TIMING_SPEF)

# Reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
