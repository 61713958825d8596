# ==============================================================================
# mos.test                 Tests of the MOS tables and sizing procs
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bukref

proc case {name} {
    return [file join $::root tests cases $name]
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}]
}

set fragment [bukref::mos::read [case mos_fragment.tcl]]

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test read-1 {the fragment gives its device, corner, lengths and temperatures} -body {
    dict get $fragment mos grid
} -result {sg13_hv_nmos {tt {1.0 2.0} {-40.0 125.0}}}

test read-2 {the fragment gives its overdrives and unit} -body {
    list [dict get $fragment mos overdrives] [dict get $fragment mos units]
} -result {{0.1 0.2 0.4} {sg13_hv_nmos {10.0 1.0}}}

test read-3 {a file without a MOS section is refused} -body {
    bukref::mos::read [case mos_no_section.tcl]
} -returnCodes error -match glob -result {*mos_no_section.tcl: the kit file holds no MOS section (no mos_unit line)}

test read-4 {a garbled number is refused with its line} -body {
    bukref::mos::read [case mos_garbled.tcl]
} -returnCodes error -match glob -result {*mos_garbled.tcl:29: '3.2000O-06' is not a number}

test read-5 {a device outside the list is refused} -body {
    bukref::mos::read [case mos_unknown_device.tcl]
} -returnCodes error -match glob -result {*mos_unknown_device.tcl:10: unknown MOS device 'sg13_lv_pmos'}

test read-6 {a point left out is refused} -body {
    bukref::mos::read [case mos_missing_point.tcl]
} -returnCodes error -match glob -result {*mos_missing_point.tcl: sg13_hv_nmos tt L = 2.0 um at 125.0 C has the overdrives {0.1 0.4}, not {0.1 0.2 0.4}}

test read-7 {a threshold left out is refused} -body {
    bukref::mos::read [case mos_missing_vt.tcl]
} -returnCodes error -match glob -result {*mos_missing_vt.tcl: sg13_hv_nmos tt L = 2.0 um at 125.0 C has no mos_vt line}

test read-8 {a density that falls with the overdrive is refused} -body {
    bukref::mos::read [case mos_falling.tcl]
} -returnCodes error -match glob -result {*mos_falling.tcl: the density of sg13_hv_nmos tt L = 1.0 um at 125.0 C does not rise with the overdrive}

test read-9 {a missing file is refused} -body {
    bukref::mos::read [case mos_no_such_file.tcl]
} -returnCodes error -match glob -result {*mos_no_such_file.tcl: no such kit file}

test read-10 {an unknown command is refused with its line} -setup {
    set path [makeFile "mos_pont sg13_hv_nmos tt 1.00 27 0.1 1e-7 20 100" mos_unknown_command.tcl]
} -body {
    bukref::mos::read $path
} -cleanup {
    removeFile mos_unknown_command.tcl
} -returnCodes error -match glob -result {*mos_unknown_command.tcl:1: invalid command name "mos_pont"}

test read-11 {the committed kit file reads the same through both readers} -body {
    set path [file join $root kit sg13g2.tcl]
    expr {[dict get [bukref::kit::read $path] mos] eq [dict get [bukref::mos::read $path] mos]}
} -result 1

test read-12 {a kit without a MOS section is refused by the sizing procs} -body {
    bukref::mos::vt {T0 300.15} sg13_hv_nmos tt 1 27
} -returnCodes error -result {the kit holds no MOS section}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

test lookup-1 {a device not in the kit file is refused} -body {
    bukref::mos::vt $fragment sg13_hv_pmos tt 1 -40
} -returnCodes error -result {MOS device 'sg13_hv_pmos' is not in the kit file (devices sg13_hv_nmos)}

test lookup-2 {a corner not in the kit file is refused} -body {
    bukref::mos::density $fragment sg13_hv_nmos ss 1 -40 0.2
} -returnCodes error -result {sg13_hv_nmos: corner 'ss' is not in the kit file (corners tt)}

test lookup-3 {a length not in the kit file is refused} -body {
    bukref::mos::gain $fragment sg13_hv_nmos tt 1.5 -40 0.2
} -returnCodes error -result {sg13_hv_nmos: length '1.5' um is not in the kit file (lengths 1.0 2.0)}

test lookup-4 {a length is matched as a number} -body {
    list [bukref::mos::vt $fragment sg13_hv_nmos tt 2 -40] [bukref::mos::vt $fragment sg13_hv_nmos tt 2.00 -40]
} -result {0.68 0.68}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

