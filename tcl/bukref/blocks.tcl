# ==============================================================================
# blocks.tcl               Groups and layout of the op-amp and start-up cells
# ==============================================================================
# A block's MOS devices fall into groups of one model, finger width and
# length. The matched pairs each form a group in common centroid; the other
# devices sit in rows of their group, side by side, with a dummy at each end
# where the group holds more than one unit.

namespace eval bukref::blocks {
    namespace export groups draw

    # Matched pairs, drawn in common centroid
    variable matched {{MP1 MP2} {MN1 MN2} {MM1 MM2}}

    # Units in one row of an unmatched group, dummies aside
    variable max_columns 12

    # Rough unit pitches for the shape of a pair's array, um: the gate
    # length plus the diffusion and gap, and the width plus the channels
    variable pitch_x_extra 2.33
    variable pitch_y_extra 6.0

    # Ports of each block, in the order of its subcircuit
    variable ports {
        bukref_opamp   {VDD VSS INN INP OUT PB}
        bukref_startup {VDD VSS VREF B PB}
    }

    # Largest difference of a pair's wiring per layer, um
    variable length_tolerance 1e-6
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
# devices: rows {name owner model d g s b w l ng current overdrive}, where
# the owner names the cell without its bukref_ prefix. Returns
# a list of dicts: name, model, width, length, map (rows bottom first of
# device names and D), nets (device -> {drain gate source}), body, orders
# (per row, the gate and the drain-source channel order) and pair (the two
# devices of a matched pair, else empty).

proc bukref::blocks::groups {devices cell} {
    variable matched
    variable max_columns
    variable pitch_x_extra
    variable pitch_y_extra

    set own {}
    foreach row $devices {
        if {[llength $row] != 12} {
            error "device row '$row' needs 12 fields"
        }
        lassign $row name owner model drain gate source body width length count
        if {"bukref_$owner" ne $cell} {
            continue
        }
        if {![string is entier -strict $count] || $count < 1} {
            error "device $name has '$count' fingers"
        }
        foreach value [list $width $length] {
            if {![string is double -strict $value] || $value <= 0} {
                error "device $name has a size of '$value' um"
            }
        }
        dict set own $name [list $model $drain $gate $source $body $width $length $count]
    }
    if {[dict size $own] == 0} {
        error "no device belongs to $cell"
    }

    set result {}
    set taken {}

    # Matched pairs in common centroid
    foreach pair $matched {
        lassign $pair first second
        if {![dict exists $own $first] && ![dict exists $own $second]} {
            continue
        }
        foreach name $pair {
            if {![dict exists $own $name]} {
                error "$name of the matched pair $first and $second is missing from $cell"
            }
        }
        lassign [dict get $own $first] model d1 g1 s1 body width length count
        lassign [dict get $own $second] model2 d2 g2 s2 body2 width2 length2 count2
        if {$model ne $model2 || $body ne $body2 || $width != $width2 || $length != $length2 || $count != $count2} {
            error "the matched devices $first and $second differ in model, body, size or fingers"
        }
        set rows [bukref::pairs::rows_for $count [expr {$length + $pitch_x_extra}] [expr {$width + $pitch_y_extra}]]
        set map {}
        foreach row [bukref::pairs::pair_map $count $rows] {
            lappend map [lmap entry $row {dict get [dict create A $first B $second D D] $entry}]
        }
        set orders {}
        set index 0
        foreach row $map {
            if {$index % 2 == 1} {
                lappend orders [list [list $g1 $g2] [list $d1 $d2 $s1 $s2]]
            } else {
                lappend orders [list [list $g2 $g1] [list $d2 $d1 $s2 $s1]]
            }
            incr index
        }
        lappend result [dict create name ${cell}_$first$second model $model width $width length $length \
            map $map nets [dict create $first [list $d1 $g1 $s1] $second [list $d2 $g2 $s2]] \
            body $body orders $orders pair $pair]
        lappend taken $first $second
    }

    # The rest by model and size, in the order found
    set keys {}
    dict for {name values} $own {
        if {$name in $taken} {
            continue
        }
        lassign $values model drain gate source body width length count
        set key [list $model $width $length]
        if {[dict exists $keys $key]} {
            if {[dict get $keys $key body] ne $body} {
                error "device $name has body $body, unlike the rest of its group"
            }
        } else {
            dict set keys $key body $body
            dict set keys $key units {}
            dict set keys $key nets {}
        }
        dict with keys $key {
            lappend units {*}[lrepeat $count $name]
            dict set nets $name [list $drain $gate $source]
        }
    }
    dict for {key group} $keys {
        lassign $key model width length
        set units [dict get $group units]
        set map {}
        if {[llength $units] == 1} {
            set map [list $units]
        }
        for {set start 0} {[llength $units] > 1 && $start < [llength $units]} {incr start $max_columns} {
            set row [lrange $units $start [expr {$start + $max_columns - 1}]]
            while {[llength $row] < min($max_columns, [llength $units])} {
                lappend row D
            }
            lappend map [list D {*}$row D]
        }
        set name [format "%s_%s_%s_%s" $cell [string map {sg13_hv_ {}} $model] \
            [bukref::units::um_name $width] [bukref::units::um_name $length]]
        lappend result [dict create name $name model $model width $width length $length \
            map $map nets [dict get $group nets] body [dict get $group body] orders {} pair {}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Layout of a block
# ------------------------------------------------------------------------------
# Runs inside Magic. opamp: the op-amp sizing (netlist::read_opamp). Returns
# a dict with the cell, its box and its size.

proc bukref::blocks::draw {cell opamp} {
    variable ports

    set parts {}
    foreach group [groups [dict get $opamp devices] $cell] {
        dict with group {
            set drawn [bukref::mosrows::group $name $model $width $length $map $nets $body $orders]
        }
        if {[dict get $group pair] ne ""} {
            check_lengths $group [dict get $drawn lengths]
        }
        lappend parts $drawn
    }

    # Bias npn: one unit at the centre of eight
    set npn {}
    foreach row [dict get $opamp npn] {
        lassign $row name owner collector base count
        if {"bukref_$owner" eq $cell} {
            dict set npn $count $collector
        }
    }
    if {[dict size $npn] > 0} {
        if {[lsort -integer [dict keys $npn]] ne {1 8}} {
            error "the npn devices of $cell are not one unit and eight"
        }
        # The array's labels name the op-amp's nets, never the core's E1
        # and E2
        set names [dict create E1 [dict get $npn 8] E2 [dict get $npn 1]]
        set drawn [bukref::tiler::npn_array 1 ${cell}_npn $names]
        set pins {}
        foreach pin [dict get $drawn pins] {
            set net [lindex $pin 0]
            if {[dict exists $names $net]} {
                set net [dict get $names $net]
            }
            lappend pins [lreplace $pin 0 0 $net]
        }
        lappend parts [dict replace $drawn pins $pins]
    }

    # Resistor strips in one row
    set row {}
    set ends {}
    foreach entry [dict get $opamp strips] {
        lassign $entry name owner from to type count length width
        if {"bukref_$owner" ne $cell} {
            continue
        }
        if {abs($width - $bukref::resistors::strip_width) > 1e-9} {
            error "resistor $name is $width um wide, but the leaf strips are $bukref::resistors::strip_width um"
        }
        lappend row {*}[lrepeat $count [list $name $type $length]]
        dict set ends $name [list $from $to]
    }
    if {[llength $row] > 0} {
        set row [list [list D {*}[lrange [lindex $row 0] 1 2]] {*}$row [list D {*}[lrange [lindex $row end] 1 2]]]
        set nets [bukref::resistors::strip_nets $row $ends]
        set leaving [lsort -unique [concat {*}[dict values $ends]]]
        lappend parts [bukref::strips::row_array ${cell}_strips $row $nets [list {*}$leaving VSS] right]
    }

    # Miller capacitor
    foreach entry [dict get $opamp mim] {
        lassign $entry name owner plus minus width length
        if {"bukref_$owner" eq $cell} {
            lappend parts [mim_part ${cell}_$name $plus $minus $width $length]
        }
    }

    set composed [bukref::mosrows::compose $cell $parts [dict get $ports $cell]]
    lassign [dict get $composed box] x1 y1 x2 y2
    return [dict create cell $cell box [dict get $composed box] pins [dict get $composed pins] \
        size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
}

# The two halves of a pair must be wired with the same length of each layer
proc bukref::blocks::check_lengths {group lengths} {
    variable length_tolerance
    lassign [dict get $group pair] first second
    foreach a [dict get $group nets $first] b [dict get $group nets $second] {
        if {$a eq $b} {
            continue
        }
        foreach layer {metal1 metal2} {
            set la [expr {[dict exists $lengths $a $layer] ? [dict get $lengths $a $layer] : 0.0}]
            set lb [expr {[dict exists $lengths $b $layer] ? [dict get $lengths $b $layer] : 0.0}]
            if {abs($la - $lb) > $length_tolerance} {
                error [format "%s of %s and %s of %s take %.6f and %.6f um of %s" \
                    $a $first $b $second $la $lb $layer]
            }
        }
    }
}

# A MIM capacitor as a part: top plate on TopMetal1 to plus, bottom plate
# on Metal5 to minus, both pinned at the right side
proc bukref::blocks::mim_part {name plus minus width length} {
    set mim [bukref::units::mim_cell $width $length]
    set plate 0.6
    set right [expr {$width / 2.0 + $plate}]
    set top [expr {$length / 2.0 + $plate}]
    load $name -force
    box values 0 0 0 0
    getcell $mim child 0 0 parent 0um 0um
    set pins [list \
        [list $plus metal6 [expr {$width / 2.0 - 2.2}] [expr {$length / 2.0 - 4.0}] \
            [expr {$width / 2.0 - 0.2}] [expr {$length / 2.0 - 2.0}]] \
        [list $minus metal5 [expr {$right - 0.5}] [expr {-$length / 2.0 + 1.0}] \
            $right [expr {-$length / 2.0 + 1.5}]]]
    lassign [lindex $pins 0] - layer x1 y1 x2 y2
    bukref::tiler::paint_um metal6 $x1 $y1 $x2 $y2
    return [dict create cell $name pins $pins box [list -$right -$top $right $top]]
}
