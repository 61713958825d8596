# ==============================================================================
# opamp.test               Tests of the op-amp bench and its figures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

set runs [file join $root build test opamp]
file delete -force $runs
file mkdir $runs

proc write {name text} {
    set path [file join $::runs $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Figures of a log
# ------------------------------------------------------------------------------

set good "offset_mv = 1.3e-02\nvout_v = 1.2\ngm_pair_us = 16.9\ngain_db = 115.7\nugf_hz = 5.2e+05\nphase_deg = 53.5\n"

test figures-1 {every figure of a log is read} -body {
    dict get [bukref::opamp::bench_figures [write good.log $good]] ugf_hz
} -result 5.2e+05

test figures-2 {a log without the unity-gain frequency is refused} -body {
    regsub {ugf_hz = \S+\n} $good {} text
    bukref::opamp::bench_figures [write no_ugf.log $text]
} -returnCodes error -match glob -result {*no_ugf.log: no figure ugf_hz}

test figures-3 {a garbled figure is refused} -body {
    regsub {gain_db = \S+} $good {gain_db = failed} text
    bukref::opamp::bench_figures [write garbled.log $text]
} -returnCodes error -match glob -result {*garbled.log: no figure gain_db}

test figures-4 {a missing log is refused} -body {
    bukref::opamp::bench_figures [file join $runs none.log]
} -returnCodes error -match glob -result {couldn't open*}

test figures-5 {the extracted run asks for every figure but the pair's gm} -body {
    regsub {gm_pair_us = \S+\n} $good {} text
    dict keys [bukref::opamp::bench_figures [write no_gm.log $text] {offset_mv vout_v gain_db ugf_hz phase_deg}]
} -result {offset_mv vout_v gain_db ugf_hz phase_deg}

# ------------------------------------------------------------------------------
# Deck of the extracted op-amp
# ------------------------------------------------------------------------------

set deck_lines {
    {* bench}
    {.include /x/netlist/bukref_bandgap.spice}
    {let gm_pair_us = @n.xamp.xmp1.nsg13_hv_pmos[gm] * 1e6}
    {print offset_mv vout_v gm_pair_us}
    {.end}
}

test extracted-1 {the extracted netlist replaces the block's, and the gm probe goes} -body {
    bukref::opamp::extracted_deck [join $deck_lines \n] /y/bukref_opamp.spice
} -result "* bench\n.include /y/bukref_opamp.spice\nprint offset_mv vout_v\n.end"

test extracted-2 {a bench without the probe line is refused} -body {
    bukref::opamp::extracted_deck [join [lreplace $deck_lines 2 2] \n] /y/bukref_opamp.spice
} -returnCodes error -result {the op-amp bench no longer has the lines that the extracted run replaces}

test extracted-3 {a missing extracted netlist is refused} -body {
    bukref::opamp::bench $root ihp-sg13g2 "tests/opamp.test" [file join $runs none.spice]
} -returnCodes error -match glob -result {*none.spice: no extracted netlist*}

# ------------------------------------------------------------------------------
# Against a second simulation and a hand calculation
# ------------------------------------------------------------------------------
# The bench runs the committed benches/opamp.sp on the committed netlist.
# Its offset at tt and 27 C must match VB - VA of the whole block, where the
# loop holds the same op-amp, and its unity-gain frequency must lie between
# gm / (4 pi Cc), where the mirror pole has taken half of the pair's
# current, and gm / (2 pi Cc). Cc is the MIM's area at the kit's area capacitance.

proc row {report corner temp} {
    set channel [open $report r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $corner && [lindex $line 1] == $temp} {
            return $line
        }
    }
    error "$report: no row for $corner at $temp C"
}

set report [bukref::opamp::bench $root ihp-sg13g2 "tests/opamp.test"]
lassign [row $report tt 27] - - offset vout gm gain ugf phase

test bench-1 {the offset matches VB - VA of the whole block at tt and 27 C} -body {
    set paths [bukref::kit::paths ihp-sg13g2]
    set models [dict get $paths models]
    set channel [open [file join $root benches tc.sp] r]
    regexp -line {^\.nodeset .*$} [read $channel] guess
    close $channel
    set folder [file join $runs block]
    file mkdir $folder
    set deck [write block/block.sp [join [list "* bandgap operating point at tt and 27 C" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".include [file join $root netlist bukref_bandgap.spice]" ".option reltol=1e-4 rshunt=1e12" $guess \
        "Vdd vdd 0 3.3" "Xdut vdd vref 0 bukref_bandgap" ".control" "op" \
        "let block_offset_mv = (v(xdut.b) - v(xdut.a)) * 1e3" \
        "let core_injection = @n.xdut.x5.xmsi.nsg13_hv_nmos\[ids\]" \
        "let bias_injection = @n.xdut.x4.xmbi.nsg13_hv_pmos\[ids\]" \
        "print block_offset_mv core_injection bias_injection" ".endc" ".end"] \n]]
    bukref::ngspice::run [list $deck] [dict get $paths spiceinit]
    set channel [open [file rootname $deck].log r]
    set ::block_log [read $channel]
    close $channel
    regexp -line {^block_offset_mv\s*=\s*(\S+)} $::block_log -> block
    expr {abs($offset - $block) <= 0.2 * abs($block) + 2e-3}
} -result 1

test startup-1 {both start-up injectors leak below 1 nA at the operating point} -body {
    set found {}
    foreach name {core_injection bias_injection} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $::block_log -> value]} {
            error "no figure $name in the block's log"
        }
        lappend found [expr {abs($value) < 1e-9}]
    }
    set found
} -result {1 1}

test bench-2 {the unity-gain frequency lies between the two hand bounds} -body {
    set channel [open [file join $root netlist bukref_bandgap.spice] r]
    regexp -line {^XCC \S+ \S+ cap_cmim w=(\S+)u l=(\S+)u} [read $channel] -> width length
    close $channel
    set miller [expr {$width * $length * $bukref::opamp::mim_density}]
    set high [expr {$gm * 1e-6 / (2.0 * acos(-1) * $miller)}]
    list [expr {$ugf * 1e3 >= $high / 2.0}] [expr {$ugf * 1e3 <= $high}]
} -result {1 1}

test bench-3 {OUT sits at the design's VREF} -body {
    expr {abs($vout - 1.2) < 1e-3}
} -result 1

cleanupTests
