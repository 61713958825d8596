# ==============================================================================
# spec.tcl                 Reader of the design targets
# ==============================================================================

namespace eval bukref::spec {
    namespace export read
}

# The spec file is Tcl, but it is evaluated in a safe interpreter so that it
# can set values and do nothing else.
proc bukref::spec::read {path} {
    if {![file isfile $path]} {
        error "$path: no such spec file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: the spec file is empty"
    }

    # Commands are run one at a time, so that an error names the line where
    # its command starts
    set interp [interp create -safe]
    set command ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set start $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {$interp eval $command} message options]} {
            interp delete $interp
            error "$path:$start: $message"
        }
        set command ""
    }
    if {[string trim $command] ne ""} {
        interp delete $interp
        error "$path:$start: unbalanced braces or quotes in the command that starts here"
    }

    set spec [dict create]
    foreach name [$interp eval {info vars}] {
        if {$name in {tcl_platform tcl_version tcl_patchLevel tcl_interactive}} {
            continue
        }
        if {[$interp eval [list array exists $name]]} {
            continue
        }
        dict set spec $name [$interp eval [list set $name]]
    }
    interp delete $interp
    return $spec
}

# Number of tiles of the npn pair
proc bukref::spec::tiles {spec path} {
    if {![dict exists $spec M]} {
        error "$path: M is not set"
    }
    set m [dict get $spec M]
    if {![string is entier -strict $m]} {
        error "$path: M must be a whole number, got '$m'"
    }
    if {$m < 1} {
        error "$path: M must be at least 1, got $m"
    }
    return $m
}
