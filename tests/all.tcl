# ==============================================================================
# all.tcl                  Runs every test file of the tool
# ==============================================================================
# usage: tclsh tests/all.tcl [-results FILE] [tcltest options]
# With -results, the totals are appended to FILE as "cases PASSED FAILED".

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set results ""
if {[lindex $argv 0] eq "-results"} {
    set results [lindex $argv 1]
    set argv [lrange $argv 2 end]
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

foreach file [lsort [glob -directory $here *.test]] {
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
