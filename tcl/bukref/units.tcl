# ==============================================================================
# units.tcl                MOS, ring and MIM cells stretched from their leaves
# ==============================================================================
# Runs inside Magic. Each leaf is stretched from its middle, half each way,
# so a cell keeps its leaf's centre.

namespace eval bukref::units {
    namespace export mos_cell ring_cell mim_cell

    # Leaf sizes, um: MOS gate width and length, ring outer half size, band
    # and contact inset, MIM side
    variable leaf_width  0.3
    variable leaf_length 0.45
    variable ring_half   2.0
    variable ring_band   0.8
    variable ring_inset  0.22
    variable mim_side    2.0

    # Magic type of each model's gate
    variable gate_types {sg13_hv_pmos hvpmos sg13_hv_nmos hvnmos}
}

proc bukref::units::um_name {value} {
    return [string map {. p} [format %.3f $value]]
}

# Copy of a leaf under a new name, stretched by dx and dy in all
proc bukref::units::stretched {leaf name dx dy} {
    load $leaf
    select top cell
    flatten $name
    load $name
    foreach {amount near far direction} [list \
        $dx {0 -200um 200um 200um} {-200um -200um 0 200um} {e w} \
        $dy {-200um 0 200um 200um} {-200um -200um 200um 0} {n s}] {
        set half [expr {$amount / 2.0}]
        if {$half <= 0} {
            continue
        }
        foreach area [list $near $far] side $direction {
            box values {*}$area
            select area
            stretch $side ${half}um
        }
        select clear
    }
}

# Size of the paint of one type, um
proc bukref::units::extent {type} {
    box values -400um -400um 400um 400um
    select area $type
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# One MOS unit of gate width by length
proc bukref::units::mos_cell {model width length} {
    variable leaf_width
    variable leaf_length
    variable gate_types
    if {![dict exists $gate_types $model]} {
        error "no leaf unit for model '$model'"
    }
    if {$width < $leaf_width - 1e-9 || $length < $leaf_length - 1e-9} {
        error "a $model unit of $width by $length um is smaller than the leaf's $leaf_width by $leaf_length um"
    }
    set name "bukref_[string map {sg13_ {}} $model]_[um_name $width]_[um_name $length]"
    if {$name in [cellname list allcells]} {
        return $name
    }
    stretched bukref_${model}_unit $name [expr {$length - $leaf_length}] [expr {$width - $leaf_width}]
    lassign [extent [dict get $gate_types $model]] drawn_length drawn_width
    if {abs($drawn_length - $length) > 0.0051 || abs($drawn_width - $width) > 0.0051} {
        error "the $model unit was stretched to $drawn_width by $drawn_length um, not $width by $length um"
    }
    return $name
}

# A tie ring with the given inner half sizes
proc bukref::units::ring_cell {kind half_x half_y} {
    variable ring_half
    variable ring_band
    set inner [expr {$ring_half - $ring_band}]
    if {$half_x < $inner - 1e-9 || $half_y < $inner - 1e-9} {
        error "a ring of inner half size $half_x by $half_y um is smaller than the leaf's"
    }
    set name "bukref_${kind}_ring_[um_name $half_x]_[um_name $half_y]"
    if {$name ni [cellname list allcells]} {
        stretched bukref_${kind}_ring $name [expr {2.0 * ($half_x - $inner)}] [expr {2.0 * ($half_y - $inner)}]
    }
    return $name
}

# A MIM capacitor of side by side um
proc bukref::units::mim_cell {width length} {
    variable mim_side
    if {$width < $mim_side - 1e-9 || $length < $mim_side - 1e-9} {
        error "a MIM capacitor of $width by $length um is smaller than the leaf's"
    }
    set name "bukref_cmim_[um_name $width]_[um_name $length]"
    if {$name ni [cellname list allcells]} {
        stretched bukref_cmim_unit $name [expr {$width - $mim_side}] [expr {$length - $mim_side}]
        lassign [extent mimcap] drawn_width drawn_length
        if {abs($drawn_width - $width) > 0.0051 || abs($drawn_length - $length) > 0.0051} {
            error "the MIM capacitor was stretched to $drawn_width by $drawn_length um, not $width by $length um"
        }
    }
    return $name
}
