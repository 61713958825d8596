# ==============================================================================
# ringdown.tcl             Phase margin from a closed-loop ring-down
# ==============================================================================

namespace eval bukref::ringdown {
    namespace export read margin

    # Swings below this share of the first are left to numerical noise
    variable floor 1e-3
}

# Rows {time vref} of the step bench's table after the step
proc bukref::ringdown::read {path start} {
    set lines [bukref::measure::lines $path "step table"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {time vref}} {
        error "$path:1: expected the columns 'time vref', found '$header'"
    }
    set rows {}
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$path:$number: expected 2 numbers, found '[string trim $line]'"
        }
        lassign $words time value
        set time [bukref::measure::number $time $path:$number]
        set value [bukref::measure::number $value $path:$number]
        if {$time <= $last} {
            error [format "%s:%d: the time %g s does not rise" $path $number $time]
        }
        set last $time
        if {$time > $start} {
            lappend rows [list $time $value]
        }
    }
    if {[llength $rows] < 3} {
        error [format "%s: fewer than 3 rows after the step at %g s" $path $start]
    }
    return $rows
}

# Extrema of VREF after the step, as {time value}, each turning the other
# way from the last
proc bukref::ringdown::extrema {rows} {
    set found {}
    set direction 0
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set slope [expr {[lindex $row 1] - [lindex $previous 1]}]
        set sense [expr {$slope > 0 ? 1 : ($slope < 0 ? -1 : 0)}]
        if {$sense != 0} {
            if {$direction != 0 && $sense != $direction} {
                lappend found $previous
            }
            set direction $sense
        }
        set previous $row
    }
    return $found
}

# The closed loop is taken as one pair of poles. Successive swings between
# extrema fall by exp(-pi zeta / sqrt(1 - zeta^2)) each half period, and a
# two-pole loop with that damping has the margin atan(2 zeta / sqrt(
# sqrt(1 + 4 zeta^4) - 2 zeta^2)). The first swing, which the step itself
# drives, is used only when no later pair of swings can be read.
proc bukref::ringdown::margin {path start} {
    variable floor
    set turns [extrema [read $path $start]]
    set swings {}
    set halves {}
    foreach this [lrange $turns 0 end-1] next [lrange $turns 1 end] {
        lappend swings [expr {abs([lindex $next 1] - [lindex $this 1])}]
        lappend halves [expr {[lindex $next 0] - [lindex $this 0]}]
    }
    set kept 0
    foreach swing $swings {
        if {$swing < $floor * [lindex $swings 0]} {
            break
        }
        incr kept
    }
    if {$kept < 2} {
        error "$path: [llength $turns] extrema after the step, too few to read a ring-down"
    }
    set swings [lrange $swings 0 $kept-1]
    set halves [lrange $halves 0 $kept-1]
    set first [expr {$kept > 2 ? 1 : 0}]
    set total 0.0
    set count 0
    foreach this [lrange $swings $first end-1] next [lrange $swings $first+1 end] {
        if {$next >= $this} {
            error [format "%s: a swing of %g V follows one of %g V, so the loop does not ring down" $path $next $this]
        }
        set total [expr {$total + log($this / $next)}]
        incr count
    }
    set decrement [expr {$total / $count}]
    set pi [expr {acos(-1)}]
    set zeta [expr {$decrement / sqrt($pi * $pi + $decrement * $decrement)}]
    set margin [expr {atan(2.0 * $zeta / sqrt(sqrt(1.0 + 4.0 * $zeta ** 4) - 2.0 * $zeta ** 2)) * 180.0 / $pi}]
    set period 0.0
    foreach half $halves {
        set period [expr {$period + 2.0 * $half / $kept}]
    }
    return [dict create pm_deg $margin zeta $zeta ring_hz [expr {1.0 / $period}] swings $kept]
}
