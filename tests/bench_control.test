source [file join $ROOT checks runlog.tcl]
set bench_work [file join $ROOT build tests bench_control]

# One ngspice run of the circuit LINES with the control file INCLUDE of benches/,
# in a folder of its own; returns the run log's path
proc bench_run {name lines include {before ""}} {
    global ROOT bench_work
    set folder [file join $bench_work $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set channel [open $deck w]
    puts $channel "Synthetic circuit for $name"
    puts $channel [join $lines \n]
    puts $channel ".control"
    if {$before ne ""} {
        puts $channel $before
    }
    puts $channel ".include [file join $ROOT benches $include]"
    puts $channel ".endc\n.end"
    close $channel
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        catch {exec ngspice -b $deck > $log 2>@1}
    } finally {
        cd $here
    }
    return $log
}

proc near {log name expected tolerance} {
    set value [runlog::figure $log $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected within $tolerance"
    }
}

# OUT less VDD/2 steps at each period boundary to ten times the residuals given in uV
proc periods {residuals} {
    set points {}
    set time 0
    foreach residual $residuals {
        set level [expr {10 * $residual * 1e-6}]
        if {$time == 0} {
            lappend points 0 $level
        } else {
            lappend points [format %.9g [expr {$time + 1e-9}]] $level
        }
        set time [expr {$time + 100e-6}]
        lappend points [format %.9g $time] $level
    }
    return [list "vsup vdd 0 5" "rsup vdd 0 5k" "vmid mid 0 2.5" "vout out mid pwl([join $points])"]
}

# CLOCKED TRANSIENT
# The final value is the mean of the last four of six periods, and settle_periods
# counts the periods before the first one that stays within 10 % of it.
case bench_control.az_first_period {
    set log [bench_run az_first_period [periods {100 10 10 10 10 10}] az_periods.spice]
    near $log offset_uv 10 0.01
    near $log signed_uv 10 0.01
    near $log idd_ma 1 1e-6
    near $log settle_periods 1 0
}

case bench_control.az_just_inside_above {
    near [bench_run az_inside_above [periods {100 10.9 10 10 10 10}] az_periods.spice] settle_periods 1 0
}

case bench_control.az_just_past_above {
    near [bench_run az_past_above [periods {100 11.1 10 10 10 10}] az_periods.spice] settle_periods 2 0
}

case bench_control.az_just_inside_below {
    near [bench_run az_inside_below [periods {100 9.1 10 10 10 10}] az_periods.spice] settle_periods 1 0
}

case bench_control.az_just_past_below {
    near [bench_run az_past_below [periods {100 8.9 10 10 10 10}] az_periods.spice] settle_periods 2 0
}

case bench_control.az_negative {
    set log [bench_run az_negative [periods {-20 -20 -20 -20 -20 -20}] az_periods.spice]
    near $log offset_uv 20 0.01
    near $log signed_uv -20 0.01
    near $log settle_periods 0 0
}

# The last period off its own mean leaves the run unsettled
case bench_control.az_never_settles {
    set log [bench_run az_never [periods {10 10 10 10 10 20}] az_periods.spice]
    near $log signed_uv 12.5 0.01
    near $log settle_periods 6 0
}

case bench_control.az_period_count {
    set log [bench_run az_count [periods {100 100 100 10 10 10 10 10}] az_periods.spice "set az_periods = 8"]
    near $log offset_uv 10 0.01
    near $log settle_periods 3 0
}

case bench_control.az_no_supply {
    set lines [lrange [periods {10 10 10 10 10 10}] 1 end]
    set log [bench_run az_no_supply $lines az_periods.spice]
    if {![catch {runlog::figure $log idd_ma} message] || ![string match "*voided*" $message]} {
        error "a run with no vsup was not voided"
    }
}

# OPEN-LOOP FIGURES
# A stand-in amplifier: OUT is INP plus 0.5 mV, plus 1 mV/V of the auxiliary input,
# plus UP or DOWN mV once the auxiliary input is steered past 0.1 V either way.
proc stand_in {up down} {
    return [list "vinp inp 0 dc 2.5 ac 1" "vap ap 0 dc 2.5 ac 0" "van an 0 dc 2.5 ac 0" \
        "bout out 0 v = v(inp) + 0.5m + 1m*(v(ap)-v(an)) + ((v(ap)-v(an)) > 0.1 ? ${up}m : 0) - ((v(ap)-v(an)) < -0.1 ? ${down}m : 0)"]
}

case bench_control.open_loop_figures {
    set log [bench_run open_loop [stand_in 20 30] open_loop.spice]
    near $log offset_mv 0.5 1e-6
    near $log offset_abs_mv 0.5 1e-6
    near $log gain_db 0 1e-6
    near $log aux_db -60 1e-6
    near $log range_up_mv 23 1e-6
    near $log range_down_mv -33 1e-6
    near $log range_mv 23 1e-6
}

