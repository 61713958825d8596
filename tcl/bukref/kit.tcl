# ==============================================================================
# kit.tcl                  Kit names, grids and constants
# ==============================================================================

namespace eval bukref::kit {
    namespace export paths temperatures

    # Physical constants and the reference temperature (27 C, the kit's tnom)
    variable k_over_q   [expr {1.380649e-23 / 1.602176634e-19}]
    variable T0         300.15

    # Temperature grid, C
    variable temp_step  5

    # Unit currents of the VBE and dVBE runs, A. Three or more a decade from
    # 10 nA to 20 uA, holding the unit currents of the design.
    variable currents {
        10e-9 20e-9 40e-9
        100e-9 200e-9 300e-9 500e-9
        1e-6 2e-6 5e-6
        10e-6 20e-6
    }

    # PTAT run: VT ln 8 over a fixed 10 kohm
    variable ptat_resistance 10e3

    # Corner libraries
    variable hbt_corners {typ bcs wcs}
    variable res_corners {typ bcs wcs}

    # Resistor strips: type, width and length in um, test current in A
    variable strips {
        rsil   1.0  100.0  10e-6
        rppd   1.0  100.0  10e-6
        rhigh  1.0   20.0  10e-6
    }

    # Largest residual that a fit may leave
    variable voltage_residual 100e-6
    variable resistor_residual 100e-6
}

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------
# Returns a dict of the model folder, the .spiceinit and the kit's root.

proc bukref::kit::paths {kit} {
    if {$kit ne "ihp-sg13g2"} {
        error "unknown kit '$kit': bukref knows ihp-sg13g2 only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    set models [file join $root libs.tech ngspice models]
    set spiceinit [file join $root libs.tech ngspice .spiceinit]
    foreach path [list $root $models $spiceinit \
            [file join $models cornerHBT.lib] [file join $models cornerRES.lib]] {
        if {![file exists $path]} {
            error "$path: not found"
        }
    }
    return [dict create root $root models $models spiceinit $spiceinit]
}

# Temperatures of the grid, C
proc bukref::kit::temperatures {temp_range} {
    variable temp_step
    lassign $temp_range low high
    set temps {}
    for {set temp $low} {$temp <= $high} {incr temp $temp_step} {
        lappend temps $temp
    }
    return $temps
}
