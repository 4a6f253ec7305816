# ============================================================================
# post_cts.tcl : timing repair on the built clock tree
# ============================================================================

# The stock flow has cleared SDC_FILE by now, so the constraints come
# through BLOCK_SDC_FILE.
if {![info exists ::env(BLOCK_SDC_FILE)] || ![file exists $::env(BLOCK_SDC_FILE)]} {
    error "post_cts.tcl: BLOCK_SDC_FILE is not set or names no file"
}

set ::clock_tree_built 1
log_cmd read_sdc $::env(BLOCK_SDC_FILE)
log_cmd estimate_parasitics -placement

repair_timing_helper

set result [catch {detailed_placement} message]
if {$result != 0} {
    error "post_cts.tcl: detailed placement after repair failed: $message"
}
check_placement -verbose
