# ==============================================================================
# pairs.test               Tests of the matched MOS pair's placement map
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

# A map file is drawn top row first, as it looks on the layout
proc read_pair_map {name} {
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
# Placement map
# ------------------------------------------------------------------------------

test pair_map-4 {count 4 in two rows} -body {
    bukref::pairs::strings [bukref::pairs::pair_map 4 2]
} -result {DDDDDD DBAABD DABBAD DDDDDD}

test pair_map-8 {count 8 in two rows} -body {
    bukref::pairs::strings [bukref::pairs::pair_map 8 2]
} -result {DDDDDDDDDD DBAABBAABD DABBAABBAD DDDDDDDDDD}

test pair_map-16-2 {count 16 in two rows} -body {
    bukref::pairs::strings [bukref::pairs::pair_map 16 2]
} -result {DDDDDDDDDDDDDDDDDD DBAABBAABBAABBAABD DABBAABBAABBAABBAD DDDDDDDDDDDDDDDDDD}

test pair_map-16-4 {count 16 in four rows} -body {
    bukref::pairs::strings [bukref::pairs::pair_map 16 4]
} -result {DDDDDDDDDD DBAABBAABD DABBAABBAD DBAABBAABD DABBAABBAD DDDDDDDDDD}

test pair_map-12-4 {count 12 in four rows of six, not whole ABBA groups} -body {
    bukref::pairs::strings [bukref::pairs::pair_map 12 4]
} -result {DDDDDDDD DBAABBAD DABBAABD DBAABBAD DABBAABD DDDDDDDD}

foreach {count rows} {4 2 8 2 16 2 16 4 12 4 12 6} {
    test pair_map-check-$count-$rows "count $count in $rows rows passes the check" -body {
        set map [bukref::pairs::pair_map $count $rows]
        list [bukref::pairs::check_map $map $count] \
            [count_units $map A] [count_units $map B] \
            [expr {[bukref::qarray::centroid $map A] eq [bukref::qarray::centroid $map B]}]
    } -result [list {} $count $count 1]
}

test pair_map-count-6 {a count that is no multiple of 4 is refused} -body {
    bukref::pairs::pair_map 6 2
} -returnCodes error -result {count must be a multiple of 4 and at least 4, got '6'}

test pair_map-count-0 {count 0 is refused} -body {
    bukref::pairs::pair_map 0 2
} -returnCodes error -result {count must be a multiple of 4 and at least 4, got '0'}

test pair_map-count-negative {count -4 is refused} -body {
    bukref::pairs::pair_map -4 2
} -returnCodes error -result {count must be a multiple of 4 and at least 4, got '-4'}

test pair_map-count-fraction {a fractional count is refused} -body {
    bukref::pairs::pair_map 2.5 2
} -returnCodes error -result {count must be a multiple of 4 and at least 4, got '2.5'}

test pair_map-count-octal {a count with a leading zero is refused} -body {
    bukref::pairs::pair_map 010 2
} -returnCodes error -result {count must be a multiple of 4 and at least 4, got '010'}

test pair_map-count-hex {a hexadecimal count is refused} -body {
    bukref::pairs::pair_map 0x4 2
} -returnCodes error -result {count must be a multiple of 4 and at least 4, got '0x4'}

test pair_map-rows-3 {an odd number of rows is refused} -body {
    bukref::pairs::pair_map 12 3
} -returnCodes error -result {rows must be even and at least 2, got '3'}

test pair_map-rows-0 {zero rows are refused} -body {
    bukref::pairs::pair_map 4 0
} -returnCodes error -result {rows must be even and at least 2, got '0'}

test pair_map-rows-garbled {garbled rows are refused} -body {
    bukref::pairs::pair_map 4 two
} -returnCodes error -result {rows must be even and at least 2, got 'two'}

test pair_map-divide {a count that does not divide into the rows is refused} -body {
    bukref::pairs::pair_map 4 6
} -returnCodes error -result {the 8 units of count 4 do not divide into 6 rows}

# Rows of an odd length leave the y centroids apart
test pair_map-odd-row {rows of an odd number of units are refused} -body {
    bukref::pairs::pair_map 12 8
} -returnCodes error -result {count 12 in 8 rows gives rows of 3 units, which must be even}

# ------------------------------------------------------------------------------
# Check of a map
# ------------------------------------------------------------------------------
# The cases are the map of count 4 in two rows with one fault each. A swapped
# pair moves the A and B centroids apart by half a pitch per unit of distance.

test check-drawn {the drawn map of count 4 equals the generated one} -body {
    set map [read_pair_map pair_four.txt]
    list [expr {$map eq [bukref::pairs::pair_map 4 2]}] [bukref::pairs::check_map $map 4]
} -result {1 {}}

test check-swap-right {A swapped to the right of B is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_swap_right.txt] 4
} -returnCodes error -result {A centroid (3, 1.5) and B centroid (2, 1.5) differ}

