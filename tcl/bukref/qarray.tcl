# ==============================================================================
# qarray.tcl               Placement and netlist of the npn array
# ==============================================================================
# A placement map is a list of rows, bottom row first. Each entry is 1 (a Q1
# unit), 2 (a Q2 unit) or D (a dummy unit).

namespace eval bukref::qarray {
    namespace export tile_grid placement_map centroid common_centroid \
        check_map netlist
}

# ------------------------------------------------------------------------------
# Tile grid
# ------------------------------------------------------------------------------
# M tiles in rows x columns, as near square as M allows, with no empty slot.

proc bukref::qarray::tile_grid {m} {
    if {![string is entier -strict $m] || $m < 1} {
        error "M must be a whole number of at least 1, got '$m'"
    }
    set rows [expr {int(sqrt($m))}]
    while {$m % $rows != 0} {
        incr rows -1
    }
    return [list $rows [expr {$m / $rows}]]
}

# ------------------------------------------------------------------------------
# Placement map
# ------------------------------------------------------------------------------
# Every tile is 3 x 3 units with Q2 at its centre and Q1 around it, and one
# ring of dummy units closes the array.

proc bukref::qarray::placement_map {m} {
    lassign [tile_grid $m] tile_rows tile_columns
    set width  [expr {3 * $tile_columns + 2}]
    set height [expr {3 * $tile_rows + 2}]

    set map {}
    for {set y 0} {$y < $height} {incr y} {
        set row {}
        for {set x 0} {$x < $width} {incr x} {
            if {$x == 0 || $y == 0 || $x == $width - 1 || $y == $height - 1} {
                lappend row D
            } elseif {($x - 1) % 3 == 1 && ($y - 1) % 3 == 1} {
                lappend row 2
            } else {
                lappend row 1
            }
        }
        lappend map $row
    }
    return $map
}

# ------------------------------------------------------------------------------
# Checks of a map
# ------------------------------------------------------------------------------

# Centroid of one kind of unit, in unit pitches
proc bukref::qarray::centroid {map symbol} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set y 0
    foreach row $map {
        set x 0
        foreach entry $row {
            if {$entry eq $symbol} {
                incr count
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
            }
            incr x
        }
        incr y
    }
    if {$count == 0} {
        error "the map holds no unit of kind $symbol"
    }
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# The Q1 and Q2 groups must share one centroid
proc bukref::qarray::common_centroid {map} {
    lassign [centroid $map 1] x1 y1
    lassign [centroid $map 2] x2 y2
    set tolerance 1e-9
    if {abs($x1 - $x2) > $tolerance || abs($y1 - $y2) > $tolerance} {
        error [format "Q1 centroid (%g, %g) and Q2 centroid (%g, %g) differ" \
            $x1 $y1 $x2 $y2]
    }
    return [list $x1 $y1]
}

# Whole check of a map against M: shape, dummy ring, tiles and centroid
proc bukref::qarray::check_map {map m} {
    lassign [tile_grid $m] tile_rows tile_columns
    set width  [expr {3 * $tile_columns + 2}]
    set height [expr {3 * $tile_rows + 2}]
    if {[llength $map] != $height} {
        error "the map has [llength $map] rows, expected $height"
    }

    set y 0
    foreach row $map {
        if {[llength $row] != $width} {
            error "row $y of the map has [llength $row] units, expected $width"
        }
        set x 0
        foreach entry $row {
            set edge [expr {$x == 0 || $y == 0 || $x == $width - 1 || $y == $height - 1}]
            if {$edge && $entry ne "D"} {
                error "the dummy ring is broken at unit ($x, $y), which is $entry"
            }
            if {!$edge && $entry ni {1 2}} {
                error "unit ($x, $y) inside the ring is '$entry', not Q1 or Q2"
            }
            incr x
        }
        incr y
    }

    # Q2 at the centre of every tile, Q1 around it
    for {set tile_y 0} {$tile_y < $tile_rows} {incr tile_y} {
        for {set tile_x 0} {$tile_x < $tile_columns} {incr tile_x} {
            set centre_x [expr {3 * $tile_x + 2}]
            set centre_y [expr {3 * $tile_y + 2}]
            for {set dy -1} {$dy <= 1} {incr dy} {
                for {set dx -1} {$dx <= 1} {incr dx} {
                    set entry [lindex $map [expr {$centre_y + $dy}] [expr {$centre_x + $dx}]]
                    set expected [expr {$dx == 0 && $dy == 0 ? 2 : 1}]
                    if {$entry ne $expected} {
                        error "tile ($tile_x, $tile_y) holds $entry at offset ($dx, $dy), expected $expected"
                    }
                }
            }
        }
    }

    common_centroid $map
    return
}

# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------
# Every unit is its own instance, because ngspice can drop an m= on a
# subcircuit without a word. The dummies are left out: their terminals all sit
# on VSS, so they carry no current and the comparison drops them.

proc bukref::qarray::netlist {m command} {
    set map [placement_map $m]
    check_map $map $m

    set lines {}
    lappend lines "* [string repeat = 78]"
    lappend lines [format "* %-24s %s" bukref_qarray.spice "npn array of the 1:8 pair, M = $m"]
    lappend lines "* [string repeat = 78]"
    lappend lines "* Generated by `$command`. Do not edit."
    lappend lines ""
    lappend lines ".subckt bukref_qarray E1 E2 VSS"

    set count(1) 0
    set count(2) 0
    foreach row $map {
        foreach entry $row {
            if {$entry eq "D"} {
                continue
            }
            incr count($entry)
            set node [expr {$entry == 1 ? "E1" : "E2"}]
            lappend lines "XQ${entry}_$count($entry) $node $node VSS VSS npn13G2 Nx=1"
        }
    }

    lappend lines ".ends bukref_qarray"
    return "[join $lines \n]\n"
}
