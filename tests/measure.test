# ==============================================================================
# measure.test             Tests of the tc bench figures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set runs [file join $root build test measure]
set figure_names {vref_27c tc_box_ppm vmax vmin temp_vmax temp_vmin model_err_mv regulation_misses}
set box_names    {vref_27c tc_box_ppm vmax vmin temp_vmax temp_vmin}

proc case {name} {
    return [file join $::root tests cases $name]
}

# Run folder as the bench leaves it, with either half left out when ""
proc run_folder {name hot cold} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    if {$hot ne ""} {
        file copy [case $hot] [file join $folder tc_hot.txt]
    }
    if {$cold ne ""} {
        file copy [case $cold] [file join $folder tc_cold.txt]
    }
    return $folder
}

# Runs a command and returns its exit code, output and error output
proc run {args} {
    file mkdir $::runs
    set errors [file join $::runs stderr.txt]
    set code 0
    if {[catch {exec {*}$args 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set error_output [string trim [read $channel]]
    close $channel
    return [list $code [string trim $output] $error_output]
}

proc measure {folder predicted args} {
    return [run [file join $::root bin bukref] measure tc --dir $folder --predicted [case $predicted] {*}$args]
}

# A committed sweep case: tc_NAME_hot.txt, tc_NAME_cold.txt and a prediction
proc sweep {name {predicted ""}} {
    if {$predicted eq ""} {
        set predicted tc_${name}_predicted.txt
    }
    return [measure [run_folder $name tc_${name}_hot.txt tc_${name}_cold.txt] $predicted]
}

# Figures of an output as a dict, and its other lines
proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc notes {output} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\w+ = } $line]} {
            lappend found $line
        }
    }
    return $found
}

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$value is not within $relative of $expected"
}

