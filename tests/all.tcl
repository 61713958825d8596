# ==============================================================================
# all.tcl                  Runs every test file of the tool
# ==============================================================================
# usage: tclsh tests/all.tcl [-results FILE] [-file PATTERN] [tcltest options]
# With -results, the totals are appended to FILE as "cases PASSED FAILED".

package require tcltest 2.5

# The results file is kept in a namespace of its own, because the test
# files run at global level and may set any global name
namespace eval ::all {
    variable here [file dirname [file normalize [info script]]]
    variable results ""
    variable pattern *.test
}
while {[lindex $argv 0] in {-results -file}} {
    set argv [lassign $argv option value]
    if {$option eq "-results"} {
        set ::all::results [file normalize $value]
    } else {
        set ::all::pattern $value
    }
}

tcltest::configure -testdir $::all::here -singleproc 1 {*}$argv

# Totals over all files, taken before each file resets its counters
set ::all::total(Passed) 0
set ::all::total(Failed) 0
set ::all::total(Skipped) 0
proc tcltest::cleanupTestsHook {} {
    foreach kind {Passed Failed Skipped} {
        incr ::all::total($kind) $tcltest::numTests($kind)
    }
}

set ::all::files [lsort [glob -nocomplain -directory $::all::here $::all::pattern]]
if {[llength $::all::files] == 0} {
    puts "no test file matches $::all::pattern"
    incr ::all::total(Failed)
}
foreach file $::all::files {
    if {[catch {source $file} message]} {
        puts "error in $file: $message"
        incr ::all::total(Failed)
    }
}

# A skipped case is counted as failed, because nothing may be skipped silently
incr ::all::total(Failed) $::all::total(Skipped)
puts [format "cases: %d passed, %d failed (%d of them skipped)" \
    $::all::total(Passed) $::all::total(Failed) $::all::total(Skipped)]
if {$::all::results ne ""} {
    set channel [open $::all::results a]
    puts $channel "cases $::all::total(Passed) $::all::total(Failed)"
    close $channel
}
exit [expr {$::all::total(Failed) > 0}]
