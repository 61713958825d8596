# ==============================================================================
# size.tcl                 Sizing of the anti-series bandgap core
# ==============================================================================
# The core model solves the loop at each temperature with the fitted kit:
# VBE of each unit from the Meijer fits at the bracketing grid currents,
# shifted by n(T) VT ln(i/IE), the collector-substrate leakage of every unit,
# and resistors built from body and heads. Temperatures here are in C.

namespace eval bukref::size {
    namespace export *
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
    set index 0
    while {[lindex $temps $index+1] < $temp} {
        incr index
    }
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

# Branch current I at a temperature: VBE1 + I R1 = VBE2 + I R2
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

    # The difference rises with I, from below zero where Q1 starves
    set low [expr {8.0 * $m * $leak * 1.000001 + 1e-15}]
    set high 1e-3
    for {set step 0} {$step < 100} {incr step} {
        set current [expr {sqrt($low * $high)}]
        set vbe1 [vbe $kit $hbt [expr {$current / (8.0 * $m) - $leak}] $temp]
        set vbe2 [vbe $kit $hbt [expr {$current / $m - $leak}] $temp]
        set difference [expr {$vbe1 + $current * $r1 - $vbe2 - $current * $r2}]
        if {$difference > 0} {
            set high $current
        } else {
            set low $current
        }
        if {$high / $low < 1.0 + 1e-12} {
            break
        }
    }
    return [expr {sqrt($low * $high)}]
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
# curvature at T0 and makes VREF(TL) = VREF(TH).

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
    set design [dict merge $base [dict create resistors $resistors beta $beta r0 $r0]]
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
# Simulation of the sized core
# ------------------------------------------------------------------------------
# A characterisation deck: the kit's npn13G2 units and resistor strips, an
# ideal op-amp, and a start-up current into B that fades out above 0.5 V on
# VREF, so the DC sweep cannot rest in the zero-current state.

proc bukref::size::core_deck {design temp_range table} {
    set m [dict get $design M]
    set lines {}
    lappend lines "* Sized bandgap core with an ideal op-amp, hbt_[dict get $design hbt], res_[dict get $design res]"
    lappend lines "* Generated by `bin/bukref size`. Do not edit."
    lappend lines ""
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
    lappend lines "Eamp vref 0 b a 1e6"
    lappend lines "Vsupply vref top 0"
    lappend lines "Bstart 0 b I = 1u * (1 - tanh((v(vref) - 0.5) / 0.05)) / 2"
    lassign $temp_range low high
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=12"
    lappend lines "dc temp $low $high $bukref::kit::temp_step"
    lappend lines "wrdata $table v(vref) v(e1) v(e2) i(vsupply)"
    lappend lines ".endc"
    lappend lines ".end"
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
# its TC in ppm/C is the error over T0 VREF. The op-amp offset is gained by
# s (rho + 1/ln 8).

proc bukref::size::sigma {s rho m T0 vref offset} {
    set sigma_area $bukref::kit::npn_area_sigma
    set VT [expr {$bukref::kit::k_over_q * $T0}]
    set gain1 [expr {$rho + 1.0 / log(8.0)}]
    set gain2 [expr {$gain1 + 1.0}]
    set sigma1 [expr {$sigma_area / sqrt(8.0 * $m)}]
    set sigma2 [expr {$sigma_area / sqrt($m)}]
    set npn [expr {$s * $VT * sqrt(($gain1 * $sigma1) ** 2 + ($gain2 * $sigma2) ** 2)}]
    set opamp [expr {$s * $gain1 * $offset}]
    return [dict create npn $npn opamp $opamp vref [expr {sqrt($npn ** 2 + $opamp ** 2)}] \
        tc [expr {1e6 * $npn / ($T0 * $vref)}]]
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
    require $spec $spec_path {vref_target core_current rp_current strip_length tc_limit
        sigma_count offset_sigma overdrive output_margin M_range temp_range}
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
        core_current [dict get $spec core_current] \
        rp_current [dict get $spec rp_current] \
        vref_target [dict get $spec vref_target] \
        temp_range [dict get $spec temp_range]]

    # Every candidate M, sized and scored
    set scores {}
    set candidates {}
    set designs [dict create]
    foreach m [m_candidates {*}[dict get $spec M_range]] {
        set design [solve [dict replace $base M $m]]
        dict set designs $m $design
        lassign [scale $design] s rho
        set bow [box $design $temps]
        set sigma [sigma $s $rho $m $T0 [vref $design $t0] [dict get $spec offset_sigma]]
        lappend candidates [list $m $bow [dict get $sigma tc]]
        lappend scores [list $m $bow [dict get $sigma tc] [dict get $sigma vref]]
    }
    set m [choose_m $candidates [dict get $spec sigma_count] [dict get $spec tc_limit]]
    set design [dict get $designs $m]
    rules $design $temps

    # Predictions
    lassign [scale $design] s rho
    set sigma [sigma $s $rho $m $T0 [vref $design $t0] [dict get $spec offset_sigma]]
    set bow [box $design $temps]
    set corner_boxes {}
    set output 0.0
    foreach hbt $bukref::kit::hbt_corners {
        foreach res $bukref::kit::res_corners {
            set corner_design [dict replace $design hbt $hbt res $res]
            lappend corner_boxes $hbt $res [box $corner_design $temps] [vref $corner_design $t0]
            foreach temp $temps {
                set point [point $corner_design $temp]
                set output [expr {max($output, 2.0 * [dict get $point current] + [dict get $point rp_current])}]
            }
        }
    }
    set area [opamp_area [dict get $spec offset_sigma] {*}[dict get $spec overdrive]]
    set virtual_tc [expr {1e6 * (([value $design R1 [expr {$t0 + 0.5}]] - [value $design R2 [expr {$t0 + 0.5}]]) \
        - ([value $design R1 [expr {$t0 - 0.5}]] - [value $design R2 [expr {$t0 - 0.5}]])) \
        / ([value $design R1 $t0] - [value $design R2 $t0])}]

    # Simulation of the sized core at typical
    set folder [file join $build sim]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder core.sp]
    bukref::spec::write_file $deck [core_deck $design [dict get $spec temp_range] core.txt]
    bukref::ngspice::run [list $deck] [dict get [bukref::kit::paths [dict get $spec kit]] spiceinit]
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
    set values [dict create m $m s $s rho $rho sigma $sigma bow $bow corner_boxes $corner_boxes \
        current_error $current_error \
        output [expr {[dict get $spec output_margin] * $output}] output_need $output area $area \
        virtual_tc $virtual_tc predicted $predicted worst $worst worst_temp $worst_temp \
        scores $scores]

