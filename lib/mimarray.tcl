namespace eval mimarray {}

proc mimarray::defaults {} {
    return {
        -w 12.35
        -l 12.35
        -capacitors {C 64}
        -rows 8
        -bottom B
        -dummies 1
    }
}

# Capacitor index of every column of the active array. Every column holds
# rows units of one capacitor, so each capacitor's centroid lies on the
# array's centre line across the rows, and the column order puts it on the
# centre line along them.
proc mimarray::columns {counts rows} {
    set columns {}
    foreach count $counts {
        if {$count % $rows} {
            error "$count units do not fill columns of $rows"
        }
        lappend columns [expr {$count / $rows}]
    }
    return [lindex [mirror::placement $columns 1] 0]
}

# Units a cell is made of, dummies as -1: one list of capacitor indices a row,
# bottom row first, inside a ring of dummies rings deep
proc mimarray::grid {counts rows dummies} {
    set active [mimarray::columns $counts $rows]
    set width [expr {[llength $active] + 2 * $dummies}]
    set grid {}
    for {set r 0} {$r < $rows + 2 * $dummies} {incr r} {
        if {$r < $dummies || $r >= $rows + $dummies} {
            lappend grid [lrepeat $width -1]
        } else {
            lappend grid [concat [lrepeat $dummies -1] $active [lrepeat $dummies -1]]
        }
    }
    return $grid
}

