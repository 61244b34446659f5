# Timing and antennas of the routed controller

# Read both corners and the routed design
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the parasitics again after the constraints
# A load that the SDC sets after the SPEF is read is timed wrongly until the SPEF is read again.
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Print the worst slack of each corner
foreach corner {slow fast} {
    puts "slack setup $corner [sta::worst_slack -max -scene $corner]"
    puts "slack hold $corner [sta::worst_slack -min -scene $corner]"
}

# Keep the worst paths for the record
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $::env(TIMING_REPORT)
check_setup -verbose >> $::env(TIMING_REPORT)

# Check antennas on the final wiring
check_antennas
