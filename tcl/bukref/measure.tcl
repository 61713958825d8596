# ==============================================================================
# measure.tcl              Figures of the tc, start-up and stability benches
# ==============================================================================

namespace eval bukref::measure {
    namespace export tc startup stab read_sweep read_prediction interpolate

    variable columns      {temp-sweep vref va vb}
    variable start        27.0
    variable hot_end      125.0
    variable cold_end     -40.0
    variable offset_limit 1e-3
    variable offset_ceiling 5e-3
    variable vref_low     1.0
    variable vref_high    1.4
    variable model_limit  3e-3
    variable tolerance    1e-6

    variable startup_stop   200e-6
    variable settle_band    1e-3
    variable stop_tolerance 1e-12
    variable print_step     0.1e-6
    variable gain_frequency 1e3
}

# A plain decimal number as ngspice prints it, or an error naming the line
proc bukref::measure::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    set value [scan $text %g]
    if {!(abs($value) < Inf)} {
        error "$where: '$text' is not a finite number"
    }
    return $value
}

proc bukref::measure::lines {path what} {
    if {![file isfile $path]} {
        error "$path: no such $what"
    }
    set channel [open $path r]
    set text [string trimright [read $channel]]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path:1: the $what is empty"
    }
    return [split $text \n]
}

# ------------------------------------------------------------------------------
# Sweep tables
# ------------------------------------------------------------------------------
# One half of the sweep, from 27 C outward to end. Returns a list of rows
# {temp vref va vb}.

proc bukref::measure::read_sweep {path end} {
    variable columns
    variable start
    variable tolerance

    set lines [lines $path "sweep table"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path:1: expected the columns '$columns', found '$header'"
    }
    if {[llength $lines] < 2} {
        error "$path:2: no rows under the header"
    }

    set direction [expr {$end > $start ? 1 : -1}]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            error "$path:$number: expected [llength $columns] numbers, found '[string trim $line]'"
        }
        set row {}
        foreach word $words {
            lappend row [number $word $path:$number]
        }
        set temp [lindex $row 0]

        if {[llength $rows] == 0} {
            if {abs($temp - $start) > $tolerance} {
                error [format "%s:%d: the sweep starts at %g C, not at 27 C" $path $number $temp]
            }
        } else {
            set last [lindex $rows end 0]
            if {$direction * ($temp - $last) <= $tolerance} {
                error [format "%s:%d: the sweep goes from %g to %g C, not outward from 27 C" $path $number $last $temp]
            }
        }
        lappend rows $row
    }

    if {abs($temp - $end) > $tolerance} {
        error [format "%s:%d: the sweep ends at %g C, not at %g C" $path $number $temp $end]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------
# Rows TEMP VREF in rising temperature, '#' comments. Returns a list of
# rows {temp vref}.

proc bukref::measure::read_prediction {path} {
    set rows {}
    set number 0
    foreach line [lines $path "prediction"] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$path:$number: expected TEMP VREF, found '[string trim $line]'"
        }
        lassign $words temp vref
        set row [list [number $temp $path:$number] [number $vref $path:$number]]
        if {[llength $rows] > 0 && [lindex $row 0] <= [lindex $rows end 0]} {
            error [format "%s:%d: the temperature %g C does not rise" $path $number [lindex $row 0]]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path:$number: a prediction needs two or more rows, found [llength $rows]"
    }
    return $rows
}

