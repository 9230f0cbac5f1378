set sizing_runs [file join $CASES sizing runs]
set sizing_work [file join $ROOT build tests sizing]

proc sizing {folder args} {
    return [run_script sizing/azsize.tcl -from $folder {*}$args]
}

# Copy of the recorded runs with each EDIT applied: folder, file, the one line
# to replace (matched whole) and its replacement, empty to drop the line. An
# empty line to replace appends the replacement.
proc sizing_edited {name edits} {
    global sizing_runs sizing_work
    set folder [file join $sizing_work $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $sizing_runs $folder
    foreach edit $edits {
        lassign $edit run file old new
        set path [file join $folder $run $file]
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        if {$old eq ""} {
            set lines [linsert $lines end-1 $new]
            set channel [open $path w]
            puts -nonewline $channel [join $lines \n]
            close $channel
            continue
        }
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            error "$run/$file holds \"$old\" [llength $found] times, not once"
        }
        if {$new eq ""} {
            set lines [lreplace $lines [lindex $found 0] [lindex $found 0]]
        } else {
            lset lines [lindex $found 0] $new
        }
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
    }
    return $folder
}

# The last line must name exactly MISSES of the recorded run's judged rows, or
# with none the run must pass
proc expect_misses {result misses} {
    global sizing_total
    if {[llength $misses] == 0} {
        expect_pass $result
        expect_match $result "(?n)^azsize: PASS \\($sizing_total targets met at 10 points\\)$"
        return
    }
    set line "azsize: MISS ([llength $misses] of $sizing_total targets: [join $misses {, }])"
    if {[dict get $result status] == 0 || [lindex [split [string trimright [dict get $result output]] \n] end] ne $line} {
        error "expected the last line \"$line\", got exit [dict get $result status], output:\n[dict get $result output]"
    }
}

# Value of the judged line NAME at POINT
proc judged_value {result name point} {
    set pattern "(?n)^(?:MET|MISS) +[string map {( \\( ) \\)} $name] +$point +(\\S+) "
    if {![regexp $pattern [dict get $result output] -> value]} {
        error "no judged line \"$name\" at $point in:\n[dict get $result output]"
    }
    return $value
}

# RECORDED RUNS
# tests/cases/sizing/runs holds out.txt and err.txt of every run that
# `tclsh sizing/azsize.tcl -work` made at commit d40ac33, with the self-biased
# folding sinks, the load's cascode diode and C_C of 39 units. That run meets
# every target, so a case that edits one figure expects no other miss.
set sizing_total 345
set sizing_misses {}

case sizing_recorded_pass {
    set result [sizing $sizing_runs]
    expect_pass $result
    expect_match $result {(?n)^azsize: PASS \(345 targets met at 10 points\)$}
    expect_match $result {(?n)^MET  slew rate +ss_hot +5\.65328 +at least 5 V/us, stretch row$}
    expect_match $result {(?n)^MET  alpha_m +tt +27\.9945 +25 to 30$}
    expect_match $result {(?n)^MET  auxiliary length for alpha_m at tt +tt +4 +exactly 4 um$}
    expect_match $result {(?n)^MET  C_C units for 3 MHz and 5 V/us +tt +39 +exactly 39$}
}

# COMPENSATION
# Units go in whole rows of three, and the slew read with the 39 drawn is scaled
# as 1/C_C with 1.06 for the extracted wiring. At ss_hot 39 units need 5 x 1.06 =
# 5.3 V/us, and 42 units need 5.3 x 42 / 39 = 5.7077 V/us at every corner.
# The falling edge is the slower one at ss_hot.
case sizing_compensation_slew_just_short {
    set folder [sizing_edited comp_short {{ss_hot out.txt "fall_vus = 5.653284e+00" "fall_vus = 5.299900e+00"}}]
    set result [sizing $folder]
    expect_misses $result [linsert $sizing_misses 0 "C_C units for 3 MHz and 5 V/us at tt"]
    expect_match $result {(?n)^MISS C_C units for 3 MHz and 5 V/us +tt +36 +exactly 39$}
}

case sizing_compensation_slew_just_enough {
    set folder [sizing_edited comp_enough {{ss_hot out.txt "fall_vus = 5.653284e+00" "fall_vus = 5.300100e+00"}}]
    set result [sizing $folder]
    expect_misses $result $sizing_misses
    expect_match $result {(?n)^MET  C_C units for 3 MHz and 5 V/us +tt +39 +exactly 39$}
}

