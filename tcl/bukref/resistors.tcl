# ==============================================================================
# resistors.tcl            Placement and nets of the resistor rows
# ==============================================================================
# A row is a list of strips, left to right. Each strip is {kind type length}
# and kind D is a dummy. Within a resistor the strips are in chain order.

namespace eval bukref::resistors {
    namespace export rppd_row rsil_row check_row centroid strip_nets tracks array_options

    # Order of the resistors of the rppd row, also the order of ties
    variable rppd_kinds {R1 Ra Rb Rs Rp}

    # Resistors whose pairs sit next to the centre, alternately, so that they
    # interdigitate
    variable matched {Ra Rb}

    # Ports of each array, in the order of its subcircuit
    variable ports {
        bukref_rppd_array {VREF T A B E1 VSS}
        bukref_rsil_row   {B E2 VSS}
    }

    # Taps of each array. The op-amp senses A and B at the heads of R1 and
    # R2, and the block's VREF pin the head of Rs, each on a line that
    # carries no current. Rb's join to R2 and both E joins leave through
    # the ring at their strips, so that the E1 and E2 paths are drawn alike.
    variable taps {
        bukref_rppd_array {
            taps     {{A R1 right A/sense} {VREF Rs left VREF/sense} {B Rb edge B/join} {E1 R1 edge E1/join}}
            internal {A B E1}
        }
        bukref_rsil_row {
            taps     {{B R2 left B/sense} {B R2 edge B/join} {E2 R2 edge E2/join}}
            internal {B E2}
        }
    }

    # Width of every leaf strip, um
    variable strip_width 1.0

