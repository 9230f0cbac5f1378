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
