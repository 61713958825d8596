# ==============================================================================
# qarray.test              Tests of the npn array's placement and netlist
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

cleanupTests
