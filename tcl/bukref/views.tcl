# ==============================================================================
# views.tcl                LEF view of a laid-out cell
# ==============================================================================

namespace eval bukref::views {
    namespace export run lef_write read_lef check ports header

    # Every shape but the drawn pin shapes is hidden under one obstruction
    # on each layer that the cell uses
    variable lef_options {-hide -pinonly}

    # Layers on which a pin can be reached
    variable metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    # Package folder, for the script that Magic runs
    variable library [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------------------------
# Inside Magic
# ------------------------------------------------------------------------------
# Magic creates an empty cell for a name that it does not know, so the cell
# is looked up first. The done file lists the cells that the GDS holds.

proc bukref::views::lef_write {cell gds lef done} {
    variable lef_options
    gds read $gds
    set cells [cellname list allcells]
    if {$cell in $cells} {
        load $cell
        select top cell
        lef write $lef {*}$lef_options
    }
    set channel [open $done w]
    puts $channel $cells
    close $channel
}

# ------------------------------------------------------------------------------
# Reading a LEF
# ------------------------------------------------------------------------------
# Reads the one macro of a LEF as written by Magic, one statement a line.
# Returns a dict:
#   macro         name
#   size          {width height}
#   pins          {name {layer {{x1 y1 x2 y2} ...}}}
#   obstructions  {layer {{x1 y1 x2 y2} ...}}

proc bukref::views::read_lef {text} {
    set lef [dict create macro "" size {} pins {} obstructions {}]
    set blocks {}
    set layer ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*} $line {} line
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$ended} {
            error "line $number: text after END LIBRARY"
        }
        set first [lindex $words 0]
        set block [lindex $blocks end]
        lassign $block kind name

        # Block openers and ends
        if {$first eq "END"} {
            if {$kind eq ""} {
                if {$words ne {END LIBRARY}} {
                    error "line $number: '$line' outside a macro"
                }
                set ended 1
            } elseif {$kind in {PORT OBS}} {
                if {[llength $words] != 1} {
                    error "line $number: $kind ends with '$line'"
                }
                set blocks [lrange $blocks 0 end-1]
                set layer ""
            } elseif {$words ne [list END $name]} {
                error "line $number: '$line' inside $kind $name"
            } else {
                set blocks [lrange $blocks 0 end-1]
            }
            continue
        }
        if {$kind eq "" && $first eq "MACRO"} {
            if {[dict get $lef macro] ne ""} {
                error "line $number: a second macro [lindex $words 1]"
            }
            if {[llength $words] != 2} {
                error "line $number: MACRO takes one name"
            }
            dict set lef macro [lindex $words 1]
            lappend blocks $words
            continue
        }
        if {$kind eq "MACRO" && $first eq "PIN"} {
            if {[llength $words] != 2} {
                error "line $number: PIN takes one name"
            }
            if {[dict exists $lef pins [lindex $words 1]]} {
                error "line $number: a second PIN [lindex $words 1]"
            }
            dict set lef pins [lindex $words 1] {}
            lappend blocks $words
            continue
        }
        if {($kind eq "MACRO" && $first eq "OBS") || ($kind eq "PIN" && $first eq "PORT")} {
            if {[llength $words] != 1} {
                error "line $number: '$line'"
            }
            lappend blocks [list $first $name]
            continue
        }

        # Statements
        if {[lindex $words end] ne ";"} {
            error "line $number: '$line' has no closing ;"
        }
        if {$kind eq "MACRO" && $first eq "SIZE"} {
            lassign $words - width by height
            if {[llength $words] != 5 || $by ne "BY" || ![string is double -strict $width] \
                    || ![string is double -strict $height]} {
                error "line $number: '$line' is no SIZE"
            }
            dict set lef size [list $width $height]
        } elseif {$kind in {PORT OBS} && $first eq "LAYER"} {
            if {[llength $words] != 3} {
                error "line $number: LAYER takes one name"
            }
            set layer [lindex $words 1]
        } elseif {$kind in {PORT OBS} && $first eq "RECT"} {
            set box [lrange $words 1 end-1]
            if {[llength $box] != 4} {
                error "line $number: RECT takes four numbers"
            }
            foreach value $box {
                if {![string is double -strict $value]} {
                    error "line $number: '$value' in RECT is no number"
                }
            }
            lassign $box x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} {
                error "line $number: RECT $box is empty"
            }
            if {$layer eq ""} {
                error "line $number: RECT before any LAYER"
            }
            set key [expr {$kind eq "OBS" ? {obstructions} : [list pins $name]}]
            set shapes [dict get $lef {*}$key]
            dict lappend shapes $layer $box
            dict set lef {*}$key $shapes
        } elseif {$kind in {PORT OBS}} {
            error "line $number: $first is not read"
        }
    }
    if {[llength $blocks] > 0} {
        error "the text ends inside [lindex $blocks end]"
    }
    if {!$ended} {
        error "no END LIBRARY"
    }
    if {[dict get $lef macro] eq ""} {
        error "no MACRO"
    }
    if {[dict get $lef size] eq ""} {
        error "macro [dict get $lef macro] has no SIZE"
    }
    return $lef
}

