# ==============================================================================
# size.tcl                 Sizing of the anti-series bandgap core
# ==============================================================================
# The core model solves the loop at each temperature with the fitted kit:
# VBE of each unit from the Meijer fits at the bracketing grid currents,
# shifted by n(T) VT ln(i/IE), the collector-substrate leakage of every unit,
# and resistors built from body and heads. Temperatures here are in C.

namespace eval bukref::size {
    namespace export *

    # Input offset of the offset step, V
    variable offset_step 1e-3
}

proc bukref::size::kelvin {temp} {
    return [expr {$temp + 273.15}]
}

# ------------------------------------------------------------------------------
# Kit laws
# ------------------------------------------------------------------------------

# Leakage of one unit, interpolated in log between grid temperatures
proc bukref::size::leakage {kit corner temp} {
    set temps [dict get $kit temps]
    set values [dict get $kit leakage $corner]
    if {$temp <= [lindex $temps 0]} {
        return [lindex $values 0]
    }
    if {$temp >= [lindex $temps end]} {
        return [lindex $values end]
    }
    set index [lsearch -sorted -increasing -real -bisect $temps $temp]
    set index [expr {min($index, [llength $temps] - 2)}]
    set t1 [lindex $temps $index]
    set t2 [lindex $temps $index+1]
    set l1 [lindex $values $index]
    set l2 [lindex $values $index+1]
    set weight [expr {double($temp - $t1) / ($t2 - $t1)}]
    return [expr {exp(log($l1) + $weight * (log($l2) - log($l1)))}]
}

# Resistance of count strips of one length, in ohm
proc bukref::size::resistance {kit type corner count length temp} {
    set strip [dict get $kit strip $type $corner]
    set delta [expr {$temp + 273.15 - [dict get $kit T0]}]
    dict with strip {}
    set body_now [expr {$body * (1.0 + $body_tc1 * $delta + $body_tc2 * $delta ** 2)}]
    set heads_now [expr {$heads * (1.0 + $heads_tc1 * $delta + $heads_tc2 * $delta ** 2)}]
    return [expr {$count * ($length * $body_now + $heads_now)}]
}

# Count and length of the strips of one resistor. Each strip is at most
# max_length long, and all strips of a resistor are equal.
proc bukref::size::strips {kit type corner value max_length} {
    set strip [dict get $kit strip $type $corner]
    set body [dict get $strip body]
    set heads [dict get $strip heads]
    if {$value <= $heads} {
        error [format "a %s resistor of %.1f ohm is shorter than its own contact heads (%.1f ohm)" \
            $type $value $heads]
    }
    set count [expr {max(1, int(ceil(($value - $heads) / $body / $max_length)))}]
    set length [expr {($value / $count - $heads) / $body}]
    return [list $count $length]
}

# Emitter current of a grid fit at a temperature
proc bukref::size::grid_emitter {kit corner current temp} {
    return [expr {$current - [leakage $kit $corner $temp]}]
}

# VBE of one fit at its own grid current
proc bukref::size::grid_vbe {kit corner current temp} {
    set fit [dict get $kit vbe $corner $current]
    dict with fit {}
    set T0 [dict get $kit T0]
    set T [kelvin $temp]
    set VT [expr {$bukref::kit::k_over_q * $T}]
    set ratio [expr {[grid_emitter $kit $corner $current $temp] \
        / [grid_emitter $kit $corner $current [expr {$T0 - 273.15}]]}]
    return [expr {$vg0 * (1.0 - $T / $T0) + $vbe0 * $T / $T0 - $eta * $VT * log($T / $T0) \
        + $c2 * ($T - $T0) ** 2 + $VT * log($ratio)}]
}

