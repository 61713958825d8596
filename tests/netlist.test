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

# ------------------------------------------------------------------------------
# Common-centroid groups
# ------------------------------------------------------------------------------
# Each device of a matched pair is drawn in groups of four single-finger units.

test grouped-1 {counts of 4 and 8 stay, 5 and 9 just past them take the next group} -body {
    lmap count {4 5 8 9} {lindex [bukref::opamp::grouped 36.0 36.0 $count] 1}
} -result {4 8 8 12}

test grouped-2 {a count of 6 is rounded to 8 and one of 1 to 4} -body {
    list [bukref::opamp::grouped 18.38 18.38 6] [bukref::opamp::grouped 9.19 9.19 1]
} -result {{2.3 8} {2.3 4}}

test grouped-3 {the finger takes the grid width nearest the same total} -body {
    bukref::opamp::grouped 147.15 147.15 15
} -result {9.2 16}

test grouped-4 {a nearest width below the least is rounded up, one above it is kept} -body {
    list [bukref::opamp::grouped 18.37 18.37 2] [bukref::opamp::grouped 18.37 18.30 2]
} -result {{4.6 4} {4.59 4}}

test grouped-5 {a total below the least is raised to reach it} -body {
    bukref::opamp::grouped 18.30 18.37 4
} -result {4.6 4}

test grouped-6 {a garbled, zero or fractional count is refused} -body {
    lmap count {6x 0 2.5} {
        catch {bukref::opamp::grouped 18.38 18.38 $count} message
        set message
    }
} -result {{a matched device needs a whole finger count of 1 or more, not '6x'} {a matched device needs a whole finger count of 1 or more, not '0'} {a matched device needs a whole finger count of 1 or more, not '2.5'}}

# Rows of the sizing by name: finger width, length and count
proc geometry {amp names} {
    set found {}
    foreach row [dict get $amp devices] {
        lassign $row name - - - - - - width length count
        if {$name in $names} {
            dict set found $name [list $width $length $count]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no device $name in the sizing"
        }
    }
    return $found
}

test centroid-1 {every matched device is whole groups of four, each pair of one finger and length} -body {
    set devices [geometry $amp {MP1 MP2 MN1 MN2 MM1 MM2}]
    lmap {first second} {MP1 MP2 MN1 MN2 MM1 MM2} {
        lassign [dict get $devices $first] width length count
        list [expr {$count >= 4 && $count % 4 == 0}] [expr {[dict get $devices $second] eq [dict get $devices $first]}]
    }
} -result {{1 1} {1 1} {1 1}}

test centroid-2 {MNB and MNCP hold half the count of MN1 in its finger and length} -body {
    set devices [geometry $amp {MN1 MNB MNCP}]
    lassign [dict get $devices MN1] width length count
    lmap name {MNB MNCP} {
        expr {[dict get $devices $name] eq [list $width $length [expr {$count / 2}]]}
    }
} -result {1 1}

test centroid-3 {no matched device falls below the area that the loop chose} -body {
    set chosen [bukref::opamp::matched $kit $sized [dict get $amp unit]]
    set devices [geometry $amp {MP1 MN1 MM1}]
    set least [list MP1 [expr {[dict get $chosen pair_finger] * [dict get $chosen pair_count] * [dict get $chosen pair_length]}] \
        MN1 [expr {[dict get $chosen sink_width] * [dict get $chosen nl]}] \
        MM1 [expr {[dict get $chosen mirror_width] * [dict get $chosen mirror_length]}]]
    lmap {name area} $least {
        lassign [dict get $devices $name] width length count
        expr {$width * $count * $length >= $area - 1e-6}
    }
} -result {1 1 1}

test centroid-4 {a sizing without MNB is refused by the row reader} -body {
    geometry [dict create devices [lsearch -all -inline -not -index 0 [dict get $amp devices] MNB]] {MN1 MNB}
} -returnCodes error -result {no device MNB in the sizing}

test centroid-5 {the committed netlist draws the matched devices in groups of four, MNB and MNCP at half of MN1} -body {
    set channel [open [file join $root netlist bukref_bandgap.spice] r]
    set text [read $channel]
    close $channel
    set counts {}
    foreach name {MP1 MP2 MN1 MN2 MM1 MM2 MNB MNCP} {
        if {![regexp -line "^X$name \\S+ \\S+ \\S+ \\S+ sg13_hv_\\w+ w=\\S+ l=\\S+ ng=(\\d+)\$" $text -> count]} {
            error "no instance X$name with ng= in the committed netlist"
        }
        dict set counts $name $count
    }
    list [lmap name {MP1 MP2 MN1 MN2 MM1 MM2} {expr {[dict get $counts $name] % 4 == 0}}] \
        [lmap name {MNB MNCP} {expr {2 * [dict get $counts $name] == [dict get $counts MN1]}}]
} -result {{1 1 1 1 1 1} {1 1}}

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

test tc-1 {both forms of the tc bench set maxord to 1 ahead of their sweeps} -body {
    set found {}
    foreach {name step} $bukref::netlist::tc_steps {
        set text [bukref::netlist::tc_bench $name $step "bin/bukref netlist" {VREF 1.2000 A 0.6058}]
        lappend found $name [regexp {\n\.option maxord=1\n(.*\n)?\.control\n(.*\n)?dc temp } $text]
    }
    set found
} -result {tc 1 tc_datasheet 1}

