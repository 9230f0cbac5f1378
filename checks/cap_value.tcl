set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks common.tcl]
source [file join $root checks runlog.tcl]
set capacitor_tolerance 0.005
set bottom_tolerance 0.02
set unit_model sky130_fd_pr__cap_mim_m3_1
set unsigned $runlog::unsigned
set signed $runlog::signed

# Figure, cell, the net whose source current is read, and every net driven
# alike with it. The other ports are at AC ground.
set capacitors {
    cn_pf   {mimarray_hold CN {CN}}
    crn_pf  {mimarray_hold CRN {CRN}}
    comp_pf {mimarray_comp T {T}}
}
set bottom_plates {
    hold_bottom_pf {mimarray_hold B {B CN CRN}}
    comp_bottom_pf {mimarray_comp B {B T}}
}

# KIT VALUES AT TT

# Area density in F/um2 and edge widening in um
proc mim_density {models} {
    global unsigned unit_model
    set path [file join $models continuous models_capacitors.spice]
    set subckt [runlog::kit_subckt $path $unit_model]
    set ports [dict get $subckt ports]
    set settings [dict get $subckt settings]
    set elements [dict get $subckt elements]
    if {[dict size [dict get $subckt models]] > 0} {
        runlog::fail "$path: $unit_model holds a .model, and the check takes only one capacitor"
    }
    foreach key {wc lc carea} {
        if {![dict exists $settings $key]} {
            runlog::fail "$path: $unit_model sets no $key"
        }
    }

    # Plate widened on each side alike
    set scales {}
    foreach {key side} {wc w lc l} {
        set value [dict get $settings $key]
        if {![regexp "^\\{$side\\+sw_cap_mim_dw\\*($unsigned)\\}\$" [runlog::compact $value] -> scale]} {
            runlog::fail "$path: $key is $value, and the check takes only {$side+sw_cap_mim_dw*number}"
        }
        lappend scales [scan $scale %g]
    }
    if {[lindex $scales 0] != [lindex $scales 1]} {
        runlog::fail "$path: wc and lc scale sw_cap_mim_dw by [join [lmap scale $scales {format %g $scale}] { and }],\
            and the check takes one"
    }
    set mismatch {(1+mismatch_factor*mc_mm_switch*agauss(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}
    set value [dict get $settings carea]
    if {[runlog::compact $value] ne "{sw_cap_mim_ca*wc*lc*$mismatch}"} {
        runlog::fail "$path: carea is $value, and the check takes only {sw_cap_mim_ca*wc*lc*(1+mismatch)}"
    }
    if {[llength $elements] != 1
            || ![regexp {^[cC]\S*\s+(\S+)\s+(\S+)\s+(.*)$} [lindex $elements 0] -> first second value]
            || [string tolower "$first $second"] ne [string tolower [lrange $ports 0 1]]
            || [runlog::compact $value] ne "c={carea}"} {
        runlog::fail "$path: $unit_model holds [join $elements {; }], and the check takes only one\
            capacitor c = {carea} across its ports"
    }

    set nominal [file join $models continuous parameters_cap_nom.spice]
    set area [runlog::positive $nominal sw_cap_mim_ca [runlog::corner_value $nominal sw_cap_mim_ca]]
    set widening [expr {[runlog::corner_value $nominal sw_cap_mim_dw] * [lindex $scales 0]}]
    return [list $area $widening]
}

# CELLS

# Ports, the plates of every unit, one unit size and the count of dummies
proc cell_units {path cell} {
    global unit_model
    set body [runlog::netlist $path "cell netlist" $cell]
    set units {}
    set dummies 0
    set sizes {}
    foreach device [runlog::unit_devices $path $cell $body $unit_model 2 {w l}] {
        set nets [dict get $device nets]
        lappend sizes [list [runlog::parameter $path $device w ""] [runlog::parameter $path $device l ""]]
        if {[string equal -nocase {*}$nets]} {
            incr dummies
        } else {
            lappend units [string tolower $nets]
        }
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        runlog::fail "$path: the units of $cell have sizes [join [lmap size $sizes {join $size " x "}] {, }] um,\
            and the estimate takes one"
    }
    return [dict create ports [runlog::ports $body] units $units dummies $dummies size [lindex $sizes 0]]
}

# Wiring capacitors between ports in farads, each as first port, second port, value
proc wiring {path cell ports} {
    set body [runlog::netlist $path "extracted netlist" $cell]
    set capacitors {}
    foreach line [lrange $body 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "x"} {
            continue
        }
        if {$kind ne "c" || [llength $words] != 4} {
            runlog::fail "$path: unparsed line in $cell, the estimate takes only units and wiring\
                capacitors: $line"
        }
        lassign $words name first second value
        set farads [runlog::number $path "capacitance of $name" $value]
        set ends {}
        foreach net [list $first $second] {
            set port ""
            foreach candidate $ports {
                if {[runlog::on_net $net $candidate]} {
                    set port $candidate
                }
            }
            if {$port eq ""} {
                runlog::fail "$path: $name ends on $net, which is no port of $cell, and the estimate\
                    takes only wiring between ports"
            }
            lappend ends [string tolower $port]
        }
        lappend capacitors [list {*}$ends $farads]
    }
    if {[llength $capacitors] == 0} {
        runlog::fail "$path: no capacitors in $cell, so it was extracted without wiring capacitance"
    }
    return $capacitors
}

# Units and wiring farads that carry current out of READ when DRIVEN move alike
proc seen_from {pairs read driven} {
    set count 0
    set farads 0.0
    foreach pair $pairs {
        lassign $pair first second value
        foreach {near far} [list $first $second $second $first] {
            if {$near eq $read && $far ni $driven} {
                incr count
                if {$value ne ""} {
                    set farads [expr {$farads + $value}]
                }
            }
        }
    }
    return [list $count $farads]
}

# CHECK

proc check {arguments} {
    global root capacitor_tolerance bottom_tolerance unit_model capacitors bottom_plates

    set usage "usage: tclsh checks/cap_value.tcl ?-hold FILE? ?-comp FILE? ?-hold_extracted FILE?\
        ?-comp_extracted FILE? ?-models FOLDER? ?RUNLOG?"
    set defaults [dict create \
        -hold [file join $root cells mimarray_hold.spice] \
        -comp [file join $root cells mimarray_comp.spice] \
        -hold_extracted [file join $root build extracted mimarray_hold.spice] \
        -comp_extracted [file join $root build extracted mimarray_comp.spice] \
        -models ""]
    set default_log [file join $root build signoff primitives spec mimarray tt run.log]
    lassign [runlog::arguments $arguments $defaults [list $default_log] $usage] options log

    # Bench figures
    set simulated {}
    foreach {figure setup} [concat $capacitors $bottom_plates] {
        dict set simulated $figure [runlog::positive $log $figure [runlog::figure $log $figure]]
    }

    # Cells and their wiring
    set cells {}
    foreach {cell flag} {mimarray_hold -hold mimarray_comp -comp} {
        set path [dict get $options $flag]
        set extracted [dict get $options ${flag}_extracted]
        set units [cell_units $path $cell]
        dict set units path $path
        dict set units extracted $extracted
        dict set units wiring [wiring $extracted $cell [dict get $units ports]]
        dict set cells $cell $units
    }
    set sizes [lsort -unique [lmap {cell units} $cells {dict get $units size}]]
    if {[llength $sizes] != 1} {
        runlog::fail "the units of mimarray_hold and mimarray_comp have sizes\
            [join [lmap size $sizes {join $size " x "}] {, }] um, and the estimate takes one"
    }
    lassign [lindex $sizes 0] width length

    # Unit value in farads
    set models [runlog::kit_models [dict get $options -models]]
    lassign [mim_density $models] density widening
    set area [expr {$density * $width * $length}]
    set perimeter [expr {2 * ($width + $length)}]
    set edge [expr {$density * $widening / 2}]
    set corner [expr {$density * $widening ** 2}]
    set unit [runlog::positive $models "unit capacitance" [expr {$area + $edge * $perimeter + $corner}]]

    puts "cap_value: run log $log"
    puts [format "cap_value: %s w %g um, l %g um, sw_cap_mim_ca %g fF/um2, widened by %g um on w and l" \
        $unit_model $width $length [expr {1e15 * $density}] $widening]
    puts [format "cap_value: unit area %.5g fF, perimeter %.5g fF/um x %g um = %.5g fF, corner %.4g fF,\
        total %.6g fF" [expr {1e15 * $area}] [expr {1e15 * $edge}] $perimeter \
        [expr {1e15 * $edge * $perimeter}] [expr {1e15 * $corner}] [expr {1e15 * $unit}]]
    dict for {cell units} $cells {
        puts [format "cap_value: %s has %s and %s (%s), %s (%s)" $cell \
            [check::count [llength [dict get $units units]] unit] \
            [check::count [dict get $units dummies] dummy dummies] [dict get $units path] \
            [check::count [llength [dict get $units wiring]] "wiring capacitor"] [dict get $units extracted]]
    }

    # Hand values
    set verdicts {}
    foreach {group figures tolerance} [list capacitors $capacitors $capacitor_tolerance \
            "bottom plates" $bottom_plates $bottom_tolerance] {
        set comparisons {}
        foreach {figure setup} $figures {
            lassign $setup cell read driven
            set units [dict get $cells $cell]
            foreach net [list $read {*}$driven] {
                if {[lsearch -exact -nocase [dict get $units ports] $net] < 0} {
                    runlog::fail "[dict get $units path]: $cell has no port $net"
                }
            }
            set read [string tolower $read]
            set driven [string tolower $driven]
            set count [lindex [seen_from [dict get $units units] $read $driven] 0]
            set routing [lindex [seen_from [dict get $units wiring] $read $driven] 1]
            set hand [runlog::positive $log "hand value of $figure" [expr {1e12 * ($count * $unit + $routing)}]]
            set quotient [expr {[dict get $simulated $figure] / $hand}]
            set alike [lrange $driven 1 end]
            set shown [expr {[llength $alike] > 0 ? " with [join [string toupper $alike] { and }] alike" : ""}]
            puts [format "cap_value: %s %s of %s%s, %s %.5g pF, wiring %.5g pF, hand %.5g pF,\
                simulated %.5g pF, simulated/hand %.4g" $figure [string toupper $read] $cell $shown \
                [check::count $count unit] [expr {1e12 * $count * $unit}] [expr {1e12 * $routing}] \
                $hand [dict get $simulated $figure] $quotient]
            lappend comparisons $figure $quotient
        }
        lappend verdicts "cap_value $group" $comparisons [expr {1 - $tolerance}] [expr {1 + $tolerance}]
    }

    # Both verdicts are printed, so that a failure in one does not hide the other
    set status 0
    foreach {name comparisons low high} $verdicts {
        set status [expr {[runlog::verdict $name $comparisons $low $high] || $status}]
    }
    return $status
}

runlog::main cap_value {check $argv}
