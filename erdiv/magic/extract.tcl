# ==========================================================================
# extract.tcl   Magic extraction of one cell for ngspice
# ==========================================================================

# In batch Magic goes on past a failed command, so every failure ends in a
# printed line. The caller treats a log without the closing line as a failure.

crashbackups stop
drc off

if {[catch {
    # cell and files from the caller
    set gds     $env(ERDIV_GDS)
    set cell    $env(ERDIV_CELL)
    set netlist $env(ERDIV_NETLIST)

    # layout
    if {![file isfile $gds]} { error "no layout file $gds" }
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell
    expand

    # a label over a gate contact is read as a plain label, so every label is made a port
    port makeall

    # devices and wiring capacitance, no resistance
    extract do local
    extract no resistance
    extract all

    # flat ngspice netlist with the top cell as a subcircuit
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $netlist
} problem]} {
    puts "EXTRACT FAILED: $problem"
} else {
    puts "EXTRACT FINISHED"
}
quit -noprompt
