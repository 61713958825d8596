# ==============================================================================
# blocks.test              Tests of the op-amp and start-up device groups
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

# name owner model d g s b w l ng current overdrive
set devices {
    {MPA  opamp   sg13_hv_pmos GN   PB   VDD  VDD 4.12 4.0  1 0 0}
    {MBS  opamp   sg13_hv_pmos SB   PB   VDD  VDD 4.12 4.0  3 0 0}
    {MP1  opamp   sg13_hv_pmos F1   INN  TAIL VDD 9.81 4.0  4 0 0}
    {MP2  opamp   sg13_hv_pmos F2   INP  TAIL VDD 9.81 4.0  4 0 0}
    {MBD  opamp   sg13_hv_nmos SB   VDD  VSS  VSS 0.30 100  1 0 0}
    {MSU  startup sg13_hv_pmos G    PB   VDD  VDD 4.12 4.0  1 0 0}
}

proc summary {groups} {
    lmap group $groups {
        list [dict get $group name] [dict get $group map] [dict get $group pair]
    }
}

# The devices with fields changed: name index value, repeated
proc with_row {args} {
    set result {}
    foreach row $::devices {
        foreach {name index value} $args {
            if {[lindex $row 0] eq $name} {
                set row [lreplace $row $index $index $value]
            }
        }
        lappend result $row
    }
    return $result
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

test groups-1 {the pair in common centroid, the rest by size with dummies, a lone unit without} -body {
    summary [bukref::blocks::groups $devices bukref_opamp]
} -result {{bukref_opamp_MP1MP2 {{D D D D D D} {D MP1 MP2 MP2 MP1 D} {D MP2 MP1 MP1 MP2 D} {D D D D D D}} {MP1 MP2}} {bukref_opamp_pmos_4p120_4p000 {{D MPA MBS MBS MBS D}} {}} {bukref_opamp_nmos_0p300_100p000 MBD {}}}

test groups-2 {only the devices of the cell are taken} -body {
    summary [bukref::blocks::groups $devices bukref_startup]
} -result {{bukref_startup_pmos_4p120_4p000 MSU {}}}

test groups-3 {the pair's channels swap order from row to row} -body {
    dict get [lindex [bukref::blocks::groups $devices bukref_opamp] 0] orders
} -result {{{INP INN} {F2 F1 TAIL TAIL}} {{INN INP} {F1 F2 TAIL TAIL}} {{INP INN} {F2 F1 TAIL TAIL}} {{INN INP} {F1 F2 TAIL TAIL}}}

test groups-4 {a row longer than the limit wraps, and the last row is filled with dummies} -body {
    set rows [bukref::blocks::groups [with_row MBS 9 12] bukref_opamp]
    dict get [lindex $rows 1] map
} -result {{D MPA MBS MBS MBS MBS MBS MBS MBS MBS MBS MBS MBS D} {D MBS D D D D D D D D D D D D}}

test groups-5 {the groups keep every unit of every device} -body {
    set count 0
    foreach group [bukref::blocks::groups $devices bukref_opamp] {
        foreach row [dict get $group map] {
            foreach entry $row {
                if {$entry ne "D"} {
                    incr count
                }
            }
        }
    }
    set count
} -result 13

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test refuse-1 {a pair with one half missing} -body {
    bukref::blocks::groups [lrange $devices 0 2] bukref_opamp
} -returnCodes error -result {MP2 of the matched pair MP1 and MP2 is missing from bukref_opamp}

test refuse-2 {halves of different lengths, in both orders} -body {
    list [catch {bukref::blocks::groups [with_row MP1 8 4.1] bukref_opamp} first] $first \
        [catch {bukref::blocks::groups [with_row MP2 8 4.1] bukref_opamp} second] $second
} -result {1 {the matched devices MP1 and MP2 differ in model, body, size or fingers} 1 {the matched devices MP1 and MP2 differ in model, body, size or fingers}}

test refuse-3 {a pair whose units are no multiple of four} -body {
    bukref::blocks::groups [with_row MP2 9 6] bukref_opamp
} -returnCodes error -match glob -result {the matched devices MP1 and MP2 differ*}

test refuse-4 {a pair of six units each} -body {
    bukref::blocks::groups [with_row MP1 9 6 MP2 9 6] bukref_opamp
} -returnCodes error -match glob -result {*multiple of 4*}

test refuse-5 {garbled rows: a short row, no fingers, a size of x} -body {
    list [catch {bukref::blocks::groups [list {MPA opamp sg13_hv_pmos GN PB VDD VDD 4.12}] bukref_opamp} a] $a \
        [catch {bukref::blocks::groups [with_row MPA 9 0] bukref_opamp} b] $b \
        [catch {bukref::blocks::groups [with_row MPA 7 x] bukref_opamp} c] $c
} -result {1 {device row 'MPA opamp sg13_hv_pmos GN PB VDD VDD 4.12' needs 12 fields} 1 {device MPA has '0' fingers} 1 {device MPA has a size of 'x' um}}

test refuse-6 {a group with two bodies} -body {
    bukref::blocks::groups [with_row MBS 6 VSS] bukref_opamp
} -returnCodes error -result {device MBS has body VSS, unlike the rest of its group}

test refuse-7 {a cell with no devices} -body {
    bukref::blocks::groups $devices bukref_nokit
} -returnCodes error -result {no device belongs to bukref_nokit}

# ------------------------------------------------------------------------------
# Wiring of a pair
# ------------------------------------------------------------------------------

set pair_group [dict create pair {MP1 MP2} nets {MP1 {F1 INN TAIL} MP2 {F2 INP TAIL}}]

test lengths-1 {equal lengths pass, a shared source is not compared} -body {
    bukref::blocks::check_lengths $pair_group {F1 {metal1 10 metal2 20} F2 {metal1 10 metal2 20}
        INN {metal1 5 metal2 7} INP {metal1 5 metal2 7} TAIL {metal1 3}}
} -result {}

test lengths-2 {a difference just past the tolerance fails, in both orders} -body {
    set past [expr {20 + 2e-6}]
    list [catch {bukref::blocks::check_lengths $pair_group [list F1 {metal1 10 metal2 20} F2 [list metal1 10 metal2 $past] \
        INN {metal1 5 metal2 7} INP {metal1 5 metal2 7}]} a] $a \
        [catch {bukref::blocks::check_lengths $pair_group [list F1 [list metal1 10 metal2 $past] F2 {metal1 10 metal2 20} \
        INN {metal1 5 metal2 7} INP {metal1 5 metal2 7}]} b] $b
} -result {1 {F1 of MP1 and F2 of MP2 take 20.000000 and 20.000002 um of metal2} 1 {F1 of MP1 and F2 of MP2 take 20.000002 and 20.000000 um of metal2}}

test lengths-3 {a difference inside the tolerance passes} -body {
    bukref::blocks::check_lengths $pair_group [list F1 {metal1 10 metal2 20} F2 [list metal1 10 metal2 [expr {20 + 5e-7}]] \
        INN {metal1 5 metal2 7} INP {metal1 5 metal2 7}]
} -result {}

test lengths-4 {a layer missing on one half fails} -body {
    bukref::blocks::check_lengths $pair_group {F1 {metal1 10 metal2 20} F2 {metal1 10}
        INN {metal1 5 metal2 7} INP {metal1 5 metal2 7}}
} -returnCodes error -result {F1 of MP1 and F2 of MP2 take 20.000000 and 0.000000 um of metal2}

cleanupTests
