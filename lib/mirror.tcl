namespace eval mirror {}

proc mirror::defaults {} {
    return {
        -device nfet
        -w 10
        -l 4
        -ratio {1 1}
        -fingers 2
        -rows 1
        -dummies 1
        -cascode 0
        -gate 0
        -split 0
    }
}

# Branch 0 is the reference, diode-connected through its cascode when there
# is one. Branch k drives OUTk, and with cascodes its mirror device's drain is
# the port Xk. The reference's Xk is internal. A ratio of one part draws the
# reference alone, a diode for a bias line. With gate set, the mirror gates are
# the port G of their own, and branch 0 is a plain device whose drain is D,
# not tied to the gates: a ratio of one part is then a device array. With
# split, the reference's cascode gates are the port VCR of their own, and the
# outputs' cascode gates stay on VC.
proc mirror::nets {count cascode {gate 0}} {
    set branches {}
    for {set k 0} {$k < $count} {incr k} {
        set drain [expr {$k == 0 ? ($gate ? "D" : "IN") : "OUT$k"}]
        if {$cascode} {
            lappend branches [dict create bottom X$k top $drain]
        } else {
            lappend branches [dict create bottom $drain]
        }
    }
    return $branches
}

proc mirror::ports {count cascode supply {gate 0} {split 0}} {
    set ports [expr {$gate ? {G D} : "IN"}]
    for {set k 1} {$k < $count} {incr k} {
        lappend ports OUT$k
    }
    if {$cascode} {
        lappend ports VC
        if {$split} {
            lappend ports VCR
        }
        for {set k 1} {$k < $count} {incr k} {
            lappend ports X$k
        }
    }
    lappend ports $supply
    return $ports
}

