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
# s = 1.2, rho = 7, M = 64, T0 = 300.15 K, VREF = 1.2 V, 1/beta = 14,
# 0.5 mV op-amp input sigma, 1.5 mV for the resistor ratios:
#   VT = 25.865 mV, gains 7.4809 and 8.4809, sigmas 0.1/sqrt(512) and 0.1/8
#   npn   = 1.2 * 25.865 mV * sqrt((7.4809 * 0.0044194)^2 + (8.4809 * 0.0125)^2)
#         = 3.447 mV
#   TC    = 3.447 mV / (300.15 K * 1.2 V) = 9.57 ppm/C
#   amp   = 14 * 0.5 mV = 7.000 mV
#   total = sqrt(3.447^2 + 7.000^2 + 1.5^2) = 7.945 mV

test sigma-1 {sigma of VREF and TC agree with the hand calculation} -body {
    set sigma [bukref::size::sigma 1.2 7.0 64 300.15 1.2 14.0 0.5e-3 1.5e-3]
    list [format %.3f [expr {[dict get $sigma npn] * 1e3}]] \
        [format %.2f [dict get $sigma tc]] \
        [format %.3f [expr {[dict get $sigma opamp] * 1e3}]] \
        [format %.3f [expr {[dict get $sigma vref] * 1e3}]]
} -result {3.447 9.57 7.000 7.945}

# Target 8.5 mV, npn 4 mV, resistors 1.5 mV, 1/beta = 13:
#   sqrt(8.5^2 - 4^2 - 1.5^2) / 13 = sqrt(54) / 13 = 0.5653 mV
test budget-1 {the op-amp input sigma that the target leaves agrees with the hand calculation} -body {
    format %.4f [expr {[bukref::size::opamp_budget 8.5e-3 4e-3 1.5e-3 13.0] * 1e3}]
} -result 0.5653

test budget-2 {a target just above the npn and resistor shares leaves a small op-amp sigma} -body {
    format %.4f [bukref::size::opamp_budget 5.001 4.0 3.0 1.0]
} -result 0.1000

test budget-3 {a target that the npn and resistors use up exactly stops the sizing} -body {
    bukref::size::opamp_budget 5.0 4.0 3.0 13.0
} -returnCodes error -result {the sigma(VREF) target of 5000.000 mV leaves nothing for the op-amp: the npn areas take 4000.000 mV and the resistor ratios 3000.000 mV}

test budget-4 {an npn share just past the target stops the sizing} -body {
    bukref::size::opamp_budget 8.5e-3 8.4e-3 1.5e-3 13.0
} -returnCodes error -result {the sigma(VREF) target of 8.500 mV leaves nothing for the op-amp: the npn areas take 8.400 mV and the resistor ratios 1.500 mV}

test budget-5 {a garbled budget input is refused} -body {
    bukref::size::opamp_budget 8.5e-3 four 1.5e-3 13.0
} -returnCodes error -result {the npn of the sigma(VREF) budget is 'four', not a number of at least zero}

test budget-6 {no offset gain is refused} -body {
    bukref::size::opamp_budget 8.5e-3 4e-3 1.5e-3 0.0
} -returnCodes error -result {the sigma(VREF) budget needs 1/beta above zero}

# ------------------------------------------------------------------------------
# Loop factor and offset step
# ------------------------------------------------------------------------------
# Rs 25k, Rp 150k, Ra = Rb = 30k, R1 10k, R2 0.5k, both groups 5k:
#   shares 15/45 = 0.33333 and 5.5/35.5 = 0.15493, difference 0.17840
#   load   1 / (1/150 + 1/45 + 1/35.5) = 17.526k, divider 17.526/42.526 = 0.41213
#   beta   0.41213 * 0.17840 = 0.073525, 1/beta = 13.601

test loop-1 {the loop factor agrees with the hand calculation} -body {
    format %.3f [expr {1.0 / [bukref::size::loop_network 25e3 150e3 30e3 10e3 5e3 30e3 0.5e3 5e3]}]
} -result 13.601

test loop-2 {a core whose B branch has the larger share is refused} -body {
    bukref::size::loop_network 25e3 150e3 30e3 0.5e3 5e3 30e3 10e3 5e3
} -returnCodes error -result {the loop through the core is not negative: beta = -0.0735}

