# Final timing of the routed search at one corner

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)

# Extract with the corner's own RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Read the constraints as after the tree
set ::clock_tree_built 1
source $::env(STAGE_SEARCH_SDC)

# Derate by 5% whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check that every path is constrained, then report the worst paths
puts "check_setup [expr {[check_setup -verbose] ? {clean} : {warned}}]"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count the cells that are not fill or taps, and measure the core
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE" && ![$master isFiller]} {
        incr cells
    }
}
set core [[ord::get_db_block] getCoreArea]
puts "cells $cells"
puts [format "core area %.2f um2" [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]]