# Place each branch's units on a rows x per_row grid so that the grid turned
# by half a turn maps every branch onto itself, which puts every branch's
# centroid on the array centre. Positions are handed out from the outside in
# by largest deficit, a tie going to the branch served last (BCCB rather than
# BCBC), so that each branch also takes its share of outer and inner places
# and a supply drop that is highest mid-row falls on all branches alike.
# Returns a list of rows, each a list of branch indices.
proc mirror::placement {units rows} {
    set total [tcl::mathop::+ {*}$units]
    if {$total % $rows} {
        error "$total units do not fill $rows rows evenly"
    }
    set per_row [expr {$total / $rows}]

    # A lone branch takes every place. Returning here also keeps the fault
    # mirror_unit_swapped, which trades the first two places of the first row,
    # away from the diodes, whose rows have a single place.
    if {[llength $units] == 1} {
        return [lrepeat $rows [lrepeat $per_row 0]]
    }

    set centre [expr {$rows % 2 == 1 && $per_row % 2 == 1}]
    set odd {}
    for {set b 0} {$b < [llength $units]} {incr b} {
        if {[lindex $units $b] % 2} {
            lappend odd $b
        }
    }
    if {[llength $odd] != $centre} {
        if {$centre} {
            error "the array's centre unit needs exactly one branch with an odd unit count, not [llength $odd]"
        }
        error "branches [join $odd {, }] have an odd unit count, which a $rows-row array of $per_row units a row cannot centre"
    }

    # one position of each pair that the half turn swaps, outermost first
    set representatives {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set p 0} {$p < $per_row} {incr p} {
            set index [expr {$r * $per_row + $p}]
            if {2 * $index + 1 < $total} {
                set dx [expr {2 * $p - ($per_row - 1)}]
                set dy [expr {2 * $r - ($rows - 1)}]
                lappend representatives [list [expr {$dx * $dx + $dy * $dy}] $index $r $p]
            }
        }
    }
    set representatives [lsort -integer -decreasing -index 0 \
                             [lsort -integer -index 1 $representatives]]

    set wanted [lmap count $units {expr {$count / 2}}]
    set given [lrepeat [llength $units] 0]
    set pairs [llength $representatives]
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrepeat $per_row {}]
    }
    set step 0
    set last -1
    foreach position $representatives {
        incr step
        set best -1
        set best_deficit 0
        for {set b 0} {$b < [llength $units]} {incr b} {
            if {[lindex $given $b] >= [lindex $wanted $b]} {
                continue
            }
            # deficits are compared in whole units of 1/pairs
            set deficit [expr {[lindex $wanted $b] * $step - [lindex $given $b] * $pairs}]
            if {$best < 0 || $deficit > $best_deficit || ($deficit == $best_deficit && $b == $last)} {
                set best $b
                set best_deficit $deficit
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        set last $best
        lassign $position - - r p
        lset grid $r $p $best
        lset grid [expr {$rows - 1 - $r}] [expr {$per_row - 1 - $p}] $best
    }
    if {$centre} {
        lset grid [expr {$rows / 2}] [expr {$per_row / 2}] [lindex $odd 0]
    }
    return $grid
}

# Cascode bars of one row under split. The VC bar is drawn in pieces, one for
# each run of VC gates that no VCR gate interrupts, and one metal1 strap over
# the reference's gates joins the pieces. The reference's cascode gates run on
# down past the VC bar to a VCR bar of their own, one poly space below it.
# Returns the row's straps with those of VC and VCR added.
proc mirror::split_bars {straps gates gate_nets y0 bar_gap bar} {
    set vc_y1 [expr {$y0 - $bar_gap}]
    set vc_y0 [expr {$vc_y1 - $bar}]
    set vcr_y1 [expr {$vc_y0 - [rule poly.2]}]
    set vcr_y0 [expr {$vcr_y1 - $bar}]
    set runs {}
    set run {}
    set vcr_xs {}
    foreach gate $gates gnet $gate_nets {
        lassign $gate gx0 gx1
        switch -- $gnet {
            VC {
                rect poly $gx0 $vc_y1 $gx1 $y0
                lappend run $gx0 $gx1
            }
            VCR {
                rect poly $gx0 $vcr_y1 $gx1 $y0
                lappend vcr_xs $gx0 $gx1
                if {[llength $run]} {
                    lappend runs $run
                    set run {}
                }
            }
        }
    }
    if {[llength $run]} {
        lappend runs $run
    }
    set joined {}
    foreach run $runs {
        set strap [mos::gate_contact [tcl::mathfunc::min {*}$run] $vc_y0 [tcl::mathfunc::max {*}$run] $vc_y1]
        if {[llength $joined] == 0} {
            set joined $strap
        } else {
            lset joined 2 [lindex $strap 2]
        }
    }
    if {[llength $runs] > 1} {
        rect metal1 {*}$joined
    }
    if {[llength $joined]} {
        dict set straps VC $joined
    }
    if {[llength $vcr_xs]} {
        dict set straps VCR [mos::gate_contact [tcl::mathfunc::min {*}$vcr_xs] $vcr_y0 \
                                 [tcl::mathfunc::max {*}$vcr_xs] $vcr_y1]
    }
    return $straps
}

proc mirror::draw {args} {
    set options [draw_options [mirror::defaults] $args]
    set device [dict get $options -device]
    set model [mos::model $device]
    set w [um_to_nm [dict get $options -w] "finger width"]
    set l [um_to_nm [dict get $options -l] "gate length"]
    set ratio [dict get $options -ratio]
    set fingers [dict get $options -fingers]
    set rows [dict get $options -rows]
    set dummies [dict get $options -dummies]
    set cascode [dict get $options -cascode]
    set gate_port [dict get $options -gate]
    set split [dict get $options -split]
    positive_integers $options {fingers rows dummies}
    if {$cascode ni {0 1}} {
        error "cascode must be 0 or 1, not '$cascode'"
    }
    if {$gate_port ni {0 1}} {
        error "gate must be 0 (the reference is a diode) or 1 (the gates are the port G), not '$gate_port'"
    }
    if {$split ni {0 1}} {
        error "split must be 0 (every cascode gate on VC) or 1 (the reference's cascode gates on VCR), not '$split'"
    }
    if {$split && !$cascode} {
        error "split puts the reference's cascode gates on VCR, and needs cascode 1"
    }
    set gate_net [expr {$gate_port ? "G" : "IN"}]
    if {[llength $ratio] < 1} {
        error "ratio must give at least the reference's share, not '$ratio'"
    }
    set units {}
    foreach part $ratio {
        if {![string is integer -strict $part] || $part < 1} {
            error "ratio parts must be positive integers, not '$part'"
        }
        if {($fingers * $part) % 2} {
            error "$fingers fingers times $part is odd, and fingers come in pairs that share a drain"
        }
        lappend units [expr {$fingers * $part / 2}]
    }
    set grid [mirror::placement $units $rows]
    set branches [mirror::nets [llength $ratio] $cascode $gate_port]
    set supply [expr {$device eq "pfet" ? "VDD" : "VSS"}]

    set bar [mos::gate_bar_height]
    set unit_gates [expr {$cascode ? 4 : 2}]

    # Buses: the supply, then every branch's nets
    set bus_nets [list $supply]
    foreach branch $branches {
        lappend bus_nets {*}[dict values $branch]
    }

    # A finger narrower than its buses has its column metal1 and endcaps
    # carried past the diffusion by reach, and the gate bars move out with them
    set reach [expr {max(0, [grid [expr {([route::stack_height [llength $bus_nets]] - $w + 1) / 2}]])}]
    set span [expr {$w + 2 * $reach}]
    set bar_gap [expr {$reach + [rule poly.8] + [rule poly.2]}]
    set row_pitch [expr {$w + 2 * ($bar_gap + $bar) + [rule poly.2]}]

    # With split, the reference's cascode gates run down past the VC bar, which
    # stops short of them, to a VCR bar of their own one poly space below it.
    # Every row is drawn that much further apart, so that the rows keep one pitch
    # and the branches their common centroid.
    set extra 0
    set first_extra 0
    if {$split} {
        set extra [expr {$bar + [rule poly.2]}]
        set row_pitch [expr {$row_pitch + $extra}]
        if {0 in [lindex $grid 0]} {
            set first_extra $extra
        }
    }

    # Tap strips between the rows when the middle of the array lies beyond
    # the ring's latch-up reach. The kit grows that reach from the contact's
    # edge, which the contact's centre line used here covers.
    set tap_width [guardring::width]
    set tap_gap [guardring::gap]
    set low [expr {$cascode ? -$bar_gap - $bar - $first_extra : -[rule poly.8] - $reach}]
    set high [expr {($rows - 1) * $row_pitch + $w + $bar_gap + $bar}]
    set strips {}
    if {($high - $low) / 2 + $tap_gap + $tap_width / 2 >= [rule lu.2]} {
        set row_pitch [expr {$w + 2 * ($bar_gap + $bar + $tap_gap) + $tap_width + $extra}]
        for {set r 0} {$r < $rows - 1} {incr r} {
            set sy0 [expr {$r * $row_pitch + $w + $bar_gap + $bar + $tap_gap}]
            lappend strips [list $sy0 [expr {$sy0 + $tap_width}]]
        }
    }

    set buses {}
    set gate_straps {}
    set ring_columns {}
    set dummy_straps {}
    set row_gate_nets {}
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$r * $row_pitch}]
        set y1 [expr {$y0 + $w}]
        set row [lindex $grid $r]
        set ngates [expr {2 * $dummies + [llength $row] * $unit_gates}]
        set geometry [mos::strip $device $w $l $ngates 0 $y0 $reach]
        set gates [dict get $geometry gates]
        set columns [dict get $geometry columns]

        # Column and gate nets. Each unit is source, gate, drain, gate, source,
        # or with cascodes source, mirror gate, X, cascode gate, drain, cascode
        # gate, X, mirror gate, source. Dummies share the row's end sources.
        set column_nets [lrepeat [llength $columns] $supply]
        set gate_nets [lrepeat $ngates $supply]
        set index $dummies
        foreach b $row {
            set branch [lindex $branches $b]
            if {$cascode} {
                lset column_nets [expr {$index + 1}] [dict get $branch bottom]
                lset column_nets [expr {$index + 2}] [dict get $branch top]
                lset column_nets [expr {$index + 3}] [dict get $branch bottom]
                lset gate_nets $index $gate_net
                set cascode_net [expr {$split && $b == 0 ? "VCR" : "VC"}]
                lset gate_nets [expr {$index + 1}] $cascode_net
                lset gate_nets [expr {$index + 2}] $cascode_net
                lset gate_nets [expr {$index + 3}] $gate_net
            } else {
                lset column_nets [expr {$index + 1}] [dict get $branch bottom]
                lset gate_nets $index $gate_net
                lset gate_nets [expr {$index + 1}] $gate_net
            }
            incr index $unit_gates
        }

        lappend row_gate_nets $gate_nets

        # Gate bars: mirror gates above the row, cascode gates below
        set straps {}
        foreach net [list $gate_net VC] side {above below} {
            if {$split && $net eq "VC"} continue
            set xs {}
            foreach gate $gates gnet $gate_nets {
                if {$gnet ne $net} continue
                lassign $gate gx0 gx1
                lappend xs $gx0 $gx1
                if {$side eq "above"} {
                    rect poly $gx0 $y1 $gx1 [expr {$y1 + $bar_gap}]
                } else {
                    rect poly $gx0 [expr {$y0 - $bar_gap}] $gx1 $y0
                }
            }
            if {[llength $xs] == 0} continue
            set bx0 [tcl::mathfunc::min {*}$xs]
            set bx1 [tcl::mathfunc::max {*}$xs]
            if {$side eq "above"} {
                dict set straps $net [mos::gate_contact $bx0 [expr {$y1 + $bar_gap}] $bx1 [expr {$y1 + $bar_gap + $bar}]]
            } else {
                dict set straps $net [mos::gate_contact $bx0 [expr {$y0 - $bar_gap - $bar}] $bx1 [expr {$y0 - $bar_gap}]]
            }
        }
        if {$split} {
            set straps [mirror::split_bars $straps $gates $gate_nets $y0 $bar_gap $bar]
        }
        lappend gate_straps $straps

        # Dummy gates, contacted above and strapped to the outer columns of
        # their end. The column next to the first unit stays on the bus only,
        # because a strap there would come within met1.2 of the gate bar.
        foreach end {left right} {
            if {$end eq "left"} {
                set gate_range [list 0 [expr {$dummies - 1}]]
                set column_range [list 0 [expr {$dummies - 1}]]
            } else {
                set gate_range [list [expr {$ngates - $dummies}] [expr {$ngates - 1}]]
                set column_range [list [expr {$ngates - $dummies + 1}] $ngates]
            }
            set xs {}
            foreach gate [lrange $gates {*}$gate_range] {
                lassign $gate gx0 gx1
                rect poly $gx0 $y1 $gx1 [expr {$y1 + $bar_gap}]
                set strap [mos::gate_contact $gx0 [expr {$y1 + $bar_gap}] $gx1 [expr {$y1 + $bar_gap + $bar}]]
                lappend xs [lindex $strap 0] [lindex $strap 2]
                set strap_y [list [lindex $strap 1] [lindex $strap 3]]
            }
            foreach column [lrange $columns {*}$column_range] {
                lassign $column cx0 cx1
                lappend xs [expr {$cx0 - [rule met1.4]}] [expr {$cx1 + [rule met1.4]}]
                lappend ring_columns $column
            }
            lassign $strap_y sy0 sy1
            rect metal1 [tcl::mathfunc::min {*}$xs] $sy0 [tcl::mathfunc::max {*}$xs] $sy1
        }

        set bus_columns {}
        foreach column $columns net $column_nets {
            lappend bus_columns [list $column $net]
        }
        lappend buses [route::buses $bus_columns $bus_nets [expr {$y0 - $reach}] $span $supply]
    }

    # Risers for every net but the supply, which reaches the ring through the
    # dummy columns at both ends of every row. A gate port of its own has no
    # bus, and its riser, the first, takes the gate straps alone.
    set mid [expr {5 * (([lindex $::extent 0] + [lindex $::extent 2]) / 10)}]
    set riser_nets [lrange $bus_nets 1 end]
    if {$gate_port} {
        set riser_nets [linsert $riser_nets 0 G]
    }
    if {$cascode} {
        lappend riser_nets VC
        if {$split} {
            lappend riser_nets VCR
        }
    }
    set bottom [expr {$cascode ? -$bar_gap - $bar - $first_extra : -$reach}]
    set top [expr {($rows - 1) * $row_pitch + $w + $bar_gap + $bar}]
    set risers [route::risers $riser_nets $mid $bottom $top $buses $gate_straps]

    # Guard ring, with the dummy columns tied to it
    set ring [guardring::draw [expr {$device eq "pfet" ? "ntap" : "ptap"}]]
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    foreach column $ring_columns {
        lassign $column cx0 cx1
        rect metal1 [expr {$cx0 - [rule met1.4]}] $iy0 [expr {$cx1 + [rule met1.4]}] $iy1
    }

    # Tap strips join the ring's sides. Their contacts meet the side contacts
    # head on rather than at a corner, so they stop short by the mcon spacing,
    # which is wider than licon.2.
    set layer [mos::layers $device]
    set edge [rule licon.5c]
    set clear [expr {max([rule licon.2], [rule ct.2])}]
    foreach strip $strips {
        lassign $strip sy0 sy1
        rect [dict get $layer tap] $ix0 $sy0 $ix1 $sy1
        rect locali $ix0 $sy0 $ix1 $sy1
        rect metal1 $ix0 $sy0 $ix1 $sy1
        set contact [list [expr {$ix0 + $clear - $edge}] [expr {$sy0 + $edge}] \
                         [expr {$ix1 - $clear + $edge}] [expr {$sy1 - $edge}]]
        rect [dict get $layer tapcontact] {*}$contact
        rect viali {*}$contact
    }

    set ports [mirror::ports [llength $ratio] $cascode $supply $gate_port $split]
    set index [route::riser_ports $risers [lrange $ports 0 end-1] 1]
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    port_label $supply metal1 $ox0 $oy0 $ox1 $iy0 $index

    set pattern [lmap row $grid {join [lmap b $row {format %c [expr {65 + $b}]}] ""}]
    puts "mirror: $model [expr {$w / 1000.0}]/[expr {$l / 1000.0}] um, ratio [join $ratio :],\
        [expr {$cascode ? "cascode, " : ""}][expr {$split ? "reference's cascode gates on VCR, " : ""}]rows [join $pattern { }][expr {[llength $strips] ? " with tap strips between" : ""}]\
        (A is [expr {$gate_port ? "branch 0, gates on G" : "the reference"}])"
    return [dict create model $model w $w l $l rows $rows pattern $pattern \
                ports $ports ring [dict get $ring outer] gate_nets $row_gate_nets]
}
