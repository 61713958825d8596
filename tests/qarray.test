# ==============================================================================
# qarray.test              Tests of the npn array's placement, netlist and vias
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

# A map file is drawn top row first, as it looks on the layout
proc read_map {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split [string trim $text] \n] {
        set rows [linsert $rows 0 $line]
    }
    return $rows
}

proc count_units {map symbol} {
    set count 0
    foreach row $map {
        foreach entry $row {
            if {$entry eq $symbol} {
                incr count
            }
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Tile grid
# ------------------------------------------------------------------------------

test tile_grid-1 {64 tiles make a square} {
    bukref::qarray::tile_grid 64
} {8 8}

test tile_grid-2 {12 tiles take the squarest grid} {
    bukref::qarray::tile_grid 12
} {3 4}

test tile_grid-3 {a prime count makes one row} {
    bukref::qarray::tile_grid 7
} {1 7}

test tile_grid-4 {M of zero is refused} -body {
    bukref::qarray::tile_grid 0
} -returnCodes error -result {M must be a whole number of at least 1, got '0'}

test tile_grid-5 {a fraction is refused} -body {
    bukref::qarray::tile_grid 2.5
} -returnCodes error -result {M must be a whole number of at least 1, got '2.5'}

# ------------------------------------------------------------------------------
# Placement map
# ------------------------------------------------------------------------------

foreach m {1 4 64} {
    test placement-q2-$m "Q2 at the centre of every tile, M = $m" -body {
        set map [bukref::qarray::placement_map $m]
        lassign [bukref::qarray::tile_grid $m] tile_rows tile_columns
        set misses {}
        for {set tile_y 0} {$tile_y < $tile_rows} {incr tile_y} {
            for {set tile_x 0} {$tile_x < $tile_columns} {incr tile_x} {
                set entry [lindex $map [expr {3 * $tile_y + 2}] [expr {3 * $tile_x + 2}]]
                if {$entry ne "2"} {
                    lappend misses "$tile_x,$tile_y"
                }
            }
        }
        list $misses [count_units $map 2] [count_units $map 1]
    } -result [list {} $m [expr {8 * $m}]]

    test placement-ring-$m "the dummy ring is complete, M = $m" -body {
        set map [bukref::qarray::placement_map $m]
        set height [llength $map]
        set width [llength [lindex $map 0]]
        set ring {}
        set y 0
        foreach row $map {
            set x 0
            foreach entry $row {
                if {$x == 0 || $y == 0 || $x == $width - 1 || $y == $height - 1} {
                    lappend ring $entry
                }
                incr x
            }
            incr y
        }
        list [llength $ring] [lsort -unique $ring] [count_units $map D]
    } -result [list [expr {2 * (3 * [lindex [bukref::qarray::tile_grid $m] 0] + 2) \
        + 2 * (3 * [lindex [bukref::qarray::tile_grid $m] 1] + 2) - 4}] D \
        [expr {2 * (3 * [lindex [bukref::qarray::tile_grid $m] 0] + 2) \
        + 2 * (3 * [lindex [bukref::qarray::tile_grid $m] 1] + 2) - 4}]]

    test placement-check-$m "the whole map check passes, M = $m" -body {
        bukref::qarray::check_map [bukref::qarray::placement_map $m] $m
    } -result {}
}

test placement-drawn {the generated map of one tile equals the drawn one} -body {
    expr {[bukref::qarray::placement_map 1] eq [read_map map_one_tile.txt]}
} -result 1

test check-ring {a broken dummy ring is refused} -body {
    bukref::qarray::check_map [read_map map_ring_broken.txt] 1
} -returnCodes error -result {the dummy ring is broken at unit (4, 2), which is 1}

test check-tile {a tile without Q2 at its centre is refused} -body {
    bukref::qarray::check_map [read_map map_q2_moved_left.txt] 1
} -returnCodes error -result {tile (0, 0) holds 2 at offset (-1, 0), expected 1}

# ------------------------------------------------------------------------------
# Centroid check
# ------------------------------------------------------------------------------
# Q2 moved one unit to either side: the centroids then differ with opposite
# signs, and both must be refused.

test centroid-1 {centroid of one kind of unit} -body {
    bukref::qarray::centroid [read_map map_q2_moved_left.txt] 2
} -result {1.0 2.0}

test centroid-2 {the centroids of one tile agree} -body {
    bukref::qarray::common_centroid [read_map map_one_tile.txt]
} -result {2.0 2.0}

test centroid-3 {Q2 left of Q1 is refused} -body {
    bukref::qarray::common_centroid [read_map map_q2_moved_left.txt]
} -returnCodes error -result {Q1 centroid (2.125, 2) and Q2 centroid (1, 2) differ}

test centroid-4 {Q2 right of Q1 is refused} -body {
    bukref::qarray::common_centroid [read_map map_q2_moved_right.txt]
} -returnCodes error -result {Q1 centroid (1.875, 2) and Q2 centroid (3, 2) differ}

test centroid-5 {a map with no Q2 is refused} -body {
    bukref::qarray::centroid [read_map map_one_tile.txt] 3
} -returnCodes error -result {the map holds no unit of kind 3}

# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------

foreach m {1 4 64} {
    test netlist-$m "8M Q1 and M Q2 units, each its own instance, M = $m" -body {
        set text [bukref::qarray::netlist $m "test"]
        set q1 [regexp -all -line {^XQ1_\d+ E1 E1 VSS VSS npn13G2 Nx=1$} $text]
        set q2 [regexp -all -line {^XQ2_\d+ E2 E2 VSS VSS npn13G2 Nx=1$} $text]
        set instances [regexp -all -line {^X} $text]
        set multipliers [regexp -all -nocase -line {^X.*\mm\s*=} $text]
        list $q1 $q2 $instances $multipliers
    } -result [list [expr {8 * $m}] $m [expr {9 * $m}] 0]
}

test netlist-ports {the subcircuit has the ports of the configuration} -body {
    regexp -inline -line {^\.subckt .*$} [bukref::qarray::netlist 4 "test"]
} -result {{.subckt bukref_qarray E1 E2 VSS}}

# ------------------------------------------------------------------------------
# Via cuts of the base-collector node
# ------------------------------------------------------------------------------
# Magic cuts a drawn via into 0.19 um squares, 0.22 um apart, inside a 5 nm
# border (the kit's GDS output style). Each active unit must get at least two
# Via1 cuts from its leaf and two Via2 cuts from the tiler.

proc via_cuts {side} {
    expr {max(0, int(floor(($side - 2 * 0.005 + 0.22) / (0.19 + 0.22) + 1e-9)))}
}

proc rect_cuts {rect} {
    lassign $rect x1 y1 x2 y2
    expr {[via_cuts [expr {$x2 - $x1}]] * [via_cuts [expr {$y2 - $y1}]]}
}

# Rectangles of one layer of a .mag file, in um
proc mag_rects {text layer} {
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        error "no magscale line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set inside [expr {$section eq $layer}]
        } elseif {[string match "use *" $line]} {
            set inside 0
        } elseif {$inside} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                error "unparsed line in $layer: '$line'"
            }
            lappend rects [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    if {[llength $rects] == 0} {
        error "no $layer rectangles"
    }
    return $rects
}

# The substrate tie's Via1 lies below the unit's origin, the base-collector node's above
proc path_via1_cuts {text} {
    set counts {}
    foreach rect [mag_rects $text via1] {
        if {[lindex $rect 1] > 0} {
            lappend counts [rect_cuts $rect]
        }
    }
    if {[llength $counts] == 0} {
        error "no Via1 above the origin"
    }
    return $counts
}

proc read_leaf {name} {
    set channel [open [file join $::root layout leaf $name.mag] r]
    set text [read $channel]
    close $channel
    return $text
}

test cuts-1 {a via side of 0.61 um holds two cuts, 0.60 um one} -body {
    list [via_cuts 0.61] [via_cuts 0.60]
} -result {2 1}

test cuts-2 {a via of one cut's size holds one, turned either way} -body {
    list [rect_cuts {0 0 0.61 0.2}] [rect_cuts {0 0 0.2 0.61}] [rect_cuts {0 0 0.2 0.2}]
} -result {2 2 1}

test cuts-leaf {every Via1 of the leaf's base-collector node holds two cuts or more} -body {
    set counts [path_via1_cuts [read_leaf bukref_npn]]
    expr {[tcl::mathfunc::min {*}$counts] >= 2}
} -result 1

test cuts-tiler {the tiler's Via2 holds two cuts or more on either track} -body {
    set y $bukref::tiler::via2_y
    set counts {}
    foreach x [list $bukref::tiler::via2_e1 $bukref::tiler::via2_e2] {
        lappend counts [rect_cuts [list [lindex $x 0] [lindex $y 0] [lindex $x 1] [lindex $y 1]]]
    }
    expr {[tcl::mathfunc::min {*}$counts] >= 2}
} -result 1

test cuts-one-cut {a leaf with a single-cut Via1 on the path is caught} -body {
    path_via1_cuts "magic\nmagscale 1 2\n<< via1 >>\nrect 240 300 280 340\nrect -600 -596 -560 -556\n<< end >>"
} -result 1

test cuts-no-via {a leaf without Via1 is refused} -body {
    path_via1_cuts "magic\nmagscale 1 2\n<< metal1 >>\nrect 160 300 360 380\n<< end >>"
} -returnCodes error -result {no via1 rectangles}

test cuts-garbled {a garbled rectangle is refused} -body {
    path_via1_cuts "magic\nmagscale 1 2\n<< via1 >>\nrect 240 300 280\n<< end >>"
} -returnCodes error -result {unparsed line in via1: 'rect 240 300 280'}

test cuts-no-scale {a leaf without its magscale line is refused} -body {
    path_via1_cuts "magic\n<< via1 >>\nrect 240 300 280 340\n<< end >>"
} -returnCodes error -result {no magscale line}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# A label of zero area gives no pin shape in the GDS, so the proc refuses it
# before any Magic command runs.

test pin-empty {a pin of no area is refused before Magic is called} -body {
    list [catch {bukref::tiler::pin E1 metal4 2.0 1.0 2.0 3.0 1} first] $first \
        [catch {bukref::tiler::pin E1 metal4 1.0 3.0 2.0 1.0 1} second] $second
} -result {1 {pin E1: empty rectangle (2.0, 1.0) (2.0, 3.0)} 1 {pin E1: empty rectangle (1.0, 3.0) (2.0, 1.0)}}

cleanupTests