case sizing_compensation_next_row {
    set folder [sizing_edited comp_next {{ss_hot out.txt "rise_vus = 5.889721e+00" "rise_vus = 5.750000e+00"}
        {ss_hot out.txt "fall_vus = 5.653284e+00" "fall_vus = 5.750000e+00"}}]
    expect_match [sizing $folder] {(?n)^MISS C_C units for 3 MHz and 5 V/us +tt +42 +exactly 39$}
}

# (19) from the recorded tt figures, worked apart from the script: gm11 is four
# fingers of 7.335548e-6 S, R half of 1996.531 Ohm, and eta1 0.602594 / (2 sqrt(0.836997 + 1.046831))
case sizing_recorded_alpha_hand {
    set result [sizing $sizing_runs]
    set gm11 [expr {4 * 7.335548e-06}]
    set eta [expr {0.602594 / (2 * sqrt(0.836997 + 1.046831))}]
    set hand [expr {1 / ($gm11 * 1996.531 / 2 * (1 + $eta))}]
    set printed [judged_value $result alpha_m tt]
    if {abs($printed / $hand - 1) > 2e-3} {
        error "alpha_m printed $printed, worked by hand $hand"
    }
}

case sizing_writes_note {
    set note [file join $sizing_work note.rst]
    file delete $note
    set result [sizing $sizing_runs -rst $note -run "the recorded runs"]
    expect_misses $result $sizing_misses
    set channel [open $note r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?n)^Made by the run of the recorded runs\.$}
            {(?n)^   \* - Input pair, a side$} {(?n)^   \* - reference and its cascode$}
            {(?n)^The lower end of the window of \(21\) is w_o/w_hm, with w_o the unity-gain frequency read by AC$}} {
        if {![regexp $pattern $text]} {
            error "the note lacks $pattern"
        }
    }
}

# LIMITS
# The supply current at ss_hot_rlow is 1.1954 mA. The output branch is moved so
# that the total lands 0.1 uA past 1.3 mA, then 0.1 uA inside it.
case sizing_supply_just_past {
    set old 3.986289e+02
    set folder [sizing_edited supply_past [list [list ss_hot_rlow out.txt "out_supply_ua = $old" \
        [format "out_supply_ua = %.7e" [expr {$old + (1.3001 - [judged_value [sizing $sizing_runs] "supply current" ss_hot_rlow]) * 1e3}]]]]]
    set result [sizing $folder]
    expect_misses $result [linsert $sizing_misses 0 "supply current at ss_hot_rlow"]
    expect_match $result {(?n)^MISS supply current +ss_hot_rlow +1\.3001 +at most 1\.3 mA$}
}

case sizing_supply_just_inside {
    set old 3.986289e+02
    set folder [sizing_edited supply_inside [list [list ss_hot_rlow out.txt "out_supply_ua = $old" \
        [format "out_supply_ua = %.7e" [expr {$old + (1.2999 - [judged_value [sizing $sizing_runs] "supply current" ss_hot_rlow]) * 1e3}]]]]]
    set result [sizing $folder]
    expect_misses $result $sizing_misses
    expect_match $result {(?n)^MET  supply current +ss_hot_rlow +1\.2999 +at most 1\.3 mA$}
}

# The fit gives 0.586208 pA at 125 C. A reading of 0.2930936 pA (gmin share
# 0.001448 %) puts it 2.0001 times above, one of 0.2931522 pA 1.9997 times.
case sizing_fit_just_past {
    set folder [sizing_edited fit_past {{leakage out.txt "leak_125c_pa = 3.367550e-01" "leak_125c_pa = 2.930936e-01"}}]
    set result [sizing $folder]
    expect_fail $result {leakage fit over reading at 125C}
    expect_match $result {(?n)^MISS leakage fit over reading +125C +2\.0001 +at most 2$}
}

case sizing_fit_just_inside {
    set folder [sizing_edited fit_inside {{leakage out.txt "leak_125c_pa = 3.367550e-01" "leak_125c_pa = 2.931522e-01"}}]
    set result [sizing $folder]
    expect_misses $result $sizing_misses
    expect_match $result {(?n)^MET  leakage fit over reading +125C +1\.9997 +at most 2$}
}

