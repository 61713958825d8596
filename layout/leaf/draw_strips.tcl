# ==============================================================================
# draw_strips.tcl          Draws the resistor strip leaf cells once
# ==============================================================================
# Run in layout/leaf with Magic and the kit's magicrc. The strip comes from the
# kit's device generator at 1 um by 2 um with bar contacts off, is flattened,
# centred on its body and given a Metal1 strap at each end. The tiler stretches
# the body to each resistor's strip length.

proc paint_um {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Strap half width and its reach past the body end, um
set strap_half  0.4
set strap_reach 1.0
set body_length 2.0
set width       1.0

foreach type {rppd rsil} {
    set leaf bukref_${type}_strip
    load ${leaf}_device
    box values 0 0 0 0
    magic::gencell sg13g2::$type device w $width l $body_length guard 0 bar 0 nx 1 m 1 vias 0
    select top cell
    flatten $leaf
    load $leaf
    cellname delete ${leaf}_device

    # The generator's terminal labels go; the tiler names the nets
    box values -5um -5um 5um 5um
    erase labels

    # Centre the body on the origin. The generator puts the strip's lower
    # left corner there.
    select top cell
    lassign [box values] x1 y1 x2 y2
    select area
    move w [expr {$width / 2}]um
    move s [expr {($y1 + $y2) / 2}]um
    select clear

    set end [expr {$body_length / 2 + $strap_reach}]
    paint_um metal1 -$strap_half [expr {-$end}] $strap_half [expr {-$body_length / 2}]
    paint_um metal1 -$strap_half [expr {$body_length / 2}] $strap_half $end
    save $leaf
}
quit -noprompt
