# The signal path at the crossing corners, at 150 C and from power-up, outside CI.
# Run by hand from the repository root: tclsh study/crossings/run.tcl

set root [pwd]
set config [file join study crossings crossings.toml]
set work [file join $root build study crossings]
if {![file exists $config]} {
    puts stderr "run.tcl: run from the repository root ($config not found)"
    exit 1
}
file delete -force $work
file mkdir $work

# One signoff sim without mismatch. Its first line holds every figure of the run,
# and its run folder is kept, because the next sim empties it.
proc sim {bench corner {at ""}} {
    global config work
    set command [list signoff sim $config $bench --corner $corner --samples 0]
    set label ${bench}_$corner
    if {$at ne ""} {
        lappend command --at $at
        append label _[string map {= "" , _} $at]
    }
    # A row missed at a crossing is a finding, so a failed sim goes on when it printed its figures
    set failed [catch {exec {*}$command 2>@1} output]
    set line [lindex [split $output \n] 0]
    if {![string match "$bench $corner*" $line]} {
        puts stderr "run.tcl: $command printed no figures:\n$output"
        exit 1
    }
    set runs [file join build signoff crossings.sim.$bench spec $bench]
    file copy -force $runs [file join $work $label]
    puts $line
    if {$failed} {
        foreach row [lsearch -all -inline -regexp [split $output \n] {^row .*(not measured|not met|fail)}] {
            puts "    $row"
        }
    }
}

# RANGE AT EVERY CROSSING
foreach corner {ss_cold ff_hot_low ss_hot_rlow ff_cold_rhigh sf_hot fs_cold} {
    sim ol_main $corner
    sim ol_null $corner
}

# CLOCKED BENCHES AT SS_COLD AND AT 150 C
foreach bench {core_az core_inject_main core_inject_null} {
    sim $bench ss_cold
    foreach corner {tt ss_hot ff_cold} {
        sim $bench $corner temp=150
    }
}

# POWER-UP AND OPERATING POINTS
foreach corner {ss_cold ff_cold} {
    sim core_powerup $corner
}
foreach corner {tt ss_hot ff_cold ss_cold ff_hot_low ss_hot_rlow ff_cold_rhigh sf_hot fs_cold} {
    sim core_op $corner
}
sim core_op ss_hot_rlow temp=150

# SATURATION MARGINS
# The least margin of every device over the corners and crossings, and its
# margin at 150 C, from the device lines of the core_op logs
proc margins {label} {
    global work
    set logs [glob -nocomplain -directory [file join $work $label] */run.log]
    if {[llength $logs] != 1} {
        puts stderr "run.tcl: expected one run log under [file join $work $label], found [llength $logs]"
        exit 1
    }
    set path [lindex $logs 0]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {![string match "device *" $line]} continue
        if {![regexp {^device (\S+) (\S+) id_ua \S+ gm_us \S+ vds \S+ vdsat \S+ margin (\S+)$} $line -> amplifier device margin]
                || ![string is double -strict $margin]} {
            puts stderr "run.tcl: $path: unparsed device line: $line"
            exit 1
        }
        dict set found "$amplifier $device" $margin
    }
    if {[dict size $found] == 0} {
        puts stderr "run.tcl: $path holds no device line"
        exit 1
    }
    return $found
}

set least {}
foreach corner {tt ss_hot ff_cold ss_cold ff_hot_low ss_hot_rlow ff_cold_rhigh sf_hot fs_cold} {
    dict for {device margin} [margins core_op_$corner] {
        if {![dict exists $least $device] || $margin < [lindex [dict get $least $device] 0]} {
            dict set least $device [list $margin $corner]
        }
    }
}
set hot [margins core_op_ss_hot_rlow_temp150]
puts [format "%-26s %9s  %-14s %9s" device "least (V)" at "150 C (V)"]
dict for {device entry} $least {
    if {![dict exists $hot $device]} {
        puts stderr "run.tcl: no 150 C reading of $device"
        exit 1
    }
    puts [format "%-26s %9.3f  %-14s %9.3f" $device {*}$entry [dict get $hot $device]]
}
