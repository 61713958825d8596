# ==============================================================================
# mos.tcl                  MOS tables of the kit file for sizing
# ==============================================================================

namespace eval bukref::mos {
    namespace export read vt density gm_id gain width overdrive

    # Devices that the product netlists may hold
    variable devices {sg13_hv_pmos sg13_hv_nmos sg13_lv_nmos}

    # Other commands of the kit file, skipped by the reader of this section
    variable other_commands {T0 temps vbe emission leakage resistor strip worst}
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
# The kit's tables are held as a dict under the key mos:
#   units  {device {width vds}}
#   grid   {device {corners lengths temps}}
#   overdrives
#   vt     {device,corner,length,temp vt}
#   points {device,corner,length,temp {densities gm_ids gains}}
# Lengths and temperatures are keyed as doubles, so 2, 2.0 and 2.00 are one.

# MOS section of a kit file, as a dict with the key mos
proc bukref::mos::read {path} {
    variable other_commands
    if {![file isfile $path]} {
        error "$path: no such kit file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set interp [interp create -safe]
    foreach command $other_commands {
        $interp alias $command bukref::mos::skip
    }
    start
    alias $interp
    try {
        bukref::spec::evaluate $interp $text $path
    } finally {
        interp delete $interp
    }
    return [dict create mos [section $path]]
}

proc bukref::mos::skip {args} {
    return
}

# Clears the recorded lines
proc bukref::mos::start {} {
    variable rows {}
}

# Makes the MOS commands of an interpreter record their lines
proc bukref::mos::alias {interp} {
    foreach command {mos_unit mos_vt mos_point} {
        $interp alias $command bukref::mos::record $command
    }
}

proc bukref::mos::record {command args} {
    variable rows
    variable devices
    set counts {mos_unit 3 mos_vt 5 mos_point 8}
    set expected [dict get $counts $command]
    if {[llength $args] != $expected} {
        error "$command takes $expected values, got [llength $args]"
    }
    set device [lindex $args 0]
    if {$device ni $devices} {
        error "unknown MOS device '$device'"
    }
    set first [expr {$command eq "mos_unit" ? 1 : 2}]
    foreach value [lrange $args $first end] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    lappend rows [concat $command $args]
    return
}

# Builds the tables from the recorded lines and checks that every device
# holds a full grid of corners, lengths, temperatures and overdrives
proc bukref::mos::section {path} {
    variable rows
    set units [dict create]
    set vts [dict create]
    set tables [dict create]
    foreach row $rows {
        set row [lassign $row command device]
        switch -- $command {
            mos_unit {
                if {[dict exists $units $device]} {
                    error "$path: $device has two mos_unit lines"
                }
                lassign $row width vds
                if {$width <= 0.0 || $vds <= 0.0} {
                    error "$path: the unit of $device has a width or |VDS| that is not positive"
                }
                dict set units $device [list [expr {double($width)}] [expr {double($vds)}]]
            }
            mos_vt {
                lassign $row corner length temp vt
                set key [key $device $corner $length $temp]
                if {[dict exists $vts $key]} {
                    error "$path: [place $key] has two mos_vt lines"
                }
                dict set vts $key [expr {double($vt)}]
            }
            mos_point {
                lassign $row corner length temp overdrive density gm_id gain
                set key [key $device $corner $length $temp]
                foreach {name value} [list density $density gm/ID $gm_id gain $gain] {
                    if {$value <= 0.0} {
                        error "$path: the $name of [place $key] at $overdrive V is $value, not positive"
                    }
                }
                dict lappend tables $key [list [expr {double($overdrive)}] \
                    [expr {double($density)}] [expr {double($gm_id)}] [expr {double($gain)}]]
            }
        }
    }
    if {[dict size $units] == 0} {
        error "$path: the kit file holds no MOS section (no mos_unit line)"
    }

    # Corners, lengths and temperatures that each device names
    set found [dict create]
    set grid [dict create]
    foreach key [concat [dict keys $vts] [dict keys $tables]] {
        lassign [split $key ,] device corner length temp
        if {![dict exists $units $device]} {
            error "$path: $device has no mos_unit line"
        }
        foreach {name value} [list corners $corner lengths $length temps $temp] {
            dict set found $device $name $value 1
        }
    }
    dict for {device unit} $units {
        if {![dict exists $found $device]} {
            error "$path: $device has a mos_unit line and no table"
        }
        set corners [dict keys [dict get $found $device corners]]
        set lengths [lsort -real [dict keys [dict get $found $device lengths]]]
        set temps [lsort -real [dict keys [dict get $found $device temps]]]
        dict set grid $device [list $corners $lengths $temps]
    }

    # Every point of the grid, on one overdrive list
    set overdrives ""
    set points [dict create]
    dict for {device axes} $grid {
        lassign $axes corners lengths temps
        foreach corner $corners {
            foreach length $lengths {
                foreach temp $temps {
                    set key [key $device $corner $length $temp]
                    if {![dict exists $vts $key]} {
                        error "$path: [place $key] has no mos_vt line"
                    }
                    if {![dict exists $tables $key]} {
                        error "$path: [place $key] has no mos_point line"
                    }
                    set table [lsort -real -index 0 [dict get $tables $key]]
                    set steps [lmap point $table {lindex $point 0}]
                    if {$overdrives eq ""} {
                        set overdrives $steps
                        if {[llength $overdrives] < 2} {
                            error "$path: [place $key] has fewer than two overdrives"
                        }
                    }
                    if {$steps ne $overdrives} {
                        error "$path: [place $key] has the overdrives {$steps}, not {$overdrives}"
                    }
                    set densities [lmap point $table {lindex $point 1}]
                    foreach low [lrange $densities 0 end-1] high [lrange $densities 1 end] {
                        if {$high <= $low} {
                            error "$path: the density of [place $key] does not rise with the overdrive"
                        }
                    }
                    dict set points $key [list $densities \
                        [lmap point $table {lindex $point 2}] [lmap point $table {lindex $point 3}]]
                }
            }
        }
    }
    return [dict create units $units grid $grid overdrives $overdrives vt $vts points $points]
}

proc bukref::mos::key {device corner length temp} {
    return [join [list $device $corner [expr {double($length)}] [expr {double($temp)}]] ,]
}

proc bukref::mos::place {key} {
    lassign [split $key ,] device corner length temp
    return "$device $corner L = $length um at $temp C"
}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
# Values between two table temperatures are interpolated linearly in
# temperature, VT, gm/ID and the gain as they are and the density in log.
# Between two overdrives the density is interpolated in log and gm/ID and
# the gain linearly. Nothing is extrapolated past a table's end.

# Tables of one device, corner and length, checked against the kit file
proc bukref::mos::tables {kit device corner length} {
    if {![dict exists $kit mos]} {
        error "the kit holds no MOS section"
    }
    set mos [dict get $kit mos]
    if {![dict exists $mos grid $device]} {
        error "MOS device '$device' is not in the kit file (devices [dict keys [dict get $mos grid]])"
    }
    lassign [dict get $mos grid $device] corners lengths temps
    if {$corner ni $corners} {
        error "$device: corner '$corner' is not in the kit file (corners $corners)"
    }
    if {![string is double -strict $length] || [expr {double($length)}] ni $lengths} {
        error "$device: length '$length' um is not in the kit file (lengths $lengths)"
    }
    return $mos
}

# Two neighbours of a value in a sorted list and the fraction between them
proc bukref::mos::bracket {values value what unit device} {
    if {![string is double -strict $value]} {
        error "$device: $what '$value' is not a number"
    }
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$value < $low || $value > $high} {
        error "$device: $what $value $unit is outside the table ($low to $high $unit)"
    }
    if {[llength $values] == 1} {
        return {0 0 0.0}
    }
    set index 0
    while {$index < [llength $values] - 2 && [lindex $values $index+1] < $value} {
        incr index
    }
    set left [lindex $values $index]
    set right [lindex $values $index+1]
    return [list $index [expr {$index + 1}] [expr {($value - $left) / ($right - $left)}]]
}

# One column of the point table at a temperature, blended between the two
# table temperatures around it; log says whether the blend is in log
proc bukref::mos::column {kit device corner length temp column log} {
    set mos [tables $kit $device $corner $length]
    set temps [lindex [dict get $mos grid $device] 2]
    lassign [bracket $temps $temp temperature C $device] left right fraction
    set low [lindex [dict get $mos points [key $device $corner $length [lindex $temps $left]]] $column]
    set high [lindex [dict get $mos points [key $device $corner $length [lindex $temps $right]]] $column]
    set values {}
    foreach a $low b $high {
        if {$log} {
            lappend values [expr {$a * ($b / $a) ** $fraction}]
        } else {
            lappend values [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return $values
}

# Value of a column at an overdrive
proc bukref::mos::at {kit device corner length temp overdrive column log} {
    set values [column $kit $device $corner $length $temp $column $log]
    set overdrives [dict get $kit mos overdrives]
    lassign [bracket $overdrives $overdrive overdrive V $device] left right fraction
    set a [lindex $values $left]
    set b [lindex $values $right]
    if {$log} {
        return [expr {$a * ($b / $a) ** $fraction}]
    }
    return [expr {$a + $fraction * ($b - $a)}]
}

proc bukref::mos::positive {value what device} {
    if {![string is double -strict $value] || $value <= 0.0} {
        error "$device: the $what '$value' is not a positive number"
    }
}

# ------------------------------------------------------------------------------
# Sizing procs
# ------------------------------------------------------------------------------
# kit is a dict from bukref::kit::read or bukref::mos::read. Lengths and
# widths are in um, temperatures in C, voltages in V and currents in A.
# The tables hold for fingers as wide as the unit (10 um). Narrower fingers
# follow the models' width effects, which are large for sg13_lv_nmos (a 5 um
# finger carries some 20 % less at 0.1 V overdrive) and for sg13_hv_nmos at
# L = 1 um below about 3 um, so a width should be built from wide fingers.

# Threshold |VGS|
proc bukref::mos::vt {kit device corner length temp} {
    set mos [tables $kit $device $corner $length]
    set temps [lindex [dict get $mos grid $device] 2]
    lassign [bracket $temps $temp temperature C $device] left right fraction
    set low [dict get $mos vt [key $device $corner $length [lindex $temps $left]]]
    set high [dict get $mos vt [key $device $corner $length [lindex $temps $right]]]
    return [expr {$low + $fraction * ($high - $low)}]
}

# Current density ID/(W/L), A per square
proc bukref::mos::density {kit device corner length temp overdrive} {
    return [at $kit $device $corner $length $temp $overdrive 0 1]
}

# gm/ID, 1/V
proc bukref::mos::gm_id {kit device corner length temp overdrive} {
    return [at $kit $device $corner $length $temp $overdrive 1 0]
}

# Intrinsic gain gm/gds
proc bukref::mos::gain {kit device corner length temp overdrive} {
    return [at $kit $device $corner $length $temp $overdrive 2 0]
}

# Width that carries a current at an overdrive, rounded up to 0.01 um
proc bukref::mos::width {kit device corner length temp current overdrive} {
    positive $current current $device
    set density [density $kit $device $corner $length $temp $overdrive]
    set exact [expr {$current / $density * $length}]
    return [expr {ceil($exact * 100.0 - 1e-6) / 100.0}]
}

# Overdrive at which a width carries a current
proc bukref::mos::overdrive {kit device corner length temp current width} {
    positive $current current $device
    positive $width width $device
    set values [column $kit $device $corner $length $temp 0 1]
    set overdrives [dict get $kit mos overdrives]
    set density [expr {$current * $length / $width}]
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$density < $low || $density > $high} {
        error [format "%s: the density %.4g A per square of %g A in W/L = %g/%g is outside the table (%.4g to %.4g)" \
            $device $density $current $width $length $low $high]
    }
    set index 0
    while {$index < [llength $values] - 2 && [lindex $values $index+1] < $density} {
        incr index
    }
    set a [lindex $values $index]
    set b [lindex $values $index+1]
    set fraction [expr {log($density / $a) / log($b / $a)}]
    set left [lindex $overdrives $index]
    return [expr {$left + $fraction * ([lindex $overdrives $index+1] - $left)}]
}
