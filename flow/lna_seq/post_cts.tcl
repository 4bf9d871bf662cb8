# Timing repair once the tree is built. The SDC is read again first so that
# the clock is propagated, then the cells are legalised again.
set ::clock_tree_built 1
source $::env(LNA_SEQ_SDC)
source [file join [file dirname [info script]] padding.tcl]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