# Figures of bukref against the numpy evaluation of the same two files
proc agree {name {predicted ""}} {
    lassign [sweep $name $predicted] code output
    set ours [figures $output]
    set theirs [figures [exec python3 [file join $::root tests box_numpy.py] \
        [case tc_${name}_hot.txt] [case tc_${name}_cold.txt]]]
    set misses {}
    foreach figure $::box_names {
        if {![dict exists $ours $figure] || ![dict exists $theirs $figure]} {
            lappend misses "$figure is missing"
            continue
        }
        set a [dict get $ours $figure]
        set b [dict get $theirs $figure]
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
            lappend misses "$figure: $a against $b"
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Box figures
# ------------------------------------------------------------------------------
# The rising, falling and limit cases hold VREF = 1.2 V at 27 C and a spread
# of exactly TC x 1.2 V x 165 C, so each box TC is known before the run.

test box-1 {Vmax at the hot end and Vmin at the cold end} -body {
    lassign [sweep rising] code output
    set found [figures $output]
    list $code [dict get $found temp_vmax] [dict get $found temp_vmin] \
        [near [dict get $found tc_box_ppm] 25 1e-8] [dict keys $found] [notes $output]
} -result [list 0 125 -40 ok $figure_names {}]

test box-2 {Vmax at the cold end and Vmin at the hot end} -body {
    lassign [sweep falling] code output
    set found [figures $output]
    list $code [dict get $found temp_vmax] [dict get $found temp_vmin] \
        [near [dict get $found tc_box_ppm] 20 1e-8] [notes $output]
} -result {0 -40 125 ok {}}

test box-3 {a peak inside the hot half} -body {
    lassign [sweep 15_inside] code output
    set found [figures $output]
    list [dict get $found temp_vmax] [dict get $found temp_vmin]
} -result {55 -40}

test box-4 {a peak inside the cold half} -body {
    lassign [sweep 40_inside] code output
    set found [figures $output]
    list [dict get $found temp_vmax] [dict get $found temp_vmin]
} -result {-13 125}

test box-5 {a tie for an extreme goes to the colder point} -body {
    lassign [sweep tie tc_hand_predicted.txt] code output
    set found [figures $output]
    list $code [dict get $found temp_vmax] [dict get $found temp_vmin]
} -result {0 -6.5 -40}

test box-6 {VREF at 27 C is the mean of the two halves' 27 C rows} -body {
    lassign [sweep split tc_hand_predicted.txt] code output
    set found [figures $output]
    list $code [near [dict get $found vref_27c] 1.2 1e-12] [dict get $found vmax] [dict get $found vmin]
} -result {0 ok 1.201 1.1985}

# ------------------------------------------------------------------------------
# Box TC at the limits
# ------------------------------------------------------------------------------
# 15 ppm/C holds at typical (tc_box_typ) and 40 ppm/C at every corner
# (tc_box). Sign-off judges the figure, so each case checks that it lands on
# its own side of the limit.

test limit-1 {a TC just past 15 ppm/C} -body {
    set tc [dict get [figures [lindex [sweep 15_past] 1]] tc_box_ppm]
    list [expr {$tc > 15}] [near $tc 15.01 1e-8]
} -result {1 ok}

test limit-2 {a TC just inside 15 ppm/C} -body {
    set tc [dict get [figures [lindex [sweep 15_inside] 1]] tc_box_ppm]
    list [expr {$tc > 15}] [near $tc 14.99 1e-8]
} -result {0 ok}

test limit-3 {a TC just past 40 ppm/C} -body {
    set tc [dict get [figures [lindex [sweep 40_past] 1]] tc_box_ppm]
    list [expr {$tc > 40}] [near $tc 40.01 1e-8]
} -result {1 ok}

test limit-4 {a TC just inside 40 ppm/C} -body {
    set tc [dict get [figures [lindex [sweep 40_inside] 1]] tc_box_ppm]
    list [expr {$tc > 40}] [near $tc 39.99 1e-8]
} -result {0 ok}

# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
# Three points a half, VA - VB of 0.2 mV at 27 C and -0.2 mV at 125 C:
#   hot    27 C 1.2000 V    76 C 1.2010 V    125 C 1.1990 V
#   cold   27 C 1.2000 V  -6.5 C 1.2005 V    -40 C 1.1985 V
#   Vmax = 1.2010 V at 76 C, Vmin = 1.1985 V at -40 C
#   TC   = (1.2010 - 1.1985) V / (1.2 V x 165 C) = 2.5 mV / 198 V C
#        = 12.6262626263 ppm/C
# The prediction is 1.2 V + 10 uV/C (T - 27 C):
#   125 C   1.20098 V, 1.98 mV above 1.1990 V
#    76 C   1.20049 V, 0.51 mV
#  -6.5 C   1.199665 V, 0.835 mV
#   -40 C   1.19933 V, 0.83 mV
# so the model error is 1.98 mV, at 125 C.

set hand_output [join {
    {vref_27c = 1.2}
    {tc_box_ppm = 12.6262626263}
    {vmax = 1.201}
    {vmin = 1.1985}
    {temp_vmax = 76}
    {temp_vmin = -40}
    {model_err_mv = 1.98}
    {regulation_misses = 0}
} \n]

test hand-1 {the three-point sweep gives the hand figures} -body {
    sweep hand
} -result [list 0 $hand_output {}]

test hand-2 {the run folder defaults to SIGNOFF_DIR} -body {
    set folder [run_folder signoff_dir tc_hand_hot.txt tc_hand_cold.txt]
    lindex [run env SIGNOFF_DIR=$folder [file join $root bin bukref] measure tc \
        --predicted [case tc_hand_predicted.txt]] 1
} -result $hand_output

# (1 - 0.3) x 1.19963 V + 0.3 x 1.19986 V, against 1.1998631 V and
# 1.1998976 V at -10 and -5 C
test interpolate-1 {the prediction is linear between its rows} -body {
    near [bukref::measure::interpolate {{-10 1.1998631} {-5 1.1998976}} -6.5 p] 1.19988725 1e-12
} -result ok

# ------------------------------------------------------------------------------
# Model error
# ------------------------------------------------------------------------------
# Against its interpolated prediction, the sweep is 3.001 mV off at -3 and
# 76 C and 2.999 mV off at 12 and 90 C, in both signs.

test model-1 {points just past 3 mV are echoed, just inside are not} -body {
    lassign [sweep model] code output
    list $code [near [dict get [figures $output] model_err_mv] 3.001 1e-6] [notes $output]
} -result {0 ok {{model miss at -3 C: 3.0010 mV} {model miss at 76 C: 3.0010 mV}}}

test model-2 {no echoed line can be read as a figure or an error} -body {
    set bad {}
    foreach line [notes [lindex [sweep vref] 1]] {
        if {[regexp {^\s*\w+\s*=} $line] || [regexp -nocase {^\s*error} $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

# ------------------------------------------------------------------------------
# Regulation
# ------------------------------------------------------------------------------
# VA - VB is 1.0001 mV at 111 C and -1.0001 mV at -33 C, and 0.9999 mV in
# either sign at 118 and -28 C. VREF is 0.9999 V at 125 C and 1.4001 V at
# -40 C, and exactly 1.0 V at 118 C and 1.4 V at -38 C.

test regulation-1 {an offset just past 1 mV in either sign is counted} -body {
    lassign [sweep offset] code output
    list $code [dict get [figures $output] regulation_misses] [notes $output]
} -result {0 2 {{out of regulation at -33 C: VA - VB = -1.0001 mV, -1.0001 mV from 27 C, VREF = 1.1985 V} {out of regulation at 111 C: VA - VB = 1.0001 mV, 1.0001 mV from 27 C, VREF = 1.1993 V}}}

test regulation-2 {VREF just below 1.0 V or just above 1.4 V is counted} -body {
    lassign [sweep vref] code output
    list $code [dict get [figures $output] regulation_misses] [lsearch -all -inline [notes $output] out*]
} -result {0 2 {{out of regulation at -40 C: VA - VB = -0.0137 mV, -0.0137 mV from 27 C, VREF = 1.4001 V} {out of regulation at 125 C: VA - VB = 0.0200 mV, 0.0200 mV from 27 C, VREF = 0.9999 V}}}

# The held cases add 2 mV of offset to the offset case, and the ceiling
# cases 5.0001 and 4.9999 mV to the rising case, so the predictions of
# those cases serve.

test regulation-4 {a steady offset of 2 mV is regulated, a step just past 1 mV from it is not} -body {
    lassign [sweep held tc_offset_predicted.txt] code output
    list $code [dict get [figures $output] regulation_misses] [notes $output]
} -result {0 2 {{out of regulation at -33 C: VA - VB = 0.9999 mV, -1.0001 mV from 27 C, VREF = 1.1985 V} {out of regulation at 111 C: VA - VB = 3.0001 mV, 1.0001 mV from 27 C, VREF = 1.1993 V}}}

test regulation-5 {an offset just past 5 mV at 27 C counts every point} -body {
    lassign [sweep ceiling_past tc_rising_predicted.txt] code output
    list $code [dict get [figures $output] regulation_misses]
} -result {0 30}

test regulation-6 {an offset just inside 5 mV at 27 C is regulated} -body {
    lassign [sweep ceiling_inside tc_rising_predicted.txt] code output
    list $code [dict get [figures $output] regulation_misses]
} -result {0 0}

test regulation-3 {a run with misses prints every figure} -body {
    dict keys [figures [lindex [sweep vref] 1]]
} -result $figure_names

# ------------------------------------------------------------------------------
# Against numpy
# ------------------------------------------------------------------------------
# tests/box_numpy.py reads the same files with numpy.loadtxt. A missing
# python3 or numpy fails these cases.

foreach {name predicted} {
    rising    ""
    falling   ""
    15_past   ""
    15_inside ""
    40_past   ""
    40_inside ""
    offset    ""
    vref      ""
    model     ""
    hand      ""
    tie       tc_hand_predicted.txt
    split     tc_hand_predicted.txt
} {
    test numpy-$name "the case $name agrees with numpy" -body {
        agree $name $predicted
    } -result {}
}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
# Each fails with a message naming the file and line, and prints no figure.

foreach {name hot cold predicted message} {
    cold_missing   tc_hand_hot.txt            ""                          tc_hand_predicted.txt
        {bukref: */tc_cold.txt: no such sweep table}
    hot_missing    ""                         tc_hand_cold.txt            tc_hand_predicted.txt
        {bukref: */tc_hot.txt: no such sweep table}
    empty          tc_garbled_empty.txt       tc_hand_cold.txt            tc_hand_predicted.txt
        {bukref: */tc_hot.txt:1: the sweep table is empty}
    header_only    tc_hand_hot.txt            tc_garbled_header_only.txt  tc_hand_predicted.txt
        {bukref: */tc_cold.txt:2: no rows under the header}
    header         tc_garbled_header.txt      tc_hand_cold.txt            tc_hand_predicted.txt
        {bukref: */tc_hot.txt:1: expected the columns 'temp-sweep vref va vb', found 'temp-sweep vref vb'}
    columns        tc_garbled_columns.txt     tc_hand_cold.txt            tc_hand_predicted.txt
        {bukref: */tc_hot.txt:3: expected 4 numbers, found '7.600000000000e+01  1.201000000000e+00  5.620000000000e-01'}
    number         tc_garbled_number.txt      tc_hand_cold.txt            tc_hand_predicted.txt
        {bukref: */tc_hot.txt:3: 'nan' is not a number}
    no_27c         tc_garbled_no_27c.txt      tc_hand_cold.txt            tc_hand_predicted.txt
        {bukref: */tc_hot.txt:2: the sweep starts at 34 C, not at 27 C}
    backward       tc_garbled_backward.txt    tc_hand_cold.txt            tc_hand_predicted.txt
        {bukref: */tc_hot.txt:4: the sweep goes from 76 to 50 C, not outward from 27 C}
    short          tc_garbled_short.txt       tc_hand_cold.txt            tc_hand_predicted.txt
        {bukref: */tc_hot.txt:4: the sweep ends at 118 C, not at 125 C}
    swapped        tc_hand_hot.txt            tc_hand_hot.txt             tc_hand_predicted.txt
        {bukref: */tc_cold.txt:3: the sweep goes from 27 to 76 C, not outward from 27 C}
    predicted_missing   tc_hand_hot.txt       tc_hand_cold.txt            tc_predicted_no_such_file.txt
        {bukref: */tc_predicted_no_such_file.txt: no such prediction}
    predicted_empty     tc_hand_hot.txt       tc_hand_cold.txt            tc_predicted_empty.txt
        {bukref: */tc_predicted_empty.txt:2: a prediction needs two or more rows, found 0}
    predicted_columns   tc_hand_hot.txt       tc_hand_cold.txt            tc_predicted_columns.txt
        {bukref: */tc_predicted_columns.txt:21: expected TEMP VREF, found '50 1.200230 1.200240'}
    predicted_number    tc_hand_hot.txt       tc_hand_cold.txt            tc_predicted_number.txt
        {bukref: */tc_predicted_number.txt:21: '1.2002x' is not a number}
    predicted_order     tc_hand_hot.txt       tc_hand_cold.txt            tc_predicted_order.txt
        {bukref: */tc_predicted_order.txt:21: the temperature 40 C does not rise}
    predicted_short     tc_hand_hot.txt       tc_hand_cold.txt            tc_predicted_short.txt
        {bukref: */tc_predicted_short.txt: the prediction covers -40 to 100 C, not 125 C}
} {
    test input-$name "the run fails on: $name" -body {
        measure [run_folder $name $hot $cold] $predicted
    } -match glob -result [list 1 {} $message]
}

test number-1 {a hexadecimal number is refused} -body {
    bukref::measure::number 0x10 tc_hot.txt:3
} -returnCodes error -result {tc_hot.txt:3: '0x10' is not a number}

test number-2 {a number past the double range is refused} -body {
    bukref::measure::number 1e999 tc_hot.txt:3
} -returnCodes error -result {tc_hot.txt:3: '1e999' is not a finite number}

test number-3 {a number as ngspice prints it is read} -body {
    bukref::measure::number -4.000000000000e+01 tc_hot.txt:3
} -result -40.0

test input-no-folder {no --dir and no SIGNOFF_DIR fails} -body {
    run env -u SIGNOFF_DIR [file join $root bin bukref] measure tc --predicted [case tc_hand_predicted.txt]
} -result {1 {} {bukref: no run folder: give --dir or set SIGNOFF_DIR}}

file delete -force $runs
cleanupTests
