# ==============================================================================
# all.tcl                  Runs every test file of the tool
# ==============================================================================
# usage: tclsh tests/all.tcl [-results FILE] [-file PATTERN] [tcltest options]
# With -results, the totals are appended to FILE as "cases PASSED FAILED".

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set results ""
set pattern *.test
while {[lindex $argv 0] in {-results -file}} {
    set argv [lassign $argv option value]
    if {$option eq "-results"} {
        set results $value
    } else {
        set pattern $value
    }
}

tcltest::configure -testdir $here -singleproc 1 {*}$argv

# Totals over all files, taken before each file resets its counters
set total(Passed) 0
set total(Failed) 0
set total(Skipped) 0
proc tcltest::cleanupTestsHook {} {
    foreach kind {Passed Failed Skipped} {
        incr ::total($kind) $tcltest::numTests($kind)
    }
}

set files [lsort [glob -nocomplain -directory $here $pattern]]
if {[llength $files] == 0} {
    puts "no test file matches $pattern"
    incr total(Failed)
}
foreach file $files {
    if {[catch {source $file} message]} {
        puts "error in $file: $message"
        incr total(Failed)
    }
}

# A skipped case is counted as failed, because nothing may be skipped silently
incr total(Failed) $total(Skipped)
puts "cases: $total(Passed) passed, $total(Failed) failed ($total(Skipped) of them skipped)"
if {$results ne ""} {
    set channel [open $results a]
    puts $channel "cases $total(Passed) $total(Failed)"
    close $channel
}
exit [expr {$total(Failed) > 0}]
