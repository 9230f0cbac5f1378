proc res_value {log args} {
    global CASES FIXTURES
    set here [file join $CASES res_value]
    set options [dict merge [list -2r [file join $here 2r.spice] -bias [file join $here bias.spice] \
        -models [file join $FIXTURES res_value kit]] $args]
    return [run_script checks/res_value.tcl {*}$options [file join $here $log]]
}

proc cap_value {log args} {
    global CASES FIXTURES
    set here [file join $CASES cap_value]
    set options [dict merge [list -hold [file join $here hold.spice] -comp [file join $here comp.spice] \
        -hold_extracted [file join $here hold_extracted.spice] -comp_extracted [file join $here comp_extracted.spice] \
        -models [file join $FIXTURES cap_value kit]] $args]
    return [run_script checks/cap_value.tcl {*}$options [file join $here $log]]
}

# RES VALUE LIMITS
case res_value_high_inside {
    set result [res_value high_inside.log]
    expect_pass $result
    expect_match $result {PASS \(r2_kohm 1\.009, half_a_kohm 1\.009, half_b_kohm 1\.009, bias_kohm 1\.009\)}
}

case res_value_high_outside {
    expect_fail [res_value high_outside.log] \
        {FAIL \(r2_kohm 1\.011 is outside 0\.99 to 1\.01, half_a_kohm 1\.011 is outside 0\.99 to 1\.01, half_b_kohm 1\.011 is outside 0\.99 to 1\.01, bias_kohm 1\.011 is outside 0\.99 to 1\.01\)}
}

case res_value_low_inside {
    set result [res_value low_inside.log]
    expect_pass $result
    expect_match $result {PASS \(r2_kohm 0\.991, half_a_kohm 0\.991, half_b_kohm 0\.991, bias_kohm 0\.991\)}
}

case res_value_low_outside {
    expect_fail [res_value low_outside.log] \
        {FAIL \(r2_kohm 0\.989 is outside 0\.99 to 1\.01, half_a_kohm 0\.989 is outside 0\.99 to 1\.01, half_b_kohm 0\.989 is outside 0\.99 to 1\.01, bias_kohm 0\.989 is outside 0\.99 to 1\.01\)}
}

# One figure off and the other three on the hand value
case res_value_r2_off {
    expect_fail [res_value r2_off.log] {res_value: FAIL \(r2_kohm 1\.02 is outside 0\.99 to 1\.01\)$}
}

case res_value_half_a_off {
    expect_fail [res_value half_a_off.log] {res_value: FAIL \(half_a_kohm 0\.97 is outside 0\.99 to 1\.01\)$}
}

case res_value_half_b_off {
    expect_fail [res_value half_b_off.log] {res_value: FAIL \(half_b_kohm 2 is outside 0\.99 to 1\.01\)$}
}

case res_value_bias_off {
    expect_fail [res_value bias_off.log] {res_value: FAIL \(bias_kohm 0\.5 is outside 0\.99 to 1\.01\)$}
}

# RES VALUE ESTIMATE
case res_value_hand_value {
    set body [expr {325 * (33.8 + 0.247) / (2.85 - 0.001)}]
    set factor [expr {1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2}]
    set unit [expr {345.8312 / (2.85 - 0.001 + 0.1558) + $body * $factor}]
    set result [res_value tt.log]
    expect_pass $result
    expect_match $result {body 325 Ohm/sq x leff 34\.047 um / weff 2\.849 um = 3883\.9 Ohm}
    expect_match $result {body at 27 C \(.*run\.sp\): tc1 0\.000514 /K, tc2 1\.22e-06 /K2, tnom 30 C, factor 0\.99847}
    expect_match $result {head at 27 C \(.*run\.sp\): tc1 0 /K, tc2 0 /K2, tnom 27 C, factor 1\n}
    expect_match $result [format {unit R %s Ohm at 27 C} [string map {. \\.} [format %.5g $unit]]]
    expect_match $result {head 345\.8312 Ohm/sq x sw_poly_head_res 1 x 1 um / 3\.0048 um = 115\.09 Ohm}
    expect_match $result {resarray_2r has 8 units and 2 dummies}
    expect_match $result {resarray_bias has 2 units and 2 dummies}
    foreach {figure share} {r2_kohm 0.5 half_a_kohm 0.25 half_b_kohm 0.25 bias_kohm 2} {
        set hand [format %.5g [expr {$share * $unit / 1e3}]]
        expect_match $result "$figure \[^\\n\]*, hand $share R = [string map {. \\.} $hand] kOhm,"
    }
}