test offset-1 {a simulated offset gain 4.9 % above 1/beta passes} -body {
    bukref::size::check_offset 13.0 13.637 0.05 offset.txt
} -result {}

test offset-2 {a simulated offset gain 4.9 % below 1/beta passes} -body {
    bukref::size::check_offset 13.0 12.363 0.05 offset.txt
} -result {}

test offset-3 {a simulated offset gain just over 5 % above 1/beta is refused} -body {
    bukref::size::check_offset 13.0 13.663 0.05 offset.txt
} -returnCodes error -result {offset.txt: the offset step moves VREF 13.663 times the offset, +5.10 % from 1/beta = 13.000, beyond 5 %}

test offset-4 {a simulated offset gain just over 5 % below 1/beta is refused} -body {
    bukref::size::check_offset 13.0 12.337 0.05 offset.txt
} -returnCodes error -result {offset.txt: the offset step moves VREF 12.337 times the offset, -5.10 % from 1/beta = 13.000, beyond 5 %}

test offset-5 {an offset step of the wrong sign is refused} -body {
    bukref::size::check_offset 13.0 -13.0 0.05 offset.txt
} -returnCodes error -result {offset.txt: the offset step moves VREF -13.000 times the offset, -200.00 % from 1/beta = 13.000, beyond 5 %}

test offset-6 {a garbled offset gain is refused} -body {
    bukref::size::check_offset 13.0 nan? 0.05 offset.txt
} -returnCodes error -result {offset.txt: the offset gain 'nan?' is not a number}

test offset-7 {a network 1/beta of zero is refused} -body {
    bukref::size::check_offset 0.0 13.0 0.05 offset.txt
} -returnCodes error -result {offset.txt: 1/beta of the network solve is 0, not above zero}

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------
# 18/5 = 3.6 at -40 C against 20/7 = 2.857 at 125 C, times 1.3 = 4.68

test load-1 {the largest demand per I sets the load, listed first} -body {
    bukref::size::load_ratio {{{hbt wcs, res bcs} -40 18e-6 5e-6} {{hbt bcs, res bcs} 125 20e-6 7e-6}} 1.3
} -result {4.68 {hbt wcs, res bcs} -40}

test load-2 {the largest demand per I sets the load, listed last} -body {
    bukref::size::load_ratio {{{hbt bcs, res bcs} 125 20e-6 7e-6} {{hbt wcs, res bcs} -40 18e-6 5e-6}} 1.3
} -result {4.68 {hbt wcs, res bcs} -40}

test load-3 {a row with no branch current is refused} -body {
    bukref::size::load_ratio {{{hbt typ, res typ} 27 16e-6 0.0}} 1.3
} -returnCodes error -result {an output-stage row at 27 C, hbt typ, res typ has no current}

test load-4 {a garbled row is refused} -body {
    bukref::size::load_ratio {{{hbt typ, res typ} 27 lots 5e-6}} 1.3
} -returnCodes error -result {an output-stage row holds 'lots', which is not a number}

test load-5 {no rows are refused} -body {
    bukref::size::load_ratio {} 1.3
} -returnCodes error -result {no operating point to set the output-stage load from}

# ------------------------------------------------------------------------------
# Box optimum steps
# ------------------------------------------------------------------------------
# Sweep {1 0 1} with slopes {-1 0 -1} in x: the spread is |1 - x|

test golden-1 {golden section finds the least of a parabola} -body {
    format %.6f [lindex [bukref::size::golden {apply {x {expr {($x - 0.3) ** 2}}}} -1 1 40] 0]
} -result 0.300000

test golden-2 {golden section keeps an end where the least lies outside} -body {
    bukref::size::golden {apply {x {expr {abs($x + 2.0)}}}} -1 1 40
} -result {-1 1.0}

test step-1 {the linear step reaches the least spread inside the radius} -body {
    lassign [bukref::size::linear_step {1 0 1} {-1 0 -1} {0 0 0} 2 2 1] x y spread
    list [format %.5f $x] [format %.5f $spread]
} -result {1.00000 0.00000}

test step-2 {the linear step stops at the upper bound of x} -body {
    lassign [bukref::size::linear_step {1 0 1} {-1 0 -1} {0 0 0} 2 0.5 1] x y spread
    list [format %.5f $x] [format %.5f $spread]
} -result {0.50000 0.50000}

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

