# ==============================================================================
# pex.tcl                  Extracted top cell with its supplies lumped
# ==============================================================================
# Sign-off extracts the top cell with the resistance of every wire. On
# this block 10,143 of its 10,854 resistors lie in the VDD and VSS meshes,
# which carry tens of uA, and they tripled the time of every bench. The
# pieces of each supply are joined into one node here, every other net
# keeps its wiring, and sign-off simulates the result in place of its own.

namespace eval bukref::pex {
    namespace export lump run npn_paths parse_paths standins

    # Nets whose pieces are joined
    variable supplies {VDD VSS}

    # Stand-ins for what the extraction leaves out
    variable wire_tc         3.53e-3
    variable resistor_models {rppd rsil rhigh}
    variable core_nets       {E1 E2}
    variable path_kinds      {join head return}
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

# ------------------------------------------------------------------------------
# Stand-ins for the extraction
# ------------------------------------------------------------------------------
# Sign-off writes the wiring with no TC, where the kit's Rparasitic has
# TC1 = 3.53e-3, and gives no wire to a node of an npn13g2. The resistors on
# those nodes also lack postsim=1, so the kit model adds their contacts on
# top of the extracted ones. The wires and contacts at the npn end come from
# layout/npn_paths.py instead.

# Runs the estimator and returns what it printed
proc bukref::pex::npn_paths {script gds layers tech} {
    if {[auto_execok python3] eq ""} {
        error "python3 is not on PATH"
    }
    foreach {what path} [list estimator $script GDS $gds "layer properties" $layers \
            technology $tech] {
        if {![file isfile $path]} {
            error "no $what $path"
        }
    }
    if {[catch {exec python3 -c "import klayout.db" 2>@1} message]} {
        error "python3 has no klayout module: [lindex [split [string trim $message] \n] end]"
    }

    # stderr goes to a file, because a pipe could fill while exec waits
    set channel [file tempfile errors]
    close $channel
    set failed [catch {exec python3 $script $gds $layers $tech 2> $errors} output]
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    file delete $errors
    if {$failed} {
        if {$message eq ""} {
            set message "npn_paths exited with no message: $output"
        }
        error $message
    }
    return $output
}

# text: the estimator's lines KIND NET OHM. Returns a dict of kind, then
# net in upper case, to ohms.
proc bukref::pex::parse_paths {text} {
    variable path_kinds
    variable core_nets
    set paths [dict create join {} head {} return {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 3} {
            error "npn_paths line $number: '$line' is not KIND NET OHM"
        }
        lassign $words kind net value
        if {$kind ni $path_kinds} {
            error "npn_paths line $number: unknown kind '$kind'"
        }
        if {![regexp {^\w+$} $net]} {
            error "npn_paths line $number: '$net' is no net name"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "npn_paths line $number: '$value' is not a number"
        }
        set ohm [expr {double($value)}]
        if {!($ohm > 0 && $ohm < 1e30)} {
            error "npn_paths line $number: $kind $net of $value ohm is not a positive finite value"
        }
        set net [string toupper $net]
        if {[dict exists $paths $kind $net]} {
            error "npn_paths line $number: $kind $net is given twice"
        }
        if {$kind eq "return" && [dict size [dict get $paths return]] > 0} {
            error "npn_paths line $number: a second return, $net"
        }
        dict set paths $kind $net $ohm
    }

    # Every net needs both pieces, and the core both nets
    foreach net [lsort -unique [concat $core_nets [dict keys [dict get $paths join]] \
            [dict keys [dict get $paths head]]]] {
        foreach kind {join head} {
            if {![dict exists $paths $kind $net]} {
                error "npn_paths gives no $kind of $net"
            }
        }
    }
    if {[dict size [dict get $paths return]] == 0} {
        error "npn_paths gives no return"
    }
    return $paths
}

# The model of an X line and the index of its word, or {} when it has none
proc bukref::pex::model_of {words} {
    for {set index [expr {[llength $words] - 1}]} {$index > 1} {incr index -1} {
        if {[string first = [lindex $words $index]] < 0} {
            return [list [string tolower [lindex $words $index]] $index]
        }
    }
    return {}
}

# text: the lumped netlist, paths: a dict from parse_paths. Returns a dict
# with the new text, the counts tc_resistors, postsim_resistors and
# core_units, and nodes and heads, which map each estimated net to its npn
# node and to the resistor moved off it.
proc bukref::pex::standins {text paths} {
    variable supplies
    variable wire_tc
    variable resistor_models
    variable core_nets

    # Elements of the subcircuit
    set lines [split $text \n]
    set inside 0
    set ends -1
    set taken {}
    set wires {}
    set resistors {}
    set units {}
    set npn_nodes {}
    set index -1
    foreach line $lines {
        incr index
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "line [expr {$index + 1}]: a second subcircuit"
            }
            set inside 1
        } elseif {$first eq ".ends"} {
            set ends $index
            break
        } elseif {!$inside || $first eq "" || [string match {[*.]*} $first]} {
            continue
        }
        foreach word $words {
            if {[string first = $word] < 0} {
                dict set taken [string tolower $word] 1
            }
        }
        if {[regexp {^rw[0-9]+$} $first]} {
            if {[llength $words] != 4} {
                error "line [expr {$index + 1}]: wiring resistor '$line' carries parameters, and sign-off writes none"
            }
            dict set wires $index [lrange $words 1 2]
        } elseif {[string index $first 0] eq "r"} {
            # Sign-off's ties to ground and between ports are no wires
            if {![regexp {^r(float|tie|label)[0-9]+$|^rsubstrate$} $first]} {
                error "line [expr {$index + 1}]: resistor [lindex $words 0] is neither wiring nor a tie of sign-off's"
            }
        } elseif {[string index $first 0] eq "x"} {
            lassign [model_of $words] model position
            if {$model in $resistor_models} {
                dict set resistors $index [lrange $words 1 [expr {$position - 1}]]
            } elseif {$model eq "npn13g2"} {
                if {$position != 5} {
                    error "line [expr {$index + 1}]: '$line' is no npn13g2 with c b e bn"
                }
                dict set units $index [lrange $words 1 4]
                foreach node [lrange $words 1 2] {
                    if {$node ni $supplies} {
                        dict set npn_nodes $node 1
                    }
                }
            }
        }
    }
    if {!$inside || $ends < 0} {
        error "no whole subcircuit"
    }

    # npn nodes that carry a kit resistor
    set carried {}
    dict for {index terminals} $resistors {
        foreach node [lsort -unique $terminals] {
            if {[dict exists $npn_nodes $node]} {
                dict lappend carried $node $index
            }
        }
    }
    dict for {node indices} $carried {
        if {[llength $indices] > 1} {
            set names [lmap index $indices {lindex [split [lindex $lines $index]] 0}]
            error "npn13g2 node $node carries [join $names {, }], and npn_paths gives one head for it"
        }
    }

    # Each estimated net on exactly one of them
    set nodes {}
    set heads {}
    foreach net [dict keys [dict get $paths join]] {
        set found {}
        foreach node [dict keys $carried] {
            if {[string equal -nocase $node $net] || [string match -nocase *_$net $node]} {
                lappend found $node
            }
        }
        if {[llength $found] == 0} {
            error "npn_paths gives $net, but no npn13g2 node with a resistor on it is named so"
        }
        if {[llength $found] > 1} {
            error "npn_paths gives $net, which names the npn13g2 nodes [join $found {, }]"
        }
        set node [lindex $found 0]
        dict for {other mapped} $nodes {
            if {$mapped eq $node} {
                error "npn_paths gives both $other and $net for the npn13g2 node $node"
            }
        }
        dict set nodes $net $node
        dict set heads $net [lindex [split [lindex $lines [dict get $carried $node]]] 0]
    }
    dict for {node indices} $carried {
        if {$node ni [dict values $nodes]} {
            set name [lindex [split [lindex $lines $indices]] 0]
            error "npn_paths gives no estimate for the npn13g2 node $node, which carries $name"
        }
    }
    dict for {index ends_of} $wires {
        foreach node $ends_of {
            if {$node in [dict values $nodes]} {
                set name [lindex [split [lindex $lines $index]] 0]
                error "wiring resistor $name already reaches the npn13g2 node $node, which npn_paths would count twice"
            }
        }
    }

    # Core units, whose emitters return through their own path
    lassign [dict get $paths return] return_net return_ohm
    set core_nodes [lmap net $core_nets {dict get $nodes $net}]
    set core {}
    set return_node ""
    dict for {index terminals} $units {
        lassign $terminals collector base emitter
        if {$collector ni $core_nodes} {
            continue
        }
        if {![string equal -nocase $emitter $return_net]} {
            set name [lindex [split [lindex $lines $index]] 0]
            error "npn_paths gives the return on $return_net, but $name on $collector has its emitter on $emitter"
        }
        set return_node $emitter
        lappend core $index
    }
    if {[llength $core] == 0} {
        error "no npn13g2 has its collector on [join $core_nodes { or }]"
    }
    set core_node [string tolower $return_node]__core

    # New nodes and names must be free
    set added {}
    set fresh [list $core_node Rnpn_return]
    foreach net [dict keys $nodes] {
        set node [dict get $nodes $net]
        lappend added Rnpn_join_$node $node ${node}__join [dict get $paths join $net]
        lappend added Rnpn_head_$node ${node}__join ${node}__head [dict get $paths head $net]
        lappend fresh Rnpn_join_$node ${node}__join Rnpn_head_$node ${node}__head
    }
    lappend added Rnpn_return $core_node $return_node $return_ohm
    foreach word $fresh {
        if {[dict exists $taken [string tolower $word]]} {
            error "$word is already in the netlist"
        }
    }

    # Edits in place
    set tc_count 0
    foreach index [dict keys $wires] {
        lset lines $index "[lindex $lines $index] tc1=$wire_tc"
        incr tc_count
    }
    set postsim_count 0
    dict for {index terminals} $resistors {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set given [lsearch -all -inline -nocase -glob $words postsim=*]
        if {[llength $given] == 0} {
            lappend words postsim=1
            incr postsim_count
        } elseif {![string equal -nocase $given postsim=1]} {
            error "line [expr {$index + 1}]: [lindex $words 0] has [join $given]"
        }
        set moved [lmap word [lrange $words 1 [llength $terminals]] {
            if {$word in [dict values $nodes]} {
                set word ${word}__head
            }
            set word
        }]
        lset lines $index [join [lreplace $words 1 [llength $terminals] {*}$moved]]
    }
    foreach index $core {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lset lines $index [join [lreplace $words 3 3 $core_node]]
    }

    # Paths before the end of the subcircuit
    set inserted [lmap {name from to ohm} $added {
        format "%s %s %s %.6g tc1=%s" $name $from $to $ohm $wire_tc
    }]
    set lines [linsert $lines $ends {*}$inserted]
    return [dict create text [join $lines \n] tc_resistors $tc_count \
        postsim_resistors $postsim_count core_units [llength $core] nodes $nodes heads $heads]
}

# Extracts the cell with sign-off's extraction (configuration extract.toml,
# which names the cell's layout with its wiring's resistance), lumps the
# supplies, adds the stand-ins from paths (a dict from parse_paths, which
# the command estimator wrote) and writes the result to out
proc bukref::pex::run {root cell config out paths estimator} {
    variable wire_tc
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
    set result [dict merge $result [standins [dict get $result text] $paths]]
    set lines [split [dict get $result text] \n]
    set head [list "* $cell, extracted by `signoff extract $config`, VDD and VSS lumped by `bin/bukref views`" \
        "* Stand-ins by `bin/bukref views`: tc1=$wire_tc on every wiring resistor, postsim=1 on every kit resistor," \
        "* the npn wiring, contacts and emitter return of `$estimator` as Rnpn_*"]
    bukref::spec::write_file $out [join [list {*}$head {*}[lrange $lines 1 end]] \n]
    return $result
}