# Two units in parallel from A to M and two in series from M to B
case res_value_uneven_halves {
    set result [res_value tt.log -2r [file join $CASES res_value uneven.spice]]
    expect_match $result {resarray_2r has 4 units and 1 dummy}
    expect_match $result {r2_kohm A to B of resarray_2r, hand 2\.5 R = 9\.9827 kOhm}
    expect_match $result {half_a_kohm A to M of resarray_2r, hand 0\.5 R = 1\.9965 kOhm}
    expect_match $result {half_b_kohm M to B of resarray_2r, hand 2 R = 7\.9861 kOhm}
    expect_fail $result {r2_kohm 0\.2004 is outside}
}

# sw_polycd 10 nm widens the body by 20 nm
case res_value_wide_poly {
    set result [res_value tt.log -models [file join $CASES res_value kit_polycd]]
    expect_match $result {sw_polycd 1e-08, rbody_dw 0\.019 um}
    expect_match $result {body 325 Ohm/sq x leff 34\.047 um / weff 2\.869 um = 3856\.8 Ohm}
    expect_match $result {unit R 3965\.3 Ohm at 27 C}
}

# Figures of the tt run raised by the body's temperature terms at 125 C
case res_value_hot_deck {
    set result [res_value [file join hot tt.log]]
    expect_pass $result
    expect_match $result {body at 125 C \(.*hot/run\.sp\): tc1 0\.000514 /K, tc2 1\.22e-06 /K2, tnom 30 C, factor 1\.0598}
}

# The same figures beside a deck at 27 C
case res_value_hot_figures_at_27c {
    expect_fail [res_value [file join hot_at_27c tt.log]] {r2_kohm 1\.062 is outside 0\.99 to 1\.01}
}

case res_value_no_deck {
    expect_fail [res_value [file join no_deck tt.log]] {no_deck/run\.sp: no such run deck}
}

case res_value_installed_kit {
    set here [file join $CASES res_value]
    set result [run_script checks/res_value.tcl -2r [file join $here 2r.spice] -bias [file join $here bias.spice] \
        [file join $here tt.log]]
    expect_pass $result
    expect_match $result {unit R 3993\.1 Ohm at 27 C}
}

case res_value_open_half {
    expect_fail [res_value tt.log -2r [file join $CASES res_value open.spice]] \
        {open\.spice: no path of units from A to B in resarray_2r}
}

case res_value_unit_to_supply {
    expect_fail [res_value tt.log -2r [file join $CASES res_value to_supply.spice]] \
        {XB4 runs from B to VSS, and the estimate takes units on VSS only as dummies}
}

case res_value_multiple_unit {
    expect_fail [res_value tt.log -2r [file join $CASES res_value mult.spice]] \
        {mult\.spice: XA3 has mult other than 1}
}

case res_value_unequal_length {
    expect_fail [res_value tt.log -2r [file join $CASES res_value unequal_l.spice]] \
        {the units of resarray_2r have lengths 30, 33\.8 um, and the estimate takes one}
}

# RES VALUE INPUT
case res_value_missing_file {
    expect_fail [res_value absent.log] {res_value: error: \S*absent\.log: no such run log$}
}

case res_value_missing_cell {
    expect_fail [res_value tt.log -bias [file join $CASES res_value absent.spice]] {absent\.spice: no such cell netlist}
}

case res_value_garbled_value {
    expect_fail [res_value garbled.log] {garbled\.log: garbled r2_kohm "2\.00\.05896535e\+00"}
}

case res_value_no_figure {
    expect_fail [res_value no_figure.log] {expected one line "half_b_kohm = number", found 0}
}

case res_value_voided_run {
    expect_fail [res_value voided.log] {voided\.log: the run was voided \(op simulation\(s\) aborted\)}
}

case res_value_wrong_kit {
    expect_fail [res_value tt.log -models nokit] {nokit/rescap/sky130_fd_pr__model__res\.model\.spice: no such model file}
}