# WORST PICKS
# The held charges at tt are 5.70, 6.68 and 7.68 fC for 0.375 V of swing, so
# the step above VREF is the larger (1.00 fC). The swing at tt is 1.25 alpha
# 10 mV with the larger alpha, alpha_n = 28.046 (gm11 4 x 7.335548e-6 S, R
# 998.27 Ohm, eta1 0.21728 at V_SB 1.0859 V), so 0.35058 V, which gives
# 1.00 fC x 0.35057 / 0.375 / 20 pF = 46.74 uV. With 5.60 fC the step below
# wins, 1.08 fC and 50.48 uV.
case sizing_injection_high_step {
    expect_match [sizing $sizing_runs] {(?n)^Injection difference +uV +46\.7 }
}

case sizing_injection_low_step {
    set folder [sizing_edited injection_low {{tt out.txt "charge_low_fc = 5.700000e+00" "charge_low_fc = 5.600000e+00"}}]
    expect_match [sizing $folder] {(?n)^Injection difference +uV +50\.5 }
}

# The slew rate is the lesser of the two edges: 7.1152 V/us rising and 6.1156
# falling at tt. With the rising edge at 6.00 it is taken instead.
case sizing_slew_lesser_edge {
    set falling [judged_value [sizing $sizing_runs] "slew rate" tt]
    set folder [sizing_edited slew_rise {{tt out.txt "rise_vus = 7.115226e+00" "rise_vus = 6.000000e+00"}}]
    set rising [judged_value [sizing $folder] "slew rate" tt]
    if {$falling != 6.11559 || $rising != 6} {
        error "slew rate $falling with the recorded edges, $rising with the rising edge at 6.00"
    }
}

# SATURATION MARGINS
# Each edit moves one finger's Vds to its recorded Vdsat plus the margin wanted.
# At fs_cold the main amplifier's folding reference has 0.1212 V, the least
# there, and the nulling one's 0.1248 V. At ff_cold the main one has 0.1244 V.
# At ss_150c_rlow the main tail's output finger has 0.1345 V, the least there.

# The line NAME = value of a recorded run, and the value
proc recorded {run name} {
    global sizing_runs
    set channel [open [file join $sizing_runs $run out.txt] r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)$" $text]
    if {[llength $found] != 2} {
        error "$run/out.txt holds $name [expr {[llength $found] / 2}] times, not once"
    }
    return $found
}

proc margin_edit {run finger margin} {
    set line [lindex [recorded $run vds_$finger] 0]
    set vdsat [lindex [recorded $run vdsat_$finger] 1]
    return [list $run out.txt $line [format "vds_%s = %.6f" $finger [expr {$vdsat + $margin}]]]
}

case sizing_margin_just_past {
    set folder [sizing_edited margin_past [list [margin_edit fs_cold xamain.xsink.xr1 0.0999]]]
    set result [sizing $folder]
    expect_misses $result [linsert $sizing_misses 0 "saturation margin, reference and its cascode at fs_cold (main xsink.xr1)"]
    expect_match $result {(?n)^MISS saturation margin, reference and its cascode +fs_cold +0\.0999 +at least 0\.1 V \(main xsink\.xr1\)$}
}

case sizing_margin_just_inside {
    set folder [sizing_edited margin_inside [list [margin_edit fs_cold xamain.xsink.xr1 0.1001]]]
    set result [sizing $folder]
    expect_misses $result $sizing_misses
    expect_match $result {(?n)^MET  saturation margin, reference and its cascode +fs_cold +0\.1001 +at least 0\.1 V \(main xsink\.xr1\)$}
}

case sizing_margin_hot_just_past {
    set folder [sizing_edited hot_past [list [margin_edit ss_150c_rlow xamain.xin.xtail.xa1 -0.0001]]]
    set result [sizing $folder]
    expect_misses $result [linsert $sizing_misses 0 "saturation margin, tail at ss_150c_rlow (main xin.xtail.xa1)"]
    expect_match $result {(?n)^MISS saturation margin, tail +ss_150c_rlow +-0\.0001 +above 0 V \(main xin\.xtail\.xa1\)$}
}

