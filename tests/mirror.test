foreach file {rules draw mos mirror} {
    source [file join $ROOT lib $file.tcl]
}

# Every branch's unit centroid must lie on the array centre, in both axes.
proc centred {grid} {
    set rows [llength $grid]
    set per_row [llength [lindex $grid 0]]
    set sums {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set p 0} {$p < $per_row} {incr p} {
            set b [lindex $grid $r $p]
            dict incr sums $b,count
            dict incr sums $b,x [expr {2 * $p - ($per_row - 1)}]
            dict incr sums $b,y [expr {2 * $r - ($rows - 1)}]
        }
    }
    dict for {key value} $sums {
        if {![string match *,count $key] && $value != 0} {
            error "branch [lindex [split $key ,] 0] is off centre ($key $value) in $grid"
        }
    }
}

proc letters {grid} {
    return [lmap row $grid {join [lmap b $row {format %c [expr {65 + $b}]}] ""}]
}

# PLACEMENT

case mirror.one_row_reference_in_middle {
    set grid [mirror::placement {1 4 4} 1]
    centred $grid
    if {[letters $grid] ne "BCCBABCCB"} {
        error "expected BCCBABCCB, got [letters $grid]"
    }
}

case mirror.two_rows_cross_coupled {
    set grid [mirror::placement {2 2} 2]
    centred $grid
    if {[letters $grid] ne "AB BA"} {
        error "expected AB BA, got [letters $grid]"
    }
}

case mirror.unequal_branches_two_rows {
    centred [mirror::placement {2 4 8} 2]
}

case mirror.three_rows {
    centred [mirror::placement {3 6 6} 3]
}

case mirror.count_order_does_not_matter {
    centred [mirror::placement {8 4 2} 2]
    centred [mirror::placement {2 4 8} 2]
}

case mirror.lone_reference {
    if {[letters [mirror::placement {1} 1]] ne "A"} {
        error "expected A, got [letters [mirror::placement {1} 1]]"
    }
    set grid [mirror::placement {2} 2]
    centred $grid
    if {[letters $grid] ne "A A"} {
        error "expected A A, got [letters $grid]"
    }
}

# BAD INPUT

case mirror.empty_ratio {
    if {![catch {mirror::draw -ratio {}} message]} {
        error "a ratio with no branch should be refused"
    }
    if {![string match "ratio must give at least the reference's share*" $message]} {
        error "unexpected message: $message"
    }
}

case mirror.zero_ratio_part {
    if {![catch {mirror::draw -ratio {1 0}} message] || ![string match "ratio parts must be positive integers*" $message]} {
        error "a zero ratio part should be refused"
    }
}

case mirror.odd_branches_without_centre {
    if {![catch {mirror::placement {2 3 5} 2} message]} {
        error "odd branches in a 2-row array, which has no centre unit, should be refused"
    }
    if {![string match "*branches 1, 2 have an odd unit count*" $message]} {
        error "unexpected message: $message"
    }
}

case mirror.centre_unit_of_three_rows {
    set grid [mirror::placement {1 4 4} 3]
    centred $grid
    if {[lindex $grid 1 1] != 0} {
        error "the reference should take the centre unit, got [letters $grid]"
    }
}

case mirror.three_odd_branches {
    if {![catch {mirror::placement {1 3 5} 1} message]} {
        error "three odd branches for one centre unit should be refused"
    }
    if {![string match "*exactly one branch with an odd unit count, not 3*" $message]} {
        error "unexpected message: $message"
    }
}

case mirror.rows_not_filled {
    if {![catch {mirror::placement {2 4 4} 4} message] || ![string match "*10 units do not fill 4 rows*" $message]} {
        error "10 units in 4 rows should be refused"
    }
}

# PLAIN DEVICE ARRAY (-gate 1)
# mirror::draw runs here on stand-ins for Magic's box, paint, label and port,
# which record what a cell would get: painted layers by net, and port labels.
foreach file {route guardring} {
    source [file join $ROOT lib $file.tcl]
}

proc magic_stand_ins {} {
    set ::drawn {labels {} paint {}}
    set ::box {}
    proc ::box {what args} {set ::box $args}
    proc ::paint {layer} {dict lappend ::drawn paint [list $layer {*}$::box]}
    proc ::label {name args} {dict lappend ::drawn labels [list $name [lindex $args end] {*}$::box]}
    proc ::port {what index} {}
    set ::extent {}
}

proc label_names {layer} {
    set names {}
    foreach entry [dict get $::drawn labels] {
        if {[lindex $entry 1] eq $layer} {
            lappend names [lindex $entry 0]
        }
    }
    return $names
}

