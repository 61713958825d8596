# ==============================================================================
# strips.tcl               Tiles the resistor strip leaf cells in Magic
# ==============================================================================
# Runs inside Magic. Strips stand upright at one pitch, the nets of their
# heads run on Metal2 tracks above and below the row, and a substrate-tie
# ring closes the array.

namespace eval bukref::strips {
    namespace export strip_cell row_array

    # Leaf strips: body length and the strap's reach past the body end, um
    variable leaf_length 2.0
    variable strap_reach 1.0
    variable strap_half  0.4

    # Magic types of the resistor bodies
    variable body_types {rppd ppolyres rsil npolyres}

    # Strip pitch, Metal2 tracks and their gap to the straps, um
    variable pitch        2.0
    variable track_width  0.5
    variable track_pitch  1.0
    variable track_gap    0.75

    # Via1 pair across a strap
    variable via_half_width  0.35
    variable via_half_height 0.1

    # Substrate-tie ring: gap to the array, width and the contact's inset
    variable ring_gap    1.0
    variable ring_width  0.8
    variable ring_inset  0.22

    # Length of a pin at the side of the array, and the offset of an edge
    # tap's stub from its strip
    variable pin_length  1.0
    variable stub_offset 1.0
}

# ------------------------------------------------------------------------------
# One strip cell per type and length
# ------------------------------------------------------------------------------
# The leaf's body is stretched from its middle, half each way.

proc bukref::strips::strip_cell {type length} {
    variable leaf_length
    variable body_types

    if {![dict exists $body_types $type]} {
        error "no leaf strip for resistor type '$type'"
    }
    if {$length < $leaf_length} {
        error "a $type strip of $length um is shorter than the leaf's $leaf_length um"
    }
    set name "bukref_${type}_[bukref::units::um_name $length]"
    if {$name in [cellname list allcells]} {
        return $name
    }
    bukref::units::stretched bukref_${type}_strip $name 0 [expr {$length - $leaf_length}]

    # The stretched body must be the strip's length
    lassign [bukref::units::extent [dict get $body_types $type]] - drawn
    if {abs($drawn - $length) > 0.0051} {
        error "the $type strip was stretched to $drawn um, not $length um"
    }
    return $name
}

# ------------------------------------------------------------------------------
# Tracks and taps of a row
# ------------------------------------------------------------------------------
# row: {kind type length} per strip (resistors::rppd_row); nets: {top bottom}
# per strip (resistors::strip_nets); ports: nets that leave at a side, in
# port order, VSS among them; side: right to take every port out to the
# right, else each to its nearer side. options is a dict:
#   taps         {net kind exit name} per tap, a track of its own from the
#                strap of the first strip of resistor kind that ends on net,
#                out at the left or right side or, for exit edge, through the
#                ring at that end; its pin is named name
#   internal     nets whose own track stays inside the ring
#   rows         {end count}, the least number of rows below an edge tap
#   first_track  distance of the first row from the row's middle, um
# Returns a dict: tracks {end {net {track left right side}}}, taps {net
# strip end track exit name}, counts {end count} and first_track.

