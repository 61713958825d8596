# ==============================================================================
# ngspice.tcl              Runs ngspice decks and reads their tables
# ==============================================================================

namespace eval bukref::ngspice {
    namespace export run read_table
}

# Number of cores, for the count of parallel runs. nproc follows
# OMP_NUM_THREADS, which the runs set to 1, so it is asked without it.
proc bukref::ngspice::cores {} {
    if {![catch {exec env -u OMP_NUM_THREADS nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each deck runs in its own folder with a copy of the kit's .spiceinit, on
# one thread, with at most one run per core at a time. A run fails on a
# non-zero exit or on an error line in its log.

proc bukref::ngspice::run {decks spiceinit} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1

    set waiting $decks
    set failures {}
    while {[llength $waiting] > 0} {
        set batch [lrange $waiting 0 [expr {[cores] - 1}]]
        set waiting [lrange $waiting [llength $batch] end]

        set running {}
        foreach deck $batch {
            set folder [file dirname $deck]
            file copy -force $spiceinit [file join $folder .spiceinit]
            set log [file rootname $deck].log
            file delete -force $log
            set channel [open [list | sh -c \
                "cd [list $folder] && exec ngspice -b [list [file tail $deck]] -o [list [file tail $log]] >/dev/null 2>&1"] r]
            lappend running $deck $log $channel
        }
        foreach {deck log channel} $running {
            read $channel
            set exited [catch {close $channel}]
            set problem [log_error $log]
            if {$problem eq "" && $exited} {
                set problem "$deck: ngspice exited with an error; see $log"
            }
            if {$problem ne ""} {
                lappend failures $problem
            }
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

# First error line of a log, as FILE:LINE: TEXT, or "" when there is none
proc bukref::ngspice::log_error {log} {
    if {![file isfile $log]} {
        return "$log: ngspice wrote no log"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {^\s*error\M|\merror:|fatal|could not find|aborted} $line]} {
            return "$log:$number: [string trim $line]"
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
# Reads a wrdata table (one scale, with vector names) and checks its
# columns and its scale. Returns a dict of column name to list of values.

proc bukref::ngspice::read_table {path columns scale} {
    if {![file isfile $path]} {
        error "$path: no such ngspice output"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        error "$path: the ngspice output is empty"
    }

    set header [lindex $lines 0]
    if {[lrange $header 1 end] ne $columns} {
        error "$path:1: expected the columns '$columns', found '[lrange $header 1 end]'"
    }

    set table [dict create]
    foreach column [concat scale $columns] {
        dict set table $column {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $columns] + 1} {
            error "$path:$number: expected [expr {[llength $columns] + 1}] numbers, found '$line'"
        }
        foreach column [concat scale $columns] value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
            dict lappend table $column $value
        }
    }

    set found [dict get $table scale]
    if {[llength $found] != [llength $scale]} {
        error "$path: expected [llength $scale] rows, found [llength $found]"
    }
    set number 1
    foreach value $found expected $scale {
        incr number
        if {abs($value - $expected) > 1e-6 * max(1.0, abs($expected))} {
            error "$path:$number: expected the sweep at $expected, found $value"
        }
    }
    return $table
}
