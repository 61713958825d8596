# ==============================================================================
# pex.test                 Tests of the lumping and stand-ins of the extraction
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set channel [open [file join $root tests cases pex_small.spice] r]
set small [read $channel]
close $channel

proc lump_case {text} {
    list [catch {bukref::pex::lump $text small} message] $message
}

# ------------------------------------------------------------------------------
# Lumping
# ------------------------------------------------------------------------------

test pex-1 {pieces of one supply are joined, and what lay between them is dropped} -body {
    set result [bukref::pex::lump $small small]
    list [dict get $result resistors_dropped] [dict get $result capacitors_dropped] \
        [dict get $result resistors_kept]
} -result {3 1 3}

test pex-2 {devices and the elements that remain name the supply itself} -body {
    set result [bukref::pex::lump $small small]
    lmap line [split [dict get $result text] \n] {
        if {![regexp {^[XRC]} $line]} continue
        set line
    }
} -result {{X0 VDD a__a_1_2t0 VSS VSS sg13_hv_nmos w=1u l=1u} {R2 a__a_1_2t0 a 7.0} {R4 VSS_x VSS 1.0} {R5 VSSX__a_1_1t0 VSS 4.0} {C1 VDD VSS 2e-15} {C2 a VREF 3e-16}}

test pex-3 {a net named like a supply with one underscore or more letters is kept} -body {
    list [bukref::pex::supply_of VSS__x {VDD VSS}] [bukref::pex::supply_of VSS_x {VDD VSS}] \
        [bukref::pex::supply_of VSSX__x {VDD VSS}] [bukref::pex::supply_of xVSS__x {VDD VSS}] \
        [bukref::pex::supply_of VDD {VDD VSS}]
} -result {VSS VSS_x VSSX__x xVSS__x VDD}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test pex-4 {another subcircuit, no subcircuit and one never ended are refused} -body {
    list [lump_case [string map {".subckt small" ".subckt other"} $small]] \
        [lump_case "* nothing\n"] \
        [lump_case [string map {".ends small" ""} $small]]
} -result {{1 {line 2: subcircuit other, not small}} {1 {no whole subcircuit small}} {1 {no whole subcircuit small}}}

test pex-5 {a continued line and a resistor with one terminal are refused} -body {
    list [lump_case [string map {"R2 a__a_1_2t0 a 7.0" "R2 a__a_1_2t0 a 7.0\n+ tc1=0"} $small]] \
        [lump_case [string map {"R2 a__a_1_2t0 a 7.0" "R2 a__a_1_2t0"} $small]]
} -result {{1 {line 7: continued lines are not read}} {1 {line 6: 'R2 a__a_1_2t0' is no two-terminal element}}}

test pex-6 {the step fails when signoff is not on PATH} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $root build test nothing]
    set paths [bukref::pex::parse_paths "join E1 1\nhead E1 1\njoin E2 1\nhead E2 1\nreturn VSS 1"]
    set status [catch {bukref::pex::run $root small signoff/extract.toml \
        [file join $root build test pex.spice] $paths fake} message]
    set ::env(PATH) $saved
    list $status $message
} -result {1 {signoff is not on PATH}}

# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------

set channel [open [file join $root tests cases pex_standins.spice] r]
set lumped [read $channel]
close $channel

# Estimates, each net with its own values
set ohms [dict create \
    join   {E1 22.6 E2 19.0 NQ 3.1} \
    head   {E1 5.0  E2 4.5  NQ 6.25} \
    return {VSS 4.2}]

proc estimate {rows} {
    join [lmap {kind net ohm} $rows {format "%-6s %-4s %.3f" $kind $net $ohm}] \n
}

proc rows {ohms {order {E1 E2 NQ}}} {
    set rows {}
    foreach net $order {
        lappend rows join $net [dict get $ohms join $net] head $net [dict get $ohms head $net]
    }
    lappend rows return VSS [dict get $ohms return VSS]
}

proc apply_case {text rows} {
    list [catch {bukref::pex::standins $text [bukref::pex::parse_paths [estimate $rows]]} message] $message
}

proc parse_case {text} {
    list [catch {bukref::pex::parse_paths $text} message] $message
}

proc element {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no $name"
}

# The node at the end of the Rnpn resistors from an npn node, and their values
proc series {text from} {
    set links {}
    foreach line [split $text \n] {
        if {[string match Rnpn_* $line]} {
            lassign $line name a b ohm
            dict set links $a [list $b $ohm]
        }
    }
    set node $from
    set values {}
    while {[dict exists $links $node]} {
        lassign [dict get $links $node] node ohm
        lappend values $ohm
    }
    list $node $values
}

set applied [bukref::pex::standins $lumped [bukref::pex::parse_paths [estimate [rows $ohms]]]]
set text [dict get $applied text]

