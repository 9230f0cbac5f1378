set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks common.tcl]
set factor 1.5
set least_samples 30
set device sky130_fd_pr__pfet_g5v0d10v5
set cell ccpair_pin

proc fail {message} {
    return -code error -errorcode {PAIR_SIGMA INPUT} $message
}

proc read_text {path what} {
    if {![file exists $path]} {
        fail "$path: no such $what"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: not a readable file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc is_decimal {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc offset {where text} {
    if {![is_decimal $text] || abs(double($text)) > 1e6} {
        fail "$where: garbled offset \"$text\", expected one finite number in mV"
    }
    return [expr {double($text)}]
}

# SPICE lines with continuations joined and comment lines dropped
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc subckt_body {lines name path} {
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
            lappend body $line
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    fail "$path: no complete .subckt $name"
}

# SIMULATED OFFSETS

proc values_from_file {path} {
    set values {}
    set number 0
    foreach line [split [read_text $path "file of offsets"] \n] {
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
        fail "$folder: no sample folders tt_sample_N, so no mismatch run was made here"
    }
    set values {}
    foreach run $runs {
        set log [file join $run run.log]
        set text [read_text $log "run log"]
        if {[regexp -line -nocase -- {^\s*(error|fatal)\M(?!\s*=).*|.*(simulation\(s\) aborted|timestep too small).*} $text line]} {
            fail "$log: the run was voided ([string trim $line])"
        }
        set found [regexp -all -inline -line {^offset_mv\s*=\s*(\S*)\s*$} $text]
        if {[llength $found] != 2} {
            fail "$log: expected one line \"offset_mv = number\", found [expr {[llength $found] / 2}]"
        }
        lappend values [offset $log [lindex $found 1]]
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
    foreach line [split [read_text $library "model library"] \n] {
        if {[regexp {^\.lib\s+tt_mm\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.endl} $line]} {
            break
        } elseif {$inside} {
            regexp -nocase {^\.param\s+mismatch_factor\s*=\s*(\S+)\s*$} $line -> factor
        }
    }
    if {$factor eq "" || ![is_decimal $factor]} {
        fail "$library: no numeric mismatch_factor in section tt_mm"
    }

    set global [file join $models continuous models_global.spice]
    set name sw_mm_vth0_$device
    if {![regexp -line -nocase "^\\+?\\s*$name\\s*=\\s*(\\S+)" [read_text $global "model file"] -> avt]
            || ![is_decimal $avt]} {
        fail "$global: no numeric $name"
    }

    set path [file join $models continuous models_fet.spice]
    set body [subckt_body [spice_lines [read_text $path "model file"]] $device $path]
    set compact [string tolower [string map {" " "" "\t" ""} [join $body ""]]]
    set term [string map [list NAME [string tolower $name]] \
        {delvto=\{[^{}]*\+NAME\*mismatch_factor\*mc_mm_switch\*agauss\(0,1\.0,1\)/sqrt\(l\*w\*mult\)\}}]
    if {[regexp -all mc_mm_switch $compact] != 1 || ![regexp $term $compact]} {
        fail "$path: $device draws mismatch other than as one threshold term over sqrt(l*w*mult)"
    }
    return [list $avt $factor]
}

# PAIR GEOMETRY

proc parameter {path name words key default} {
    foreach word $words {
        if {[regexp -nocase "^$key=(.*)$" $word -> value]} {
            if {![is_decimal $value] || $value <= 0} {
                fail "$path: $name has $key=$value, expected a plain positive number (um for w and l)"
            }
            return [expr {double($value)}]
        }
    }
    if {$default eq ""} {
        fail "$path: $name gives no $key"
    }
    return $default
}

# Per side: total gate area W L m in um2, and the devices whose m and mult differ
proc pair_sides {path cell device} {
    set sides [dict create ga {area 0.0 devices {} unlike {}} gb {area 0.0 devices {} unlike {}}]
    foreach line [lrange [subckt_body [spice_lines [read_text $path "cell netlist"]] $cell $path] 1 end] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set plain [lsearch -all -inline -not -glob $words *=*]
        if {[string tolower [string index [lindex $words 0] 0]] ne "x"
                || [string tolower [lindex $plain end]] ne [string tolower $device]} {
            continue
        }
        set name [lindex $words 0]
        if {[llength $plain] != 6} {
            fail "$path: $name connects [expr {[llength $plain] - 2}] nets to the 4 ports of $device"
        }
        set side [string tolower [lindex $plain 2]]
        if {![dict exists $sides $side]} {
            continue
        }
        set width [parameter $path $name $words w ""]
        set length [parameter $path $name $words l ""]
        set copies [parameter $path $name $words m 1.0]
        set drawn [parameter $path $name $words mult 1.0]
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
            fail "$path: no $device in $cell has its gate on [string toupper $side]"
        }
    }
    return $sides
}

# CHECK

proc check {arguments} {
    global root factor least_samples device cell env

    set cell_path [file join $root cells $cell.spice]
    set models ""
    set source [file join $root build signoff primitives spec pair]
    set given 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -cell - -models {
                if {[llength $arguments] == 0} {
                    fail "$word needs a value"
                }
                set arguments [lassign $arguments value]
                if {$word eq "-cell"} {
                    set cell_path $value
                } else {
                    set models $value
                }
            }
            default {
                if {$given || [string index $word 0] eq "-"} {
                    fail "usage: tclsh checks/pair_sigma.tcl ?-cell FILE? ?-models FOLDER? ?OFFSETS?"
                }
                set source $word
                set given 1
            }
        }
    }

    # Simulated sigma
    if {![file exists $source]} {
        fail "$source: no such file or folder of offsets"
    }
    if {[file isdirectory $source]} {
        set values [values_from_runs $source]
    } else {
        set values [values_from_file $source]
    }
    set count [llength $values]
    if {$count < $least_samples} {
        fail "$source: $count offsets, and the sigma needs at least $least_samples samples"
    }
    lassign [check::mean_sigma $values] mean simulated

    # Hand sigma
    # The offset is taken where the drain currents are equal. No current then
    # flows in 2R and both sources sit at one voltage, so the degeneration drops
    # out. The kit draws no current-factor mismatch for this device, only a
    # threshold shift A_VT/sqrt(W L) a finger, and each side averages its fingers:
    #   sigma = A_VT sqrt(1/(W L n)_A + 1/(W L n)_B) = sqrt(2) A_VT / sqrt(W L n)
    if {$models eq ""} {
        if {![info exists env(PDK_ROOT)]} {
            fail "PDK_ROOT is not set, and no -models folder was given"
        }
        set models [file join $env(PDK_ROOT) sky130A libs.tech combined]
    }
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

    if {$ratio > $factor || $ratio < 1 / $factor} {
        puts [format "pair_sigma: FAIL (simulated/hand %.4g is outside 1/%g to %g)" $ratio $factor $factor]
        return 1
    }
    puts [format "pair_sigma: PASS (simulated/hand %.4g)" $ratio]
    return 0
}

try {
    set status [check $argv]
} trap {PAIR_SIGMA INPUT} message {
    puts "pair_sigma: error: $message"
    set status 1
} on error {message options} {
    puts "pair_sigma: error: internal: $message"
    puts [dict get $options -errorinfo]
    set status 1
}
exit $status
