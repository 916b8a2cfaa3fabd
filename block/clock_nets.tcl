# ==========================================================================
# clock_nets.tcl   phase nets kept out of buffering
# ==========================================================================

# A buffer on a CLKD net alone would delay its fall past CLK's, so no phase
# net of the block may be buffered, resized or rerouted by repair.
foreach port {PH1 PH2 PH3 PH1D PH2D PH3D} {
    set_dont_touch [get_nets $port]
}
