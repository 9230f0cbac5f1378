namespace eval route {}

# Width of each of count metal2 buses laid side by side over a diffusion of
# width w, on the 10 nm grid and at most 3 um
proc route::bus_width {w count} {
    set space [rule met2.3b]
    set width [expr {10 * (($w - ($count - 1) * $space) / $count / 10)}]
    if {$width < [via1_size]} {
        error "finger width [expr {$w / 1000.0}] um leaves $width nm for each of $count metal2 buses"
    }
    return [expr {min($width, 3000)}]
}

# Least height of count stacked metal2 buses. The riser's via2 is wider than
# a via1, and a bus narrower than it breaks via2.4a.
proc route::stack_height {count} {
    set width [expr {max([via1_size], [via2_size])}]
    return [expr {$count * $width + ($count - 1) * [rule met2.3b]}]
}

# Metal2 buses across a row of diffusion from y0 to y0 + w, one for each net
# of order and stacked in that order, with a via1 on every column of the net.
# A wide net, if given, takes what the others leave at 0.5 um each. Columns
# are {{x0 x1} net}. Returns a dict from net to the bus's {y0 y1}.
proc route::buses {columns order y0 w {wide ""}} {
    set count [llength $order]
    set width [route::bus_width $w $count]
    set space [rule met2.3b]
    set widths [lrepeat $count $width]
    if {$wide ne ""} {
        set index [lsearch -exact $order $wide]
        if {$index < 0} {
            error "wide bus $wide is not among the buses ($order)"
        }
        set narrow [expr {min($width, 500)}]
        set widths [lrepeat $count $narrow]
        lset widths $index [expr {10 * (($w - ($count - 1) * ($narrow + $space)) / 10)}]
    }
    set first [lindex $columns 0 0 0]
    set last [lindex $columns end 0 1]
    set height [expr {[tcl::mathop::+ {*}$widths] + ($count - 1) * $space}]
    set by [expr {5 * (($y0 + ($w - $height) / 2) / 5)}]
    set buses {}
    foreach net $order width $widths {
        set top [expr {$by + $width}]
        rect metal2 [expr {$first - 200}] $by [expr {$last + 200}] $top
        foreach column $columns {
            lassign $column range cnet
            if {$cnet eq $net} {
                set cx [expr {([lindex $range 0] + [lindex $range 1]) / 2}]
                via_at via1 $cx [expr {($by + $top) / 2}] $width
            }
        }
        dict set buses $net [list $by $top]
        set by [expr {$top + $space}]
    }
    return $buses
}

# Metal3 risers from bottom to top, one for each net, centred as a group on
# mid. Each riser takes a via2 to its own bus in every row and a via1, metal2
# pad and via2 to its own gate strap in every row. Buses and straps are one
# dict a row, from net to the bus's {y0 y1} or the strap's rect. Returns a
# dict from net to the riser's rect.
proc route::risers {nets mid bottom top buses straps} {
    set width 400
    set half [expr {$width / 2}]
    set pitch [expr {$width + [rule met3.2]}]
    set rx [expr {$mid - ([llength $nets] - 1) * $pitch / 2}]
    set risers {}
    foreach net $nets {
        rect metal3 [expr {$rx - $half}] $bottom [expr {$rx + $half}] $top
        dict set risers $net [list [expr {$rx - $half}] $bottom [expr {$rx + $half}] $top]
        foreach row_buses $buses row_straps $straps {
            if {[dict exists $row_buses $net]} {
                lassign [dict get $row_buses $net] y0 y1
                via_at via2 $rx [expr {($y0 + $y1) / 2}] [expr {$y1 - $y0}]
            }
            if {[dict exists $row_straps $net]} {
                lassign [dict get $row_straps $net] sx0 sy0 sx1 sy1
                set cy [expr {5 * (($sy0 + $sy1) / 10)}]
                set reach [expr {[via1_size] / 2 + [rule met1.5]}]
                rect metal1 [expr {min($sx0, $rx - $reach)}] $sy0 [expr {max($sx1, $rx + $reach)}] $sy1
                via_at via1 $rx $cy
                set pad [expr {[via2_size] / 2 + 45}]
                rect metal2 [expr {$rx - $pad}] [expr {$cy - [via2_size] / 2}] \
                    [expr {$rx + $pad}] [expr {$cy + [via2_size] / 2}]
                via_at via2 $rx $cy
            }
        }
        set rx [expr {$rx + $pitch}]
    }
    return $risers
}

# Port labels at the middle of the named risers, numbered from index.
# Returns the next free index.
proc route::riser_ports {risers ports index} {
    foreach net $ports {
        lassign [dict get $risers $net] px0 py0 px1 py1
        set py [expr {5 * (($py0 + $py1) / 10)}]
        set half [expr {($px1 - $px0) / 2}]
        port_label $net metal3 $px0 [expr {$py - $half}] $px1 [expr {$py + $half}] $index
        incr index
    }
    return $index
}
