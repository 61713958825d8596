# ==============================================================================
# pairs.tcl                Placement map of a matched MOS pair
# ==============================================================================
# A map is a list of rows, bottom row first, as in the npn array. Each entry is
# A or B (a single-finger unit of either device) or D (a dummy unit).

namespace eval bukref::pairs {
    namespace export pair_map check_map rows_for strings

    variable tolerance 1e-9
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

# Plain decimal digits only, because expr reads 010 as octal 8 and 0x4 as 4
proc bukref::pairs::whole {value} {
    regexp {^(0|[1-9][0-9]*)$} $value
}

proc bukref::pairs::check_count {count} {
    if {![whole $count] || $count < 4 || $count % 4 != 0} {
        error "count must be a multiple of 4 and at least 4, got '$count'"
    }
}

# Units per row of a pair of count units each in the given rows
proc bukref::pairs::columns {count rows} {
    check_count $count
    if {![whole $rows] || $rows < 2 || $rows % 2 != 0} {
        error "rows must be even and at least 2, got '$rows'"
    }
    set units [expr {2 * $count}]
    if {$units % $rows != 0} {
        error "the $units units of count $count do not divide into $rows rows"
    }

    # A row of an odd number of units leaves one device a unit ahead in every
    # row pair, and the y centroids then differ.
    set columns [expr {$units / $rows}]
    if {$columns % 2 != 0} {
        error "count $count in $rows rows gives rows of $columns units, which must be even"
    }
    return $columns
}

# ------------------------------------------------------------------------------
# Placement map
# ------------------------------------------------------------------------------
# Rows read ABBA and BAAB in turn from the bottom, so every row pair is
# symmetric in x and y, and one ring of dummy units closes the array.

proc bukref::pairs::pair_map {count rows} {
    set columns [columns $count $rows]
    set width  [expr {$columns + 2}]
    set height [expr {$rows + 2}]

    set map {}
    for {set y 0} {$y < $height} {incr y} {
        set pattern [expr {$y % 2 == 1 ? "ABBA" : "BAAB"}]
        set row {}
        for {set x 0} {$x < $width} {incr x} {
            if {$x == 0 || $y == 0 || $x == $width - 1 || $y == $height - 1} {
                lappend row D
            } else {
                lappend row [string index $pattern [expr {($x - 1) % 4}]]
            }
        }
        lappend map $row
    }
    return $map
}

# Rows top row first, one string each
proc bukref::pairs::strings {map} {
    lmap row [lreverse $map] {join $row ""}
}

# ------------------------------------------------------------------------------
# Check of a map
# ------------------------------------------------------------------------------

proc bukref::pairs::check_map {map count} {
    variable tolerance
    if {![whole $count] || $count < 1} {
        error "count must be a whole number of at least 1, got '$count'"
    }
    if {[llength $map] == 0} {
        error "the map is empty"
    }

    # Shape
    set height [llength $map]
    set width  [llength [lindex $map 0]]
    set y 0
    foreach row $map {
        if {[llength $row] != $width} {
            error "row $y of the map has [llength $row] units, row 0 has $width"
        }
        incr y
    }

    # Dummy ring and units
    set units(A) 0
    set units(B) 0
    set y 0
    foreach row $map {
        set x 0
        foreach entry $row {
            set edge [expr {$x == 0 || $y == 0 || $x == $width - 1 || $y == $height - 1}]
            if {$edge && $entry ne "D"} {
                error "the dummy ring is broken at unit ($x, $y), which is $entry"
            }
            if {!$edge} {
                if {$entry ni {A B}} {
                    error "unit ($x, $y) inside the ring is '$entry', not A or B"
                }
                incr units($entry)
            }
            incr x
        }
        incr y
    }
    foreach device {A B} {
        if {$units($device) != $count} {
            error "the map holds $units($device) units of $device, expected $count"
        }
    }

    # Common centroid
    lassign [bukref::qarray::centroid $map A] a_x a_y
    lassign [bukref::qarray::centroid $map B] b_x b_y
    if {abs($a_x - $b_x) > $tolerance || abs($a_y - $b_y) > $tolerance} {
        error [format "A centroid (%g, %g) and B centroid (%g, %g) differ" \
            $a_x $a_y $b_x $b_y]
    }
    return
}

# ------------------------------------------------------------------------------
# Number of rows
# ------------------------------------------------------------------------------
# The squarest array of units unit_width x unit_height. The distance from
# square is max(ratio, 1/ratio), so that 2:1 and 1:2 count alike.

proc bukref::pairs::rows_for {count unit_width unit_height} {
    variable tolerance
    check_count $count
    foreach {name value} [list "unit width" $unit_width "unit height" $unit_height] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "$name must be a positive number, got '$value'"
        }
    }

    # Count 4 and 8
    if {$count <= 8} {
        return 2
    }

    set best_rows     0
    set best_distance 0.0
    set units [expr {2 * $count}]
    for {set rows 2} {$rows <= $units} {incr rows 2} {
        if {$units % $rows != 0 || ($units / $rows) % 2 != 0} {
            continue
        }
        set columns [expr {$units / $rows}]
        set ratio [expr {double($columns * $unit_width) / ($rows * $unit_height)}]
        set distance [expr {max($ratio, 1.0 / $ratio)}]

        # Fewer rows win a tie, within the rounding of the ratio
        if {$best_rows == 0 || $distance < $best_distance * (1.0 - $tolerance)} {
            set best_rows     $rows
            set best_distance $distance
        }
    }
    return $best_rows
}
