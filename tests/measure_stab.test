# ==============================================================================
# measure_stab.test        Tests of the stability bench figures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set runs [file join $root build test measure_stab]
set figure_names {pm_deg crossover_hz crossings gain_1k_db}

proc case {name} {
    return [file join $::root tests cases $name]
}

proc folder {name} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run folder holding a case as stab.txt, or no table when ""
proc run_folder {name table} {
    set folder [folder $name]
    if {$table ne ""} {
        file copy [case $table] [file join $folder stab.txt]
    }
    return $folder
}

# Run folder with a table of rows {FREQUENCY DB PHASE}, written as wrdata
# writes T
proc loop_folder {name points} {
    set folder [folder $name]
    set channel [open [file join $folder stab.txt] w]
    puts $channel [format " %-19s %-19s %-19s" frequency t_re t_im]
    foreach point $points {
        lassign $point frequency db phase
        set magnitude [expr {10 ** ($db / 20.0)}]
        set angle [expr {$phase * atan(1.0) / 45.0}]
        puts $channel [format "% .12e % .12e % .12e " \
            $frequency [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    close $channel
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
    return [run [file join $::root bin bukref] measure stab --dir $folder]
}

proc loop {name points} {
    return [measure [loop_folder $name $points]]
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

# Figures against {NAME VALUE ...}, each within 1e-9
proc against {output expected} {
    set found [figures $output]
    set misses {}
    foreach {name value} $expected {
        if {![dict exists $found $name]} {
            lappend misses "$name is missing"
        } elseif {[near [dict get $found $name] $value 1e-9] ne "ok"} {
            lappend misses "$name: [dict get $found $name] against $value"
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Hand cases
# ------------------------------------------------------------------------------
# Rows in Hz, dB and degrees. In the hand case 1 kHz lies halfway in log f
# between 400 and 2500 Hz, so the gain there is 14 dB. |T| falls through
# 0 dB at 0.4 of the way from 2500 to 10000 Hz, at 2500 x 4^0.4 Hz, where
# the phase is -90 - 0.4 x 40 = -106 degrees. The rows past -180 degrees
# are written with their phase wrapped into (-180, 180].

set hand {
    {10       40  -5}
    {100      30  -30}
    {400      20  -60}
    {2500      8  -90}
    {10000   -12  -130}
    {1e5     -30  -170}
    {1e6     -50  -200}
    {1e7     -70  -250}
}

test hand-1 {the hand figures} -body {
    lassign [loop hand $hand] code output error_output
    list $code [against $output [list pm_deg 74 crossover_hz [expr {2500 * 4 ** 0.4}] \
        crossings 1 gain_1k_db 14]] [notes $output] $error_output
} -result {0 {} {} {}}

test hand-2 {the figures come in their order} -body {
    dict keys [figures [lindex [loop hand $hand] 1]]
} -result $figure_names

test hand-3 {the run folder defaults to SIGNOFF_DIR} -body {
    set folder [loop_folder signoff_dir $hand]
    set output [lindex [run env SIGNOFF_DIR=$folder [file join $root bin bukref] measure stab] 1]
    against $output {pm_deg 74 crossings 1 gain_1k_db 14}
} -result {}

# The crossing lies a quarter of the way from -170 to -200 degrees, which
# atan2 gives as 160 degrees, so the margin is 180 - 177.5 = 2.5 degrees
test unwrap-1 {the phase is unwrapped across -180 degrees} -body {
    lassign [loop unwrap {
        {10     20  -10}
        {100    10  -100}
        {1000    2  -170}
        {10000  -6  -200}
        {1e5   -20  -260}
    }] code output
    list $code [against $output [list pm_deg 2.5 crossover_hz [expr {10 ** 3.25}] crossings 1 gain_1k_db 2]]
} -result {0 {}}

# ------------------------------------------------------------------------------
# Several crossings
# ------------------------------------------------------------------------------
# |T| runs 20, -10, 10, -10 and -30 dB at 10 Hz to 100 kHz, so it falls
# through 0 dB at 10^(5/3) Hz, rises at 10^2.5 Hz and falls at 10^3.5 Hz.
# In the first case the margins are 40, 45 and 70 degrees, in the second
# 130, 75 and 20 degrees.

test several-1 {the least margin at the first crossing} -body {
    lassign [loop least_first {
        {10     20  -80}
        {100   -10  -170}
        {1000   10  -100}
        {10000 -10  -120}
        {1e5   -30  -150}
    }] code output
    list $code [against $output [list pm_deg 40 crossover_hz [expr {10 ** (5 / 3.0)}] crossings 3 gain_1k_db 10]] \
        [notes $output]
} -result {0 {} {{crossing at 46.4159 Hz with a phase margin of 40.0000 degrees} {crossing at 316.228 Hz with a phase margin of 45.0000 degrees} {crossing at 3162.28 Hz with a phase margin of 70.0000 degrees}}}

test several-2 {the least margin at the last crossing} -body {
    lassign [loop least_last {
        {10     20  -30}
        {100   -10  -60}
        {1000   10  -150}
        {10000 -10  -170}
        {1e5   -30  -175}
    }] code output
    list $code [against $output [list pm_deg 20 crossover_hz [expr {10 ** 3.5}] crossings 3 gain_1k_db 10]] \
        [notes $output]
} -result {0 {} {{crossing at 46.4159 Hz with a phase margin of 130.0000 degrees} {crossing at 316.228 Hz with a phase margin of 75.0000 degrees} {crossing at 3162.28 Hz with a phase margin of 20.0000 degrees}}}

# ------------------------------------------------------------------------------
# Limits at the ends
# ------------------------------------------------------------------------------
# The base case runs 40, 20, 6, -14 and -40 dB at 10 Hz to 100 kHz, with a
# margin of 68 degrees at 10^3.3 Hz. Each case changes one end row.

proc base {first last} {
    return [concat [list $first] {
        {100    20  -90}
        {1000    6  -100}
        {10000 -14  -140}
    } [list $last]]
}

test limit-1 {a phase of -89.9 degrees at the first frequency is negative feedback} -body {
    lassign [loop phase_inside [base {10 40 -89.9} {1e5 -40 -170}]] code output
    list $code [against $output [list pm_deg 68 crossover_hz [expr {10 ** 3.3}] crossings 1 gain_1k_db 6]]
} -result {0 {}}

test limit-2 {a phase of -90.1 degrees at the first frequency is refused} -body {
    measure [loop_folder phase_past [base {10 40 -90.1} {1e5 -40 -170}]]
} -match glob -result {1 {} {bukref: */stab.txt:2: the phase of T is -90.1 degrees at 10 Hz, not within 90 degrees of 0 (not negative feedback)}}

test limit-3 {a phase of 90.1 degrees at the first frequency is refused} -body {
    measure [loop_folder phase_past_positive [base {10 40 90.1} {1e5 -40 -170}]]
} -match glob -result {1 {} {bukref: */stab.txt:2: the phase of T is 90.1 degrees at 10 Hz, not within 90 degrees of 0 (not negative feedback)}}

test limit-4 {positive feedback is refused} -body {
    measure [loop_folder positive [base {10 40 180} {1e5 -40 -170}]]
} -match glob -result {1 {} {bukref: */stab.txt:2: the phase of T is 180 degrees at 10 Hz, not within 90 degrees of 0 (not negative feedback)}}

test limit-5 {|T| just above 1 at the first frequency is taken} -body {
    lassign [loop first_inside [base {10 0.001 -10} {1e5 -40 -170}]] code output
    list $code [against $output {pm_deg 68 crossings 1}]
} -result {0 {}}

test limit-6 {|T| of 1 at the first frequency is refused} -body {
    measure [loop_folder first_past [base {10 0 0} {1e5 -40 -170}]]
} -match glob -result {1 {} {bukref: */stab.txt:2: |T| is 1 at 10 Hz, not above 1}}

# -0.001 dB is |T| = 0.999885
test limit-7 {|T| just below 1 at the last frequency is taken} -body {
    lassign [loop last_inside [base {10 40 -10} {1e5 -0.001 -170}]] code output
    list $code [against $output {crossings 1 gain_1k_db 6}]
} -result {0 {}}

test limit-8 {|T| of 1 at the last frequency is refused} -body {
    measure [loop_folder last_past [base {10 40 -10} {1e5 0 -180}]]
} -match glob -result {1 {} {bukref: */stab.txt:6: |T| is 1 at 100000 Hz, not below 1}}

test limit-9 {rows above 1 kHz give no gain at 1 kHz} -body {
    measure [loop_folder above_1k {{2000 20 -10} {1e4 -20 -100}}]
} -match glob -result {1 {} {bukref: */stab.txt:2: the rows start at 2000 Hz, above 1000 Hz}}

test limit-10 {rows below 1 kHz give no gain at 1 kHz} -body {
    measure [loop_folder below_1k {{10 20 -10} {500 -20 -100}}]
} -match glob -result {1 {} {bukref: */stab.txt:3: the rows end at 500 Hz, below 1000 Hz}}

test limit-11 {a row at 1 kHz gives its own gain} -body {
    lassign [loop at_1k {{1000 20 -10} {1e4 -20 -100}}] code output
    list $code [against $output {pm_deg 125 crossover_hz 3162.27766016838 crossings 1 gain_1k_db 20}]
} -result {0 {}}

# ------------------------------------------------------------------------------
# Ngspice against the closed form
# ------------------------------------------------------------------------------
# tests/cases/two_pole_loop.sp holds T(s) = A0 / ((1 + s/p1) (1 + s/p2))
# behind Tian's probe. The analysis lines are those of benches/stab.sp when
# it exists, else the copy below. The margin of the closed form is
# 180 - atan(wc/p1) - atan(wc/p2) at |T(j wc)| = 1. A missing ngspice fails
# these cases.

set analysis {
ac dec 20 10 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 100meg
let tv = -ac1.v(out) / ac1.v(vref)
let ti = (1 - ac2.i(vprobe)) / ac2.i(vprobe)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let t_re = real(tloop)
let t_im = imag(tloop)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata stab.txt t_re t_im
}

proc analysis {} {
    set bench [file join $::root benches stab.sp]
    if {![file isfile $bench]} {
        return [string trim $::analysis]
    }
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -regexp $lines {^\.control\s*$}]
    set last [lsearch -regexp $lines {^\.endc\s*$}]
    if {$first < 0 || $last < $first} {
        error "$bench: no .control section"
    }
    return [join [lrange $lines $first+1 $last-1] \n]
}

# The deck with its .param line set from PARAMETERS and the analysis added
proc loop_deck {name parameters} {
    set folder [folder $name]
    set channel [open [case two_pole_loop.sp] r]
    set text [read $channel]
    close $channel
    set values ""
    foreach {parameter value} $parameters {
        append values " $parameter=$value"
    }
    if {![regsub -line {^\.param .*$} $text ".param$values" text]} {
        error "two_pole_loop.sp: no .param line"
    }
    if {![regsub -line {^\.end$} $text ".control\n[analysis]\n.endc\n.end" text]} {
        error "two_pole_loop.sp: no .end line"
    }
    set channel [open [file join $folder two_pole_loop.sp] w]
    puts -nonewline $channel $text
    close $channel

    set log [file join $folder two_pole_loop.log]
    if {[catch {exec sh -c "cd [list $folder] && OMP_NUM_THREADS=1 exec ngspice -b two_pole_loop.sp -o two_pole_loop.log >/dev/null 2>&1"} message]} {
        error "$folder/two_pole_loop.sp: ngspice failed ($message); see $log"
    }
    set problem [bukref::ngspice::log_error $log]
    if {$problem ne ""} {
        error $problem
    }
    return $folder
}

# Crossover in Hz, margin in degrees and gain at 1 kHz in dB of the closed
# form, the crossover by bisection in log f
proc closed_form {parameters} {
    dict with parameters {}
    set load [expr {$r2 * $rin / ($r2 + $rin)}]
    set pi [expr {4 * atan(1.0)}]
    set gain [expr {$g1 * $r1 * $g2 * $load}]
    set f1 [expr {1 / (2 * $pi * $r1 * $c1)}]
    set f2 [expr {1 / (2 * $pi * $load * $c2)}]
    set low $f1
    set high [expr {$gain * $f1 * 10}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {$gain / sqrt((1 + ($middle / $f1) ** 2) * (1 + ($middle / $f2) ** 2)) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180 - (atan($low / $f1) + atan($low / $f2)) * 180 / $pi}]
    set at_1k [expr {20 * log10($gain / sqrt((1 + (1e3 / $f1) ** 2) * (1 + (1e3 / $f2) ** 2)))}]
    return [list $low $margin $at_1k]
}

# c2 of 560 pF and 100 pF put the margin near 30 and 61 degrees
set two_pole {g1 1e-3 r1 100e3 c1 16e-9 g2 1e-3 r2 20e3 rin 20e3}
foreach {name c2} {
    pm30  560e-12
    pm60  100e-12
} {
    set parameters [concat $two_pole [list c2 $c2]]
    test two_pole-$name "the margin of the two-pole loop $name within 1 degree of the closed form" -body {
        lassign [measure [loop_deck $name $parameters]] code output
        set found [figures $output]
        lassign [closed_form $parameters] crossover margin at_1k
        list $code [expr {abs([dict get $found pm_deg] - $margin) <= 1}] \
            [near [dict get $found crossover_hz] $crossover 0.03] \
            [expr {abs([dict get $found gain_1k_db] - $at_1k) <= 0.1}] [dict get $found crossings]
    } -result {0 1 ok 1 1}
}

# The two settings land near their targets
test two_pole-targets {the settings give margins near 30 and 60 degrees} -body {
    list [expr {abs([lindex [closed_form [concat $two_pole {c2 560e-12}]] 1] - 30) < 2}] \
        [expr {abs([lindex [closed_form [concat $two_pole {c2 100e-12}]] 1] - 60) < 2}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
# Each fails with a message naming the file and line, and prints no figure.

foreach {name table message} {
    missing         ""
        {bukref: */stab.txt: no such loop gain table}
    empty           stab_garbled_empty.txt
        {bukref: */stab.txt:1: the loop gain table is empty}
    header_only     stab_garbled_header_only.txt
        {bukref: */stab.txt:2: no rows under the header}
    header          stab_garbled_header.txt
        {bukref: */stab.txt:1: expected the columns 'frequency t_re t_im', found 'frequency t_re'}
    number          stab_garbled_number.txt
        {bukref: */stab.txt:4: 'nan' is not a number}
    short           stab_garbled_short.txt
        {bukref: */stab.txt:4: expected 3 numbers, found '1.000000000000e+03 -3.464736649618e-01'}
    one_row         stab_garbled_one_row.txt
        {bukref: */stab.txt:2: a loop gain table needs two or more rows, found 1}
    backward        stab_garbled_backward.txt
        {bukref: */stab.txt:4: the frequency goes from 100 to 100, not upward}
    zero_frequency  stab_garbled_zero_frequency.txt
        {bukref: */stab.txt:2: the frequency 0 Hz is not positive}
    zero_gain       stab_garbled_zero_gain.txt
        {bukref: */stab.txt:4: T is 0 at 1000 Hz}
} {
    test input-$name "the run fails on: $name" -body {
        measure [run_folder $name $table]
    } -match glob -result [list 1 {} $message]
}

test input-no-folder {no --dir and no SIGNOFF_DIR fails} -body {
    run env -u SIGNOFF_DIR [file join $root bin bukref] measure stab
} -result {1 {} {bukref: no run folder: give --dir or set SIGNOFF_DIR}}

file delete -force $runs
cleanupTests
