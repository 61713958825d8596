# ==============================================================================
# top.test                 Tests of the top cell's plan
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

source [file join $root tests cases top_parts.tcl]

# Shapes of a plan on one net and layer
proc shapes_of {plan net layer} {
    set found {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq $layer && [lindex $shape 1] eq $net} {
            lappend found [lrange $shape 2 end]
        }
    }
    return $found
}

proc overlaps {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b a1 b1 a2 b2
    expr {$a1 < $x2 && $x1 < $a2 && $b1 < $y2 && $y1 < $b2}
}

# A plan of the given parts with one value replaced
proc plan_with {path value} {
    set parts $::top_parts
    dict set parts {*}$path $value
    list [catch {bukref::top::plan $parts} message] $message
}

# ------------------------------------------------------------------------------
# A whole plan
# ------------------------------------------------------------------------------

test top-1 {the parts give a plan whose E1 and E2 joins are the same shapes} -body {
    set plan [bukref::top::plan $top_parts]
    set joins [dict get $plan joins]
    list [llength [dict get $joins E1]] [expr {[dict get $joins E1] eq [dict get $joins E2]}]
} -result {9 1}

test top-2 {every via of the plan has its cuts in pairs, two on each join} -body {
    set plan [bukref::top::plan $top_parts]
    set counts {}
    foreach shape [dict get [dict get $plan joins] E1] {
        dict incr counts [lindex $shape 0]
    }
    set odd 0
    foreach via {via1 via2 via3} {
        foreach net {VDD VSS VREF A B E1 E2 PB} {
            if {[llength [shapes_of $plan $net $via]] % 2} {
                incr odd
            }
        }
    }
    list [dict get $counts via2] [dict get $counts via3] $odd
} -result {2 2 0}

test top-3 {the ports lie at the left edge on Metal4, in port order} -body {
    set plan [bukref::top::plan $top_parts]
    set left [lindex [dict get $plan box] 0]
    lmap pin [dict get $plan pins] {
        lassign $pin net layer x1
        list $net $layer [expr {abs($x1 - $left) < 1e-9}]
    }
} -result {{VDD metal4 1} {VREF metal4 1} {VSS metal4 1}}

test top-4 {no wire of A or B lies under the VDD track, and B's track lies highest} -body {
    set plan [bukref::top::plan $top_parts]
    set vdd [lindex [shapes_of $plan VDD metal4] 0]
    set under 0
    foreach net {A B} {
        foreach layer {metal2 metal3} {
            foreach shape [shapes_of $plan $net $layer] {
                incr under [overlaps $shape $vdd]
            }
        }
    }
    set tracks [dict get $plan tracks]
    list $under [expr {[dict get $tracks B] > [dict get $tracks A]}] \
        [expr {[dict get $tracks VDD] < [dict get $tracks VSS]}]
} -result {0 1 1}

test top-5 {the start-up is turned upside down, so its pins meet the channel below it} -body {
    set plan [bukref::top::plan $top_parts]
    lassign [dict get $plan places bukref_startup] dx dy flip
    set pin [bukref::top::moved {B metal3 15.6 28.0 16.1 29.0} [dict get $plan places bukref_startup]]
    lassign $pin - - x1 y1 x2 y2
    list $flip [format %.2f [expr {$y1 - $dy}]] [format %.2f [expr {$y2 - $dy}]]
} -result {upsidedown -1.00 0.00}

# ------------------------------------------------------------------------------
# Refused parts
# ------------------------------------------------------------------------------

test top-6 {a missing part, a part without pins and a missing strap are refused} -body {
    set parts $top_parts
    set missing [list [catch {bukref::top::plan [dict remove $parts rsil]} message] $message]
    set unpinned [list [catch {bukref::top::plan [dict set parts opamp [dict remove [dict get $parts opamp] pins]]} message] $message]
    list $missing $unpinned [plan_with {qarray straps} [lrange [dict get $top_parts qarray straps] 0 0]]
} -result {{1 {the top cell needs the part rsil}} {1 {part opamp has no pins}} {1 {the npn array needs its two VSS straps}}}