proc bukref::strips::track_plan {row nets ports side options} {
    variable strap_reach
    variable track_gap

    set known {taps internal rows first_track}
    dict for {key value} $options {
        if {$key ni $known} {
            error "no row option '$key'"
        }
    }
    set taps_asked [expr {[dict exists $options taps] ? [dict get $options taps] : {}}]
    set internal [expr {[dict exists $options internal] ? [dict get $options internal] : {}}]
    set rows [expr {[dict exists $options rows] ? [dict get $options rows] : {}}]

    set ends(top) {}
    set ends(bottom) {}
    set longest 0.0
    foreach pair $nets entry $row {
        set longest [expr {max($longest, [lindex $entry 2])}]
        if {[lindex $entry 0] eq "D"} {
            lappend ends(top) ""
            lappend ends(bottom) ""
        } else {
            lappend ends(top) [lindex $pair 0]
            lappend ends(bottom) [lindex $pair 1]
        }
    }
    foreach net $internal {
        if {$net ni $ports} {
            error "internal net $net is no port"
        }
    }
    set exits {}
    foreach port $ports {
        if {$port ni $internal} {
            lappend exits $port
        }
    }
    set tracks {}
    foreach end {top bottom} {
        dict set tracks $end [bukref::resistors::tracks $ends($end) $exits $side]
        set count($end) 0
        dict for {net track} [dict get $tracks $end] {
            set count($end) [expr {max($count($end), [lindex $track 0] + 1)}]
        }
    }

    # Taps at a side first, then taps through the ring outside them
    set found {}
    set strips [llength $row]
    foreach tap $taps_asked {
        if {[llength $tap] != 4} {
            error "a tap is {net kind exit name}, not '$tap'"
        }
        lassign $tap net kind exit name
        if {$net ni $ports} {
            error "tap $name of $net is no port"
        }
        if {$exit ni {left right edge}} {
            error "tap $name leaves at the left, the right or the edge, not '$exit'"
        }
        set place ""
        set index 0
        foreach pair $nets entry $row {
            if {[lindex $entry 0] eq $kind} {
                if {[lindex $pair 0] eq $net} {
                    set place [list $index top]
                } elseif {[lindex $pair 1] eq $net} {
                    set place [list $index bottom]
                }
            }
            if {$place ne ""} {
                break
            }
            incr index
        }
        if {$place eq ""} {
            error "no strip of $kind ends on $net"
        }
        lappend found [list $net {*}$place $exit $name]
    }
    set taps {}
    foreach pass {side edge} {
        if {$pass eq "edge"} {
            foreach end {top bottom} {
                if {[dict exists $rows $end]} {
                    set count($end) [expr {max($count($end), [dict get $rows $end])}]
                }
            }
        }
        foreach tap $found {
            lassign $tap net strip end exit name
            if {($exit eq "edge") != ($pass eq "edge")} {
                continue
            }
            lappend taps [list $net $strip $end $count($end) $exit $name]
            incr count($end)
        }
    }

    set first_track [expr {$longest / 2.0 + $strap_reach + $track_gap}]
    if {[dict exists $options first_track]} {
        set first_track [dict get $options first_track]
        if {![string is double -strict $first_track] || $first_track < $longest / 2.0 + $strap_reach} {
            error "the first row at '$first_track' um meets the strips"
        }
    }
    return [dict create tracks $tracks taps $taps counts [list top $count(top) bottom $count(bottom)] \
        first_track $first_track]
}

# ------------------------------------------------------------------------------
# A row of strips with its tracks and ring
# ------------------------------------------------------------------------------
# Arguments as for track_plan. An edge tap leaves on Metal2 through the ring
# a stub's offset right of its strip. Returns a dict with the cell's size,
# box and pins, each tap's pin under its own name.

