proc hold_charge {log args} {
    global CASES FIXTURES
    set here [file join $CASES hold_charge]
    set options [dict merge [list -cell [file join $here cell.spice] -extracted [file join $here extracted.spice] \
        -models [file join $FIXTURES hold_charge kit]] $args]
    return [run_script checks/hold_charge.tcl {*}$options [file join $here $log]]
}

proc hold_noise {run} {
    global CASES
    return [run_script checks/hold_noise.tcl [file join $CASES hold_noise $run run.log]]
}

proc mirror_ratio {cell ref out log} {
    global CASES
    set here [file join $CASES mirror_ratio]
    return [run_script checks/mirror_ratio.tcl -cell [file join $here $cell] -ref $ref -out $out [file join $here $log]]
}

proc held_node {log {netlist extracted.spice}} {
    global CASES
    set here [file join $CASES held_node]
    return [run_script checks/held_node.tcl [file join $here $log] [file join $here $netlist]]
}

# HOLD CHARGE LIMITS
case hold_charge_high_inside {
    set result [hold_charge high_inside.log]
    expect_pass $result
    expect_match $result {PASS \(simulated/hand 1\.249\)}
}

case hold_charge_high_outside {
    expect_fail [hold_charge high_outside.log] {FAIL \(simulated/hand 1\.251 is outside 0\.8 to 1\.25\)}
}

case hold_charge_low_inside {
    set result [hold_charge low_inside.log]
    expect_pass $result
    expect_match $result {PASS \(simulated/hand 0\.801\)}
}

case hold_charge_low_outside {
    expect_fail [hold_charge low_outside.log] {FAIL \(simulated/hand 0\.799 is outside 0\.8 to 1\.25\)}
}

# HOLD CHARGE ESTIMATE
# Worked apart from the check, with Cox 2.9388 fF/um2, W 4 um, L - 2 dlc 0.41003 um,
# Vov 1.38044 V and swing 3.61956 V
case hold_charge_hand_value {
    set result [hold_charge tt.log]
    expect_pass $result
    expect_match $result {W 4 um in 2 devices on H, L 0\.5 um, model bin phv_model\.35 }
    expect_match $result {Cox 2\.939 fF/um2 \(epsrox 3\.9, toxe 11\.75 nm\), dlc 44\.98 nm}
    expect_match $result {cgdo 0\.1942 fF/um \(tox ratio 1\), cf 0\.012 fF/um, C_GH 0\.1769 fF in 4 capacitors}
    expect_match $result {channel term 3\.327 fC, overlap term 2\.985 fC, wiring term 0\.6403 fC}
    expect_match $result {hand 6\.952 fC, simulated 7\.56 fC, simulated/hand 1\.087}
}

# sw_tox_hv_corner 12.18 nm against 11.6 nm nominal gives cgdo 0.18493 fF/um
case hold_charge_thick_oxide {
    set result [hold_charge tt.log -models [file join $CASES hold_charge kit_thick]]
    expect_match $result {tox ratio 1\.05\)}
    expect_match $result {overlap term 2\.851 fC}
    expect_match $result {hand 6\.818 fC}
}

case hold_charge_installed_kit {
    set here [file join $CASES hold_charge]
    set result [run_script checks/hold_charge.tcl -cell [file join $here cell.spice] \
        -extracted [file join $here extracted.spice] [file join $here tt.log]]
    expect_pass $result
    expect_match $result {hand 6\.952 fC, simulated 7\.56 fC}
}

case hold_charge_unequal_length {
    expect_fail [hold_charge tt.log -cell [file join $CASES hold_charge unequal_l.spice]] \
        {devices on H have lengths 0\.5, 0\.6 um, and the estimate takes one}
}

case hold_charge_no_wiring_capacitance {
    expect_fail [hold_charge tt.log -extracted [file join $CASES hold_charge unextracted.spice]] \
        {no capacitors in holdsw}
}

# HOLD CHARGE INPUT
case hold_charge_missing_file {
    expect_fail [hold_charge absent.log] {absent\.log: no such run log}
}

case hold_charge_garbled_value {
    expect_fail [hold_charge garbled.log] {garbled\.log: garbled vt_v "1\.11\.95590153e\+00"}
}

case hold_charge_no_figure {
    expect_fail [hold_charge no_charge.log] {expected one line "charge_fc = number", found 0}
}

