namespace eval ccpair {}

proc ccpair::defaults {} {
    return {
        -device pfet
        -w 10
        -l 2
        -fingers 4
        -rows 1
        -dummies 1
        -pattern {ABBA}
        -source split
    }
}

proc ccpair::nets {device source} {
    set supply [expr {$device eq "pfet" ? "VDD" : "VSS"}]
    if {$source eq "split"} {
        set s [dict create A SA B SB]
    } elseif {$source eq "common"} {
        set s [dict create A S B S]
    } else {
        error "source must be split or common, not '$source'"
    }
    return [dict create supply $supply \
                A [dict create gate GA drain DA source [dict get $s A]] \
                B [dict create gate GB drain DB source [dict get $s B]]]
}

# Row patterns tiled to the row's unit count
proc ccpair::row_units {pattern rows units} {
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set letters [split [lindex $pattern [expr {$r % [llength $pattern]}]] ""]
        if {[llength $letters] == 0} {
            error "empty row pattern"
        }
        foreach letter $letters {
            if {$letter ni {A B}} {
                error "pattern letter '$letter' is neither A nor B"
            }
        }
        set row {}
        for {set i 0} {$i < $units} {incr i} {
            lappend row [lindex $letters [expr {$i % [llength $letters]}]]
        }
        lappend result $row
    }
    return $result
}

