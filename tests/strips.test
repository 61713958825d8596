# ==============================================================================
# strips.test              Tests of the resistor tiler in Magic
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set folder  [file join $root build test strips]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Runs Magic on a script in the test folder; returns what it printed
proc magic_run {name body} {
    file mkdir $::folder
    set script [file join $::folder $name.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        [list lappend auto_path [file join $::root tcl]] \
        [list package require bukref] \
        [list addpath [file join $::root layout leaf]] \
        $body {quit -noprompt}] \n]
    close $channel
    set output [exec -ignorestderr magic -dnull -noconsole -rcfile $::magicrc $script 2>@1]
    return [lmap line [split $output \n] {
        if {![string match "RESULT *" $line]} continue
        string range $line 7 end
    }]
}

proc boxes {gds layer} {
    set lines [exec klayout -b -r [file join $::root tests gds_boxes.py] -rd gds=$gds -rd layer=$layer]
    return [split [string trim $lines] \n]
}

# ------------------------------------------------------------------------------
# Strip cells
# ------------------------------------------------------------------------------

test strip-1 {the body of a stretched rppd strip and an unstretched rsil strip} -body {
    set gds [file join $folder strip.gds]
    magic_run strip [join [list \
        {load strip_top} \
        {set rppd [bukref::strips::strip_cell rppd 10.25]} \
        {set rsil [bukref::strips::strip_cell rsil 2.0]} \
        {load strip_top} \
        {getcell $rppd child 0 0 parent 0um 0um} \
        {getcell $rsil child 0 0 parent 5um 0um} \
        [list gds write $gds]] \n]
    set found {}
    foreach line [boxes $gds 128/0] {
        lassign $line cell x1 y1 x2 y2
        lappend found $cell [format %.3f [expr {$y2 - $y1}]] [format %.3f [expr {$x2 - $x1}]]
    }
    lsort -stride 3 $found
} -result {bukref_rppd_10p250 10.250 1.000 bukref_rsil_2p000 2.000 1.000}

test strip-2 {a strip shorter than the leaf and an unknown type are refused} -body {
    magic_run refused [join [list \
        {puts "RESULT [catch {bukref::strips::strip_cell rppd 1.99} message] $message"} \
        {puts "RESULT [catch {bukref::strips::strip_cell rhigh 10} message] $message"}] \n]
} -result {{1 a rppd strip of 1.99 um is shorter than the leaf's 2.0 um} {1 no leaf strip for resistor type 'rhigh'}}

# ------------------------------------------------------------------------------
# A small row and its EXTBlock
# ------------------------------------------------------------------------------
# R1 of two rppd strips between A and B, dummies at both ends; the ring's
# pSD must stay free of EXTBlock. A and B share the top track and leave at
# either side, R1_1 takes the bottom one, so the cell is 4 pitches of 2 um,
# two gaps of 1 um and two ring widths of 0.8 um wide (11.6 um), and twice
# 3 + 1 + 0.75 + 0.25 + 1 + 0.8 um high (13.6 um).

set row {{D rppd 6.0} {R1 rppd 6.0} {R1 rppd 6.0} {D rppd 6.0}}

test row-1 {the strips and dummies of a row, EXTBlock over every rppd strip only} -body {
    set gds [file join $folder row.gds]
    set nets [bukref::resistors::strip_nets $row {R1 {A B}}]
    set size [magic_run row [join [list \
        [list set size [list bukref::strips::row_array small_row $row $nets {A B VSS}]] \
        {puts "RESULT [dict get [eval $size] size]"} \
        [list gds write $gds]] \n]]
    exec klayout -b -r [file join $root layout extblock.py] -rd gds=$gds
    set cells [lmap line [boxes $gds 128/0] {lindex $line 0}]
    set blocks [lmap line [boxes $gds 111/0] {lindex $line 0}]
    list [lmap value {*}$size {format %.2f $value}] [lsort $cells] [lsort $blocks]
} -result {{11.60 13.60} bukref_rppd_6p000 bukref_rppd_6p000}

test row-2 {a GDS without rppd gets no EXTBlock, and a missing GDS fails} -body {
    set gds [file join $folder rsil_only.gds]
    magic_run rsil_only [join [list \
        {load rsil_only} \
        {getcell [bukref::strips::strip_cell rsil 3.0] child 0 0 parent 0um 0um} \
        [list gds write $gds]] \n]
    set output [exec klayout -b -r [file join $root layout extblock.py] -rd gds=$gds]
    set missing [catch {exec klayout -b -r [file join $root layout extblock.py] \
        -rd gds=[file join $folder absent.gds]}]
    list $output $missing
} -match glob -result {{extblock: added in 0 cells of *rsil_only.gds} 1}

# The same row with B sensed at the left and A leaving through the top of
# the ring. Both share the first top row, the side tap takes the second and
# the edge tap the third, so the top of the ring is 4.75 + 2 + 0.25 + 1 um
# inside and 8.8 um outside, and A's stub stands 1 um right of R1's first
# strip at 2 um.

test row-3 {a tap at a side and a tap through the ring, each a pin of its port} -body {
    set nets [bukref::resistors::strip_nets $row {R1 {A B}}]
    set lines [magic_run taps [join [list \
        [list set drawn [list bukref::strips::row_array tap_row $row $nets {A B VSS} "" \
            {taps {{A R1 edge A/join} {B R1 left B/sense}}}]] \
        {set drawn [eval $drawn]} \
        {puts "RESULT [dict get $drawn box]"} \
        {foreach pin [dict get $drawn pins] {puts "RESULT $pin"}}] \n]]
    lmap line $lines {
        lmap word $line {
            if {[string is double -strict $word]} {
                format %.2f $word
            } else {
                set word
            }
        }
    }
} -result {{-2.80 -6.80 8.80 8.80} {A metal2 -2.80 4.50 -1.80 5.00} {A/join metal2 2.75 7.80 3.25 8.80} {B metal2 7.80 4.50 8.80 5.00} {B/sense metal2 -2.80 5.50 -1.80 6.00} {VSS metal1 -2.80 -0.50 -2.00 0.50}}

cleanupTests