# ------------------------------------------------------------------------------
# Checks of a LEF
# ------------------------------------------------------------------------------
# Every port of the cell needs a PIN on metal, and the LEF holds no other
# PIN and at least one obstruction.

proc bukref::views::check {lef cell ports} {
    variable metals
    if {[dict get $lef macro] ne $cell} {
        error "the LEF holds macro [dict get $lef macro], not $cell"
    }
    set problems {}
    set missing {}
    foreach port $ports {
        if {![dict exists $lef pins $port]} {
            lappend missing $port
            continue
        }
        set on_metal 0
        foreach layer [dict keys [dict get $lef pins $port]] {
            if {$layer in $metals} {
                set on_metal 1
            }
        }
        if {!$on_metal} {
            lappend problems "PIN $port has no shape on metal"
        }
    }
    if {[llength $missing] > 0} {
        lappend problems "no PIN for port [join $missing {, }]"
    }
    foreach pin [dict keys [dict get $lef pins]] {
        if {$pin ni $ports} {
            lappend problems "PIN $pin is no port of $cell"
        }
    }
    if {[dict size [dict get $lef obstructions]] == 0} {
        lappend problems "no obstruction"
    }
    if {[llength $problems] > 0} {
        error "LEF of $cell: [join $problems {; }]"
    }
}

# ------------------------------------------------------------------------------
# Ports and header
# ------------------------------------------------------------------------------

# Ports of a cell, from its subcircuit in a netlist
proc bukref::views::ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "$netlist: not found"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set cells [bukref::netlist::subckts $text]
    if {![dict exists $cells $cell]} {
        error "$netlist: no subcircuit $cell"
    }
    return [lindex [dict get $cells $cell] 0]
}

proc bukref::views::header {cell command} {
    set rule "# [string repeat = 78]"
    return [join [list $rule [format "# %-24s %s" $cell.lef "Pins and obstructions of the cell"] $rule \
        "# Generated by `$command`. Do not edit." "" ""] \n]
}

# ------------------------------------------------------------------------------
# LEF of one cell
# ------------------------------------------------------------------------------
# Magic writes the LEF into the run folder, and the checked LEF with its
# header goes to out. A failed run leaves no LEF at out.

proc bukref::views::run {cell gds netlist folder out magicrc command} {
    file delete -force $out
    foreach path [list $gds $magicrc] {
        if {![file isfile $path]} {
            error "$path: not found"
        }
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set ports [ports $netlist $cell]

    # Magic script
    file mkdir $folder
    set raw [file join $folder $cell.lef]
    set done [file join $folder done]
    file delete -force $raw $done
    variable library
    set lines [list \
        [list lappend auto_path $library] \
        [list package require bukref] \
        [list bukref::views::lef_write $cell [file normalize $gds] [file normalize $raw] [file normalize $done]] \
        {quit -noprompt}]
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    set log [file join $folder magic.log]
    catch {exec -ignorestderr magic -dnull -noconsole -rcfile $magicrc $script >& $log}
    if {![file isfile $done]} {
        error "Magic did not finish the LEF of $cell; see $log"
    }
    set channel [open $done r]
    set cells [string trim [read $channel]]
    close $channel
    if {$cell ni $cells} {
        error "$gds holds no cell $cell"
    }
    if {![file isfile $raw]} {
        error "Magic wrote no LEF of $cell; see $log"
    }

    # Check and header
    set channel [open $raw r]
    set text [read $channel]
    close $channel
    if {[catch {read_lef $text} lef]} {
        error "$raw: $lef"
    }
    check $lef $cell $ports
    bukref::spec::write_file $out "[header $cell $command]$text"
    return [dict create pins [dict keys [dict get $lef pins]] \
        obstructions [dict keys [dict get $lef obstructions]] size [dict get $lef size]]
}