proc bukref::strips::row_array {cell row nets ports {side ""} {options {}}} {
    variable strap_reach
    variable strap_half
    variable pitch
    variable track_width
    variable track_pitch
    variable via_half_width
    variable via_half_height
    variable ring_gap
    variable ring_width
    variable ring_inset
    variable pin_length
    variable stub_offset

    set plan [track_plan $row $nets $ports $side $options]

    # Strip cells first, while no cell is being edited
    set cells {}
    set longest 0.0
    foreach entry $row {
        lassign $entry kind type length
        lappend cells [strip_cell $type $length]
        set longest [expr {max($longest, $length)}]
    }

    load $cell -force
    box values 0 0 0 0
    set count [llength $row]
    set index 0
    foreach name $cells {
        set x [expr {$index * $pitch}]
        getcell $name child 0 0 parent ${x}um 0um
        incr index
    }

    set top_nets {}
    set bottom_nets {}
    foreach pair $nets entry $row {
        if {[lindex $entry 0] eq "D"} {
            lappend top_nets ""
            lappend bottom_nets ""
        } else {
            lappend top_nets [lindex $pair 0]
            lappend bottom_nets [lindex $pair 1]
        }
    }
    set top_tracks [dict get $plan tracks top]
    set bottom_tracks [dict get $plan tracks bottom]
    set top_count [dict get $plan counts top]
    set bottom_count [dict get $plan counts bottom]
    set taps [dict get $plan taps]
    set first_track [dict get $plan first_track]

    # Edges of the ring
    set inner_left   [expr {-$pitch / 2.0 - $ring_gap}]
    set inner_right  [expr {($count - 0.5) * $pitch + $ring_gap}]
    set inner_top    [expr {$first_track + ($top_count - 1) * $track_pitch + $track_width / 2.0 + $ring_gap}]
    set inner_bottom [expr {-$first_track - ($bottom_count - 1) * $track_pitch - $track_width / 2.0 - $ring_gap}]
    if {$top_count == 0} {
        set inner_top [expr {$longest / 2.0 + $strap_reach + $ring_gap}]
    }
    if {$bottom_count == 0} {
        set inner_bottom [expr {-$longest / 2.0 - $strap_reach - $ring_gap}]
    }
    set outer_left   [expr {$inner_left - $ring_width}]
    set outer_right  [expr {$inner_right + $ring_width}]
    set outer_top    [expr {$inner_top + $ring_width}]
    set outer_bottom [expr {$inner_bottom - $ring_width}]

    # Straps out to the tracks, with two via1 cuts at each track
    set pins {}
    set ring_side $side
    foreach {sign end tracks strip_nets} [list 1 top $top_tracks $top_nets -1 bottom $bottom_tracks $bottom_nets] {
        set index 0
        foreach net $strip_nets entry $row {
            set x [expr {$index * $pitch}]
            set reach [expr {[lindex $entry 2] / 2.0 + $strap_reach}]
            if {$net ne ""} {
                set numbers [list [lindex [dict get $tracks $net] 0]]
                foreach tap $taps {
                    lassign $tap - strip tap_end number
                    if {$strip == $index && $tap_end eq $end} {
                        lappend numbers $number
                    }
                }
                set y [expr {$sign * ($first_track + [tcl::mathfunc::max {*}$numbers] * $track_pitch)}]
                set far [expr {$y + $sign * $track_width / 2.0}]
                bukref::tiler::paint_um metal1 [expr {$x - $strap_half}] [expr {min($sign * $reach, $far)}] \
                    [expr {$x + $strap_half}] [expr {max($sign * $reach, $far)}]
                foreach track $numbers {
                    set y [expr {$sign * ($first_track + $track * $track_pitch)}]
                    bukref::tiler::paint_um via1 [expr {$x - $via_half_width}] [expr {$y - $via_half_height}] \
                        [expr {$x + $via_half_width}] [expr {$y + $via_half_height}]
                }
            }
            incr index
        }

        # Taps, from their strap out to a side or through the ring
        foreach tap $taps {
            lassign $tap net strip tap_end number exit name
            if {$tap_end ne $end} {
                continue
            }
            set y [expr {$sign * ($first_track + $number * $track_pitch)}]
            set x [expr {$strip * $pitch}]
            set half [expr {$track_width / 2.0}]
            if {$exit eq "left"} {
                bukref::tiler::paint_um metal2 $outer_left [expr {$y - $half}] [expr {$x + $strap_half}] [expr {$y + $half}]
                dict set pins $name [list metal2 $outer_left [expr {$y - $half}] \
                    [expr {$outer_left + $pin_length}] [expr {$y + $half}]]
            } elseif {$exit eq "right"} {
                bukref::tiler::paint_um metal2 [expr {$x - $strap_half}] [expr {$y - $half}] $outer_right [expr {$y + $half}]
                dict set pins $name [list metal2 [expr {$outer_right - $pin_length}] [expr {$y - $half}] \
                    $outer_right [expr {$y + $half}]]
            } else {
                set stub [expr {$x + $stub_offset}]
                set outer [expr {$sign > 0 ? $outer_top : $outer_bottom}]
                bukref::tiler::paint_um metal2 [expr {$x - $strap_half}] [expr {$y - $half}] [expr {$stub + $half}] [expr {$y + $half}]
                bukref::tiler::paint_um metal2 [expr {$stub - $half}] [expr {min($y, $outer)}] [expr {$stub + $half}] [expr {max($y, $outer)}]
                dict set pins $name [list metal2 [expr {$stub - $half}] [expr {min($outer, $outer - $sign * $pin_length)}] \
                    [expr {$stub + $half}] [expr {max($outer, $outer - $sign * $pin_length)}]]
            }
        }

        # The tracks, out through the ring for a port
        dict for {net track} $tracks {
            lassign $track number left right exit
            set y [expr {$sign * ($first_track + $number * $track_pitch)}]
            set x1 [expr {$left * $pitch - $strap_half}]
            set x2 [expr {$right * $pitch + $strap_half}]
            if {$exit eq "left"} {
                set x1 $outer_left
            } elseif {$exit eq "right"} {
                set x2 $outer_right
            }
            bukref::tiler::paint_um metal2 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
            if {$exit ne ""} {
                set edge [expr {$exit eq "left" ? $outer_left : $outer_right - $pin_length}]
                dict set pins $net [list metal2 $edge [expr {$y - $track_width / 2.0}] \
                    [expr {$edge + $pin_length}] [expr {$y + $track_width / 2.0}]]
            }
            if {$net eq "VSS" && $exit ne ""} {
                set ring_x [expr {$exit eq "left" ? $outer_left + $ring_width / 2.0 : $outer_right - $ring_width / 2.0}]
                bukref::tiler::paint_um via1 [expr {$ring_x - $via_half_width}] [expr {$y - $via_half_height}] \
                    [expr {$ring_x + $via_half_width}] [expr {$y + $via_half_height}]
            }
        }
    }

    # Dummies tied to the ring at both heads
    set index 0
    foreach entry $row {
        if {[lindex $entry 0] eq "D"} {
            set x [expr {$index * $pitch}]
            set reach [expr {[lindex $entry 2] / 2.0 + $strap_reach}]
            set to [expr {$index == 0 ? $inner_left : $inner_right}]
            foreach sign {1 -1} {
                set y [expr {$sign * $reach}]
                bukref::tiler::paint_um metal1 [expr {min($x, $to)}] [expr {$y - $strap_half}] \
                    [expr {max($x, $to)}] [expr {$y + $strap_half}]
            }
        }
        incr index
    }

    # Substrate-tie ring
    foreach {x1 y1 x2 y2} [list \
        $outer_left $outer_bottom $outer_right $inner_bottom \
        $outer_left $inner_top $outer_right $outer_top \
        $outer_left $outer_bottom $inner_left $outer_top \
        $inner_right $outer_bottom $outer_right $outer_top] {
        bukref::tiler::paint_um psd $x1 $y1 $x2 $y2
        bukref::tiler::paint_um metal1 $x1 $y1 $x2 $y2
    }
    set a [expr {$outer_left + $ring_inset}]
    set b [expr {$outer_right - $ring_inset}]
    set c [expr {$outer_bottom + $ring_inset}]
    set d [expr {$outer_top - $ring_inset}]
    set e [expr {$inner_left - $ring_inset}]
    set f [expr {$inner_right + $ring_inset}]
    set g [expr {$inner_bottom - $ring_inset}]
    set h [expr {$inner_top + $ring_inset}]
    foreach {x1 y1 x2 y2} [list $a $c $b $g  $a $h $b $d  $a $c $e $d  $f $c $b $d] {
        bukref::tiler::paint_um psc $x1 $y1 $x2 $y2
    }

    # Pins, in port order. VSS without a track is pinned on the ring.
    if {"VSS" in $ports && ![dict exists $pins VSS]} {
        set edge [expr {$ring_side eq "right" ? $outer_right - $ring_width : $outer_left}]
        dict set pins VSS [list metal1 $edge [expr {-$pin_length / 2.0}] \
            [expr {$edge + $ring_width}] [expr {$pin_length / 2.0}]]
    }
    # A port's own track and its taps are pins of one port
    set index 1
    set pin_list {}
    foreach port $ports {
        set names [list $port]
        foreach tap $taps {
            if {[lindex $tap 0] eq $port} {
                lappend names [lindex $tap 5]
            }
        }
        set found 0
        foreach name $names {
            if {[dict exists $pins $name]} {
                bukref::tiler::pin $port {*}[dict get $pins $name] $index
                lappend pin_list [list $name {*}[dict get $pins $name]]
                incr found
            }
        }
        if {!$found} {
            error "port $port of $cell reaches no side of the array"
        }
        incr index
    }

    select top cell
    return [dict create cell $cell pins $pin_list \
        size [list [expr {$outer_right - $outer_left}] [expr {$outer_top - $outer_bottom}]] \
        box [list $outer_left $outer_bottom $outer_right $outer_top]]
}
