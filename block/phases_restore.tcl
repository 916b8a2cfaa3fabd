# ==========================================================================
# phases_restore.tcl   phase clocks read again after the tree step
# ==========================================================================

# SDC_FILE is no longer set at this step, so the path comes as ERDIV_SDC
read_sdc $::env(ERDIV_SDC)
puts "erdiv_block: [llength [all_clocks]] clocks read again from $::env(ERDIV_SDC)"