test pex-7 {every wiring resistor gets the TC of the kit's wiring, and a tie keeps its line} -body {
    list [dict get $applied tc_resistors] [element $text Rw0] [element $text Rw1] \
        [element $text Rw2] [element $text Rfloat0]
} -result {3 {Rw0 a__a_1_2t0 a 7.0 tc1=3.53e-3} {Rw1 b__a_3_4t0 b 3.5 tc1=3.53e-3} {Rw2 VREF net_5_6 1.25 tc1=3.53e-3} {Rfloat0 x4_gn 0 1e15}}

test pex-8 {a wiring resistor with a TC or any parameter, and a second pass, are refused} -body {
    list [apply_case [string map {"Rw1 b__a_3_4t0 b 3.5" "Rw1 b__a_3_4t0 b 3.5 tc1=1e-3"} $lumped] [rows $ohms]] \
        [apply_case [string map {"Rw2 VREF net_5_6 1.25" "Rw2 VREF net_5_6 1.25 m=2"} $lumped] [rows $ohms]] \
        [lindex [apply_case $text [rows $ohms]] 0]
} -result {{1 {line 17: wiring resistor 'Rw1 b__a_3_4t0 b 3.5 tc1=1e-3' carries parameters, and sign-off writes none}} {1 {line 18: wiring resistor 'Rw2 VREF net_5_6 1.25 m=2' carries parameters, and sign-off writes none}} 1}

test pex-9 {postsim=1 is added where it lacks, never twice, and another value is refused} -body {
    set once [bukref::pex::standins [string map {"rppd l=39.34u w=1u" "rppd l=39.34u w=1u postsim=1"} $lumped] \
        [bukref::pex::parse_paths [estimate [rows $ohms]]]]
    list [dict get $applied postsim_resistors] \
        [lmap name {X1 X2 X3 X4 X5} {regexp -all postsim [element $text $name]}] \
        [dict get $once postsim_resistors] [element [dict get $once text] X1] \
        [apply_case [string map {"rsil l=23.48u w=1u" "rsil l=23.48u w=1u postsim=0"} $lumped] [rows $ohms]]
} -result {3 {1 1 1 1 1} 2 {X1 e1__head a__a_1_2t0 VSS rppd l=39.34u w=1u postsim=1} {1 {line 5: X2 has postsim=0}}}

test pex-10 {the join then the head lie between the npn node and the resistor that was on it} -body {
    lassign [series $text e1] end values
    set total [expr {[dict get $ohms join E1] + [dict get $ohms head E1]}]
    list [expr {$end eq [lindex [element $text X1] 1]}] $end \
        [expr {abs([lindex $values 0] - [dict get $ohms join E1]) < 1e-9}] \
        [expr {abs([lindex $values 1] - [dict get $ohms head E1]) < 1e-9}] \
        [expr {abs([tcl::mathop::+ {*}$values] - $total) < 1e-9}] \
        [element $text Rnpn_join_e1] [element $text Rnpn_head_e1]
} -result {1 e1__head 1 1 1 {Rnpn_join_e1 e1 e1__join 22.6 tc1=3.53e-3} {Rnpn_head_e1 e1__join e1__head 5 tc1=3.53e-3}}

test pex-11 {unequal E1 and E2 land on their own nets in either order} -body {
    set found {}
    foreach order {{E1 E2 NQ} {E2 NQ E1}} {
        set result [bukref::pex::standins $lumped [bukref::pex::parse_paths [estimate [rows $ohms $order]]]]
        foreach {net node terminal} {E1 e1 1 E2 e2 2} {
            lassign [series [dict get $result text] $node] end values
            set wanted [list [dict get $ohms join $net] [dict get $ohms head $net]]
            lappend found [expr {$end eq [lindex [element [dict get $result text] X[string index $net 1]] $terminal]
                && [lmap value $values {format %.6f $value}] eq [lmap value $wanted {format %.6f $value}]}]
        }
        lappend found [dict get $result nodes]
    }
    set found
} -result {1 1 {E1 e1 E2 e2 NQ x4_nq} 1 1 {E2 e2 NQ x4_nq E1 e1}}

test pex-12 {NQ finds the op-amp's node after its prefix, and x4_na with no resistor stays} -body {
    lassign [series $text x4_nq] end values
    list $end $values [element $text X3] [element $text X11] [element $text X12] \
        [dict get $applied heads]
} -result {x4_nq__head {3.1 6.25} {X3 net_5_6 x4_nq__head VSS rppd l=44.25u w=1u postsim=1} {X11 x4_na x4_na VSS VSS npn13g2 nx=1} {X12 x4_gn x4_gn x4_na VSS sg13_hv_nmos w=1u l=1u} {E1 X1 E2 X2 NQ X3}}

test pex-13 {the core units' emitters return through their own resistor, dummies and the bias units stay} -body {
    list [dict get $applied core_units] [element $text Rnpn_return] \
        [lmap name {X6 X7 X8 X9 X10} {element $text $name}] \
        [lindex [split [string trim $text] \n] end]
} -result {3 {Rnpn_return vss__core VSS 4.2 tc1=3.53e-3} {{X6 e1 e1 vss__core VSS npn13g2 nx=1} {X7 e1 e1 vss__core VSS npn13g2 nx=1} {X8 e2 e2 vss__core VSS npn13g2 nx=1} {X9 VSS VSS VSS VSS npn13g2 nx=1} {X10 x4_nq x4_nq VSS VSS npn13g2 nx=1}} {.ends standins}}

