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

    # Resistor strips: type, width, long and short length in um, test
    # current in A. The two lengths part the body from the contact heads.
    variable strips {
        rsil   1.0  100.0  10.0  10e-6
        rppd   1.0  100.0  10.0  10e-6
        rhigh  1.0   20.0   4.0  10e-6
    }

    # Mismatch of the kit's models: the area of every npn13G2 instance
    # (agauss(1, 0.1) in the HBT mismatch library), and the delvto (V um) and
    # factuo (um) coefficients of the hv MOS mismatch library
    variable npn_area_sigma 0.10
    variable pmos_delvto    0.0045
    variable pmos_factuo    0.004
    variable nmos_delvto    0.007
    variable nmos_factuo    0.005

    # MOS units: device, corner library, |VDS| in V, lengths in um and the
    # end of the |VGS| sweep in V. Each unit is one finger of mos_width.
    variable mos_units {
        sg13_hv_pmos  cornerMOShv.lib  1.0  {1 2 4 8 16 32}  1.6
        sg13_hv_nmos  cornerMOShv.lib  1.0  {1 2 4 8 16 32}  1.6
        sg13_lv_nmos  cornerMOSlv.lib  0.6  {1 2}    1.2
    }
    variable mos_width      10.0
    variable mos_corners    {tt ss ff}
    variable mos_temps      {-40 27 125}
    variable mos_step       0.005

    # Overdrives VGS - VT of the MOS tables, V
    variable overdrives     {0.05 0.1 0.15 0.2 0.25 0.3 0.4}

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
            [file join $models cornerHBT.lib] [file join $models cornerRES.lib] \
            [file join $models cornerMOShv.lib] [file join $models cornerMOSlv.lib]] {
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

# ------------------------------------------------------------------------------
# Fitted kit file
# ------------------------------------------------------------------------------
# The file is a list of commands, read in a safe interpreter in which each
# command only records its arguments. Returns a dict:
#   T0, temps
#   vbe      {corner {current {eta vg0 c2 vbe0 eta_eff residual} ...} ...}
#   emission {corner {current {n0 n1 residual} ...} ...}
#   leakage  {corner {values at temps}}
#   strip    {type {corner {width body body_tc1 body_tc2 heads heads_tc1 heads_tc2}}}
#   mos      the MOS tables of bukref::mos, when the file holds them

proc bukref::kit::read {path} {
    if {![file isfile $path]} {
        error "$path: no such kit file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: the kit file is empty"
    }

    variable parsed
    set parsed [dict create]
    set interp [interp create -safe]
    foreach command {T0 temps vbe emission leakage resistor strip worst} {
        $interp alias $command bukref::kit::record $command
    }
    bukref::mos::start
    bukref::mos::alias $interp
    try {
        bukref::spec::evaluate $interp $text $path
    } finally {
        interp delete $interp
    }
    if {[llength $bukref::mos::rows] > 0} {
        dict set parsed mos [bukref::mos::section $path]
    }

    foreach key {T0 temps vbe emission leakage strip} {
        if {![dict exists $parsed $key]} {
            error "$path: the kit file holds no '$key' line"
        }
    }
    foreach {corner values} [dict get $parsed leakage] {
        if {[llength $values] != [llength [dict get $parsed temps]]} {
            error "$path: the leakage of $corner has [llength $values] values for [llength [dict get $parsed temps]] temperatures"
        }
    }
    return $parsed
}

proc bukref::kit::record {command args} {
    variable parsed
    set counts {T0 1 temps 1 vbe 8 emission 5 leakage 2 resistor 8 strip 9 worst 5}
    set expected [dict get $counts $command]
    if {[llength $args] != $expected} {
        error "$command takes $expected values, got [llength $args]"
    }
    set numbers [switch -- $command {
        vbe      {lrange $args 2 end}
        emission {lrange $args 2 end}
        leakage  {lindex $args 1}
        strip    {lrange $args 2 end}
        default  {list}
    }]
    foreach value $numbers {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    switch -- $command {
        T0 - temps {
            dict set parsed $command [lindex $args 0]
        }
        vbe {
            lassign $args corner current eta vg0 c2 vbe0 eta_eff residual
            dict set parsed vbe $corner $current [dict create eta $eta vg0 $vg0 c2 $c2 \
                vbe0 $vbe0 eta_eff $eta_eff residual [expr {$residual * 1e-6}]]
        }
        emission {
            lassign $args corner current n0 n1 residual
            dict set parsed emission $corner $current [dict create n0 $n0 n1 $n1 \
                residual [expr {$residual * 1e-6}]]
        }
        leakage {
            lassign $args corner values
            dict set parsed leakage $corner $values
        }
        strip {
            lassign $args type corner width body body_tc1 body_tc2 heads heads_tc1 heads_tc2
            dict set parsed strip $type $corner [dict create width $width \
                body $body body_tc1 [expr {$body_tc1 * 1e-6}] body_tc2 [expr {$body_tc2 * 1e-6}] \
                heads $heads heads_tc1 [expr {$heads_tc1 * 1e-6}] heads_tc2 [expr {$heads_tc2 * 1e-6}]]
        }
    }
    return
}
