# ==============================================================================
# resistors.test           Tests of the resistor rows, their nets and tracks
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

# A row file holds one strip per line, left to right: kind type length
proc read_row {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return [split [string trim $text] \n]
}

proc kinds {row} {
    lmap entry $row {lindex $entry 0}
}

proc with_counts {sizing changes} {
    foreach {name count} $changes {
        dict set sizing $name [lreplace [dict get $sizing $name] 1 1 $count]
    }
    return $sizing
}

proc expected {sizing} {
    set expected {}
    foreach kind $bukref::resistors::rppd_kinds {
        dict set expected $kind [bukref::resistors::strip $sizing $kind]
    }
    return $expected
}

# Sizing of the bandgap: type count length width value
set sizing {
    R1 {rppd 1  39.343 1 10.178}
    R2 {rsil 1  23.484 1 0.170}
    Ra {rppd 3  44.112 1 34.209}
    Rs {rppd 2  49.117 1 25.378}
    Rp {rppd 13 47.270 1 158.790}
}
set rppd_ends {R1 {A E1} Ra {T A} Rb {T B} Rs {VREF T} Rp {T VSS}}
set rppd_row  [bukref::resistors::rppd_row $sizing]
set limit     $bukref::resistors::centroid_limit

# ------------------------------------------------------------------------------
# Rows of the sizing
# ------------------------------------------------------------------------------

test rppd-1 {the rppd row of the sizing} -body {
    kinds $rppd_row
} -result {D Rp Rp Rp Rs Rp Rp Ra Rb Rp Rb R1 Ra Rp Ra Rb Rp Rp Rp Rs Rp Rp Rp D}

test rppd-2 {the generated row equals the row kept as a case} -body {
    expr {$rppd_row eq [read_row row_rppd.txt]}
} -result 1

test rppd-3 {every centroid lies within the limit of the centre} -body {
    set offsets {}
    set worst 0.0
    foreach kind {R1 Ra Rb Rs Rp} {
        set offset [bukref::resistors::centroid $rppd_row $kind]
        lappend offsets $kind [format %.3f $offset]
        set worst [expr {max($worst, abs($offset))}]
    }
    list $offsets [expr {$worst <= $limit}]
} -result {{R1 -0.500 Ra -0.500 Rb -0.500 Rs 0.000 Rp 0.269} 1}

test rppd-4 {the dummies take the type and length of their neighbours} -body {
    list [lindex $rppd_row 0] [lindex $rppd_row 1] [lindex $rppd_row end-1] [lindex $rppd_row end]
} -result {{D rppd 47.270} {Rp rppd 47.270} {Rp rppd 47.270} {D rppd 47.270}}

# R1, Ra and Rb share one centroid half a pitch left of the centre
test rppd-5 {Ra and Rb interleave next to the centre} -body {
    list [kinds [lrange $rppd_row 7 15]] [lsearch -all -inline -regexp [kinds $rppd_row] {^R[ab]$}]
} -result {{Ra Rb Rp Rb R1 Ra Rp Ra Rb} {Ra Rb Rb Ra Ra Rb}}

test rppd-6 {Rb takes the type, count and length of Ra} -body {
    set strips {}
    foreach kind {Ra Rb} {
        lappend strips [lsort -unique [lsearch -all -inline -index 0 $rppd_row $kind]]
    }
    list [llength [lsearch -all -index 0 $rppd_row Rb]] $strips
} -result {3 {{{Ra rppd 44.112}} {{Rb rppd 44.112}}}}

test rppd-7 {the row passes its own check} -body {
    bukref::resistors::check_row $rppd_row [expected $sizing]
} -result {}

test rsil-1 {R2 alone between two dummies} -body {
    bukref::resistors::rsil_row $sizing
} -result {{D rsil 23.484} {R2 rsil 23.484} {D rsil 23.484}}

# ------------------------------------------------------------------------------
# Other strip counts
# ------------------------------------------------------------------------------

foreach {name changes} {
    small   {R1 1 Ra 2 Rs 1 Rp 9}
    ra_four {Ra 4}
    rp_one  {Rp 1}
} {
    test counts-$name "the rows pass their checks with $changes" -body {
        set counted [with_counts $sizing $changes]
        lassign [bukref::resistors::rows $counted 1.0] row rsil
        set strip_total 2
        foreach kind {R1 Ra Rb Rs Rp} {
            incr strip_total [lindex [bukref::resistors::strip $counted $kind] 1]
        }
        list [bukref::resistors::check_row $row [expected $counted]] [expr {[llength $row] == $strip_total}] \
            [llength $rsil]
    } -result {{} 1 3}
}

