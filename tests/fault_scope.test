proc scope {args} {
    return [run_script checks/fault_scope.tcl {*}$args]
}

proc case_patch {name} {
    return tests/cases/fault_scope/$name
}

# AMPLIFIER FAULTS
# Each fault patch of [[fault]] in signoff/azamp.toml with the amplifier whose
# rows must catch it. Its netlist may change only under that amplifier.
set faults {
    tests/faults/r2_quarter_null.patch azamp_null
    tests/faults/r2_quarter.patch      azamp_main
}

foreach {patch cell} $faults {
    case fault_scope.[file rootname [file tail $patch]] "expect_pass \[scope [list $patch $cell]\]"
}

case fault_scope.all_faults_at_once {
    expect_match [scope {*}$faults] "fault_scope: PASS \\([expr {[llength $faults] / 2}] patch"
}

# REACH OF A PATCH
case fault_scope.null_fault_names_null {
    set result [scope tests/faults/r2_quarter_null.patch azamp_null]
    expect_pass $result
    expect_match $result {r2_quarter_null.patch against azamp_null \(XNULL in azamp_core\): 24 added, 0 removed, 0 changed, all under XNULL}
}

case fault_scope.null_fault_named_against_main {
    expect_fail [scope tests/faults/r2_quarter_null.patch azamp_main] \
        {24 of 24 outside XMAIN: XNULL/XIN/X2R/XA5 \(added\)}
}

case fault_scope.added_device_inside {
    set result [scope [case_patch null_second_resistor.patch] azamp_null]
    expect_pass $result
    expect_match $result {6 added, 0 removed, 0 changed, all under XNULL}
}

case fault_scope.added_device_outside {
    expect_fail [scope [case_patch null_second_resistor.patch] azamp_main] {6 of 6 outside XMAIN: XNULL/XRCAS2/}
}

case fault_scope.main_fault_named_against_null {
    expect_fail [scope tests/faults/r2_quarter.patch azamp_null] {24 of 24 outside XNULL: XMAIN/XIN/X2R/}
}

# The nulling amplifier's layout places the quarter input stage too, while its
# netlist does not, so the netlists alone cannot see the leak (design review C16)
case fault_scope.layout_leak {
    expect_fail [scope [case_patch layout_leak.patch] azamp_main] {outside XMAIN}
}

# A primitive that both amplifiers place changes under each
case fault_scope.shared_primitive_null {
    expect_fail [scope [case_patch load_finger_long.patch] azamp_null] {0 added, 0 removed, 2 changed.* 1 of 2 outside XNULL: XMAIN/XLOAD/XR2 \(changed\)}
}

case fault_scope.shared_primitive_main {
    expect_fail [scope [case_patch load_finger_long.patch] azamp_main] {1 of 2 outside XMAIN: XNULL/XLOAD/XR2 \(changed\)}
}

# XNULL2 begins with the nulling amplifier's instance name but is another instance
case fault_scope.instance_name_prefix {
    expect_fail [scope [case_patch second_null.patch] azamp_null] {196 of 196 outside XNULL: XNULL2/}
}

case fault_scope.one_failure_among_passes {
    expect_fail [scope tests/faults/r2_quarter_null.patch azamp_null tests/faults/r2_quarter_null.patch azamp_main] \
        {fault_scope: FAIL \(1 of 2 patches\)}
}

# SHARED INPUT STAGE
# Both amplifiers place azamp_input, so a cut of azamp_input reaches both, while
# each amplifier's own fault still does not

case fault_scope.shared_input_cut_null {
    expect_fail [scope [case_patch input_r2_quarter.patch] azamp_null] {60 added.* 30 of 60 outside XNULL: XMAIN/XIN/X2R2/}
}

case fault_scope.shared_input_cut_main {
    expect_fail [scope [case_patch input_r2_quarter.patch] azamp_main] {60 added.* 30 of 60 outside XMAIN: XNULL/XIN/X2R2/}
}

case fault_scope.shared_input_null_fault {
    set result [scope tests/faults/r2_quarter_null.patch azamp_null]
    expect_pass $result
    expect_match $result {24 added, 0 removed, 0 changed, all under XNULL}
}

# INPUTS THAT CANNOT BE JUDGED
case fault_scope.no_device_changed {
    expect_fail [scope [case_patch comment_only.patch] azamp_null] {changes no device of azamp_core, so its scope cannot be judged}
}

case fault_scope.missing_patch {
    expect_fail [scope [case_patch absent.patch] azamp_null] {error: tests/cases/fault_scope/absent.patch: no such patch}
}

case fault_scope.garbled_patch {
    expect_fail [scope [case_patch garbled.patch] azamp_null] {error: tests/cases/fault_scope/garbled.patch does not apply: .*corrupt patch}
}

case fault_scope.missing_base {
    expect_fail [scope -base [case_patch absent.patch] tests/faults/r2_quarter_null.patch azamp_null] {no such patch}
}

case fault_scope.unlisted_cell {
    expect_fail [scope [case_patch unlisted_cell.patch] azamp_null] {places resarray_2r, which no listed netlist defines}
}

case fault_scope.cell_not_placed {
    expect_fail [scope tests/faults/r2_quarter_null.patch azamp_input] {azamp_core places azamp_input 0 times}
}

case fault_scope.missing_config {
    expect_fail [scope -config signoff/absent.toml tests/faults/r2_quarter_null.patch azamp_null] {error: signoff/absent.toml: no such configuration}
}

case fault_scope.config_without_library {
    expect_fail [scope -config [case_patch no_library.toml] tests/faults/r2_quarter_null.patch azamp_null] \
        {error: tests/cases/fault_scope/no_library.toml: expected one \[library\] table, found 0}
}

case fault_scope.config_without_schematic {
    expect_fail [scope -config [case_patch no_schematic.toml] tests/faults/r2_quarter_null.patch azamp_null] \
        {error: tests/cases/fault_scope/no_schematic.toml: \[library\] has no list schematic}
}

case fault_scope.odd_arguments {
    expect_fail [scope tests/faults/r2_quarter_null.patch] {usage: }
}

case fault_scope.no_arguments {
    expect_fail [scope] {usage: }
}
