set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks runlog.tcl]
set low 0.75
set high 1.25
set boltzmann 1.380649e-23

proc check {arguments} {
    global root low high boltzmann

    set usage "usage: tclsh checks/hold_noise.tcl ?RUNLOG?"
    set default_log [file join $root build signoff primitives spec hold tt run.log]
    lassign [runlog::arguments $arguments {} [list $default_log] $usage] options log
    set deck [file join [file dirname $log] run.sp]

    # Bench figures
    set simulated [runlog::figure $log noise_nv]
    set resistance [runlog::positive $log ron_kohm [runlog::figure $log ron_kohm]]
    set celsius [runlog::temperature $deck]
    set kelvin [runlog::positive $deck "temperature in K" [expr {273.15 + $celsius}]]

    # Thermal noise of the on resistance
    set hand [expr {1e9 * sqrt(4 * $boltzmann * $kelvin * 1e3 * $resistance)}]
    set ratio [expr {$simulated / $hand}]

    puts [format "hold_noise: run log %s, ron %.4g kOhm at %g C (%.5g K)" $log $resistance $celsius $kelvin]
    puts [format "hold_noise: hand sqrt(4kTR) %.4g nV/rtHz, simulated %.4g nV/rtHz, simulated/hand %.4g" \
        $hand $simulated $ratio]

    return [runlog::verdict hold_noise [list simulated/hand $ratio] $low $high]
}

runlog::main hold_noise {check $argv}
