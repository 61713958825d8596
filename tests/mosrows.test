# ==============================================================================
# mosrows.test             Tests of the MOS units, groups and composer in Magic
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set folder  [file join $root build test mosrows]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Runs Magic on a script in the test folder; returns the lines it printed
# after RESULT
proc magic_run {name body} {
    file mkdir $::folder
    set script [file join $::folder $name.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        [list lappend auto_path [file join $::root tcl]] \
        [list package require bukref] \
        [list addpath [file join $::root layout leaf]] \
        $body {quit -noprompt}] \n]
    close $channel
    set output [exec -ignorestderr magic -dnull -noconsole -rcfile $::magicrc $script 2>@1]
    return [lmap line [split $output \n] {
        if {![string match "RESULT *" $line]} continue
        string range $line 7 end
    }]
}

# Boxes of one layer of a GDS, one list {cell x1 y1 x2 y2} each, um
proc boxes {gds layer} {
    set lines [exec klayout -b -r [file join $::root tests gds_boxes.py] -rd gds=$gds -rd layer=$layer]
    return [split [string trim $lines] \n]
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

test unit-1 {stretched gates and capacitor have the sizes asked} -body {
    magic_run units {
        bukref::units::mos_cell sg13_hv_pmos 9.2 4.0
        puts "RESULT [lmap v [bukref::units::extent hvpmos] {format %.3f $v}]"
        bukref::units::mos_cell sg13_hv_nmos 0.3 0.45
        puts "RESULT [lmap v [bukref::units::extent hvnmos] {format %.3f $v}]"
        bukref::units::mim_cell 45.6 30.0
        puts "RESULT [lmap v [bukref::units::extent mimcap] {format %.3f $v}]"
    }
} -result {{4.000 9.200} {0.450 0.300} {45.600 30.000}}

test unit-2 {sizes below the leaves and an unknown model are refused} -body {
    magic_run refused {
        puts "RESULT [catch {bukref::units::mos_cell sg13_hv_pmos 0.29 4} message] $message"
        puts "RESULT [catch {bukref::units::mos_cell sg13_hv_nmos 1 0.44} message] $message"
        puts "RESULT [catch {bukref::units::mos_cell sg13_lv_nmos 1 1} message] $message"
        puts "RESULT [catch {bukref::units::mim_cell 1.9 5} message] $message"
        puts "RESULT [catch {bukref::units::ring_cell ptap 1.1 5} message] $message"
    }
} -result {{1 a sg13_hv_pmos unit of 0.29 by 4 um is smaller than the leaf's 0.3 by 0.45 um} {1 a sg13_hv_nmos unit of 1 by 0.44 um is smaller than the leaf's 0.3 by 0.45 um} {1 no leaf unit for model 'sg13_lv_nmos'} {1 a MIM capacitor of 1.9 by 5 um is smaller than the leaf's} {1 a ring of inner half size 1.1 by 5 um is smaller than the leaf's}}

# ------------------------------------------------------------------------------
# A pair's wiring
# ------------------------------------------------------------------------------
# The ABBA over BAAB pair with its channel orders swapped from row to row
# takes equal lengths; with one order for every row it does not.

set pair_map {{D D D D D D} {D A B B A D} {D B A A B D} {D D D D D D}}
set pair_nets {A {F1 INN TAIL} B {F2 INP TAIL}}
set swapped {{{INN INP} {F1 F2 TAIL}} {{INP INN} {F2 F1 TAIL}} {{INN INP} {F1 F2 TAIL}} {{INP INN} {F2 F1 TAIL}}}
set same    {{{INN INP} {F1 F2 TAIL}} {{INN INP} {F1 F2 TAIL}} {{INN INP} {F1 F2 TAIL}} {{INN INP} {F1 F2 TAIL}}}

test pair-1 {swapped orders give equal lengths, one order does not} -body {
    set outcomes {}
    foreach {name orders} [list swapped $swapped same $same] {
        set group [dict create pair {A B} nets $pair_nets]
        lappend outcomes [magic_run pair_$name [join [list \
            [list set drawn [list bukref::mosrows::group pair_$name sg13_hv_pmos 2.0 1.0 $pair_map $pair_nets VDD $orders]] \
            {set drawn [eval $drawn]} \
            [list set group $group] \
            {puts "RESULT [catch {bukref::blocks::check_lengths $group [dict get $drawn lengths]} message] $message"}] \n]]
    }
    set outcomes
} -match glob -result {{{0 }} {{1 F1 of A and F2 of B take * and * um of metal1}}}

# ------------------------------------------------------------------------------
# Channel orders
# ------------------------------------------------------------------------------

test order-1 {a net named twice in the order takes one track} -body {
    list [bukref::mosrows::ordered {F1 TAIL F2} {F1 F2 TAIL TAIL}] \
        [bukref::mosrows::ordered {NB VSS} {NB NB}]
} -result {{F1 F2 TAIL} {NB VSS}}

test order-2 {a net of the order that is not in the channel is left out} -body {
    list [bukref::mosrows::ordered {F1 TAIL} {F2 F1 TAIL}] [bukref::mosrows::ordered {F1 TAIL} {}]
} -result {{F1 TAIL} {F1 TAIL}}

test order-3 {the order is kept, in both orders, and the rest follow as found} -body {
    list [bukref::mosrows::ordered {A B C D} {C A}] [bukref::mosrows::ordered {A B C D} {A C}]
} -result {{C A B D} {A C B D}}

# ------------------------------------------------------------------------------
# Pairs drawn from the block's own groups
# ------------------------------------------------------------------------------
# Each pair shares a net between its halves: the source TAIL of the PMOS pair,
# and the gate NB and the source VSS, which is also the body, of the NMOS pair.
# Every net of a channel must take exactly one track, so one pin, and the
# lengths must still match.

set shared_devices {
    {MP1 opamp sg13_hv_pmos D1 INN TAIL VDD 2.0 1.0 4 0 0}
    {MP2 opamp sg13_hv_pmos D2 INP TAIL VDD 2.0 1.0 4 0 0}
    {MN1 opamp sg13_hv_nmos F1 NB   VSS  VSS 2.0 1.0 4 0 0}
    {MN2 opamp sg13_hv_nmos F2 NB   VSS  VSS 2.0 1.0 4 0 0}
}

# Draws the shared pairs; prints each group's pins per net, the outcome of
# the length check and, with a GDS name, writes the GDS
proc shared_run {name {gds ""}} {
    set script [list [list set groups [bukref::blocks::groups $::shared_devices bukref_opamp]]]
    lappend script {
        foreach group $groups {
            dict with group {
                set drawn [bukref::mosrows::group $name $model $width $length $map $nets $body $orders]
            }
            set count {}
            foreach pin [dict get $drawn pins] {
                dict incr count [lindex $pin 0]
            }
            set checked [catch {bukref::blocks::check_lengths $group [dict get $drawn lengths]} message]
            puts "RESULT [list [dict get $group name] [lsort -stride 2 $count] $checked $message]"
        }
    }
    if {$gds ne ""} {
        lappend script {load shared_top} \
            {getcell bukref_opamp_MP1MP2 child 0 0 parent 0um 0um} \
            [list gds write $gds]
    }
    return [magic_run $name [join $script \n]]
}

test pair-2 {a net shared by the halves of a pair takes one track a row} -body {
    shared_run shared
} -result {{bukref_opamp_MP1MP2 {D1 2 D2 2 INN 2 INP 2 TAIL 2 VDD 8} 0 {}} {bukref_opamp_MN1MN2 {F1 2 F2 2 NB 2 VSS 8} 0 {}}}

# Via1 cuts of the PMOS pair grouped by strap: cuts at one x within half a
# track pitch of each other belong to one strap. The body's single cut at the
# ring, the rightmost column, is left out.
test pair-3 {every strap of a pair reaches its track through two Via1 cuts} -body {
    set gds [file join $folder shared.gds]
    shared_run shared_gds $gds
    set columns {}
    foreach line [boxes $gds 19/0] {
        lassign $line cell x1 y1 x2 y2
        if {$cell eq "bukref_opamp_MP1MP2"} {
            dict lappend columns [format %.3f [expr {($x1 + $x2) / 2.0}]] [expr {($y1 + $y2) / 2.0}]
        }
    }
    set ring [lindex [lsort -real [dict keys $columns]] end]
    set sizes {}
    dict for {x ys} $columns {
        if {$x == $ring} {
            continue
        }
        set last ""
        foreach y [lsort -real $ys] {
            if {$last eq "" || $y - $last > 0.5} {
                lappend sizes 0
            }
            lset sizes end [expr {[lindex $sizes end] + 1}]
            set last $y
        }
    }
    set straps {}
    foreach size $sizes {
        dict incr straps $size
    }
    lsort -stride 2 -integer $straps
} -result {2 72}

# ------------------------------------------------------------------------------
# The composer's check of the wiring above Metal3
# ------------------------------------------------------------------------------
# Two fake parts of one Metal1 square each, 30 um high, one in each column.
# N1 and N3 drop from Metal4 on the left and cross on the right, so N3's
# trunk lies right of N1's and N1's crossing at y meets N3's left stub at
# 10 um when they are nearer than 0.5 um.

proc compose_case {crossing_y} {
    set left [dict create cell left_part box {0 0 10 30} pins [list \
        {N1 metal4 8 4.75 10 5.25} {N3 metal4 8 9.75 10 10.25}]]
    set right [dict create cell right_part box {0 0 10 29} pins [list \
        [list N1 metal2 9 [expr {$crossing_y - 0.25}] 10 [expr {$crossing_y + 0.25}]] \
        {N3 metal2 9 4.75 10 5.25}]]
    return [magic_run compose_[string map {. p} $crossing_y] [join [list \
        {load left_part} {bukref::tiler::paint_um metal1 0 0 1 1} \
        {load right_part} {bukref::tiler::paint_um metal1 0 0 1 1} \
        [list set parts [list $left $right]] \
        {puts "RESULT [catch {bukref::mosrows::compose composed $parts {N1 N3}} message] $message"}] \n]]
}

test compose-1 {a crossing 0.5 um clear of another net passes, 0.49 um fails} -body {
    list [compose_case 11.0] [compose_case 10.99]
} -match glob -result {{{0 *}} {{1 in composed the wiring of * and * above Metal3 meets near *}}}

test compose-2 {the same crossing below the stub, in the other order} -body {
    list [compose_case 9.0] [compose_case 9.01]
} -match glob -result {{{0 *}} {{1 in composed the wiring of * and * above Metal3 meets near *}}}

# Three fake parts of one Metal1 square each, pinned on Metal2 at their right
# side: A of 30 um and B of 10 um high, both of the given width, and C of 10
# by 28 um. Placed by height alone, B would go beside A and double the width.
proc columns_case {name width} {
    set parts {}
    set script {}
    foreach {part part_width height} [list A $width 30 C 10 28 B $width 10] {
        lappend script [list load ${name}_$part] {bukref::tiler::paint_um metal1 0 0 1 1}
        lappend parts [dict create cell ${name}_$part box [list 0 0 $part_width $height] \
            pins [list [list N$part metal2 [expr {$part_width - 1}] 4.75 $part_width 5.25]]]
    }
    lappend script [list set parts $parts] \
        {puts "RESULT [lrange [dict get [bukref::mosrows::compose composed $parts {NA NB NC}] box] 2 3]"}
    return [magic_run columns_$name [join $script \n]]
}

test compose-3 {wide parts share a column, narrow ones stand side by side} -body {
    list [columns_case wide 100] [columns_case narrow 10]
} -result {{{116.9 45.0}} {{26.9 43.0}}}

cleanupTests
