# ==============================================================================
# spec.test                Tests of the spec reader and the command line
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

proc case {name} {
    return [file join $::root tests cases $name]
}

# Runs bin/bukref and returns its exit code and the last line it printed
proc bukref {args} {
    set code 0
    if {[catch {exec [file join $::root bin bukref] {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test read-1 {the default spec gives M} -body {
    set spec [bukref::spec::read [file join $root spec bandgap.tcl]]
    list [dict get $spec block] [dict get $spec kit] \
        [string is entier -strict [dict get $spec M]]
} -result {bukref_bandgap ihp-sg13g2 1}

test read-2 {a missing spec file is refused} -body {
    bukref::spec::read [case spec_no_such_file.tcl]
} -returnCodes error -match glob -result {*spec_no_such_file.tcl: no such spec file}

test read-3 {an empty spec file is refused} -body {
    bukref::spec::read [case spec_empty.tcl]
} -returnCodes error -match glob -result {*spec_empty.tcl: the spec file is empty}

test read-4 {a garbled spec file is refused with its line} -body {
    bukref::spec::read [case spec_garbled.tcl]
} -returnCodes error -match glob -result {*spec_garbled.tcl:3: *}

test read-5 {a spec file cannot run commands} -body {
    set path [makeFile {exec rm -rf build} spec_exec.tcl]
    bukref::spec::read $path
} -returnCodes error -match glob -result {*spec_exec.tcl:1: invalid command name "exec"} \
  -cleanup {removeFile spec_exec.tcl}

# ------------------------------------------------------------------------------
# M
# ------------------------------------------------------------------------------

test tiles-1 {M of one is the least allowed} -body {
    set path [case spec_m_one.tcl]
    bukref::spec::tiles [bukref::spec::read $path] $path
} -result 1

test tiles-2 {M of zero is refused} -body {
    set path [case spec_m_zero.tcl]
    bukref::spec::tiles [bukref::spec::read $path] $path
} -returnCodes error -match glob -result {*spec_m_zero.tcl: M must be at least 1, got 0}

test tiles-3 {a fraction is refused} -body {
    set path [case spec_m_fraction.tcl]
    bukref::spec::tiles [bukref::spec::read $path] $path
} -returnCodes error -match glob -result {*spec_m_fraction.tcl: M must be a whole number, got '2.5'}

test tiles-4 {a spec without M is refused} -body {
    set path [case spec_m_missing.tcl]
    bukref::spec::tiles [bukref::spec::read $path] $path
} -returnCodes error -match glob -result {*spec_m_missing.tcl: M is not set}

# ------------------------------------------------------------------------------
# Writing values into a spec file
# ------------------------------------------------------------------------------

test write-1 {M is written in place, the rest of the file kept} -setup {
    set path [makeFile "set kit ihp-sg13g2\nset M              64\nset M_range {16 100}\n" spec_write.tcl]
} -body {
    list [bukref::spec::write_value $path M 63] [viewFile spec_write.tcl]
} -cleanup {
    removeFile spec_write.tcl
} -result [list 1 "set kit ihp-sg13g2\nset M              63\nset M_range {16 100}"]

test write-2 {a list value replaces a braced one and keeps the comment} -setup {
    set path [makeFile "set resistor_types {R1 rppd R2 rsil top rppd} ;# chosen\n" spec_write.tcl]
} -body {
    list [bukref::spec::write_value $path resistor_types {R1 rsil R2 rhigh top rsil}] \
        [viewFile spec_write.tcl]
} -cleanup {
    removeFile spec_write.tcl
} -result [list 1 "set resistor_types {R1 rsil R2 rhigh top rsil} ;# chosen"]

test write-3 {an unchanged value leaves the file alone} -setup {
    set path [makeFile "set M 63\n" spec_write.tcl]
} -body {
    bukref::spec::write_value $path M 63
} -cleanup {
    removeFile spec_write.tcl
} -result 0

test write-4 {a file without the line is refused} -setup {
    set path [makeFile "set kit ihp-sg13g2\n" spec_write.tcl]
} -body {
    bukref::spec::write_value $path M 63
} -cleanup {
    removeFile spec_write.tcl
} -returnCodes error -match glob -result {*spec_write.tcl: no single 'set M' line to write M into}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# Each of these stops before Magic starts.

test command-1 {the layout step stops on M of zero} -body {
    bukref layout --spec [case spec_m_zero.tcl]
} -match glob -result {1 {bukref: *spec_m_zero.tcl: M must be at least 1, got 0}}

test command-2 {the layout step stops on a fraction} -body {
    bukref layout --spec [case spec_m_fraction.tcl]
} -match glob -result {1 {bukref: *spec_m_fraction.tcl: M must be a whole number, got '2.5'}}

test command-3 {the layout step stops on a missing spec file} -body {
    bukref layout --spec [case spec_no_such_file.tcl]
} -match glob -result {1 {bukref: *spec_no_such_file.tcl: no such spec file}}

test command-4 {an unknown step is refused with the usage of every step} -body {
    bukref nokit
} -result {2 {       bukref measure stab [--dir FOLDER]}}

cleanupTests
