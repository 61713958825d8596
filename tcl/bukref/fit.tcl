# ==============================================================================
# fit.tcl                  Fits of the kit's npn and resistors
# ==============================================================================

package require math::linearalgebra

namespace eval bukref::fit {
    namespace export least_squares vbe emission resistor run
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------
# Columns are scaled to unit peak before the solve, because the (T - T0)^2
# column is some 10^4 times larger than the others. Returns the coefficients
# and the residuals.

proc bukref::fit::least_squares {columns values} {
    set scales {}
    set scaled {}
    foreach column $columns {
        set peak 0.0
        foreach value $column {
            set peak [expr {max($peak, abs($value))}]
        }
        if {$peak == 0.0} {
            error "a fit column is all zero"
        }
        lappend scales $peak
        set column_scaled {}
        foreach value $column {
            lappend column_scaled [expr {$value / $peak}]
        }
        lappend scaled $column_scaled
    }

    set matrix [math::linearalgebra::transpose $scaled]
    set solution [math::linearalgebra::leastSquaresSVD $matrix $values]
    set coefficients {}
    foreach value $solution scale $scales {
        lappend coefficients [expr {$value / $scale}]
    }

    set residuals {}
    set row 0
    foreach value $values {
        set model 0.0
        foreach column $columns coefficient $coefficients {
            set model [expr {$model + [lindex $column $row] * $coefficient}]
        }
        lappend residuals [expr {$value - $model}]
        incr row
    }
    return [list $coefficients $residuals]
}

proc bukref::fit::worst {residuals} {
    set peak 0.0
    foreach value $residuals {
        set peak [expr {max($peak, abs($value))}]
    }
    return $peak
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

# Meijer fit of VBE(T) with the c2 term. currents holds IC(T) for each
# temperature, or is empty for a constant current. eta_eff is the eta of a
# plain Meijer device with the same curvature at T0.
proc bukref::fit::vbe {temps vbe {currents {}}} {
    set k_over_q $bukref::kit::k_over_q
    set T0 $bukref::kit::T0
    if {[llength $temps] != [llength $vbe] || [llength $temps] < 5} {
        error "a VBE fit needs five or more temperatures, one VBE each"
    }
    set current_T0 ""
    if {[llength $currents] > 0} {
        set current_T0 [current_at_T0 $temps $currents]
    }

    set falling {}
    set rising {}
    set curvature {}
    set square {}
    set values {}
    set row 0
    foreach temp $temps value $vbe {
        set T [expr {$temp + 273.15}]
        set VT [expr {$k_over_q * $T}]
        lappend falling [expr {1.0 - $T / $T0}]
        lappend rising [expr {$T / $T0}]
        lappend curvature [expr {-$VT * log($T / $T0)}]
        lappend square [expr {($T - $T0) ** 2}]
        set current_term 0.0
        if {$current_T0 ne ""} {
            set current_term [expr {$VT * log([lindex $currents $row] / $current_T0)}]
        }
        lappend values [expr {$value - $current_term}]
        incr row
    }

    lassign [least_squares [list $falling $rising $curvature $square] $values] coefficients residuals
    lassign $coefficients vg0 vbe0 eta c2
    set eta_eff [expr {$eta - 2.0 * $c2 * $T0 / $k_over_q}]
    return [dict create eta $eta vg0 $vg0 c2 $c2 vbe0 $vbe0 eta_eff $eta_eff \
        residual [worst $residuals]]
}

# Current at T0 by linear interpolation of the grid
proc bukref::fit::current_at_T0 {temps currents} {
    set t0 [expr {$bukref::kit::T0 - 273.15}]
    foreach low [lrange $temps 0 end-1] high [lrange $temps 1 end] \
            current_low [lrange $currents 0 end-1] current_high [lrange $currents 1 end] {
        if {$low <= $t0 && $t0 <= $high} {
            return [expr {$current_low + ($current_high - $current_low) * ($t0 - $low) / ($high - $low)}]
        }
    }
    error "the temperature grid does not hold T0"
}

# Emission coefficient n(T) = n0 + n1 (T - T0) from dVBE = n(T) VT ln r,
# where r is the ratio of current densities that the junctions carry (8 for
# an ideal pair, less where the Q1 group loses current to the substrate)
proc bukref::fit::emission {temps dvbe {ratios {}}} {
    set k_over_q $bukref::kit::k_over_q
    set T0 $bukref::kit::T0
    if {[llength $temps] != [llength $dvbe] || [llength $temps] < 3} {
        error "an emission fit needs three or more temperatures, one dVBE each"
    }
    if {[llength $ratios] == 0} {
        set ratios [lrepeat [llength $temps] 8.0]
    }
    if {[llength $ratios] != [llength $temps]} {
        error "an emission fit needs one current ratio for each temperature"
    }
    set constant {}
    set slope {}
    foreach temp $temps ratio $ratios {
        if {$ratio <= 1.0} {
            error "the current ratio of the pair is $ratio, not above 1"
        }
        set T [expr {$temp + 273.15}]
        set step [expr {$k_over_q * $T * log($ratio)}]
        lappend constant $step
        lappend slope [expr {$step * ($T - $T0)}]
    }
    lassign [least_squares [list $constant $slope] $dvbe] coefficients residuals
    lassign $coefficients n0 n1
    return [dict create n0 $n0 n1 $n1 residual [worst $residuals]]
}

# R(T) = R0 (1 + TC1 (T - T0) + TC2 (T - T0)^2); the residual is relative to R0
proc bukref::fit::resistor {temps resistance} {
    set T0 $bukref::kit::T0
    if {[llength $temps] != [llength $resistance] || [llength $temps] < 4} {
        error "a resistor fit needs four or more temperatures, one R each"
    }
    set constant {}
    set linear {}
    set square {}
    foreach temp $temps {
        set delta [expr {$temp + 273.15 - $T0}]
        lappend constant 1.0
        lappend linear $delta
        lappend square [expr {$delta ** 2}]
    }
    lassign [least_squares [list $constant $linear $square] $resistance] coefficients residuals
    lassign $coefficients r0 slope bow
    return [dict create r0 $r0 tc1 [expr {$slope / $r0}] tc2 [expr {$bow / $r0}] \
        residual [expr {[worst $residuals] / $r0}]]
}

# Threshold and table of a MOS unit in saturation. VT is where gm/ID falls
# fastest with VGS, found between the sweep points by a parabola through the
# three steepest slopes. At each overdrive, ID is interpolated in log
# between the sweep points and gm/ID, gm/gds linearly. Returns vt and a list
# of {overdrive density gm_id gain}, the density in A per square.
proc bukref::fit::mos {vgs id gm gds width length overdrives} {
    set count [llength $vgs]
    if {$count < 5 || [llength $id] != $count || [llength $gm] != $count || [llength $gds] != $count} {
        error "a MOS fit needs five or more sweep points, each with ID, gm and gds"
    }
    foreach value $id {
        if {$value <= 0.0} {
            error "the drain current is $value A, not positive"
        }
    }

    # Steepest fall of gm/ID
    set ratio {}
    foreach current $id slope $gm {
        lappend ratio [expr {$slope / $current}]
    }
    set falls {}
    for {set index 1} {$index < $count - 1} {incr index} {
        lappend falls [expr {([lindex $ratio $index+1] - [lindex $ratio $index-1]) \
            / ([lindex $vgs $index+1] - [lindex $vgs $index-1])}]
    }
    set steepest 0
    for {set index 1} {$index < [llength $falls]} {incr index} {
        if {[lindex $falls $index] < [lindex $falls $steepest]} {
            set steepest $index
        }
    }
    if {$steepest == 0 || $steepest == [llength $falls] - 1} {
        error "gm/ID falls fastest at the end of the sweep, so VT cannot be found"
    }
    lassign [lrange $falls $steepest-1 $steepest+1] before at after
    set step [expr {[lindex $vgs $steepest+2] - [lindex $vgs $steepest+1]}]
    set shift [expr {0.5 * ($before - $after) / ($before - 2.0 * $at + $after)}]
    set vt [expr {[lindex $vgs $steepest+1] + $shift * $step}]

    set points {}
    set previous 0.0
    foreach overdrive $overdrives {
        set gate [expr {$vt + $overdrive}]
        if {$gate < [lindex $vgs 0] || $gate > [lindex $vgs end]} {
            error [format "VT + %g V is %.4f V, outside the sweep from %g to %g V" \
                $overdrive $gate [lindex $vgs 0] [lindex $vgs end]]
        }
        set index 0
        while {$index < $count - 2 && [lindex $vgs $index+1] < $gate} {
            incr index
        }
        set low [lindex $vgs $index]
        set fraction [expr {($gate - $low) / ([lindex $vgs $index+1] - $low)}]
        set current [expr {exp(log([lindex $id $index]) \
            + $fraction * (log([lindex $id $index+1]) - log([lindex $id $index])))}]
        set gains {}
        foreach slope [lrange $gm $index $index+1] output [lrange $gds $index $index+1] {
            if {$slope <= 0.0 || $output <= 0.0} {
                error [format "gm or gds is not positive at VT + %g V" $overdrive]
            }
            lappend gains [expr {$slope / $output}]
        }
        set point_ratio [expr {[lindex $ratio $index] + $fraction * ([lindex $ratio $index+1] - [lindex $ratio $index])}]
        set point_gain [expr {[lindex $gains 0] + $fraction * ([lindex $gains 1] - [lindex $gains 0])}]
        set density [expr {$current * $length / $width}]
        if {$density <= $previous} {
            error [format "the density at VT + %g V does not rise with the overdrive" $overdrive]
        }
        set previous $density
        lappend points [list $overdrive $density $point_ratio $point_gain]
    }
    return [dict create vt $vt points $points]
}

# Fits of every MOS run under the build folder, as a list of device,
# corner, length, temperature and fit. The drain source carries -ID.
proc bukref::fit::mos_tables {build} {
    set mos_fits {}
    foreach {device library vds lengths sweep_end} $bukref::kit::mos_units {
        set vgs {}
        for {set index 0} {$index <= round($sweep_end / $bukref::kit::mos_step)} {incr index} {
            lappend vgs [expr {$index * $bukref::kit::mos_step}]
        }
        foreach corner $bukref::kit::mos_corners {
            set columns [lindex [bukref::extract::mos_deck $device $corner] 1]
            set tables {}
            foreach temp $bukref::kit::mos_temps {
                set path [file join $build ${device}_$corner [bukref::extract::mos_table $temp]]
                lappend tables $path [bukref::ngspice::read_table $path $columns $vgs]
            }
            foreach length $lengths {current gm gds} $columns {
                foreach temp $bukref::kit::mos_temps {path table} $tables {
                    set id {}
                    foreach value [dict get $table $current] {
                        lappend id [expr {-$value}]
                    }
                    if {[catch {mos $vgs $id [dict get $table $gm] [dict get $table $gds] \
                            $bukref::kit::mos_width $length $bukref::kit::overdrives} fit]} {
                        error "$path: $device, L = $length um: $fit"
                    }
                    lappend mos_fits $device $corner $length $temp $fit
                }
            }
        }
    }
    return $mos_fits
}

# Stops on a current that is not positive
proc bukref::fit::positive {values what path} {
    foreach value $values {
        if {$value <= 0.0} {
            error "$path: the $what is $value, not positive"
        }
    }
}

# Stops when a fit leaves more than its limit
proc bukref::fit::gate {fit limit what path} {
    set residual [dict get $fit residual]
    if {$residual > $limit} {
        error "$path: the fit of $what leaves a residual of [format %.4g $residual], above [format %g $limit]"
    }
}

# ------------------------------------------------------------------------------
# Fits of the extraction runs
# ------------------------------------------------------------------------------

proc bukref::fit::run {spec spec_path build out command} {
    set temp_range {-40 125}
    if {[dict exists $spec temp_range]} {
        set temp_range [dict get $spec temp_range]
    }
    set temps [bukref::kit::temperatures $temp_range]
    set names {}
    foreach current $bukref::kit::currents {
        lappend names [bukref::extract::current_name $current]
    }

    set vbe_fits {}
    set emission_fits {}
    set resistor_fits {}
    set strip_fits {}
    set leakages {}
    foreach corner $bukref::kit::hbt_corners {
        # VBE, with the emitter current that the junction carries
        set path [file join $build vbe_$corner vbe.txt]
        set columns {}
        foreach name [concat $names ptat] {
            lappend columns v(n$name) i(v$name)
        }
        set table [bukref::ngspice::read_table $path $columns $temps]
        foreach current [concat $bukref::kit::currents ptat] name [concat $names ptat] {
            set emitter [dict get $table i(v$name)]
            positive $emitter "emitter current at $name" $path
            set fit [vbe $temps [dict get $table v(n$name)] $emitter]
            set what [expr {$current eq "ptat" ? "the PTAT current" : $name}]
            gate $fit $bukref::kit::voltage_residual "VBE at $what, hbt_$corner" $path
            lappend vbe_fits $corner $current $fit
        }

        # Leakage of one unit at the lowest current, at every temperature
        set lowest [lindex $bukref::kit::currents 0]
        set leakage {}
        foreach emitter [dict get $table i(v[lindex $names 0])] {
            lappend leakage [expr {$lowest - $emitter}]
        }
        lappend leakages $corner $leakage

        # dVBE, against the ratio of the emitter currents
        set path [file join $build dvbe_$corner dvbe.txt]
        set columns {}
        foreach name $names {
            lappend columns v(e1_$name) v(e2_$name) i(v1_$name) i(v2_$name)
        }
        set table [bukref::ngspice::read_table $path $columns $temps]
        foreach current $bukref::kit::currents name $names {
            set dvbe {}
            set ratios {}
            positive [dict get $table i(v1_$name)] "emitter current of Q1 at $name" $path
            positive [dict get $table i(v2_$name)] "emitter current of Q2 at $name" $path
            foreach v1 [dict get $table v(e1_$name)] v2 [dict get $table v(e2_$name)] \
                    i1 [dict get $table i(v1_$name)] i2 [dict get $table i(v2_$name)] {
                lappend dvbe [expr {$v2 - $v1}]
                lappend ratios [expr {8.0 * $i2 / $i1}]
            }
            set fit [emission $temps $dvbe $ratios]
            gate $fit $bukref::kit::voltage_residual "dVBE at $name, hbt_$corner" $path
            lappend emission_fits $corner $current $fit
        }
    }

    foreach corner $bukref::kit::res_corners {
        set path [file join $build res_$corner res.txt]
        set columns {}
        foreach {type width length short current} $bukref::kit::strips {
            lappend columns v(n$type) v(s$type)
        }
        set table [bukref::ngspice::read_table $path $columns $temps]
        foreach {type width length short current} $bukref::kit::strips {
            set resistance {}
            set body {}
            set heads {}
            foreach long_voltage [dict get $table v(n$type)] short_voltage [dict get $table v(s$type)] {
                set long_r [expr {$long_voltage / $current}]
                set short_r [expr {$short_voltage / $current}]
                set per_um [expr {($long_r - $short_r) / ($length - $short)}]
                lappend resistance $long_r
                lappend body $per_um
                lappend heads [expr {$long_r - $per_um * $length}]
            }
            positive $heads "contact resistance of $type" $path
            set fit [resistor $temps $resistance]
            gate $fit $bukref::kit::resistor_residual "R of $type, res_$corner" $path
            lappend resistor_fits $type $corner $fit
            set body_fit [resistor $temps $body]
            gate $body_fit $bukref::kit::resistor_residual "body R of $type, res_$corner" $path
            set head_fit [resistor $temps $heads]
            gate $head_fit $bukref::kit::resistor_residual "head R of $type, res_$corner" $path
            lappend strip_fits $type $corner [list $body_fit $head_fit]
        }
    }

    set mos_fits [mos_tables $build]

    set text [kit_file $temps $vbe_fits $emission_fits $resistor_fits $strip_fits $leakages $command $mos_fits]
    bukref::spec::write_file $out $text
    return $out
}

# ------------------------------------------------------------------------------
# Kit file
# ------------------------------------------------------------------------------

proc bukref::fit::kit_file {temps vbe_fits emission_fits resistor_fits strip_fits leakages command {mos_fits {}}} {
    set rule "# [string repeat - 78]"
    set lines {}
    lappend lines "# [string repeat = 78]"
    lappend lines [format "# %-24s %s" sg13g2.tcl "Fitted parameters of the IHP SG13G2 kit"]
    lappend lines "# [string repeat = 78]"
    lappend lines "# Generated by `$command` from the runs of `bin/bukref extract`. Do not edit."
    lappend lines ""
    lappend lines [format "T0    %s" $bukref::kit::T0]
    lappend lines "temps [list $temps]"
    lappend lines ""

    # VBE
    lappend lines $rule
    lappend lines "# VBE of a unit npn13G2"
    lappend lines $rule
    lappend lines "# Meijer fit with c2, on the emitter current that the junction carries. eta_eff"
    lappend lines "# is the eta of a plain Meijer device with the same curvature at T0. The current"
    lappend lines "# is the source current in A, voltages are in V and the residual in uV."
    lappend lines ""
    lappend lines [format "#   %-6s %-8s %8s %9s %12s %9s %8s %9s" \
        corner current eta vg0 c2 vbe0 eta_eff residual]
    set worst_vbe {0 "" ""}
    foreach {corner current fit} $vbe_fits {
        dict with fit {
            lappend lines [format "vbe %-6s %-8s %8.4f %9.6f %12.5e %9.6f %8.4f %9.2f" \
                $corner [current_text $current] $eta $vg0 $c2 $vbe0 $eta_eff [expr {$residual * 1e6}]]
            if {$residual > [lindex $worst_vbe 0]} {
                set worst_vbe [list $residual $corner $current]
            }
        }
    }
    lappend lines ""

    # Emission coefficient
    lappend lines $rule
    lappend lines "# Emission coefficient of an 8:1 pair"
    lappend lines $rule
    lappend lines "# n(T) = n0 + n1 (T - T0) from dVBE = n(T) VT ln r, where r is 8 times the ratio"
    lappend lines "# of the emitter currents of Q2 and the Q1 group. n1 in 1/K, residual in uV."
    lappend lines ""
    lappend lines [format "#        %-6s %-8s %9s %12s %9s" corner current n0 n1 residual]
    set worst_emission {0 "" ""}
    foreach {corner current fit} $emission_fits {
        dict with fit {
            lappend lines [format "emission %-6s %-8s %9.6f %12.5e %9.2f" \
                $corner [current_text $current] $n0 $n1 [expr {$residual * 1e6}]]
            if {$residual > [lindex $worst_emission 0]} {
                set worst_emission [list $residual $corner $current]
            }
        }
    }
    lappend lines ""

    # Leakage
    lappend lines $rule
    lappend lines "# Collector-substrate leakage of one unit"
    lappend lines $rule
    lappend lines "# Source current less emitter current at the lowest current of the grid, in A,"
    lappend lines "# at each temperature of the grid."
    lappend lines ""
    foreach {corner leakage} $leakages {
        set values {}
        foreach value $leakage {
            lappend values [format %.4e $value]
        }
        lappend lines "leakage $corner {"
        for {set first 0} {$first < [llength $values]} {incr first 6} {
            lappend lines "    [lrange $values $first [expr {$first + 5}]]"
        }
        lappend lines "}"
    }
    lappend lines ""

    # Resistors
    lappend lines $rule
    lappend lines "# Resistor strips"
    lappend lines $rule
    lappend lines "# R(T) = R0 (1 + TC1 (T - T0) + TC2 (T - T0)^2). R0 in ohm, TC1 in ppm/K,"
    lappend lines "# TC2 in ppm/K2, residual in ppm of R0."
    lappend lines ""
    lappend lines [format "#        %-6s %-6s %8s %6s %12s %10s %8s %9s" \
        type corner w_um l_um r0 tc1 tc2 residual]
    set worst_resistor {0 "" ""}
    foreach {type corner fit} $resistor_fits {
        set strip [lsearch -inline -exact -index 0 [strips] $type]
        lassign $strip type width length
        dict with fit {
            lappend lines [format "resistor %-6s %-6s %8.2f %6.2f %12.3f %10.2f %8.4f %9.3f" \
                $type $corner $width $length $r0 [expr {$tc1 * 1e6}] [expr {$tc2 * 1e6}] \
                [expr {$residual * 1e6}]]
            if {$residual > [lindex $worst_resistor 0]} {
                set worst_resistor [list $residual $corner $type]
            }
        }
    }
    lappend lines ""

    # Body and heads
    lappend lines $rule
    lappend lines "# Body and contact heads of each type"
    lappend lines $rule
    lappend lines "# A strip of length L is R(T) = L body(T) + heads(T), at the width above. The"
    lappend lines "# body is in ohm/um and the heads (both ends) in ohm, each with TC1 in ppm/K and"
    lappend lines "# TC2 in ppm/K2."
    lappend lines ""
    lappend lines [format "#     %-6s %-6s %8s %12s %10s %8s %10s %10s %8s" \
        type corner w_um body tc1 tc2 heads tc1 tc2]
    foreach {type corner fits} $strip_fits {
        lassign $fits body heads
        set strip [lsearch -inline -exact -index 0 [strips] $type]
        lappend lines [format "strip %-6s %-6s %8.2f %12.5f %10.2f %8.4f %10.4f %10.2f %8.4f" \
            $type $corner [lindex $strip 1] \
            [dict get $body r0] [expr {[dict get $body tc1] * 1e6}] [expr {[dict get $body tc2] * 1e6}] \
            [dict get $heads r0] [expr {[dict get $heads tc1] * 1e6}] [expr {[dict get $heads tc2] * 1e6}]]
    }
    lappend lines ""

    if {[llength $mos_fits] > 0} {
        lappend lines {*}[mos_section $mos_fits $rule]
    }

    # Worst of each kind
    lappend lines $rule
    lappend lines "# Worst residuals"
    lappend lines $rule
    lappend lines ""
    lassign $worst_vbe residual corner current
    lappend lines [format "worst vbe      %9.2f uV  %-6s %s" [expr {$residual * 1e6}] $corner [current_text $current]]
    lassign $worst_emission residual corner current
    lappend lines [format "worst emission %9.2f uV  %-6s %s" [expr {$residual * 1e6}] $corner [current_text $current]]
    lassign $worst_resistor residual corner type
    lappend lines [format "worst resistor %9.3f ppm %-6s %s" [expr {$residual * 1e6}] $corner $type]
    return "[join $lines \n]\n"
}

# MOS section of the kit file, blank line last
proc bukref::fit::mos_section {mos_fits rule} {
    set lines {}
    lappend lines $rule
    lappend lines "# MOS units"
    lappend lines $rule
    lappend lines "# Generated with the rest of the file, from the mos runs. Each unit is one finger"
    lappend lines [format "# of W = %g um at a fixed |VDS|, with source and bulk on the rail, and VGS is" \
        $bukref::kit::mos_width]
    lappend lines [format "# swept in %g mV steps at each corner and temperature. VT is the VGS at which" \
        [expr {$bukref::kit::mos_step * 1e3}]]
    lappend lines "# gm/ID falls fastest (the gm/ID method), as |VGS| in V. At VGS = VT + overdrive"
    lappend lines "# the density is ID/(W/L) in A per square, gm/ID is in 1/V and the gain is gm/gds."
    lappend lines "# Lengths are in um and temperatures in C."
    lappend lines ""

    lappend lines [format "#        %-13s %6s %6s" device w_um vds]
    set fitted [dict create]
    foreach {device corner length temp fit} $mos_fits {
        dict set fitted $device 1
    }
    foreach {device library vds lengths sweep_end} $bukref::kit::mos_units {
        if {[dict exists $fitted $device]} {
            lappend lines [format "mos_unit %-13s %6.2f %6.2f" $device $bukref::kit::mos_width $vds]
        }
    }
    lappend lines ""

    lappend lines [format "#      %-13s %-6s %5s %5s %8s" device corner l_um temp vt]
    set device_last ""
    foreach {device corner length temp fit} $mos_fits {
        if {$device_last ne "" && $device ne $device_last} {
            lappend lines ""
        }
        set device_last $device
        lappend lines [format "mos_vt %-13s %-6s %5.2f %5d %8.5f" $device $corner $length $temp [dict get $fit vt]]
    }
    lappend lines ""

    lappend lines [format "#         %-13s %-6s %5s %5s %9s %11s %7s %8s" \
        device corner l_um temp overdrive density gm_id gain]
    set device_last ""
    foreach {device corner length temp fit} $mos_fits {
        if {$device_last ne "" && $device ne $device_last} {
            lappend lines ""
        }
        set device_last $device
        foreach point [dict get $fit points] {
            lassign $point overdrive density gm_id gain
            lappend lines [format "mos_point %-13s %-6s %5.2f %5d %9.2f %11.5e %7.3f %8.2f" \
                $device $corner $length $temp $overdrive $density $gm_id $gain]
        }
    }
    lappend lines ""
    return $lines
}

proc bukref::fit::strips {} {
    set rows {}
    foreach {type width length short current} $bukref::kit::strips {
        lappend rows [list $type $width $length $current $short]
    }
    return $rows
}

proc bukref::fit::current_text {current} {
    if {$current in {ptat ""}} {
        return [expr {$current eq "" ? "none" : $current}]
    }
    return [format %.3g $current]
}
