# ==============================================================================
# size.test                Tests of the sizing
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

proc case {name} {
    return [file join $::root tests cases $name]
}

proc bukref {args} {
    set code 0
    if {[catch {exec [file join $::root bin bukref] {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

test rule-r1-1 {R1 just above R2 passes} -body {
    bukref::size::check_resistors {{typ -40 1000.01 1000.0} {bcs 125 900.0 1.0}}
} -result {}

test rule-r1-2 {R1 just below R2 is refused, naming the corner and temperature} -body {
    bukref::size::check_resistors {{typ -40 2000.0 1.0} {wcs 125 999.99 1000.0}}
} -returnCodes error -result {rule R1 > R2 is broken: R1 = 999.99 ohm, R2 = 1000.00 ohm at 125 C, res_wcs}

test rule-r1-3 {R1 equal to R2 is refused} -body {
    bukref::size::check_resistors {{bcs 0 1000.0 1000.0}}
} -returnCodes error -result {rule R1 > R2 is broken: R1 = 1000.00 ohm, R2 = 1000.00 ohm at 0 C, res_bcs}

test rule-npn-1 {a junction just inside 1.2 V passes} -body {
    bukref::size::check_junctions {{{hbt_wcs res_bcs} -40 1.1999 0.8}} 1.2
} -result {}

test rule-npn-2 {a junction just past 1.2 V is refused} -body {
    bukref::size::check_junctions {{{hbt_typ res_typ} 27 0.6 0.7} {{hbt_wcs res_bcs} -40 0.8 1.2001}} 1.2
} -returnCodes error -result {rule npn junction at most 1.2 V is broken: VBE of Q2 = 1.2001 V at -40 C, hbt_wcs res_bcs}

test rule-rp-1 {an Rp current of 4.4 uA is taken} -body {
    bukref::size::check_rp_current 4.4e-6
} -result {}

test rule-rp-2 {an Rp current just below 4.4 uA is refused} -body {
    bukref::size::check_rp_current 4.39e-6
} -returnCodes error -result {the Rp current of 4.39 uA is below 4.4 uA, where no zero-TC sizing exists}

test rule-model-1 {a model within 1 mV of the simulation passes} -body {
    bukref::size::check_model {-40 1.2000 1.2009 125 1.2 1.1991} 1e-3 core.txt
} -result {}

test rule-model-2 {a model just over 1 mV from the simulation is refused} -body {
    bukref::size::check_model {-40 1.2000 1.2009 125 1.2 1.19895} 1e-3 core.txt
} -returnCodes error -result {core.txt: the model misses the simulated core by 1.0500 mV at 125 C, above 1 mV}

test rule-current-1 {an output current within 1 % of the simulation passes} -body {
    bukref::size::check_current {-40 10.09e-6 10e-6 125 14.0e-6 14.13e-6} 0.01 core.txt
} -result {}

test rule-current-2 {an output current just over 1 % from the simulation is refused} -body {
    bukref::size::check_current {-40 10.09e-6 10e-6 125 14.0e-6 14.15e-6} 0.01 core.txt
} -returnCodes error -result {core.txt: the model misses the simulated output current by 1.06 % at 125 C, above 1 %}

# ------------------------------------------------------------------------------
# Choice of M
# ------------------------------------------------------------------------------
# margins: 48 gives 5 + 3.2 * 11.5 = 41.8, 63 gives 39.2, 64 gives 38.9

test choose-1 {the least M that meets the limit, listed first} -body {
    bukref::size::choose_m {{63 6.6 10.2} {64 6.7 10.07} {48 5.0 11.5}} 3.2 40
} -result 63

test choose-2 {the least M that meets the limit, listed last} -body {
    bukref::size::choose_m {{48 5.0 11.5} {64 6.7 10.07} {63 6.6 10.2}} 3.2 40
} -result 63

test choose-3 {a margin just over the limit is refused} -body {
    bukref::size::choose_m {{48 5.0 11.2813}} 3.2 40
} -returnCodes error -result {no M meets the bow plus 3.2 sigma of TC at 40 ppm/C}

test choose-4 {a margin just inside the limit is taken} -body {
    bukref::size::choose_m {{48 5.0 10.9}} 3.2 40
} -result 48

test candidates-1 {candidate M have tile grids at most 1.5 times as wide as high} -body {
    bukref::size::m_candidates 40 64
} -result {42 48 49 54 56 63 64}

# rppd over rsil: every TC below 170 ppm/K keeps R1 above R2
test root-1 {the valid root nearest zero is taken, listed first} -body {
    bukref::size::nearest_root {30e-6 -2440e-6} 170e-6 3100e-6
} -result 30e-6

test root-2 {the valid root nearest zero is taken, listed last} -body {
    bukref::size::nearest_root {-2440e-6 30e-6} 170e-6 3100e-6
} -result 30e-6

test root-3 {a root that puts R1 below R2 is passed over} -body {
    bukref::size::nearest_root {200e-6 -2440e-6} 170e-6 3100e-6
} -result -2440e-6

# ------------------------------------------------------------------------------
# Mismatch against a hand calculation
# ------------------------------------------------------------------------------
# s = 1.2, rho = 7, M = 64, T0 = 300.15 K, VREF = 1.2 V, 0.6 mV offset:
#   VT = 25.865 mV, gains 7.4809 and 8.4809, sigmas 0.1/sqrt(512) and 0.1/8
#   npn   = 1.2 * 25.865 mV * sqrt((7.4809 * 0.0044194)^2 + (8.4809 * 0.0125)^2)
#         = 3.447 mV
#   TC    = 3.447 mV / (300.15 K * 1.2 V) = 9.57 ppm/C
#   amp   = 1.2 * 7.4809 * 0.6 mV = 5.386 mV
#   total = sqrt(3.447^2 + 5.386^2) = 6.395 mV

test sigma-1 {sigma of VREF and TC agree with the hand calculation} -body {
    set sigma [bukref::size::sigma 1.2 7.0 64 300.15 1.2 0.6e-3]
    list [format %.3f [expr {[dict get $sigma npn] * 1e3}]] \
        [format %.2f [dict get $sigma tc]] \
        [format %.3f [expr {[dict get $sigma opamp] * 1e3}]] \
        [format %.3f [expr {[dict get $sigma vref] * 1e3}]]
} -result {3.447 9.57 5.386 6.395}

# Op-amp areas: delvto 4.5 and 7 mV um, factuo 0.004 and 0.005 um,
# overdrives 0.15 and 0.25 V, 0.6 mV:
#   pair = 4.5e-3^2 + (0.075 * 0.004)^2 = 2.034e-5
#   load = 7e-3^2 + (0.125 * 0.005)^2 = 4.939e-5, referred by (0.6)^2
#   area = 2 * (2.034e-5 + 0.36 * 4.939e-5) / (0.6e-3)^2 = 211.8 um2
test area-1 {op-amp device area agrees with the hand calculation} -body {
    format %.1f [bukref::size::opamp_area 0.6e-3 0.15 0.25]
} -result 211.8

# ------------------------------------------------------------------------------
# Core model
# ------------------------------------------------------------------------------

set kit [bukref::kit::read [file join $root kit sg13g2.tcl]]

test strips-1 {a resistor splits into equal strips no longer than the limit} -body {
    lassign [bukref::size::strips $kit rppd typ 100e3 50.0] count length
    set back [bukref::size::resistance $kit rppd typ $count $length 27]
    list $count [expr {$length <= 50.0}] [format %.3f $back]
} -result {8 1 100000.000}

test strips-2 {a resistor below its contact heads is refused} -body {
    bukref::size::strips $kit rppd typ 50.0 50.0
} -returnCodes error -result {a rppd resistor of 50.0 ohm is shorter than its own contact heads (70.0 ohm)}

test vbe-1 {the model gives back the fitted VBE at a grid current} -body {
    set fit [dict get $kit vbe typ 1e-07]
    set emitter [bukref::size::grid_emitter $kit typ 1e-07 27]
    expr {abs([bukref::size::vbe $kit typ $emitter 27] - [dict get $fit vbe0]) < 2e-6}
} -result 1

test vbe-2 {no forward current is refused} -body {
    bukref::size::vbe $kit typ -1e-12 27
} -returnCodes error -result {a unit carries no forward current (-1e-12 A) at 27 C}

test interpolate-1 {a sweep is read between its points} -body {
    format %.4f [bukref::size::interpolate {25 30} {1.0 2.0} 27]
} -result 1.4000

test interpolate-2 {a temperature outside the sweep is refused} -body {
    bukref::size::interpolate {25 30} {1.0 2.0} 31
} -returnCodes error -result {31 C lies outside the sweep from 25 to 30 C}

# ------------------------------------------------------------------------------
# Explore choice
# ------------------------------------------------------------------------------

test explore-1 {the least worst box TC wins, listed first} -body {
    bukref::explore::choose {{{rppd rsil rppd} 29.8} {{rsil rhigh rsil} 53.7} {{rppd rsil rhigh} ""}}
} -result {rppd rsil rppd}

test explore-2 {the least worst box TC wins, listed last} -body {
    bukref::explore::choose {{{rppd rsil rhigh} ""} {{rsil rhigh rsil} 53.7} {{rppd rsil rppd} 29.8}}
} -result {rppd rsil rppd}

test explore-3 {no sized triple is an error} -body {
    bukref::explore::choose {{{rppd rsil rhigh} ""}}
} -returnCodes error -result {no resistor type triple could be sized}

# ------------------------------------------------------------------------------
# Spec files
# ------------------------------------------------------------------------------

test spec-1 {a missing spec file stops the sizing} -body {
    bukref size --spec [case spec_no_such_file.tcl]
} -match glob -result {1 {bukref: *spec_no_such_file.tcl: no such spec file}}

test spec-2 {a garbled spec file stops the sizing with its line} -body {
    bukref size --spec [case spec_garbled.tcl]
} -match glob -result {1 {bukref: *spec_garbled.tcl:3: *}}

test spec-3 {a spec file without the targets stops the sizing} -body {
    bukref size --spec [case spec_no_targets.tcl]
} -match glob -result {1 {bukref: *spec_no_targets.tcl: vref_target is not set}}

test spec-4 {a missing kit file stops the sizing} -body {
    bukref size --kit [case kit_no_such_file.tcl]
} -match glob -result {1 {bukref: *kit_no_such_file.tcl: no such kit file}}

cleanupTests
