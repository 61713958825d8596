# ==============================================================================
# draw_units.tcl           Draws the MOS, ring and MIM leaf cells once
# ==============================================================================
# Run in layout/leaf with Magic and the kit's magicrc. Each MOS unit comes from
# the kit's device generator at its smallest size, with one gate contact on
# top and no vias, is flattened and centred on its gate, and gets Metal1
# straps: drain and source down, gate up. The tiler stretches each leaf to
# the unit's width and length, and each ring to its group.

proc paint_um {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Generator output, flattened into a new cell and centred on one of its types
proc flat_device {leaf centre_type args} {
    load ${leaf}_device
    box values 0 0 0 0
    magic::gencell {*}$args
    select top cell
    flatten $leaf
    load $leaf
    cellname delete ${leaf}_device
    box values -50um -50um 50um 50um
    erase labels
    select area $centre_type
    lassign [select bbox] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values -50um -50um 50um 50um
    select area
    foreach {direction amount} [list w $x s $y] {
        if {$amount > 0} {
            move $direction ${amount}um
        } elseif {$amount < 0} {
            move [dict get {w e s n} $direction] [expr {-$amount}]um
        }
    }
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# MOS units: gate W x L, contacts 0.07 um from the gate, straps to +-(W/2 + reach)
set width  0.3
set length 0.45
set reach  1.0
set strap  0.15
foreach {model gate_type} {sg13_hv_pmos hvpmos sg13_hv_nmos hvnmos} {
    set leaf bukref_${model}_unit
    flat_device $leaf $gate_type sg13g2::$model device w $width l $length nf 1 guard 0 m 1 \
        botc 0 viasrc 0 viadrn 0 viagate 0
    select area polycont
    lassign [select bbox] - - - gate_top
    select area ${gate_type}
    select clear
    box values -50um -50um 50um 50um
    select area [string map {mos diffc} $gate_type]
    set contacts [select bbox]
    select clear
    lassign $contacts left - right top
    set end [expr {$width / 2.0 + $reach}]
    foreach x [list [expr {$left + $strap}] [expr {$right - $strap}]] {
        paint_um metal1 [expr {$x - $strap}] [expr {-$end}] [expr {$x + $strap}] $top
    }
    paint_um metal1 [expr {-$strap}] [expr {$gate_top - 0.1}] $strap [expr {$end + 0.5}]
    save $leaf
}

# Substrate and n-well tie rings: 4 um square, 0.8 um wide, contacts 0.22 um in
set outer 2.0
set band  0.8
set inset 0.22
foreach {leaf diff contact well} {
    bukref_ptap_ring hvpsubdiff hvpsubdiffcont {}
    bukref_ntap_ring hvnsubdiff hvnsubdiffcont nwell
} {
    load $leaf
    set inner [expr {$outer - $band}]
    foreach {x1 y1 x2 y2} [list -$outer -$outer $outer -$inner  -$outer $inner $outer $outer \
        -$outer -$outer -$inner $outer  $inner -$outer $outer $outer] {
        if {$well ne ""} {
            paint_um $well [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
        }
        paint_um $diff $x1 $y1 $x2 $y2
        paint_um metal1 $x1 $y1 $x2 $y2
    }
    set a [expr {$outer - $inset}]
    set b [expr {$inner + $inset}]
    foreach {x1 y1 x2 y2} [list -$a -$a $a -$b  -$a $b $a $a  -$a -$a -$b $a  $b -$a $a $a] {
        paint_um $contact $x1 $y1 $x2 $y2
    }
    save $leaf
}

# MIM capacitor at 2 x 2 um
flat_device bukref_cmim_unit mimcapcontact sg13g2::cap_cmim device w 2.0 l 2.0 m 1
save bukref_cmim_unit
quit -noprompt