test check-swap-left {A swapped to the left of B is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_swap_left.txt] 4
} -returnCodes error -result {A centroid (2, 1.5) and B centroid (3, 1.5) differ}

test check-swap-up {A swapped above B is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_swap_up.txt] 4
} -returnCodes error -result {A centroid (2.5, 1.75) and B centroid (2.5, 1.25) differ}

test check-swap-down {A swapped below B is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_swap_down.txt] 4
} -returnCodes error -result {A centroid (2.5, 1.25) and B centroid (2.5, 1.75) differ}

# No single A-B swap can keep the centroid, so the case swaps both ends of
# the bottom row with their neighbours, mirrored about the centre line.
test check-swap-kept {two mirrored swaps keep the centroid and pass} -body {
    set map [read_pair_map pair_swap_kept.txt]
    list [bukref::pairs::check_map $map 4] [bukref::pairs::strings $map]
} -result {{} {DDDDDD DBAABD DBAABD DDDDDD}}

test check-ring-bottom {a unit in the bottom dummy row is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_ring_bottom.txt] 4
} -returnCodes error -result {the dummy ring is broken at unit (2, 0), which is A}

test check-ring-top {a unit in the top dummy row is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_ring_top.txt] 4
} -returnCodes error -result {the dummy ring is broken at unit (3, 3), which is B}

test check-ring-left {a unit at the left end of a row is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_ring_left.txt] 4
} -returnCodes error -result {the dummy ring is broken at unit (0, 1), which is A}

test check-ring-right {a unit at the right end of a row is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_ring_right.txt] 4
} -returnCodes error -result {the dummy ring is broken at unit (5, 2), which is B}

test check-unknown {an unknown letter is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_unknown.txt] 4
} -returnCodes error -result {unit (3, 1) inside the ring is 'C', not A or B}

test check-dummy-inside {a dummy inside the ring is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_dummy_inside.txt] 4
} -returnCodes error -result {unit (2, 2) inside the ring is 'D', not A or B}

test check-row-long {a row longer than the others is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_row_long.txt] 4
} -returnCodes error -result {row 2 of the map has 7 units, row 0 has 6}

test check-row-short {a row shorter than the others is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_row_short.txt] 4
} -returnCodes error -result {row 1 of the map has 5 units, row 0 has 6}

test check-a-extra {one A too many is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_a_extra.txt] 4
} -returnCodes error -result {the map holds 5 units of A, expected 4}

test check-a-short {one A too few is refused} -body {
    bukref::pairs::check_map [read_pair_map pair_a_short.txt] 4
} -returnCodes error -result {the map holds 3 units of A, expected 4}

test check-count {a right map against another count is refused} -body {
    bukref::pairs::check_map [bukref::pairs::pair_map 4 2] 8
} -returnCodes error -result {the map holds 4 units of A, expected 8}

