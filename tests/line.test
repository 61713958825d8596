# ==============================================================================
# line.test                Tests of the line bench: its supply levels, and its
#                          stepped supply against a dc sweep of the same block
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set runs [file join $root build test line]
file delete -force $runs
file mkdir $runs

# Runs body with the line bench's variables set to the given values, and
# puts the old values back
proc with_line {settings body} {
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [set ::bukref::netlist::$name]
        set ::bukref::netlist::$name $value
    }
    try {
        uplevel 1 $body
    } finally {
        foreach {name value} $saved {
            set ::bukref::netlist::$name $value
        }
    }
}

# ------------------------------------------------------------------------------
# Supply levels
# ------------------------------------------------------------------------------

test levels-1 {ten levels from 2.7 to 3.6 V after a hold at the corner's supply, each read 100 us after the last} -body {
    set levels [bukref::netlist::line_levels]
    set ends {}
    foreach {level end} $levels {
        lappend ends [format %.0f [expr {$end * 1e6}]]
    }
    list [expr {[llength $levels] / 2}] [lindex $levels 0] [lindex $levels end-1] $ends
} -result {10 2.7 3.6 {200 300 400 500 600 700 800 900 1000 1100}}

test levels-2 {a sweep that overshoots its end by half a step is refused} -body {
    with_line {line_sweep {2.7 3.65 0.1}} {bukref::netlist::line_levels}
} -returnCodes error -result {line sweep 2.7 3.65 0.1 does not reach its end in whole steps}

test levels-3 {a sweep of one level is refused} -body {
    with_line {line_sweep {2.7 2.7 0.1}} {bukref::netlist::line_levels}
} -returnCodes error -result {line sweep 2.7 2.7 0.1 does not reach its end in whole steps}

test levels-4 {a sweep that runs down is read in its own order} -body {
    with_line {line_sweep {3.6 2.7 -0.3}} {bukref::netlist::line_levels}
} -result {3.6 0.0002 3.3 0.00030000000000000003 3 0.0004 2.7 0.0005}

# ------------------------------------------------------------------------------
# The bench's text
# ------------------------------------------------------------------------------

test bench-1 {VREF is read at the end of every hold, the current at 3.3 V} -body {
    set text [bukref::netlist::line_bench "test"]
    list [llength [regexp -all -inline -line {^meas tran vref_\d+ find v\(vref\) at=\S+$} $text]] \
        [regexp -line -inline {^meas tran vref_9 find v\(vref\) at=\S+$} $text] \
        [regexp -line -inline {^meas tran idd_point find i\(vdd\) at=\S+$} $text]
} -result {10 {{meas tran vref_9 find v(vref) at=1100u}} {{meas tran idd_point find i(vdd) at=800u}}}

test bench-2 {the supply holds the corner's level first; each edge takes 5 us from the end of a hold} -body {
    set text [bukref::netlist::line_bench "test"]
    regexp -line {^Vdd vdd 0 pwl\((.*)\)$} $text -> points
    string match {0 {vdd} 100u {vdd} 105u 2.7 200u 2.7 205u 2.8 *} $points
} -result 1

test bench-3 {levels that never hold the current's supply are refused} -body {
    with_line {line_point 3.35} {bukref::netlist::line_bench "test"}
} -returnCodes error -result {the line bench's levels do not hold 3.35 V}

# ------------------------------------------------------------------------------
# Stepped supply against a dc sweep
# ------------------------------------------------------------------------------
# The committed bench on the schematic at tt and 27 C, and the same block
# with the supply swept by a dc analysis over the same levels. The dc sweep
# converges on the schematic; the extracted block is why the bench steps a
# transient instead.

set paths [bukref::kit::paths ihp-sg13g2]
set tt [dict get $bukref::opamp::bench_corners tt]
set stepped [file join $runs stepped line.sp]
set swept [file join $runs swept line.sp]
file mkdir [file dirname $stepped] [file dirname $swept]
set text [bukref::opamp::bench_deck [dict get $paths models] [file join $root benches line.sp] $tt 27]
bukref::spec::write_file $stepped $text
lassign $bukref::netlist::line_sweep from to step
set dc_text $text
regsub -line {^Vdd vdd 0 pwl\(.*\)$} $dc_text "Vdd vdd 0 {vdd}" dc_text
regsub {\.control\n.*\.endc} $dc_text [join [list .control "dc Vdd $from $to $step" \
    "meas dc vref_max max v(vref)" "meas dc vref_min min v(vref)" \
    "meas dc idd_point find i(vdd) at=$bukref::netlist::line_point" \
    "let dvref_mv = (vref_max - vref_min) * 1e3" "let idd_3v3_ua = -idd_point * 1e6" \
    "print dvref_mv idd_3v3_ua" .endc] \n] dc_text
bukref::spec::write_file $swept $dc_text
bukref::ngspice::run [list $stepped $swept] [dict get $paths spiceinit]

proc line_figures {deck} {
    bukref::opamp::bench_figures [file rootname $deck].log {dvref_mv idd_3v3_ua}
}

test compare-1 {the dc deck sweeps the supply and keeps no stepped source} -body {
    list [regexp -line {^dc Vdd 2\.7 3\.6 0\.1$} $dc_text] [regexp {pwl|tran } $dc_text]
} -result {1 0}

test compare-2 {the stepped supply's line figure is the dc sweep's within 20 uV} -body {
    set a [dict get [line_figures $stepped] dvref_mv]
    set b [dict get [line_figures $swept] dvref_mv]
    list [expr {abs($a - $b) < 0.02}] [expr {$b > 0.1}]
} -result {1 1}

test compare-3 {the stepped supply's current at 3.3 V is the dc sweep's within 0.1 %} -body {
    set a [dict get [line_figures $stepped] idd_3v3_ua]
    set b [dict get [line_figures $swept] idd_3v3_ua]
    expr {abs($a - $b) < 1e-3 * $b}
} -result 1

cleanupTests
