# Routed decoder timing

# Load the final design at both corners
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc

# Apply the derate again in case the written SDC lost it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the extracted parasitics into both corners
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef

# Write units, annotation and the worst paths
sta::redirect_file_begin $::env(FLOW_TIMING_REPORT)
report_units
report_parasitic_annotation
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full -digits 4
    report_checks -path_delay min -corner $corner -format full -digits 4
}
sta::redirect_file_end
