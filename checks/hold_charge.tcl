set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks common.tcl]
source [file join $root checks runlog.tcl]
set low 0.8
set high 1.25
set device sky130_fd_pr__pfet_g5v0d10v5
set cell holdsw
set vacuum_permittivity 8.854e-12

# GATE OXIDE AT TT

# The kit scales the overlap capacitances by sw_func_tox_hv_ratio. Only the
# forms of the kit as installed are evaluated, and any other fails, because
# a guess at an expression could pass a wrong estimate.
proc tox_ratio {models} {
    set global [file join $models continuous models_global.spice]
    set corner [file join $models continuous parameters_fet_tt.spice]
    foreach {name form} {
        sw_func_tox_hv_ratio {{sw_tox_hv/sw_tox_hv_nom}}
        sw_tox_hv {{sw_tox_hv_corner+sw_tox_hv_mc}}
    } {
        set value [runlog::kit_setting $global $name]
        if {[runlog::compact $value] ne $form} {
            runlog::fail "$global: $name is $value, and the check takes only $form"
        }
    }
    set nominal [runlog::number $global sw_tox_hv_nom [runlog::kit_setting $global sw_tox_hv_nom]]
    set monte_carlo [runlog::number $global sw_tox_hv_mc [runlog::kit_setting $global sw_tox_hv_mc]]

    set value [runlog::kit_setting $corner sw_tox_hv_corner]
    if {[runlog::is_decimal $value]} {
        set thickness [runlog::number $corner sw_tox_hv_corner $value]
    } elseif {[regexp {^\{(.+)\+corner_factor\*(.+)\}$} [runlog::compact $value] -> base step]
            && [runlog::is_decimal $base] && [runlog::is_decimal $step] && [scan $step %g] == 0} {
        set thickness [scan $base %g]
    } else {
        runlog::fail "$corner: sw_tox_hv_corner is $value, and the check takes only a number\
            or {number+corner_factor*0}"
    }
    return [runlog::positive $global "sw_func_tox_hv_ratio" [expr {($thickness + $monte_carlo) / $nominal}]]
}

proc overlap {path bin ratio} {
    set value [runlog::bin_value $path $bin cgdo]
    if {[runlog::is_decimal $value]} {
        return [runlog::number $path cgdo $value]
    }
    if {[regexp {^\{(.+)/sw_func_tox_hv_ratio\}$} [runlog::compact $value] -> per_width]
            && [runlog::is_decimal $per_width]} {
        return [expr {[scan $per_width %g] / $ratio}]
    }
    runlog::fail "$path: cgdo = $value in model bin [dict get $bin name] has a form the check does not\
        evaluate, expected a number or {number/sw_func_tox_hv_ratio}"
}

# FINGERS ON THE HELD NODE

# Total width, one length and finger widths in um
proc held_fingers {path} {
    global cell device
    set width 0.0
    set lengths {}
    set fingers {}
    foreach finger [runlog::devices [runlog::netlist $path "cell netlist" $cell]] {
        lassign [runlog::terminals $path $finger] drain gate source bulk
        if {![runlog::on_net $drain H] && ![runlog::on_net $source H]} {
            continue
        }
        set name [dict get $finger name]
        if {[dict get $finger model] ne $device} {
            runlog::fail "$path: $name on H is a [dict get $finger model], and the estimate takes only $device"
        }
        if {[runlog::parameter $path $finger nf 1] != 1} {
            runlog::fail "$path: $name on H has nf other than 1, which the estimate does not take"
        }
        set finger_width [runlog::parameter $path $finger w ""]
        set copies [runlog::parameter $path $finger m 1.0]
        set width [expr {$width + $finger_width * $copies}]
        lappend fingers $finger_width
        lappend lengths [runlog::parameter $path $finger l ""]
    }
    if {[llength $fingers] == 0} {
        runlog::fail "$path: no device of $cell has its source or drain on H"
    }
    set length [runlog::one_length $path $lengths "the devices on H" "the estimate takes"]
    return [list $width $length [lsort -unique -real $fingers] [llength $fingers]]
}

# Capacitance from G to H in farads
proc gate_to_held {path} {
    global cell
    set body [runlog::netlist $path "extracted netlist" $cell]
    set total 0.0
    set count 0
    set capacitors 0
    foreach line [lrange $body 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] ne "c"} {
            continue
        }
        incr capacitors
        if {[llength $words] != 4} {
            runlog::fail "$path: unparsed capacitor line: $line"
        }
        lassign $words name first second value
        set farads [runlog::number $path "capacitance of $name" $value]
        if {([runlog::on_net $first G] && [runlog::on_net $second H])
                || ([runlog::on_net $first H] && [runlog::on_net $second G])} {
            set total [expr {$total + $farads}]
            incr count
        }
    }
    if {$capacitors == 0} {
        runlog::fail "$path: no capacitors in $cell, so it was extracted without wiring capacitance"
    }
    return [list $total $count]
}