test counts-total {the strip totals of the three counts} -body {
    lmap changes {{R1 1 Ra 2 Rs 1 Rp 9} {Ra 4} {Rp 1}} {
        llength [bukref::resistors::rppd_row [with_counts $sizing $changes]]
    }
} -result {17 26 12}

# ------------------------------------------------------------------------------
# Row check
# ------------------------------------------------------------------------------
# A centroid row holds 100 strips each of Ra and Rb in mirrored pairs
# about the centre, Ra 1 to 50 strips from it and Rb 161 to 210, among 801
# strips of Rp. The outermost strip of a resistor is then moved out by its
# wanted offset in hundredths of a pitch, into Rp, which moves its centroid
# by exactly that.

proc centroid_row {ra rb} {
    set centre 500
    for {set slot 0} {$slot <= 2 * $centre} {incr slot} {
        set kind($slot) Rp
    }
    foreach {name first hundredths} [list Ra 1 $ra Rb 161 $rb] {
        for {set step $first} {$step < $first + 50} {incr step} {
            set kind([expr {$centre - $step}]) $name
            set kind([expr {$centre + $step}]) $name
        }
        set outer [expr {$hundredths >= 0 ? $centre + $first + 49 : $centre - $first - 49}]
        set kind($outer) Rp
        set kind([expr {$outer + $hundredths}]) $name
    }
    set row [list {D rppd 47.270}]
    for {set slot 0} {$slot <= 2 * $centre} {incr slot} {
        lappend row [expr {$kind($slot) eq "Rp" ? {Rp rppd 47.270} : [list $kind($slot) rppd 44.112]}]
    }
    lappend row {D rppd 47.270}
    return $row
}

set centroid_expected {Ra {rppd 100 44.112} Rb {rppd 100 44.112} Rp {rppd 801 47.270}}

test centroid-1 {the centroid rows reach their offsets exactly} -body {
    lmap pair {{101 99} {-99 -101} {51 -50} {-50 51} {49 -50}} {
        set row [centroid_row {*}$pair]
        lmap kind {Ra Rb} {format %.4f [bukref::resistors::centroid $row $kind]}
    }
} -result {{1.0100 0.9900} {-0.9900 -1.0100} {0.5100 -0.5000} {-0.5000 0.5100} {0.4900 -0.5000}}

test centroid-2 {a row without the resistor is refused} -body {
    bukref::resistors::centroid $rppd_row R2
} -returnCodes error -result {the row holds no strip of R2}

test check-ra-over {Ra 1.01 pitches right of the centre is refused} -body {
    bukref::resistors::check_row [centroid_row 101 99] $centroid_expected
} -returnCodes error -result {the centroid of Ra is 1.010 pitches from the centre, over 1}

test check-rb-over {Rb 1.01 pitches left of the centre is refused} -body {
    bukref::resistors::check_row [centroid_row -99 -101] $centroid_expected
} -returnCodes error -result {the centroid of Rb is -1.010 pitches from the centre, over 1}

test check-under {Ra and Rb 0.99 pitches right, then left, pass} -body {
    list [bukref::resistors::check_row [centroid_row 99 99] $centroid_expected] \
        [bukref::resistors::check_row [centroid_row -99 -99] $centroid_expected]
} -result {{} {}}

test check-gap-over {Ra and Rb 1.01 pitches apart are refused, in both orders} -body {
    lmap pair {{51 -50} {-50 51}} {
        catch {bukref::resistors::check_row [centroid_row {*}$pair] $centroid_expected} message
        set message
    }
} -result {{the centroids of Ra and Rb are 1.010 pitches apart, over 1} {the centroids of Ra and Rb are -1.010 pitches apart, over 1}}

test check-gap-under {Ra and Rb 0.99 pitches apart pass} -body {
    bukref::resistors::check_row [centroid_row 49 -50] $centroid_expected
} -result {}