# Prediction at temp, linear between its rows
proc bukref::measure::interpolate {rows temp path} {
    variable tolerance

    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$temp < $first - $tolerance || $temp > $last + $tolerance} {
        error [format "%s: the prediction covers %g to %g C, not %g C" $path $first $last $temp]
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low t0 v0
        lassign $high t1 v1
        if {$temp <= $t1 + $tolerance} {
            return [expr {$v0 + ($v1 - $v0) * ($temp - $t0) / ($t1 - $t0)}]
        }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Both halves start at 27 C, and both of those rows stay in the sweep as
# points, so VREF(27 C) is their mean. The sweep runs from the cold end to
# the hot end, and a tie for the greatest or least VREF goes to the colder
# point. Returns a dict of lines (figures, then model misses and
# regulation misses) and misses (the count of regulation misses).

proc bukref::measure::tc {folder predicted_path} {
    variable hot_end
    variable cold_end
    variable offset_limit
    variable offset_ceiling
    variable vref_low
    variable vref_high
    variable model_limit

    set hot [read_sweep [file join $folder tc_hot.txt] $hot_end]
    set cold [read_sweep [file join $folder tc_cold.txt] $cold_end]
    set predicted [read_prediction $predicted_path]
    set sweep [concat [lreverse $cold] $hot]

    set nominal [expr {([lindex $hot 0 1] + [lindex $cold 0 1]) / 2.0}]
    set temps {}
    set values {}
    foreach row $sweep {
        lappend temps [lindex $row 0]
        lappend values [lindex $row 1]
    }
    set tc_box [bukref::theory::box_tc $temps $values $nominal]

    # Extremes
    set high 0
    set low 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {$value > [lindex $values $high]} {
            set high $index
        }
        if {$value < [lindex $values $low]} {
            set low $index
        }
    }

    # Model and regulation. The op-amp's own mismatch offset puts VA - VB
    # of a regulated sample past 1 mV (10 of 40 samples in the first
    # sign-off run), so each point is held within 1 mV of the sample's
    # offset at 27 C, and that offset within 5 mV.
    set offset [expr {([lindex $hot 0 2] - [lindex $hot 0 3] + [lindex $cold 0 2] - [lindex $cold 0 3]) / 2.0}]
    set model_error 0.0
    set model_lines {}
    set regulation_lines {}
    foreach row $sweep {
        lassign $row temp vref va vb
        set miss [expr {abs($vref - [interpolate $predicted $temp $predicted_path])}]
        set model_error [expr {max($model_error, $miss)}]
        if {$miss > $model_limit} {
            lappend model_lines [format "model miss at %g C: %.4f mV" $temp [expr {$miss * 1e3}]]
        }
        set drift [expr {$va - $vb - $offset}]
        if {abs($drift) > $offset_limit || abs($offset) > $offset_ceiling \
                || $vref < $vref_low || $vref > $vref_high} {
            lappend regulation_lines [format "out of regulation at %g C: VA - VB = %.4f mV, %.4f mV from 27 C, VREF = %.4f V" \
                $temp [expr {($va - $vb) * 1e3}] [expr {$drift * 1e3}] $vref]
        }
    }

    set figures [list \
        vref_27c          $nominal \
        tc_box_ppm        $tc_box \
        vmax              [lindex $values $high] \
        vmin              [lindex $values $low] \
        temp_vmax         [lindex $temps $high] \
        temp_vmin         [lindex $temps $low] \
        model_err_mv      [expr {$model_error * 1e3}] \
        regulation_misses [llength $regulation_lines]]
    set lines {}
    foreach {name value} $figures {
        lappend lines [format "%s = %.12g" $name $value]
    }
    return [dict create \
        lines  [concat $lines $model_lines $regulation_lines] \
        misses [llength $regulation_lines]]
}

# ------------------------------------------------------------------------------
# Tables of wrdata
# ------------------------------------------------------------------------------
# Rows of numbers under a header of vector names, the scale first and
# strictly rising. No line is skipped, so row N sits on line N + 1.

