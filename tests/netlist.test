# ==============================================================================
# netlist.test             Tests of the op-amp sizing and netlist writer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set runs [file join $root build test netlist]
file delete -force $runs
file mkdir $runs

proc case {name} {
    return [file join $::root tests cases $name]
}

set kit [bukref::kit::read [file join $root kit sg13g2.tcl]]
set sized [bukref::opamp::read_sized [case sized_bandgap.tcl]]
dict set sized strip_length 50.0
set amp [bukref::opamp::size $kit $sized]

proc write {name text} {
    set path [file join $::runs $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Fingers and areas
# ------------------------------------------------------------------------------

test fingers-1 {a width at the finger limit is one finger} -body {
    bukref::opamp::fingers 10.0
} -result {10.0 1}

test fingers-2 {a width just past the finger limit is two} -body {
    bukref::opamp::fingers 10.01
} -result {5.01 2}

test area-1 {an area just past what 16 um gives at the overdrive takes 16 um, widened} -body {
    set width [bukref::mos::width $kit sg13_hv_nmos tt 16 27 1e-6 0.25]
    lassign [bukref::opamp::area_device $kit sg13_hv_nmos 1e-6 0.25 [expr {$width * 16 + 1.0}]] w l
    list $l [expr {$w * $l >= $width * 16 + 1.0}] [expr {$w > $width}]
} -result {16.0 1 1}

test area-2 {an area just inside what 16 um gives takes a shorter length} -body {
    set width [bukref::mos::width $kit sg13_hv_nmos tt 16 27 1e-6 0.25]
    lindex [bukref::opamp::area_device $kit sg13_hv_nmos 1e-6 0.25 [expr {$width * 16 - 1.0}]] 1
} -result 8.0

# ------------------------------------------------------------------------------
# Matched devices
# ------------------------------------------------------------------------------
# The areas grow in steps of 1.25 until the input sigma meets the allowance.

test matched-1 {the chosen areas meet the allowance} -body {
    expr {[dict get $amp sigma_input] <= [dict get $sized sigma_opamp_input]}
} -result 1

test matched-2 {an allowance just below the chosen sigma takes a larger scale} -body {
    set tighter [dict replace $sized sigma_opamp_input [expr {[dict get $amp sigma_input] * 0.999}]]
    set result [bukref::opamp::matched $kit $tighter [dict get $amp unit]]
    list [expr {[dict get $result scale] > [dict get $amp scale]}] \
        [expr {[dict get $result sigma] < [dict get $amp sigma_input]}]
} -result {1 1}

test matched-3 {an allowance no area can meet is refused} -body {
    bukref::opamp::matched $kit [dict replace $sized sigma_opamp_input 1e-6] [dict get $amp unit]
} -returnCodes error -match glob -result {no area of the input pair, sinks and mirror up to * times the sizing's meets 0.001 mV at the input}

test load-1 {the load sources the load ratio times I, to a unit} -body {
    expr {abs([dict get $amp load_fingers] * [dict get $amp unit] \
        - [dict get $sized load_ratio] * [dict get $sized core_current]) <= 0.5 * [dict get $amp unit]}
} -result 1

test load-2 {a load ratio that leaves the driver no current is refused} -body {
    bukref::opamp::size $kit [dict replace $sized load_ratio 2.0]
} -returnCodes error -match glob -result {the output-stage load of 16 units does not exceed the core's demand of *}

# ------------------------------------------------------------------------------
# Reading the sizing
# ------------------------------------------------------------------------------

test kit-1 {a kit file without MOS tables is refused} -body {
    set channel [open [file join $root kit sg13g2.tcl] r]
    set text [read $channel]
    close $channel
    regsub -all -line {^mos_.*$} $text {} text
    bukref::opamp::run [write no_mos.tcl $text] [case sized_bandgap.tcl] 50.0 [file join $runs unused.tcl] test
} -returnCodes error -match glob -result {*no_mos.tcl: no MOS tables; run bin/bukref extract and bin/bukref fit}

test sized-1 {a missing sizing result is refused} -body {
    bukref::opamp::read_sized [file join $runs none.tcl]
} -returnCodes error -match glob -result {*none.tcl: no sizing result; run bin/bukref size first}

test sized-2 {a sizing result without load_ratio is refused} -body {
    set channel [open [case sized_bandgap.tcl] r]
    set text [read $channel]
    close $channel
    regsub -line {^set load_ratio.*$} $text {} text
    bukref::opamp::read_sized [write no_ratio.tcl $text]
} -returnCodes error -match glob -result {*no_ratio.tcl: load_ratio is missing or not a number}

test sized-3 {a garbled resistor line is refused with its line} -body {
    bukref::opamp::read_sized [write bad_resistor.tcl "set M 54\nresistor R1 rppd 1 39.3\n"]
} -returnCodes error -match glob -result {*bad_resistor.tcl:2: a resistor line needs name, type, count, length, width and value}

test opamp-read-1 {a device line with a field missing is refused with its line} -body {
    bukref::netlist::read_opamp [write bad_device.tcl "device MP1 opamp sg13_hv_pmos F1 INN TAIL VDD 8.61 4.0 7 6.8e-07\n"]
} -returnCodes error -match glob -result {*bad_device.tcl:1: a device line needs 12 fields}

test opamp-read-2 {a file with no device is refused} -body {
    bukref::netlist::read_opamp [write no_device.tcl "npn QB1 opamp NA NA 1\n"]
} -returnCodes error -match glob -result {*no_device.tcl: no device rows}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

set opamp_path [write opamp.tcl [bukref::opamp::result_file $amp test]]
set netlist [bukref::netlist::bandgap $sized [bukref::netlist::read_opamp $opamp_path] test]

test netlist-1 {no instance carries m=} -body {
    regexp -nocase -line {^x.*\sm=} $netlist
} -result 0

test netlist-2 {every instance is a kit device or a cell of the project} -body {
    set known {npn13G2 sg13_hv_pmos sg13_hv_nmos sg13_lv_nmos rppd rsil rhigh cap_cmim
        bukref_qarray bukref_rppd_array bukref_rsil_row bukref_opamp bukref_startup}
    set unknown {}
    foreach line [split $netlist \n] {
        if {[string match -nocase x* $line]} {
            set model ""
            foreach word [lrange $line 1 end] {
                if {[string first = $word] < 0} {
                    set model $word
                }
            }
            if {$model ni $known} {
                lappend unknown $line
            }
        }
    }
    set unknown
} -result {}

test netlist-3 {R1 runs from A to E1 and R2 from B to E2 in their sized types} -body {
    list [regexp -line {^XR1_1 A E1 VSS rppd } $netlist] [regexp -line {^XR2_1 B E2 VSS rsil } $netlist]
} -result {1 1}

test netlist-4 {the bias pair holds 1 and 8 npn units} -body {
    list [llength [regexp -all -inline -line {^XQB1_\d+ } $netlist]] \
        [llength [regexp -all -inline -line {^XQB2_\d+ } $netlist]]
} -result {1 8}

test netlist-5 {each resistor row has a dummy at each end, every terminal on VSS} -body {
    llength [regexp -all -inline -line {^XD[PS]_[12] VSS VSS VSS } $netlist]
} -result 4

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

test half-1 {the hot half runs in steps of 14 C to exactly 125 C} -body {
    bukref::netlist::half 125 15
} -result 14.0

test half-2 {the cold half runs in steps of 13.4 C to exactly -40 C} -body {
    bukref::netlist::half -40 15
} -result -13.4

test half-3 {the datasheet form takes 4.9 C up and 4.1875 C down, where 67/14 C is no short decimal} -body {
    list [bukref::netlist::half 125 5] [bukref::netlist::half -40 5]
} -result {4.9 -4.1875}

cleanupTests