test check-count-garbled {a garbled count is refused} -body {
    bukref::pairs::check_map [bukref::pairs::pair_map 4 2] four
} -returnCodes error -result {count must be a whole number of at least 1, got 'four'}

test check-empty {an empty map is refused} -body {
    bukref::pairs::check_map {} 4
} -returnCodes error -result {the map is empty}

# ------------------------------------------------------------------------------
# Number of rows
# ------------------------------------------------------------------------------
# Count 16 offers 2, 4, 8 and 16 rows (32 rows would be one unit wide). Units
# of 1 x 5 give ratios 1.6 and 0.4 in 2 and 4 rows, units of 1 x 1.5 give
# 1.33 in 4 rows and 0.33 in 8 rows.

test rows_for-2 {tall units keep two rows} -body {
    bukref::pairs::rows_for 16 1 5
} -result 2

test rows_for-4 {near-square units take four rows} -body {
    bukref::pairs::rows_for 16 1 1.5
} -result 4

test rows_for-tie {2:1 in two rows and 1:2 in four tie, fewer rows win} -body {
    bukref::pairs::rows_for 16 0.3 1.2
} -result 2

test rows_for-tie-rounded {a tie that rounding tips toward more rows still goes to fewer} -body {
    set distance_4 [expr {1.0 * 6 * 0.3 / (4 * 0.3)}]
    set distance_6 [expr {1.0 / (1.0 * 4 * 0.3 / (6 * 0.3))}]
    list [expr {$distance_6 < $distance_4}] [bukref::pairs::rows_for 12 0.3 0.3] \
        [bukref::pairs::rows_for 12 0.1 0.1]
} -result {1 4 4}

test rows_for-near-tie {just off the tie, the nearer side wins either way} -body {
    list [bukref::pairs::rows_for 16 0.3 1.2001] [bukref::pairs::rows_for 16 0.3 1.1999]
} -result {2 4}

test rows_for-small {counts 4 and 8 stay in two rows whatever the unit} -body {
    list [bukref::pairs::rows_for 4 10 1] [bukref::pairs::rows_for 4 1 10] \
        [bukref::pairs::rows_for 8 1 1] [bukref::pairs::rows_for 8 10 1]
} -result {2 2 2 2}

test rows_for-maps {every choice gives a map that passes the check} -body {
    set failures {}
    foreach count {4 8 12 16 20 24 32 48 64} {
        foreach {width height} {1 1 1 5 5 1 0.3 1.2 2.6 0.9} {
            set rows [bukref::pairs::rows_for $count $width $height]
            if {[catch {bukref::pairs::check_map [bukref::pairs::pair_map $count $rows] $count} message]} {
                lappend failures "$count $width $height: $message"
            }
        }
    }
    set failures
} -result {}

test rows_for-count {a count that is no multiple of 4 is refused} -body {
    bukref::pairs::rows_for 6 1 1
} -returnCodes error -result {count must be a multiple of 4 and at least 4, got '6'}

test rows_for-width {a unit width of zero is refused} -body {
    bukref::pairs::rows_for 16 0 1
} -returnCodes error -result {unit width must be a positive number, got '0'}

test rows_for-height {a negative unit height is refused} -body {
    bukref::pairs::rows_for 16 1 -1
} -returnCodes error -result {unit height must be a positive number, got '-1'}

test rows_for-garbled {a garbled unit width is refused} -body {
    bukref::pairs::rows_for 16 wide 1
} -returnCodes error -result {unit width must be a positive number, got 'wide'}

test rows_for-infinite {an infinite or undefined unit size is refused} -body {
    list [catch {bukref::pairs::rows_for 16 Inf 1} first] $first \
        [catch {bukref::pairs::rows_for 16 1 NaN} second] $second
} -result {1 {unit width must be a positive number, got 'Inf'} 1 {unit height must be a positive number, got 'NaN'}}

cleanupTests