case sizing_margin_hot_just_inside {
    set folder [sizing_edited hot_inside [list [margin_edit ss_150c_rlow xamain.xin.xtail.xa1 0.0001]]]
    set result [sizing $folder]
    expect_misses $result $sizing_misses
    expect_match $result {(?n)^MET  saturation margin, tail +ss_150c_rlow +0\.0001 +above 0 V \(main xin\.xtail\.xa1\)$}
}

# The bound at 150 C is strict
case sizing_margin_hot_zero {
    set folder [sizing_edited hot_zero [list [margin_edit ss_150c_rlow xamain.xin.xtail.xa1 0]]]
    set result [sizing $folder]
    expect_misses $result [linsert $sizing_misses 0 "saturation margin, tail at ss_150c_rlow (main xin.xtail.xa1)"]
    expect_match $result {(?n)^MISS saturation margin, tail +ss_150c_rlow +0 +above 0 V \(main xin\.xtail\.xa1\)$}
}

# 0.1 V binds at the corners and crossings only
case sizing_margin_hot_under_corner_bound {
    set folder [sizing_edited hot_low [list [margin_edit ss_150c_rlow xamain.xin.xtail.xa1 0.05]]]
    set result [sizing $folder]
    expect_misses $result $sizing_misses
    expect_match $result {(?n)^MET  saturation margin, tail +ss_150c_rlow +0\.05 +above 0 V \(main xin\.xtail\.xa1\)$}
}

case sizing_margin_least_either_order {
    expect_match [sizing $sizing_runs] \
        {(?n)^MET  saturation margin, reference and its cascode +fs_cold +0\.1212 +at least 0\.1 V \(main xsink\.xr1\)$}
    set folder [sizing_edited least_null [list [margin_edit fs_cold xanull.xsink.xr1 0.11]]]
    expect_match [sizing $folder] \
        {(?n)^MET  saturation margin, reference and its cascode +fs_cold +0\.11 +at least 0\.1 V \(null xsink\.xr1\)$}
}

# Every finger under the bound is named, least first
case sizing_margin_names_each_miss {
    set folder [sizing_edited two_main [list [margin_edit fs_cold xamain.xsink.xr1 0.05] [margin_edit fs_cold xanull.xsink.xr1 0.09]]]
    expect_match [sizing $folder] \
        {(?n)^MISS saturation margin, reference and its cascode +fs_cold +0\.05 +at least 0\.1 V \(main xsink\.xr1, null xsink\.xr1\)$}
    set folder [sizing_edited two_null [list [margin_edit fs_cold xamain.xsink.xr1 0.09] [margin_edit fs_cold xanull.xsink.xr1 0.05]]]
    expect_match [sizing $folder] \
        {(?n)^MISS saturation margin, reference and its cascode +fs_cold +0\.05 +at least 0\.1 V \(null xsink\.xr1, main xsink\.xr1\)$}
}

# The class table takes the point of the least margin over the corners and crossings
case sizing_margin_class_point {
    expect_match [sizing $sizing_runs] {(?n)^reference and its cascode +0\.121 +fs_cold +main xsink\.xr1 +0\.136 +main xsink\.xr1$}
    set folder [sizing_edited class_point [list [margin_edit ff_cold xamain.xsink.xr1 0.115]]]
    expect_match [sizing $folder] {(?n)^reference and its cascode +0\.115 +ff_cold +main xsink\.xr1 +0\.136 +main xsink\.xr1$}
}

case sizing_margin_missing {
    set folder [sizing_edited margin_missing [list [list fs_cold out.txt [lindex [recorded fs_cold vds_xamain.xsink.xr1] 0] ""]]]
    expect_fail [sizing $folder] {fs_cold/out.txt: expected one line "vds_xamain.xsink.xr1 = number", found 0}
}

case sizing_margin_garbled {
    set folder [sizing_edited margin_garbled [list [list ss_hot out.txt [lindex [recorded ss_hot vdsat_xanull.xload.xrc1] 0] \
        "vdsat_xanull.xload.xrc1 = nan"]]]
    expect_fail [sizing $folder] {ss_hot/out.txt: garbled vdsat_xanull.xload.xrc1 "nan", expected one finite number}
}

