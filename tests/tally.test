# ==============================================================================
# tally.test               Tests of the test tally
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc tally {name} {
    set path [file join $::root tests cases $name]
    set code 0
    if {[catch {exec [file join $::root tests tally] $path 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

test tally-1 {clean records sum up and pass} {
    tally results_clean.txt
} {0 {15 passed, 0 failed}}

test tally-2 {a failed stage fails the tally} {
    tally results_failed.txt
} {1 {12 passed, 2 failed}}

test tally-3 {a garbled record counts as a failure} {
    tally results_garbled.txt
} {1 {12 passed, 1 failed}}

test tally-4 {an empty record fails} {
    tally results_empty.txt
} {1 {0 passed, 1 failed}}

test tally-5 {a missing record fails} {
    tally results_no_such_file.txt
} {1 {0 passed, 1 failed}}

cleanupTests
