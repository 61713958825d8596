# ==============================================================================
# measure_startup.test     Tests of the start-up bench figures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set runs [file join $root build test measure_startup]
set figure_names {t_settle_us vref_final npn_vmax lv_vmax points}

proc case {name} {
    return [file join $::root tests cases $name]
}

# Run folder holding a case as startup.txt, or no table when ""
proc run_folder {name table} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    if {$table ne ""} {
        file copy [case $table] [file join $folder startup.txt]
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

proc measure {folder} {
    return [run [file join $::root bin bukref] measure startup --dir $folder]
}

# A committed case, startup_NAME.txt
proc table {name} {
    return [measure [run_folder $name startup_$name.txt]]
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

test names-1 {the run length and the band} -body {
    list $bukref::measure::startup_stop $bukref::measure::settle_band
} -result {200e-6 1e-3}

# ------------------------------------------------------------------------------
# Hand case
# ------------------------------------------------------------------------------
# startup_hand.txt, in us and V:
#   time   vref   npn_1   npn_2   lv_1   lv_2
#      0   0      0       0       0      0
#     10   0.6    0.55   -0.3     0.4    0.2
#     20   1.1    0.72    0.5    -1.1    0.9
#     30   1.19   0.74    0.6     1.0    0.95
#     40   1.2    0.745  -0.62    0.9    1.05
#     50   1.2    0.745   0.62    0.5    0.5
#    200   1.2    0.745   0.62    0.5    0.5
# VREF is last out of the band at 30 us, 10 mV low, and reaches 1.199 V at
# 30 + 10 x 9/10 = 39 us. The largest npn voltage, 0.745 V on npn_1, comes
# first at 40 us, and the largest lv voltage is -1.1 V on lv_1 at 20 us,
# above the most positive one (1.05 V on lv_2). startup_swapped.txt swaps
# npn_1 with npn_2 and lv_1 with lv_2.

set hand_figures [join {
    {t_settle_us = 39}
    {vref_final = 1.2}
    {npn_vmax = 0.745}
    {lv_vmax = 1.1}
    {points = 7}
} \n]

test hand-1 {the hand figures, each worst in the first column} -body {
    lassign [table hand] code output error_output
    list $code [join [lrange [split $output \n] 0 4] \n] [notes $output] $error_output
} -result [list 0 $hand_figures {{npn_vmax on npn_1 at 40 us} {lv_vmax on lv_1 at 20 us}} {}]

test hand-2 {the hand figures, each worst in the second column} -body {
    lassign [table swapped] code output error_output
    list $code [join [lrange [split $output \n] 0 4] \n] [notes $output] $error_output
} -result [list 0 $hand_figures {{npn_vmax on npn_2 at 40 us} {lv_vmax on lv_2 at 20 us}} {}]

test hand-3 {the figures come in their order} -body {
    dict keys [figures [lindex [table hand] 1]]
} -result $figure_names

test hand-4 {the run folder defaults to SIGNOFF_DIR} -body {
    set folder [run_folder signoff_dir startup_hand.txt]
    set output [lindex [run env SIGNOFF_DIR=$folder [file join $root bin bukref] measure startup] 1]
    dict get [figures $output] t_settle_us
} -result 39

test no_lv-1 {a block without sg13_lv_nmos gives lv_vmax = 0 and says so} -body {
    lassign [table no_lv] code output
    set found [figures $output]
    list $code [dict get $found npn_vmax] [dict get $found lv_vmax] [notes $output]
} -result {0 0.8 0 {{npn_vmax on npn_2 at 20 us} {lv_vmax: the block has no sg13_lv_nmos}}}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
# The cases run 0, 0.6, 1.1 and 1.19 V at 0 to 30 us, then VREF at 40 and
# 50 us as below, and 1.2 V at 200 us.
#   later          1.198    1.2         40 + 10 x 1/2         = 45 us
#   return         1.2      1.2015      50 + 150 x 0.5/1.5    = 100 us
#   band_past      1.2      1.2 +- 1.0001 mV
#                               50 + 150 x 0.0001/1.0001       = 50.0149985 us
#   band_inside    1.2      1.2 +- 0.9999 mV                  = 39 us

foreach {name expected} {
    later             45
    return            100
    band_past_high    50.01499850015
    band_past_low     50.01499850015
    band_inside_high  39
    band_inside_low   39
} {
    test settle-$name "the settling time of the case $name" -body {
        lassign [table $name] code output
        list $code [near [dict get [figures $output] t_settle_us] $expected 1e-9]
    } -result {0 ok}
}

# ------------------------------------------------------------------------------
# Run length
# ------------------------------------------------------------------------------
# The later case with its last row moved. The last time must be 200 us
# within 1 ps.

foreach {name expected} {
    stop_inside  199.99999901
    stop_after   200.00000099
} {
    test stop-$name "a run that ends at $expected us is whole" -body {
        lassign [table $name] code output
        list $code [dict get [figures $output] t_settle_us]
    } -result {0 45}
}

test start-inside {a run from 0 V whose first row comes just inside one print step is whole} -body {
    lassign [table start_inside] code output
    list $code [dict get [figures $output] points]
} -result {0 7}

test stop-exact {a run that ends exactly at 200 us is whole} -body {
    lassign [table later] code output
    list $code [dict get [figures $output] points]
} -result {0 7}

# ------------------------------------------------------------------------------
# Ngspice against the closed form
# ------------------------------------------------------------------------------
# tests/cases/rc_ramp.sp ramps 0 to 1.2 V in 10 us into an RC of 5 us.
# After the ramp VREF trails by V tau/Tr (1 - exp(-Tr/tau)) exp(-(t - Tr)/tau),
# which falls to 1 mV at Tr + tau ln(V tau/Tr (1 - exp(-Tr/tau)) / 1 mV),
# and the voltage across R peaks at the end of the ramp at
# V tau/Tr (1 - exp(-Tr/tau)). A missing ngspice fails these cases.

proc simulate {name deck} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    file copy $deck $folder
    set log [file join $folder [file rootname [file tail $deck]].log]
    if {[catch {exec sh -c "cd [list $folder] && OMP_NUM_THREADS=1 exec ngspice -b [list [file tail $deck]] -o [list [file tail $log]] >/dev/null 2>&1"} message]} {
        error "$deck: ngspice failed ($message); see $log"
    }
    set problem [bukref::ngspice::log_error $log]
    if {$problem ne ""} {
        error $problem
    }
    return $folder
}

set ramp_folder ""
test rc-1 {ngspice runs the ramp into an RC} -body {
    set ramp_folder [simulate rc_ramp [case rc_ramp.sp]]
    file isfile [file join $ramp_folder startup.txt]
} -result 1

set lag [expr {1.2 * 5e-6 / 10e-6 * (1 - exp(-2.0))}]
set ramp_settle [expr {(10e-6 + 5e-6 * log($lag / 1e-3)) * 1e6}]

test rc-2 {the settling time of the RC within 2 % of the closed form} -body {
    lassign [measure $ramp_folder] code output
    list $code [near [dict get [figures $output] t_settle_us] $ramp_settle 0.02]
} -result {0 ok}

test rc-3 {the voltage across R peaks at the closed form at the end of the ramp, and a negative lv column counts by its size} -body {
    lassign [measure $ramp_folder] code output
    set found [figures $output]
    list [near [dict get $found npn_vmax] $lag 0.02] [near [dict get $found vref_final] 1.2 1e-6] \
        [near [dict get $found lv_vmax] 1.2 1e-6] [notes $output]
} -result {ok ok ok {{npn_vmax on npn_1 at 10 us} {lv_vmax on lv_1 at 10 us}}}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
# Each fails with a message naming the file and line, and prints no figure.

foreach {name table message} {
    missing       ""
        {bukref: */startup.txt: no such start-up table}
    empty         startup_garbled_empty.txt
        {bukref: */startup.txt:1: the start-up table is empty}
    header_only   startup_garbled_header_only.txt
        {bukref: */startup.txt:2: no rows under the header}
    header        startup_garbled_header.txt
        {bukref: */startup.txt:1: the column 'nmos_1' is neither npn_N nor lv_N}
    no_vref       startup_garbled_no_vref.txt
        {bukref: */startup.txt:1: the second column is 'npn_1', not 'vref'}
    no_npn        startup_garbled_no_npn.txt
        {bukref: */startup.txt:1: no npn_N column in 'time vref lv_1'}
    twice         startup_garbled_twice.txt
        {bukref: */startup.txt:1: the column 'npn_1' appears twice}
    number        startup_garbled_number.txt
        {bukref: */startup.txt:5: 'nan' is not a number}
    lv            startup_garbled_lv.txt
        {bukref: */startup.txt:4: '-nan' is not a number}
    short         startup_garbled_short.txt
        {bukref: */startup.txt:5: expected 3 numbers, found '3.000000000000e-05  1.190000000000e+00'}
    start         startup_garbled_start.txt
        {bukref: */startup.txt:2: the run starts at 0.10001 us, not within 0.1 us of 0}
    backward      startup_garbled_backward.txt
        {bukref: */startup.txt:5: the time goes from 2e-05 to 2e-05, not upward}
    stop_short    startup_stop_short.txt
        {bukref: */startup.txt:8: the run stopped at 199.99999899 us, before 200 us}
    stop_capped   startup_stop_capped.txt
        {bukref: */startup.txt:7: the run stopped at 50 us, before 200 us}
    stop_past     startup_stop_past.txt
        {bukref: */startup.txt:8: the run ends at 200.00000101 us, past 200 us}
} {
    test input-$name "the run fails on: $name" -body {
        measure [run_folder $name $table]
    } -match glob -result [list 1 {} $message]
}

test input-no-folder {no --dir and no SIGNOFF_DIR fails} -body {
    run env -u SIGNOFF_DIR [file join $root bin bukref] measure startup
} -result {1 {} {bukref: no run folder: give --dir or set SIGNOFF_DIR}}

file delete -force $runs
cleanupTests
