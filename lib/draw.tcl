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

# Via centred on (x, y), at least its drawn size in each direction
proc via_at {layer x y {height 0}} {
    switch -- $layer {
        via1 {set size [via1_size]}
        via2 {set size [via2_size]}
        default {error "no via named $layer"}
    }
    set half [expr {$size / 2}]
    set h [expr {max($height, $size) / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $h}] [expr {$x + $half}] [expr {$y + $h}]

    # via.5a asks for metal1 past the via on two opposite sides, and a strap
    # narrower than the via gives it on none
    if {$layer eq "via1"} {
        set over [expr {[rule via.5a] - [rule via.4a]}]
        rect metal1 [expr {$x - $half}] [expr {$y - $h - $over}] [expr {$x + $half}] [expr {$y + $h + $over}]
    }
}

# Options of a generator call over its defaults, refusing any other key
proc draw_options {defaults arguments} {
    set options [dict merge $defaults $arguments]
    foreach key [dict keys $options] {
        if {$key ni [dict keys $defaults]} {
            error "unknown option $key"
        }
    }
    return $options
}

proc positive_integers {options names} {
    foreach name $names {
        set value [dict get $options -$name]
        if {![string is integer -strict $value] || $value < 1} {
            error "$name must be a positive integer, not '$value'"
        }
    }
}

proc um_to_nm {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what must be a positive number of um, not '$value'"
    }
    set nm [expr {round($value * 1000)}]
    if {$nm % 10} {
        error "$what of $value um is not on the 10 nm grid"
    }
    return $nm
}