# BAD INPUT
case sizing_garbled_figure {
    set folder [sizing_edited garbled {{tt out.txt "main_aux_gm = 7.335548e-06" "main_aux_gm = nan"}}]
    expect_fail [sizing $folder] {tt/out.txt: garbled main_aux_gm "nan", expected one finite number}
}

case sizing_missing_figure {
    set folder [sizing_edited missing {{ss_hot out.txt "hold_pf = 2.264025e+01" ""}}]
    expect_fail [sizing $folder] {ss_hot/out.txt: expected one line "hold_pf = number", found 0}
}

case sizing_figure_twice {
    set folder [sizing_edited twice {{tt out.txt "hold_pf = 2.000000e+01" "hold_pf = 2.000000e+01\nhold_pf = 2.000000e+01"}}]
    expect_fail [sizing $folder] {tt/out.txt: expected one line "hold_pf = number", found 2}
}

case sizing_error_in_run {
    set folder [sizing_edited error {{tt err.txt "" "Error: no such vector vref"}}]
    expect_fail [sizing $folder] {tt: Error: no such vector vref}
}

case sizing_missing_run {
    set folder [sizing_edited missing_run {}]
    file delete [file join $folder ff_cold out.txt]
    expect_fail [sizing $folder] {ff_cold/out.txt: no such run output}
}

case sizing_no_runs {
    expect_fail [run_script sizing/azsize.tcl -from [file join $sizing_work none]] {none: no such folder of runs}
}

case sizing_wrong_kit {
    expect_fail [sizing $sizing_runs -kit nokit] {azsize: error: no kit nokit under }
}

case sizing_no_pdk {
    set code [catch {exec env -u PDK_ROOT tclsh [file join $ROOT sizing azsize.tcl] -from $sizing_runs 2>@1} output]
    if {$code == 0 || ![string match "*PDK_ROOT is not set*" $output]} {
        error "expected a failure naming PDK_ROOT, got: $output"
    }
}

case sizing_bad_option {
    expect_fail [run_script sizing/azsize.tcl -depth 3] {usage: tclsh sizing/azsize.tcl}
}

case sizing_work_and_from {
    expect_fail [run_script sizing/azsize.tcl -work x -from $sizing_runs] {give -work or -from, not both}
}

# A note is written only after every run was read
case sizing_note_kept_on_error {
    set note [file join $sizing_work kept.rst]
    file mkdir $sizing_work
    set channel [open $note w]
    puts -nonewline $channel "earlier note\n"
    close $channel
    set folder [sizing_edited kept {{tt out.txt "main_aux_gm = 7.335548e-06" "main_aux_gm = x"}}]
    expect_fail [sizing $folder -rst $note -run test]
    set channel [open $note r]
    set text [read $channel]
    close $channel
    if {$text ne "earlier note\n"} {
        error "the earlier note was overwritten"
    }
}

# CELLS AND KIT
source [file join $ROOT sizing azsize.tcl]

# A root holding one cell netlist, edited
proc sizing_root {name cell old new} {
    global ROOT sizing_work
    set root [file join $sizing_work $name]
    file delete -force $root
    file mkdir [file join $root cells]
    set channel [open [file join $ROOT cells $cell.spice] r]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "$cell.spice holds no \"$old\""
    }
    set channel [open [file join $root cells $cell.spice] w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $root
}

proc refused_input {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        error "expected an error matching \"$pattern\", got \"$message\""
    }
    if {![regexp -- $pattern $message] || [dict get $options -errorcode] ne {RUNLOG INPUT}} {
        error "the error \"$message\" ([dict get $options -errorcode]) does not match \"$pattern\""
    }
}

case sizing_finger_counts {
    set counts [azsize::counts $ROOT]
    foreach {role count} {aux 4 pair 20 sink 8 sinkc 8 load 8 loadc 8 comp 39} {
        if {[dict get $counts $role] != $count} {
            error "$role has [dict get $counts $role] fingers, expected $count"
        }
    }
}

case sizing_fingers_differ {
    set root [sizing_root differ ccpair_pin "XA2 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2" \
        "XA2 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=9 L=2"]
    refused_input {azsize::fingers $root ccpair_pin {^xa[0-9]+$}} {the fingers .* differ in size$}
}

