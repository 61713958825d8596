# ==============================================================================
# npn_paths.test           Tests of the npn path estimate
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set runs [file join $root build test npn_paths]
file delete -force $runs
file mkdir $runs

set python [auto_execok python3]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set properties [file join $pdk ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set rules [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]

# Exit status and output of the estimate. A python3 that cannot be started is
# an error, never a status, so a refusal test cannot pass without the tool.
proc run {args} {
    set command [list {*}$::python [file join $::root layout npn_paths.py] {*}$args]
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

# Exit status and output of a case with the kit's files, run once
proc estimate {case} {
    if {![info exists ::estimates($case)]} {
        set ::estimates($case) [run [file join $::runs $case.gds] $::properties $::rules]
    }
    return $::estimates($case)
}

# Exit status and one figure of a case
proc figure {case kind name} {
    set result [estimate $case]
    if {![regexp -line "^(?:\\d+ )?$kind +$name +(\\S+)\$" $result -> value]} {
        return "[lindex $result 0] {no $kind $name}"
    }
    return "[lindex $result 0] $value"
}

# 1 if a figure lies within a share of its hand value
proc within {value expected share} {
    expr {abs($value - $expected) <= $share * $expected}
}

proc write {name text} {
    set path [file join $::runs $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Tools and cases
# ------------------------------------------------------------------------------

set written [catch {exec {*}$python [file join $root tests cases npn_paths_gds.py] $runs 2>@1} message]

test tools-1 {python3 with KLayout's modules and NumPy, and the kit's files, are present} -body {
    list [catch {exec {*}$python -c "import klayout.db, klayout.pex, numpy"}] \
        [file isfile $properties] [file isfile $rules]
} -result {0 1 1}

test cases-1 {the case layouts are written} -body {
    list $written $message
} -match glob -result {0 {npn_paths_gds: * files in *}}

# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------
# Case "hand" has L = 60 um and Metal2 runs of 100 um (E1), 50 um (E2) and
# 20 um (NQ), each between two Via1 cuts. Metal1 is 0.110 and Metal2 0.088 ohm
# a square, a Via1 cut 9 ohm and a Cont cut 15 ohm.
#
#   join E1    2 * 9 + 100 * 0.088  = 26.800 ohm   script 26.800
#   join E2    2 * 9 +  50 * 0.088  = 22.400 ohm   script 22.416
#   join NQ    2 * 9 +  20 * 0.088  = 19.760 ohm   script 19.760
#   head E1    15 / 3 cuts          =  5.000 ohm   script  5.000
#   head E2    15 / 2 cuts          =  7.500 ohm   script  7.500
#   head NQ    15 / 3 cuts          =  5.000 ohm   script  5.000
#   return     60 * 0.110 / 2 bars  =  3.300 ohm   script  3.286
#
# E2's two cuts sit 0.17 um either side of its Via1, which adds 0.016 ohm of
# Metal1. The return comes out 0.4 % low because the bars of Q3 and Q4 widen
# the Metal1 around the pin, and without them it is 3.300 ohm. Case "swapped"
# trades the runs of E1 and E2.

foreach {case kind name hand description} {
    hand    join   E1   26.800 {E1's join is two Via1 cuts and 100 squares of Metal2}
    hand    join   E2   22.400 {E2's join is two Via1 cuts and 50 squares of Metal2}
    hand    join   NQ   19.760 {the bias net's join is two Via1 cuts and 20 squares of Metal2}
    hand    head   E1    5.000 {E1's head is three Cont cuts in parallel}
    hand    head   E2    7.500 {E2's head is two Cont cuts in parallel}
    hand    head   NQ    5.000 {the bias net's head is three Cont cuts in parallel}
    hand    return VSS   3.300 {the return is two bars of 60 squares of Metal1 in parallel}
    swapped join   E1   22.400 {with the runs swapped, E1's join is the shorter}
    swapped join   E2   26.800 {with the runs swapped, E2's join is the longer}
    swapped head   E2    7.500 {with the runs swapped, E2's head keeps its two cuts}
} {
    test $case-$kind-$name $description -body {
        lassign [figure $case $kind $name] status value
        list $status [within $value $hand 0.03]
    } -result {0 1}
}

test hand-output-1 {a run prints the seven figures in order and nothing else} -body {
    estimate hand
} -match regexp -result {^0 join   E1   \d+\.\d{3}
head   E1   \d+\.\d{3}
join   E2   \d+\.\d{3}
head   E2   \d+\.\d{3}
join   NQ   \d+\.\d{3}
head   NQ   \d+\.\d{3}
return VSS  \d+\.\d{3}$}

test hand-order-1 {the longer run lands on E1, then on E2 once swapped} -body {
    list [expr {[lindex [figure hand join E1] 1] > [lindex [figure hand join E2] 1]}] \
        [expr {[lindex [figure swapped join E2] 1] > [lindex [figure swapped join E1] 1]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Return limit
# ------------------------------------------------------------------------------
# L = 90 um gives 90 * 0.110 / 2 = 4.950 ohm and L = 91.82 um gives 5.050 ohm.
# The script gives 4.936 and 5.036 ohm.

test limit-inside-1 {a return of 4.95 ohm passes} -body {
    lassign [figure limit_inside return VSS] status value
    list $status [within $value 4.95 0.01] [expr {$value <= 5.0}]
} -result {0 1 1}

set held {}
foreach {kind name} {join E1 head E1 join E2 head E2 join NQ head NQ} {
    lappend held "$kind $name \\d+\\.\\d{3}"
}
test limit-past-1 {a return of 5.05 ohm fails and gives every figure in its message} -body {
    estimate limit_past
} -match regexp -result "^1 npn_paths: the core's return is (5\\.0\\d\\d) ohm, over 5 ohm\
    \\([join $held {, }], return VSS \\1\\)\$"

test limit-past-2 {the return past the limit is within 1 % of its hand figure} -body {
    regexp {return is (\S+) ohm} [estimate limit_past] -> value
    within $value 5.05 0.01
} -result 1

# ------------------------------------------------------------------------------
# Refused layouts
# ------------------------------------------------------------------------------

foreach {case message description} {
    no_e2_units {no npn13G2 units on E2}
        {a layout without units on E2 is refused}
    no_head     {E1: no resistor head on the net of the npn13G2 units}
        {a unit net without a resistor head is refused}
    no_top_pin  {no VSS pin label in the top cell}
        {a VSS label only in a sub-cell is no pin of the top cell}
    zero_length {E1: the terminals touch at (0.000, 0.920), a path of zero length}
        {a resistor head on the units' own Metal1 is a path of zero length}
    apart       {the core's emitters are not connected to the VSS pin of the top cell}
        {a VSS pin apart from the emitters' net is refused}
    e1_open     {E1: the npn13G2 units are not connected to the resistor head labelled E1}
        {an E1 cut in two between its units and its head is refused}
} {
    test refuse-$case $description -body [list estimate $case] -result "1 npn_paths: $message"
}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test refuse-usage-1 {a run without the extraction rules is refused} -body {
    run [file join $runs hand.gds] $properties
} -result "1 npn_paths: usage: python3 layout/npn_paths.py GDS LAYERS TECH"

test refuse-gds-1 {a missing GDS is refused} -body {
    run [file join $runs none.gds] $properties $rules
} -match glob -result "1 npn_paths: *none.gds: no such GDS"

test refuse-gds-2 {a text file is refused} -body {
    run [file join $runs garbled.gds] $properties $rules
} -match glob -result "1 npn_paths: *garbled.gds: not a readable GDS (*)"

test refuse-gds-3 {two top cells are refused} -body {
    run [file join $runs two_tops.gds] $properties $rules
} -match glob -result "1 npn_paths: *two_tops.gds: 2 top cells, expected one"

test refuse-layers-1 {layer properties without EmWind are refused} -body {
    set text [string map {<name>EmWind.drawing</name> <name>EmWind.none</name>} [slurp $properties]]
    run [file join $runs hand.gds] [write no_emwind.lyp $text] $rules
} -match glob -result "1 npn_paths: EmWind.drawing: not in the layer map *no_emwind.lyp"

test refuse-tech-1 {missing extraction rules are refused} -body {
    run [file join $runs hand.gds] $properties [file join $runs none.tech]
} -match glob -result "1 npn_paths: *none.tech: no such extraction rules"

# Only the first contact pc line lies in the default variant, so the ones of
# the corner variants further down must not stand in for it
test refuse-tech-2 {rules without a poly contact in the default variant are refused} -body {
    set text [slurp $rules]
    regsub -line {^\s*contact\s+pc\s+\S+\s*$} $text {} text
    run [file join $runs hand.gds] $properties [write no_pc.tech $text]
} -match glob -result "1 npn_paths: *no_pc.tech: no contact pc in the first extraction style"

test refuse-tech-3 {a sheet resistance that is no number is refused} -body {
    set text [slurp $rules]
    regsub {resist \(allm2\)/metal2\s+88} $text {resist (allm2)/metal2 8x8} text
    run [file join $runs hand.gds] $properties [write garbled.tech $text]
} -match glob -result "1 npn_paths: *garbled.tech line *: '8x8' is no resistance"

cleanupTests
