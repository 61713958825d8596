# ==============================================================================
# top.tcl                  Places and wires the bandgap's top cell
# ==============================================================================
# The op-amp stands at the bottom with its ports on its top edge. A channel
# of Metal4 tracks above it joins the ports of every cell. Above the channel
# stand the start-up, turned upside down so that its ports face the channel,
# and the core: the npn array with the rsil row and the rppd array at its
# right, inside one substrate-tie ring. The plan is worked out in plain Tcl
# from the cells' boxes and pins, and painted in Magic.

namespace eval bukref::top {
    namespace export plan draw check_plan

    # Nets of the core, which keep clear of the supply
    variable core_nets {A B T E1 E2}

    # Channel tracks, bottom up, with their Metal4 widths, um. VDD lies
    # lowest and the core nets highest, so that no core net reaches the
    # VDD track.
    variable tracks {VDD 2.0 VSS 2.0 VSS_CORE 4.0 PB 1.0 OUT 1.0 VREF 1.0 A 1.0 B 1.0}
    variable track_space 1.5

    # Tracks that carry one net of the block apart: the op-amp's output
    # forces VREF at the head of Rs, where the pin's own line senses it, and
    # the core's emitters return to the VSS pin on a track of their own
    variable aliases {OUT VREF VSS_CORE VSS}

    # Width of Rb's join to R2 between the two resistor cells, um
    variable join_width 2.0

    # Core return: width of its Metal3 strap over the npn array's left dummy
    # column, and the inset of its via arrays, um
    variable return_width 6.0
    variable array_inset  0.3

    # Ports of the top cell, in the order of its subcircuit
    variable ports {VDD VREF VSS}

    # Gaps between cells, to the channel and inside the ring, um
    variable cell_gap  3.0
    variable ring_gap  2.0
    variable edge_gap  2.0

    # Columns beside the npn array: the VREF drop, then the join stacks, um
    variable column_pitch 2.0

    # Wires and via stacks, um. Each via is two cuts of cut_size at
    # cut_pitch, and the pad of a stack holds both.
    variable wire_width 0.5
    variable cut_size   0.2
    variable cut_pitch  0.5
    variable pad_long   1.0
    variable pad_short  0.5
    variable stub_gap   1.0
    variable pin_length 2.0

