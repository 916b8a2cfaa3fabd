# ==========================================================================
# pin_access.tcl   pin access of every cell on the stock tracks
# ==========================================================================

# --------------------------------------------------------------------------
# settings
# --------------------------------------------------------------------------

proc setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

proc fail {message} {
    puts stderr "pin_access: $message"
    exit 1
}

set flow_home    [setting FLOW_HOME         /opt/orfs/flow]
set platform_dir [setting PLATFORM_DIR      $flow_home/platforms/ihp-sg13g2]
set pdk_root     [setting PDK_ROOT          /opt/pdk]
set tech_lef     [setting TECH_LEF          $platform_dir/lef/sg13g2_tech.lef]
set kit_lef      [setting KIT_LEF           $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
set tracks       [setting TRACKS_TCL        $platform_dir/make_tracks.tcl]
set cell_lefs    [setting CELL_LEFS         ""]
set report       [setting PIN_ACCESS_REPORT ""]
set threads      [setting NUM_CORES         2]

# the platform's MIN_ROUTING_LAYER and MAX_ROUTING_LAYER
set bottom_layer Metal2
set top_layer    Metal5

# vertical tracks and row site
set track_layer  Metal2
set site_name    CoreSite

if {$report eq ""} {
    fail "PIN_ACCESS_REPORT names no report file"
}
if {[llength $cell_lefs] == 0} {
    fail "CELL_LEFS names no cell LEF"
}
foreach path [concat [list $tech_lef $kit_lef $tracks] $cell_lefs] {
    if {![file isfile $path]} {
        fail "no file $path"
    }
}
file delete -force $report

# --------------------------------------------------------------------------
# libraries
# --------------------------------------------------------------------------

read_lef $tech_lef
read_lef $kit_lef

set db   [ord::get_db]
set tech [$db getTech]
set site NULL
foreach library [$db getLibs] {
    if {[$library findSite $site_name] ne "NULL"} {
        set site [$library findSite $site_name]
    }
}
if {$site eq "NULL"} {
    fail "no site $site_name in $kit_lef"
}

set masters {}
foreach path $cell_lefs {
    set before [llength [$db getLibs]]
    read_lef $path
    set found 0
    foreach library [lrange [$db getLibs] $before end] {
        foreach master [$library getMasters] {
            lappend masters $master
            incr found
        }
    }
    if {$found == 0} {
        fail "no macro read from $path"
    }
}

# --------------------------------------------------------------------------
# stock tracks
# --------------------------------------------------------------------------

proc greatest_divisor {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc stock_tracks {block tracks layer} {
    foreach grid [$block getTrackGrids] {
        odb::dbTrackGrid_destroy $grid
    }
    source $tracks
    set grid [$block findTrackGrid $layer]
    if {$grid eq "NULL" || [llength [$grid getGridX]] < 2} {
        fail "$tracks makes fewer than two [$layer getName] tracks"
    }
    return [$grid getGridX]
}

set units      [$tech getDbUnitsPerMicron]
set site_width [$site getWidth]
set row_height [$site getHeight]
set layer      [$tech findLayer $track_layer]
set chip       [odb::dbChip_create $db $tech]
set block      [odb::dbBlock_create $chip pin_access]

# make_tracks needs a die, so a first die of a hundred sites reads the pitch
$block setDieArea [odb::new_Rect 0 0 [expr {100 * $site_width}] [expr {3 * $row_height}]]
set columns [stock_tracks $block $tracks $layer]
set pitch   [expr {[lindex $columns 1] - [lindex $columns 0]}]
set offsets [expr {$pitch / [greatest_divisor $pitch $site_width]}]

# --------------------------------------------------------------------------
# die and row
# --------------------------------------------------------------------------

# Every slot is one site more than a whole number of offset cycles, so the
# offsets of successive slots step through every offset in turn.
set widest 0
foreach master $masters {
    set widest [expr {max($widest, [$master getWidth])}]
}
set gap  8
set slot [expr {($widest + $site_width - 1) / $site_width + $gap}]
while {$slot % $offsets != 1 % $offsets} {
    incr slot
}

set margin [expr {$offsets * $site_width}]
set count  [expr {[llength $masters] * $offsets}]
set die_x  [expr {2 * $margin + $count * $slot * $site_width}]
set die_y  [expr {3 * $row_height}]

$block setDieArea [odb::new_Rect 0 0 $die_x $die_y]
set columns [stock_tracks $block $tracks $layer]
odb::dbRow_create $block row $site $margin $row_height R0 HORIZONTAL [expr {$count * $slot}] $site_width
foreach column $columns {
    set on_track($column) 1
}

# --------------------------------------------------------------------------
# instances
# --------------------------------------------------------------------------

proc track_offset {columns x} {
    foreach column $columns {
        if {$column >= $x} {
            return [expr {$column - $x}]
        }
    }
    return -1
}

proc signal_iterms {inst} {
    set found {}
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getSigType] ni {POWER GROUND}} {
            lappend found $iterm
        }
    }
    return $found
}