# CHECK

proc check {arguments} {
    global root low high device cell vacuum_permittivity

    set usage "usage: tclsh checks/hold_charge.tcl ?-cell FILE? ?-extracted FILE? ?-models FOLDER? ?RUNLOG?"
    set defaults [dict create \
        -cell [file join $root cells $cell.spice] \
        -extracted [file join $root build extracted $cell.spice] \
        -models ""]
    set default_log [file join $root build signoff primitives spec hold tt run.log]
    lassign [runlog::arguments $arguments $defaults [list $default_log] $usage] options log

    # Bench figures
    set vsg [runlog::figure $log vsg_v]
    set vt [runlog::figure $log vt_v]
    set vdd [runlog::figure $log vdd_v]
    set simulated [runlog::figure $log charge_fc]
    set overdrive [runlog::positive $log "overdrive vsg_v - vt_v" [expr {$vsg - $vt}]]
    set swing [runlog::positive $log "gate swing vdd_v - vsg_v + vt_v" [expr {$vdd - $overdrive}]]

    # Geometry
    lassign [held_fingers [dict get $options -cell]] width length fingers count
    lassign [gate_to_held [dict get $options -extracted]] wiring capacitors

    # Kit parameters
    set models [runlog::kit_models [dict get $options -models]]
    set path [file join $models continuous models_fet.spice]
    set bins {}
    foreach finger $fingers {
        set bin [runlog::model_bin $path $device $length $finger]
        dict set bins [dict get $bin name] $bin
    }
    if {[dict size $bins] != 1} {
        runlog::fail "$path: the fingers on H fall in model bins [join [dict keys $bins] {, }],\
            and the estimate takes one"
    }
    set name [lindex [dict keys $bins] 0]
    set bin [dict get $bins $name]
    set ratio [tox_ratio $models]
    foreach key {toxe epsrox dlc cf} {
        set kit($key) [runlog::bin_number $path $bin $key]
    }
    set cgdo [overlap $path $bin $ratio]

    # Hand estimate in coulombs
    set cox [expr {$kit(epsrox) * $vacuum_permittivity / $kit(toxe)}]
    set channel_length [runlog::positive $path "L - 2 dlc" [expr {$length * 1e-6 - 2 * $kit(dlc)}]]
    set channel [expr {$cox * $width * 1e-6 * $channel_length * $overdrive / 2}]
    set gate_overlap [expr {$width * 1e-6 * ($cgdo + $kit(cf)) * $swing}]
    set routing [expr {$wiring * $swing}]
    set hand [runlog::positive $path "hand charge in fC" [expr {1e15 * ($channel + $gate_overlap + $routing)}]]
    set quotient [expr {$simulated / $hand}]

    puts [format "hold_charge: run log %s, vsg %.4g V, vt %.4g V, vdd %.4g V" $log $vsg $vt $vdd]
    puts [format "hold_charge: W %.4g um in %s on H, L %.4g um, model bin %s of %s" \
        $width [check::count $count device] $length $name $device]
    puts [format "hold_charge: Cox %.4g fF/um2 (epsrox %g, toxe %.4g nm), dlc %.4g nm, L - 2 dlc %.4g um" \
        [expr {1e3 * $cox}] $kit(epsrox) [expr {1e9 * $kit(toxe)}] [expr {1e9 * $kit(dlc)}] \
        [expr {1e6 * $channel_length}]]
    puts [format "hold_charge: cgdo %.4g fF/um (tox ratio %.4g), cf %.4g fF/um, C_GH %.4g fF in %s" \
        [expr {1e9 * $cgdo}] $ratio [expr {1e9 * $kit(cf)}] [expr {1e15 * $wiring}] \
        [check::count $capacitors capacitor]]
    puts [format "hold_charge: Vov %.4g V, gate swing after the channel is gone %.4g V" $overdrive $swing]
    puts [format "hold_charge: channel term %.4g fC, overlap term %.4g fC, wiring term %.4g fC" \
        [expr {1e15 * $channel}] [expr {1e15 * $gate_overlap}] [expr {1e15 * $routing}]]
    puts [format "hold_charge: hand %.4g fC, simulated %.4g fC, simulated/hand %.4g" $hand $simulated $quotient]

    return [runlog::verdict hold_charge [list simulated/hand $quotient] $low $high]
}

runlog::main hold_charge {check $argv}