# ------------------------------------------------------------------------------
# Reading the netlist back
# ------------------------------------------------------------------------------

set cells [bukref::netlist::subckts $netlist]

test subckts-1 {every subcircuit of the netlist is read with its ports} -body {
    list [dict keys $cells] [lindex [dict get $cells bukref_opamp] 0]
} -result {{bukref_rppd_array bukref_rsil_row bukref_opamp bukref_startup bukref_bandgap} {VDD VSS INN INP OUT PB}}

test subckts-2 {a subcircuit inside another is refused} -body {
    bukref::netlist::subckts ".subckt a X\n.subckt b Y\n.ends\n.ends\n"
} -returnCodes error -result {line 2: .subckt b inside a}

test subckts-3 {a subcircuit without .ends is refused} -body {
    bukref::netlist::subckts ".subckt a X\nX1 X 0 b\n"
} -returnCodes error -result {subcircuit a has no .ends}

test subckts-4 {a continuation line is refused, not dropped} -body {
    bukref::netlist::subckts ".subckt a X\nX1 X\n+ 0 b\n.ends\n"
} -returnCodes error -result {line 3: continuation lines are not read}

# A small block with an lv NMOS, an npn and the npn array, two levels deep
set small [bukref::netlist::subckts [join {
    ".subckt inner P Q VSS"
    "XN1 P Q M VSS sg13_lv_nmos w=1u l=0.13u ng=1"
    "XQ1 M M VSS VSS npn13G2 Nx=1"
    "XQ2 M M VSS VSS npn13G2 Nx=1"
    ".ends inner"
    ".subckt top VDD VREF VSS"
    "X1 E1 E2 VSS bukref_qarray"
    "X2 VDD VREF VSS inner"
    ".ends top"
} \n]]

test watch-1 {npn pairs are listed once each, the array from its ports, and every lv pair} -body {
    join [lindex [bukref::netlist::watch_lines $small top {VDD vdd VREF vref VSS 0} xdut] 0] \n
} -result {let npn_1 = v(xdut.e1)
let npn_2 = v(xdut.e2)
let npn_3 = v(xdut.x2.m)
let lv_1 = v(vdd) - v(vref)
let lv_2 = v(vdd) - v(xdut.x2.m)
let lv_3 = v(vdd)
let lv_4 = v(vref) - v(xdut.x2.m)
let lv_5 = v(vref)
let lv_6 = v(xdut.x2.m)}

test watch-2 {the block has npn pairs and no lv NMOS} -body {
    set names [lindex [bukref::netlist::watch_lines $cells bukref_bandgap {VDD vdd VREF vref VSS 0} xdut] 1]
    list [llength [lsearch -all $names npn_*]] [llength [lsearch -all $names lv_*]]
} -result {4 0}

test watch-3 {a cell with too few nodes is refused} -body {
    set broken [bukref::netlist::subckts ".subckt top A VSS\nX2 A inner\n.ends\n.subckt inner P Q VSS\n.ends\n"]
    bukref::netlist::watch_lines $broken top {A a VSS 0} ""
} -returnCodes error -result {X2: inner has 3 ports, the instance 1 nodes}

test assembled-1 {the assembled top keeps the block's instances, one pin moved} -body {
    lassign [bukref::netlist::assembled $cells bukref_bandgap {{X4 INP bos}}] lines
    join $lines \n
} -result {X1 e1 e2 0 bukref_qarray
X2 vref t a b e1 0 bukref_rppd_array
X3 b e2 0 bukref_rsil_row
X4 vdd 0 a bos vref pb bukref_opamp
X5 vdd 0 vref b pb bukref_startup}

test assembled-4 {an instance keeps its parameters} -body {
    set with [bukref::netlist::subckts ".subckt inner P VSS\n.ends\n.subckt top A VSS\nX1 A VSS inner k=2\n.ends\n"]
    lindex [bukref::netlist::assembled $with top {}] 0
} -result {{X1 a 0 inner k=2}}

test assembled-2 {a port that the cell lacks is refused} -body {
    bukref::netlist::assembled $cells bukref_bandgap {{X4 INQ bos}}
} -returnCodes error -result {bukref_opamp has no port INQ}

test assembled-3 {the committed stab and release benches hold the committed block's instances} -body {
    set channel [open [file join $root netlist bukref_bandgap.spice] r]
    set committed_cells [bukref::netlist::subckts [read $channel]]
    close $channel
    set found {}
    foreach {bench moved} {stab.sp {X4 OUT out} release.sp {X4 INP bos}} {
        set channel [open [file join $root benches $bench] r]
        set text [read $channel]
        close $channel
        set committed [regexp -all -inline -line {^X\d+ .*$} $text]
        set block [lindex [bukref::netlist::assembled $committed_cells bukref_bandgap [list $moved]] 0]
        lappend found [expr {$committed eq $block}]
    }
    set found
} -result {1 1}

cleanupTests