case sizing_switch_multiplied {
    set root [sizing_root multiplied holdsw "PS=2.28\nXB" "PS=2.28 m=2\nXB"]
    refused_input {azsize::leakage_lines [file join $env(PDK_ROOT) sky130A libs.tech combined] $root} \
        {has m other than 1}
}

case sizing_switch_inner_net {
    set root [sizing_root inner holdsw "XB D G H VDD" "XB D G X VDD"]
    refused_input {azsize::leakage_lines [file join $env(PDK_ROOT) sky130A libs.tech combined] $root} \
        {XB reaches X, which is not a port of holdsw$}
}

case sizing_kit_file_missing {
    set kit [file join $sizing_work kit]
    file delete -force $kit
    file mkdir [file join $kit continuous]
    refused_input {azsize::kit_includes $kit tt typical typical} {the kit has no continuous/parameters_fet_tt.spice}
}

case sizing_no_cell {
    refused_input {azsize::fingers [file join $sizing_work nowhere] ccpair_pin {^xa}} {no netlist of ccpair_pin}
}

# FINGERS FROM THE NETLISTS

# A root holding every cell netlist, with one of them edited
proc sizing_cells {name cell old new} {
    global ROOT sizing_work
    set root [file join $sizing_work $name]
    file delete -force $root
    file mkdir $root
    file copy [file join $ROOT cells] [file join $root cells]
    set path [file join $root cells $cell.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "$cell.spice holds no \"$old\""
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $root
}

case sizing_margin_fingers {
    set devices [azsize::margin_devices $ROOT]
    set counts {main 0 null 0}
    foreach device $devices {
        dict incr counts [dict get $device amplifier]
    }
    if {$counts ne {main 27 null 24}} {
        error "fingers listed: $counts, expected 27 main and 24 nulling"
    }
    foreach device $devices {
        if {[string match *.xd [dict get $device path]]} {
            error "the dummy [dict get $device deck] is listed"
        }
    }
    foreach {deck class} {xamain.xsink.xrc1 {reference and its cascode} xanull.xload.xrc1 {diode-side cascode}
            xanull.xload.xac1 {load cascode} xamain.xos.xa1 {output sink} xanull.xin.xmb.xa1 {aux mirrors}} {
        set found [lsearch -inline -index 5 $devices $deck]
        if {$found eq "" || [dict get $found class] ne $class} {
            error "$deck is not listed as $class: $found"
        }
    }
}

# A finger added to a cell is listed in both amplifiers under its cell's name,
# and a run that does not read it fails
case sizing_margin_added_finger {
    set root [sizing_cells added mirror_nfold "XR1 X0 IN VSS VSS" "XQ1 X0 VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4\nXR1 X0 IN VSS VSS"]
    set devices [azsize::margin_devices $root]
    foreach deck {xamain.xsink.xq1 xanull.xsink.xq1} {
        set found [lsearch -inline -index 5 $devices $deck]
        if {$found eq "" || [dict get $found class] ne "mirror_nfold"} {
            error "$deck is not listed under mirror_nfold: $found"
        }
    }
    refused_input {azsize::margins [file join $sizing_runs tt out.txt] $devices} \
        {tt/out.txt: expected one line "vds_xamain.xsink.xq1 = number", found 0$}
}

case sizing_margin_cell_unparsed {
    set root [sizing_cells unparsed azamp_input ".ends" ""]
    refused_input {azsize::margin_devices $root} {azamp_input.spice: no complete .subckt azamp_input$}
}

case sizing_margin_cell_missing {
    set root [sizing_cells unknown azamp_null "VDD mirror_pload" "VDD mirror_ploadx"]
    refused_input {azsize::margin_devices $root} {no netlist of mirror_ploadx}
}

case sizing_margin_finger_nets {
    set root [sizing_cells three_nets mirror_ntaux "XR1 IN IN VSS VSS" "XR1 IN IN VSS"]
    refused_input {azsize::margin_devices $root} {XR1 connects 3 nets to the 4 ports of sky130_fd_pr__nfet_g5v0d10v5$}
}

case sizing_margin_ports {
    set root [sizing_cells ports azamp_main "XSINK SG O1 FB ISINK SC DA DB VSS" "XSINK SG O1 FB ISINK DA DB VSS"]
    refused_input {azsize::margin_devices $root} {mirror_nfold has 8 ports, but xsink connects 7 nets$}
}
