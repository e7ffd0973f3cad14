# Run once for each library, so that no corner's clock latency is mixed into the other's.
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(TIMING_REPORT).setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $::env(TIMING_REPORT).hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