proc bukref::measure::read_rows {path lines scale} {
    set width [llength [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[llength $lines] < 2} {
        error "$path:2: no rows under the header"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "$path:$number: expected $width numbers, found '[string trim $line]'"
        }
        set row {}
        foreach word $words {
            lappend row [number $word $path:$number]
        }
        if {[llength $rows] > 0 && [lindex $row 0] <= [lindex $rows end 0]} {
            error [format "%s:%d: the %s goes from %.12g to %.12g, not upward" \
                $path $number $scale [lindex $rows end 0] [lindex $row 0]]
        }
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
# Columns time and vref, then npn_N and lv_N, each a signed voltage across
# one terminal pair of an npn13G2 or an sg13_lv_nmos.

proc bukref::measure::startup_columns {path names} {
    if {[lindex $names 0] ne "time"} {
        error "$path:1: the first column is '[lindex $names 0]', not 'time'"
    }
    if {[lindex $names 1] ne "vref"} {
        error "$path:1: the second column is '[lindex $names 1]', not 'vref'"
    }
    set seen {}
    foreach name [lrange $names 2 end] {
        if {![regexp {^(npn|lv)_[1-9][0-9]*$} $name]} {
            error "$path:1: the column '$name' is neither npn_N nor lv_N"
        }
        if {$name in $seen} {
            error "$path:1: the column '$name' appears twice"
        }
        lappend seen $name
    }
    if {[llength [lsearch -all $seen npn_*]] == 0} {
        error "$path:1: no npn_N column in '$names'"
    }
}

# Largest magnitude over the columns named PREFIX_N, as {value column time},
# or "" without such a column. A tie goes to the earlier time, then to the
# earlier column.
proc bukref::measure::largest {names rows prefix} {
    set columns [lsearch -all $names ${prefix}_*]
    set best ""
    foreach row $rows {
        foreach column $columns {
            set value [expr {abs([lindex $row $column])}]
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value [lindex $names $column] [lindex $row 0]]
            }
        }
    }
    return $best
}

# VREF settles where it last leaves the band around its final value, on the
# line from the last row outside the band to the next row. Returns a dict of
# lines (figures, then notes).

