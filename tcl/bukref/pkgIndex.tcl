# ==============================================================================
# pkgIndex.tcl             Package index of the bukref tool
# ==============================================================================

package ifneeded bukref 0.1 [list apply {{dir} {
    source [file join $dir spec.tcl]
    source [file join $dir kit.tcl]
    source [file join $dir mos.tcl]
    source [file join $dir ngspice.tcl]
    source [file join $dir extract.tcl]
    source [file join $dir fit.tcl]
    source [file join $dir theory.tcl]
    source [file join $dir size.tcl]
    source [file join $dir opamp.tcl]
    source [file join $dir explore.tcl]
    source [file join $dir qarray.tcl]
    source [file join $dir pairs.tcl]
    source [file join $dir tiler.tcl]
    source [file join $dir resistors.tcl]
    source [file join $dir strips.tcl]
    source [file join $dir units.tcl]
    source [file join $dir mosrows.tcl]
    source [file join $dir blocks.tcl]
    source [file join $dir top.tcl]
    source [file join $dir pex.tcl]
    source [file join $dir measure.tcl]
    source [file join $dir ringdown.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir views.tcl]
    package provide bukref 0.1
}} $dir]
