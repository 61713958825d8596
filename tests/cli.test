# ==============================================================================
# cli.test                 Tests of the command line options
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set usage [join {
    {usage: bukref extract [--spec FILE]}
    {       bukref fit [--spec FILE] [--out FILE]}
    {       bukref size [--spec FILE] [--kit FILE]}
    {       bukref explore [--spec FILE] [--kit FILE]}
    {       bukref layout [--spec FILE]}
    {       bukref netlist [--spec FILE]}
    {       bukref views [--spec FILE]}
    {       bukref opamp [--spec FILE] [--extracted FILE]}
    {       bukref measure tc [--dir FOLDER] [--predicted FILE]}
    {       bukref measure startup [--dir FOLDER]}
    {       bukref measure stab [--dir FOLDER]}
} \n]

# Runs bin/bukref and returns its exit code, output and error output
proc bukref {args} {
    set errors [makeFile {} cli_stderr.txt]
    set code 0
    if {[catch {exec [file join $::root bin bukref] {*}$args 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set error_output [string trimright [read $channel]]
    close $channel
    removeFile cli_stderr.txt
    return [list $code [string trim $output] $error_output]
}

# ------------------------------------------------------------------------------
# Refused options
# ------------------------------------------------------------------------------
# Each step stops at the option, before it reads or runs anything.

foreach {step arguments} {
    extract {extract --kit nokit}
    fit     {fit --kit nokit}
    size    {size --out nokit.tcl}
    explore {explore --out nokit.tcl}
    layout  {layout --kit nokit}
    netlist {netlist --kit nokit}
    views   {views --kit nokit}
    opamp   {opamp --kit nokit}
    measure {measure tc --spec nokit.tcl}
} {
    test refuse-$step "$step refuses an option it does not take" -body {
        bukref {*}$arguments
    } -result [list 2 {} $usage]
}

# ------------------------------------------------------------------------------
# Missing values and unknown steps
# ------------------------------------------------------------------------------

test value-1 {an option without its value is refused} -body {
    bukref size --spec
} -result [list 2 {} $usage]

test value-2 {an option followed by another option is refused} -body {
    bukref size --spec --kit nokit.tcl
} -result [list 2 {} $usage]

test value-3 {the run folder of measure needs its value} -body {
    bukref measure tc --dir
} -result [list 2 {} $usage]

test step-1 {an unknown step is refused} -body {
    bukref nokit
} -result [list 2 {} $usage]

test step-2 {no step is refused} -body {
    bukref
} -result [list 2 {} $usage]

test step-3 {measure without a bench is refused} -body {
    bukref measure
} -result [list 2 {} $usage]

test step-4 {measure of an unknown bench is refused} -body {
    bukref measure nokit
} -result [list 2 {} $usage]

test step-5 {an option in place of the step is refused} -body {
    bukref --spec nokit.tcl
} -result [list 2 {} $usage]

cleanupTests
