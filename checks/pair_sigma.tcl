set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks common.tcl]
source [file join $root checks runlog.tcl]
set factor 1.5
set least_samples 30
set device sky130_fd_pr__pfet_g5v0d10v5
set cell ccpair_pin

proc offset {where text} {
    if {![runlog::is_decimal $text] || abs(double($text)) > 1e6} {
        runlog::fail "$where: garbled offset \"$text\", expected one finite number in mV"
    }
    return [expr {double($text)}]
}

# SIMULATED OFFSETS

proc values_from_file {path} {
    set values {}
    set number 0
    foreach line [split [runlog::read_text $path "file of offsets"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend values [offset $path:$number $line]
    }
    return $values
}

# signoff leaves each mismatch sample of the typical corner in its own folder tt_sample_N
proc values_from_runs {folder} {
    set runs [lsort -dictionary [glob -nocomplain -types d -directory $folder tt_sample_*]]
    if {[llength $runs] == 0} {
        runlog::fail "$folder: no sample folders tt_sample_N, so no mismatch run was made here"
    }
    set values {}
    foreach run $runs {
        lappend values [runlog::figure [file join $run run.log] offset_mv offset]
    }
    return $values
}

# PDK MISMATCH PARAMETERS

# The model must draw its only mismatch as a threshold shift that scales with
# 1/sqrt(l w mult), because that is all the hand calculation covers.
proc kit_avt {models device} {
    set library [file join $models sky130.lib.spice]
    set factor ""
    set inside 0
    foreach line [split [runlog::read_text $library "model library"] \n] {
        if {[regexp {^\.lib\s+tt_mm\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.endl} $line]} {
            break
        } elseif {$inside} {
            regexp -nocase {^\.param\s+mismatch_factor\s*=\s*(\S+)\s*$} $line -> factor
        }
    }
    if {$factor eq "" || ![runlog::is_decimal $factor]} {
        runlog::fail "$library: no numeric mismatch_factor in section tt_mm"
    }

    set global [file join $models continuous models_global.spice]
    set name sw_mm_vth0_$device
    set avt [runlog::kit_parameter $global $name]
    if {![runlog::is_decimal $avt]} {
        runlog::fail "$global: no numeric $name"
    }

    set path [file join $models continuous models_fet.spice]
    set compact [runlog::compact [join [runlog::netlist $path "model file" $device] ""]]
    set term [string map [list NAME [string tolower $name]] \
        {delvto=\{[^{}]*\+NAME\*mismatch_factor\*mc_mm_switch\*agauss\(0,1\.0,1\)/sqrt\(l\*w\*mult\)\}}]
    if {[regexp -all mc_mm_switch $compact] != 1 || ![regexp $term $compact]} {
        runlog::fail "$path: $device draws mismatch other than as one threshold term over sqrt(l*w*mult)"
    }
    return [list $avt $factor]
}

# PAIR GEOMETRY

# Per side: total gate area W L m in um2, and the devices whose m and mult differ
proc pair_sides {path cell device} {
    set sides [dict create ga {area 0.0 devices {} unlike {}} gb {area 0.0 devices {} unlike {}}]
    foreach finger [runlog::devices [runlog::netlist $path "cell netlist" $cell]] {
        if {[dict get $finger model] ne [string tolower $device]} {
            continue
        }
        set name [dict get $finger name]
        set side [string tolower [lindex [runlog::terminals $path $finger] 1]]
        if {![dict exists $sides $side]} {
            continue
        }
        set width [runlog::parameter $path $finger w ""]
        set length [runlog::parameter $path $finger l ""]
        set copies [runlog::parameter $path $finger m 1.0]
        set drawn [runlog::parameter $path $finger mult 1.0]
        dict with sides $side {
            set area [expr {$area + $width * $length * $copies}]
            lappend devices [format "%s %g x %g/%g" $name $copies $width $length]
            if {$copies != $drawn} {
                lappend unlike [format "%s has m=%g and mult=%g" $name $copies $drawn]
            }
        }
    }
    dict for {side data} $sides {
        if {[dict get $data area] == 0} {
            runlog::fail "$path: no $device in $cell has its gate on [string toupper $side]"
        }
    }
    return $sides
}

# CHECK

proc check {arguments} {
    global root factor least_samples device cell

    set usage "usage: tclsh checks/pair_sigma.tcl ?-cell FILE? ?-models FOLDER? ?OFFSETS?"
    set defaults [dict create -cell [file join $root cells $cell.spice] -models ""]
    set folder [file join $root build signoff primitives spec pair]
    lassign [runlog::arguments $arguments $defaults [list $folder] $usage] options source
    set cell_path [dict get $options -cell]

    # Simulated sigma
    if {![file exists $source]} {
        runlog::fail "$source: no such file or folder of offsets"
    }
    if {[file isdirectory $source]} {
        set values [values_from_runs $source]
    } else {
        set values [values_from_file $source]
    }
    set count [llength $values]
    if {$count < $least_samples} {
        runlog::fail "$source: $count offsets, and the sigma needs at least $least_samples samples"
    }
    lassign [check::mean_sigma $values] mean simulated

    # Hand sigma
    # The offset is taken where the drain currents are equal. No current then
    # flows in 2R and both sources sit at one voltage, so the degeneration drops
    # out. The kit draws no current-factor mismatch for this device, only a
    # threshold shift A_VT/sqrt(W L) a finger, and each side averages its fingers:
    #   sigma = A_VT sqrt(1/(W L n)_A + 1/(W L n)_B) = sqrt(2) A_VT / sqrt(W L n)
    set models [runlog::kit_models [dict get $options -models]]
    lassign [kit_avt $models $device] parameter mismatch
    set avt [expr {$parameter * $mismatch}]
    set sides [pair_sides $cell_path $cell $device]
    set area_a [dict get $sides ga area]
    set area_b [dict get $sides gb area]
    set hand [expr {1000 * $avt * sqrt(1 / $area_a + 1 / $area_b)}]
    set ratio [expr {$simulated / $hand}]

    puts [format "pair_sigma: %d offsets from %s, mean %.4g mV, sigma %.4g mV" $count $source $mean $simulated]
    puts [format "pair_sigma: A_VT %.4g mV um (sw_mm_vth0_%s %.4g V um, mismatch_factor %g)" \
        [expr {1000 * $avt}] $device $parameter $mismatch]
    puts [format "pair_sigma: side A %d devices, %.4g um2 of gate, side B %d devices, %.4g um2" \
        [llength [dict get $sides ga devices]] $area_a [llength [dict get $sides gb devices]] $area_b]
    puts [format "pair_sigma: hand sigma %.4g mV, simulated/hand %.4g" $hand $ratio]
    foreach side {ga gb} {
        foreach unlike [dict get $sides $side unlike] {
            puts "pair_sigma: note: $unlike, and the kit scales its threshold draw by 1/sqrt(W L mult),\
                so those fingers share one draw in simulation"
        }
    }

    return [runlog::verdict pair_sigma [list simulated/hand $ratio] [expr {1 / $factor}] $factor \
        [format "1/%g to %g" $factor $factor]]
}

runlog::main pair_sigma {check $argv}
