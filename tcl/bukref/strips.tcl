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

    # Length of a pin at the side of the array
    variable pin_length 1.0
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
# A row of strips with its tracks and ring
# ------------------------------------------------------------------------------
# row: {kind type length} per strip (resistors::rppd_row); nets: {top bottom}
# per strip (resistors::strip_nets); ports: nets that leave at a side, in
# port order, VSS among them; side: right to take every port out to the
# right, else each to its nearer side. Returns a dict with the cell's size,
# box and pins.

proc bukref::strips::row_array {cell row nets ports {side ""}} {
    variable strap_reach
    variable strap_half
    variable pitch
    variable track_width
    variable track_pitch
    variable track_gap
    variable via_half_width
    variable via_half_height
    variable ring_gap
    variable ring_width
    variable ring_inset
    variable pin_length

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

    # Tracks of each end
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
    set top_tracks    [bukref::resistors::tracks $top_nets $ports $side]
    set bottom_tracks [bukref::resistors::tracks $bottom_nets $ports $side]
    set top_count 0
    dict for {net track} $top_tracks {
        set top_count [expr {max($top_count, [lindex $track 0] + 1)}]
    }
    set bottom_count 0
    dict for {net track} $bottom_tracks {
        set bottom_count [expr {max($bottom_count, [lindex $track 0] + 1)}]
    }

    # Edges of the ring
    set first_track [expr {$longest / 2.0 + $strap_reach + $track_gap}]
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

    # Straps out to the tracks, with two via1 cuts each
    set pins {}
    set ring_side $side
    foreach {sign tracks strip_nets} [list 1 $top_tracks $top_nets -1 $bottom_tracks $bottom_nets] {
        set index 0
        foreach net $strip_nets entry $row {
            set x [expr {$index * $pitch}]
            set reach [expr {[lindex $entry 2] / 2.0 + $strap_reach}]
            if {$net ne ""} {
                lassign [dict get $tracks $net] track
                set y [expr {$sign * ($first_track + $track * $track_pitch)}]
                set far [expr {$y + $sign * $track_width / 2.0}]
                bukref::tiler::paint_um metal1 [expr {$x - $strap_half}] [expr {min($sign * $reach, $far)}] \
                    [expr {$x + $strap_half}] [expr {max($sign * $reach, $far)}]
                bukref::tiler::paint_um via1 [expr {$x - $via_half_width}] [expr {$y - $via_half_height}] \
                    [expr {$x + $via_half_width}] [expr {$y + $via_half_height}]
            }
            incr index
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
    set index 1
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "port $port of $cell reaches no side of the array"
        }
        bukref::tiler::pin $port {*}[dict get $pins $port] $index
        incr index
    }

    select top cell
    set pin_list {}
    foreach port $ports {
        lappend pin_list [list $port {*}[dict get $pins $port]]
    }
    return [dict create cell $cell pins $pin_list \
        size [list [expr {$outer_right - $outer_left}] [expr {$outer_top - $outer_bottom}]] \
        box [list $outer_left $outer_bottom $outer_right $outer_top]]
}
