# ==============================================================================
# mosrows.tcl              Tiles MOS unit groups and composes cells in Magic
# ==============================================================================
# Runs inside Magic. A group is a map of units of one model, width and length
# in rows, each row with a gate channel above and a drain and source channel
# below, closed by a tie ring. A composed cell stacks its parts and joins
# their pins on Metal3 trunks at its right side.

namespace eval bukref::mosrows {
    namespace export group compose

    # Drain, source and gate straps of a leaf unit about its gate centre, and
    # their reach past the gate, um
    variable drain_strap  {-0.495 -0.195}
    variable source_strap { 0.195  0.495}
    variable gate_strap   {-0.15   0.15}
    variable strap_below  1.0
    variable strap_above  1.5

    # Half extent of a leaf unit's diffusion past the gate, um
    variable diffusion 0.565

    # Unit spacing, tracks, ring gap and pins, um; the ring's band is the
    # leaf's
    variable unit_gap    1.2
    variable track_width 0.5
    variable track_pitch 1.0
    variable track_gap   0.75
    variable ring_gap    1.0
    variable pin_length  1.0
    variable via_half    0.1

    # Two Via1 cuts stacked along each strap where it meets its track. The
    # via is 0.62 um long, so that Magic cuts it twice, and the strap's end
    # and a Metal2 pad of the strap's width enclose it by 0.05 um.
    variable cuts_half   0.31
    variable pad_half    0.36

    # Composed cells: gap between parts and Metal3 trunks, um
    variable part_gap    3.0
    variable trunk_gap   2.0
    variable trunk_width 0.5
    variable trunk_pitch 1.2
}

# ------------------------------------------------------------------------------
# One group
# ------------------------------------------------------------------------------
# map: rows bottom first, entries a device name or D; nets: dict device ->
# {drain gate source}; order: per row, the gate and the drain and source
# channel orders (optional). Returns a dict with the cell's size, its pins
# {net layer x1 y1 x2 y2} and the painted lengths per net and layer.

