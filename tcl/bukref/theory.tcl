# ==============================================================================
# theory.tcl               Curvature and Brokaw equations of the sizing
# ==============================================================================
# Equation numbers are those of "Low cost curvature correction of bandgap
# references for integrated sensors". TCs are in 1/K and temperatures in K.

namespace eval bukref::theory {
    namespace export *
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

# Each check also turns the caller's value into a double, so that no
# division of whole numbers truncates
proc bukref::theory::check_T0 {name} {
    upvar 1 $name T0
    if {![string is double -strict $T0] || $T0 <= 0} {
        error "T0 must be a positive temperature in K, got '$T0'"
    }
    set T0 [expr {double($T0)}]
}

proc bukref::theory::check_eta {name} {
    upvar 1 $name eta
    if {![string is double -strict $eta] || $eta < 1 || $eta > 10} {
        error "eta must lie from 1 to 10, got '$eta'"
    }
    set eta [expr {double($eta)}]
}

proc bukref::theory::check_pair {beta1 beta2} {
    if {$beta1 == $beta2} {
        error "beta1 and beta2 are equal ($beta1), so no ratio sets the virtual TC"
    }
}

proc bukref::theory::check_ratio {r0} {
    if {![string is double -strict $r0] || $r0 <= 1} {
        error "the ratio r0 = R10/R20 is $r0, so R1 does not exceed R2"
    }
}

# ------------------------------------------------------------------------------
# VBE of a Meijer device
# ------------------------------------------------------------------------------

# (3): n-th derivative of VBE(T) at a constant collector current.
# log_ic_cm is ln(IC/CM), used by the first derivative only.
proc bukref::theory::vbe_derivative {order T eta {log_ic_cm 0.0}} {
    check_T0 T
    check_eta eta
    set k_over_q $bukref::kit::k_over_q
    if {$order == 1} {
        return [expr {$k_over_q * ($log_ic_cm - $eta * (log($T) + 1.0))}]
    }
    if {![string is integer -strict $order] || $order < 1} {
        error "the order of a derivative must be a whole number of at least 1, got '$order'"
    }
    set factorial 1
    for {set i 2} {$i <= $order - 2} {incr i} {
        set factorial [expr {$factorial * $i}]
    }
    set sign [expr {($order - 1) % 2 == 0 ? 1 : -1}]
    return [expr {$eta * $k_over_q * $sign * $factorial / pow($T, $order - 1)}]
}

# (9): curvature of VBE at T0 for IC = V0 (1 + alpha dT) / R0 (1 + beta dT)
proc bukref::theory::vbe_curvature {alpha beta eta T0} {
    check_T0 T0
    check_eta eta
    return [expr {$bukref::kit::k_over_q * (2.0 * ($alpha - $beta) \
        + $T0 * ($beta ** 2 - $alpha ** 2) - $eta / $T0)}]
}

# (11) and (29): the TCs alpha of V that zero the curvature for a given beta
proc bukref::theory::alpha_zero {beta eta T0} {
    check_T0 T0
    check_eta eta
    set discriminant [expr {1.0 - ($eta + 2.0 * $beta * $T0 - ($beta * $T0) ** 2)}]
    if {$discriminant < 0} {
        error [format "no alpha zeroes the curvature for beta = %g/K and eta = %g" $beta $eta]
    }
    set root [expr {sqrt($discriminant)}]
    return [list [expr {(1.0 - $root) / $T0}] [expr {(1.0 + $root) / $T0}]]
}

# (12): whether a resistor TC beta lets some alpha zero the curvature
proc bukref::theory::beta_allows_zero {beta eta T0} {
    lassign [beta_optimum $eta $T0] low high
    return [expr {$beta <= $low || $beta >= $high}]
}

# (17): curvature of VBE at T0 with a PTAT/R collector current
proc bukref::theory::vbe_curvature_ptat {beta eta T0} {
    check_T0 T0
    check_eta eta
    return [expr {$bukref::kit::k_over_q * ($T0 * $beta ** 2 - 2.0 * $beta \
        + (1.0 - $eta) / $T0)}]
}

# (18): the two resistor TCs that zero the curvature with a PTAT/R current
proc bukref::theory::beta_optimum {eta T0} {
    check_T0 T0
    check_eta eta
    set root [expr {sqrt($eta)}]
    return [list [expr {(1.0 - $root) / $T0}] [expr {(1.0 + $root) / $T0}]]
}

# (19): distance of a resistor TC from the nearer optimum
proc bukref::theory::beta_distance {beta eta T0} {
    lassign [beta_optimum $eta $T0] low high
    return [expr {min(abs($beta - $low), abs($beta - $high))}]
}

# The resistor type whose TC lies nearest an optimum, from a list of
# type and TC pairs
proc bukref::theory::best_resistor {types eta T0} {
    set best ""
    set best_distance ""
    foreach {type beta} $types {
        set distance [beta_distance $beta $eta $T0]
        if {$best eq "" || $distance < $best_distance} {
            set best $type
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        error "no resistor type to choose from"
    }
    return $best
}

# (25): third derivative of VBE at T0
proc bukref::theory::vbe_third {alpha beta eta T0} {
    check_T0 T0
    check_eta eta
    return [expr {$bukref::kit::k_over_q * (2.0 * $T0 * ($alpha ** 3 - $beta ** 3) \
        - 3.0 * ($alpha ** 2 - $beta ** 2) + $eta / $T0 ** 2)}]
}

# (26): third derivative of VBE at T0 with a PTAT/R current
proc bukref::theory::vbe_third_ptat {beta eta T0} {
    check_T0 T0
    check_eta eta
    return [expr {$bukref::kit::k_over_q * (-2.0 * $T0 * $beta ** 3 + 3.0 * $beta ** 2 \
        + ($eta - 1.0) / $T0 ** 2)}]
}

# ------------------------------------------------------------------------------
# Anti-series virtual resistor, R = R1 - R2
# ------------------------------------------------------------------------------

# (38): R(T) of the anti-series pair
proc bukref::theory::antiseries_resistance {r10 beta1 r20 beta2 delta} {
    return [expr {$r10 * (1.0 + $beta1 * $delta) - $r20 * (1.0 + $beta2 * $delta)}]
}

# (39): its TC at T0
proc bukref::theory::antiseries_tc {r10 beta1 r20 beta2} {
    if {$r10 <= $r20} {
        error "R10 = $r10 does not exceed R20 = $r20"
    }
    return [expr {double($r10 * $beta1 - $r20 * $beta2) / ($r10 - $r20)}]
}

# (40) and (41): the ratio R10/R20 that gives the desired TC
proc bukref::theory::antiseries_ratio {beta1 beta2 desired} {
    check_pair $beta1 $beta2
    if {$beta1 == $desired} {
        error "beta1 equals the desired TC ($desired), so no finite ratio gives it"
    }
    set r0 [expr {double($beta2 - $desired) / ($beta1 - $desired)}]
    check_ratio $r0
    return $r0
}

# (44): the TC from the ratio
proc bukref::theory::antiseries_tc_ratio {r0 beta1 beta2} {
    check_ratio $r0
    return [expr {($r0 * $beta1 - $beta2) / ($r0 - 1.0)}]
}

# ------------------------------------------------------------------------------
# Anti-shunt virtual resistor, R = R1 R2 / (R1 - R2)
# ------------------------------------------------------------------------------

proc bukref::theory::antishunt_resistance {r10 beta1 r20 beta2 delta} {
    set r1 [expr {$r10 * (1.0 + $beta1 * $delta)}]
    set r2 [expr {$r20 * (1.0 + $beta2 * $delta)}]
    if {$r1 <= $r2} {
        error "R1 = $r1 does not exceed R2 = $r2"
    }
    return [expr {$r1 * $r2 / ($r1 - $r2)}]
}

# (52): its TC at T0
proc bukref::theory::antishunt_tc {r10 beta1 r20 beta2} {
    if {$r10 <= $r20} {
        error "R10 = $r10 does not exceed R20 = $r20"
    }
    return [expr {double($r10 * $beta2 - $r20 * $beta1) / ($r10 - $r20)}]
}

# (54): the ratio R10/R20 that gives the desired TC
proc bukref::theory::antishunt_ratio {beta1 beta2 desired} {
    check_pair $beta1 $beta2
    if {$beta2 == $desired} {
        error "beta2 equals the desired TC ($desired), so no finite ratio gives it"
    }
    set r0 [expr {double($beta1 - $desired) / ($beta2 - $desired)}]
    check_ratio $r0
    return $r0
}

# ------------------------------------------------------------------------------
# Brokaw cell
# ------------------------------------------------------------------------------
# Equations of the "Bandgap Reference Calculator (BGRC)" user's guide. The
# cell dict holds vgo, vber (VBE at tr), tr (K), eta, n (emitter ratio) and
# exponent, the power of T in the collector current (1 for the PTAT current
# of the Brokaw cell, which turns eta into eta - 1).

proc bukref::theory::brokaw_vbe {cell T} {
    dict with cell {}
    check_T0 tr
    check_eta eta
    set VT [expr {$bukref::kit::k_over_q * $T}]
    return [expr {$vgo * (1.0 - $T / $tr) + $vber * $T / $tr \
        - ($eta - $exponent) * $VT * log($T / $tr)}]
}

proc bukref::theory::brokaw_vbg {cell ratio T} {
    set n [dict get $cell n]
    set ptat [expr {2.0 * $ratio * $bukref::kit::k_over_q * $T * log($n)}]
    return [expr {[brokaw_vbe $cell $T] + $ptat}]
}

# R1/R2 that puts the peak of Vbg at T0
proc bukref::theory::brokaw_ratio_peak {cell T0} {
    check_T0 T0
    dict with cell {}
    set k_over_q $bukref::kit::k_over_q
    set slope [expr {($vber - $vgo) / $tr - ($eta - $exponent) * $k_over_q * (log($T0 / $tr) + 1.0)}]
    return [expr {-$slope / (2.0 * $k_over_q * log($n))}]
}

# R1/R2 that makes Vbg(TL) = Vbg(TH)
proc bukref::theory::brokaw_ratio_ends {cell TL TH} {
    check_T0 TL
    if {$TH <= $TL} {
        error "the range must rise, got $TL to $TH"
    }
    set n [dict get $cell n]
    return [expr {([brokaw_vbe $cell $TL] - [brokaw_vbe $cell $TH]) \
        / (2.0 * $bukref::kit::k_over_q * log($n) * ($TH - $TL))}]
}

# Box-method TC in ppm/K: the spread of the sweep over the nominal value
# and the range
proc bukref::theory::box_tc {temps values nominal} {
    if {[llength $temps] != [llength $values] || [llength $temps] < 2} {
        error "a box TC needs two or more temperatures, one value each"
    }
    if {$nominal <= 0} {
        error "the nominal value must be positive, got $nominal"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set range [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    return [expr {1e6 * ($high - $low) / ($nominal * $range)}]
}

# ------------------------------------------------------------------------------
# Whole output of the anti-series cell
# ------------------------------------------------------------------------------
# VREF = s [VBE2 + rho dVBE], with the current I = n(T) VT ln 8 / R(T) and
# rho(T) = rho0 (1 + beta_top dT) / (1 + beta dT), so that rho has the TC
# beta_rho = beta_top - beta at T0. The model dict holds s, vg0, vbe0, eta
# and c2 of the Meijer fit at the design's current, n0 and n1 of n(T), beta
# (virtual resistor), beta_top (the resistors over R in rho), rho0 and T0.

proc bukref::theory::vref {model T} {
    dict with model {}
    check_T0 T0
    set k_over_q $bukref::kit::k_over_q
    set delta [expr {$T - $T0}]
    set VT [expr {$k_over_q * $T}]
    set n [expr {$n0 + $n1 * $delta}]
    set current_ratio [expr {($n * $T) / ($n0 * $T0) / (1.0 + $beta * $delta)}]
    set vbe2 [expr {$vg0 * (1.0 - $T / $T0) + $vbe0 * $T / $T0 - $eta * $VT * log($T / $T0) \
        + $VT * log($current_ratio) + $c2 * $delta ** 2}]
    set rho [expr {$rho0 * (1.0 + $beta_top * $delta) / (1.0 + $beta * $delta)}]
    set dvbe [expr {$n * $VT * log(8.0)}]
    return [expr {$s * ($vbe2 + $rho * $dvbe)}]
}

# Second derivative of VREF at T0. With n1 = c2 = 0 and n0 = 1 it is
# s k/q {T0 beta^2 - 2 beta + (1 - eta)/T0 + 2 rho0 ln 8 beta_rho (1 - beta T0)}.
proc bukref::theory::vref_curvature {model} {
    dict with model {}
    check_T0 T0
    set k_over_q $bukref::kit::k_over_q
    set nu [expr {double($n1) / $n0}]
    set beta_rho [expr {$beta_top - $beta}]
    set vbe2 [expr {$k_over_q * ($T0 * $beta ** 2 - 2.0 * $beta + (1.0 - $eta) / $T0 \
        + 2.0 * $nu - $T0 * $nu ** 2) + 2.0 * $c2}]
    set ptat [expr {$k_over_q * log(8.0) * (2.0 * $n0 * $rho0 * $beta_rho * (1.0 - $beta * $T0) \
        + 2.0 * $rho0 * $n1 * (1.0 + $beta_rho * $T0))}]
    return [expr {$s * ($vbe2 + $ptat)}]
}