proc bukref::measure::startup {folder} {
    variable startup_stop
    variable settle_band
    variable stop_tolerance
    variable print_step

    set path [file join $folder startup.txt]
    set lines [lines $path "start-up table"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    startup_columns $path $names
    set rows [read_rows $path $lines time]

    # Run length. A run from all nets at 0 V (uic) writes no row at 0 s,
    # so the first row may come up to one print step later.
    set first [lindex $rows 0 0]
    if {$first < -$stop_tolerance || $first > $print_step + $stop_tolerance} {
        error [format "%s:2: the run starts at %.12g us, not within %.12g us of 0" \
            $path [expr {$first * 1e6}] [expr {$print_step * 1e6}]]
    }
    set last [lindex $rows end 0]
    set number [expr {[llength $rows] + 1}]
    if {$last < $startup_stop - $stop_tolerance} {
        error [format "%s:%d: the run stopped at %.12g us, before %.12g us" \
            $path $number [expr {$last * 1e6}] [expr {$startup_stop * 1e6}]]
    }
    if {$last > $startup_stop + $stop_tolerance} {
        error [format "%s:%d: the run ends at %.12g us, past %.12g us" \
            $path $number [expr {$last * 1e6}] [expr {$startup_stop * 1e6}]]
    }

    # Settling
    set final [lindex $rows end 1]
    set settle 0.0
    for {set index [expr {[llength $rows] - 2}]} {$index >= 0} {incr index -1} {
        lassign [lindex $rows $index] time vref
        if {abs($vref - $final) > $settle_band} {
            lassign [lindex $rows $index+1] next_time next_vref
            set edge [expr {$vref > $final ? $final + $settle_band : $final - $settle_band}]
            set settle [expr {$time + ($next_time - $time) * ($edge - $vref) / ($next_vref - $vref)}]
            break
        }
    }

    # Device stress
    set notes {}
    set npn [largest $names $rows npn]
    lappend notes [format "npn_vmax on %s at %.6g us" [lindex $npn 1] [expr {[lindex $npn 2] * 1e6}]]
    set lv [largest $names $rows lv]
    if {$lv eq ""} {
        set lv {0.0}
        lappend notes "lv_vmax: the block has no sg13_lv_nmos"
    } else {
        lappend notes [format "lv_vmax on %s at %.6g us" [lindex $lv 1] [expr {[lindex $lv 2] * 1e6}]]
    }

    set figures [list \
        t_settle_us [expr {$settle * 1e6}] \
        vref_final  $final \
        npn_vmax    [lindex $npn 0] \
        lv_vmax     [lindex $lv 0] \
        points      [llength $rows]]
    set lines {}
    foreach {name value} $figures {
        lappend lines [format "%s = %.12g" $name $value]
    }
    return [dict create lines [concat $lines $notes]]
}

# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------
# The loop gain T from Tian's probe, over rising frequency. The phase is
# unwrapped along the rows, and each crossing of |T| through 1 is placed
# linearly in log f against dB. A tie for the least margin goes to the lower
# frequency. Returns a dict of lines (figures, then one note per crossing
# when there are several).

proc bukref::measure::stab {folder} {
    variable gain_frequency

    set path [file join $folder stab.txt]
    set lines [lines $path "loop gain table"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne {frequency t_re t_im}} {
        error "$path:1: expected the columns 'frequency t_re t_im', found '$names'"
    }
    set rows [read_rows $path $lines frequency]
    if {[lindex $rows 0 0] <= 0} {
        error [format "%s:2: the frequency %.12g Hz is not positive" $path [lindex $rows 0 0]]
    }
    if {[llength $rows] < 2} {
        error "$path:2: a loop gain table needs two or more rows, found 1"
    }

    # Gain and unwrapped phase
    set points {}
    set number 1
    foreach row $rows {
        incr number
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error [format "%s:%d: T is 0 at %.12g Hz" $path $number $frequency]
        }
        set phase [expr {atan2($im, $re) * 45.0 / atan(1.0)}]
        if {[llength $points] > 0} {
            set previous [lindex $points end 3]
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend points [list [expr {log10($frequency)}] $magnitude [expr {20 * log10($magnitude)}] $phase]
    }

    # Loop at the ends
    lassign [lindex $rows 0] frequency
    lassign [lindex $points 0] -> magnitude -> phase
    if {$magnitude <= 1} {
        error [format "%s:2: |T| is %.6g at %.12g Hz, not above 1" $path $magnitude $frequency]
    }
    if {abs($phase) >= 90} {
        error [format "%s:2: the phase of T is %.6g degrees at %.12g Hz, not within 90 degrees of 0 (not negative feedback)" \
            $path $phase $frequency]
    }
    lassign [lindex $rows end] frequency
    lassign [lindex $points end] -> magnitude
    if {$magnitude >= 1} {
        error [format "%s:%d: |T| is %.6g at %.12g Hz, not below 1" $path $number $magnitude $frequency]
    }

    # Crossings of 0 dB
    set crossings {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low log0 magnitude0 db0 phase0
        lassign $high log1 magnitude1 db1 phase1
        if {($magnitude0 > 1) != ($magnitude1 > 1)} {
            set fraction [expr {$db0 / ($db0 - $db1)}]
            set crossing [expr {10 ** ($log0 + $fraction * ($log1 - $log0))}]
            set margin [expr {180 + $phase0 + $fraction * ($phase1 - $phase0)}]
            lappend crossings [list $crossing $margin]
        }
    }
    set least [lindex $crossings 0]
    foreach crossing $crossings {
        if {[lindex $crossing 1] < [lindex $least 1]} {
            set least $crossing
        }
    }

    # Gain at 1 kHz
    set target [expr {log10($gain_frequency)}]
    if {$target < [lindex $points 0 0]} {
        error [format "%s:2: the rows start at %.12g Hz, above %.12g Hz" $path [lindex $rows 0 0] $gain_frequency]
    }
    if {$target > [lindex $points end 0]} {
        error [format "%s:%d: the rows end at %.12g Hz, below %.12g Hz" $path $number [lindex $rows end 0] $gain_frequency]
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low log0 -> db0
        lassign $high log1 -> db1
        if {$target <= $log1} {
            set gain [expr {$db0 + ($db1 - $db0) * ($target - $log0) / ($log1 - $log0)}]
            break
        }
    }

    set figures [list \
        pm_deg       [lindex $least 1] \
        crossover_hz [lindex $least 0] \
        crossings    [llength $crossings] \
        gain_1k_db   $gain]
    set lines {}
    foreach {name value} $figures {
        lappend lines [format "%s = %.12g" $name $value]
    }
    if {[llength $crossings] > 1} {
        foreach crossing $crossings {
            lappend lines [format "crossing at %.6g Hz with a phase margin of %.4f degrees" {*}$crossing]
        }
    }
    return [dict create lines $lines]
}