case mirror.gate_port_array {
    magic_stand_ins
    set cell [mirror::draw -device pfet -w 10 -l 1 -ratio {1} -fingers 2 -gate 1]
    if {[dict get $cell ports] ne {G D VDD}} {
        error "expected ports G D VDD, got [dict get $cell ports]"
    }
    if {[label_names metal3] ne {G D} || [label_names metal1] ne {VDD}} {
        error "expected G and D on metal3 risers and VDD on metal1, got [dict get $::drawn labels]"
    }
    # the G riser is the first, left of D's
    lassign [lsearch -inline -index 0 [dict get $::drawn labels] G] - - gx0
    lassign [lsearch -inline -index 0 [dict get $::drawn labels] D] - - dx0
    if {$gx0 >= $dx0} {
        error "the G riser should stand left of the D riser, got G at $gx0 and D at $dx0"
    }
}

case mirror.gate_port_nets {
    # branch 0's drain is D, apart from the gates, and the outputs keep their names
    if {[mirror::nets 2 0 1] ne [list [dict create bottom D] [dict create bottom OUT1]]} {
        error "unexpected nets [mirror::nets 2 0 1]"
    }
    if {[mirror::ports 2 1 VSS 1] ne {G D OUT1 VC X1 VSS}} {
        error "unexpected ports [mirror::ports 2 1 VSS 1]"
    }
    if {[mirror::ports 2 0 VSS] ne {IN OUT1 VSS}} {
        error "without gate the ports should stay IN OUT1 VSS, got [mirror::ports 2 0 VSS]"
    }
}

case mirror.diode_unchanged_by_gate_option {
    magic_stand_ins
    set cell [mirror::draw -device nfet -w 0.62 -l 7.9 -ratio {1} -fingers 2]
    if {[dict get $cell ports] ne {IN VSS} || [label_names metal3] ne {IN}} {
        error "a diode should keep ports IN VSS, got [dict get $cell ports] and [dict get $::drawn labels]"
    }
}

case mirror.gate_bad_value {
    foreach value {2 yes {}} {
        if {![catch {mirror::draw -device pfet -w 10 -l 1 -ratio {1} -gate $value} message]} {
            error "-gate $value should be refused"
        }
        if {![string match "gate must be 0 (the reference is a diode) or 1 (the gates are the port G), not '$value'" $message]} {
            error "unexpected message for -gate $value: $message"
        }
    }
}

# REFERENCE'S CASCODE ON ITS OWN GATE (-split 1)
# The nets of the gates are found from what the stand-ins record: every
# conductor and contact is joined to what it overlaps on its planes, and a
# gate takes the net of the label its poly reaches.
proc nm {value} {
    return [expr {round([string map {um {}} $value] * 1000)}]
}

# Planes each layer lies on; a contact lies on the two it joins
proc planes {layer} {
    switch -- $layer {
        poly {return poly}
        polycont {return {poly li}}
        locali - mvndiffc - mvpdiffc - mvpsubdiffcont - mvnsubdiffcont {return li}
        viali {return {li m1}}
        metal1 {return m1}
        via1 {return {m1 m2}}
        metal2 {return m2}
        via2 {return {m2 m3}}
        metal3 {return m3}
        default {return {}}
    }
}

proc find {i} {
    while {$::parent($i) != $i} {
        set ::parent($i) $::parent($::parent($i))
        set i $::parent($i)
    }
    return $i
}

proc join_sets {a b} {
    set a [find $a]
    set b [find $b]
    if {$a != $b} {
        set ::parent($a) $b
    }
}

proc touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {$ax0 > $bx1 || $bx0 > $ax1 || $ay0 > $by1 || $by0 > $ay1} {
        return 0
    }
    # a shared corner alone does not join
    return [expr {!(($ax0 == $bx1 || $bx0 == $ax1) && ($ay0 == $by1 || $by0 == $ay1))}]
}

# Nets of the device gates, a list for each row of diffusion from the bottom,
# left to right, with ? for a gate that reaches no label
proc drawn_gate_nets {} {
    array unset ::parent
    set rects {}
    set diffs {}
    foreach entry [dict get $::drawn paint] {
        set layer [lindex $entry 0]
        set box [lmap v [lrange $entry 1 4] {nm $v}]
        if {$layer in {mvndiff mvpdiff}} {
            lappend diffs $box
        }
        set i [llength $rects]
        lappend rects [list $layer $box]
        set ::parent($i) $i
    }
    # sweep each plane in x
    foreach plane {poly li m1 m2 m3} {
        set members {}
        for {set i 0} {$i < [llength $rects]} {incr i} {
            lassign [lindex $rects $i] layer box
            if {$plane in [planes $layer]} {
                lappend members [list [lindex $box 0] $i $box]
            }
        }
        set active {}
        foreach member [lsort -integer -index 0 $members] {
            lassign $member x0 i box
            set kept {}
            foreach other $active {
                lassign $other j other_box
                if {[lindex $other_box 2] < $x0} continue
                lappend kept $other
                if {[touch $box $other_box]} {
                    join_sets $i $j
                }
            }
            lappend kept [list $i $box]
            set active $kept
        }
    }
    set nets {}
    foreach entry [dict get $::drawn labels] {
        lassign $entry name layer x0 y0 x1 y1
        set plane [dict get {metal1 m1 metal2 m2 metal3 m3} $layer]
        set box [lmap v [list $x0 $y0 $x1 $y1] {nm $v}]
        for {set i 0} {$i < [llength $rects]} {incr i} {
            lassign [lindex $rects $i] rect_layer rect_box
            if {[planes $rect_layer] eq $plane && [touch $box $rect_box]} {
                # a short shows as the names joined
                set root [find $i]
                if {[dict exists $nets $root] && [dict get $nets $root] ne $name} {
                    set name [dict get $nets $root]+$name
                }
                dict set nets $root $name
                break
            }
        }
    }
    set rows {}
    for {set i 0} {$i < [llength $rects]} {incr i} {
        lassign [lindex $rects $i] layer box
        if {$layer ne "poly"} continue
        lassign $box x0 y0 x1 y1
        foreach diff $diffs {
            lassign $diff dx0 dy0 dx1 dy1
            if {$x0 < $dx1 && $dx0 < $x1 && $y0 < $dy1 && $dy0 < $y1} {
                set root [find $i]
                set net [expr {[dict exists $nets $root] ? [dict get $nets $root] : "?"}]
                dict lappend rows $dy0 [list $x0 $net]
                break
            }
        }
    }
    return [lmap y [lsort -integer [dict keys $rows]] {
        lmap gate [lsort -integer -index 0 [dict get $rows $y]] {lindex $gate 1}
    }]
}

