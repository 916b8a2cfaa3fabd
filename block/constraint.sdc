# ==========================================================================
# constraint.sdc   three overlapping phases of erdiv_block
# ==========================================================================

set clk_period 3.0
set high       [expr {$clk_period / 2.0}]
set lag        [expr {$clk_period / 4.0}]

# --------------------------------------------------------------------------
# phases, each T/3 after the last, and the DOE delayed clocks
# --------------------------------------------------------------------------

foreach phase {1 2 3} {
    set rise [expr {($phase - 1) * $clk_period / 3.0}]
    create_clock -name ph$phase -period $clk_period \
        -waveform [list $rise [expr {$rise + $high}]] [get_ports PH$phase]
    create_clock -name ph${phase}d -period $clk_period \
        -waveform [list [expr {$rise + $lag}] [expr {$rise + $high}]] [get_ports PH${phase}D]
}

# --------------------------------------------------------------------------
# chain ends, as if a stage on phase 3 fed each chain and one on phase 2 took it
# --------------------------------------------------------------------------

# A chain moves one stage for each phase, so the combinational path from its
# input to its output through ten stages is no path of the circuit.
set_input_delay  0.0 -clock ph3 [get_ports {DOMINO_IN DOE_IN}]
set_output_delay 0.0 -clock ph2 [get_ports {DOMINO_OUT DOE_OUT}]
set_false_path -from [get_ports {DOMINO_IN DOE_IN}] -to [get_ports {DOMINO_OUT DOE_OUT}]

set_load 0.01 [get_ports {DOMINO_OUT DOE_OUT}]
