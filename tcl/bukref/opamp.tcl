# ==============================================================================
# opamp.tcl                Sizing of the op-amp, bias and start-up
# ==============================================================================
# Every MOS width comes from the kit's density tables at typical and 27 C.
# Mirrors are built from fingers of one unit, so ratios are whole numbers.

namespace eval bukref::opamp {
    namespace export run size

    # Lengths (um) and overdrives (V) of the device groups
    variable rules {
        pmos_unit     {length  4  overdrive 0.20}
        cascode_n     {length  4  overdrive 0.10}
        cascode_p     {length  4  overdrive 0.10}
        bias_pair     {length  4  overdrive 0.10}
        bias_diode    {length 16  overdrive 0.40}
        driver        {length  2  overdrive 0.10}
        sense         {length  4  overdrive 0.20}
        pair          {length  4}
    }

    # Weak devices of the two start-ups, fixed by their role: a pull-down that
    # the sense must overcome at every corner, and injectors that must stay
    # small against the core. Width and length in um.
    variable weak {
        pull_down  {0.30 100}
        injector_b {1.00  10}
        injector_c {0.50  10}
    }

    # Largest finger width of the kit's MOS models, um, and the area
    # capacitance of cap_cmim (cap_carea of the kit's capacitor cards), F/um2
    variable finger_limit 10.0
    variable mim_density  1.5e-15

    # Bias current over the branch current I, the finger count of the sense
    # mirror of the bias start-up, and the crossover target of the loop, Hz
    variable bias_fraction  0.125
    variable sense_fingers  8
    variable crossover      80e3

