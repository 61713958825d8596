# ==============================================================================
# rules.test               Tests of the LU.b and wide-spacing checks
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set runs [file join $root build test rules]
file delete -force $runs
file mkdir $runs

set python [auto_execok python3]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set tech [file join $pdk ihp-sg13g2 libs.tech klayout tech]
set stream_map [file join $tech sg13g2.map]
set properties [file join $tech sg13g2.lyp]

# Exit status and output of a check. A python3 that cannot be started is an
# error, never a status, so a refusal test cannot pass without the tool.
proc run {script args} {
    set command [list {*}$::python [file join $::root checks $script.py] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return "[lindex $code 2] $output"
    }
    return "0 $output"
}

# Exit status and the count of the closing line
proc violations {script case map} {
    set result [run $script [file join $::runs $case.gds] $map]
    set status [lindex [split $result] 0]
    set last [lindex [split [string range $result [string length $status]+1 end] \n] end]
    if {![regexp "^$script: (\\d+) violations in \\S+\$" $last -> count]} {
        return "$status {no count in '$last'}"
    }
    return "$status $count"
}

proc write {name text} {
    set path [file join $::runs $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Tools and cases
# ------------------------------------------------------------------------------

set written [catch {exec {*}$python [file join $root tests cases rule_gds.py] $runs 2>@1} message]

test tools-1 {python3 with KLayout's module and the kit's layer files are present} -body {
    list [catch {exec {*}$python -c "import klayout.db"}] [file isfile $stream_map] [file isfile $properties]
} -result {0 1 1}

test cases-1 {the case layouts are written} -body {
    list $written $message
} -match glob -result {0 {rule_gds: * files in *}}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

foreach {case count description} {
    lu_axis_at          0 {an N+ edge 20.000 um from a tie passes}
    lu_axis_past        1 {an N+ edge 20.005 um from a tie fails}
    lu_diagonal_inside  0 {an N+ corner 19.990 um from a tie corner passes}
    lu_diagonal_past    1 {an N+ corner 20.004 um from a tie corner fails}
    lu_angle_inside     0 {an N+ corner 19.986 um away at 36.9 degrees passes}
    lu_angle_past       1 {an N+ corner 20.008 um away at 36.9 degrees fails}
    lu_part             1 {an N+ bar of which only part is too far fails}
    lu_no_tie           1 {N+ without any tie fails}
    lu_nwell            0 {N+ inside an n-well far from any tie passes}
    lu_nsd_block        0 {active under nSD block is no N+}
    lu_pplus_in_nwell   1 {p+ active inside an n-well is no tie}
    lu_near_left        0 {the nearer tie on the left counts}
    lu_near_right       0 {the nearer tie on the right counts}
    lu_between          0 {an N+ bar 20 um from two ties at its middle passes}
    lu_between_past     1 {an N+ bar 20.005 um from two ties at its middle fails}
    lu_npn13G2          0 {the kit's npn13G2 cell with its own tie ring passes}
} {
    test lu_b-$case $description -body [list violations lu_b $case $properties] \
        -result [list [expr {$count > 0}] $count]
}

test lu_b-marker-1 {the part too far is reported with its coordinates} -body {
    run lu_b [file join $runs lu_part.gds] $properties
} -result {1 LU.b at (21.000, 0.000)-(31.000, 1.000) um: N+ farther than 20 um from a substrate tie
lu_b: 1 violations in lu_part}

test lu_b-map-1 {the kit's stream map lacks the active layers and is refused} -body {
    run lu_b [file join $runs lu_part.gds] $stream_map
} -match glob -result {1 lu_b: Activ.drawing: not in the layer map *sg13g2.map}

# ------------------------------------------------------------------------------
# Wide spacing
# ------------------------------------------------------------------------------
# In each past case every value is one 5 nm step beyond its limit, and each
# other case takes one value back to the limit.

set variants {
    past     1 {fails with space, width and run one step past}
    space_at 0 {passes with the space at its limit}
    width_at 0 {passes with the width at its threshold}
    run_at   0 {passes with the run at its threshold}
}
foreach rule {m1_e m1_f m2_e m2_f m3_e m3_f m4_e m4_f m5_e m5_f tm2} {
    foreach {variant count description} $variants {
        test wide-${rule}_$variant "$rule $description" \
            -body [list violations wide_spacing ${rule}_$variant $stream_map] \
            -result [list [expr {$count > 0}] $count]
    }
}

foreach {case count description} {
    m1_e_below       1 {a neighbour below a horizontal wide line fails}
    m1_e_both_sides  2 {neighbours on both sides count twice}
    m1_e_wide_pair   1 {two wide lines too close count once}
    m2_e_notch       1 {a notch between two wide arms of one polygon fails}
} {
    test wide-$case $description -body [list violations wide_spacing $case $stream_map] \
        -result [list [expr {$count > 0}] $count]
}

test wide-marker-1 {a violation is reported with its rule and coordinates} -body {
    run wide_spacing [file join $runs m1_e_past.gds] $stream_map
} -match glob -result {1 M1.e at (0.305, *)-(0.520, *) um: space below 0.22 um beside a Metal1 line wider than 0.3 um
wide_spacing: 1 violations in m1_e_past}

test wide-map-1 {the kit's layer properties serve as well} -body {
    violations wide_spacing m1_e_past $properties
} -result {1 1}

test wide-map-2 {a map without Metal3 is refused} -body {
    set channel [open $stream_map r]
    set text [read $channel]
    close $channel
    regsub -all -line {^Metal3\s.*$} $text {} text
    run wide_spacing [file join $runs m1_e_past.gds] [write no_metal3.map $text]
} -match glob -result {1 wide_spacing: Metal3.drawing: not in the layer map *no_metal3.map}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

foreach script {lu_b wide_spacing} map [list $properties $stream_map] {
    test $script-refuse-1 {a missing GDS is refused} -body {
        run $script [file join $runs none.gds] $map
    } -match glob -result "1 $script: *none.gds: no such GDS"

    test $script-refuse-2 {a text file is refused} -body {
        run $script [file join $runs garbled.gds] $map
    } -match glob -result "1 $script: *garbled.gds: not a readable GDS (*)"

    test $script-refuse-3 {a truncated GDS is refused} -body {
        run $script [file join $runs truncated.gds] $map
    } -match glob -result "1 $script: *truncated.gds: not a readable GDS (*end-of-file*)"

    test $script-refuse-4 {two top cells are refused} -body {
        run $script [file join $runs two_tops.gds] $map
    } -match glob -result "1 $script: *two_tops.gds: 2 top cells, expected one"

    test $script-refuse-5 {a GDS without cells is refused} -body {
        run $script [file join $runs no_cell.gds] $map
    } -match glob -result "1 $script: *no_cell.gds: 0 top cells, expected one"

    test $script-refuse-6 {a missing layer map is refused} -body {
        run $script [file join $runs lu_part.gds] [file join $runs none.map]
    } -match glob -result "1 $script: *none.map: no such layer map"

    test $script-refuse-7 {a run without the layer map is refused} -body {
        run $script [file join $runs lu_part.gds]
    } -result "1 $script: usage: python3 checks/$script.py GDS LAYERS"

    # A layer number that is no number raises inside the script
    test $script-refuse-8 {an exception ends in a failure} -body {
        run $script [file join $runs lu_part.gds] [write garbled_$script.map "Metal1 NET 8x 0\n"]
    } -match glob -result "1 *ValueError: invalid literal for int()*"
}

cleanupTests