# A pattern letter stands for one unit of two fingers that share their drain
# (source, gate, drain, gate, source), so each side has as many fingers facing
# left as right. Neighbouring units share a source diffusion only when they
# carry the same source net, otherwise the strip breaks at difftap.15a.
proc ccpair::draw {args} {
    set options [draw_options [ccpair::defaults] $args]
    set device [dict get $options -device]
    set model [mos::model $device]
    set w [um_to_nm [dict get $options -w] "finger width"]
    set l [um_to_nm [dict get $options -l] "gate length"]
    set fingers [dict get $options -fingers]
    set rows [dict get $options -rows]
    set dummies [dict get $options -dummies]
    positive_integers $options {fingers rows dummies}
    if {$fingers % (2 * $rows)} {
        error "$fingers fingers a side do not fill $rows rows of two-finger units"
    }
    set units [expr {$fingers / (2 * $rows)}]
    set nets [ccpair::nets $device [dict get $options -source]]
    set supply [dict get $nets supply]
    set layout [ccpair::row_units [dict get $options -pattern] $rows [expr {2 * $units}]]
    foreach side {A B} {
        set count 0
        foreach row $layout {
            incr count [llength [lsearch -all $row $side]]
        }
        if {$count != $fingers / 2} {
            error "the pattern gives side $side [expr {2 * $count}] fingers, not $fingers"
        }
    }

    set end [mos::end_width]
    set inner [mos::inner_width]
    set break [rule difftap.15a]
    set bar [mos::gate_bar_height]

    # Source/drain buses: metal2 across the row, over the diffusion
    set bus_nets [expr {[dict get $options -source] eq "split"
        ? [list SA DA DB SB] : [list DA S DB]}]

    # A finger narrower than its buses has its column metal1 and endcaps
    # carried past the diffusion by reach, and the gate bars move out with them
    set reach [expr {max(0, [grid [expr {([route::stack_height [llength $bus_nets]] - $w + 1) / 2}]])}]
    set span [expr {$w + 2 * $reach}]
    set bar_gap [expr {$reach + [rule poly.8] + [rule poly.2]}]
    set row_pitch [expr {$w + 2 * ($bar_gap + $bar) + [rule poly.2]}]

    set dummy_columns {}
    set straps {}
    set buses {}
    set gate_straps {}
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$r * $row_pitch}]
        set y1 [expr {$y0 + $w}]
        set row [lindex $layout $r]

        # Split the row into strips: dummies, runs of units sharing a source, dummies
        set strips {}
        lappend strips [list dummy $dummies]
        set run {}
        foreach side $row {
            if {[llength $run] && [dict get $nets [lindex $run end] source] ne [dict get $nets $side source]} {
                lappend strips [list units $run]
                set run {}
            }
            lappend run $side
        }
        lappend strips [list units $run]
        lappend strips [list dummy $dummies]

        set x 0
        set columns {}
        set fingers_drawn {}
        foreach strip $strips {
            lassign $strip kind content
            if {$kind eq "dummy"} {
                set geometry [mos::strip $device $w $l $content $x $y0 $reach]
                foreach column [dict get $geometry columns] {
                    lappend dummy_columns $column
                }
                foreach gate [dict get $geometry gates] {
                    lassign $gate gx0 gx1
                    rect poly $gx0 $y1 $gx1 [expr {$y1 + $bar_gap}]
                    lappend straps [mos::gate_contact $gx0 [expr {$y1 + $bar_gap}] $gx1 [expr {$y1 + $bar_gap + $bar}]]
                }
            } else {
                set geometry [mos::strip $device $w $l [expr {2 * [llength $content]}] $x $y0 $reach]
                set column_nets {}
                foreach side $content {
                    lappend column_nets [dict get $nets $side source] [dict get $nets $side drain]
                    lappend fingers_drawn $side $side
                }
                lappend column_nets [dict get $nets [lindex $content end] source]
                foreach column [dict get $geometry columns] net $column_nets {
                    lappend columns [list $column $net]
                }
                set side_index 0
                foreach gate [dict get $geometry gates] {
                    lappend gate_x($r) [list [lindex $content [expr {$side_index / 2}]] $gate]
                    incr side_index
                }
            }
            set x [expr {[dict get $geometry x1] + $break}]
        }

        # Gate bars: side A above the row, side B below
        foreach side {A B} {
            set xs {}
            foreach entry $gate_x($r) {
                lassign $entry s gate
                if {$s ne $side} continue
                lappend xs {*}$gate
                if {$side eq "A"} {
                    rect poly [lindex $gate 0] $y1 [lindex $gate 1] [expr {$y1 + $bar_gap}]
                } else {
                    rect poly [lindex $gate 0] [expr {$y0 - $bar_gap}] [lindex $gate 1] $y0
                }
            }
            set bx0 [tcl::mathfunc::min {*}$xs]
            set bx1 [tcl::mathfunc::max {*}$xs]
            if {$side eq "A"} {
                set strap [mos::gate_contact $bx0 [expr {$y1 + $bar_gap}] $bx1 [expr {$y1 + $bar_gap + $bar}]]
            } else {
                set strap [mos::gate_contact $bx0 [expr {$y0 - $bar_gap - $bar}] $bx1 [expr {$y0 - $bar_gap}]]
            }
            dict set gate_strap($r) [dict get $nets $side gate] $strap
        }

        # Metal2 buses, in the same order on every row. With the ports at the
        # middle of the risers, side A's buses then lie as far from its port as
        # side B's, and the riser resistance adds no offset.
        lappend buses [route::buses $columns $bus_nets [expr {$y0 - $reach}] $span]
        lappend gate_straps $gate_strap($r)
    }

    # Metal3 risers for every port, mirrored about the array's middle
    set mid [expr {([lindex $::extent 0] + [lindex $::extent 2]) / 2}]
    set mid [expr {5 * ($mid / 5)}]
    set riser_nets [expr {[dict get $options -source] eq "split"
        ? [list GA DA SA SB DB GB] : [list GA DA S DB GB]}]
    set bottom [expr {-$bar_gap - $bar}]
    set top [expr {($rows - 1) * $row_pitch + $w + $bar_gap + $bar}]
    set risers [route::risers $riser_nets $mid $bottom $top $buses $gate_straps]

    # Dummy gate straps join their own columns
    foreach strap $straps {
        lassign $strap sx0 sy0 sx1 sy1
        set left $sx0
        set right $sx1
        foreach column $dummy_columns {
            lassign $column cx0 cx1
            if {$cx1 + 400 >= $sx0 && $cx0 - 400 <= $sx1} {
                set left [expr {min($left, $cx0 - [rule met1.4])}]
                set right [expr {max($right, $cx1 + [rule met1.4])}]
            }
        }
        rect metal1 $left $sy0 $right $sy1
    }

    # Guard ring, then dummies tied to it
    set ring [guardring::draw [expr {$device eq "pfet" ? "ntap" : "ptap"}]]
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    foreach column $dummy_columns {
        lassign $column cx0 cx1
        rect metal1 [expr {$cx0 - [rule met1.4]}] $iy0 [expr {$cx1 + [rule met1.4]}] $iy1
    }

    # Ports, at the middle of each riser
    set ports [list DA DB GA GB {*}[expr {[dict get $options -source] eq "split" ? [list SA SB] : [list S]}]]
    set index [route::riser_ports $risers $ports 1]
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    port_label $supply metal1 $ox0 $oy0 $ox1 $iy0 $index

    return [dict create model $model w $w l $l fingers $fingers rows $rows \
                ring [dict get $ring outer] layout $layout]
}
