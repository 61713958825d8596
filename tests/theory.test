# ==============================================================================
# theory.test              Reproduction tests of the sizing equations
# ==============================================================================
# Published numbers from "Low cost curvature correction of bandgap
# references for integrated sensors" and the "Bandgap Reference Calculator
# (BGRC)" user's guide, each recovered through the tool's own equations.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref
namespace import bukref::theory::*

# TC of a resistance law at T0 by central difference, in ppm/K
proc numeric_tc {law} {
    set step 0.5
    set r0 [{*}$law 0.0]
    return [expr {1e6 * ([{*}$law $step] - [{*}$law -$step]) / (2.0 * $step * $r0)}]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Kit model cards, 1/K
set rsil  3100e-6
set rppd  170e-6
set rhigh -2300e-6

# ------------------------------------------------------------------------------
# Optimum TC, equation (18)
# ------------------------------------------------------------------------------

test repro-18-eta3 {(1 +- sqrt(eta))/T0 for eta = 3 at 300 K} -body {
    lassign [beta_optimum 3 300] low high
    list [near [expr {$low * 1e6}] -2440 2] [near [expr {$high * 1e6}] 9106 2]
} -result {ok ok}

test repro-18-eta6 {(1 +- sqrt(eta))/T0 for eta = 6 at 300 K} -body {
    lassign [beta_optimum 6 300] low high
    list [near [expr {$low * 1e6}] -4831 2] [near [expr {$high * 1e6}] 11498 2]
} -result {ok ok}

test repro-17-zero {equation (17) is zero at both optima} -body {
    set result {}
    foreach beta [beta_optimum 3 300] {
        lappend result [near [vbe_curvature_ptat $beta 3 300] 0.0 1e-15]
    }
    set result
} -result {ok ok}

test repro-9-ptat {equation (9) with alpha = 1/T0 is equation (17)} -body {
    near [vbe_curvature [expr {1.0 / 300}] -1000e-6 3.5 300] \
        [vbe_curvature_ptat -1000e-6 3.5 300] 1e-15
} -result ok

test repro-11-zero {the alphas of equation (11) zero equation (9)} -body {
    set result {}
    foreach alpha [alpha_zero 12000e-6 3 300] {
        lappend result [near [vbe_curvature $alpha 12000e-6 3 300] 0.0 1e-12]
    }
    set result
} -result {ok ok}

test repro-12 {equation (12) allows only TCs outside the optima} -body {
    list [beta_allows_zero -2450e-6 3 300] [beta_allows_zero -2430e-6 3 300] \
        [beta_allows_zero 9100e-6 3 300] [beta_allows_zero 9110e-6 3 300]
} -result {1 0 0 1}

test repro-3 {the second derivative of (3) is -eta k/(q T)} -body {
    near [vbe_derivative 2 300 3] [expr {-3 * $bukref::kit::k_over_q / 300}] 1e-18
} -result ok

test repro-26 {equation (25) with alpha = 1/T0 is equation (26)} -body {
    near [vbe_third [expr {1.0 / 300}] -2440e-6 3 300] [vbe_third_ptat -2440e-6 3 300] 1e-18
} -result ok

# ------------------------------------------------------------------------------
# Best resistor, equation (19)
# ------------------------------------------------------------------------------
# The paper's four types at eta = 3: -1000 ppm/K lies nearest.

test repro-19-order1 {the nearest type is chosen, listed last} -body {
    best_resistor {r1 1000e-6 r2 600e-6 r3 -600e-6 r4 -1000e-6} 3 300
} -result r4

test repro-19-order2 {the nearest type is chosen, listed first} -body {
    best_resistor {r4 -1000e-6 r3 -600e-6 r2 600e-6 r1 1000e-6} 3 300
} -result r4

# ------------------------------------------------------------------------------
# Anti-series virtual resistor, equations (38) to (44)
# ------------------------------------------------------------------------------
# The ratio comes from (41). The TC of R1(T) - R2(T) is then taken by finite
# difference of the resistances themselves, apart from (39) and (44).

test repro-41-rhigh {rhigh over rppd aimed at -2440 ppm/K} -body {
    set r0 [antiseries_ratio $rhigh $rppd -2440e-6]
    set tc [numeric_tc [list antiseries_resistance $r0 $rhigh 1.0 $rppd]]
    list [near $r0 18.64 0.01] [near $tc -2440 2] \
        [near [expr {[antiseries_tc_ratio $r0 $rhigh $rppd] * 1e6}] $tc 2]
} -result {ok ok ok}

test repro-41-rsil {rsil over rppd aimed at 9106 ppm/K} -body {
    set r0 [antiseries_ratio $rsil $rppd 9106e-6]
    set tc [numeric_tc [list antiseries_resistance $r0 $rsil 1.0 $rppd]]
    list [near $r0 1.488 0.001] [near $tc 9106 2] \
        [near [expr {[antiseries_tc $r0 $rsil 1.0 $rppd] * 1e6}] $tc 2]
} -result {ok ok ok}

# ------------------------------------------------------------------------------
# Anti-shunt virtual resistor, equations (52) and (54)
# ------------------------------------------------------------------------------

test repro-54-rppd {rppd shunted against rhigh aimed at -2440 ppm/K} -body {
    set r0 [antishunt_ratio $rppd $rhigh -2440e-6]
    set tc [numeric_tc [list antishunt_resistance $r0 $rppd 1.0 $rhigh]]
    list [near $r0 18.64 0.01] [near $tc -2440 2] \
        [near [expr {[antishunt_tc $r0 $rppd 1.0 $rhigh] * 1e6}] $tc 2]
} -result {ok ok ok}

test repro-54-rsil {rsil shunted against rppd aimed at -1500 ppm/K} -body {
    set r0 [antishunt_ratio $rsil $rppd -1500e-6]
    set tc [numeric_tc [list antishunt_resistance $r0 $rsil 1.0 $rppd]]
    list [near $tc -1500 2] [near [expr {[antishunt_tc $r0 $rsil 1.0 $rppd] * 1e6}] $tc 2]
} -result {ok ok}

# ------------------------------------------------------------------------------
# Brokaw cell of the BGRC guide
# ------------------------------------------------------------------------------
# Vbe = 0.68 V at 25 C, eta = 3.3, N = 8, Vgo = 1.205 V, PTAT collector current

set brokaw [dict create vgo 1.205 vber 0.68 tr 298.15 eta 3.3 n 8 exponent 1]

test repro-brokaw {R1/R2 and the output with the peak at 25 C} -body {
    set ratio [brokaw_ratio_peak $brokaw 298.15]
    list [near $ratio 5.466 [expr {0.001 * 5.466}]] \
        [near [brokaw_vbg $brokaw $ratio 298.15] 1.2641 1e-4]
} -result {ok ok}

# The guide's drift over -40 to 85 C for its three linear trims: the peak at
# 25 C, the peak at mid-range, and Vbg(TL) = Vbg(TH)
proc brokaw_drift {ratio} {
    set temps {}
    set values {}
    for {set step 0} {$step <= 1250} {incr step} {
        set T [expr {233.15 + 0.1 * $step}]
        lappend temps $T
        lappend values [brokaw_vbg $::brokaw $ratio $T]
    }
    return [box_tc $temps $values [brokaw_vbg $::brokaw $ratio 298.15]]
}

test repro-brokaw-box {box TCs of the guide's three trims, within 0.5 %} -body {
    list [near [brokaw_drift [brokaw_ratio_peak $brokaw 298.15]] 9.60 0.048] \
        [near [brokaw_drift [brokaw_ratio_peak $brokaw 295.65]] 8.94 0.045] \
        [near [brokaw_drift [brokaw_ratio_ends $brokaw 233.15 358.15]] 8.40 0.042]
} -result {ok ok ok}

test repro-brokaw-ends {the end trim makes both ends equal} -body {
    set ratio [brokaw_ratio_ends $brokaw 233.15 358.15]
    near [brokaw_vbg $brokaw $ratio 233.15] [brokaw_vbg $brokaw $ratio 358.15] 1e-12
} -result ok

# ------------------------------------------------------------------------------
# Box method
# ------------------------------------------------------------------------------

test box-1 {box TC with the peak last} {
    format %.3f [box_tc {0 100} {1.000 1.001} 1.0]
} 10.000

test box-2 {box TC with the peak first} {
    format %.3f [box_tc {0 100} {1.001 1.000} 1.0]
} 10.000

test box-3 {a sweep of one point is refused} -body {
    box_tc {0} {1.0} 1.0
} -returnCodes error -result {a box TC needs two or more temperatures, one value each}

# ------------------------------------------------------------------------------
# Whole-output curvature
# ------------------------------------------------------------------------------
# The analytic second derivative against a numerical one of VREF(T) itself

set model [dict create s 1.17 vg0 1.04 vbe0 0.62 eta 1.9 c2 -3.4e-7 \
    n0 1.0234 n1 1.7e-4 beta 16e-6 beta_top 170e-6 rho0 7.0 T0 300.15]

proc numeric_curvature {model} {
    set T0 [dict get $model T0]
    set step 1.0
    return [expr {([bukref::theory::vref $model [expr {$T0 + $step}]] \
        - 2.0 * [bukref::theory::vref $model $T0] \
        + [bukref::theory::vref $model [expr {$T0 - $step}]]) / $step ** 2}]
}

test curvature-1 {analytic and numerical curvature agree, kit-like values} -body {
    set analytic [vref_curvature $model]
    near $analytic [numeric_curvature $model] [expr {0.001 * abs($analytic)}]
} -result ok

test curvature-2 {they agree with a negative virtual TC and a plain device} -body {
    set plain [dict merge $model {eta 3.5 c2 0.0 n0 1.0 n1 0.0 beta -2300e-6 beta_top 170e-6}]
    set analytic [vref_curvature $plain]
    near $analytic [numeric_curvature $plain] [expr {0.001 * abs($analytic)}]
} -result ok

test curvature-3 {with a PTAT top the plain curvature is equation (17) times s} -body {
    set plain [dict merge $model {eta 3.5 c2 0.0 n0 1.0 n1 0.0 beta -2300e-6 beta_top -2300e-6}]
    near [vref_curvature $plain] [expr {1.17 * [vbe_curvature_ptat -2300e-6 3.5 300.15]}] 1e-15
} -result ok

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test input-1 {a negative T0 is refused} -body {
    beta_optimum 3 -300
} -returnCodes error -result {T0 must be a positive temperature in K, got '-300'}

test input-2 {a zero T0 is refused} -body {
    vbe_curvature_ptat 0 3 0
} -returnCodes error -result {T0 must be a positive temperature in K, got '0'}

test input-3 {eta just below 1 is refused} -body {
    beta_optimum 0.99 300
} -returnCodes error -result {eta must lie from 1 to 10, got '0.99'}

test input-4 {eta just above 10 is refused} -body {
    beta_optimum 10.01 300
} -returnCodes error -result {eta must lie from 1 to 10, got '10.01'}

test input-5 {eta of 1 and of 10 are taken} -body {
    list [llength [beta_optimum 1 300]] [llength [beta_optimum 10 300]]
} -result {2 2}

test input-6 {equal beta1 and beta2 are refused} -body {
    antiseries_ratio 170e-6 170e-6 -2440e-6
} -returnCodes error -result {beta1 and beta2 are equal (170e-6), so no ratio sets the virtual TC}

test input-7 {a ratio with R1 below R2 is refused} -body {
    antiseries_ratio $rsil $rppd -2440e-6
} -returnCodes error -match glob -result {the ratio r0 = R10/R20 is 0.47*, so R1 does not exceed R2}

test input-8 {a ratio of exactly 1 is refused} -body {
    antiseries_tc_ratio 1.0 $rhigh $rppd
} -returnCodes error -result {the ratio r0 = R10/R20 is 1.0, so R1 does not exceed R2}

test input-9 {an anti-shunt ratio below 1 is refused} -body {
    antishunt_ratio $rppd $rhigh 9106e-6
} -returnCodes error -match glob -result {the ratio r0 = R10/R20 is 0.78*, so R1 does not exceed R2}

cleanupTests