set placed {}
set index  0
foreach master $masters {
    set seen {}
    for {set k 0} {$k < $offsets} {incr k} {
        set name "[$master getName]_$k"
        set x    [expr {$margin + $index * $slot * $site_width}]
        set inst [odb::dbInst_create $block $master $name]
        $inst setOrient R0
        $inst setLocation $x $row_height
        $inst setPlacementStatus FIRM

        # the router passes over a pin on no net
        foreach iterm [signal_iterms $inst] {
            $iterm connect [odb::dbNet_create $block "${name}_[[$iterm getMTerm] getName]"]
        }

        set offset [track_offset $columns $x]
        if {$offset < 0 || $offset in $seen} {
            fail "[$master getName] finds no new $track_layer offset at x $x"
        }
        lappend seen $offset
        lappend placed [list [$master getName] $offset $inst]
        incr index
    }
}

# --------------------------------------------------------------------------
# pin access
# --------------------------------------------------------------------------

set_routing_layers -signal $bottom_layer-$top_layer
set_thread_count $threads

# The router stops at a pin without access, after naming the first such pin
# of each instance. Those pins are taken off their nets and the analysis is
# run again, until it completes.
set unreachable {}
while 1 {
    utl::teeStringBegin
    set failed [catch {pin_access} message]
    set log [utl::teeStringEnd]
    if {!$failed} {
        break
    }
    set named [regexp -all -inline {No access point for ([^/\s]+)/(\S+) \(} $log]
    if {[llength $named] == 0} {
        fail "pin access stopped: $message"
    }
    foreach {line inst_name pin_name} $named {
        set inst [$block findInst $inst_name]
        if {$inst eq "NULL" || [$inst findITerm $pin_name] eq "NULL"} {
            fail "pin access names an unknown pin $inst_name/$pin_name"
        }
        set iterm [$inst findITerm $pin_name]
        if {[$iterm getNet] eq "NULL"} {
            fail "pin access names $inst_name/$pin_name a second time"
        }
        $iterm disconnect
        lappend unreachable "$inst_name/$pin_name"
    }
}

# --------------------------------------------------------------------------
# report
# --------------------------------------------------------------------------

proc microns {value} {
    return [format %.3f [expr {double($value) / $::units}]]
}

# access point of each signal pin, on or off a track, or no access point
set placed [lsort -index 0 [lsort -index 1 -integer $placed]]
set result [dict create]
foreach entry $placed {
    lassign $entry cell offset inst
    set origin [lindex [$inst getLocation] 0]
    foreach iterm [signal_iterms $inst] {
        set pin    [[$iterm getMTerm] getName]
        set points [$iterm getPrefAccessPoints]
        if {"[$inst getName]/$pin" in $unreachable || [llength $points] == 0} {
            set access no
            puts "pin_access: $cell $pin offset [microns $offset] no access point"
        } else {
            lassign [[lindex $points 0] getPoint] point_x point_y
            set access [expr {[info exists on_track([expr {$origin + $point_x}])] ? "on" : "off"}]
            puts "pin_access: $cell $pin offset [microns $offset] point\
                  [microns $point_x] [microns $point_y] $access"
        }
        dict set result $cell $pin $offset $access
    }
}

set columns_seen [lsort -integer [lsort -unique [lmap entry $placed {lindex $entry 1}]]]
set lines {}
lappend lines "# pin access of each signal pin at each offset of the first $track_layer track"
lappend lines "# from the cell's left edge, tracks from [file tail $tracks], pitch [microns $pitch] um"
lappend lines "# on: chosen access point on a track, off: chosen access point off the tracks, no: none"
lappend lines [string trimright [format "%-28s %-6s %s" cell pin [join [lmap offset $columns_seen {format %-6s [microns $offset]}] " "]]]
dict for {cell pins} $result {
    dict for {pin by_offset} $pins {
        set values [lmap offset $columns_seen {format %-6s [dict get $by_offset $offset]}]
        lappend lines [string trimright [format "%-28s %-6s %s" $cell $pin [join $values " "]]]
    }
}

file mkdir [file dirname $report]
set handle [open $report w]
puts $handle [join $lines \n]
close $handle
puts "pin_access: [llength $placed] instances, [llength $unreachable] pins without access, report $report"
