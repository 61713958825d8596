# ==============================================================================
# pex.tcl                  Extracted top cell with its supplies lumped
# ==============================================================================
# Sign-off extracts the top cell with the resistance of every wire. On
# this block 10,143 of its 10,854 resistors lie in the VDD and VSS meshes,
# which carry tens of uA, and they tripled the time of every bench. The
# pieces of each supply are joined into one node here, every other net
# keeps its wiring, and sign-off simulates the result in place of its own.

namespace eval bukref::pex {
    namespace export lump run

    # Nets whose pieces are joined
    variable supplies {VDD VSS}
}

# The net that a node belongs to when it is a piece of a supply, else the
# node itself. Sign-off names the pieces NET__suffix.
proc bukref::pex::supply_of {node supplies} {
    foreach net $supplies {
        if {$node eq $net || [string match ${net}__* $node]} {
            return $net
        }
    }
    return $node
}

# text: a flat netlist as sign-off's extraction writes it, one element a
# line. Returns a dict with the new text and the counts of resistors and
# capacitors dropped because both their ends now lie on one supply.
proc bukref::pex::lump {text cell} {
    variable supplies
    set lines {}
    set dropped_r 0
    set dropped_c 0
    set kept_r 0
    set inside 0
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                error "line $number: subcircuit [lindex $words 1], not $cell"
            }
            set inside 1
        } elseif {$first eq ".ends"} {
            set ended 1
        } elseif {[string index $line 0] eq "+"} {
            error "line $number: continued lines are not read"
        } elseif {$inside && !$ended && [regexp {^[rc]} $first]} {
            if {[llength $words] < 4} {
                error "line $number: '$line' is no two-terminal element"
            }
            set a [supply_of [lindex $words 1] $supplies]
            set b [supply_of [lindex $words 2] $supplies]
            if {$a eq $b && $a in $supplies} {
                if {[string index $first 0] eq "r"} {
                    incr dropped_r
                } else {
                    incr dropped_c
                }
                continue
            }
            if {[string index $first 0] eq "r"} {
                incr kept_r
            }
            set line [join [lreplace $words 1 2 $a $b]]
        } elseif {$inside && !$ended && [regexp {^[xmqd]} $first]} {
            set line [join [lmap word $words {supply_of $word $supplies}]]
        }
        lappend lines $line
    }
    if {!$inside || !$ended} {
        error "no whole subcircuit $cell"
    }
    return [dict create text [join $lines \n] resistors_dropped $dropped_r \
        capacitors_dropped $dropped_c resistors_kept $kept_r]
}

# Extracts the cell with sign-off's extraction (configuration extract.toml,
# which names the cell's layout with its wiring's resistance) and writes
# the lumped netlist to out
proc bukref::pex::run {root cell config out} {
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set extracted [file join $root build extracted $cell.spice]
    file delete -force $extracted $out
    # signoff reads its configuration from the project's root
    set here [pwd]
    cd $root
    set failed [catch {exec -ignorestderr signoff extract $config $cell 2>@1} message]
    cd $here
    if {$failed} {
        error "signoff extract did not finish: $message"
    }
    if {![file isfile $extracted]} {
        error "signoff extract wrote no $extracted"
    }
    set channel [open $extracted r]
    set text [read $channel]
    close $channel
    set result [lump $text $cell]
    if {[dict get $result resistors_dropped] == 0} {
        error "$extracted holds no resistor of VDD or VSS; was it extracted with resistance?"
    }
    set lines [split [dict get $result text] \n]
    set head [list "* $cell, extracted by `signoff extract $config`, VDD and VSS lumped by `bin/bukref views`"]
    bukref::spec::write_file $out [join [list {*}$head {*}[lrange $lines 1 end]] \n]
    return $result
}
