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

    set interp [interp create -safe]
    try {
        evaluate $interp $text $path
    } on error {message} {
        interp delete $interp
        error $message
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

# Runs a script in an interpreter one command at a time, so that an error
# names the line where its command starts
proc bukref::spec::evaluate {interp text path} {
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
        if {[catch {$interp eval $command} message]} {
            error "$path:$start: $message"
        }
        set command ""
    }
    if {[string trim $command] ne ""} {
        error "$path:$start: unbalanced braces or quotes in the command that starts here"
    }
}

# Writes a value into a 'set NAME VALUE' line of a spec file, keeping the
# rest of the line. Returns 1 when the file changed.
proc bukref::spec::write_value {path name value} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set pattern [format {^(set %s\s+)(\{[^\}]*\}|\S+)(.*)$} $name]
    set lines [split $text \n]
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp $pattern $line -> head old tail]} {
            lappend found $index $head $tail
        }
        incr index
    }
    if {[llength $found] != 3} {
        error "$path: no single 'set $name' line to write $name into"
    }
    lassign $found index head tail
    set updated [join [lreplace $lines $index $index "$head[list $value]$tail"] \n]
    if {$updated eq $text} {
        return 0
    }
    write_file $path $updated
    return 1
}

# Writes a file through a temporary one, so that a stopped run never leaves
# it half written
proc bukref::spec::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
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