# ------------------------------------------------------------------------------
# Refused estimates
# ------------------------------------------------------------------------------

test pex-14 {a node with no estimate and an estimate for an absent net fail, naming it} -body {
    list [apply_case $lumped [rows $ohms {E1 E2}]] \
        [apply_case $lumped [concat [rows $ohms] {join NB 1.0 head NB 1.0}]]
} -result {{1 {npn_paths gives no estimate for the npn13g2 node x4_nq, which carries X3}} {1 {npn_paths gives NB, but no npn13g2 node with a resistor on it is named so}}}

test pex-15 {garbled estimator output is refused} -body {
    set good [estimate [rows $ohms]]
    lmap text [list \
        "$good\njoin E3" \
        "$good\nwire E3 1.0" \
        "$good\njoin E3 1,5" \
        "$good\njoin E3 0.000" \
        "$good\njoin E3 -2.0" \
        "$good\njoin E3 nan" \
        "$good\nhead e1 5.0" \
        "$good\nreturn VDD 1.0" \
        [string map {"join   E1" "join   E7"} $good] \
        [string map {"head   E2" "head   E7"} $good] \
        [string map {"return VSS  4.200" ""} $good] \
        "$good\njoin NB 1.0"] {parse_case $text}
} -result {{1 {npn_paths line 8: 'join E3' is not KIND NET OHM}} {1 {npn_paths line 8: unknown kind 'wire'}} {1 {npn_paths line 8: '1,5' is not a number}} {1 {npn_paths line 8: join E3 of 0.000 ohm is not a positive finite value}} {1 {npn_paths line 8: join E3 of -2.0 ohm is not a positive finite value}} {1 {npn_paths line 8: 'nan' is not a number}} {1 {npn_paths line 8: head E1 is given twice}} {1 {npn_paths line 8: a second return, VDD}} {1 {npn_paths gives no join of E1}} {1 {npn_paths gives no head of E2}} {1 {npn_paths gives no return}} {1 {npn_paths gives no head of NB}}}

test pex-16 {an ambiguous net, two resistors on one npn node, a wire there and a stray emitter fail} -body {
    set twin "X20 x5_nq x5_nq VSS VSS npn13g2 nx=1\nX21 x5_nq t VSS rppd l=1u w=1u\n.ends standins"
    list [apply_case [string map [list ".ends standins" $twin] $lumped] [rows $ohms]] \
        [apply_case [string map {"X4 net_5_6 VREF" "X4 e1 VREF"} $lumped] [rows $ohms]] \
        [apply_case [string map {"Rw2 VREF net_5_6" "Rw2 VREF e2"} $lumped] [rows $ohms]] \
        [apply_case [string map {"X7 e1 e1 VSS" "X7 e1 e1 a"} $lumped] [rows $ohms]]
} -result {{1 {npn_paths gives NQ, which names the npn13g2 nodes x4_nq, x5_nq}} {1 {npn13g2 node e1 carries X1, X4, and npn_paths gives one head for it}} {1 {wiring resistor Rw2 already reaches the npn13g2 node e2, which npn_paths would count twice}} {1 {npn_paths gives the return on VSS, but X7 on e1 has its emitter on a}}}

# ------------------------------------------------------------------------------
# Estimator
# ------------------------------------------------------------------------------
# tests/cases/npn_paths_fake.py stands in for layout/npn_paths.py and prints
# the file given as its GDS, or fails with it.

proc paths_case {gds} {
    set cases [file join $::root tests cases]
    list [catch {bukref::pex::npn_paths [file join $cases npn_paths_fake.py] [file join $cases $gds] \
        [file join $cases npn_paths_good.txt] [file join $cases npn_paths_good.txt]} message] $message
}

test pex-17 {the estimator's lines are read, and its failure, a missing GDS or python3 fail the step} -body {
    lassign [paths_case npn_paths_good.txt] status output
    # auto_execok keeps what it found, whatever PATH says later
    set saved $::env(PATH)
    set ::env(PATH) [file join $root build test nothing]
    array unset ::auto_execs
    set bare [paths_case npn_paths_good.txt]
    set ::env(PATH) $saved
    array unset ::auto_execs
    list $status [bukref::pex::parse_paths $output] [paths_case npn_paths_failed.txt] \
        [string map [list $root ROOT] [paths_case npn_paths_absent.gds]] $bare
} -result {0 {join {E1 22.6 E2 19.0 NQ 3.1} head {E1 5.0 E2 5.0 NQ 5.0} return {VSS 4.2}} {1 {npn_paths: no npn13G2 unit under the Metal1 of E1}} {1 {no GDS ROOT/tests/cases/npn_paths_absent.gds}} {1 {python3 is not on PATH}}}

cleanupTests