test top-7 {an E1 bus on Metal3, a pin missing and a net without a track are refused} -body {
    set buses [dict get $top_parts qarray pins]
    list [plan_with {qarray pins} [lreplace $buses 0 0 [lreplace [lindex $buses 0] 1 1 metal3]]] \
        [plan_with {rsil pins} [lrange [dict get $top_parts rsil pins] 1 end]] \
        [plan_with {startup pins} [list {*}[dict get $top_parts startup pins] {NX metal3 20.0 28.0 20.5 29.0}]]
} -result {{1 {the npn array's E1 and E2 must be Metal4 buses}} {1 {bukref_rsil_row has no pin B/sense}} {1 {no channel track for net NX}}}

test top-8 {a stack between a metal and a via, or an unknown layer, is refused} -body {
    list [catch {bukref::top::stack A 0 0 metal2 via2 x} message] $message \
        [catch {bukref::top::stack A 0 0 metal2 metal9 x} message] $message
} -result {1 {no via stack from metal2 to via2} 1 {no via stack from metal2 to metal9}}

# ------------------------------------------------------------------------------
# Checks of a plan
# ------------------------------------------------------------------------------

proc check_case {joins shapes} {
    list [catch {bukref::top::check_plan [dict create joins $joins shapes $shapes]} message] $message
}

set join {{metal4 0.0 -1.0 18.0 1.0} {metal2 17.5 -0.25 20.0 0.25}}

test top-9 {joins equal to 1e-4 um pass, 1e-3 um apart fail, either way round} -body {
    set moved {{metal4 0.0 -1.0 18.0 1.0} {metal2 17.5 -0.25 20.001 0.25}}
    set close {{metal4 0.0 -1.0 18.0 1.0} {metal2 17.5 -0.25 20.00001 0.25}}
    list [check_case [list E1 $join E2 $close] {}] \
        [lindex [check_case [list E1 $join E2 $moved] {}] 0] \
        [lindex [check_case [list E1 $moved E2 $join] {}] 0] \
        [check_case [list E1 $join] {}]
} -result {{0 {}} 1 1 {1 {the plan has no join of E2}}}

test top-10 {a core net under VDD fails, the same wire beside it or above it passes, in both orders} -body {
    set vdd {metal4 VDD 0.0 0.0 10.0 2.0}
    set under {metal3 B 4.0 1.9 4.5 8.0}
    set beside {metal3 B 4.0 2.0 4.5 8.0}
    set above {metal5 B 4.0 1.0 4.5 8.0}
    set supply_under {metal3 VSS 4.0 1.0 4.5 8.0}
    list [lindex [check_case [list E1 $join E2 $join] [list $vdd $under]] 0] \
        [lindex [check_case [list E1 $join E2 $join] [list $under $vdd]] 0] \
        [check_case [list E1 $join E2 $join] [list $vdd $beside]] \
        [check_case [list E1 $join E2 $join] [list $vdd $above]] \
        [check_case [list E1 $join E2 $join] [list $vdd $supply_under]]
} -result {1 1 {0 {}} {0 {}} {0 {}}}

test top-11 {two nets of one layer 0.3 um apart pass, 0.29 um apart fail, in both orders} -body {
    set a {metal3 A 0.0 0.0 0.5 10.0}
    set b {metal3 B 0.8 0.0 1.3 10.0}
    set near {metal3 B 0.79 0.0 1.29 10.0}
    set same {metal3 A 0.6 0.0 1.1 10.0}
    list [check_case [list E1 $join E2 $join] [list $a $b]] \
        [check_case [list E1 $join E2 $join] [list $a $near]] \
        [lindex [check_case [list E1 $join E2 $join] [list $near $a]] 0] \
        [check_case [list E1 $join E2 $join] [list $a $same]]
} -result {{0 {}} {1 {A and B on metal3 come within 0.30 um near (0.79, 0.00)}} 1 {0 {}}}

# ------------------------------------------------------------------------------
# Sense lines, joins and the core's return
# ------------------------------------------------------------------------------

# Metal3 risers of a net that reach a channel track: shapes that overlap the
# track's centre line
proc risers {plan net track} {
    set centre [dict get [dict get $plan tracks] $track]
    set found 0
    foreach shape [shapes_of $plan $net metal3] {
        lassign $shape x1 y1 x2 y2
        if {$y1 <= $centre && $centre <= $y2} {
            incr found
        }
    }
    return $found
}

test top-12 {the VREF pin senses the head of Rs on a track of its own, and the op-amp forces it on another} -body {
    set plan [bukref::top::plan $top_parts]
    set tracks [dict get $plan tracks]
    set pin [lsearch -inline -index 0 [dict get $plan pins] VREF]
    lassign $pin - - - y1 - y2
    list [risers $plan VREF VREF] [risers $plan OUT OUT] \
        [expr {$y1 < [dict get $tracks VREF] && [dict get $tracks VREF] < $y2}] \
        [expr {$y1 < [dict get $tracks OUT] && [dict get $tracks OUT] < $y2}]
} -result {1 3 1 0}

test top-13 {B reaches the channel only from the head of R2, and Rb's join runs between the two cells} -body {
    set plan [bukref::top::plan $top_parts]
    set wide {}
    foreach shape [shapes_of $plan B metal2] {
        lassign $shape x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) > 1.9} {
            lappend wide $shape
        }
    }
    set places [dict get $plan places]
    lassign [bukref::top::moved {B/join metal2 30.75 32.0 31.25 33.0} [dict get $places bukref_rppd_array]] - - - from
    lassign [bukref::top::moved {B/join metal2 2.75 21.0 3.25 22.0} [dict get $places bukref_rsil_row]] - - - - - to
    set lows [lmap shape $wide {lindex $shape 1}]
    set highs [lmap shape $wide {lindex $shape 3}]
    list [risers $plan B B] [llength $wide] \
        [format %.2f [expr {[tcl::mathfunc::max {*}$highs] - $from}]] \
        [format %.2f [expr {[tcl::mathfunc::min {*}$lows] - $to}]]
} -result {3 3 0.00 0.00}

test top-14 {the E joins are mirror images: E1's pin below its bus, E2's above its own} -body {
    set plan [bukref::top::plan $top_parts]
    set places [dict get $plan places]
    lassign [bukref::top::moved {E1/join metal2 22.75 -33.0 23.25 -32.0} [dict get $places bukref_rppd_array]] - - x1 y1 x2 y2
    set e1 [list [expr {($x1 + $x2) / 2.0}] $y2]
    lassign [bukref::top::moved {E2/join metal2 2.75 -25.0 3.25 -24.0} [dict get $places bukref_rsil_row]] - - x1 y1 x2 y2
    set e2 [list [expr {($x1 + $x2) / 2.0}] $y1]
    lassign [dict get $places bukref_qarray] dx dy
    # Bus ends of top_parts: E1 at (182, 141), E2 at (177, -5). The reach is
    # 41 um, which puts the rppd array's left edge at 197 um, a column pitch
    # past the VREF force column at 195 um, with its E1 pin 26 um in from
    # that edge. The gap is the bus's half width and the stub gap.
    list [format %.2f [expr {[lindex $e1 0] - 182.0 - $dx}]] [format %.2f [expr {[lindex $e2 0] - 177.0 - $dx}]] \
        [format %.2f [expr {141.0 + $dy - [lindex $e1 1]}]] [format %.2f [expr {[lindex $e2 1] - (-5.0 + $dy)}]]
} -result {41.00 41.00 2.00 2.00}

test top-15 {the core's return: a strap over the array's left dummy column with a via array on every rail, and its own track to the pin} -body {
    set plan [bukref::top::plan $top_parts]
    set tracks [dict get $plan tracks]
    lassign [dict get $plan places bukref_qarray] dx dy
    set strap [list [expr {-3.0 + $dx}] [expr {-3.0 + $dy}] [expr {-2.0 + $dx}] [expr {139.0 + $dy}]]
    set on_rails 0
    foreach shape [shapes_of $plan VSS_CORE via2] {
        lassign $shape x1 y1 x2 y2
        foreach rail {{-0.8 0.8} {70.3 71.9} {134.3 135.9}} {
            lassign $rail low high
            if {$y1 >= $low + $dy && $y2 <= $high + $dy && [overlaps $shape $strap]} {
                incr on_rails
            }
        }
    }
    set arrays [llength [shapes_of $plan VSS_CORE via3]]
    set ring_ties 0
    foreach shape [shapes_of $plan VSS metal2] {
        incr ring_ties [overlaps $shape $strap]
    }
    set pin [lsearch -inline -index 0 [dict get $plan pins] VSS]
    lassign $pin - - - y1 - y2
    list $on_rails $arrays $ring_ties [risers $plan VSS_CORE VSS_CORE] \
        [expr {$y1 < [dict get $tracks VSS] && [dict get $tracks VSS_CORE] < $y2}]
} -result {3 1 0 1 1}

test top-16 {a return strap that meets the E1 tracks, and an array without rails, are refused} -body {
    set buses [dict get $top_parts qarray pins]
    list [plan_with {qarray pins} [lreplace $buses 0 0 {E1 metal4 4.0 140.0 182.0 142.0}]] \
        [plan_with {qarray} [dict remove [dict get $top_parts qarray] rails]]
} -result {{1 {the core's return strap meets the npn array's E1 or E2 tracks}} {1 {the npn array gives no rails}}}

cleanupTests