    # Largest distance of a resistor's centroid from the row's centre, and
    # between the centroids of the matched pair, in strip pitches
    variable centroid_limit 1.0
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# resistors: dict name -> {type count length width ...} of the sizing.

proc bukref::resistors::strip {resistors name} {
    set key [expr {$name eq "Rb" ? "Ra" : $name}]
    if {![dict exists $resistors $key]} {
        error "the sizing holds no resistor $key"
    }
    lassign [dict get $resistors $key] type count length
    if {![string is entier -strict $count] || $count < 1} {
        error "resistor $key has '$count' strips"
    }
    if {![string is double -strict $length] || $length <= 0} {
        error "resistor $key has strips of length '$length'"
    }
    return [list $type $count $length]
}

# Slots taken from the centre outwards, alternating sides
proc bukref::resistors::centre_order {first last} {
    set order {}
    set left  [expr {($first + $last) / 2}]
    set right [expr {$left + 1}]
    if {($last - $first) % 2 == 0} {
        lappend order $left
        incr left -1
    }
    while {$left >= $first || $right <= $last} {
        if {$left >= $first} {
            lappend order $left
            incr left -1
        }
        if {$right <= $last} {
            lappend order $right
            incr right
        }
    }
    return $order
}

# The odd strip of each resistor goes to the centre, the fewest-strip
# resistors nearest. The rest go in mirrored pairs, the matched pairs next
# to the centre and the others spread evenly over the remaining pairs.
proc bukref::resistors::rppd_row {resistors} {
    variable rppd_kinds
    variable matched

    set total 0
    foreach kind $rppd_kinds {
        lassign [strip $resistors $kind] type count length
        dict set counts $kind $count
        dict set strips $kind [list $kind $type $length]
        incr total $count
    }

    # Odd strips in the central block
    set odd {}
    foreach kind $rppd_kinds {
        if {[dict get $counts $kind] % 2} {
            lappend odd [list $kind [dict get $counts $kind]]
        }
    }
    set odd [lsort -integer -index 1 $odd]
    set block [llength $odd]
    set first [expr {($total - $block) / 2}]
    set slots [centre_order $first [expr {$first + $block - 1}]]
    foreach entry $odd slot $slots {
        set row($slot) [lindex $entry 0]
    }

    # Pairs, matched ones alternating next to the block
    set pairs {}
    set left_pairs {}
    foreach kind $matched {
        dict set left_pairs $kind [expr {[dict get $counts $kind] / 2}]
    }
    while {[tcl::mathop::+ {*}[dict values $left_pairs]] > 0} {
        foreach kind $matched {
            if {[dict get $left_pairs $kind] > 0} {
                lappend pairs $kind
                dict incr left_pairs $kind -1
            }
        }
    }

    # Others spread by the lag of each resistor behind its even share
    set spread {}
    set share 0
    foreach kind $rppd_kinds {
        if {$kind ni $matched && [dict get $counts $kind] >= 2} {
            dict set spread $kind [expr {[dict get $counts $kind] / 2}]
            incr share [expr {[dict get $counts $kind] / 2}]
        }
    }
    set used [dict map {kind count} $spread {set count 0}]
    for {set index 0} {$index < $share} {incr index} {
        set best ""
        set best_lag -1e9
        dict for {kind count} $spread {
            set lag [expr {double($count) * ($index + 1) / $share - [dict get $used $kind]}]
            if {$lag > $best_lag + 1e-12} {
                set best $kind
                set best_lag $lag
            }
        }
        lappend pairs $best
        dict incr used $best
    }

    set left [expr {$first - 1}]
    foreach kind $pairs {
        set row($left) $kind
        set row([expr {$total - 1 - $left}]) $kind
        incr left -1
    }

    set kinds {}
    for {set slot 0} {$slot < $total} {incr slot} {
        lappend kinds $row($slot)
    }
    set kinds [balance $kinds]

    set result [list [list D {*}[lrange [dict get $strips [lindex $kinds 0]] 1 2]]]
    foreach kind $kinds {
        lappend result [dict get $strips $kind]
    }
    lappend result [list D {*}[lrange [dict get $strips [lindex $kinds end]] 1 2]]
    return $result
}

# Order of merit of a row of kinds: how far the centroids pass the limit,
# the gap between the matched centroids, then the spread of all centroids,
# since a gradient cancels from a ratio of two resistors that share one,
# then the largest offset from the centre and the sum of squared offsets
proc bukref::resistors::merit {kinds} {
    variable matched
    variable centroid_limit
    set row [lmap kind $kinds {list $kind}]
    set offsets {}
    foreach kind [lsort -unique $kinds] {
        dict set offsets $kind [centroid $row $kind]
    }
    set gap 0.0
    if {[dict exists $offsets [lindex $matched 0]] && [dict exists $offsets [lindex $matched 1]]} {
        set gap [expr {abs([dict get $offsets [lindex $matched 0]] - [dict get $offsets [lindex $matched 1]])}]
    }
    set largest 0.0
    set squares 0.0
    foreach offset [dict values $offsets] {
        set largest [expr {max($largest, abs($offset))}]
        set squares [expr {$squares + $offset * $offset}]
    }
    set values [dict values $offsets]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set excess [expr {max(0.0, $gap - $centroid_limit)}]
    foreach offset $values {
        set excess [expr {$excess + max(0.0, abs($offset) - $centroid_limit)}]
    }
    return [list $excess $gap $spread $largest $squares]
}

proc bukref::resistors::better {merit than} {
    foreach value $merit other $than {
        if {$value < $other - 1e-9} {
            return 1
        }
        if {$value > $other + 1e-9} {
            return 0
        }
    }
    return 0
}

# Swaps of two strips while one improves the merit, first found first
proc bukref::resistors::balance {kinds} {
    set merit [merit $kinds]
    set count [llength $kinds]
    for {set pass 0} {$pass < 1000} {incr pass} {
        set improved 0
        for {set first 0} {$first < $count && !$improved} {incr first} {
            for {set second [expr {$first + 1}]} {$second < $count && !$improved} {incr second} {
                if {[lindex $kinds $first] eq [lindex $kinds $second]} {
                    continue
                }
                set trial $kinds
                lset trial $first [lindex $kinds $second]
                lset trial $second [lindex $kinds $first]
                set trial_merit [merit $trial]
                if {[better $trial_merit $merit]} {
                    set kinds $trial
                    set merit $trial_merit
                    set improved 1
                }
            }
        }
        if {!$improved} {
            return $kinds
        }
    }
    error "the strips of the row were still being swapped after 1000 passes"
}

# R2 alone in its own row, with its dummies
proc bukref::resistors::rsil_row {resistors} {
    lassign [strip $resistors R2] type count length
    set result [list [list D $type $length]]
    for {set index 0} {$index < $count} {incr index} {
        lappend result [list R2 $type $length]
    }
    lappend result [list D $type $length]
    return $result
}

# ------------------------------------------------------------------------------
# Checks of a row
# ------------------------------------------------------------------------------

# Distance of a resistor's centroid from the row's centre, in pitches
proc bukref::resistors::centroid {row kind} {
    set sum 0.0
    set count 0
    set index 0
    foreach entry $row {
        if {[lindex $entry 0] eq $kind} {
            set sum [expr {$sum + $index}]
            incr count
        }
        incr index
    }
    if {$count == 0} {
        error "the row holds no strip of $kind"
    }
    return [expr {$sum / $count - ([llength $row] - 1) / 2.0}]
}

# Shape, dummies, counts, lengths and centroids of a row. expected: dict
# kind -> {type count length} as strip returns it.
proc bukref::resistors::check_row {row expected} {
    variable centroid_limit
    variable matched

    if {[llength $row] < 3} {
        error "the row holds [llength $row] strips, fewer than a resistor and two dummies"
    }
    set index 0
    foreach entry $row {
        if {[llength $entry] != 3} {
            error "strip $index is '$entry', not {kind type length}"
        }
        lassign $entry kind type length
        set end [expr {$index == 0 || $index == [llength $row] - 1}]
        if {$end && $kind ne "D"} {
            error "strip $index at the end of the row is $kind, not a dummy"
        }
        if {!$end && $kind eq "D"} {
            error "strip $index inside the row is a dummy"
        }
        if {!$end && ![dict exists $expected $kind]} {
            error "strip $index is of unknown resistor '$kind'"
        }
        if {![string is double -strict $length] || $length <= 0} {
            error "strip $index has length '$length'"
        }
        if {!$end} {
            lassign [dict get $expected $kind] want_type count want_length
            if {$type ne $want_type || abs($length - $want_length) > 1e-9} {
                error "strip $index of $kind is $type of $length um, expected $want_type of $want_length um"
            }
            dict incr found $kind
        }
        incr index
    }

    # Each dummy matches the strip beside it
    foreach {end neighbour} [list 0 1 [expr {[llength $row] - 1}] [expr {[llength $row] - 2}]] {
        lassign [lindex $row $end] kind type length
        lassign [lindex $row $neighbour] - near_type near_length
        if {$type ne $near_type || abs($length - $near_length) > 1e-9} {
            error "the dummy at strip $end is $type of $length um, beside $near_type of $near_length um"
        }
    }

    dict for {kind want} $expected {
        set count [lindex $want 1]
        set have [expr {[info exists found] && [dict exists $found $kind] ? [dict get $found $kind] : 0}]
        if {$have != $count} {
            error "the row holds $have strips of $kind, expected $count"
        }
        set offset [centroid $row $kind]
        if {abs($offset) > $centroid_limit + 1e-9} {
            error [format "the centroid of %s is %.3f pitches from the centre, over %g" \
                $kind $offset $centroid_limit]
        }
    }

    # The matched pair shares a centroid within the same limit
    lassign $matched first second
    if {[dict exists $expected $first] && [dict exists $expected $second]} {
        set gap [expr {[centroid $row $first] - [centroid $row $second]}]
        if {abs($gap) > $centroid_limit + 1e-9} {
            error [format "the centroids of %s and %s are %.3f pitches apart, over %g" \
                $first $second $gap $centroid_limit]
        }
    }
    return
}

# ------------------------------------------------------------------------------
# Nets of the strips
# ------------------------------------------------------------------------------
# ends: dict kind -> {from to}. The first strip of a resistor takes its
# first net at the top or the bottom, and each resistor is turned so that a
# net shared by two resistors lands at one end of the row. Returns one
# {top bottom} pair per strip; dummies are {VSS VSS}.

proc bukref::resistors::strip_nets {row ends} {
    set kinds {}
    foreach entry $row {
        set kind [lindex $entry 0]
        if {$kind ne "D" && $kind ni $kinds} {
            lappend kinds $kind
        }
    }
    foreach kind $kinds {
        if {![dict exists $ends $kind]} {
            error "no nets are given for resistor $kind"
        }
        if {[llength [dict get $ends $kind]] != 2} {
            error "resistor $kind needs two nets, got '[dict get $ends $kind]'"
        }
    }

    # Each way of turning the resistors, the first that splits no net
    set ways [expr {1 << [llength $kinds]}]
    for {set way 0} {$way < $ways} {incr way} {
        set nets [turned_nets $row $ends $kinds $way]
        if {[split_nets $nets] eq ""} {
            return $nets
        }
    }
    error "every way of turning the resistors leaves a net at both ends: [split_nets [turned_nets $row $ends $kinds 0]]"
}

proc bukref::resistors::turned_nets {row ends kinds way} {
    set seen {}
    set nets {}
    foreach entry $row {
        set kind [lindex $entry 0]
        if {$kind eq "D"} {
            lappend nets {VSS VSS}
            continue
        }
        set count 0
        foreach other $row {
            if {[lindex $other 0] eq $kind} {
                incr count
            }
        }
        dict incr seen $kind
        set strip [dict get $seen $kind]
        lassign [dict get $ends $kind] from to
        set before [expr {$strip == 1 ? $from : "${kind}_[expr {$strip - 1}]"}]
        set after  [expr {$strip == $count ? $to : "${kind}_$strip"}]
        set flip [expr {($way >> [lsearch $kinds $kind]) & 1}]
        if {($strip % 2 == 1) != $flip} {
            lappend nets [list $before $after]
        } else {
            lappend nets [list $after $before]
        }
    }
    return $nets
}

# Nets other than VSS found at both ends
proc bukref::resistors::split_nets {nets} {
    set top {}
    set bottom {}
    foreach pair $nets {
        lappend top [lindex $pair 0]
        lappend bottom [lindex $pair 1]
    }
    set split {}
    foreach net [lsort -unique $top] {
        if {$net ne "VSS" && $net in $bottom} {
            lappend split $net
        }
    }
    return $split
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# One end of the row: nets is a list of net names by strip ("" for a strip
# joined elsewhere, such as a dummy), ports a list of nets that leave at a
# side. A net spans from its first to its last strip, or to the side for a
# port (the nearer one, or the side given), and spans on one track never
# touch. Returns dict net -> {track left right side}, strips counted from 0
# and a side of left, right or "".

proc bukref::resistors::tracks {nets ports {side ""}} {
    if {$side ni {"" left right}} {
        error "a port leaves at the left or the right side, not '$side'"
    }
    set last [expr {[llength $nets] - 1}]
    set spans {}
    set index 0
    foreach net $nets {
        if {$net ne ""} {
            if {[dict exists $spans $net]} {
                dict set spans $net [list [lindex [dict get $spans $net] 0] $index]
            } else {
                dict set spans $net [list $index $index]
            }
        }
        incr index
    }
    foreach port $ports {
        if {![dict exists $spans $port]} {
            continue
        }
        lassign [dict get $spans $port] left right
        if {$side eq "left" || ($side eq "" && $left <= $last - $right)} {
            dict set spans $port [list -1 $right left]
        } else {
            dict set spans $port [list $left [expr {$last + 1}] right]
        }
    }

    # Left-edge assignment
    set order {}
    dict for {net span} $spans {
        lappend order [list $net [lindex $span 0] [lindex $span 1]]
    }
    set order [lsort -integer -index 1 [lsort -index 0 $order]]
    set ends {}
    set result {}
    foreach entry $order {
        lassign $entry net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $left} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        set side [lindex [dict get $spans $net] 2]
        dict set result $net [list $track $left $right $side]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Rows of the bandgap
# ------------------------------------------------------------------------------
# Both rows of the sizing, checked, with every strip as wide as the leaf.
# Returns {rppd_row rsil_row}.

proc bukref::resistors::rows {resistors width} {
    variable rppd_kinds

    dict for {name values} $resistors {
        set drawn [lindex $values 3]
        if {![string is double -strict $drawn] || abs($drawn - $width) > 1e-9} {
            error "resistor $name is drawn $drawn um wide, but the leaf strips are $width um"
        }
    }

    set rppd [rppd_row $resistors]
    set expected {}
    foreach kind $rppd_kinds {
        dict set expected $kind [strip $resistors $kind]
    }
    check_row $rppd $expected

    set rsil [rsil_row $resistors]
    check_row $rsil [dict create R2 [strip $resistors R2]]
    return [list $rppd $rsil]
}

# ------------------------------------------------------------------------------
# Options of the two arrays
# ------------------------------------------------------------------------------
# The rsil row takes the rows and the first row's distance that give R2's
# strap and E2's stub exactly the length of R1's and E1's in the rppd
# array. rppd and rsil are {row nets} of each array. Returns a dict cell ->
# options of strips::row_array.

proc bukref::resistors::array_options {rppd rsil} {
    variable ports
    variable taps

    lassign $rppd rppd_row rppd_nets
    lassign $rsil rsil_row rsil_nets
    set rppd_options [dict get $taps bukref_rppd_array]
    set plan [bukref::strips::track_plan $rppd_row $rppd_nets [dict get $ports bukref_rppd_array] "" $rppd_options]
    set e1 [lsearch -inline -index 0 [dict get $plan taps] E1]
    if {$e1 eq "" || [lindex $e1 4] ne "edge"} {
        error "the rppd array has no E1 tap through the ring"
    }
    lassign $e1 - strip end number
    set r1_length [lindex $rppd_row $strip 2]
    set r2 [lsearch -inline -index 0 $rsil_row R2]
    if {$r2 eq ""} {
        error "the rsil row holds no R2"
    }
    set r2_length [lindex $r2 2]
    set first [expr {[dict get $plan first_track] - ($r1_length - $r2_length) / 2.0}]
    set rsil_options [dict merge [dict get $taps bukref_rsil_row] [list rows [list $end $number] first_track $first]]
    return [dict create bukref_rppd_array $rppd_options bukref_rsil_row $rsil_options]
}