foreach {name case_file message} {
    no-left-dummy  row_no_left_dummy.txt  {strip 0 at the end of the row is Rp, not a dummy}
    no-right-dummy row_no_right_dummy.txt {strip 22 at the end of the row is Rp, not a dummy}
    dummy-inside   row_dummy_inside.txt   {strip 4 inside the row is a dummy}
    dummy-length   row_dummy_length.txt   {the dummy at strip 0 is rppd of 44.112 um, beside rppd of 47.270 um}
    dummy-type     row_dummy_type.txt     {the dummy at strip 23 is rsil of 47.270 um, beside rppd of 47.270 um}
    strip-length   row_strip_length.txt   {strip 5 of Rp is rppd of 47.271 um, expected rppd of 47.270 um}
    strip-type     row_strip_type.txt     {strip 19 of Rs is rsil of 49.117 um, expected rppd of 49.117 um}
    count          row_count.txt          {the row holds 12 strips of Rp, expected 13}
    garbled-fields row_garbled_fields.txt {strip 5 is 'Rp rppd', not {kind type length}}
    garbled-length row_garbled_length.txt {strip 5 has length 'x'}
} {
    test check-$name "$case_file is refused" -body {
        bukref::resistors::check_row [read_row $case_file] [expected $sizing]
    } -returnCodes error -match glob -result $message
}

test check-unknown {a strip of a resistor not expected is refused} -body {
    bukref::resistors::check_row {{D rppd 1} {R3 rppd 1} {D rppd 1}} {R1 {rppd 1 1}}
} -returnCodes error -match glob -result {strip 1 is of unknown resistor 'R3'}

test check-short {a row of two strips is refused} -body {
    bukref::resistors::check_row {{D rppd 1} {D rppd 1}} {}
} -returnCodes error -match glob -result {the row holds 2 strips, fewer than a resistor and two dummies}

# ------------------------------------------------------------------------------
# Nets of the strips
# ------------------------------------------------------------------------------

test nets-1 {no net of the sizing's row lies at both ends but VSS} -body {
    set nets [bukref::resistors::strip_nets $rppd_row $rppd_ends]
    set top {}
    set bottom {}
    foreach pair $nets entry $rppd_row {
        if {[lindex $entry 0] ne "D"} {
            lappend top {*}[lsearch -all -inline -not -glob [lindex $pair 0] *_*]
            lappend bottom {*}[lsearch -all -inline -not -glob [lindex $pair 1] *_*]
        }
    }
    list [llength $nets] [lsort -unique $top] [lsort -unique $bottom] \
        [bukref::resistors::split_nets $nets]
} -result {24 {A B VSS} {E1 T VREF} {}}

test nets-2 {the dummies and the rsil row} -body {
    list [lindex [bukref::resistors::strip_nets $rppd_row $rppd_ends] 0] \
        [bukref::resistors::strip_nets [bukref::resistors::rsil_row $sizing] {R2 {B E2}}]
} -result {{VSS VSS} {{VSS VSS} {B E2} {VSS VSS}}}

test nets-missing {a resistor with no nets given is refused} -body {
    bukref::resistors::strip_nets $rppd_row [dict remove $rppd_ends Rs]
} -returnCodes error -match glob -result {no nets are given for resistor Rs}

# strip_nets takes an empty or one-net entry and returns "" for the missing
# end, which the tracks then skip as joined elsewhere. These two cases fail
# against resistors.tcl as it stands.
test nets-empty {a resistor with an empty list of nets is refused} -body {
    bukref::resistors::strip_nets $rppd_row [dict replace $rppd_ends Rs {}]
} -returnCodes error -match glob -result {*Rs*}

test nets-one {a resistor with one net is refused} -body {
    bukref::resistors::strip_nets $rppd_row [dict replace $rppd_ends Rs {VREF}]
} -returnCodes error -match glob -result {*Rs*}

# One strip each puts the two nets of X, Y and Z at opposite ends, and the
# three nets form a ring, so no turning keeps them apart. Two strips of X
# put both its nets at one end, against the one strip of Y.
test nets-ring {three single strips in a ring of nets are refused} -body {
    bukref::resistors::strip_nets {{D rppd 1} {X rppd 1} {Y rppd 1} {Z rppd 1} {D rppd 1}} \
        {X {A B} Y {B C} Z {C A}}
} -returnCodes error -match glob -result {every way of turning the resistors leaves a net at both ends: A B C}

test nets-parity {an even and an odd resistor on the same two nets are refused} -body {
    bukref::resistors::strip_nets {{D rppd 1} {X rppd 1} {X rppd 1} {Y rppd 1} {D rppd 1}} \
        {X {A B} Y {A B}}
} -returnCodes error -match glob -result {every way of turning the resistors leaves a net at both ends: B}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# A strip holds one net, so two spans can never end and begin on the same
# strip. The nearest reachable case is one strip apart, which shares.

test tracks-overlap {spans sharing a strip take different tracks, in both orders} -body {
    list [bukref::resistors::tracks {A B A B} {}] [bukref::resistors::tracks {B A B A} {}]
} -result {{A {0 0 2 {}} B {1 1 3 {}}} {B {0 0 2 {}} A {1 1 3 {}}}}