proc bukref::mosrows::group {cell model width length map nets body {orders {}}} {
    variable drain_strap
    variable source_strap
    variable gate_strap
    variable strap_below
    variable strap_above
    variable diffusion
    variable unit_gap
    variable track_width
    variable track_pitch
    variable track_gap
    variable ring_gap
    variable pin_length
    variable via_half
    variable cuts_half
    variable pad_half
    set ring_band $bukref::units::ring_band
    set ring_inset $bukref::units::ring_inset

    set unit [bukref::units::mos_cell $model $width $length]
    set pitch [expr {$length + 2.0 * $diffusion + $unit_gap}]
    set shift [expr {($length - $bukref::units::leaf_length) / 2.0}]
    set columns [llength [lindex $map 0]]
    foreach row $map {
        if {[llength $row] != $columns} {
            error "the rows of the $cell map differ in length"
        }
        foreach entry $row {
            if {$entry ne "D" && ![dict exists $nets $entry]} {
                error "device $entry of the $cell map has no nets"
            }
        }
    }

    # Channels of each row: gate nets above, drain and source nets below
    set rows {}
    set index 0
    foreach row $map {
        set above {}
        set below {}
        foreach entry $row {
            lassign [terminals $entry $nets $body] drain gate source
            if {$gate ni $above} {
                lappend above $gate
            }
            foreach net [list $drain $source] {
                if {$net ni $below} {
                    lappend below $net
                }
            }
        }
        if {[llength $orders] > $index} {
            lassign [lindex $orders $index] above_order below_order
            set above [ordered $above $above_order]
            set below [ordered $below $below_order]
        }
        lappend rows [list $above $below]
        incr index
    }

    # Row centres, bottom up
    set reach_below [expr {$width / 2.0 + $strap_below}]
    set reach_above [expr {$width / 2.0 + $strap_above}]
    # Rows, bottom up, with a tie strip between each two so that every
    # unit lies near a tie
    set centres {}
    set strips {}
    set y 0.0
    set top_of_previous ""
    foreach channels $rows {
        lassign $channels above below
        set depth [expr {$reach_below + $track_gap + ([llength $below] - 0.5) * $track_pitch}]
        if {$top_of_previous eq ""} {
            set y $depth
        } else {
            set strip_bottom [expr {$top_of_previous + $track_gap}]
            lappend strips $strip_bottom
            set y [expr {$strip_bottom + $ring_band + $track_gap + $depth}]
        }
        lappend centres $y
        set top_of_previous [expr {$y + $reach_above + $track_gap + ([llength $above] - 0.5) * $track_pitch}]
    }
    set inner_bottom [expr {-$ring_gap}]
    set inner_top    [expr {$top_of_previous + $ring_gap}]
    set inner_left   [expr {-$pitch / 2.0 - $ring_gap}]
    set inner_right  [expr {($columns - 0.5) * $pitch + $ring_gap}]
    set outer_right  [expr {$inner_right + $ring_band}]

    load $cell -force
    box values 0 0 0 0
    set lengths {}
    set pins {}

    foreach row $map centre $centres channels $rows {
        lassign $channels above below
        set column 0
        set lefts {}
        foreach entry $row {
            set x [expr {$column * $pitch}]
            getcell $unit child 0 0 parent ${x}um ${centre}um
            lassign [terminals $entry $nets $body] drain gate source
            foreach {net strap side offset} [list \
                $drain  $drain_strap  below [expr {-$shift}] \
                $source $source_strap below $shift \
                $gate   $gate_strap   above 0.0] {
                set x1 [expr {$x + [lindex $strap 0] + $offset}]
                set x2 [expr {$x + [lindex $strap 1] + $offset}]
                set middle [expr {($x1 + $x2) / 2.0}]
                if {$side eq "below"} {
                    set track [lsearch $below $net]
                    set track_y [expr {$centre - $reach_below - $track_gap - $track * $track_pitch}]
                    set from [expr {$track_y - $pad_half}]
                    set to [expr {$centre - $reach_below}]
                } else {
                    set track [lsearch $above $net]
                    set track_y [expr {$centre + $reach_above + $track_gap + $track * $track_pitch}]
                    set from [expr {$centre + $reach_above}]
                    set to [expr {$track_y + $pad_half}]
                }
                bukref::tiler::paint_um metal1 $x1 $from $x2 $to
                bukref::tiler::paint_um metal2 $x1 [expr {$track_y - $pad_half}] $x2 [expr {$track_y + $pad_half}]
                bukref::tiler::paint_um via1 [expr {$middle - $via_half}] [expr {$track_y - $cuts_half}] \
                    [expr {$middle + $via_half}] [expr {$track_y + $cuts_half}]
                dict set lefts $side $net [expr {[dict exists $lefts $side $net] ? \
                    min([dict get $lefts $side $net], $x1) : $x1}]
                add_length lengths $net metal1 [expr {abs($to - $from)}]
                add_length lengths $net metal2 [expr {2.0 * $pad_half - $track_width}]
            }
            incr column
        }

        # Tracks out to the right side, each with its pin
        foreach side {above below} nets_here [list $above $below] {
            set track 0
            foreach net $nets_here {
                if {$side eq "below"} {
                    set track_y [expr {$centre - $reach_below - $track_gap - $track * $track_pitch}]
                } else {
                    set track_y [expr {$centre + $reach_above + $track_gap + $track * $track_pitch}]
                }
                set x1 [dict get $lefts $side $net]
                bukref::tiler::paint_um metal2 $x1 [expr {$track_y - $track_width / 2.0}] \
                    $outer_right [expr {$track_y + $track_width / 2.0}]
                add_length lengths $net metal2 [expr {$outer_right - $x1}]
                lappend pins [list $net metal2 [expr {$outer_right - $pin_length}] \
                    [expr {$track_y - $track_width / 2.0}] $outer_right [expr {$track_y + $track_width / 2.0}]]
                if {$net eq $body} {
                    set ring_x [expr {$outer_right - $ring_band / 2.0}]
                    bukref::tiler::paint_um via1 [expr {$ring_x - $via_half}] [expr {$track_y - $via_half}] \
                        [expr {$ring_x + $via_half}] [expr {$track_y + $via_half}]
                }
                incr track
            }
        }
    }

    # Tie strips across the group, joined to the ring at both ends
    set kind [expr {[string match *pmos* $model] ? "ntap" : "ptap"}]
    set diff [dict get {ntap hvnsubdiff ptap hvpsubdiff} $kind]
    set contact [dict get {ntap hvnsubdiffcont ptap hvpsubdiffcont} $kind]
    foreach strip_bottom $strips {
        set strip_top [expr {$strip_bottom + $ring_band}]
        bukref::tiler::paint_um $diff $inner_left $strip_bottom $inner_right $strip_top
        bukref::tiler::paint_um metal1 $inner_left $strip_bottom $inner_right $strip_top
        bukref::tiler::paint_um $contact [expr {$inner_left + $ring_inset}] [expr {$strip_bottom + $ring_inset}] \
            [expr {$inner_right - $ring_inset}] [expr {$strip_top - $ring_inset}]
    }

    # Tie ring, and the n-well of a PMOS group over all it holds
    set half_x [expr {($inner_right - $inner_left) / 2.0}]
    set half_y [expr {($inner_top - $inner_bottom) / 2.0}]
    set ring [bukref::units::ring_cell $kind $half_x $half_y]
    load $cell
    getcell $ring child 0 0 parent [expr {($inner_left + $inner_right) / 2.0}]um \
        [expr {($inner_bottom + $inner_top) / 2.0}]um
    if {$kind eq "ntap"} {
        bukref::tiler::paint_um nwell $inner_left $inner_bottom $inner_right $inner_top
    }

    set outer_left [expr {$inner_left - $ring_band}]
    set outer_bottom [expr {$inner_bottom - $ring_band}]
    set outer_top [expr {$inner_top + $ring_band}]
    return [dict create cell $cell pins $pins lengths $lengths \
        box [list $outer_left $outer_bottom $outer_right $outer_top]]
}

