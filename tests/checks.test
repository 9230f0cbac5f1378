proc centroid {args} {
    global CASES
    return [run_script checks/centroid.tcl {*}[lmap name $args {file join $CASES centroid $name}]]
}

proc dummies {args} {
    global CASES
    return [run_script checks/dummies.tcl {*}[lmap name $args {file join $CASES dummies $name}]]
}

proc ring {args} {
    global CASES
    return [run_script checks/ring.tcl {*}[lmap name $args {file join $CASES ring $name}]]
}

# CENTROID

case centroid.x_one_step_passes {
    set result [centroid x_step.ext]
    expect_pass $result
    expect_match $result {*x_step DA/S: 4 fingers, dx 5 nm, dy 0 nm, pass*}
}

case centroid.x_past_step_fails {
    expect_fail [centroid x_past.ext] {*x_past DA/S: 4 fingers, dx 6.25 nm, dy 0 nm, fail*}
}

case centroid.y_one_step_passes {
    set result [centroid y_step.ext]
    expect_pass $result
    expect_match $result {*y_step DB/S: 4 fingers, dx 0 nm, dy -5 nm, pass*}
}

case centroid.y_past_step_fails {
    expect_fail [centroid y_past.ext] {*y_past DB/S: 4 fingers, dx 0 nm, dy -6.25 nm, fail*}
}

case centroid.si_style_scale {
    set result [centroid si_step.ext]
    expect_pass $result
    expect_match $result {*l 2000 nm, w 10000 nm*dx 5 nm, dy 0 nm, pass*}
}

case centroid.mirror_passes {
    set result [centroid mirror.ext]
    expect_pass $result
    foreach {branch count} {N1/VSS 2 OUT1/VSS 4 OUT2/VSS 4} {
        expect_match $result "*mirror $branch: $count fingers, dx 0 nm, dy 0 nm, pass*"
    }
}

case centroid.mirror_branch_off_fails {
    expect_fail [centroid mirror_off.ext] {*mirror_off OUT1/VSS: 4 fingers, dx 6.25 nm, dy 0 nm, fail*}
}

case centroid.unequal_sizes_fail {
    expect_fail [centroid sizes.ext] {*finger at (7500, 12500) nm (line 16) has l 2000 nm w 5000 nm*}
}

case centroid.worst_pair_low_first {
    set result [centroid worst_low.ext worst_high.ext]
    expect_pass $result
    expect_match $result "*\nworst: worst_high DB/S, dx 0 nm, dy -3.75 nm\n*"
}

case centroid.worst_pair_high_first {
    set result [centroid worst_high.ext worst_low.ext]
    expect_pass $result
    expect_match $result "*\nworst: worst_high DB/S, dx 0 nm, dy -3.75 nm\n*"
}

case centroid.worst_side_a {
    expect_match [centroid side_a_worse.ext] "*\nworst: side_a_worse DA/S, dx 3.75 nm, dy 0 nm\n*"
}

case centroid.worst_side_b {
    expect_match [centroid side_b_worse.ext] "*\nworst: side_b_worse DB/S, dx 3.75 nm, dy 0 nm\n*"
}

case centroid.worst_with_failing_file {
    set result [centroid x_past.ext worst_high.ext]
    expect_fail $result "*\nworst: x_past DA/S, dx 6.25 nm, dy 0 nm\n*"
}

case centroid.missing_file {
    expect_fail [centroid missing.ext] {*missing.ext: no such file*}
}

case centroid.missing_file_among_good {
    expect_fail [centroid x_step.ext missing.ext] {*x_step DA/S*missing.ext: no such file*FAIL (1 of 2 cells)*}
}

case centroid.empty_file {
    expect_fail [centroid empty.ext] {*empty.ext: file is empty*}
}

case centroid.no_devices {
    expect_fail [centroid no_devices.ext] {*no_devices.ext: no MOS devices*}
}

case centroid.no_scale_line {
    expect_fail [centroid no_scale.ext] {*no_scale.ext: no scale line*}
}

case centroid.garbled_number {
    expect_fail [centroid garbled.ext] {*garbled.ext:9: garbled number "4O0" for l*}
}

case centroid.record_cut_short {
    expect_fail [centroid cut_short.ext] {*cut_short.ext:11: * record needs a substrate, a gate and two diffusion terminals*}
}

case centroid.unparsed_line {
    expect_fail [centroid unknown_line.ext] {*unknown_line.ext:8: unparsed line: fingers 12*}
}

# DUMMIES

case dummies.both_ends_pass {
    set result [dummies rows.ext]
    expect_pass $result
    expect_match $result {*rows row 2 (y 12500 nm): 6 fingers from x 0 to 12500 nm, dummies at both ends, pass*}
}

case dummies.left_end_missing {
    expect_fail [dummies no_left.ext] {*no_left row 2 (y 12500 nm): left end at x 0 nm is not a dummy (gate GA, diffusions DA and S)*}
}

case dummies.right_end_missing {
    expect_fail [dummies no_right.ext] {*no_right row 1 (y 0 nm): right end at x 12500 nm is not a dummy (gate GB, diffusions DB and S)*}
}

case dummies.missing_file {
    expect_fail [dummies missing.ext] {*missing.ext: no such file*}
}

# RING

case ring.closed_passes {
    set result [ring closed.mag]
    expect_pass $result
    expect_match $result {*closed: ring of 4 tap rects in 1 piece, 6 x 6 um, encloses all 3 device rects, pass*}
}

case ring.gap_is_open {
    expect_fail [ring gap.mag] {*gap: ring open*}
}

case ring.device_outside {
    expect_fail [ring stray.mag] {*stray: device at (6.15, 2.25) um outside the ring (mvpdiff)*}
}

case ring.resistor_inside_passes {
    expect_match [ring resistor_closed.mag] {*resistor_closed: ring of 4 tap rects in 1 piece, 7 x 11 um, encloses all 3 device rects, pass*}
}

case ring.resistor_head_outside {
    expect_fail [ring resistor_outside.mag] {*resistor_outside: device at (1.5, 4.5) um outside the ring (xpolycontact)*}
}

case ring.mim_outside {
    expect_fail [ring mim_outside.mag] {*mim_outside: device at (7, 1) um outside the ring (mimcap)*}
}

case ring.two_pieces {
    expect_fail [ring two_pieces.mag] {*two_pieces: tap layer in 2 pieces*}
}

case ring.without_magscale {
    expect_fail [ring no_magscale.mag] {*no_magscale: ring of 4 tap rects in 1 piece, 12 x 12 um*device at (12.3, 4.5) um outside the ring*}
}

case ring.real_closed_passes {
    expect_pass [ring real_closed.mag]
}

case ring.real_short_side_is_open {
    expect_fail [ring real_open.mag] {*real_open: ring open*}
}

case ring.garbled_rect {
    expect_fail [ring garbled_rect.mag] {*garbled_rect.mag:10: garbled number "4O0" for rect x2*}
}

case ring.unknown_kit {
    expect_fail [ring nokit.mag] {*nokit.mag: tech nokit: its lambda is not known*}
}

case ring.missing_file {
    expect_fail [ring missing.mag] {*missing.mag: no such file*}
}

case ring.empty_file {
    expect_fail [ring empty.mag] {*empty.mag: file is empty*}
}