# A design of the sized kind, built without the search
set base [dict create kit $kit M 54 types {R1 rppd R2 rsil top rppd} hbt typ res typ \
    max_length 50.0 min_length 2.0 core_current 5.5e-6 rp_current 5e-6 vref_target 1.2 \
    temp_range {-40 125}]
set design [bukref::size::build $base 120e-6 34000.0]

test current-1 {the branch current meets the loop equation at both ends and at T0} -body {
    set residuals {}
    foreach temp {-40 27 125} {
        set current [bukref::size::core_current $design $temp]
        set leak [bukref::size::leakage $kit typ $temp]
        set residual [bukref::size::difference $kit typ 54 $leak [bukref::size::value $design R1 $temp] \
            [bukref::size::value $design R2 $temp] $current $temp]
        lappend residuals [expr {abs($residual) < 1e-12}]
    }
    set residuals
} -result {1 1 1}

test current-2 {the branch current at T0 is the chosen one} -body {
    format %.6e [bukref::size::core_current $design 27]
} -result 5.500000e-06

test limit-1 {at the highest virtual TC, R2 is one strip of the shortest length} -body {
    set limit [bukref::size::beta_limit $design]
    lassign [dict get [bukref::size::build $base $limit 34000.0] resistors R2] type count length
    list $type $count [format %.4f $length]
} -result {rsil 1 2.0000}

set temps [bukref::kit::temperatures {-40 125}]

test optimum-1 {the box optimum lies below the first estimate and below its four neighbours} -body {
    set seed [bukref::size::solve $base]
    set best [bukref::size::optimum $base $seed $temps]
    set box [bukref::size::box $best $temps]
    set beta [dict get $best beta]
    set top [dict get $best top]
    set lower [expr {$box < [bukref::size::box $seed $temps]}]
    foreach {step_beta step_top} {2e-6 0 -2e-6 0 0 100.0 0 -100.0} {
        set neighbour [bukref::size::build $base [expr {$beta + $step_beta}] [expr {$top + $step_top}]]
        lappend lower [expr {$box < [bukref::size::box $neighbour $temps]}]
    }
    set lower
} -result {1 1 1 1 1}

test optimum-2 {at a large M the box optimum keeps R2 to one strip of the shortest length} -body {
    set large [dict replace $base M 88]
    set best [bukref::size::optimum $large [bukref::size::solve $large] $temps]
    lassign [dict get $best resistors R2] type count length
    list $count [expr {$length >= 2.0 - 1e-6}]
} -result {1 1}

test deck-1 {the offset deck steps Vos at T0 from the model's operating point} -body {
    set deck [bukref::size::offset_deck $design 27.0 offset.txt]
    list [regexp -line {^Eamp vref 0 bo a 1e6$} $deck] [regexp -line {^Vos bo b 0$} $deck] \
        [regexp -line {^\.temp 27$} $deck] [regexp -line {^\.nodeset v\(vref\)=1\.200000 } $deck] \
        [regexp -line {^dc Vos 0 1e-3 1e-3$} $deck]
} -result {1 1 1 1 1}

test deck-2 {the temperature deck holds the offset source at zero} -body {
    set deck [bukref::size::core_deck $design {-40 125} core.txt]
    list [regexp -line {^Vos bo b 0$} $deck] [regexp -line {^dc temp -40 125 5$} $deck]
} -result {1 1}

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

test spec-5 {a spec file without the sigma(VREF) target stops the sizing} -body {
    bukref size --spec [case spec_no_vref_sigma.tcl]
} -match glob -result {1 {bukref: *spec_no_vref_sigma.tcl: vref_sigma is not set}}

test spec-6 {a garbled op-amp current stops the sizing} -body {
    bukref size --spec [case spec_opamp_current_garbled.tcl]
} -match glob -result {1 {bukref: *spec_opamp_current_garbled.tcl: opamp_current holds 'six', which is not a number}}

test spec-4 {a missing kit file stops the sizing} -body {
    bukref size --kit [case kit_no_such_file.tcl]
} -match glob -result {1 {bukref: *kit_no_such_file.tcl: no such kit file}}

cleanupTests
