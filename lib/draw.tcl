# Every rect widens the cell's extent, which the guard ring reads
set ::extent {}

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rect ($x1 $y1 $x2 $y2)"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5} {
            error "$layer rect ($x1 $y1 $x2 $y2) is off the 5 nm grid"
        }
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    extend_extent $x1 $y1 $x2 $y2
}

proc extend_extent {x1 y1 x2 y2} {
    if {$::extent eq {}} {
        set ::extent [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $::extent a b c d
    set ::extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                      [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0 0 0 0 c $layer
    port make $index
}

# Via stacks, centred on (x, y)
proc via1_at {x y {height 0}} {
    set half [expr {[via1_size] / 2}]
    if {$height < [via1_size]} {
        set height [via1_size]
    }
    set h [expr {$height / 2}]
    rect via1 [expr {$x - $half}] [expr {$y - $h}] [expr {$x + $half}] [expr {$y + $h}]

    # via.5a asks for metal1 past the via on two opposite sides, and a strap
    # narrower than the via gives it on none
    set over [expr {[rule via.5a] - [rule via.4a]}]
    rect metal1 [expr {$x - $half}] [expr {$y - $h - $over}] [expr {$x + $half}] [expr {$y + $h + $over}]
}

proc via2_at {x y {height 0}} {
    set half [expr {[via2_size] / 2}]
    if {$height < [via2_size]} {
        set height [via2_size]
    }
    set h [expr {$height / 2}]
    rect via2 [expr {$x - $half}] [expr {$y - $h}] [expr {$x + $half}] [expr {$y + $h}]
}