# One bottom plate of metal3 under every unit. Each active column is joined
# by a metal5 strap over its own units to its capacitor's metal5 bus, which
# runs over the outer dummy row: the first capacitor's above the array, the
# second's below it. Every dummy is shorted to the bottom plate through a
# via3 beside its outer edge.
proc mimarray::draw {args} {
    set options [draw_options [mimarray::defaults] $args]
    set w [um_to_nm [dict get $options -w] "unit width"]
    set l [um_to_nm [dict get $options -l] "unit length"]
    set capacitors [dict get $options -capacitors]
    set rows [dict get $options -rows]
    set bottom [dict get $options -bottom]
    set dummies [dict get $options -dummies]
    positive_integers $options {rows dummies}
    foreach size [list $w $l] name {width length} key {-w -l} {
        if {$size < [rule capm.1] || $size > 30000} {
            error "unit $name [dict get $options $key] um is outside the kit's 1 to 30 um"
        }
    }
    if {[llength $capacitors] % 2 || [llength $capacitors] < 2 || [llength $capacitors] > 4} {
        error "capacitors are one or two pairs of name and unit count, not '$capacitors'"
    }
    set names {}
    set counts {}
    foreach {name count} $capacitors {
        if {![regexp {^[A-Z][A-Z0-9]*$} $name] || $name in [list $bottom VSS] || $name in $names} {
            error "capacitor '$name' needs an upper-case name of its own"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "capacitor $name needs a positive unit count, not '$count'"
        }
        lappend names $name
        lappend counts $count
    }
    if {![regexp {^[A-Z][A-Z0-9]*$} $bottom] || $bottom eq "VSS"} {
        error "bottom plate '$bottom' needs an upper-case net name other than VSS"
    }

    set grid [mimarray::grid $counts $rows $dummies]
    set gap [rule capm.2a]
    set pitch_x [expr {$w + $gap}]
    set pitch_y [expr {$l + $gap}]
    set columns [llength [lindex $grid 0]]
    set height [llength $grid]
    set right [expr {$columns * $pitch_x - $gap}]
    set top [expr {$height * $pitch_y - $gap}]

    # Contacts and top metal inside each unit
    set contact_inset [expr {[rule capm.4] + [rule via3.4]}]
    set metal4_inset [expr {$contact_inset - 5}]
    set via3_size [expr {[rule via3.1] + 2 * [rule via3.4]}]
    set via3_space [expr {[rule capm.5] - [rule via3.4]}]
    set margin [expr {$via3_space + $via3_size + 500}]

    # BOTTOM PLATE
    rect metal3 [expr {-$margin}] [expr {-$margin}] [expr {$right + $margin}] [expr {$top + $margin}]

    # UNITS
    for {set r 0} {$r < $height} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x0 [expr {$c * $pitch_x}]
            set y0 [expr {$r * $pitch_y}]
            set x1 [expr {$x0 + $w}]
            set y1 [expr {$y0 + $l}]
            rect mimcap $x0 $y0 $x1 $y1
            rect mimcc [expr {$x0 + $contact_inset}] [expr {$y0 + $contact_inset}] \
                [expr {$x1 - $contact_inset}] [expr {$y1 - $contact_inset}]
            rect metal4 [expr {$x0 + $metal4_inset}] [expr {$y0 + $metal4_inset}] \
                [expr {$x1 - $metal4_inset}] [expr {$y1 - $metal4_inset}]
            if {[lindex $grid $r $c] >= 0} continue

            # Dummy tie on the outer side, top and bottom rows first
            if {$r < $dummies} {
                set side below
            } elseif {$r >= $height - $dummies} {
                set side above
            } elseif {$c < $dummies} {
                set side left
            } else {
                set side right
            }
            set near [expr {$via3_space}]
            set far [expr {$via3_space + $via3_size}]
            switch -- $side {
                below {set via [list [expr {$x0 + $contact_inset}] [expr {$y0 - $far}] [expr {$x1 - $contact_inset}] [expr {$y0 - $near}]]}
                above {set via [list [expr {$x0 + $contact_inset}] [expr {$y1 + $near}] [expr {$x1 - $contact_inset}] [expr {$y1 + $far}]]}
                left  {set via [list [expr {$x0 - $far}] [expr {$y0 + $contact_inset}] [expr {$x0 - $near}] [expr {$y1 - $contact_inset}]]}
                right {set via [list [expr {$x1 + $near}] [expr {$y0 + $contact_inset}] [expr {$x1 + $far}] [expr {$y1 - $contact_inset}]]}
            }
            lassign $via vx0 vy0 vx1 vy1
            rect via3 {*}$via
            rect metal4 [expr {min($vx0 - 10, $x0 + $metal4_inset)}] [expr {min($vy0 - 10, $y0 + $metal4_inset)}] \
                [expr {max($vx1 + 10, $x1 - $metal4_inset)}] [expr {max($vy1 + 10, $y1 - $metal4_inset)}]
        }
    }

    # COLUMN STRAPS AND BUSES
    set strap 3000
    set via4_inset [expr {[rule met5.3] - [rule via4.4]}]
    set active [mimarray::columns $counts $rows]
    set first_row $dummies
    set last_row [expr {$height - $dummies - 1}]
    set bus_rows [list [expr {$height - 1}] 0]
    set buses {}
    set span_x0 [expr {$dummies * $pitch_x + ($w - $strap) / 2}]
    set span_x1 [expr {($dummies + [llength $active] - 1) * $pitch_x + ($w + $strap) / 2}]
    for {set k 0} {$k < [llength $names]} {incr k} {
        set name [lindex $names $k]
        set bus_row [lindex $bus_rows $k]
        set by0 [expr {$bus_row * $pitch_y + ($l - $strap) / 2}]
        set by1 [expr {$by0 + $strap}]
        rect metal5 $span_x0 $by0 $span_x1 $by1
        dict set buses $name [list $span_x0 $by0 $span_x1 $by1]
        for {set a 0} {$a < [llength $active]} {incr a} {
            if {[lindex $active $a] != $k} continue
            set c [expr {$dummies + $a}]
            set sx0 [expr {$c * $pitch_x + ($w - $strap) / 2}]
            set sx1 [expr {$sx0 + $strap}]
            set low [expr {$first_row * $pitch_y + $metal4_inset}]
            set high [expr {$last_row * $pitch_y + $l - $metal4_inset}]
            rect metal5 $sx0 [expr {min($low, $by0)}] $sx1 [expr {max($high, $by1)}]
            for {set r $first_row} {$r <= $last_row} {incr r} {
                set y0 [expr {$r * $pitch_y + $metal4_inset + 100}]
                set y1 [expr {$r * $pitch_y + $l - $metal4_inset - 100}]
                rect via4 [expr {$sx0 + $via4_inset}] $y0 [expr {$sx1 - $via4_inset}] $y1
            }
        }
    }

    # Guard ring, which ties the substrate under the plate
    set ring [guardring::draw ptap]
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1

    # PORTS
    set index 1
    foreach name $names {
        port_label $name metal5 {*}[dict get $buses $name] $index
        incr index
    }
    port_label $bottom metal3 [expr {-$margin}] [expr {-$margin}] [expr {-$margin + 500}] [expr {$top + $margin}] $index
    incr index
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    port_label VSS metal1 $ox0 $oy0 $ox1 $iy0 $index

    set pattern [join [lmap k $active {format %c [expr {65 + $k}]}] ""]
    puts "mimarray: cap_mim_m3_1 [expr {$w / 1000.0}] x [expr {$l / 1000.0}] um units,\
        [join [lmap name $names count $counts {format "%s %d" $name $count}] {, }] units,\
        columns $pattern of $rows, in a ring of dummies $dummies deep ([llength [concat {*}$grid]] units in all)"
    return [dict create w $w l $l columns $pattern ports [concat $names [list $bottom VSS]] \
                ring [dict get $ring outer]]
}
