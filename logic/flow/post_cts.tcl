# timing repair against the built tree
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
# The SDC's set_load is timed wrongly until the parasitics are estimated again.
estimate_parasitics -placement
repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