proc bukref::mosrows::add_length {name net layer value} {
    upvar 1 $name lengths
    set sum [expr {[dict exists $lengths $net $layer] ? [dict get $lengths $net $layer] : 0.0}]
    dict set lengths $net $layer [expr {$sum + $value}]
}

# Drain, gate and source of a map entry; a dummy sits on the body
proc bukref::mosrows::terminals {entry nets body} {
    if {$entry eq "D"} {
        return [list $body $body $body]
    }
    return [dict get $nets $entry]
}

# The nets in the given order first, then the rest as found. A net named
# twice in the order, such as the shared source of a pair, is taken once.
proc bukref::mosrows::ordered {nets order} {
    set result {}
    foreach net $order {
        if {$net in $nets && $net ni $result} {
            lappend result $net
        }
    }
    foreach net $nets {
        if {$net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# A composed cell
# ------------------------------------------------------------------------------
# parts: list of dicts with cell, box {x1 y1 x2 y2} and pins {net layer x1
# y1 x2 y2}, in the part's own coordinates; each pin lies at the part's right
# side. The parts stand in two columns about a bundle of Metal3 trunks, one
# trunk a net, the right column mirrored so that its pins face the trunks,
# and every pin runs on its own layer to its net's trunk. The tallest parts
# go first, each to the column that leaves the cell's box least, the lower
# column on a tie. ports: the cell's ports in order, pinned at the top of
# their trunks. Returns a dict with the cell's box and the pins of its
# ports.

proc bukref::mosrows::compose {cell parts ports} {
    variable part_gap
    variable trunk_gap
    variable trunk_width
    variable trunk_pitch
    variable pin_length

    # Columns
    set heights {}
    set index 0
    foreach part $parts {
        lassign [dict get $part box] x1 y1 x2 y2
        lappend heights [list $index [expr {$y2 - $y1}]]
        incr index
    }
    set nets $ports
    foreach part $parts {
        foreach pin [dict get $part pins] {
            lappend nets [lindex $pin 0]
        }
    }
    set bundle [expr {2.0 * $trunk_gap + ([llength [lsort -unique $nets]] - 1) * $trunk_pitch + $trunk_width}]
    set column(0) {}
    set column(1) {}
    set filled(0) 0.0
    set filled(1) 0.0
    set widest(0) 0.0
    set widest(1) 0.0
    foreach entry [lsort -real -decreasing -index 1 $heights] {
        lassign $entry index height
        lassign [dict get [lindex $parts $index] box] x1 - x2 -
        set width [expr {$x2 - $x1}]
        set sides {0 1}
        foreach pin [dict get [lindex $parts $index] pins] {
            if {[lindex $pin 1] ni {metal1 metal2}} {
                set sides 0
            }
        }
        set side ""
        foreach candidate $sides {
            set grown_widest [expr {max($widest($candidate), $width)}]
            set grown_filled [expr {$filled($candidate) + $height + $part_gap}]
            set other [expr {1 - $candidate}]
            set area [expr {($grown_widest + $widest($other) + $bundle) * max($grown_filled, $filled($other))}]
            set lower [expr {$filled($candidate) < $filled($other) \
                || ($filled($candidate) == $filled($other) && $candidate == 0)}]
            if {$side eq "" || $area < $least - 1e-9 || (abs($area - $least) <= 1e-9 && $lower)} {
                set side $candidate
                set least $area
            }
        }
        lappend column($side) $index
        set filled($side) [expr {$filled($side) + $height + $part_gap}]
        set widest($side) [expr {max($widest($side), $width)}]
    }

    # Trunks, one per net. The right column crosses the bundle on Metal4,
    # so the nets whose left pins drop from Metal4 or above take the left
    # trunks, those of them with right pins too the last of these.
    set high {}
    set crossing {}
    foreach side {0 1} {
        foreach index $column($side) {
            foreach pin [dict get [lindex $parts $index] pins] {
                lassign $pin net layer
                if {$side == 0 && $layer ni {metal1 metal2}} {
                    dict set high $net 1
                }
                if {$side == 1} {
                    dict set crossing $net 1
                }
            }
        }
    }
    set order {}
    foreach net [dict keys $high] {
        if {![dict exists $crossing $net]} {
            lappend order $net
        }
    }
    foreach net [dict keys $high] {
        if {[dict exists $crossing $net]} {
            lappend order $net
        }
    }
    lappend order {*}$ports
    foreach part $parts {
        foreach pin [dict get $part pins] {
            lappend order [lindex $pin 0]
        }
    }
    set trunks {}
    foreach net $order {
        if {![dict exists $trunks $net]} {
            dict set trunks $net [dict size $trunks]
        }
    }
    set bundle_left [expr {$widest(0) + $trunk_gap}]
    set first [expr {$bundle_left + $trunk_width / 2.0}]
    set bundle_right [expr {$first + ([dict size $trunks] - 1) * $trunk_pitch + $trunk_width / 2.0}]
    set right_start [expr {$bundle_right + $trunk_gap}]
    set top [expr {max($filled(0), $filled(1)) - $part_gap}]

    load $cell -force
    box values 0 0 0 0
    set spans {}
    set wiring {}
    foreach side {0 1} {
        set y 0.0
        foreach index $column($side) {
            set part [lindex $parts $index]
            lassign [dict get $part box] x1 y1 x2 y2
            set dy [expr {$y - $y1}]
            set y [expr {$y + ($y2 - $y1) + $part_gap}]
            if {$side == 0} {
                set dx [expr {$widest(0) - $x2}]
                getcell [dict get $part cell] child 0 0 parent ${dx}um ${dy}um
                set mirror 0
            } else {
                getcell [dict get $part cell] child 0 0 parent 0um ${dy}um
                lassign [select bbox] bx1 - bx2 -
                sideways
                set shift [expr {$right_start - ($bx1 + $bx2 - $x2)}]
                if {$shift >= 0} {
                    move e ${shift}um
                } else {
                    move w [expr {-$shift}]um
                }
                set dx [expr {$bx1 + $bx2 + $shift}]
                set mirror 1
            }
            select clear

            foreach pin [dict get $part pins] {
                lassign $pin net layer px1 py1 px2 py2
                set x [expr {$first + [dict get $trunks $net] * $trunk_pitch}]
                set py1 [expr {$py1 + $dy}]
                set py2 [expr {$py2 + $dy}]
                set middle [expr {($py1 + $py2) / 2.0}]
                if {$mirror} {
                    set centre [expr {$dx - ($px1 + $px2) / 2.0}]
                    rise $layer $centre $middle
                    set layer metal4
                    set stub [list [expr {$x - $trunk_width / 2.0}] [expr {$middle - $trunk_width / 2.0}] \
                        [expr {$centre + $trunk_width / 2.0}] [expr {$middle + $trunk_width / 2.0}]]
                } else {
                    set facing [expr {$dx + $px2}]
                    set stub [list $facing $py1 [expr {$x + $trunk_width / 2.0}] $py2]
                }
                bukref::tiler::paint_um $layer {*}$stub
                if {$layer ni {metal1 metal2}} {
                    lappend wiring [list $net {*}$stub]
                }
                if {$layer in {metal5 metal6}} {
                    set reach [expr {$layer eq "metal6" ? 0.95 : 0.7}]
                    lappend wiring [list $net [expr {$x - $reach}] [expr {$middle - $reach}] \
                        [expr {$x + $reach}] [expr {$middle + $reach}]]
                }
                drop $layer $x $middle
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] low high
                    dict set spans $net [list [expr {min($low, $middle)}] [expr {max($high, $middle)}]]
                } else {
                    dict set spans $net [list $middle $middle]
                }
            }
        }
    }

    # Stubs and pads above Metal3 of two nets must stay apart
    set space 0.5
    foreach first_stub $wiring {
        lassign $first_stub net a1 b1 a2 b2
        foreach other $wiring {
            lassign $other other_net c1 d1 c2 d2
            if {$net ne $other_net && $a1 < $c2 + $space && $c1 < $a2 + $space \
                    && $b1 < $d2 + $space && $d1 < $b2 + $space} {
                error [format "in %s the wiring of %s and %s above Metal3 meets near (%.2f, %.2f)" \
                    $cell $net $other_net $c1 $d1]
            }
        }
    }

    # Trunks, the ports' up to the top with their pins
    set pins {}
    dict for {net number} $trunks {
        if {![dict exists $spans $net]} {
            error "port $net of $cell reaches no part"
        }
        set x [expr {$first + $number * $trunk_pitch}]
        lassign [dict get $spans $net] low high
        set low [expr {$low - $trunk_width / 2.0}]
        set high [expr {$high + $trunk_width / 2.0}]
        if {$net in $ports} {
            set high [expr {$top + $trunk_gap}]
        }
        bukref::tiler::paint_um metal3 [expr {$x - $trunk_width / 2.0}] $low [expr {$x + $trunk_width / 2.0}] $high
        if {$net in $ports} {
            set pin [list $net metal3 [expr {$x - $trunk_width / 2.0}] [expr {$high - $pin_length}] \
                [expr {$x + $trunk_width / 2.0}] $high]
            bukref::tiler::pin {*}$pin [expr {[lsearch $ports $net] + 1}]
            lappend pins $pin
        }
    }
    set right [expr {[llength $column(1)] ? $right_start + $widest(1) : $bundle_right}]
    return [dict create box [list 0 0 $right [expr {$top + $trunk_gap}]] pins $pins]
}

# A square of one layer about a point
proc bukref::mosrows::square {layer x y half} {
    bukref::tiler::paint_um $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from a Metal1 or Metal2 pin up to Metal4 at one point, for the pins
# of the mirrored column, which cross the trunks on Metal4 so that they never
# meet the other column's Metal2
proc bukref::mosrows::rise {layer x y} {
    variable trunk_width
    set pad [expr {$trunk_width / 2.0}]
    if {$layer eq "metal1"} {
        set stack {via1 0.1 metal2 pad via2 0.1 metal3 pad via3 0.1 metal4 pad}
    } elseif {$layer eq "metal2"} {
        set stack {via2 0.1 metal3 pad via3 0.1 metal4 pad}
    } else {
        error "no way up from $layer to Metal4"
    }
    foreach {type half} $stack {
        square $type $x $y [expr {$half eq "pad" ? $pad : $half}]
    }
}

# Vias from a pin's layer down to Metal3 at one point. TopVia1 wants
# TopMetal1 of 1.64 um and more around it.
proc bukref::mosrows::drop {layer x y} {
    variable trunk_width
    set pad [expr {$trunk_width / 2.0}]
    switch -- $layer {
        metal1  {set stack {via1 0.1 metal2 pad via2 0.1}}
        metal2  {set stack {via2 0.1}}
        metal4  {set stack {via3 0.1}}
        metal5  {set stack {via4 0.1 metal4 pad via3 0.1}}
        metal6  {set stack {metal6 0.95 via5 0.5 metal5 0.7 via4 0.1 metal4 pad via3 0.1}}
        default {error "no way down from $layer to Metal3"}
    }
    foreach {type half} $stack {
        square $type $x $y [expr {$half eq "pad" ? $pad : $half}]
    }
}