case bench_control.open_loop_negative_offset {
    set lines [stand_in 20 30]
    lset lines end [string map {"v(inp) + 0.5m" "v(inp) - 0.5m"} [lindex $lines end]]
    set log [bench_run open_loop_negative [list {*}$lines] open_loop.spice]
    near $log offset_mv -0.5 1e-6
    near $log offset_abs_mv 0.5 1e-6
}

case bench_control.open_loop_lesser_down {
    set log [bench_run open_loop_down [stand_in 30 20] open_loop.spice]
    near $log range_up_mv 33 1e-6
    near $log range_mv 23 1e-6
}

case bench_control.open_loop_no_aux_source {
    set log [bench_run open_loop_no_aux [lreplace [stand_in 20 30] 2 2 "ran an 0 1k"] open_loop.spice]
    if {![catch {runlog::figure $log range_mv} message] || ![string match "*voided*" $message]} {
        error "a run with no auxiliary source was not voided"
    }
}

# SLEW RATE
# Stand-ins of tests/cases/slew step INP by 1 V from 2 V, and OUT follows with
# straight ramps of known V/us.
proc stand_in_file {folder name} {
    global CASES
    set channel [open [file join $CASES $folder $name.cir] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc slew_run {name} {
    return [bench_run slew_$name [stand_in_file slew $name] slew.spice]
}

proc expect_voided {log name} {
    if {![catch {runlog::figure $log $name} message] || ![string match "*voided*" $message]} {
        error "$log: $name was read, but the run should have been voided"
    }
}

case bench_control.slew_rise_slower {
    set log [slew_run rise_slower]
    near $log rise_vus 4 1e-3
    near $log fall_vus 6 1e-3
    near $log slew_vus 4 1e-3
}

case bench_control.slew_fall_slower {
    set log [slew_run fall_slower]
    near $log rise_vus 6 1e-3
    near $log fall_vus 4 1e-3
    near $log slew_vus 4 1e-3
}

case bench_control.slew_rise_just_past {
    near [slew_run rise_just_past] slew_vus 4.95 1e-3
}

case bench_control.slew_rise_just_inside {
    near [slew_run rise_just_inside] slew_vus 5.05 1e-3
}

case bench_control.slew_fall_just_past {
    near [slew_run fall_just_past] slew_vus 4.95 1e-3
}

case bench_control.slew_fall_just_inside {
    near [slew_run fall_just_inside] slew_vus 5.05 1e-3
}

# Ringing after the rise crosses 80 % falling before the real falling edge
case bench_control.slew_ringing {
    set log [slew_run ringing]
    near $log rise_vus 5 1e-3
    near $log fall_vus 4 1e-3
}

case bench_control.slew_flat_output {
    expect_voided [slew_run flat_output] slew_vus
}

case bench_control.slew_no_output {
    expect_voided [slew_run no_output] slew_vus
}

case bench_control.slew_flat_input {
    expect_voided [slew_run flat_input] slew_vus
}

case bench_control.slew_short_rise {
    expect_voided [slew_run short_rise] slew_vus
}

# LOOP GAIN
# Stand-ins of tests/cases/loop_gain are two-pole loops, whose unity-gain
# frequency and phase margin are solved here.
proc two_pole {gain pole1 pole2} {
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + pow($f / $pole1, 2)) * (1 + pow($f / $pole2, 2)))}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set margin [expr {180 - (atan($low / $pole1) + atan($low / $pole2)) * 180 / acos(-1)}]
    return [list [expr {$low / 1e6}] $margin]
}

proc loop_run {name} {
    return [bench_run loop_$name [stand_in_file loop_gain $name] loop_gain.spice]
}

proc expect_loop {log gain pole1 pole2} {
    lassign [two_pole $gain $pole1 $pole2] unity margin
    near $log ugb_mhz $unity [expr {2e-3 * $unity}]
    near $log pm_deg $margin 0.1
}

case bench_control.loop_typical {
    expect_loop [loop_run typical] 1000 3.5e3 6e6
}

case bench_control.loop_just_past {
    set log [loop_run just_past]
    expect_loop $log 1000 2.8e3 1.95e6
    if {[runlog::figure $log ugb_mhz] >= 2 || [runlog::figure $log pm_deg] >= 45} {
        error "the stand-in just past 2 MHz and 45 deg read as met"
    }
}

case bench_control.loop_just_inside {
    set log [loop_run just_inside]
    expect_loop $log 1000 2.82e3 2.04e6
    if {[runlog::figure $log ugb_mhz] < 2 || [runlog::figure $log pm_deg] < 45} {
        error "the stand-in just inside 2 MHz and 45 deg read as missed"
    }
}

case bench_control.loop_below_unity {
    expect_voided [loop_run below_unity] ugb_mhz
}

case bench_control.loop_no_probe {
    expect_voided [loop_run no_probe] ugb_mhz
}
