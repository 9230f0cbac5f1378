set script checks/pair_sigma.tcl
set here [file join $CASES pair_sigma]
set cell [list -cell [file join $here cell.spice]]

# RATIO LIMITS
case pair_sigma_high_inside {
    set result [run_script $script {*}$cell [file join $here high_inside.txt]]
    expect_pass $result
    expect_match $result {simulated/hand 1\.49\M}
}

case pair_sigma_high_outside {
    expect_fail [run_script $script {*}$cell [file join $here high_outside.txt]] {FAIL \(simulated/hand 1\.51 }
}

case pair_sigma_low_inside {
    expect_pass [run_script $script {*}$cell [file join $here low_inside.txt]]
}

case pair_sigma_low_outside {
    expect_fail [run_script $script {*}$cell [file join $here low_outside.txt]] {FAIL \(simulated/hand 0\.6623 }
}

# HAND CALCULATION
case pair_sigma_hand_value {
    set result [run_script $script {*}$cell [file join $here high_inside.txt]]
    expect_match $result {A_VT 12 mV um}
    expect_match $result {hand sigma 0\.8485 mV}
}

case pair_sigma_shared_draw_note {
    set result [run_script $script -cell [file join $here shared_draw.spice] [file join $here high_inside.txt]]
    expect_match $result {note: XA has m=20 and mult=1}
}

case pair_sigma_other_mismatch_term {
    expect_fail [run_script $script {*}$cell -models [file join $here kit_extra] [file join $here runs]] \
        {draws mismatch other than}
}

case pair_sigma_wrong_kit {
    expect_fail [run_script $script {*}$cell -models nokit [file join $here runs]] {nokit.*no such model library}
}

# SIGNOFF RUN FOLDERS
case pair_sigma_run_folder {
    set result [run_script $script {*}$cell [file join $here runs]]
    expect_pass $result
    expect_match $result {30 offsets from}
}

case pair_sigma_voided_run {
    expect_fail [run_script $script {*}$cell [file join $here voided]] {tt_sample_2/run.log: the run was voided}
}

case pair_sigma_unfinished_run {
    expect_fail [run_script $script {*}$cell [file join $here unfinished]] {expected one line "offset_mv = number", found 0}
}

# BAD INPUT
case pair_sigma_missing_file {
    expect_fail [run_script $script {*}$cell [file join $here absent.txt]] {absent\.txt: no such file}
}

case pair_sigma_garbled_value {
    expect_fail [run_script $script {*}$cell [file join $here garbled.txt]] {garbled\.txt:12: garbled offset "0\.12\.5"}
}

case pair_sigma_too_few {
    expect_fail [run_script $script {*}$cell [file join $here few.txt]] {29 offsets, and the sigma needs at least 30}
}