# VBE of a unit carrying the emitter current i. The two grid fits that
# bracket i are each shifted by n(T) VT ln(i/IE) and weighted in log i.
proc bukref::size::vbe {kit corner current temp} {
    if {$current <= 0} {
        error [format "a unit carries no forward current (%.3g A) at %g C" $current $temp]
    }
    set grid {}
    foreach key [dict keys [dict get $kit vbe $corner]] {
        if {$key ne "ptat"} {
            lappend grid $key
        }
    }
    set grid [lsort -real $grid]
    set low [lindex $grid 0]
    set high [lindex $grid 1]
    foreach candidate [lrange $grid 1 end] {
        set high $candidate
        if {$candidate >= $current} {
            break
        }
        set low $candidate
    }
    if {$current <= [lindex $grid 0]} {
        set low [lindex $grid 0]
        set high [lindex $grid 1]
    }

    set T [kelvin $temp]
    set VT [expr {$bukref::kit::k_over_q * $T}]
    set delta [expr {$T - [dict get $kit T0]}]
    set values {}
    foreach point [list $low $high] {
        set emission [dict get $kit emission $corner $point]
        set n [expr {[dict get $emission n0] + [dict get $emission n1] * $delta}]
        set emitter [grid_emitter $kit $corner $point $temp]
        lappend values [expr {[grid_vbe $kit $corner $point $temp] + $n * $VT * log($current / $emitter)}]
    }
    set weight [expr {log($current / $low) / log($high / $low)}]
    set weight [expr {min(1.0, max(0.0, $weight))}]
    return [expr {(1.0 - $weight) * [lindex $values 0] + $weight * [lindex $values 1]}]
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
# A design dict holds kit, M, types (R1, R2, top), hbt and res corners, and
# resistors, a dict of R1 R2 Ra Rs Rp, each {type count length}. Rb equals Ra.

proc bukref::size::value {design name temp} {
    set resistor [dict get $design resistors $name]
    lassign $resistor type count length
    return [resistance [dict get $design kit] $type [dict get $design res] $count $length $temp]
}

# Branch current I at a temperature: VBE1 + I R1 = VBE2 + I R2. The
# difference rises with I, from below zero where Q1 starves, so a secant
# search is kept inside a bracket and falls back to halving in log I.
proc bukref::size::core_current {design temp} {
    set kit [dict get $design kit]
    set hbt [dict get $design hbt]
    set m [dict get $design M]
    set leak [leakage $kit $hbt $temp]
    set r1 [value $design R1 $temp]
    set r2 [value $design R2 $temp]
    if {$r1 <= $r2} {
        error [format "R1 (%.1f ohm) does not exceed R2 (%.1f ohm) at %g C" $r1 $r2 $temp]
    }
    set low [expr {8.0 * $m * $leak * 1.000001 + 1e-15}]
    set high 1e-3
    set VT [expr {$bukref::kit::k_over_q * [kelvin $temp]}]
    set guess [expr {1.03 * $VT * log(8.0) / ($r1 - $r2)}]
    set guess [expr {min(0.5 * $high, max(2.0 * $low, $guess))}]

    set points {}
    foreach current [list $guess [expr {$guess * 1.001}]] {
        set difference [difference $kit $hbt $m $leak $r1 $r2 $current $temp]
        if {$difference > 0} {
            set high [expr {min($high, $current)}]
        } else {
            set low [expr {max($low, $current)}]
        }
        lappend points $current $difference
    }
    lassign $points x0 f0 x1 f1
    for {set step 0} {$step < 100} {incr step} {
        if {$f1 != $f0} {
            set x2 [expr {$x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}]
        } else {
            set x2 $low
        }
        if {$x2 <= $low || $x2 >= $high} {
            set x2 [expr {sqrt($low * $high)}]
        }
        set f2 [difference $kit $hbt $m $leak $r1 $r2 $x2 $temp]
        if {$f2 > 0} {
            set high $x2
        } else {
            set low $x2
        }
        if {$f2 == 0 || abs($x2 - $x1) < 1e-13 * $x2 || $high / $low < 1.0 + 1e-13} {
            return $x2
        }
        set x0 $x1
        set f0 $f1
        set x1 $x2
        set f1 $f2
    }
    error [format "the branch current did not converge at %g C" $temp]
}

# VBE1 + I R1 - VBE2 - I R2 at the branch current I
proc bukref::size::difference {kit hbt m leak r1 r2 current temp} {
    set vbe1 [vbe $kit $hbt [expr {$current / (8.0 * $m) - $leak}] $temp]
    set vbe2 [vbe $kit $hbt [expr {$current / $m - $leak}] $temp]
    return [expr {$vbe1 + $current * $r1 - $vbe2 - $current * $r2}]
}

# Operating point at a temperature
proc bukref::size::point {design temp} {
    set kit [dict get $design kit]
    set hbt [dict get $design hbt]
    set m [dict get $design M]
    set leak [leakage $kit $hbt $temp]
    set current [core_current $design $temp]
    set vbe1 [vbe $kit $hbt [expr {$current / (8.0 * $m) - $leak}] $temp]
    set vbe2 [vbe $kit $hbt [expr {$current / $m - $leak}] $temp]
    set top [expr {$vbe2 + $current * ([value $design R2 $temp] + [value $design Ra $temp])}]
    set rp_current [expr {$top / [value $design Rp $temp]}]
    set vref [expr {$top + [value $design Rs $temp] * (2.0 * $current + $rp_current)}]
    return [dict create vref $vref current $current vbe1 $vbe1 vbe2 $vbe2 top $top \
        rp_current $rp_current]
}

proc bukref::size::vref {design temp} {
    return [dict get [point $design $temp] vref]
}

# ------------------------------------------------------------------------------
# Solving the core
# ------------------------------------------------------------------------------
# For a virtual TC beta and a top resistance Rb, the rest follows: R = R1 - R2
# sets the core current at 27 C, r0 comes from equation (41), Rp carries the
# chosen Rp current and Rs sets VREF at 27 C. Newton's method then zeroes the
# curvature at T0 and makes VREF(TL) = VREF(TH), which is the first estimate.

proc bukref::size::build {base beta top} {
    set kit [dict get $base kit]
    set types [dict get $base types]
    set res [dict get $base res]
    set hbt [dict get $base hbt]
    set m [dict get $base M]
    set max_length [dict get $base max_length]
    set t0 [expr {[dict get $kit T0] - 273.15}]
    set current [dict get $base core_current]

    set beta1 [dict get $kit strip [dict get $types R1] $res body_tc1]
    set beta2 [dict get $kit strip [dict get $types R2] $res body_tc1]
    set r0 [bukref::theory::antiseries_ratio $beta1 $beta2 $beta]

    # R from the VBE difference at the chosen current
    set leak [leakage $kit $hbt $t0]
    set vbe1 [vbe $kit $hbt [expr {$current / (8.0 * $m) - $leak}] $t0]
    set vbe2 [vbe $kit $hbt [expr {$current / $m - $leak}] $t0]
    set virtual [expr {($vbe2 - $vbe1) / $current}]
    set r2 [expr {$virtual / ($r0 - 1.0)}]
    set r1 [expr {$r0 * $r2}]

    set node [expr {$vbe2 + $current * ($r2 + $top)}]
    set rp [expr {$node / [dict get $base rp_current]}]
    set rs [expr {([dict get $base vref_target] - $node) / ([dict get $base rp_current] + 2.0 * $current)}]
    if {$top <= 0 || $rs <= 0} {
        error [format "no top resistance gives %.3f V: Rb = %.0f ohm, Rs = %.0f ohm" \
            [dict get $base vref_target] $top $rs]
    }

    set resistors [dict create]
    foreach {name value type} [list R1 $r1 [dict get $types R1] R2 $r2 [dict get $types R2] \
            Ra $top [dict get $types top] Rs $rs [dict get $types top] Rp $rp [dict get $types top]] {
        lassign [strips $kit $type $res $value $max_length] count length
        dict set resistors $name [list $type $count $length]
    }
    set design [dict merge $base [dict create resistors $resistors beta $beta r0 $r0 top $top]]
    return $design
}

# Curvature at T0 and the difference of the ends
proc bukref::size::conditions {design} {
    set kit [dict get $design kit]
    set t0 [expr {[dict get $kit T0] - 273.15}]
    lassign [dict get $design temp_range] low high
    set step 5.0
    set curvature [expr {([vref $design [expr {$t0 + $step}]] - 2.0 * [vref $design $t0] \
        + [vref $design [expr {$t0 - $step}]]) / $step ** 2}]
    set ends [expr {[vref $design $low] - [vref $design $high]}]
    return [list $curvature $ends]
}

# First estimate of the virtual TC: the root of the whole-output curvature
# of the theory code, with the fit at the unit current of Q2, rho near 7 and
# the TC of the top resistor type. Of the roots whose ratio from equation (41)
# keeps R1 above R2, the one nearest zero is taken.
proc bukref::size::first_beta {base} {
    set kit [dict get $base kit]
    set types [dict get $base types]
    set res [dict get $base res]
    set hbt [dict get $base hbt]
    set unit [expr {[dict get $base core_current] / [dict get $base M]}]
    set nearest ""
    foreach current [dict keys [dict get $kit vbe $hbt]] {
        if {$current eq "ptat"} {
            continue
        }
        if {$nearest eq "" || abs(log($current / $unit)) < abs(log($nearest / $unit))} {
            set nearest $current
        }
    }
    set fit [dict get $kit vbe $hbt $nearest]
    set emission [dict get $kit emission $hbt $nearest]
    set model [dict create s 1.17 vg0 [dict get $fit vg0] vbe0 [dict get $fit vbe0] \
        eta [dict get $fit eta] c2 [dict get $fit c2] n0 [dict get $emission n0] \
        n1 [dict get $emission n1] beta_top [dict get $kit strip [dict get $types top] $res body_tc1] \
        rho0 7.0 T0 [dict get $kit T0]]
    set beta1 [dict get $kit strip [dict get $types R1] $res body_tc1]
    set beta2 [dict get $kit strip [dict get $types R2] $res body_tc1]

    set roots {}
    set previous ""
    for {set step -100} {$step <= 240} {incr step} {
        set beta [expr {$step * 50e-6}]
        set curvature [bukref::theory::vref_curvature [dict replace $model beta $beta]]
        if {$previous ne "" && ($curvature > 0) != ($previous > 0)} {
            set low [expr {$beta - 50e-6}]
            set high $beta
            for {set i 0} {$i < 50} {incr i} {
                set middle [expr {($low + $high) / 2.0}]
                set value [bukref::theory::vref_curvature [dict replace $model beta $middle]]
                if {($value > 0) == ($previous > 0)} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend roots [expr {($low + $high) / 2.0}]
        }
        set previous $curvature
    }
    set best [nearest_root $roots $beta1 $beta2]
    if {$best eq ""} {
        error [format "no virtual TC zeroes the curvature with R1 %s over R2 %s and R1 above R2" \
            [dict get $types R1] [dict get $types R2]]
    }
    return $best
}

# Of the roots whose ratio from equation (41) keeps R1 above R2, the one
# nearest zero, or "" when there is none
proc bukref::size::nearest_root {roots beta1 beta2} {
    set best ""
    foreach root $roots {
        if {[catch {bukref::theory::antiseries_ratio $beta1 $beta2 $root}]} {
            continue
        }
        if {$best eq "" || abs($root) < abs($best)} {
            set best $root
        }
    }
    return $best
}

proc bukref::size::solve {base} {
    set beta [first_beta $base]
    set top 9000.0
    set scales {1e-6 1.0}
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set design [build $base $beta $top]
        lassign [conditions $design] curvature ends
        if {abs($curvature) < 1e-10 && abs($ends) < 1e-7} {
            return $design
        }

        # Jacobian by finite difference
        lassign [conditions [build $base [expr {$beta + 1e-6}] $top]] c_beta e_beta
        lassign [conditions [build $base $beta [expr {$top + 10.0}]]] c_top e_top
        set a [expr {($c_beta - $curvature) / 1e-6}]
        set b [expr {($c_top - $curvature) / 10.0}]
        set c [expr {($e_beta - $ends) / 1e-6}]
        set d [expr {($e_top - $ends) / 10.0}]
        set determinant [expr {$a * $d - $b * $c}]
        if {$determinant == 0} {
            error "the sizing cannot move the curvature and the ends apart"
        }
        set step_beta [expr {-($d * $curvature - $b * $ends) / $determinant}]
        set step_top [expr {-(-$c * $curvature + $a * $ends) / $determinant}]

        # Damped steps keep Rb positive and beta in reach
        set limit_beta 500e-6
        set step_beta [expr {max(-$limit_beta, min($limit_beta, $step_beta))}]
        set step_top [expr {max(-0.5 * $top, min($top, $step_top))}]
        set beta [expr {$beta + $step_beta}]
        set top [expr {$top + $step_top}]
    }
    error "the sizing did not converge in 40 steps"
}

# ------------------------------------------------------------------------------
# Box optimum
# ------------------------------------------------------------------------------
# The leakage of the Q1 group lifts VREF at the hot end, so the solution with
# no curvature at T0 is only the seed. From it the virtual TC and the top
# resistance move together. Each step takes VREF at every grid temperature as
# linear in both, finds the least spread of that linear sweep inside a trust
# region, and is kept only where the spread of the model itself shrinks. VREF
# at T0 stays at its target, so the least spread is the least box TC.

proc bukref::size::sweep {design temps} {
    set values {}
    foreach temp $temps {
        lappend values [vref $design $temp]
    }
    return $values
}

proc bukref::size::spread {values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Spread of the linear sweep values + first * x + second * y
proc bukref::size::linear_spread {values first second x y} {
    set moved {}
    foreach value $values a $first b $second {
        lappend moved [expr {$value + $a * $x + $b * $y}]
    }
    return [spread $moved]
}

# Least of a convex function on low to high by golden section, the ends
# included. Returns the place and the value.
proc bukref::size::golden {function low high steps} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    for {set step 0} {$step < $steps} {incr step} {
        if {$fc <= $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    set best [list $c $fc]
    foreach place [list $d $low $high] {
        set value [{*}$function $place]
        if {$value < [lindex $best 1]} {
            set best [list $place $value]
        }
    }
    return $best
}

# Least linear spread for steps x from -below to above and y within its
# radius. Returns both steps and the spread.
proc bukref::size::linear_step {values first second below above radius_y} {
    set inner [list apply {{values first second radius_y x} {
        set line [list apply {{values first second x y} {
            bukref::size::linear_spread $values $first $second $x $y
        }} $values $first $second $x]
        return [lindex [bukref::size::golden $line [expr {-$radius_y}] $radius_y 30] 1]
    }} $values $first $second $radius_y]
    lassign [golden $inner [expr {-$below}] $above 30] x
    set line [list apply {{values first second x y} {
        bukref::size::linear_spread $values $first $second $x $y
    }} $values $first $second $x]
    lassign [golden $line [expr {-$radius_y}] $radius_y 30] y spread
    return [list $x $y $spread]
}

# Slopes of the sweep with one parameter, forward where the design can be
# built there and backward where it cannot
proc bukref::size::slopes {base beta top values temps name step} {
    foreach sign {1.0 -1.0} {
        set moved_beta [expr {$name eq "beta" ? $beta + $sign * $step : $beta}]
        set moved_top [expr {$name eq "top" ? $top + $sign * $step : $top}]
        if {[catch {sweep [build $base $moved_beta $moved_top] $temps} moved]} {
            continue
        }
        set slopes {}
        foreach after $moved value $values {
            lappend slopes [expr {$sign * ($after - $value) / $step}]
        }
        return $slopes
    }
    error [format "no design can be built next to beta = %.3f ppm/K and Rb = %.1f ohm" \
        [expr {$beta * 1e6}] $top]
}

# Highest virtual TC that keeps R2 to one strip of at least the shortest
# length: R = R1 - R2 is fixed by the core current, so R2 = R / (r0 - 1)
proc bukref::size::beta_limit {seed} {
    set kit [dict get $seed kit]
    set types [dict get $seed types]
    set res [dict get $seed res]
    set t0 [expr {[dict get $kit T0] - 273.15}]
    set strip [dict get $kit strip [dict get $types R2] $res]
    set shortest [expr {[dict get $seed min_length] * [dict get $strip body] + [dict get $strip heads]}]
    set r0_max [expr {1.0 + ([value $seed R1 $t0] - [value $seed R2 $t0]) / $shortest}]
    set beta1 [dict get $kit strip [dict get $types R1] $res body_tc1]
    set beta2 [dict get $kit strip [dict get $types R2] $res body_tc1]
    return [expr {($r0_max * $beta1 - $beta2) / ($r0_max - 1.0)}]
}

proc bukref::size::optimum {base seed temps} {
    set beta [dict get $seed beta]
    set top [dict get $seed top]
    set design $seed
    set values [sweep $design $temps]
    set spread [spread $values]
    set beta_max [expr {max($beta, [beta_limit $seed])}]
    set radius_beta 20e-6
    set radius_top [expr {0.02 * $top}]
    set moved 1
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        if {$moved} {
            set slopes_beta [slopes $base $beta $top $values $temps beta 0.2e-6]
            set slopes_top [slopes $base $beta $top $values $temps top [expr {1e-4 * $top}]]
        }
        set reach [expr {min($radius_beta, $beta_max - $beta)}]
        lassign [linear_step $values $slopes_beta $slopes_top $radius_beta $reach $radius_top] \
            move_beta move_top predicted
        set promised [expr {$spread - $predicted}]
        if {$promised < 1e-10} {
            return $design
        }

        # A step to a design that cannot be built is refused like one that
        # does not shrink the spread
        if {[catch {
            set trial [build $base [expr {$beta + $move_beta}] [expr {$top + $move_top}]]
            set trial_values [sweep $trial $temps]
        }]} {
            set trial_values ""
        }
        set moved [expr {$trial_values ne "" && [spread $trial_values] < $spread}]
        if {$moved} {
            set gained [expr {$spread - [spread $trial_values]}]
            set beta [expr {$beta + $move_beta}]
            set top [expr {$top + $move_top}]
            set design $trial
            set values $trial_values
            set spread [spread $values]
            if {$gained > 0.5 * $promised} {
                set radius_beta [expr {min(200e-6, 2.0 * $radius_beta)}]
                set radius_top [expr {min(0.25 * $top, 2.0 * $radius_top)}]
            }
        } else {
            set radius_beta [expr {0.25 * $radius_beta}]
            set radius_top [expr {0.25 * $radius_top}]
        }
        if {$radius_beta < 1e-9} {
            return $design
        }
    }
    error "the box optimum did not converge in 60 steps"
}

# ------------------------------------------------------------------------------
# Simulation of the sized core
# ------------------------------------------------------------------------------
# Characterisation decks: the kit's npn13G2 units and resistor strips, an
# ideal op-amp with a source Vos in series with its non-inverting input, and
# a start-up current into B that fades out above 0.5 V on VREF, so the DC
# sweep cannot rest in the zero-current state.

proc bukref::size::core_netlist {design} {
    set m [dict get $design M]
    set lines {}
    lappend lines ".lib cornerHBT.lib hbt_[dict get $design hbt]"
    lappend lines ".lib cornerRES.lib res_[dict get $design res]"
    lappend lines ""

    # npn groups, every unit its own instance
    for {set unit 1} {$unit <= 8 * $m} {incr unit} {
        lappend lines "XQ1_$unit e1 e1 0 0 npn13G2 Nx=1"
    }
    for {set unit 1} {$unit <= $m} {incr unit} {
        lappend lines "XQ2_$unit e2 e2 0 0 npn13G2 Nx=1"
    }

    # Resistors as chains of strips
    set ends {R1 {a e1} R2 {b e2} Ra {t a} Rb {t b} Rs {top t} Rp {t 0}}
    dict for {name nodes} $ends {
        set key [expr {$name eq "Rb" ? "Ra" : $name}]
        lassign [dict get $design resistors $key] type count length
        set width [dict get $design kit strip $type [dict get $design res] width]
        lassign $nodes from to
        for {set strip 1} {$strip <= $count} {incr strip} {
            set left [expr {$strip == 1 ? $from : "${name}_[expr {$strip - 1}]"}]
            set right [expr {$strip == $count ? $to : "${name}_$strip"}]
            lappend lines [format "X%s_%d %s %s 0 %s w=%gu l=%.3fu b=0" \
                $name $strip $left $right $type $width $length]
        }
    }

    lappend lines ""
    lappend lines "Eamp vref 0 bo a 1e6"
    lappend lines "Vos bo b 0"
    lappend lines "Vsupply vref top 0"
    lappend lines "Bstart 0 b I = 1u * (1 - tanh((v(vref) - 0.5) / 0.05)) / 2"
    return $lines
}

proc bukref::size::deck_head {design title} {
    return [list "* $title, hbt_[dict get $design hbt], res_[dict get $design res]" \
        "* Generated by `bin/bukref size`. Do not edit." ""]
}

proc bukref::size::control {analysis table vectors} {
    return [list "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=12" $analysis "wrdata $table $vectors" ".endc" ".end"]
}

# VREF over the range with no offset
proc bukref::size::core_deck {design temp_range table} {
    lassign $temp_range low high
    set lines [concat [deck_head $design "Sized bandgap core with an ideal op-amp"] \
        [core_netlist $design] \
        [control "dc temp $low $high $bukref::kit::temp_step" $table {v(vref) v(e1) v(e2) i(vsupply)}]]
    return "[join $lines \n]\n"
}

# Voltages of the core's nets VREF, T, A, B, E1 and E2 in the model
proc bukref::size::nets {design temp} {
    set point [point $design $temp]
    dict with point {}
    return [dict create VREF $vref T $top \
        A [expr {$vbe1 + $current * [value $design R1 $temp]}] \
        B [expr {$vbe2 + $current * [value $design R2 $temp]}] \
        E1 $vbe1 E2 $vbe2]
}

# VREF at one temperature with 0 and 1 mV of input offset. The ideal op-amp
# also holds a state with VREF below zero, so the operating point is started
# from the model's own.
proc bukref::size::offset_deck {design temp table} {
    set nodeset ".nodeset"
    dict for {node voltage} [nets $design $temp] {
        append nodeset [format " v(%s)=%.6f" [string tolower $node] $voltage]
    }
    set lines [concat [deck_head $design "Offset step of the sized core with an ideal op-amp"] \
        [core_netlist $design] [list ".temp [format %g $temp]" $nodeset] \
        [control "dc Vos 0 $bukref::size::offset_step $bukref::size::offset_step" $table {v(vref)}]]
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# rows: {corner temp r1 r2} ...
proc bukref::size::check_resistors {rows} {
    foreach row $rows {
        lassign $row corner temp r1 r2
        if {$r1 <= $r2} {
            error [format "rule R1 > R2 is broken: R1 = %.2f ohm, R2 = %.2f ohm at %g C, res_%s" \
                $r1 $r2 $temp $corner]
        }
    }
}

# rows: {corner temp vbe1 vbe2} ...
proc bukref::size::check_junctions {rows limit} {
    foreach row $rows {
        lassign $row corner temp vbe1 vbe2
        foreach name {Q1 Q2} value [list $vbe1 $vbe2] {
            if {$value > $limit} {
                error [format "rule npn junction at most %g V is broken: VBE of %s = %.4f V at %g C, %s" \
                    $limit $name $value $temp $corner]
            }
        }
    }
}

# Every corner pair and temperature of the range, for both rules
proc bukref::size::rules {design temps} {
    set resistor_rows {}
    foreach res $bukref::kit::res_corners {
        set corner_design [dict replace $design res $res]
        foreach temp $temps {
            lappend resistor_rows [list $res $temp [value $corner_design R1 $temp] \
                [value $corner_design R2 $temp]]
        }
    }
    check_resistors $resistor_rows

    set junction_rows {}
    foreach hbt $bukref::kit::hbt_corners {
        foreach res $bukref::kit::res_corners {
            set corner_design [dict replace $design hbt $hbt res $res]
            foreach temp $temps {
                set point [point $corner_design $temp]
                lappend junction_rows [list "hbt_$hbt res_$res" $temp \
                    [dict get $point vbe1] [dict get $point vbe2]]
            }
        }
    }
    check_junctions $junction_rows 1.2
}

# Below about 4.4 uA in Rp, 2I Rs alone is more PTAT than VREF can hold, and
# no zero-TC solution exists
proc bukref::size::check_rp_current {current} {
    if {$current < 4.4e-6} {
        error [format "the Rp current of %.3g uA is below 4.4 uA, where no zero-TC sizing exists" \
            [expr {$current * 1e6}]]
    }
}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
# Area errors d1 (mean of the 8M units of Q1) and d2 (the M units of Q2) move
# VREF by s VT [(rho + 1/ln 8) d1 - (rho + 1/ln 8 + 1) d2], a PTAT error, so
# its TC in ppm/C is the error over T0 VREF. An op-amp input offset is gained
# by 1/beta, and the resistor ratios take a fixed allowance on VREF.

proc bukref::size::sigma {s rho m T0 vref inverse_beta opamp resistor} {
    set sigma_area $bukref::kit::npn_area_sigma
    set VT [expr {$bukref::kit::k_over_q * $T0}]
    set gain1 [expr {$rho + 1.0 / log(8.0)}]
    set gain2 [expr {$gain1 + 1.0}]
    set sigma1 [expr {$sigma_area / sqrt(8.0 * $m)}]
    set sigma2 [expr {$sigma_area / sqrt($m)}]
    set npn [expr {$s * $VT * sqrt(($gain1 * $sigma1) ** 2 + ($gain2 * $sigma2) ** 2)}]
    set amp [expr {$inverse_beta * $opamp}]
    return [dict create npn $npn opamp $amp resistor $resistor \
        vref [expr {sqrt($npn ** 2 + $amp ** 2 + $resistor ** 2)}] \
        tc [expr {1e6 * $npn / ($T0 * $vref)}]]
}

# Input-referred sigma of the op-amp that the sigma(VREF) target leaves once
# the npn areas and the resistor ratios have taken their share
proc bukref::size::opamp_budget {target npn resistor inverse_beta} {
    foreach {name value} [list target $target npn $npn resistor $resistor 1/beta $inverse_beta] {
        if {![string is double -strict $value] || $value < 0} {
            error "the $name of the sigma(VREF) budget is '$value', not a number of at least zero"
        }
    }
    if {$inverse_beta == 0} {
        error "the sigma(VREF) budget needs 1/beta above zero"
    }
    set left [expr {$target ** 2 - $npn ** 2 - $resistor ** 2}]
    if {$left <= 0} {
        error [format "the sigma(VREF) target of %.3f mV leaves nothing for the op-amp: the npn areas take %.3f mV and the resistor ratios %.3f mV" \
            [expr {$target * 1e3}] [expr {$npn * 1e3}] [expr {$resistor * 1e3}]]
    }
    return [expr {sqrt($left) / $inverse_beta}]
}

# s and rho of a design at T0
proc bukref::size::scale {design} {
    set t0 [expr {[dict get $design kit T0] - 273.15}]
    set r1 [value $design R1 $t0]
    set r2 [value $design R2 $t0]
    set rb [value $design Ra $t0]
    set rs [value $design Rs $t0]
    set rp [value $design Rp $t0]
    set s [expr {1.0 + $rs / $rp}]
    set rho [expr {($s * ($r2 + $rb) + 2.0 * $rs) / ($s * ($r1 - $r2))}]
    return [list $s $rho]
}

# Areas of each input pair device and each load mirror device, in um2, for
# an input offset sigma. The pair and the load have equal areas, and the
# load is referred to the input by the ratio of overdrives.
proc bukref::size::opamp_area {offset overdrive_pair overdrive_load} {
    set pair [expr {$bukref::kit::pmos_delvto ** 2 + (0.5 * $overdrive_pair * $bukref::kit::pmos_factuo) ** 2}]
    set load [expr {$bukref::kit::nmos_delvto ** 2 + (0.5 * $overdrive_load * $bukref::kit::nmos_factuo) ** 2}]
    set ratio [expr {double($overdrive_pair) / $overdrive_load}]
    return [expr {2.0 * ($pair + $ratio ** 2 * $load) / $offset ** 2}]
}

# ------------------------------------------------------------------------------
# Loop factor
# ------------------------------------------------------------------------------
# The op-amp sees VB - VA. From VREF, Rs feeds T, which Rp and both branches
# load. Each branch divides T over its top resistor and the resistor below it
# in series with the small-signal resistance of its npn group. beta is the
# fall of VB - VA per volt on VREF, positive when the loop is negative.

proc bukref::size::loop_network {rs rp ra r1 group1 rb r2 group2} {
    set branch_a [expr {double($ra + $r1 + $group1)}]
    set branch_b [expr {double($rb + $r2 + $group2)}]
    set load [expr {1.0 / (1.0 / $rp + 1.0 / $branch_a + 1.0 / $branch_b)}]
    set divider [expr {$load / ($rs + $load)}]
    set beta [expr {$divider * (($r1 + $group1) / $branch_a - ($r2 + $group2) / $branch_b)}]
    if {$beta <= 0} {
        error [format "the loop through the core is not negative: beta = %.4f" $beta]
    }
    return $beta
}

# Slope of the model's VBE with the current of a group of units
proc bukref::size::group_resistance {kit corner units leak current temp} {
    set step [expr {1e-4 * $current}]
    set high [vbe $kit $corner [expr {($current + $step) / $units - $leak}] $temp]
    set low [vbe $kit $corner [expr {($current - $step) / $units - $leak}] $temp]
    return [expr {($high - $low) / (2.0 * $step)}]
}

proc bukref::size::loop_factor {design temp} {
    set kit [dict get $design kit]
    set hbt [dict get $design hbt]
    set m [dict get $design M]
    set leak [leakage $kit $hbt $temp]
    set current [core_current $design $temp]
    set group1 [group_resistance $kit $hbt [expr {8.0 * $m}] $leak $current $temp]
    set group2 [group_resistance $kit $hbt $m $leak $current $temp]
    set top [value $design Ra $temp]
    return [loop_network [value $design Rs $temp] [value $design Rp $temp] \
        $top [value $design R1 $temp] $group1 $top [value $design R2 $temp] $group2]
}

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------
# rows: {corner temp demand current} ..., where the demand is the 2I + Ip
# that VREF sources and I the branch current. The load tracks I, so its ratio
# to I is set where the demand per I is largest, times the margin. Returns
# the ratio and the corner and temperature that set it.

proc bukref::size::load_ratio {rows margin} {
    set best ""
    foreach row $rows {
        if {[llength $row] != 4} {
            error "an output-stage row must hold corner, temperature, demand and current, got '$row'"
        }
        lassign $row corner temp demand current
        foreach value [list $temp $demand $current] {
            if {![string is double -strict $value]} {
                error "an output-stage row holds '$value', which is not a number"
            }
        }
        if {$current <= 0 || $demand <= 0} {
            error [format "an output-stage row at %g C, %s has no current" $temp $corner]
        }
        set ratio [expr {double($demand) / $current}]
        if {$best eq "" || $ratio > [lindex $best 0]} {
            set best [list $ratio $corner $temp]
        }
    }
    if {$best eq ""} {
        error "no operating point to set the output-stage load from"
    }
    lset best 0 [expr {$margin * [lindex $best 0]}]
    return $best
}

# ------------------------------------------------------------------------------
# Choice of M
# ------------------------------------------------------------------------------
# candidates: {M bow sigma_tc} ... The margin of each is the bow plus count
# sigma of TC. The least M whose margin meets the limit is chosen, because
# a larger M costs area and starves each unit further against its leakage.

proc bukref::size::choose_m {candidates count limit} {
    set best ""
    foreach candidate $candidates {
        lassign $candidate m bow sigma_tc
        set margin [expr {$bow + $count * $sigma_tc}]
        if {$margin <= $limit && ($best eq "" || $m < $best)} {
            set best $m
        }
    }
    if {$best eq ""} {
        error [format "no M meets the bow plus %g sigma of TC at %g ppm/C" $count $limit]
    }
    return $best
}

# M with a tile grid no longer than 1.5 times its height
proc bukref::size::m_candidates {low high} {
    set candidates {}
    for {set m $low} {$m <= $high} {incr m} {
        lassign [bukref::qarray::tile_grid $m] rows columns
        if {$columns <= 1.5 * $rows} {
            lappend candidates $m
        }
    }
    return $candidates
}

# Value of a sweep at a temperature, by linear interpolation
proc bukref::size::interpolate {temps values temp} {
    foreach low [lrange $temps 0 end-1] high [lrange $temps 1 end] \
            first [lrange $values 0 end-1] second [lrange $values 1 end] {
        if {$low <= $temp && $temp <= $high} {
            return [expr {$first + ($second - $first) * double($temp - $low) / ($high - $low)}]
        }
    }
    error "$temp C lies outside the sweep from [lindex $temps 0] to [lindex $temps end] C"
}

# Box TC of a design over the range, in ppm/C
proc bukref::size::box {design temps} {
    set values {}
    foreach temp $temps {
        lappend values [vref $design $temp]
    }
    set t0 [expr {[dict get $design kit T0] - 273.15}]
    return [bukref::theory::box_tc $temps $values [vref $design $t0]]
}

# ------------------------------------------------------------------------------
# Sizing step
# ------------------------------------------------------------------------------

proc bukref::size::require {spec spec_path names} {
    foreach name $names {
        if {![dict exists $spec $name]} {
            error "$spec_path: $name is not set"
        }
        foreach value [dict get $spec $name] {
            if {$name ne "resistor_types" && ![string is double -strict $value]} {
                error "$spec_path: $name holds '$value', which is not a number"
            }
        }
    }
}

proc bukref::size::run {spec spec_path kit_path build command} {
    require $spec $spec_path {vref_target core_current rp_current strip_length strip_minimum tc_limit
        sigma_count vref_sigma resistor_sigma overdrive output_margin opamp_current M_range
        temp_range}
    if {![dict exists $spec resistor_types]} {
        error "$spec_path: resistor_types is not set"
    }
    set types [dict get $spec resistor_types]
    foreach role {R1 R2 top} {
        if {![dict exists $types $role]} {
            error "$spec_path: resistor_types names no type for $role"
        }
        if {[dict get $types $role] ni {rsil rppd rhigh}} {
            error "$spec_path: '[dict get $types $role]' for $role is not rsil, rppd or rhigh"
        }
    }
    check_rp_current [dict get $spec rp_current]
    set kit [bukref::kit::read $kit_path]
    set temps [bukref::kit::temperatures [dict get $spec temp_range]]
    set T0 [dict get $kit T0]
    set t0 [expr {$T0 - 273.15}]

    set base [dict create kit $kit types $types hbt typ res typ \
        max_length [dict get $spec strip_length] \
        min_length [dict get $spec strip_minimum] \
        core_current [dict get $spec core_current] \
        rp_current [dict get $spec rp_current] \
        vref_target [dict get $spec vref_target] \
        temp_range [dict get $spec temp_range]]

    # Every candidate M, sized for the least box TC and scored
    set scores {}
    set candidates {}
    set designs [dict create]
    set seeds [dict create]
    foreach m [m_candidates {*}[dict get $spec M_range]] {
        set sized [dict replace $base M $m]
        set seed [solve $sized]
        set design [optimum $sized $seed $temps]
        dict set seeds $m $seed
        dict set designs $m $design
        lassign [scale $design] s rho
        set bow [box $design $temps]
        set npn [sigma $s $rho $m $T0 [vref $design $t0] 0.0 0.0 0.0]
        lappend candidates [list $m $bow [dict get $npn tc]]
        lappend scores [list $m $bow [dict get $npn tc] [dict get $npn npn] \
            [dict get $seed beta] [box $seed $temps] [dict get $design beta] [dict get $design top]]
    }
    set m [choose_m $candidates [dict get $spec sigma_count] [dict get $spec tc_limit]]
    set design [dict get $designs $m]
    set seed [dict get $seeds $m]
    rules $design $temps

    # Mismatch budget
    lassign [scale $design] s rho
    set beta_loop [loop_factor $design $t0]
    set inverse_beta [expr {1.0 / $beta_loop}]
    set vref_t0 [vref $design $t0]
    set npn [dict get [sigma $s $rho $m $T0 $vref_t0 0.0 0.0 0.0] npn]
    set opamp [opamp_budget [dict get $spec vref_sigma] $npn [dict get $spec resistor_sigma] $inverse_beta]
    set sigma [sigma $s $rho $m $T0 $vref_t0 $inverse_beta $opamp [dict get $spec resistor_sigma]]
    set area [opamp_area $opamp {*}[dict get $spec overdrive]]

    # Corners, output stage and supply current
    set bow [box $design $temps]
    set corner_boxes {}
    set output 0.0
    set load_rows {}
    foreach hbt $bukref::kit::hbt_corners {
        foreach res $bukref::kit::res_corners {
            set corner_design [dict replace $design hbt $hbt res $res]
            lappend corner_boxes $hbt $res [box $corner_design $temps] [vref $corner_design $t0]
            foreach temp $temps {
                set point [point $corner_design $temp]
                set demand [expr {2.0 * [dict get $point current] + [dict get $point rp_current]}]
                set output [expr {max($output, $demand)}]
                lappend load_rows [list "hbt $hbt, res $res" $temp $demand [dict get $point current]]
            }
        }
    }
    lassign [load_ratio $load_rows [dict get $spec output_margin]] ratio ratio_corner ratio_temp
    set hot [lindex $temps end]
    set fast_current [core_current [dict replace $design hbt bcs res bcs] $hot]
    set idd [expr {$ratio * $fast_current + [dict get $spec opamp_current]}]
    set virtual_tc [expr {1e6 * (([value $design R1 [expr {$t0 + 0.5}]] - [value $design R2 [expr {$t0 + 0.5}]]) \
        - ([value $design R1 [expr {$t0 - 0.5}]] - [value $design R2 [expr {$t0 - 0.5}]])) \
        / ([value $design R1 $t0] - [value $design R2 $t0])}]

    # Simulation of the sized core at typical
    set folder [file join $build sim]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder core.sp]
    set offset_deck [file join $folder offset.sp]
    bukref::spec::write_file $deck [core_deck $design [dict get $spec temp_range] core.txt]
    bukref::spec::write_file $offset_deck [offset_deck $design $t0 offset.txt]
    bukref::ngspice::run [list $deck $offset_deck] \
        [dict get [bukref::kit::paths [dict get $spec kit]] spiceinit]
    set table [bukref::ngspice::read_table [file join $folder core.txt] \
        {v(vref) v(e1) v(e2) i(vsupply)} $temps]
    set predicted {}
    set currents {}
    set worst 0.0
    set worst_temp ""
    foreach temp $temps simulated [dict get $table v(vref)] supplied [dict get $table i(vsupply)] {
        set point [point $design $temp]
        set model [dict get $point vref]
        lappend predicted $temp $model $simulated
        lappend currents $temp [expr {2.0 * [dict get $point current] + [dict get $point rp_current]}] $supplied
        if {abs($model - $simulated) > $worst} {
            set worst [expr {abs($model - $simulated)}]
            set worst_temp $temp
        }
    }
    set current_error 0.0
    foreach {temp model supplied} $currents {
        set current_error [expr {max($current_error, abs($model - $supplied) / $supplied)}]
    }
    variable offset_step
    set steps [dict get [bukref::ngspice::read_table [file join $folder offset.txt] {v(vref)} \
        [list 0.0 $offset_step]] v(vref)]
    set inverse_beta_sim [expr {([lindex $steps 1] - [lindex $steps 0]) / $offset_step}]
    set offset_start [list $t0 $vref_t0 [lindex $steps 0]]

    set values [dict create m $m s $s rho $rho sigma $sigma bow $bow corner_boxes $corner_boxes \
        current_error $current_error \
        output [expr {[dict get $spec output_margin] * $output}] output_need $output area $area \
        virtual_tc $virtual_tc predicted $predicted worst $worst worst_temp $worst_temp \
        scores $scores seed $seed seed_bow [box $seed $temps] \
        inverse_beta $inverse_beta inverse_beta_sim $inverse_beta_sim opamp $opamp \
        load_ratio $ratio load_corner $ratio_corner load_temp $ratio_temp \
        fast_current $fast_current idd $idd hot $hot]

    # The result is written only once the model holds against the simulation
    check_model $predicted 1e-3 [file join $folder core.txt]
    check_current $currents 0.01 [file join $folder core.txt]
    check_model $offset_start 1e-3 [file join $folder offset.txt]
    check_offset $inverse_beta $inverse_beta_sim 0.05 [file join $folder offset.txt]
    set out [file join $build bandgap.tcl]
    bukref::spec::write_file $out [result_file $design $spec $values $command]
    return [dict merge $values [dict create design $design out $out]]
}

# Stops where the offset step of the simulation moves VREF further than the
# relative limit from 1/beta of the network solve
proc bukref::size::check_offset {inverse_beta simulated limit path} {
    foreach value [list $inverse_beta $simulated] {
        if {![string is double -strict $value]} {
            error "$path: the offset gain '$value' is not a number"
        }
    }
    if {$inverse_beta <= 0} {
        error [format "%s: 1/beta of the network solve is %g, not above zero" $path $inverse_beta]
    }
    set deviation [expr {($simulated - $inverse_beta) / $inverse_beta}]
    if {abs($deviation) > $limit} {
        error [format "%s: the offset step moves VREF %.3f times the offset, %+.2f %% from 1/beta = %.3f, beyond %g %%" \
            $path $simulated [expr {100.0 * $deviation}] $inverse_beta [expr {100.0 * $limit}]]
    }
}

# currents: temp model simulated ... of the current that VREF sources.
# Stops where the two differ by more than the relative limit.
proc bukref::size::check_current {currents limit path} {
    foreach {temp model simulated} $currents {
        if {abs($model - $simulated) > $limit * abs($simulated)} {
            error [format "%s: the model misses the simulated output current by %.2f %% at %g C, above %g %%" \
                $path [expr {100.0 * abs($model - $simulated) / abs($simulated)}] $temp [expr {$limit * 100}]]
        }
    }
}

# predicted: temp model simulated ... Stops where the two differ by more
# than the limit.
proc bukref::size::check_model {predicted limit path} {
    foreach {temp model simulated} $predicted {
        if {abs($model - $simulated) > $limit} {
            error [format "%s: the model misses the simulated core by %.4f mV at %g C, above %g mV" \
                $path [expr {abs($model - $simulated) * 1e3}] $temp [expr {$limit * 1e3}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------------------

proc bukref::size::result_file {design spec values command} {
    set rule "# [string repeat - 78]"
    set lines {}
    lappend lines "# [string repeat = 78]"
    lappend lines [format "# %-24s %s" bandgap.tcl "Sized values of the bandgap core"]
    lappend lines "# [string repeat = 78]"
    lappend lines "# Generated by `$command`. Do not edit."
    lappend lines ""
    dict with values {}
    set T0 [dict get $design kit T0]
    set t0 [expr {$T0 - 273.15}]

    lappend lines $rule
    lappend lines "# Core"
    lappend lines $rule
    lappend lines "# The virtual TC and the top resistance give the least typical box TC. The"
    lappend lines "# first estimate, with no curvature at 27 C and VREF equal at the ends, is"
    lappend lines "# beta_first."
    lappend lines ""
    lappend lines [format "set %-18s %d" M $m]
    lappend lines [format "set %-18s {%s}" resistor_types [dict get $design types]]
    lappend lines [format "set %-18s %.4e  ;# A per branch at 27 C" core_current [dict get $design core_current]]
    lappend lines [format "set %-18s %.4e  ;# A at 27 C" rp_current [dict get $design rp_current]]
    lappend lines [format "set %-18s %.3f  ;# ppm/K, virtual TC set through equation (41)" beta \
        [expr {[dict get $design beta] * 1e6}]]
    lappend lines [format "set %-18s %.3f  ;# ppm/K" beta_first [expr {[dict get $seed beta] * 1e6}]]
    lappend lines [format "set %-18s %.3f  ;# ppm/K, of R1(T) - R2(T) with contact heads" virtual_tc $virtual_tc]
    lappend lines [format "set %-18s %.5f" r0 [dict get $design r0]]
    lappend lines [format "set %-18s %.5f" s $s]
    lappend lines [format "set %-18s %.5f" rho $rho]
    lappend lines [format "set %-18s %.4f  ;# offset gain 1/beta, network solve at 27 C" inverse_beta $inverse_beta]
    lappend lines [format "set %-18s %.4f  ;# VREF step per input offset step, ngspice at 27 C" inverse_beta_sim \
        $inverse_beta_sim]
    lappend lines [format "set %-18s %.4e  ;# A, %.2f times the most that 2I + Ip reaches" output_current \
        $output [dict get $spec output_margin]]
    lappend lines [format "set %-18s %.4f  ;# output-stage load over I, set at %g C, %s" load_ratio \
        $load_ratio $load_temp $load_corner]

    # Nets of the core at 27 C, a first guess for the benches' operating points
    set words {}
    dict for {net volts} [nets $design $t0] {
        lappend words $net [format %.4f $volts]
    }
    lappend lines [format "set %-18s {%s}  ;# V, model at 27 C" core_nets $words]
    lappend lines ""

    lappend lines $rule
    lappend lines "# Resistors"
    lappend lines $rule
    lappend lines "# Each resistor is count strips in series, of one width and length. Rb equals Ra."
    lappend lines ""
    lappend lines [format "#        %-4s %-6s %5s %9s %8s %12s" name type count length_um width_um value_ohm]
    foreach name {R1 R2 Ra Rs Rp} {
        lassign [dict get $design resistors $name] type count length
        set width [dict get $design kit strip $type [dict get $design res] width]
        lappend lines [format "resistor %-4s %-6s %5d %9.3f %8.2f %12.2f" \
            $name $type $count $length $width [value $design $name $t0]]
    }
    lappend lines ""

    lappend lines $rule
    lappend lines "# Op-amp devices"
    lappend lines $rule
    lappend lines [format "# Areas for the input offset sigma that the sigma(VREF) target of %.2f mV leaves," \
        [expr {[dict get $spec vref_sigma] * 1e3}]]
    lappend lines [format "# with overdrives of %s V." [join [dict get $spec overdrive] " and "]]
    lappend lines ""
    lappend lines [format "set %-18s %.4e  ;# V" sigma_opamp_input $opamp]
    lappend lines [format "set %-18s %.1f  ;# um2, each sg13_hv_pmos of the input pair" pair_area $area]
    lappend lines [format "set %-18s %.1f  ;# um2, each sg13_hv_nmos of the load mirror" load_area $area]
    lappend lines ""

    lappend lines $rule
    lappend lines "# Predictions"
    lappend lines $rule
    lappend lines "# Box TCs in ppm/C. sigma_tc holds the npn area mismatch only. idd_fast_hot is"
    lappend lines [format "# load_ratio times I at hbt bcs, res bcs and %g C plus %.1f uA for the first" \
        $hot [expr {[dict get $spec opamp_current] * 1e6}]]
    lappend lines "# stage and the bias."
    lappend lines ""
    lappend lines [format "set %-18s %.3f" box_tc_typ $bow]
    lappend lines [format "set %-18s %.3f  ;# at beta_first" box_tc_first $seed_bow]
    lappend lines [format "set %-18s %.4e  ;# V" sigma_vref [dict get $sigma vref]]
    lappend lines [format "set %-18s %.4e  ;# V" sigma_vref_npn [dict get $sigma npn]]
    lappend lines [format "set %-18s %.4e  ;# V, sigma_opamp_input times inverse_beta" sigma_vref_amp \
        [dict get $sigma opamp]]
    lappend lines [format "set %-18s %.4e  ;# V, resistor ratios" sigma_vref_res [dict get $sigma resistor]]
    lappend lines [format "set %-18s %.3f" sigma_tc [dict get $sigma tc]]
    lappend lines [format "set %-18s %.3f  ;# box TC plus %g sigma of TC" margin_tc \
        [expr {$bow + [dict get $spec sigma_count] * [dict get $sigma tc]}] [dict get $spec sigma_count]]
    lappend lines [format "set %-18s %.4e  ;# A, I there is %.4e A" idd_fast_hot $idd $fast_current]
    lappend lines [format "set %-18s %.4f  ;# mV, largest of model against simulation, at %g C" model_error \
        [expr {$worst * 1e3}] $worst_temp]
    lappend lines [format "set %-18s %.4f  ;# %%, largest of model against simulation of 2I + Ip" current_error \
        [expr {$current_error * 100}]]
    lappend lines ""
    lappend lines "# Box TC and VREF at 27 C at each corner pair"
    lappend lines [format "#      %-4s %-4s %8s %9s" hbt res box_tc vref_27c]
    foreach {hbt res corner_box corner_vref} $corner_boxes {
        lappend lines [format "corner %-4s %-4s %8.3f %9.6f" $hbt $res $corner_box $corner_vref]
    }
    lappend lines ""
    lappend lines "# Every candidate M at its box optimum: bow and sigma of TC in ppm/C, the npn"
    lappend lines "# share of sigma(VREF) in V, the first estimate of the virtual TC in ppm/K and"
    lappend lines "# its box TC, and the chosen virtual TC and top resistance"
    lappend lines [format "#         %4s %8s %9s %10s %10s %9s %10s %10s" \
        M bow sigma_tc sigma_npn beta_first box_first beta top_ohm]
    foreach score $scores {
        lassign $score candidate candidate_bow candidate_tc candidate_npn first_beta first_box \
            candidate_beta candidate_top
        lappend lines [format "candidate %4d %8.3f %9.3f %10.3e %10.3f %9.3f %10.3f %10.1f" \
            $candidate $candidate_bow $candidate_tc $candidate_npn [expr {$first_beta * 1e6}] $first_box \
            [expr {$candidate_beta * 1e6}] $candidate_top]
    }
    lappend lines ""
    lappend lines "# VREF(T) at typical: model and ngspice with an ideal op-amp, in V"
    lappend lines [format "#     %6s %10s %10s" temp model simulated]
    foreach {temp model simulated} $predicted {
        lappend lines [format "vref  %6g %10.6f %10.6f" $temp $model $simulated]
    }
    return "[join $lines \n]\n"
}
