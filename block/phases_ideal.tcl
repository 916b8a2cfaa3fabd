# ==========================================================================
# phases_ideal.tcl   phase clocks taken away before the tree step
# ==========================================================================

delete_clock [get_clocks {ph1 ph2 ph3 ph1d ph2d ph3d}]
puts "erdiv_block: phases ideal for the tree step, clocks left \{[lmap clock [all_clocks] {get_name $clock}]\}"