case hold_charge_voided_run {
    expect_fail [hold_charge voided.log] {voided\.log: the run was voided \(doAnalyses: TRAN:  Timestep too small}
}

case hold_charge_wrong_kit {
    expect_fail [hold_charge tt.log -models nokit] {nokit/continuous/models_fet\.spice: no such model file}
}

case hold_charge_other_cgdo_form {
    expect_fail [hold_charge tt.log -models [file join $CASES hold_charge kit_cgdo]] \
        {cgdo = \{1\.94171E-10\*sw_func_tox_hv_ratio\} in model bin phv_model\.35 has a form the check does not evaluate}
}

case hold_charge_other_corner_form {
    expect_fail [hold_charge tt.log -models [file join $CASES hold_charge kit_corner]] \
        {sw_tox_hv_corner is \{1\.16e-08\+corner_factor\*1\.5e-10\}, and the check takes only}
}

# HOLD NOISE LIMITS
case hold_noise_high_inside {
    set result [hold_noise high_inside]
    expect_pass $result
    expect_match $result {PASS \(simulated/hand 1\.249\)}
}

case hold_noise_high_outside {
    expect_fail [hold_noise high_outside] {FAIL \(simulated/hand 1\.251 is outside 0\.75 to 1\.25\)}
}

case hold_noise_low_inside {
    set result [hold_noise low_inside]
    expect_pass $result
    expect_match $result {PASS \(simulated/hand 0\.751\)}
}

case hold_noise_low_outside {
    expect_fail [hold_noise low_outside] {FAIL \(simulated/hand 0\.749 is outside 0\.75 to 1\.25\)}
}

# HOLD NOISE ESTIMATE
# 1 kOhm at 300 K is 4.0704 nV/rtHz, and 2 kOhm at 398.15 K is 6.6315 nV/rtHz
case hold_noise_hand_value {
    set result [hold_noise room]
    expect_pass $result
    expect_match $result {ron 1 kOhm at 26\.85 C \(300 K\)}
    expect_match $result {hand sqrt\(4kTR\) 4\.07 nV/rtHz, simulated 4 nV/rtHz, simulated/hand 0\.9827}
}

case hold_noise_hot_run {
    set result [hold_noise hot]
    expect_pass $result
    expect_match $result {ron 2 kOhm at 125 C \(398\.15 K\)}
    expect_match $result {hand sqrt\(4kTR\) 6\.631 nV/rtHz}
}

case hold_noise_reference_run {
    set result [hold_noise tt]
    expect_pass $result
    expect_match $result {hand sqrt\(4kTR\) 7\.819 nV/rtHz, simulated 7\.219 nV/rtHz, simulated/hand 0\.9233}
}

# HOLD NOISE INPUT
case hold_noise_missing_file {
    expect_fail [hold_noise absent] {absent/run\.log: no such run log}
}

case hold_noise_missing_deck {
    expect_fail [hold_noise no_deck] {no_deck/run\.sp: no such run deck}
}

case hold_noise_garbled_value {
    expect_fail [hold_noise garbled] {garbled/run\.log: garbled ron_kohm "1\.00\.00e\+00"}
}

case hold_noise_no_figure {
    expect_fail [hold_noise no_noise] {expected one line "noise_nv = number", found 0}
}

case hold_noise_voided_run {
    expect_fail [hold_noise voided] {voided/run\.log: the run was voided \(Error: no such vector onoise_spectrum\)}
}

case hold_noise_no_temperature {
    expect_fail [hold_noise no_temperature] {no_temperature/run\.sp: expected one \.temp line, found 0}
}

# MIRROR RATIO LIMITS
case mirror_ratio_high_inside {
    set result [mirror_ratio ptail.spice IN OUT1 high_inside.log]
    expect_pass $result
    expect_match $result {PASS \(simulated/drawn 1\.049\)}
}

case mirror_ratio_high_outside {
    expect_fail [mirror_ratio ptail.spice IN OUT1 high_outside.log] {FAIL \(simulated/drawn 1\.051 is outside 0\.95 to 1\.05\)}
}

case mirror_ratio_low_inside {
    set result [mirror_ratio ptail.spice IN OUT1 low_inside.log]
    expect_pass $result
    expect_match $result {PASS \(simulated/drawn 0\.951\)}
}

case mirror_ratio_low_outside {
    expect_fail [mirror_ratio ptail.spice IN OUT1 low_outside.log] {FAIL \(simulated/drawn 0\.949 is outside 0\.95 to 1\.05\)}
}

# MIRROR RATIO DRAWN
case mirror_ratio_hand_value {
    set result [mirror_ratio ptail.spice IN OUT1 tail.log]
    expect_pass $result
    expect_match $result {reference IN 2 devices W 12 um, output OUT1 8 devices W 48 um}
    expect_match $result {drawn 4, simulated 3\.971, simulated/drawn 0\.9928}
}

case mirror_ratio_folded {
    set result [mirror_ratio nfold.spice X0 X1 mirror.log]
    expect_pass $result
    expect_match $result {source on VSS and gate on IN, L 4 um}
    expect_match $result {reference X0 2 devices W 20 um, output X1 8 devices W 80 um}
    expect_match $result {drawn 4, simulated 4\.013}
}

case mirror_ratio_multiples {
    set result [mirror_ratio ptail_m.spice IN OUT1 tail.log]
    expect_pass $result
    expect_match $result {reference IN 1 device W 12 um, output OUT1 1 device W 48 um}
}

case mirror_ratio_swapped {
    expect_fail [mirror_ratio ptail.spice OUT1 IN tail.log] {drawn 0\.25, simulated 3\.971, simulated/drawn 15\.88}
}

case mirror_ratio_unequal_length {
    expect_fail [mirror_ratio unequal_l.spice IN OUT1 tail.log] {have lengths 5, 6 um, and a drawn ratio needs one}
}

# MIRROR RATIO INPUT
case mirror_ratio_missing_file {
    expect_fail [mirror_ratio ptail.spice IN OUT1 absent.log] {absent\.log: no such run log}
}

case mirror_ratio_missing_cell {
    expect_fail [mirror_ratio absent.spice IN OUT1 tail.log] {absent\.spice: no such cell netlist}
}

case mirror_ratio_garbled_value {
    expect_fail [mirror_ratio ptail.spice IN OUT1 garbled.log] {garbled\.log: garbled ratio "3\.97\.12e\+00"}
}

case mirror_ratio_no_figure {
    expect_fail [mirror_ratio ptail.spice IN OUT1 no_ratio.log] {expected one line "ratio = number", found 0}
}

case mirror_ratio_voided_run {
    expect_fail [mirror_ratio ptail.spice IN OUT1 voided.log] {voided\.log: the run was voided \(Fatal: singular matrix}
}

case mirror_ratio_no_run_log {
    expect_fail [run_script checks/mirror_ratio.tcl -cell [file join $CASES mirror_ratio ptail.spice] -ref IN -out OUT1] \
        {usage: tclsh checks/mirror_ratio\.tcl -cell FILE -ref NET -out NET RUNLOG}
}

# HELD NODE LIMITS
case held_node_high_inside {
    set result [held_node high_inside.log]
    expect_pass $result
    expect_match $result {PASS \(area extracted/drawn 1\.009, perimeter extracted/drawn 1\.009\)}
}

case held_node_low_inside {
    set result [held_node low_inside.log]
    expect_pass $result
    expect_match $result {PASS \(area extracted/drawn 0\.9912, perimeter extracted/drawn 0\.9913\)}
}

case held_node_area_high_outside {
    expect_fail [held_node area_high_outside.log] {FAIL \(area extracted/drawn 1\.011 is outside 0\.99 to 1\.01\)}
}

case held_node_area_low_outside {
    expect_fail [held_node area_low_outside.log] {FAIL \(area extracted/drawn 0\.9899 is outside 0\.99 to 1\.01\)}
}

case held_node_perimeter_high_outside {
    expect_fail [held_node perimeter_high_outside.log] {FAIL \(perimeter extracted/drawn 1\.011 is outside 0\.99 to 1\.01\)}
}

case held_node_perimeter_low_outside {
    expect_fail [held_node perimeter_low_outside.log] {FAIL \(perimeter extracted/drawn 0\.9898 is outside 0\.99 to 1\.01\)}
}

# HELD NODE SUMS
# X0 has its drain on H and X1 its source, 0.28 um2 and 2.28 um each
case held_node_hand_value {
    set result [held_node draw.log]
    expect_pass $result
    expect_match $result {drawn H area 0\.56 um2, perimeter 4\.56 um}
    expect_match $result {extracted area 0\.56 um2, perimeter 4\.56 um from X0 drain, X1 source}
}

# HELD NODE INPUT
case held_node_missing_file {
    expect_fail [held_node absent.log] {absent\.log: no such draw log}
}

case held_node_missing_netlist {
    expect_fail [held_node draw.log absent.spice] {absent\.spice: no such extracted netlist}
}

case held_node_garbled_value {
    expect_fail [held_node garbled.log] {garbled\.log: garbled held node area "0\.5\.6"}
}

case held_node_no_figure {
    expect_fail [held_node no_line.log] {expected one line "holdswitch: held node \.\.\.", found 0}
}

case held_node_unfinished_draw {
    expect_fail [held_node unfinished.log] {unfinished\.log: the draw did not finish}
}

case held_node_no_diffusion_area {
    expect_fail [held_node draw.log no_area.spice] {no_area\.spice: X0 gives no ad}
}