test overdrive-1 {the density at a table overdrive is the table value} -body {
    expr {[bukref::mos::density $fragment sg13_hv_nmos tt 1 -40 0.2] == 4e-7}
} -result 1

test overdrive-2 {the density between overdrives is interpolated in log} -body {
    near [bukref::mos::density $fragment sg13_hv_nmos tt 1 -40 0.15] 2e-7
} -result 1

test overdrive-3 {gm/ID and the gain between overdrives are interpolated linearly} -body {
    list [near [bukref::mos::gm_id $fragment sg13_hv_nmos tt 1 -40 0.3] 7.5] \
        [near [bukref::mos::gain $fragment sg13_hv_nmos tt 1 -40 0.3] 125.0]
} -result {1 1}

test overdrive-4 {just inside the lowest overdrive} -body {
    near [bukref::mos::density $fragment sg13_hv_nmos tt 1 -40 0.1001] [expr {1e-7 * 4.0 ** 0.001}]
} -result 1

test overdrive-5 {just past the lowest overdrive is refused} -body {
    bukref::mos::density $fragment sg13_hv_nmos tt 1 -40 0.0999
} -returnCodes error -result {sg13_hv_nmos: overdrive 0.0999 V is outside the table (0.1 to 0.4 V)}

test overdrive-6 {just inside the highest overdrive} -body {
    near [bukref::mos::density $fragment sg13_hv_nmos tt 1 -40 0.3999] [expr {1.6e-6 * 4.0 ** -0.0005}]
} -result 1

test overdrive-7 {just past the highest overdrive is refused} -body {
    bukref::mos::gain $fragment sg13_hv_nmos tt 1 -40 0.4001
} -returnCodes error -result {sg13_hv_nmos: overdrive 0.4001 V is outside the table (0.1 to 0.4 V)}

test overdrive-8 {an overdrive that is not a number is refused} -body {
    bukref::mos::density $fragment sg13_hv_nmos tt 1 -40 high
} -returnCodes error -result {sg13_hv_nmos: overdrive 'high' is not a number}

test temp-1 {VT between temperatures is interpolated linearly} -body {
    near [bukref::mos::vt $fragment sg13_hv_nmos tt 1 42.5] 0.6
} -result 1

test temp-2 {the density between temperatures is interpolated in log} -body {
    near [bukref::mos::density $fragment sg13_hv_nmos tt 1 42.5 0.2] 8e-7
} -result 1

test temp-3 {the highest temperature is inside} -body {
    bukref::mos::vt $fragment sg13_hv_nmos tt 1 125
} -result 0.5

test temp-4 {just past the highest temperature is refused} -body {
    bukref::mos::vt $fragment sg13_hv_nmos tt 1 125.01
} -returnCodes error -result {sg13_hv_nmos: temperature 125.01 C is outside the table (-40.0 to 125.0 C)}

test temp-5 {just past the lowest temperature is refused} -body {
    bukref::mos::density $fragment sg13_hv_nmos tt 1 -40.01 0.2
} -returnCodes error -result {sg13_hv_nmos: temperature -40.01 C is outside the table (-40.0 to 125.0 C)}

test temp-6 {just inside the lowest temperature} -body {
    near [bukref::mos::vt $fragment sg13_hv_nmos tt 1 -39.99] [expr {0.7 - 0.2 * 0.01 / 165.0}]
} -result 1

# ------------------------------------------------------------------------------
# Width and overdrive
# ------------------------------------------------------------------------------

test width-1 {W = current / density x L} -body {
    list [bukref::mos::width $fragment sg13_hv_nmos tt 1 -40 1e-6 0.2] \
        [bukref::mos::width $fragment sg13_hv_nmos tt 2 -40 1e-6 0.2]
} -result {2.5 2.5}

test width-2 {the width is rounded up to 0.01 um} -body {
    bukref::mos::width $fragment sg13_hv_nmos tt 1 -40 1.0001e-6 0.2
} -result 2.51

test width-3 {a current that is not positive is refused} -body {
    bukref::mos::width $fragment sg13_hv_nmos tt 1 -40 0 0.2
} -returnCodes error -result {sg13_hv_nmos: the current '0' is not a positive number}

test width-4 {an overdrive past the table is refused} -body {
    bukref::mos::width $fragment sg13_hv_nmos tt 1 -40 1e-6 0.45
} -returnCodes error -result {sg13_hv_nmos: overdrive 0.45 V is outside the table (0.1 to 0.4 V)}