test tracks-apart {spans that do not touch share track 0, in both orders} -body {
    list [bukref::resistors::tracks {A A {} B B} {}] [bukref::resistors::tracks {B B {} A A} {}]
} -result {{A {0 0 1 {}} B {0 3 4 {}}} {B {0 0 1 {}} A {0 3 4 {}}}}

test tracks-next {spans on neighbouring strips share a track} -body {
    bukref::resistors::tracks {A A B B} {}
} -result {A {0 0 1 {}} B {0 2 3 {}}}

test tracks-over {a port run out to the side takes a new track over a net} -body {
    bukref::resistors::tracks {B A {} {}} {A}
} -result {A {0 -1 1 left} B {1 0 0 {}}}

test tracks-port {a port goes to the nearer side, to the left on a tie} -body {
    lmap nets {{A {} {} {}} {{} {} {} A} {{} A {} {} {}} {{} {} {} A {}} {{} A A {}} {{} {} A {}}} {
        bukref::resistors::tracks $nets {A}
    }
} -result {{A {0 -1 0 left}} {A {0 3 4 right}} {A {0 -1 1 left}} {A {0 3 5 right}} {A {0 -1 2 left}} {A {0 2 4 right}}}

test tracks-empty {"" entries are skipped} -body {
    bukref::resistors::tracks {{} A {} A {}} {}
} -result {A {0 1 3 {}}}

test tracks-absent {a port not at this end is left out} -body {
    bukref::resistors::tracks {A {} A} {B}
} -result {A {0 0 2 {}}}

# ------------------------------------------------------------------------------
# Rows of the bandgap
# ------------------------------------------------------------------------------

test rows-1 {both rows of the sizing} -body {
    lassign [bukref::resistors::rows $sizing 1.0] rppd rsil
    list [expr {$rppd eq $rppd_row}] [kinds $rsil]
} -result {1 {D R2 D}}

test rows-width {a strip width other than the drawn one is refused} -body {
    bukref::resistors::rows $sizing 1.5
} -returnCodes error -match glob -result {resistor R1 is drawn 1 um wide, but the leaf strips are 1.5 um}

test rows-drawn {a resistor drawn 1.01 um wide is refused} -body {
    bukref::resistors::rows [dict replace $sizing Ra {rppd 3 44.112 1.01 34.209}] 1.0
} -returnCodes error -match glob -result {resistor Ra is drawn 1.01 um wide, but the leaf strips are 1.0 um}

test rows-no-r2 {a sizing without R2 is refused} -body {
    bukref::resistors::rows [dict remove $sizing R2] 1.0
} -returnCodes error -match glob -result {the sizing holds no resistor R2}

test rows-no-ra {a sizing without Ra is refused} -body {
    bukref::resistors::rows [dict remove $sizing Ra] 1.0
} -returnCodes error -match glob -result {the sizing holds no resistor Ra}

test rows-count {a count of 0 is refused} -body {
    bukref::resistors::rows [with_counts $sizing {Ra 0}] 1.0
} -returnCodes error -match glob -result {resistor Ra has '0' strips}

test rows-fraction {a count of 2.5 is refused} -body {
    bukref::resistors::rows [with_counts $sizing {Rp 2.5}] 1.0
} -returnCodes error -match glob -result {resistor Rp has '2.5' strips}

test rows-length {a length of x is refused} -body {
    bukref::resistors::rows [dict replace $sizing Rs {rppd 2 x 1 25.378}] 1.0
} -returnCodes error -match glob -result {resistor Rs has strips of length 'x'}

test rows-short {an entry of two fields is refused} -body {
    bukref::resistors::rows [dict replace $sizing R1 {rppd 1}] 1.0
} -returnCodes error -match glob -result {resistor R1 is drawn * um wide, but the leaf strips are 1.0 um}

# ------------------------------------------------------------------------------
# Tracks and taps of the two arrays
# ------------------------------------------------------------------------------

set rppd_nets [bukref::resistors::strip_nets $rppd_row $bukref::netlist::rppd_ends]
set rsil_row  [lindex [bukref::resistors::rows $sizing 1.0] 1]
set rsil_nets [bukref::resistors::strip_nets $rsil_row {R2 {B E2}}]
set options   [bukref::resistors::array_options [list $rppd_row $rppd_nets] [list $rsil_row $rsil_nets]]