case res_value_other_weff_form {
    expect_fail [res_value tt.log -models [file join $CASES res_value kit_weff]] \
        {weff is \{w\+rbody_dw-0\.0672\*max\(0\.69-w,0\)\+2\*sw_polycd-0\.02\*num_con_row\}, and the check takes only}
}

case res_value_other_corner_form {
    expect_fail [res_value tt.log -models [file join $CASES res_value kit_corner]] \
        {sw_sky130_fd_pr__res_high_po_rs is \{325\.0\+corner_factor\*12\.5\} \+ process_mc_factor\*MC_PR_SWITCH\*GAUSS\(0,0\.035,1\), and the check takes only}
}

# CAP VALUE LIMITS
case cap_value_high_inside {
    set result [cap_value high_inside.log]
    expect_pass $result
    expect_match $result {cap_value capacitors: PASS \(cn_pf 1\.004, crn_pf 1\.004, comp_pf 1\.004\)}
}

case cap_value_high_outside {
    expect_fail [cap_value high_outside.log] \
        {cap_value capacitors: FAIL \(cn_pf 1\.006 is outside 0\.995 to 1\.005, crn_pf 1\.006 is outside 0\.995 to 1\.005, comp_pf 1\.006 is outside 0\.995 to 1\.005\)}
}

case cap_value_low_inside {
    set result [cap_value low_inside.log]
    expect_pass $result
    expect_match $result {cap_value capacitors: PASS \(cn_pf 0\.996, crn_pf 0\.996, comp_pf 0\.996\)}
}

case cap_value_low_outside {
    expect_fail [cap_value low_outside.log] \
        {cap_value capacitors: FAIL \(cn_pf 0\.994 is outside 0\.995 to 1\.005, crn_pf 0\.994 is outside 0\.995 to 1\.005, comp_pf 0\.994 is outside 0\.995 to 1\.005\)}
}

case cap_value_bottom_high_inside {
    set result [cap_value bottom_high_inside.log]
    expect_pass $result
    expect_match $result {cap_value bottom plates: PASS \(hold_bottom_pf 1\.019, comp_bottom_pf 1\.019\)}
}

case cap_value_bottom_high_outside {
    set result [cap_value bottom_high_outside.log]
    expect_fail $result \
        {cap_value bottom plates: FAIL \(hold_bottom_pf 1\.021 is outside 0\.98 to 1\.02, comp_bottom_pf 1\.021 is outside 0\.98 to 1\.02\)}
    expect_match $result {cap_value capacitors: PASS \(cn_pf 1, crn_pf 1, comp_pf 1\)}
}

case cap_value_bottom_low_inside {
    set result [cap_value bottom_low_inside.log]
    expect_pass $result
    expect_match $result {cap_value bottom plates: PASS \(hold_bottom_pf 0\.981, comp_bottom_pf 0\.981\)}
}

case cap_value_bottom_low_outside {
    expect_fail [cap_value bottom_low_outside.log] \
        {cap_value bottom plates: FAIL \(hold_bottom_pf 0\.979 is outside 0\.98 to 1\.02, comp_bottom_pf 0\.979 is outside 0\.98 to 1\.02\)}
}

# One figure off and the other four on the hand value
case cap_value_cn_without_wiring {
    set result [cap_value cn_off.log]
    expect_fail $result {cap_value capacitors: FAIL \(cn_pf 0\.9465 is outside 0\.995 to 1\.005\)\n}
    expect_match $result {cap_value bottom plates: PASS}
}

case cap_value_crn_one_unit_short {
    expect_fail [cap_value crn_off.log] {cap_value capacitors: FAIL \(crn_pf 0\.9852 is outside 0\.995 to 1\.005\)\n}
}

case cap_value_comp_times_two_pi {
    expect_fail [cap_value comp_off.log] {cap_value capacitors: FAIL \(comp_pf 6\.283 is outside 0\.995 to 1\.005\)\n}
}

case cap_value_hold_bottom_doubled {
    set result [cap_value hold_bottom_off.log]
    expect_fail $result {cap_value bottom plates: FAIL \(hold_bottom_pf 2 is outside 0\.98 to 1\.02\)$}
    expect_match $result {cap_value capacitors: PASS}
}

