# ==============================================================================
# measure.tcl              Figures of the tc bench from its sweeps
# ==============================================================================

namespace eval bukref::measure {
    namespace export tc read_sweep read_prediction interpolate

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
