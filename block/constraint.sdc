# ==========================================================================
# constraint.sdc   phases and divider clock of erdiv_block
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
# phase drivers and the CLKD rule
# --------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {PH1 PH2 PH3 PH1D PH2D PH3D}]

# CLKD must rise after CLK and fall no later than it at every DOE stage, or Y
# pulses high during precharge into the next stage's evaluation. The rise is
# checked against CLK's rise of the same cycle, one period after the edge that
# a hold check takes by default.
foreach clkd [get_pins */CLKD] {
    set clk [get_pins [file dirname [get_full_name $clkd]]/CLK]
    set_data_check -rise_from $clk -rise_to $clkd -hold  0.0
    set_data_check -fall_from $clk -fall_to $clkd -setup 0.0
    set_multicycle_path -hold -1 -rise_through $clkd
}

# --------------------------------------------------------------------------
# chain ends, as if a stage on phase 3 fed each chain and one on phase 2 took it
# --------------------------------------------------------------------------

set_input_delay  0.0 -clock ph3  [get_ports {DOMINO_IN DOE_IN}]
set_output_delay 0.0 -clock ph2  [get_ports DOMINO_OUT]
set_output_delay 0.0 -clock ph2d [get_ports DOE_OUT]
set_load 0.01 [get_ports {DOMINO_OUT DOE_OUT}]

# The outputs carry data on their rise only and fall when their stage
# precharges. An early rise waits at the next stage's foot, which is off
# until that stage's clock rises.
set_false_path -fall_to [get_ports {DOMINO_OUT DOE_OUT}]
set_false_path -hold -to [get_ports {DOMINO_OUT DOE_OUT}]

# A static timer would carry data through several stages within one phase.
# Each stage evaluates on its own phase, so only paths of one stage are timed
# here, and the timing of the chain as a whole is left to the chain benches.
# The TSPC cells stay out of this rule, or OpenSTA drops the divider's paths.
set stages       [get_cells -filter "ref_name =~ erdiv_domino_* || ref_name =~ erdiv_doe_*" *]
set stage_inputs [get_pins -of_objects $stages -filter "direction == input"]
set_false_path -through $stage_inputs -through $stage_inputs

# --------------------------------------------------------------------------
# divider chain on its own clock
# --------------------------------------------------------------------------

# At ss the path from DIV_CLK through the tree, the retimer and the output
# buffer reaches DIV_OUT 0.65 ns after the edge, so the period is 0.8 ns.
set div_period 0.8

create_clock -name div_clk -period $div_period [get_ports DIV_CLK]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X \
    -input_transition_rise 0.1 -input_transition_fall 0.1 [get_ports DIV_CLK]

set_output_delay 0.0 -clock div_clk [get_ports DIV_OUT]
set_load 0.01 [get_ports DIV_OUT]
