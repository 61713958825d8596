# ==============================================================================
# stab.test                Tests of the ring-down margin and both loop benches
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set runs [file join $root build test stab]
file delete -force $runs
file mkdir $runs

proc write {name text} {
    set path [file join $::runs $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A step table of a damped cosine after 20 us, as the step bench writes it
proc ringing {name zeta {growth 1.0}} {
    set lines [list " time                vref"]
    set omega [expr {2.0 * acos(-1) * 50e3}]
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 25e-9}]
        set value 1.2
        if {$time > 20e-6} {
            set after [expr {$time - 20e-6}]
            set value [expr {1.2 + 1e-3 * exp(-$growth * $zeta * $omega * $after) * cos($omega * sqrt(1.0 - $zeta ** 2) * $after)}]
        }
        lappend lines [format " %.12e  %.12e" $time $value]
    }
    return [write $name "[join $lines \n]\n"]
}

# A table whose extrema are the given values, one row between each
proc turns {name values} {
    set lines [list " time                vref" " 0.000000000000e+00  0.000000000000e+00"]
    set time 20e-6
    set last 0.0
    foreach value $values {
        set time [expr {$time + 1e-6}]
        lappend lines [format " %.12e  %.12e" $time [expr {($last + $value) / 2.0}]]
        set time [expr {$time + 1e-6}]
        lappend lines [format " %.12e  %.12e" $time $value]
        set last $value
    }
    return [write $name "[join $lines \n]\n"]
}

proc margin {path} {
    return [dict get [bukref::ringdown::margin $path 20e-6] pm_deg]
}

# ------------------------------------------------------------------------------
# Ring-down margin
# ------------------------------------------------------------------------------
# A two-pole loop with damping 0.6 has a margin of 59.2 degrees, and one with
# 0.3 a margin of 33.3 degrees.

test ringdown-1 {a damping of 0.6 reads as 59.2 degrees} -body {
    expr {abs([margin [ringing zeta_06.txt 0.6]] - 59.19) < 0.5}
} -result 1

test ringdown-2 {a damping of 0.3 reads as 33.3 degrees} -body {
    expr {abs([margin [ringing zeta_03.txt 0.3]] - 33.27) < 0.5}
} -result 1

test ringdown-3 {a swing just above the noise floor is read} -body {
    expr {[margin [turns floor_above.txt {1.0 0.0 0.5 0.25 0.375 0.3739 0.3745}]] > 50}
} -result 1

test ringdown-4 {a swing just below the noise floor is left out} -body {
    expr {abs([margin [turns floor_below.txt {1.0 0.0 0.5 0.25 0.375 0.3741 0.3745}]] - 24.2) < 0.5}
} -result 1

test ringdown-5 {a response with no ringing is refused} -body {
    bukref::ringdown::margin [turns no_ring.txt {1.0 0.9995}] 20e-6
} -returnCodes error -match glob -result {*no_ring.txt: 1 extrema after the step, too few to read a ring-down}

test ringdown-6 {a growing oscillation is refused} -body {
    bukref::ringdown::margin [ringing growing.txt 0.2 -1.0] 20e-6
} -returnCodes error -match glob -result {*growing.txt: a swing of * follows one of *, so the loop does not ring down}

test ringdown-7 {a missing table is refused} -body {
    bukref::ringdown::margin [file join $runs none.txt] 20e-6
} -returnCodes error -match glob -result {*none.txt: no such step table}

test ringdown-8 {a garbled header is refused} -body {
    bukref::ringdown::margin [write garbled_header.txt " time  v(vref)\n 0 1.2\n"] 20e-6
} -returnCodes error -match glob -result {*garbled_header.txt:1: expected the columns 'time vref', found 'time v(vref)'}

test ringdown-9 {a garbled number is refused with its line} -body {
    bukref::ringdown::margin [write garbled_number.txt " time vref\n 0 1.2\n 1e-6 nan\n"] 20e-6
} -returnCodes error -match glob -result {*garbled_number.txt:3: 'nan' is not a number}

test ringdown-10 {a time that does not rise is refused} -body {
    bukref::ringdown::margin [write falling.txt " time vref\n 0 1.2\n 2e-6 1.2\n 1e-6 1.2\n"] 20e-6
} -returnCodes error -match glob -result {*falling.txt:4: the time 1e-06 s does not rise}

# ------------------------------------------------------------------------------
# Tian's probe against the closed loop
# ------------------------------------------------------------------------------
# Both committed benches run at tt and 27 C with 470 pF on VREF, where the
# margin is near 45 degrees. At 100 pF the margin is near 70 degrees and the
# second swing of the ring-down is too small to read reliably.

set paths [bukref::kit::paths ihp-sg13g2]
set tt [dict get $bukref::opamp::bench_corners tt]
set decks {}
foreach bench {stab step} {
    set deck [file join $runs $bench $bench.sp]
    file mkdir [file dirname $deck]
    set text [bukref::opamp::bench_deck [dict get $paths models] [file join $root benches $bench.sp] $tt 27]
    regsub -line {^(\.param vdd=\S+) cload=\S+} $text "\\1 cload=$bukref::netlist::step_load" text
    bukref::spec::write_file $deck $text
    lappend decks $deck
}
bukref::ngspice::run $decks [dict get $paths spiceinit]

test loop-1 {the margin of Tian's probe and that of the ring-down agree within 8 degrees} -body {
    set tian ""
    foreach line [dict get [bukref::measure::stab [file join $runs stab]] lines] {
        regexp {^pm_deg = (\S+)$} $line -> tian
    }
    set ring [margin [file join $runs step step.txt]]
    list [expr {abs($tian - $ring) < 8.0}] [expr {$tian > 35 && $tian < 55}]
} -result {1 1}

cleanupTests
