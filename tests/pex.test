# ==============================================================================
# pex.test                 Tests of the supply lumping of the extraction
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
    set status [catch {bukref::pex::run $root small signoff/extract.toml [file join $root build test pex.spice]} message]
    set ::env(PATH) $saved
    list $status $message
} -result {1 {signoff is not on PATH}}

cleanupTests