test inverse-1 {the overdrive of a width is the inverse of the width} -body {
    near [bukref::mos::overdrive $fragment sg13_hv_nmos tt 1 -40 1e-6 2.5] 0.2
} -result 1

test inverse-2 {the overdrive between temperatures inverts the density there} -body {
    set density [bukref::mos::density $fragment sg13_hv_nmos tt 2 42.5 0.27]
    near [bukref::mos::overdrive $fragment sg13_hv_nmos tt 2 42.5 [expr {$density * 3.0 / 2}] 3.0] 0.27
} -result 1

test inverse-3 {a rounded-up width gives a little less overdrive} -body {
    set width [bukref::mos::width $fragment sg13_hv_nmos tt 1 27 3.3e-6 0.25]
    set overdrive [bukref::mos::overdrive $fragment sg13_hv_nmos tt 1 27 3.3e-6 $width]
    list [expr {$overdrive <= 0.25}] [expr {$overdrive > 0.249}]
} -result {1 1}

test inverse-4 {a width too narrow for the table is refused} -body {
    bukref::mos::overdrive $fragment sg13_hv_nmos tt 1 -40 1e-6 0.5
} -returnCodes error -result {sg13_hv_nmos: the density 2e-06 A per square of 1e-06 A in W/L = 0.5/1 is outside the table (1e-07 to 1.6e-06)}

test inverse-5 {a width too wide for the table is refused} -body {
    bukref::mos::overdrive $fragment sg13_hv_nmos tt 1 -40 1e-6 20
} -returnCodes error -result {sg13_hv_nmos: the density 5e-08 A per square of 1e-06 A in W/L = 20/1 is outside the table (1e-07 to 1.6e-06)}

test inverse-6 {a width that is not positive is refused} -body {
    bukref::mos::overdrive $fragment sg13_hv_nmos tt 1 -40 1e-6 -2
} -returnCodes error -result {sg13_hv_nmos: the width '-2' is not a positive number}

# ------------------------------------------------------------------------------
# Sized devices against ngspice
# ------------------------------------------------------------------------------
# Each device is sized from the committed kit file at tt and 27 C, then run
# alone at VGS = VT + overdrive and the unit's |VDS|. A width past the 10 um
# of one finger is split into equal fingers.

test sim-1 {sized devices carry their current within 10 %} -setup {
    set folder [makeDirectory mos_sized]
    set paths [bukref::kit::paths ihp-sg13g2]
    set kit [bukref::kit::read [file join $root kit sg13g2.tcl]]
    set sized {
        sg13_hv_nmos 2 5e-6   0.2
        sg13_hv_pmos 2 2e-6   0.2
        sg13_lv_nmos 1 200e-6 0.2
    }
    set lines [list "* Sized MOS devices at tt and 27 C" \
        ".lib cornerMOShv.lib mos_tt" ".lib cornerMOSlv.lib mos_tt" ".temp 27"]
    set index 0
    foreach {device length current overdrive} $sized {
        incr index
        set width [bukref::mos::width $kit $device tt $length 27 $current $overdrive]
        set fingers [expr {int(ceil($width / 10.0))}]
        set vgs [format %.6f [expr {[bukref::mos::vt $kit $device tt $length 27] + $overdrive}]]
        set vds [lindex [dict get $kit mos units $device] 1]
        if {[string match *_pmos $device]} {
            lappend lines "Vs$index s$index 0 3.3" "Vg$index s$index g$index $vgs" \
                "Vd$index s$index d$index $vds" \
                "XM$index d$index g$index s$index s$index $device w=${width}u l=${length}u ng=$fingers"
        } else {
            lappend lines "Vg$index g$index 0 $vgs" "Vd$index d$index 0 $vds" \
                "XM$index d$index g$index 0 0 $device w=${width}u l=${length}u ng=$fingers"
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set number 1} {$number <= $index} {incr number} {
        lappend lines "echo d$number = \$&i(vd$number) >> sized.txt"
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder sized.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    bukref::ngspice::run [list $deck] [dict get $paths spiceinit]
    set channel [open [file join $folder sized.txt] r]
    set text [read $channel]
    close $channel
    set result {}
    set index 0
    foreach {device length current overdrive} $sized {
        incr index
        if {![regexp "d$index = (\\S+)" $text -> simulated]} {
            error "no current of device $index in sized.txt"
        }
        lappend result $device [expr {abs(-$simulated - $current) <= 0.10 * $current}]
    }
    set result
} -cleanup {
    removeDirectory mos_sized
} -result {sg13_hv_nmos 1 sg13_hv_pmos 1 sg13_lv_nmos 1}

cleanupTests