    # The result is written only once the model holds against the simulation
    check_model $predicted 1e-3 [file join $folder core.txt]
    check_current $currents 0.01 [file join $folder core.txt]
    set out [file join $build bandgap.tcl]
    bukref::spec::write_file $out [result_file $design $spec $values $command]
    return [dict merge $values [dict create design $design out $out]]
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

    lappend lines $rule
    lappend lines "# Core"
    lappend lines $rule
    lappend lines ""
    lappend lines [format "set M              %d" $m]
    lappend lines [format "set resistor_types {%s}" [dict get $design types]]
    lappend lines [format "set core_current   %.4e  ;# A per branch at 27 C" [dict get $design core_current]]
    lappend lines [format "set rp_current     %.4e  ;# A at 27 C" [dict get $design rp_current]]
    lappend lines [format "set beta           %.3f  ;# ppm/K, virtual TC set through equation (41)" \
        [expr {[dict get $design beta] * 1e6}]]
    lappend lines [format "set virtual_tc     %.3f  ;# ppm/K, of R1(T) - R2(T) with contact heads" $virtual_tc]
    lappend lines [format "set r0             %.5f" [dict get $design r0]]
    lappend lines [format "set s              %.5f" $s]
    lappend lines [format "set rho            %.5f" $rho]
    lappend lines [format "set output_current %.4e  ;# A, %.2f times the most that 2I + Ip reaches" \
        $output [dict get $spec output_margin]]
    lappend lines ""

    lappend lines $rule
    lappend lines "# Resistors"
    lappend lines $rule
    lappend lines "# Each resistor is count strips in series, of one width and length. Rb equals Ra."
    lappend lines ""
    lappend lines [format "#        %-4s %-6s %5s %9s %8s %12s" name type count length_um width_um value_ohm]
    set t0 [expr {$T0 - 273.15}]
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
    lappend lines [format "# Areas for an input offset sigma of %.2f mV, with overdrives of %s V." \
        [expr {[dict get $spec offset_sigma] * 1e3}] [join [dict get $spec overdrive] " and "]]
    lappend lines ""
    lappend lines [format "set pair_area      %.1f  ;# um2, each sg13_hv_pmos of the input pair" $area]
    lappend lines [format "set load_area      %.1f  ;# um2, each sg13_hv_nmos of the load mirror" $area]
    lappend lines ""

    lappend lines $rule
    lappend lines "# Predictions"
    lappend lines $rule
    lappend lines "# Box TCs in ppm/C. sigma_tc holds the npn area mismatch only."
    lappend lines ""
    lappend lines [format "set box_tc_typ     %.3f" $bow]
    lappend lines [format "set sigma_vref     %.3e  ;# V" [dict get $sigma vref]]
    lappend lines [format "set sigma_vref_npn %.3e  ;# V" [dict get $sigma npn]]
    lappend lines [format "set sigma_vref_amp %.3e  ;# V" [dict get $sigma opamp]]
    lappend lines [format "set sigma_tc       %.3f" [dict get $sigma tc]]
    lappend lines [format "set margin_tc      %.3f  ;# box TC plus %g sigma of TC" \
        [expr {$bow + [dict get $spec sigma_count] * [dict get $sigma tc]}] [dict get $spec sigma_count]]
    lappend lines [format "set model_error    %.4f  ;# mV, largest of model against simulation, at %g C" \
        [expr {$worst * 1e3}] $worst_temp]
    lappend lines [format "set current_error  %.4f  ;# %%, largest of model against simulation of 2I + Ip" \
        [expr {$current_error * 100}]]
    lappend lines ""
    lappend lines "# Box TC and VREF at 27 C at each corner pair"
    lappend lines [format "#      %-4s %-4s %8s %9s" hbt res box_tc vref_27c]
    foreach {hbt res corner_box corner_vref} $corner_boxes {
        lappend lines [format "corner %-4s %-4s %8.3f %9.6f" $hbt $res $corner_box $corner_vref]
    }
    lappend lines ""
    lappend lines "# Every candidate M: bow and sigma of TC in ppm/C, sigma of VREF in V"
    lappend lines [format "#         %4s %8s %9s %10s" M bow sigma_tc sigma_vref]
    foreach score $scores {
        lassign $score candidate candidate_bow candidate_tc candidate_vref
        lappend lines [format "candidate %4d %8.3f %9.3f %10.3e" $candidate $candidate_bow $candidate_tc $candidate_vref]
    }
    lappend lines ""
    lappend lines "# VREF(T) at typical: model and ngspice with an ideal op-amp, in V"
    lappend lines [format "#     %6s %10s %10s" temp model simulated]
    foreach {temp model simulated} $predicted {
        lappend lines [format "vref  %6g %10.6f %10.6f" $temp $model $simulated]
    }
    return "[join $lines \n]\n"
}
