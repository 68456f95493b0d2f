# Routed sequencer at one Liberty corner, with the flow's own SDC and parasitics

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_RESULTS)/6_final.sdc
read_spef $::env(TIMING_RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc -no_timestamp $::env(TIMING_SDC)
