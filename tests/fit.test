# ==============================================================================
# fit.test                 Tests of the kit runs and fits
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

proc case {name} {
    return [file join $::root tests cases $name]
}

proc bukref {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

set temps [bukref::kit::temperatures {-40 125}]
set k_over_q $bukref::kit::k_over_q
set T0 $bukref::kit::T0

# Meijer VBE(T) of known parameters, with an optional current law
proc synthetic_vbe {eta vg0 vbe0 c2 {currents {}}} {
    set values {}
    set row 0
    foreach temp $::temps {
        set T [expr {$temp + 273.15}]
        set VT [expr {$::k_over_q * $T}]
        set value [expr {$vg0 * (1 - $T / $::T0) + $vbe0 * $T / $::T0 \
            - $eta * $VT * log($T / $::T0) + $c2 * ($T - $::T0) ** 2}]
        if {[llength $currents] > 0} {
            set value [expr {$value + $VT * log([lindex $currents $row] / 5e-6)}]
        }
        lappend values $value
        incr row
    }
    return $values
}

# ------------------------------------------------------------------------------
# Fits of synthetic curves
# ------------------------------------------------------------------------------

test vbe-1 {a plain Meijer curve gives back eta and Vg0} -body {
    set fit [bukref::fit::vbe $temps [synthetic_vbe 3.6 1.12 0.70 0.0]]
    list [expr {abs([dict get $fit eta] - 3.6) < 0.01}] \
        [expr {abs([dict get $fit vg0] - 1.12) < 1e-4}] \
        [expr {[dict get $fit residual] < 1e-6}]
} -result {1 1 1}

test vbe-2 {a curve with c2 gives back eta, Vg0 and c2} -body {
    set fit [bukref::fit::vbe $temps [synthetic_vbe 1.9 1.04 0.60 -3.5e-7]]
    list [expr {abs([dict get $fit eta] - 1.9) < 0.01}] \
        [expr {abs([dict get $fit vg0] - 1.04) < 1e-4}] \
        [expr {abs([dict get $fit c2] + 3.5e-7) < 1e-9}]
} -result {1 1 1}

test vbe-3 {eta_eff carries the curvature of c2} -body {
    set fit [bukref::fit::vbe $temps [synthetic_vbe 1.9 1.04 0.60 -3.5e-7]]
    format %.4f [dict get $fit eta_eff]
} -result [format %.4f [expr {1.9 + 2 * 3.5e-7 * 300.15 / (1.380649e-23 / 1.602176634e-19)}]]

test vbe-4 {a PTAT current is taken out before the fit} -body {
    set currents {}
    foreach temp $temps {
        lappend currents [expr {5e-6 * ($temp + 273.15) / $T0}]
    }
    set fit [bukref::fit::vbe $temps [synthetic_vbe 3.3 1.15 0.68 0.0 $currents] $currents]
    list [expr {abs([dict get $fit eta] - 3.3) < 0.01}] \
        [expr {abs([dict get $fit vg0] - 1.15) < 1e-4}]
} -result {1 1}

test emission-1 {dVBE of a known n(T) gives back n0 and n1} -body {
    set dvbe {}
    foreach temp $temps {
        set T [expr {$temp + 273.15}]
        lappend dvbe [expr {(1.018 + 1.5e-4 * ($T - $T0)) * $k_over_q * $T * log(8.0)}]
    }
    set fit [bukref::fit::emission $temps $dvbe]
    list [format %.6f [dict get $fit n0]] [format %.3e [dict get $fit n1]]
} -result {1.018000 1.500e-04}

test emission-2 {a measured current ratio replaces ln 8} -body {
    set dvbe {}
    set ratios {}
    foreach temp $temps {
        set T [expr {$temp + 273.15}]
        set ratio [expr {8.0 * (1.0 + 0.001 * ($T - 233.15))}]
        lappend ratios $ratio
        lappend dvbe [expr {1.02 * $k_over_q * $T * log($ratio)}]
    }
    set fit [bukref::fit::emission $temps $dvbe $ratios]
    list [format %.6f [dict get $fit n0]] [expr {abs([dict get $fit n1]) < 1e-9}]
} -result {1.020000 1}

test emission-3 {a ratio of 1 or less is refused} -body {
    bukref::fit::emission {0 50 100} {0.05 0.06 0.07} {8 1.0 8}
} -returnCodes error -result {the current ratio of the pair is 1.0, not above 1}

test resistor-1 {a known TC1 and TC2 come back} -body {
    set resistance {}
    foreach temp $temps {
        set delta [expr {$temp + 273.15 - $T0}]
        lappend resistance [expr {1000.0 * (1 + 170e-6 * $delta + 0.4e-6 * $delta ** 2)}]
    }
    set fit [bukref::fit::resistor $temps $resistance]
    list [format %.3f [dict get $fit r0]] [format %.2f [expr {[dict get $fit tc1] * 1e6}]] \
        [format %.3f [expr {[dict get $fit tc2] * 1e6}]]
} -result {1000.000 170.00 0.400}

# ------------------------------------------------------------------------------
# Residual limit
# ------------------------------------------------------------------------------
# A wobble that no fit term can follow is scaled so that the fit leaves just
# over or just under the limit.

proc wobbled {worst} {
    set clean [synthetic_vbe 3.6 1.12 0.70 0.0]
    set wobble {}
    set index 0
    foreach value $clean {
        lappend wobble [expr {sin(1.7 * $index) * 1e-4}]
        incr index
    }
    set plain [dict get [bukref::fit::vbe $::temps $wobble] residual]
    set values {}
    foreach value $clean delta $wobble {
        lappend values [expr {$value + $delta * $worst / $plain}]
    }
    return [bukref::fit::vbe $::temps $values]
}

test gate-1 {a fit just past 100 uV stops the tool} -body {
    bukref::fit::gate [wobbled 100.5e-6] 100e-6 "VBE at 5u, hbt_typ" vbe.txt
} -returnCodes error -result {vbe.txt: the fit of VBE at 5u, hbt_typ leaves a residual of 0.0001005, above 0.0001}

test gate-2 {a fit just inside 100 uV passes} -body {
    bukref::fit::gate [wobbled 99.5e-6] 100e-6 "VBE at 5u, hbt_typ" vbe.txt
} -result {}

# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

test worst-1 {the larger residual is taken, larger last} {
    expr {[bukref::fit::worst {1e-6 -3e-6}] == 3e-6}
} 1

test worst-2 {the larger residual is taken, larger first} {
    expr {[bukref::fit::worst {-3e-6 1e-6}] == 3e-6}
} 1

proc kit_worst {first second} {
    set vbe [list typ 1e-6 [dict create eta 2 vg0 1 c2 0 vbe0 0.6 eta_eff 4 residual $first] \
                  bcs 2e-6 [dict create eta 2 vg0 1 c2 0 vbe0 0.6 eta_eff 4 residual $second]]
    set text [bukref::fit::kit_file {} $vbe {} {} {} {} test]
    regexp -line {^worst vbe .*$} $text line
    return [regsub -all {\s+} $line { }]
}

test worst-3 {the kit file names the worst VBE fit, worse one last} {
    kit_worst 2e-6 5e-6
} {worst vbe 5.00 uV bcs 2e-06}

test worst-4 {the kit file names the worst VBE fit, worse one first} {
    kit_worst 5e-6 2e-6
} {worst vbe 5.00 uV typ 1e-06}

# ------------------------------------------------------------------------------
# MOS fits of synthetic curves
# ------------------------------------------------------------------------------
# gm/ID = 20 - sum of b tanh((VGS - V) / 0.1), so that gm/ID falls fastest at
# the V of the largest b. ID is its integral, and gds = ID / 20 V, so that
# the gain is 20 gm/ID.

proc synthetic_mos {falls {sweep_end 1.6}} {
    set vgs {}
    set id {}
    set gm {}
    set gds {}
    for {set index 0} {$index <= round($sweep_end / 0.005)} {incr index} {
        set v [expr {$index * 0.005}]
        set ratio 20.0
        set exponent [expr {20.0 * $v}]
        foreach {fall centre} $falls {
            set ratio [expr {$ratio - $fall * tanh(($v - $centre) / 0.1)}]
            set exponent [expr {$exponent - $fall * 0.1 * log(cosh(($v - $centre) / 0.1))}]
        }
        set current [expr {1e-12 * exp($exponent)}]
        lappend vgs $v
        lappend id $current
        lappend gm [expr {$current * $ratio}]
        lappend gds [expr {$current / 20.0}]
    }
    return [list $vgs $id $gm $gds]
}

proc synthetic_current {falls v} {
    set exponent [expr {20.0 * $v}]
    foreach {fall centre} $falls {
        set exponent [expr {$exponent - $fall * 0.1 * log(cosh(($v - $centre) / 0.1))}]
    }
    return [expr {1e-12 * exp($exponent)}]
}

proc fit_synthetic {falls {sweep_end 1.6}} {
    lassign [synthetic_mos $falls $sweep_end] vgs id gm gds
    return [bukref::fit::mos $vgs $id $gm $gds 10.0 2.0 $bukref::kit::overdrives]
}

test mos-1 {VT is where gm/ID falls fastest, between sweep points} -body {
    set fit [fit_synthetic {8 0.5123}]
    expr {abs([dict get $fit vt] - 0.5123) < 0.2e-3}
} -result 1

test mos-2 {the density is ID/(W/L) at VT + overdrive} -body {
    set fit [fit_synthetic {8 0.5123}]
    set vt [dict get $fit vt]
    set result {}
    foreach point [dict get $fit points] {
        lassign $point overdrive density
        set expected [expr {[synthetic_current {8 0.5123} [expr {$vt + $overdrive}]] * 2.0 / 10.0}]
        lappend result [expr {abs($density / $expected - 1.0) < 1e-3}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test mos-3 {gm/ID and the gain at each overdrive} -body {
    set fit [fit_synthetic {8 0.5123}]
    set vt [dict get $fit vt]
    set result {}
    foreach point [dict get $fit points] {
        lassign $point overdrive density gm_id gain
        set expected [expr {20.0 - 8.0 * tanh(($vt + $overdrive - 0.5123) / 0.1)}]
        lappend result [expr {abs($gm_id - $expected) < 1e-3 * $expected \
            && abs($gain - 20.0 * $gm_id) < 1e-6 * $gain}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test mos-4 {of two falls the steeper is taken, steeper first} -body {
    set fit [fit_synthetic {8 0.4 4 0.9}]
    expr {abs([dict get $fit vt] - 0.4) < 1e-3}
} -result 1

test mos-5 {of two falls the steeper is taken, steeper last} -body {
    set fit [fit_synthetic {4 0.4 8 0.9}]
    expr {abs([dict get $fit vt] - 0.9) < 1e-3}
} -result 1

test mos-6 {a fall at the end of the sweep is refused} -body {
    fit_synthetic {8 1.7}
} -returnCodes error -result {gm/ID falls fastest at the end of the sweep, so VT cannot be found}

test mos-7 {VT + 0.4 V just inside the sweep passes} -body {
    set fit [fit_synthetic {8 1.19}]
    lindex [dict get $fit points] end 0
} -result 0.4

test mos-8 {VT + 0.4 V just past the sweep is refused} -body {
    fit_synthetic {8 1.21}
} -returnCodes error -match glob -result {VT + 0.4 V is 1.61*, outside the sweep from 0 to 1.6 V}

test mos-9 {a current that is not positive is refused} -body {
    lassign [synthetic_mos {8 0.5}] vgs id gm gds
    bukref::fit::mos $vgs [lreplace $id 3 3 0.0] $gm $gds 10.0 2.0 $bukref::kit::overdrives
} -returnCodes error -result {the drain current is 0.0 A, not positive}

test mos-10 {a density that does not rise is refused} -body {
    lassign [synthetic_mos {8 0.5}] vgs id gm gds
    bukref::fit::mos $vgs $id $gm $gds 10.0 2.0 {0.1 0.2 0.2}
} -returnCodes error -result {the density at VT + 0.2 V does not rise with the overdrive}

test mos-11 {a missing MOS table stops the fit, naming the file} -setup {
    set build [makeDirectory mos_missing]
} -body {
    bukref::fit::mos_tables $build
} -cleanup {
    removeDirectory mos_missing
} -returnCodes error -match glob -result {*mos_missing/sg13_hv_pmos_tt/mos_m40.txt: no such ngspice output}

test mos-12 {a MOS table of other columns stops the fit} -setup {
    set build [makeDirectory mos_garbled]
    file mkdir [file join $build sg13_hv_pmos_tt]
    file copy [case table_good.txt] [file join $build sg13_hv_pmos_tt mos_m40.txt]
} -body {
    bukref::fit::mos_tables $build
} -cleanup {
    removeDirectory mos_garbled
} -returnCodes error -match glob -result {*mos_garbled/sg13_hv_pmos_tt/mos_m40.txt:1: expected the columns 'i(vd1) *', found 'v(a) v(b)'}

test mos-13 {the kit file's MOS section reads back} -setup {
    set fit [fit_synthetic {8 0.5123}]
    set mos_fits [list sg13_hv_nmos tt 2.0 27 $fit]
    set text [bukref::fit::kit_file {} {} {} {} {} {} test $mos_fits]
    set path [makeFile $text kit_mos.tcl]
} -body {
    set kit [bukref::mos::read $path]
    list [expr {abs([bukref::mos::vt $kit sg13_hv_nmos tt 2 27] - [dict get $fit vt]) < 1e-5}] \
        [expr {abs([bukref::mos::density $kit sg13_hv_nmos tt 2 27 0.2] \
            / [lindex [dict get $fit points] 3 1] - 1.0) < 1e-5}] \
        [dict get $kit mos units]
} -cleanup {
    removeFile kit_mos.tcl
} -result {1 1 {sg13_hv_nmos {10.0 1.0}}}

# Three vectors (ID, gm, gds) for each of the six hv lengths
test mos-14 {a PMOS deck holds source and bulk on VDD and a table for each temperature} -body {
    lassign [bukref::extract::mos_deck sg13_hv_pmos tt] text vectors
    list [regexp -line {^XM1 d1 g vdd vdd sg13_hv_pmos w=10u l=1u ng=1$} $text] \
        [regexp -all -line {^wrdata mos_(m40|27|125)\.txt } $text] [llength $vectors]
} -result {1 3 18}

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

test table-1 {a good table is read} -body {
    dict get [bukref::ngspice::read_table [case table_good.txt] {v(a) v(b)} {-40 -35 -30}] v(b)
} -result {6.726641907162e-01 6.641485097722e-01 6.560000000000e-01}

test table-2 {a garbled table is refused with its file and line} -body {
    bukref::ngspice::read_table [case table_garbled.txt] {v(a) v(b)} {-40 -35 -30}
} -returnCodes error -match glob -result {*table_garbled.txt:3: 'six' is not a number}

test table-3 {a short row is refused with its file and line} -body {
    bukref::ngspice::read_table [case table_short.txt] {v(a) v(b)} {-40 -35 -30}
} -returnCodes error -match glob -result {*table_short.txt:3: expected 3 numbers, *}

test table-4 {an empty table is refused} -body {
    bukref::ngspice::read_table [case table_empty.txt] {v(a) v(b)} {-40 -35 -30}
} -returnCodes error -match glob -result {*table_empty.txt: the ngspice output is empty}

test table-5 {a missing table is refused} -body {
    bukref::ngspice::read_table [case table_no_such_file.txt] {v(a) v(b)} {-40 -35 -30}
} -returnCodes error -match glob -result {*table_no_such_file.txt: no such ngspice output}

test table-6 {a sweep that stops early is refused} -body {
    bukref::ngspice::read_table [case table_good.txt] {v(a) v(b)} {-40 -35 -30 -25}
} -returnCodes error -match glob -result {*table_good.txt: expected 4 rows, found 3}

test table-7 {other columns are refused} -body {
    bukref::ngspice::read_table [case table_good.txt] {v(a) v(c)} {-40 -35 -30}
} -returnCodes error -match glob -result {*table_good.txt:1: expected the columns 'v(a) v(c)', found 'v(a) v(b)'}

test fit-run-1 {an empty output stops the fit, naming the file} -setup {
    set build [makeDirectory fit_empty]
    file mkdir [file join $build vbe_typ]
    close [open [file join $build vbe_typ vbe.txt] w]
} -body {
    bukref::fit::run {kit ihp-sg13g2} spec.tcl $build [file join $build kit.tcl] test
} -cleanup {
    removeDirectory fit_empty
} -returnCodes error -match glob -result {*fit_empty/vbe_typ/vbe.txt: the ngspice output is empty}

test fit-run-2 {a failed fit leaves the kit file as it was} -setup {
    set build [makeDirectory fit_keep]
    file mkdir [file join $build vbe_typ]
    close [open [file join $build vbe_typ vbe.txt] w]
    set kit [makeFile "T0 300.15" kit_keep.tcl]
} -body {
    catch {bukref::fit::run {kit ihp-sg13g2} spec.tcl $build $kit test}
    list [viewFile kit_keep.tcl] [file exists $kit.tmp]
} -cleanup {
    removeDirectory fit_keep
    removeFile kit_keep.tcl
} -result {{T0 300.15} 0}

# ------------------------------------------------------------------------------
# ngspice runs and the kit
# ------------------------------------------------------------------------------

test kit-1 {the made-up kit nokit is refused} -body {
    bukref::kit::paths nokit
} -returnCodes error -result {unknown kit 'nokit': bukref knows ihp-sg13g2 only}

test kit-2 {the command line stops on nokit} -body {
    bukref [file join $root bin bukref] extract --spec [case spec_nokit.tcl]
} -result {1 {bukref: unknown kit 'nokit': bukref knows ihp-sg13g2 only}}

test kit-3 {a missing kit folder stops the tool} -body {
    bukref env PDK_ROOT=/nonexistent [file join $root bin bukref] extract
} -result {1 {bukref: /nonexistent/ihp-sg13g2: not found}}

test kit-4 {a missing ngspice stops the tool} -body {
    set bin [makeDirectory bin_without_ngspice]
    file link -symbolic [file join $bin tclsh] [info nameofexecutable]
    bukref env PATH=$bin [info nameofexecutable] [file join $root bin bukref] extract
} -cleanup {
    removeDirectory bin_without_ngspice
} -result {1 {bukref: ngspice is not on PATH}}

test kit-5 {an ngspice error names the log and line} -setup {
    set folder [makeDirectory deck_error]
    file copy -force [case deck_error.sp] $folder
    set paths [bukref::kit::paths ihp-sg13g2]
} -body {
    bukref::ngspice::run [list [file join $folder deck_error.sp]] [dict get $paths spiceinit]
} -cleanup {
    removeDirectory deck_error
} -returnCodes error -match glob -result {*deck_error/deck_error.log:*: Error on line 3 *}

test cores-1 {the count of parallel runs ignores the one thread of each run} -body {
    set ::env(OMP_NUM_THREADS) 1
    expr {[bukref::ngspice::cores] == [exec sh -c "unset OMP_NUM_THREADS; nproc"]}
} -cleanup {
    unset -nocomplain ::env(OMP_NUM_THREADS)
} -result 1

# ------------------------------------------------------------------------------
# Resistor TCs against the kit's model cards
# ------------------------------------------------------------------------------
# The cards give TC1 of 3100, 170 and -2300 ppm/K for rsil, rppd and rhigh.
# A fresh run of the res deck at typ must come within 5 % of each.

test cards-1 {fitted TC1 at typ matches the model cards within 5 %} -setup {
    set folder [makeDirectory res_cards]
    set paths [bukref::kit::paths ihp-sg13g2]
    lassign [bukref::extract::res_deck typ {-40 125}] text vectors
    set deck [file join $folder res.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    bukref::ngspice::run [list $deck] [dict get $paths spiceinit]
    set table [bukref::ngspice::read_table [file join $folder res.txt] $vectors $temps]
} -body {
    set result {}
    foreach {type card} {rsil 3100 rppd 170 rhigh -2300} {
        set strip [lsearch -inline -exact -index 0 [bukref::fit::strips] $type]
        set current [lindex $strip 3]
        set resistance {}
        foreach voltage [dict get $table v(n$type)] {
            lappend resistance [expr {$voltage / $current}]
        }
        set tc1 [expr {[dict get [bukref::fit::resistor $temps $resistance] tc1] * 1e6}]
        lappend result $type [expr {abs($tc1 - $card) <= 0.05 * abs($card)}]
    }
    set result
} -result {rsil 1 rppd 1 rhigh 1}

# The cards give each contact head rzspec/w: 4.5, 35 and 80 ohm um for rsil,
# rppd and rhigh, so a 1 um strip has 9, 70 and 160 ohm of heads.
test cards-2 {the heads parted from the long and short strips match the cards} -body {
    set result {}
    foreach {type card} {rsil 9.0 rppd 70.0 rhigh 160.0} {
        lassign [lsearch -inline -exact -index 0 [bukref::fit::strips] $type] type width length current short
        set index [lsearch -exact $temps 25]
        set long_r [expr {[lindex [dict get $table v(n$type)] $index] / $current}]
        set short_r [expr {[lindex [dict get $table v(s$type)] $index] / $current}]
        set heads [expr {$long_r - ($long_r - $short_r) / ($length - $short) * $length}]
        lappend result $type [expr {abs($heads - $card) <= 0.01 * $card}]
    }
    set result
} -cleanup {
    removeDirectory res_cards
} -result {rsil 1 rppd 1 rhigh 1}

# The leakage of one unit, taken as source current less emitter current,
# against a second simulation that reads the substrate current itself
test leakage-1 {the unit's leakage agrees with its substrate current} -setup {
    set folder [makeDirectory leakage]
    set paths [bukref::kit::paths ihp-sg13g2]
    set deck [file join $folder leakage.sp]
    set channel [open $deck w]
    puts $channel "* substrate current of a unit npn13G2 at 10 nA and 125 C"
    puts $channel ".lib cornerHBT.lib hbt_typ"
    puts $channel ".temp 125"
    puts $channel "I1 0 n1 10n"
    puts $channel "XQ1 n1 n1 s1 b1 npn13G2 Nx=1"
    puts $channel "V1 s1 0 0"
    puts $channel "Vb b1 0 0"
    puts $channel ".control"
    puts $channel "op"
    puts $channel "echo substrate = \$&i(vb) > leakage.txt"
    puts $channel "echo emitter = \$&i(v1) >> leakage.txt"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
} -body {
    bukref::ngspice::run [list $deck] [dict get $paths spiceinit]
    set channel [open [file join $folder leakage.txt] r]
    set text [read $channel]
    close $channel
    regexp {substrate = (\S+)} $text -> substrate
    regexp {emitter = (\S+)} $text -> emitter
    set leakage [expr {10e-9 - $emitter}]
    list [expr {$leakage > 0}] [expr {abs($substrate - $leakage) <= 0.05 * $leakage}]
} -cleanup {
    removeDirectory leakage
} -result {1 1}

cleanupTests
