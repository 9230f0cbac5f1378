set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks common.tcl]
source [file join $root checks runlog.tcl]
set tolerance 0.05
set gate IN

# Mirror width and device count on REF and on OUT, and the one length
proc branches {path ref out} {
    global gate
    set body [runlog::netlist $path "cell netlist"]
    set cell [lindex [regexp -all -inline {\S+} [lindex $body 0]] 1]
    set supply [lindex [runlog::ports $body] end]
    if {$supply eq ""} {
        runlog::fail "$path: .subckt $cell has no ports, so no supply"
    }

    # Mirror devices sit on the supply with their gate on IN, which leaves
    # out the dummies tied to the supply
    set sums [dict create $ref {0.0 0} $out {0.0 0}]
    set lengths {}
    foreach device [runlog::devices $body] {
        lassign [runlog::terminals $path $device] drain gate_net source bulk
        if {![string equal -nocase $source $supply] || ![string equal -nocase $gate_net $gate]} {
            continue
        }
        set width [runlog::parameter $path $device w ""]
        set copies [runlog::parameter $path $device m 1.0]
        lappend lengths [runlog::parameter $path $device l ""]
        foreach net [list $ref $out] {
            if {[string equal -nocase $drain $net]} {
                lassign [dict get $sums $net] total count
                dict set sums $net [list [expr {$total + $width * $copies}] [incr count]]
            }
        }
    }

    foreach net [list $ref $out] {
        if {[lindex [dict get $sums $net] 1] == 0} {
            runlog::fail "$path: no mirror device of $cell (source on $supply, gate on $gate) has its drain on $net"
        }
    }
    set length [runlog::one_length $path $lengths "the mirror devices of $cell" "a drawn ratio needs"]
    return [list $cell $supply [dict get $sums $ref] [dict get $sums $out] $length]
}

proc check {arguments} {
    global tolerance gate

    set usage "usage: tclsh checks/mirror_ratio.tcl -cell FILE -ref NET -out NET RUNLOG"
    lassign [runlog::arguments $arguments {-cell "" -ref "" -out ""} {""} $usage] options log
    set cell_path [dict get $options -cell]
    set ref [dict get $options -ref]
    set out [dict get $options -out]
    if {$cell_path eq "" || $ref eq "" || $out eq "" || $log eq ""} {
        runlog::fail $usage
    }
    if {[string equal -nocase $ref $out]} {
        runlog::fail "-ref and -out both name $ref"
    }

    set simulated [runlog::figure $log ratio]
    lassign [branches $cell_path $ref $out] cell supply reference output length
    lassign $reference reference_width reference_count
    lassign $output output_width output_count
    set drawn [expr {$output_width / $reference_width}]
    set quotient [expr {$simulated / $drawn}]

    puts [format "mirror_ratio: %s, mirror devices with source on %s and gate on %s, L %.4g um" \
        $cell $supply $gate $length]
    puts [format "mirror_ratio: reference %s %s W %.4g um, output %s %s W %.4g um" \
        $ref [check::count $reference_count device] $reference_width \
        $out [check::count $output_count device] $output_width]
    puts [format "mirror_ratio: run log %s, drawn %.4g, simulated %.4g, simulated/drawn %.4g" \
        $log $drawn $simulated $quotient]

    return [runlog::verdict mirror_ratio [list simulated/drawn $quotient] \
        [expr {1 - $tolerance}] [expr {1 + $tolerance}]]
}

runlog::main mirror_ratio {check $argv}