proc plan_of {cell row nets} {
    bukref::strips::track_plan $row $nets [dict get $bukref::resistors::ports $cell] "" \
        [dict get $::options $cell]
}

test taps-1 {the rppd array's taps: side taps on the rows after the nets' own, edge taps outside them} -body {
    set plan [plan_of bukref_rppd_array $rppd_row $rppd_nets]
    list [lmap tap [dict get $plan taps] {lrange $tap 2 5}] [dict get $plan counts]
} -result {{{top 4 right A/sense} {bottom 4 left VREF/sense} {top 5 edge B/join} {bottom 5 edge E1/join}} {top 6 bottom 6}}

test taps-2 {the taps sit on R1, Rs and the last strip of Rb, and A, B and E1 leave the ring only by them} -body {
    set plan [plan_of bukref_rppd_array $rppd_row $rppd_nets]
    set strips [lmap tap [dict get $plan taps] {list [lindex $tap 0] [lindex $rppd_row [lindex $tap 1] 0]}]
    set sides {}
    foreach end {top bottom} {
        dict for {net track} [dict get $plan tracks $end] {
            if {$net in {A B E1}} {
                lappend sides $net [lindex $track 3]
            }
        }
    }
    list $strips $sides
} -result {{{A R1} {VREF Rs} {B Rb} {E1 R1}} {A {} B {} E1 {}}}

# R1 is 39.343 um and the longest strip, Rs, 49.117 um, so R1's strap runs
# (49.117 - 39.343) / 2 + 1 + 0.75 = 6.637 um to the first row. R2 of
# 23.484 um needs its first row 6.637 um past its end too.
test taps-3 {the rsil row's rows give R2's strap and E2's stub the lengths of R1's and E1's} -body {
    set rppd [plan_of bukref_rppd_array $rppd_row $rppd_nets]
    set rsil [plan_of bukref_rsil_row $rsil_row $rsil_nets]
    set e1 [lsearch -inline -index 0 [dict get $rppd taps] E1]
    set e2 [lsearch -inline -index 0 [dict get $rsil taps] E2]
    list [format %.3f [expr {[dict get $rppd first_track] - 39.343 / 2.0}]] \
        [format %.3f [expr {[dict get $rsil first_track] - 23.484 / 2.0}]] \
        [lindex $e1 3] [lindex $e2 3] [dict get $rppd counts bottom] [dict get $rsil counts bottom]
} -result {6.637 6.637 5 5 6 6}

test taps-4 {the rsil row's taps: B sensed at the left, Rb's join and E2 through the ring} -body {
    set plan [plan_of bukref_rsil_row $rsil_row $rsil_nets]
    lmap tap [dict get $plan taps] {lrange $tap 2 5}
} -result {{top 1 left B/sense} {top 2 edge B/join} {bottom 5 edge E2/join}}

test taps-5 {an unknown option, a tap off its resistor, an unknown exit and an internal net that is no port are refused} -body {
    set ports {VREF T A B E1 VSS}
    lmap options [list {side left} {taps {{B Ra edge B/join}}} {taps {{B Rb up B/join}}} {internal {X}}] {
        list [catch {bukref::strips::track_plan $rppd_row $rppd_nets $ports "" $options} message] $message
    }
} -result {{1 {no row option 'side'}} {1 {no strip of Ra ends on B}} {1 {tap B/join leaves at the left, the right or the edge, not 'up'}} {1 {internal net X is no port}}}

# The first row may lie at the strap's reach past the longest strip, 49.117 /
# 2 + 1 = 25.5585 um, and no nearer.
test taps-6 {a first row at the strap's reach passes, 1 nm nearer fails} -body {
    set ports {VREF T A B E1 VSS}
    list [dict get [bukref::strips::track_plan $rppd_row $rppd_nets $ports "" {first_track 25.5585}] first_track] \
        [catch {bukref::strips::track_plan $rppd_row $rppd_nets $ports "" {first_track 25.5575}} message] $message
} -result {25.5585 1 {the first row at '25.5575' um meets the strips}}

test taps-7 {the rsil row's options are refused without an E1 tap through the ring} -body {
    set saved $bukref::resistors::taps
    dict set bukref::resistors::taps bukref_rppd_array taps {{A R1 right A/sense} {E1 R1 left E1/join}}
    set status [catch {bukref::resistors::array_options [list $rppd_row $rppd_nets] [list $rsil_row $rsil_nets]} message]
    set bukref::resistors::taps $saved
    list $status $message
} -result {1 {the rppd array has no E1 tap through the ring}}

cleanupTests