    # Units of one common-centroid group (ABBA over BAAB) of a matched pair
    variable centroid_units 4
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# A device row: name cell model d g s b w l ng current overdrive
proc bukref::opamp::device {name cell model nodes width length fingers current overdrive} {
    variable finger_limit
    lassign $nodes d g s b
    if {$width > $finger_limit} {
        lassign [fingers [expr {$width * $fingers}]] width fingers
    }
    return [list $name $cell $model $d $g $s $b $width $length $fingers $current $overdrive]
}

# Finger width and count of a device of total width, each finger at most
# the kit's limit
proc bukref::opamp::fingers {width} {
    variable finger_limit
    set count [expr {max(1, int(ceil($width / $finger_limit - 1e-9)))}]
    set finger [expr {ceil($width / $count * 100.0 - 1e-6) / 100.0}]
    return [list $finger $count]
}

# Finger width and count of a matched device drawn in common-centroid
# groups. The count is raised to whole groups and the finger width put on
# the 0.01 um grid nearest the same total, or rounded up where that would
# leave less than the least width that the matched areas need.
proc bukref::opamp::grouped {total least count} {
    variable centroid_units
    if {![string is integer -strict $count] || $count < 1} {
        error "a matched device needs a whole finger count of 1 or more, not '$count'"
    }
    set count [expr {$centroid_units * int(ceil(double($count) / $centroid_units))}]
    set finger [expr {round($total / $count * 100.0) / 100.0}]
    if {$finger * $count < $least - 1e-9} {
        set finger [expr {ceil(max($total, $least) / $count * 100.0 - 1e-6) / 100.0}]
    }
    return [list $finger $count]
}

proc bukref::opamp::rule {name key} {
    variable rules
    return [dict get $rules $name $key]
}

# Width of one finger for a current at a rule's length and overdrive
proc bukref::opamp::unit_width {kit model rule current} {
    return [bukref::mos::width $kit $model tt [rule $rule length] 27 $current [rule $rule overdrive]]
}

# Length and width of a matched device of a given area: the longest table
# length at which the target overdrive gives less than the area, with the
# width raised to reach it, so the area is met with the overdrive at or
# just below the target. Where even the shortest length reaches the area,
# that length is taken at the target overdrive.
proc bukref::opamp::area_device {kit model current overdrive area} {
    set lengths [lsort -real [lindex [dict get $kit mos grid $model] 1]]
    set chosen ""
    foreach length $lengths {
        set width [bukref::mos::width $kit $model tt $length 27 $current $overdrive]
        if {$width * $length >= $area} {
            break
        }
        set chosen $length
    }
    if {$chosen eq ""} {
        return [list $width [lindex $lengths 0]]
    }
    return [list [expr {ceil($area / $chosen * 100.0) / 100.0}] $chosen]
}

# Overdrive and gm/ID of a device at 27 C. Below the tables' lowest
# overdrive the device is in weak inversion, and gm/ID is taken at that
# lowest overdrive. That is a lower bound of its gm, so the sigma that the
# other devices add through it is not understated.
proc bukref::opamp::operating {kit model length current width} {
    if {[catch {bukref::mos::overdrive $kit $model tt $length 27 $current $width} overdrive]} {
        set lowest [lindex [dict get $kit mos overdrives] 0]
        if {![string match "*outside the table*" $overdrive] || \
                $current * $length / $width > [bukref::mos::density $kit $model tt $length 27 $lowest]} {
            error $overdrive
        }
        return [list 0.0 [bukref::mos::gm_id $kit $model tt $length 27 $lowest]]
    }
    return [list $overdrive [bukref::mos::gm_id $kit $model tt $length 27 $overdrive]]
}

# Input-referred sigma of one device pair of area A (um2) whose gm is
# ratio times the pair's: delvto over sqrt(A), and factuo over sqrt(A) as a
# current error, referred through I/gm
proc bukref::opamp::pair_sigma {delvto factuo area gm_id ratio} {
    return [expr {$ratio * sqrt(($delvto ** 2 + ($factuo / $gm_id) ** 2) / $area)}]
}

# Geometry of the input pair, the sinks and the top mirror, with their
# areas scaled up from the sizing's in steps of 1.25 until the input sigma
# of the three meets sigma_opamp_input
proc bukref::opamp::matched {kit sized unit} {
    set limit [dict get $sized sigma_opamp_input]
    set pair_length [rule pair length]
    set scale 1.0
    for {set step 0} {$step < 20} {incr step} {
        set pair_width [expr {ceil($scale * [dict get $sized pair_area] / $pair_length * 100.0) / 100.0}]
        lassign [fingers $pair_width] pair_finger pair_count
        set pair_width [expr {$pair_finger * $pair_count}]
        lassign [operating $kit sg13_hv_pmos $pair_length $unit $pair_width] pair_overdrive pair_gm

        set area [expr {$scale * [dict get $sized load_area]}]
        lassign [area_device $kit sg13_hv_nmos [expr {2.0 * $unit}] 0.25 $area] sink_width nl
        lassign [operating $kit sg13_hv_nmos $nl [expr {2.0 * $unit}] $sink_width] sink_overdrive sink_gm
        lassign [area_device $kit sg13_hv_pmos $unit 0.25 $area] mirror_width mirror_length
        lassign [operating $kit sg13_hv_pmos $mirror_length $unit $mirror_width] mirror_overdrive mirror_gm

        set sigma [expr {sqrt( \
            [pair_sigma $bukref::kit::pmos_delvto $bukref::kit::pmos_factuo [expr {$pair_width * $pair_length}] $pair_gm 1.0] ** 2 \
            + [pair_sigma $bukref::kit::nmos_delvto $bukref::kit::nmos_factuo [expr {$sink_width * $nl}] $sink_gm \
                [expr {2.0 * $sink_gm / $pair_gm}]] ** 2 \
            + [pair_sigma $bukref::kit::pmos_delvto $bukref::kit::pmos_factuo [expr {$mirror_width * $mirror_length}] $mirror_gm \
                [expr {$mirror_gm / $pair_gm}]] ** 2)}]
        if {$sigma <= $limit} {
            return [dict create scale $scale sigma $sigma pair_length $pair_length pair_finger $pair_finger \
                pair_count $pair_count pair_overdrive $pair_overdrive pair_gm $pair_gm \
                sink_width $sink_width nl $nl sink_overdrive $sink_overdrive \
                mirror_width $mirror_width mirror_length $mirror_length mirror_overdrive $mirror_overdrive]
        }
        set scale [expr {$scale * 1.25}]
    }
    error [format "no area of the input pair, sinks and mirror up to %.0f times the sizing's meets %.3f mV at the input" \
        $scale [expr {$limit * 1e3}]]
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# sized: dict of the sizing result (core_current, load_ratio, pair_area,
# load_area, inverse_beta, rp_current). Returns a dict with devices (rows of
# device), npn {name cell collector base count}, resistors {name cell from to
# type count length width} and capacitors {name cell plus minus w l}.

proc bukref::opamp::size {kit sized} {
    variable bias_fraction
    variable sense_fingers
    variable crossover
    variable weak
    variable mim_density
    set current [dict get $sized core_current]
    set unit [expr {$bias_fraction * $current}]
    set T0 [dict get $kit T0]
    set VT [expr {$bukref::kit::k_over_q * $T0}]

    # PTAT bias: VT ln 8 over an rppd chain, with the emission of the kit's pair
    set emission [dict get $kit emission typ]
    set nearest ""
    foreach key [dict keys $emission] {
        if {$nearest eq "" || abs(log($key / $unit)) < abs(log($nearest / $unit))} {
            set nearest $key
        }
    }
    set n [dict get $emission $nearest n0]
    set bias_resistance [expr {$n * $VT * log(8.0) / $unit}]
    lassign [bukref::size::strips $kit rppd typ $bias_resistance [dict get $sized strip_length]] bias_count bias_length
    set strip_width [dict get $kit strip rppd typ width]

    # Units
    set p_unit [unit_width $kit sg13_hv_pmos pmos_unit $unit]
    set pl [rule pmos_unit length]

    # Input pair, sinks and top mirror, scaled together until the offset
    # they give at the input meets the sizing's allowance
    set matched [matched $kit $sized $unit]
    dict with matched {}
    set n_unit [expr {ceil($sink_width / 2.0 * 100.0) / 100.0}]
    lassign [fingers $n_unit] n_finger n_count
    lassign [fingers $mirror_width] mirror_finger mirror_count

    # Matched pairs in whole common-centroid groups, each at least the
    # area that the loop chose. MNB and MNCP take half the sinks' count.
    lassign [grouped [expr {$pair_finger * $pair_count}] [expr {$pair_finger * $pair_count}] $pair_count] \
        pair_finger pair_count
    lassign [grouped [expr {2 * $n_count * $n_finger}] $sink_width [expr {2 * $n_count}]] n_finger sink_count
    set n_count [expr {$sink_count / 2}]
    lassign [grouped [expr {$mirror_finger * $mirror_count}] $mirror_width $mirror_count] mirror_finger mirror_count

    # Output stage: load from the load ratio, driver at the 27 C demand
    set load_fingers [expr {int(round([dict get $sized load_ratio] * $current / $unit))}]
    set demand [expr {2.0 * $current + [dict get $sized rp_current]}]
    set driver_current [expr {$load_fingers * $unit - $demand}]
    if {$driver_current <= 0} {
        error [format "the output-stage load of %d units does not exceed the core's demand of %.2f uA" \
            $load_fingers [expr {$demand * 1e6}]]
    }
    set driver_width [unit_width $kit sg13_hv_nmos driver $driver_current]
    lassign [fingers $driver_width] driver_finger driver_count

    # Compensation from the crossover target: Cc = beta gm1 / (2 pi fc)
    # The Miller capacitor takes the pair's gm in weak inversion as
    # 1 / (1.3 VT), its expected value, not the lower bound of the sigma
    if {$pair_overdrive == 0.0} {
        set gm1 [expr {$unit / (1.3 * $VT)}]
    } else {
        set gm1 [expr {$pair_gm * $unit}]
    }
    set beta [expr {1.0 / [dict get $sized inverse_beta]}]
    set miller [expr {$beta * $gm1 / (2.0 * acos(-1) * $crossover)}]
    set side [expr {ceil(sqrt($miller / $mim_density) * 10.0) / 10.0}]
    set gm_driver [expr {[bukref::mos::gm_id $kit sg13_hv_nmos tt [rule driver length] 27 [rule driver overdrive]] * $driver_current}]
    lassign [bukref::size::strips $kit rppd typ [expr {1.0 / $gm_driver}] [dict get $sized strip_length]] zero_count zero_length

    set devices {}
    set pd [unit_width $kit sg13_hv_pmos bias_diode [expr {0.5 * $unit}]]
    set nd [unit_width $kit sg13_hv_nmos bias_diode [expr {0.5 * $unit}]]
    set nb [unit_width $kit sg13_hv_nmos bias_pair $unit]
    set pc [unit_width $kit sg13_hv_pmos cascode_p $unit]
    set nc [unit_width $kit sg13_hv_nmos cascode_n $unit]
    set sense [unit_width $kit sg13_hv_nmos sense [expr {4.0 * $unit}]]
    lassign [dict get $weak pull_down] pull_w pull_l
    lassign [dict get $weak injector_b] inject_bw inject_bl
    lassign [dict get $weak injector_c] inject_cw inject_cl

    # Bias and its start-up
    lappend devices [device MNA  opamp sg13_hv_nmos {GN GN NA VSS}    $nb $pl 1 $unit [rule bias_pair overdrive]]
    lappend devices [device MNR  opamp sg13_hv_nmos {PB GN NR VSS}    $nb $pl 1 $unit [rule bias_pair overdrive]]
    lappend devices [device MPA  opamp sg13_hv_pmos {GN PB VDD VDD}   $p_unit $pl 1 $unit [rule pmos_unit overdrive]]
    lappend devices [device MPB  opamp sg13_hv_pmos {PB PB VDD VDD}   $p_unit $pl 1 $unit [rule pmos_unit overdrive]]
    lappend devices [device MBS  opamp sg13_hv_pmos {SB PB VDD VDD}   $p_unit $pl $sense_fingers [expr {$sense_fingers * $unit}] [rule pmos_unit overdrive]]
    lappend devices [device MBD  opamp sg13_hv_nmos {SB VDD VSS VSS}  $pull_w $pull_l 1 0 0]
    lappend devices [device MBI  opamp sg13_hv_pmos {GN SB VDD VDD}   $inject_bw $inject_bl 1 0 0]

    # Bias branches
    lappend devices [device MPN  opamp sg13_hv_pmos {NB PB VDD VDD}   $p_unit $pl 1 $unit [rule pmos_unit overdrive]]
    lappend devices [device MNB  opamp sg13_hv_nmos {NB NB VSS VSS}   $n_finger $nl $n_count $unit $sink_overdrive]
    # The cascode gate diodes are sized for half a unit at the tables' top
    # overdrive and fed one, which lifts CN and lowers CP so that the sinks
    # and the top mirror keep their saturation margin
    lappend devices [device MPCN opamp sg13_hv_pmos {CN PB VDD VDD}   $p_unit $pl 1 $unit [rule pmos_unit overdrive]]
    lappend devices [device MNCN opamp sg13_hv_nmos {CN CN VSS VSS}   $nd [rule bias_diode length] 1 $unit [rule bias_diode overdrive]]
    lappend devices [device MNCP opamp sg13_hv_nmos {CP NB VSS VSS}   $n_finger $nl $n_count $unit $sink_overdrive]
    lappend devices [device MPCP opamp sg13_hv_pmos {CP CP VDD VDD}   $pd [rule bias_diode length] 1 $unit [rule bias_diode overdrive]]

    # First stage: PMOS pair folded into NMOS sinks, cascoded PMOS mirror
    lappend devices [device MPT  opamp sg13_hv_pmos {TAIL PB VDD VDD} $p_unit $pl 2 [expr {2.0 * $unit}] [rule pmos_unit overdrive]]
    lappend devices [device MP1  opamp sg13_hv_pmos {F1 INN TAIL VDD} $pair_finger $pair_length $pair_count $unit $pair_overdrive]
    lappend devices [device MP2  opamp sg13_hv_pmos {F2 INP TAIL VDD} $pair_finger $pair_length $pair_count $unit $pair_overdrive]
    lappend devices [device MN1  opamp sg13_hv_nmos {F1 NB VSS VSS}   $n_finger $nl [expr {2 * $n_count}] [expr {2.0 * $unit}] $sink_overdrive]
    lappend devices [device MN2  opamp sg13_hv_nmos {F2 NB VSS VSS}   $n_finger $nl [expr {2 * $n_count}] [expr {2.0 * $unit}] $sink_overdrive]
    lappend devices [device MC1  opamp sg13_hv_nmos {Y1 CN F1 VSS}    $nc [rule cascode_n length] 1 $unit [rule cascode_n overdrive]]
    lappend devices [device MC2  opamp sg13_hv_nmos {X CN F2 VSS}     $nc [rule cascode_n length] 1 $unit [rule cascode_n overdrive]]
    lappend devices [device MM1  opamp sg13_hv_pmos {P1 Y1 VDD VDD}   $mirror_finger $mirror_length $mirror_count $unit $mirror_overdrive]
    lappend devices [device MM2  opamp sg13_hv_pmos {P2 Y1 VDD VDD}   $mirror_finger $mirror_length $mirror_count $unit $mirror_overdrive]
    lappend devices [device MPC1 opamp sg13_hv_pmos {Y1 CP P1 VDD}    $pc [rule cascode_p length] 1 $unit [rule cascode_p overdrive]]
    lappend devices [device MPC2 opamp sg13_hv_pmos {X CP P2 VDD}     $pc [rule cascode_p length] 1 $unit [rule cascode_p overdrive]]

    # Output stage
    lappend devices [device MD   opamp sg13_hv_nmos {OUT X VSS VSS}   $driver_finger [rule driver length] $driver_count $driver_current [rule driver overdrive]]
    lappend devices [device ML   opamp sg13_hv_pmos {OUT PB VDD VDD}  $p_unit $pl $load_fingers [expr {$load_fingers * $unit}] [rule pmos_unit overdrive]]

    # Core start-up: injects into B while VREF is below the sense threshold
    lappend devices [device MSU  startup sg13_hv_pmos {G PB VDD VDD}  $p_unit $pl 1 $unit [rule pmos_unit overdrive]]
    lappend devices [device MSN  startup sg13_hv_nmos {G VREF VSS VSS} $sense [rule sense length] 1 [expr {4.0 * $unit}] [rule sense overdrive]]
    lappend devices [device MSI  startup sg13_hv_nmos {VDD G B VSS}   $inject_cw $inject_cl 1 0 0]

    set npn [list [list QB1 opamp NA NA 1] [list QB2 opamp NQ NQ 8]]
    set resistors [list [list RB opamp NR NQ rppd $bias_count $bias_length $strip_width] \
        [list RZ opamp X XZ rppd $zero_count $zero_length $strip_width]]
    set capacitors [list [list CC opamp XZ OUT $side $side]]
    return [dict create devices $devices npn $npn resistors $resistors capacitors $capacitors \
        scale $scale sigma_input $sigma unit $unit bias_resistance $bias_resistance miller $miller gm1 $gm1 \
        pair_overdrive $pair_overdrive driver_current $driver_current load_fingers $load_fingers]
}

# ------------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------------

# Values of a sizing result file that the op-amp needs
proc bukref::opamp::read_sized {path} {
    if {![file isfile $path]} {
        error "$path: no sizing result; run bin/bukref size first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sized [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^set\s+core_nets\s+\{([^\}]*)\}} $line -> value]} {
            dict set sized core_nets $value
        } elseif {[regexp {^set\s+(\w+)\s+(\S+)} $line -> name value]} {
            dict set sized $name $value
        } elseif {[regexp {^resistor\s} $line]} {
            if {[llength $line] != 7} {
                error "$path:$number: a resistor line needs name, type, count, length, width and value"
            }
            lassign $line - name type count length width value
            dict set sized resistors $name [list $type $count $length $width $value]
        }
    }
    foreach name {M core_current rp_current load_ratio pair_area load_area inverse_beta sigma_opamp_input} {
        if {![dict exists $sized $name] || ![string is double -strict [dict get $sized $name]]} {
            error "$path: $name is missing or not a number"
        }
    }
    return $sized
}

proc bukref::opamp::run {kit_path sized_path strip_length out command} {
    set kit [bukref::kit::read $kit_path]
    if {![dict exists $kit mos]} {
        error "$kit_path: no MOS tables; run bin/bukref extract and bin/bukref fit"
    }
    set sized [read_sized $sized_path]
    dict set sized strip_length $strip_length
    set result [size $kit $sized]
    bukref::spec::write_file $out [result_file $result $command]
    return $result
}

proc bukref::opamp::result_file {result command} {
    set rule "# [string repeat - 78]"
    set lines {}
    lappend lines "# [string repeat = 78]"
    lappend lines [format "# %-24s %s" opamp.tcl "Sized devices of the op-amp and start-up"]
    lappend lines "# [string repeat = 78]"
    lappend lines "# Generated by `$command`. Do not edit."
    lappend lines ""
    lappend lines [format "set bias_unit        %.4e  ;# A, one finger of a bias mirror at 27 C" [dict get $result unit]]
    lappend lines [format "set bias_resistance  %.1f  ;# ohm, VT ln 8 over the bias unit" [dict get $result bias_resistance]]
    lappend lines [format "set miller           %.4e  ;# F" [dict get $result miller]]
    lappend lines [format "set gm_pair          %.4e  ;# S, each input device, expected in weak inversion" [dict get $result gm1]]
    lappend lines [format "set sigma_input      %.4e  ;# V, input offset sigma of the pair, sinks and mirror" [dict get $result sigma_input]]
    lappend lines [format "set area_scale       %.4f  ;# matched areas over the sizing's" [dict get $result scale]]
    lappend lines [format "set pair_overdrive   %.4f  ;# V" [dict get $result pair_overdrive]]
    lappend lines [format "set driver_current   %.4e  ;# A at 27 C" [dict get $result driver_current]]
    lappend lines [format "set load_fingers     %d" [dict get $result load_fingers]]
    lappend lines ""
    lappend lines $rule
    lappend lines "# MOS devices: width of one finger and length in um, current in A"
    lappend lines $rule
    lappend lines ""
    lappend lines [format "#      %-5s %-8s %-13s %-5s %-5s %-5s %-4s %7s %6s %3s %11s %9s" \
        name cell model d g s b w l ng current overdrive]
    foreach row [dict get $result devices] {
        lassign $row name cell model d g s b width length count current overdrive
        lappend lines [format "device %-5s %-8s %-13s %-5s %-5s %-5s %-4s %7.2f %6.1f %3d %11.4e %9.4f" \
            $name $cell $model $d $g $s $b $width $length $count $current $overdrive]
    }
    lappend lines ""
    lappend lines "# npn groups: collector and base nodes, unit count"
    foreach row [dict get $result npn] {
        lappend lines [format "npn    %-5s %-8s %-5s %-5s %3d" {*}$row]
    }
    lappend lines ""
    lappend lines "# Resistors and capacitors: strips of one length, or a MIM of w x l, in um"
    foreach row [dict get $result resistors] {
        lappend lines [format "strips %-5s %-8s %-5s %-5s %-5s %3d %8.3f %5.2f" {*}$row]
    }
    foreach row [dict get $result capacitors] {
        lappend lines [format "mim    %-5s %-8s %-5s %-5s %6.1f %6.1f" {*}$row]
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Open-loop bench
# ------------------------------------------------------------------------------
# benches/opamp.sp at the three corners of the specification and three
# temperatures, each run in a folder of its own under build/opamp

namespace eval bukref::opamp {
    variable bench_corners {
        tt    {mos tt res typ cap typ hbt typ vdd 3.3}
        slow  {mos ss res wcs cap wcs hbt wcs vdd 2.7}
        fast  {mos ff res bcs cap bcs hbt bcs vdd 3.6}
    }
    variable bench_temps  {-40 27 125}
    variable bench_values {offset_mv vout_v gm_pair_us gain_db ugf_hz phase_deg}
}

proc bukref::opamp::bench_deck {models bench corner temp} {
    set channel [open $bench r]
    set body [read $channel]
    close $channel
    set netlist [file normalize [file join [file dirname $bench] .. netlist bukref_bandgap.spice]]
    if {![regsub -line {^\.include \.\./netlist/bukref_bandgap\.spice$} $body ".include $netlist" body]} {
        error "$bench: no .include of ../netlist/bukref_bandgap.spice"
    }
    dict with corner {}
    set lines [list "* bukref_opamp open loop at $mos, res $res, cap $cap, hbt $hbt, $vdd V, $temp C"]
    foreach {file section} [list MOShv mos_$mos RES res_$res CAP cap_$cap HBT hbt_$hbt] {
        lappend lines ".lib [file join $models corner$file.lib] $section"
    }
    lappend lines ".temp $temp"
    regsub -line {^\.param vdd=[0-9.]+ } $body ".param vdd=$vdd " body
    return "[join $lines \n]\n[join [lrange [split $body \n] 1 end] \n]"
}

# A bench deck on the extracted op-amp: its netlist in place of the block's,
# without the pair's gm probe
proc bukref::opamp::extracted_deck {text extracted} {
    set count [regsub -line {^\.include \S*bukref_bandgap\.spice$} $text ".include $extracted" text]
    incr count [regsub -line {^let gm_pair_us = .*\n} $text {} text]
    incr count [regsub -line {^print offset_mv vout_v gm_pair_us$} $text {print offset_mv vout_v} text]
    if {$count != 3} {
        error "the op-amp bench no longer has the lines that the extracted run replaces"
    }
    return $text
}

# Figures of one run's log, or an error naming the log and the figure
proc bukref::opamp::bench_figures {log {values ""}} {
    variable bench_values
    if {$values eq ""} {
        set values $bench_values
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $values {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$log: no figure $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# extracted: the extracted netlist of bukref_opamp, which then stands in for
# the schematic's at tt alone. Its devices lose their schematic names, so
# the pair's gm is not probed there.
proc bukref::opamp::bench {root kit command {extracted ""}} {
    variable bench_corners
    variable bench_temps
    variable bench_values
    set paths [bukref::kit::paths $kit]
    set bench [file join $root benches opamp.sp]
    set folder [file join $root build opamp]
    set corners $bench_corners
    set values $bench_values
    if {$extracted ne ""} {
        if {![file isfile $extracted]} {
            error "$extracted: no extracted netlist; run signoff extract signoff/bandgap.toml bukref_opamp"
        }
        set folder [file join $root build opamp_extracted]
        set corners [dict create tt [dict get $bench_corners tt]]
        set values [lsearch -all -inline -not $bench_values gm_pair_us]
    }
    file delete -force $folder
    set decks {}
    set points {}
    foreach {name corner} $corners {
        foreach temp $bench_temps {
            set run [file join $folder ${name}_$temp]
            file mkdir $run
            set deck [file join $run opamp.sp]
            set text [bench_deck [dict get $paths models] $bench $corner $temp]
            if {$extracted ne ""} {
                set text [extracted_deck $text [file normalize $extracted]]
            }
            bukref::spec::write_file $deck $text
            lappend decks $deck
            lappend points $name $temp [file rootname $deck].log
        }
    }
    bukref::ngspice::run $decks [dict get $paths spiceinit]

    set lines [list "# bukref_opamp open loop, from `$command`" \
        [format "# %-6s %5s %10s %8s %10s %8s %10s %9s" corner temp offset_mv vout_v gm_pair_us gain_db ugf_khz phase_deg]]
    foreach {name temp log} $points {
        set figures [bench_figures $log $values]
        dict with figures {}
        set gm [expr {[info exists gm_pair_us] ? [format %.3f $gm_pair_us] : "-"}]
        lappend lines [format "  %-6s %5g %10.4f %8.4f %10s %8.2f %10.1f %9.1f" \
            $name $temp $offset_mv $vout_v $gm $gain_db [expr {$ugf_hz / 1e3}] $phase_deg]
    }
    set report [file join $folder report.txt]
    bukref::spec::write_file $report "[join $lines \n]\n"
    return $report
}