    # Metal layers and the vias between them, bottom up
    variable levels {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

# A rectangle of one layer on one net, in any corner order
proc bukref::top::rect {layer net x1 y1 x2 y2} {
    return [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# A via stack between two metals at one point, with a pad on each metal and
# two cuts at every via; along is x or y, the direction of the two cuts
proc bukref::top::stack {net x y from to along} {
    variable levels
    variable cut_size
    variable cut_pitch
    variable pad_long
    variable pad_short
    set low [lsearch $levels $from]
    set high [lsearch $levels $to]
    if {$low < 0 || $high < 0 || $low % 2 || $high % 2} {
        error "no via stack from $from to $to"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    if {$along eq "x"} {
        set half_x [expr {$pad_long / 2.0}]
        set half_y [expr {$pad_short / 2.0}]
        set offsets [list [list [expr {-$cut_pitch / 2.0}] 0.0] [list [expr {$cut_pitch / 2.0}] 0.0]]
    } else {
        set half_x [expr {$pad_short / 2.0}]
        set half_y [expr {$pad_long / 2.0}]
        set offsets [list [list 0.0 [expr {-$cut_pitch / 2.0}]] [list 0.0 [expr {$cut_pitch / 2.0}]]]
    }
    set shapes {}
    set half_cut [expr {$cut_size / 2.0}]
    for {set index $low} {$index <= $high} {incr index} {
        set layer [lindex $levels $index]
        if {$index % 2 == 0} {
            lappend shapes [rect $layer $net [expr {$x - $half_x}] [expr {$y - $half_y}] \
                [expr {$x + $half_x}] [expr {$y + $half_y}]]
        } else {
            foreach offset $offsets {
                lassign $offset dx dy
                set cx [expr {$x + $dx}]
                set cy [expr {$y + $dy}]
                lappend shapes [rect $layer $net [expr {$cx - $half_cut}] [expr {$cy - $half_cut}] \
                    [expr {$cx + $half_cut}] [expr {$cy + $half_cut}]]
            }
        }
    }
    return $shapes
}

# Two cuts of one via in the middle of a rectangle, along its longer side
proc bukref::top::cuts {via net x1 y1 x2 y2} {
    variable cut_size
    variable cut_pitch
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set half [expr {$cut_size / 2.0}]
    set shapes {}
    foreach sign {-1 1} {
        if {$x2 - $x1 >= $y2 - $y1} {
            set x [expr {$cx + $sign * $cut_pitch / 2.0}]
            set y $cy
        } else {
            set x $cx
            set y [expr {$cy + $sign * $cut_pitch / 2.0}]
        }
        lappend shapes [rect $via $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    return $shapes
}

# A pin {net layer x1 y1 x2 y2} of a part, moved into the top cell. place is
# {dx dy} or {dx dy flip y1 y2}, where flip turns the part upside down
# about the middle of its box's y1 and y2.
proc bukref::top::moved {pin place} {
    lassign $pin net layer x1 y1 x2 y2
    lassign $place dx dy flip low high
    if {$flip eq "upsidedown"} {
        lassign [list [expr {$low + $high - $y2}] [expr {$low + $high - $y1}]] y1 y2
    }
    return [list $net $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc bukref::top::find_pin {part net} {
    set found {}
    foreach pin [dict get $part pins] {
        if {[lindex $pin 0] eq $net} {
            lappend found $pin
        }
    }
    if {[llength $found] == 0} {
        error "[dict get $part cell] has no pin $net"
    }
    return [lindex $found 0]
}

proc bukref::top::middle {pin} {
    lassign $pin - - x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ------------------------------------------------------------------------------
# The plan
# ------------------------------------------------------------------------------
# parts: dict of qarray, rppd, rsil, opamp and startup, each a dict with the
# cell, its drawn box {x1 y1 x2 y2} (Magic's, paint included) and its pins.
# Returns a dict: places (cell -> {dx dy ?flip y1 y2?}), shapes ({layer net
# x1 y1 x2 y2}), ring ({x1 y1 x2 y2}, the inner edge of the core's tie
# ring), pins (the top cell's ports), joins (E1 and E2, their shapes about
# the pin of the array's bus) and box.

proc bukref::top::plan {parts} {
    variable tracks
    variable track_space
    variable ports
    variable cell_gap
    variable ring_gap
    variable edge_gap
    variable column_pitch
    variable wire_width
    variable pad_long
    variable stub_gap
    variable pin_length
    variable return_width
    variable array_inset
    variable join_width

    foreach name {qarray rppd rsil opamp startup} {
        if {![dict exists $parts $name]} {
            error "the top cell needs the part $name"
        }
        foreach key {cell box pins} {
            if {![dict exists $parts $name $key]} {
                error "part $name has no $key"
            }
        }
        lassign [dict get $parts $name box] x1 y1 x2 y2
        set box($name) [list $x1 $y1 $x2 $y2]
    }
    set half_wire [expr {$wire_width / 2.0}]
    set half_pad [expr {$pad_long / 2.0}]
    set shapes {}

    # Core, in the frame of the npn array
    set q [dict get $parts qarray]
    set r [dict get $parts rppd]
    set s [dict get $parts rsil]
    lassign $box(qarray) qx1 qy1 qx2 qy2
    lassign [find_pin $q E1] - e1_layer e1x1 e1y1 e1x2 e1y2
    lassign [find_pin $q E2] - e2_layer e2x1 e2y1 e2x2 e2y2
    if {$e1_layer ne "metal4" || $e2_layer ne "metal4"} {
        error "the npn array's E1 and E2 must be Metal4 buses"
    }
    set e1_y [expr {($e1y1 + $e1y2) / 2.0}]
    set e2_y [expr {($e2y1 + $e2y2) / 2.0}]

    # Columns right of the array: the VREF sense and force drops, then B's
    # sense drop beside the rsil row
    set vref_x [expr {$qx2 + $column_pitch}]
    set force_x [expr {$vref_x + $column_pitch}]
    set b_sense_x [expr {$force_x + $column_pitch}]

    # The resistor cells. The rppd array is turned upside down, so that it
    # hangs from E1 beside the npn array. Each E join leaves the end of its
    # bus by one reach and meets its pin one gap past the bus, E1 below its
    # bus and E2 above its own, so that the two joins are mirror images.
    lassign $box(rppd) rppd_x1 low - high
    lassign $box(rsil) rsil_x1
    set flip [list 0.0 0.0 upsidedown $low $high]
    lassign [moved [find_pin $r E1/join] $flip] - - px1 - px2 e1_pin_end
    set e1_pin_x [expr {($px1 + $px2) / 2.0}]
    lassign [find_pin $s E2/join] - - px1 e2_pin_end px2 -
    set e2_pin_x [expr {($px1 + $px2) / 2.0}]
    set reach [expr {max($force_x + $column_pitch - $rppd_x1 + $e1_pin_x - $e1x2, \
        $b_sense_x + $column_pitch - $rsil_x1 + $e2_pin_x - $e2x2)}]
    set e1_stack [expr {$e1x2 + $reach}]
    set e2_stack [expr {$e2x2 + $reach}]
    set rppd_place [list [expr {$e1_stack - $e1_pin_x}] [expr {$e1y1 - $stub_gap - $e1_pin_end}] \
        upsidedown $low $high]
    set rsil_place [list [expr {$e2_stack - $e2_pin_x}] [expr {$e2y2 + $stub_gap - $e2_pin_end}]]
    foreach name {rsil rppd} {
        lassign $box($name) x1 y1 x2 y2
        lassign [set ${name}_place] dx dy
        # Turning about the box's middle leaves the box in place
        set core_box($name) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    if {[lindex $core_box(rsil) 3] + $cell_gap > [lindex $core_box(rppd) 1]} {
        error "the rsil row and the rppd array overlap beside the npn array"
    }
    set core_box(qarray) $box(qarray)

    # Joins of E1 and E2: the bus carried on to a stack down to Metal2, and
    # a Metal2 stub to the pin through the resistor cell's ring
    set joins {}
    foreach net {E1 E2} bus_x2 [list $e1x2 $e2x2] bus_y1 [list $e1y1 $e2y1] bus_y2 [list $e1y2 $e2y2] \
            y [list $e1_y $e2_y] x [list $e1_stack $e2_stack] \
            pin [list [moved [find_pin $r E1/join] $rppd_place] [moved [find_pin $s E2/join] $rsil_place]] {
        set join [list [rect metal4 $net $bus_x2 $bus_y1 [expr {$x + $half_pad}] $bus_y2]]
        lappend join {*}[stack $net $x $y metal4 metal2 x]
        lassign $pin - - px1 py1 px2 py2
        set end [expr {$net eq "E1" ? $py2 : $py1}]
        lappend join [rect metal2 $net [expr {$x - $half_wire}] $y [expr {$x + $half_wire}] $end]
        dict set joins $net [list $bus_x2 $y $join]
        lappend shapes {*}$join
    }

    # VREF from the rppd array's left side: the pin's sense line from the
    # head of Rs, and the op-amp's force line, each down a column of its own
    set drops {}
    foreach {name net x} [list VREF/sense VREF $vref_x VREF OUT $force_x] {
        lassign [moved [find_pin $r $name] $rppd_place] - - px1 py1 px2 py2
        set y [expr {($py1 + $py2) / 2.0}]
        lappend shapes [rect metal2 $net [expr {$x - $half_pad}] [expr {$y - $half_wire}] $px2 [expr {$y + $half_wire}]]
        lappend shapes {*}[stack $net $x $y metal2 metal3 x]
        lappend drops [list $net $x $y]
    }

    # A senses the head of R1 and leaves the rppd array's right side down a
    # column of its own
    lassign $core_box(rppd) - - rppd_x2 -
    set a_column [expr {$rppd_x2 + $column_pitch}]
    set last_column $a_column
    lassign [moved [find_pin $r A/sense] $rppd_place] - - px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    lappend shapes [rect metal2 A $px1 [expr {$y - $half_wire}] [expr {$a_column + $half_pad}] [expr {$y + $half_wire}]]
    lappend shapes {*}[stack A $a_column $y metal2 metal3 x]
    lappend drops [list A $a_column $y]

    # Rb's join to R2 on wide Metal2 between the two cells' pins through
    # their rings, and B sensed at the head of R2, down a column between the
    # npn array and the rsil row
    lassign [moved [find_pin $r B/join] $rppd_place] - - px1 from px2 -
    set upper_x [expr {($px1 + $px2) / 2.0}]
    lassign [moved [find_pin $s B/join] $rsil_place] - - px1 - px2 to
    set lower_x [expr {($px1 + $px2) / 2.0}]
    set half_join [expr {$join_width / 2.0}]
    if {$from - $to < 2 * $join_width} {
        error "no room for Rb's join between the rppd array and the rsil row"
    }
    set middle [expr {($from + $to) / 2.0}]
    lappend shapes [rect metal2 B [expr {$upper_x - $half_join}] [expr {$middle - $half_join}] \
        [expr {$upper_x + $half_join}] $from]
    lappend shapes [rect metal2 B [expr {min($upper_x, $lower_x) - $half_join}] [expr {$middle - $half_join}] \
        [expr {max($upper_x, $lower_x) + $half_join}] [expr {$middle + $half_join}]]
    lappend shapes [rect metal2 B [expr {$lower_x - $half_join}] $to \
        [expr {$lower_x + $half_join}] [expr {$middle + $half_join}]]
    lassign [moved [find_pin $s B/sense] $rsil_place] - - px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    lappend shapes [rect metal2 B [expr {$b_sense_x - $half_pad}] [expr {$y - $half_wire}] $px2 [expr {$y + $half_wire}]]
    lappend shapes {*}[stack B $b_sense_x $y metal2 metal3 x]
    lappend drops [list B $b_sense_x $y]

    # Tie ring about the core
    set xs {}
    set ys {}
    foreach name {qarray rsil rppd} {
        lassign $core_box($name) x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    lappend xs [expr {$last_column + $half_pad}]
    set inner [list [expr {[::tcl::mathfunc::min {*}$xs] - $ring_gap}] \
        [expr {[::tcl::mathfunc::min {*}$ys] - $ring_gap}] \
        [expr {[::tcl::mathfunc::max {*}$xs] + $ring_gap}] \
        [expr {[::tcl::mathfunc::max {*}$ys] + $ring_gap}]]
    lassign $inner rx1 ry1 rx2 ry2
    set band $bukref::units::ring_band

    # VSS: the rppd array's right pin to the ring, the rsil row to the
    # array's right strap, and the ring down to the channel. The emitters
    # return on a strap of their own, which meets the ring's VSS only at the
    # block's pin, so that no other current flows in it.
    foreach key {straps rails} {
        if {![dict exists $q $key]} {
            error "the npn array gives no $key"
        }
    }
    if {[llength [dict get $q straps]] != 2} {
        error "the npn array needs its two VSS straps"
    }
    lassign [dict get $q straps] left_strap right_strap
    lassign $left_strap - - sx1 sy1 sx2 sy2
    set return_x1 $sx1
    set return_x2 [expr {$sx1 + $return_width}]
    if {$return_x2 + $column_pitch > min($e1x1, $e2x1)} {
        error "the core's return strap meets the npn array's E1 or E2 tracks"
    }
    set rails [dict get $q rails]
    if {[llength $rails] == 0} {
        error "the npn array gives no rails"
    }
    set top_rail [tcl::mathfunc::max {*}[lmap rail $rails {lindex $rail 1}]]
    lappend shapes [rect metal3 VSS_CORE $return_x1 [expr {$ry1 - $band}] $return_x2 $top_rail]
    foreach rail $rails {
        lassign $rail y1 y2
        lappend shapes [rect via2 VSS_CORE [expr {$return_x1 + $array_inset}] [expr {$y1 + $array_inset}] \
            [expr {$return_x2 - $array_inset}] [expr {$y2 - $array_inset}]]
    }
    lappend drops [list VSS_CORE [expr {($return_x1 + $return_x2) / 2.0}] [expr {$ry1 - $band}] $return_width]
    lassign [moved [find_pin $r VSS] $rppd_place] - - px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    lappend shapes [rect metal2 VSS $px1 [expr {$y - $half_wire}] [expr {$rx2 + $band}] [expr {$y + $half_wire}]]
    lappend shapes [rect metal2 VSS $rx2 [expr {$y - $half_pad}] [expr {$rx2 + $band}] [expr {$y + $half_pad}]]
    lappend shapes {*}[cuts via1 VSS $rx2 [expr {$y - $half_pad}] [expr {$rx2 + $band}] [expr {$y + $half_pad}]]
    set rsil_vss [moved [find_pin $s VSS] $rsil_place]
    lassign $rsil_vss - layer px1 py1 px2 py2
    lassign $right_strap - - sx1 - sx2 -
    set y [expr {($py1 + $py2) / 2.0}]
    if {$layer eq "metal1"} {
        lappend shapes [rect metal2 VSS $px1 $py1 $px2 $py2]
        lappend shapes {*}[cuts via1 VSS $px1 $py1 $px2 $py2]
    }
    lappend shapes [rect metal2 VSS $sx1 [expr {$y - $half_wire}] $px2 [expr {$y + $half_wire}]]
    set vss_x [expr {$rx1 + $half_pad + 0.1}]
    set vss_y [expr {$ry1 - $band / 2.0}]
    lappend shapes {*}[cuts via1 VSS [expr {$vss_x - $half_pad}] [expr {$ry1 - $band}] [expr {$vss_x + $half_pad}] $ry1]
    lappend shapes [rect metal2 VSS [expr {$vss_x - $half_pad}] [expr {$ry1 - $band}] [expr {$vss_x + $half_pad}] $ry1]
    lappend shapes {*}[cuts via2 VSS [expr {$vss_x - $half_pad}] [expr {$ry1 - $band}] [expr {$vss_x + $half_pad}] $ry1]
    lappend shapes [rect metal3 VSS [expr {$vss_x - $half_pad}] [expr {$ry1 - $band}] [expr {$vss_x + $half_pad}] $ry1]
    lappend drops [list VSS $vss_x $vss_y]

    # The whole cell
    # The op-amp stays where it was drawn. The channel lies above it, and
    # the start-up and the ring above the channel, side by side.
    lassign $box(opamp) ox1 oy1 ox2 oy2
    set channel_bottom [expr {$oy2 + $cell_gap}]
    set y $channel_bottom
    set track_y {}
    set track_half {}
    foreach {net width} $tracks {
        dict set track_y $net [expr {$y + $width / 2.0}]
        dict set track_half $net [expr {$width / 2.0}]
        set y [expr {$y + $width + $track_space}]
    }
    set channel_top [expr {$y - $track_space}]
    set upper [expr {$channel_top + $cell_gap}]

    lassign $box(startup) tx1 ty1 tx2 ty2
    set startup_place [list [expr {$ox1 - $tx1}] [expr {$upper - $ty1}] upsidedown $ty1 $ty2]
    set startup_right [expr {$ox1 + $tx2 - $tx1}]
    set core_dx [expr {$startup_right + $cell_gap + $band - $rx1}]
    set core_dy [expr {$upper + $band - $ry1}]
    set places [dict create \
        [dict get $parts opamp cell]   {0.0 0.0} \
        [dict get $parts startup cell] $startup_place \
        [dict get $parts qarray cell]  [list $core_dx $core_dy] \
        [dict get $parts rsil cell]    [list [expr {[lindex $rsil_place 0] + $core_dx}] [expr {[lindex $rsil_place 1] + $core_dy}]] \
        [dict get $parts rppd cell]    [list [expr {[lindex $rppd_place 0] + $core_dx}] [expr {[lindex $rppd_place 1] + $core_dy}] \
            {*}[lrange $rppd_place 2 end]]]
    set core_shapes $shapes
    set shapes {}
    foreach shape $core_shapes {
        lassign $shape layer net x1 y1 x2 y2
        lappend shapes [list $layer $net [expr {$x1 + $core_dx}] [expr {$y1 + $core_dy}] \
            [expr {$x2 + $core_dx}] [expr {$y2 + $core_dy}]]
    }
    set ring [list [expr {$rx1 + $core_dx}] [expr {$ry1 + $core_dy}] [expr {$rx2 + $core_dx}] [expr {$ry2 + $core_dy}]]
    # Each join about the end of its bus, to 0.1 nm, E2 mirrored about its
    # bus
    dict for {net join} $joins {
        lassign $join x y list
        set sign [expr {$net eq "E2" ? -1 : 1}]
        dict set joins $net [lmap shape $list {
            lassign $shape layer name x1 y1 x2 y2
            set low [expr {min($sign * ($y1 - $y), $sign * ($y2 - $y))}]
            set high [expr {max($sign * ($y1 - $y), $sign * ($y2 - $y))}]
            list $layer {*}[lmap value [list [expr {$x1 - $x}] $low [expr {$x2 - $x}] $high] {
                format %.4f [expr {$value == 0 ? 0.0 : $value}]
            }]
        }]
    }

    # Ends of every vertical in the channel: {net x y}, y where it leaves
    # its cell
    set ends {}
    foreach pin [dict get $parts opamp pins] {
        lassign $pin net layer x1 y1 x2 y2
        set inputs {INN A INP B}
        if {[dict exists $inputs $net]} {
            set net [dict get $inputs $net]
        }
        lappend ends [list $net $layer $x1 $x2 $y2]
    }
    # The start-up's VREF is a gate, on the force track
    foreach pin [dict get $parts startup pins] {
        lassign [moved $pin $startup_place] net layer x1 y1 x2 y2
        if {$net eq "VREF"} {
            set net OUT
        }
        lappend ends [list $net $layer $x1 $x2 $y1]
    }
    foreach drop $drops {
        lassign $drop net x y width
        if {$width eq ""} {
            set width $wire_width
        }
        lappend ends [list $net metal3 [expr {$x + $core_dx - $width / 2.0}] [expr {$x + $core_dx + $width / 2.0}] \
            [expr {$y + $core_dy}]]
    }

    # Verticals on Metal3 to the tracks, two Via3 cuts at each
    set left [expr {min($ox1, [lindex $ring 0] - $band) - $edge_gap}]
    set span {}
    foreach port [list {*}$ports VSS_CORE] {
        dict set span $port [list $left $left]
    }
    foreach end $ends {
        lassign $end net layer x1 x2 y
        if {![dict exists $track_y $net]} {
            error "no channel track for net $net"
        }
        if {$layer ne "metal3"} {
            error "the pin of $net that meets the channel is on $layer, not Metal3"
        }
        set centre [dict get $track_y $net]
        set half [dict get $track_half $net]
        lappend shapes [rect metal3 $net $x1 $y $x2 [expr {$centre + ($y > $centre ? -$half : $half)}]]
        if {$x2 - $x1 > 2 * $wire_width} {
            lappend shapes [rect via3 $net [expr {$x1 + $array_inset}] [expr {$centre - $half + $array_inset}] \
                [expr {$x2 - $array_inset}] [expr {$centre + $half - $array_inset}]]
        } else {
            lappend shapes {*}[cuts via3 $net $x1 [expr {$centre - $half}] $x2 [expr {$centre + $half}]]
        }
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
        } else {
            dict set span $net [list $x1 $x2]
        }
    }
    dict for {net centre} $track_y {
        if {![dict exists $span $net]} {
            error "net $net of the channel reaches no cell"
        }
        lassign [dict get $span $net] low high
        set half [dict get $track_half $net]
        lappend shapes [rect metal4 $net $low [expr {$centre - $half}] $high [expr {$centre + $half}]]
    }

    # Ports at the left edge of their tracks. The VSS pin joins the core's
    # return track to the VSS track.
    set pins {}
    foreach port $ports {
        set low [expr {[dict get $track_y $port] - [dict get $track_half $port]}]
        set high [expr {[dict get $track_y $port] + [dict get $track_half $port]}]
        if {$port eq "VSS"} {
            set high [expr {[dict get $track_y VSS_CORE] + [dict get $track_half VSS_CORE]}]
            lappend shapes [rect metal4 VSS $left $low [expr {$left + $pin_length}] $high]
        }
        lappend pins [list $port metal4 $left $low [expr {$left + $pin_length}] $high]
    }

    # Box of everything drawn
    set xs [list $left $ox2 [lindex $ring 2]]
    set ys [list $oy1 [expr {[lindex $ring 3] + $band}]]
    foreach shape $shapes {
        lassign $shape - - x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set cell_box [list [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::min {*}$ys] \
        [::tcl::mathfunc::max {*}$xs] [::tcl::mathfunc::max {*}$ys]]
    set result [dict create places $places shapes $shapes ring $ring pins $pins joins $joins \
        tracks $track_y box $cell_box]
    check_plan $result
    return $result
}

# ------------------------------------------------------------------------------
# Checks of a plan
# ------------------------------------------------------------------------------
# The joins of E1 and E2 must be the same shapes, no wire of a core net may
# lie under a VDD wire, and two nets' shapes of one layer must keep apart.

proc bukref::top::check_plan {plan} {
    variable core_nets
    variable levels
    variable aliases

    set joins [dict get $plan joins]
    foreach net {E1 E2} {
        if {![dict exists $joins $net]} {
            error "the plan has no join of $net"
        }
    }
    set e1 [lmap shape [dict get $joins E1] {lmap value $shape {
        expr {[string is double -strict $value] ? [format %.4f $value] : $value}}}]
    set e2 [lmap shape [dict get $joins E2] {lmap value $shape {
        expr {[string is double -strict $value] ? [format %.4f $value] : $value}}}]
    if {$e1 ne $e2} {
        error "the joins of E1 and E2 differ: {$e1} against {$e2}"
    }

    set shapes [dict get $plan shapes]
    foreach supply $shapes {
        lassign $supply layer net x1 y1 x2 y2
        if {$layer ni $levels} {
            error "the plan holds a shape on $layer, which is no metal or via"
        }
        if {$net ne "VDD"} {
            continue
        }
        set level [lsearch $levels $layer]
        foreach other $shapes {
            lassign $other other_layer other_net a1 b1 a2 b2
            set other_level [lsearch $levels $other_layer]
            if {$other_level < 0} {
                error "the plan holds a shape on $other_layer, which is no metal or via"
            }
            if {$other_net ni $core_nets || $other_level >= $level} {
                continue
            }
            if {$a1 < $x2 && $x1 < $a2 && $b1 < $y2 && $y1 < $b2} {
                error [format "%s on %s lies under the VDD wire near (%.2f, %.2f)" \
                    $other_net $other_layer [expr {max($x1, $a1)}] [expr {max($y1, $b1)}]]
            }
        }
    }

    set space 0.3
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other_layer other_net a1 b1 a2 b2
            if {$layer ne $other_layer || [string map $aliases $net] eq [string map $aliases $other_net]} {
                continue
            }
            if {$a1 < $x2 + $space && $x1 < $a2 + $space && $b1 < $y2 + $space && $y1 < $b2 + $space} {
                error [format "%s and %s on %s come within %.2f um near (%.2f, %.2f)" \
                    $net $other_net $layer $space [expr {max($x1, $a1)}] [expr {max($y1, $b1)}]]
            }
        }
    }
    return
}

# ------------------------------------------------------------------------------
# Drawing in Magic
# ------------------------------------------------------------------------------
# parts as for plan, without the boxes, which are read from Magic. Returns a
# dict with the cell, its box and its size.

proc bukref::top::extent_of {cell} {
    load $cell
    select top cell
    set box [select bbox]
    select clear
    return $box
}

proc bukref::top::draw {cell parts} {
    variable ports
    variable levels

    dict for {name part} $parts {
        dict set parts $name box [extent_of [dict get $part cell]]
    }
    set plan [plan $parts]

    load $cell -force
    box values 0 0 0 0
    dict for {child place} [dict get $plan places] {
        lassign $place dx dy flip
        getcell $child child 0 0 parent ${dx}um ${dy}um
        if {$flip eq "upsidedown"} {
            upsidedown
        }
        select clear
    }

    # Tie ring, then metals before vias, so that no metal paints over a cut
    lassign [dict get $plan ring] x1 y1 x2 y2
    set ring [bukref::units::ring_cell ptap [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
    load $cell
    getcell $ring child 0 0 parent [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um
    select clear
    foreach pass {metal via} {
        foreach shape [dict get $plan shapes] {
            lassign $shape layer net x1 y1 x2 y2
            if {[string match ${pass}* $layer]} {
                bukref::tiler::paint_um $layer $x1 $y1 $x2 $y2
            }
        }
    }
    foreach pin [dict get $plan pins] {
        lassign $pin net layer x1 y1 x2 y2
        bukref::tiler::pin $net $layer $x1 $y1 $x2 $y2 [expr {[lsearch $ports $net] + 1}]
    }

    select top cell
    lassign [dict get $plan box] x1 y1 x2 y2
    return [dict create cell $cell box [dict get $plan box] tracks [dict get $plan tracks] \
        size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
}