case cap_value_comp_bottom_low {
    expect_fail [cap_value comp_bottom_off.log] {cap_value bottom plates: FAIL \(comp_bottom_pf 0\.95 is outside 0\.98 to 1\.02\)$}
}

# CAP VALUE ESTIMATE
# 2 fF/um2 on 12.35 um plates widened by 0.15 um, 64 units and the CN wiring to CRN, B and VSS
case cap_value_hand_value {
    set unit [expr {2e-15 * (12.35 + 0.15) ** 2}]
    set cn [expr {1e12 * (64 * $unit + 1.04445e-12 + 4.43531e-14 + 4.17801e-14)}]
    set result [cap_value tt.log]
    expect_pass $result
    expect_match $result {unit area 305\.05 fF, perimeter 0\.15 fF/um x 49\.4 um = 7\.41 fF, corner 0\.045 fF, total 312\.5 fF}
    expect_match $result [format {total %s fF} [string map {. \\.} [format %.6g [expr {1e15 * $unit}]]]]
    expect_match $result {mimarray_hold has 128 units and 52 dummies}
    expect_match $result {mimarray_comp has 60 units and 36 dummies}
    expect_match $result [format {cn_pf CN of mimarray_hold, 64 units 20 pF, wiring 1\.1306 pF, hand %s pF,} \
        [string map {. \\.} [format %.5g $cn]]]
    expect_match $result {hold_bottom_pf B of mimarray_hold with CN and CRN alike, 0 units 0 pF, wiring 0\.47187 pF}
    expect_match $result {comp_bottom_pf B of mimarray_comp with T alike, 0 units 0 pF, wiring 0\.26704 pF}
}

case cap_value_installed_kit {
    set here [file join $CASES cap_value]
    set result [run_script checks/cap_value.tcl -hold [file join $here hold.spice] -comp [file join $here comp.spice] \
        -hold_extracted [file join $here hold_extracted.spice] -comp_extracted [file join $here comp_extracted.spice] \
        [file join $here tt.log]]
    expect_pass $result
    expect_match $result {total 312\.5 fF}
}

case cap_value_no_wiring_capacitance {
    expect_fail [cap_value tt.log -hold_extracted [file join $CASES cap_value unextracted.spice]] \
        {no capacitors in mimarray_hold, so it was extracted without wiring capacitance}
}

case cap_value_wiring_to_internal_net {
    expect_fail [cap_value tt.log -hold_extracted [file join $CASES cap_value internal_net.spice]] \
        {Cw6 ends on a_2410_1180#, which is no port of mimarray_hold}
}

case cap_value_swapped_cells {
    expect_fail [cap_value tt.log -hold [file join $CASES cap_value comp.spice]] {comp\.spice: no complete \.subckt mimarray_hold}
}

# CAP VALUE INPUT
case cap_value_missing_file {
    expect_fail [cap_value absent.log] {cap_value: error: \S*absent\.log: no such run log$}
}

case cap_value_missing_netlist {
    expect_fail [cap_value tt.log -comp_extracted [file join $CASES cap_value absent.spice]] \
        {absent\.spice: no such extracted netlist}
}

case cap_value_garbled_value {
    expect_fail [cap_value garbled.log] {garbled\.log: garbled crn_pf "2\.11\.20200000e\+01"}
}

case cap_value_no_figure {
    expect_fail [cap_value no_figure.log] {expected one line "comp_bottom_pf = number", found 0}
}

case cap_value_voided_run {
    expect_fail [cap_value voided.log] {voided\.log: the run was voided \(Error: no such vector i\(vcrn\)\)}
}

case cap_value_wrong_kit {
    expect_fail [cap_value tt.log -models nokit] {nokit/continuous/models_capacitors\.spice: no such model file}
}

case cap_value_other_carea_form {
    expect_fail [cap_value tt.log -models [file join $CASES cap_value kit_carea]] \
        {carea is \{sw_cap_mim_ca\*wc\*lc\*mult\*\(1\+mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)\)\}, and the check takes only}
}

case cap_value_other_corner_form {
    expect_fail [cap_value tt.log -models [file join $CASES cap_value kit_corner]] \
        {sw_cap_mim_dw is \{1\.5e-07\+corner_factor\*2e-08\} \+ process_mc_factor\*MC_PR_SWITCH\*AGAUSS\(0,2\.4e-08,1\), and the check takes only}
}
