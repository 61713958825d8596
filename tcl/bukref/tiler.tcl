# ==============================================================================
# tiler.tcl                Tiles the npn leaf cells in Magic
# ==============================================================================
# Runs inside Magic. The leaf cells abut at the pitch of the kit's npn13G2
# cell, and are wired above Metal2.

namespace eval bukref::tiler {
    namespace export npn_array pin

    # Pitch of the kit's npn13G2 cell, um
    variable pitch_x 6.7
    variable pitch_y 7.11

    # Cell edges about the unit's origin, um
    variable left   -3.35
    variable right   3.35
    variable bottom -3.33
    variable top     3.78

    # Metal3 tracks and the two via2 cuts of a unit, about its origin, um
    variable track_e1    {0.95 1.65}
    variable track_e2    {2.15 2.85}
    variable via2_e1     {1.20 1.40}
    variable via2_e2     {2.40 2.60}
    variable via2_y      {1.90 2.60}

    # Metal2 rail of every unit row, which holds the emitters and the
    # substrate ties, about the unit's origin, um
    variable rail        {-0.785 0.77}

    # Metal4 buses and the VSS straps, um
    variable bus_gap     1.0
    variable bus_width   2.0
    variable strap_width 0.85
}

proc bukref::tiler::paint_um {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port label over a rectangle of its metal, which Magic writes to GDS as a
# pin shape (datatype 2) with its text; a label of zero area gives the text
# alone
proc bukref::tiler::pin {name layer x1 y1 x2 y2 index} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "pin $name: empty rectangle ($x1, $y1) ($x2, $y2)"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# Via3 cuts along the overlap of a track and a bus
proc bukref::tiler::via3_column {x1 x2 y1 y2} {
    set pitch 0.5
    set centre [expr {($x1 + $x2) / 2.0}]
    for {set y [expr {$y1 + 0.15}]} {$y + 0.2 <= $y2 - 0.15 + 1e-9} {set y [expr {$y + $pitch}]} {
        paint_um via3 [expr {$centre - 0.1}] $y [expr {$centre + 0.1}] [expr {$y + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# The npn array
# ------------------------------------------------------------------------------

# names: the label of each port, E1, E2 and VSS by default; a cell that
# holds the array under other nets labels them with those nets' names
proc bukref::tiler::npn_array {m cell {names {}}} {
    variable pitch_x
    variable pitch_y
    variable left
    variable right
    variable bottom
    variable top
    variable track_e1
    variable track_e2
    variable via2_e1
    variable via2_e2
    variable via2_y
    variable bus_gap
    variable bus_width
    variable strap_width
    variable rail

    set map [bukref::qarray::placement_map $m]
    bukref::qarray::check_map $map $m
    set height [llength $map]
    set width  [llength [lindex $map 0]]

    load $cell -force
    box values 0 0 0 0

    # Units
    set y 0
    foreach row $map {
        set x 0
        foreach entry $row {
            set leaf [expr {$entry eq "D" ? "bukref_dummy" : "bukref_npn"}]
            set origin_x [expr {$x * $pitch_x}]
            set origin_y [expr {$y * $pitch_y}]
            getcell $leaf child 0 0 parent ${origin_x}um ${origin_y}um
            incr x
        }
        incr y
    }

    # Edges of the array and of the buses
    set array_bottom [expr {$bottom}]
    set array_top    [expr {($height - 1) * $pitch_y + $top}]
    set array_left   [expr {$left}]
    set array_right  [expr {($width - 1) * $pitch_x + $right}]
    set e1_bus_bottom [expr {$array_top + $bus_gap}]
    set e1_bus_top    [expr {$e1_bus_bottom + $bus_width}]
    set e2_bus_top    [expr {$array_bottom - $bus_gap}]
    set e2_bus_bottom [expr {$e2_bus_top - $bus_width}]

    # Lowest and highest via2 rows
    set first_via [expr {1 * $pitch_y + [lindex $via2_y 0]}]
    set last_via  [expr {($height - 2) * $pitch_y + [lindex $via2_y 1]}]

    # Via2 on every active unit
    set y 0
    foreach row $map {
        set x 0
        foreach entry $row {
            if {$entry ne "D"} {
                set cut [expr {$entry == 1 ? $via2_e1 : $via2_e2}]
                set origin_x [expr {$x * $pitch_x}]
                set origin_y [expr {$y * $pitch_y}]
                paint_um via2 \
                    [expr {$origin_x + [lindex $cut 0]}] [expr {$origin_y + [lindex $via2_y 0]}] \
                    [expr {$origin_x + [lindex $cut 1]}] [expr {$origin_y + [lindex $via2_y 1]}]
            }
            incr x
        }
        incr y
    }

    # Metal3 tracks, E1 up to its bus and E2 down to its bus
    set e1_columns {}
    set e2_columns {}
    for {set x 1} {$x < $width - 1} {incr x} {
        set column {}
        foreach row $map {
            lappend column [lindex $row $x]
        }
        set origin_x [expr {$x * $pitch_x}]
        if {1 in $column} {
            set x1 [expr {$origin_x + [lindex $track_e1 0]}]
            set x2 [expr {$origin_x + [lindex $track_e1 1]}]
            paint_um metal3 $x1 [expr {$first_via - 0.2}] $x2 $e1_bus_top
            via3_column $x1 $x2 $e1_bus_bottom $e1_bus_top
            lappend e1_columns $x1 $x2
        }
        if {2 in $column} {
            set x1 [expr {$origin_x + [lindex $track_e2 0]}]
            set x2 [expr {$origin_x + [lindex $track_e2 1]}]
            paint_um metal3 $x1 $e2_bus_bottom $x2 [expr {$last_via + 0.2}]
            via3_column $x1 $x2 $e2_bus_bottom $e2_bus_top
            lappend e2_columns $x1 $x2
        }
    }

    # Metal4 buses
    set e1_left  [::tcl::mathfunc::min {*}$e1_columns]
    set e1_right [::tcl::mathfunc::max {*}$e1_columns]
    set e2_left  [::tcl::mathfunc::min {*}$e2_columns]
    set e2_right [::tcl::mathfunc::max {*}$e2_columns]
    paint_um metal4 $e1_left $e1_bus_bottom $e1_right $e1_bus_top
    paint_um metal4 $e2_left $e2_bus_bottom $e2_right $e2_bus_top

    # VSS straps over the outer dummy columns join the rails of every row
    paint_um metal2 $array_left $array_bottom [expr {$array_left + $strap_width}] $array_top
    paint_um metal2 [expr {$array_right - $strap_width}] $array_bottom $array_right $array_top

    # Ports
    set label [dict merge {E1 E1 E2 E2 VSS VSS} $names]
    set strap_right [expr {$array_left + $strap_width}]
    pin [dict get $label E1]  metal4 $e1_left $e1_bus_bottom $e1_right $e1_bus_top 1
    pin [dict get $label E2]  metal4 $e2_left $e2_bus_bottom $e2_right $e2_bus_top 2
    pin [dict get $label VSS] metal2 $array_left $array_bottom $strap_right $array_top 3

    # Pins for a cell above: the buses and the middle of the right strap,
    # and both straps whole
    set middle [expr {($array_bottom + $array_top) / 2.0}]
    set pins [list \
        [list E1 metal4 $e1_left $e1_bus_bottom $e1_right $e1_bus_top] \
        [list E2 metal4 $e2_left $e2_bus_bottom $e2_right $e2_bus_top] \
        [list VSS metal2 [expr {$array_right - $strap_width}] [expr {$middle - 0.25}] $array_right [expr {$middle + 0.25}]]]
    set straps [list \
        [list VSS metal2 $array_left $array_bottom $strap_right $array_top] \
        [list VSS metal2 [expr {$array_right - $strap_width}] $array_bottom $array_right $array_top]]

    set rails {}
    for {set y 0} {$y < $height} {incr y} {
        lappend rails [list [expr {$y * $pitch_y + [lindex $rail 0]}] [expr {$y * $pitch_y + [lindex $rail 1]}]]
    }

    select top cell
    return [dict create cell $cell pins $pins straps $straps rails $rails \
        size [list [expr {$array_right - $array_left}] [expr {$e1_bus_top - $e2_bus_bottom}]] \
        box [list $array_left $e2_bus_bottom $array_right $e1_bus_top]]
}

# What the tilers returned, written last so that the caller knows Magic
# finished
proc bukref::tiler::write_done {path drawn} {
    set channel [open $path w]
    puts $channel $drawn
    close $channel
}
