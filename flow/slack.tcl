# HERD trim SAR slack at one corner

# Load the routed database with one Liberty corner
read_liberty $::env(HERD_LIBERTY)
read_db $::env(HERD_RESULTS)/6_final.odb
read_sdc $::env(HERD_SDC)
read_spef $::env(HERD_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Apply the 5% derate again
# The SDC sets it too, but the figures must not depend on that file keeping it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Record the worst paths and the electrical checks
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(HERD_PATHS)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(HERD_PATHS)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(HERD_PATHS)

# Print the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