proc nfold {args} {
    magic_stand_ins
    return [mirror::draw -device nfet -w 10 -l 4 -ratio {1 4 4} -fingers 2 -rows 3 -dummies 1 -cascode 1 {*}$args]
}

case mirror.split_ports {
    if {[mirror::ports 3 1 VSS 0 1] ne {IN OUT1 OUT2 VC VCR X1 X2 VSS}} {
        error "with split expected IN OUT1 OUT2 VC VCR X1 X2 VSS, got [mirror::ports 3 1 VSS 0 1]"
    }
    if {[mirror::ports 3 1 VSS] ne {IN OUT1 OUT2 VC X1 X2 VSS}} {
        error "without split expected IN OUT1 OUT2 VC X1 X2 VSS, got [mirror::ports 3 1 VSS]"
    }
    set cell [nfold -split 1]
    if {[dict get $cell ports] ne {IN OUT1 OUT2 VC VCR X1 X2 VSS}} {
        error "the split folding mirror should have ports IN OUT1 OUT2 VC VCR X1 X2 VSS, got [dict get $cell ports]"
    }
    if {[label_names metal3] ne {IN OUT1 OUT2 VC VCR X1 X2}} {
        error "every port but VSS should be labelled on a riser, got [dict get $::drawn labels]"
    }
    set cell [nfold]
    if {[dict get $cell ports] ne {IN OUT1 OUT2 VC X1 X2 VSS} || [label_names metal3] ne {IN OUT1 OUT2 VC X1 X2}} {
        error "without split the folding mirror should keep IN OUT1 OUT2 VC X1 X2 VSS, got [dict get $cell ports]"
    }
}

case mirror.split_bad_value {
    foreach value {2 yes {}} {
        if {![catch {nfold -split $value} message]} {
            error "-split $value should be refused"
        }
        if {![string match "split must be 0 (every cascode gate on VC) or 1 (the reference's cascode gates on VCR), not '$value'" $message]} {
            error "unexpected message for -split $value: $message"
        }
    }
    if {![catch {mirror::draw -device nfet -ratio {1 4 4} -fingers 2 -rows 3 -split 1} message]} {
        error "-split 1 without cascodes should be refused"
    }
    if {![string match "split * needs cascode 1" $message]} {
        error "unexpected message for -split 1 without cascodes: $message"
    }
}

case mirror.split_off_draws_the_same {
    nfold
    set plain $::drawn
    nfold -split 0
    if {$::drawn ne $plain} {
        error "-split 0 should draw what no -split draws"
    }
}

# Rows BCC BAB CCB: the reference is the centre unit, whose cascode gates
# alone reach VCR; every other cascode gate stays on VC
case mirror.split_reference_cascode_gates {
    set unit {IN VC VC IN}
    set outer [list VSS {*}$unit {*}$unit {*}$unit VSS]
    set middle [list VSS {*}$unit IN VCR VCR IN {*}$unit VSS]
    set cell [nfold -split 1]
    set drawn [drawn_gate_nets]
    if {$drawn ne [list $outer $middle $outer]} {
        error "with split expected gate nets\n  $outer\n  $middle\n  $outer\ngot\n  [join $drawn "\n  "]"
    }
    if {[dict get $cell gate_nets] ne $drawn} {
        error "the gate nets returned ([dict get $cell gate_nets]) are not the drawn ones ($drawn)"
    }
    nfold
    set drawn [drawn_gate_nets]
    if {$drawn ne [list $outer $outer $outer]} {
        error "without split every cascode gate should be on VC, got\n  [join $drawn "\n  "]"
    }
}
