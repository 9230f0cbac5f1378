namespace eval resarray {}

proc resarray::defaults {} {
    return {
        -w 2.85
        -l 33.8
        -resistors {{A B}}
        -series 1
        -parallel 1
        -dummies 1
    }
}

# The kit's res_high_po widths. Magic extracts any other width as the
# scalable model, which the foundry does not offer.
proc resarray::widths {} {
    return {350 690 1410 2850 5730}
}

# Length of the contact head at each end of a unit, licon.1c plus li.5 on
# both sides, and the drawn body, which Magic extracts 0.16 um longer
proc resarray::head_length {} {
    return [expr {[rule licon.1c] + 2 * [rule li.5]}]
}

proc resarray::body_length {l} {
    return [expr {$l - 160}]
}

# End nets of every unit of one resistor, its units listed left to right. The
# units form series segments of parallel units, taken in that order, and the
# chain turns at each segment, so that every joint lies at one end of the row.
# Returns a list of {bottom top} nets, one for each unit.
proc resarray::chain {units terminals series parallel prefix} {
    if {[llength $units] != $series * $parallel} {
        error "[llength $units] units do not make $series in series times $parallel in parallel"
    }
    lassign $terminals first second
    set nodes [list $first]
    for {set s 1} {$s < $series} {incr s} {
        lappend nodes ${prefix}_$s
    }
    lappend nodes $second
    set ends {}
    for {set s 0} {$s < $series} {incr s} {
        set near [lindex $nodes $s]
        set far [lindex $nodes [expr {$s + 1}]]
        for {set p 0} {$p < $parallel} {incr p} {
            lappend ends [expr {$s % 2 ? [list $far $near] : [list $near $far]}]
        }
    }
    return $ends
}

# Tracks for nets spanning x ranges along one end, nearest first. A net takes
# the first track whose last span ends at least space before its own.
# Spans are a dict from net to {x0 x1}. Returns a dict from net to track.
proc resarray::tracks {spans space} {
    set order [lsort -integer -index 1 [lsort -index 0 \
        [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]]
    set ends {}
    set tracks {}
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] x0 x1
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $space <= $x0} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x1
        } else {
            lset ends $chosen $x1
        }
        dict set tracks $net $chosen
    }
    return $tracks
}

# Resistor index of every unit in the row, dummies as -1
proc resarray::row {count units dummies} {
    set placement [lindex [mirror::placement [lrepeat $count $units] 1] 0]
    return [concat [lrepeat $dummies -1] $placement [lrepeat $dummies -1]]
}

proc resarray::draw {args} {
    set options [draw_options [resarray::defaults] $args]
    set w [um_to_nm [dict get $options -w] "unit width"]
    set l [um_to_nm [dict get $options -l] "unit length"]
    set resistors [dict get $options -resistors]
    set series [dict get $options -series]
    set parallel [dict get $options -parallel]
    set dummies [dict get $options -dummies]
    positive_integers $options {series parallel dummies}
    if {$w ni [resarray::widths]} {
        error "unit width [dict get $options -w] um is not one of the kit's res_high_po widths\
            ([join [lmap value [resarray::widths] {expr {$value / 1000.0}}] {, }] um)"
    }
    if {[resarray::body_length $l] < [rule licon.1c]} {
        error "unit length [dict get $options -l] um leaves a body shorter than its contact"
    }
    if {[llength $resistors] < 1} {
        error "an array needs at least one resistor"
    }
    set names {}
    foreach terminals $resistors {
        if {[llength $terminals] != 2 || [lindex $terminals 0] eq [lindex $terminals 1]} {
            error "a resistor is a pair of two different terminal nets, not '$terminals'"
        }
        foreach net $terminals {
            if {$net eq "VSS" || ![regexp {^[A-Z][A-Z0-9]*$} $net]} {
                error "terminal '$net' must be an upper-case net name other than VSS"
            }
        }
        lappend names [join $terminals -]
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "two resistors join the same terminals ($resistors)"
    }

    set row [resarray::row [llength $resistors] [expr {$series * $parallel}] $dummies]
    set space [rule poly.9]
    set pitch [expr {$w + $space}]
    set body [resarray::body_length $l]
    set head [resarray::head_length]

    # END NETS
    set count [llength $row]
    set members {}
    for {set index 0} {$index < $count} {incr index} {
        set r [lindex $row $index]
        if {$r >= 0} {
            dict lappend members $r $index
        }
    }
    set ends [lrepeat $count {VSS VSS}]
    dict for {r units} $members {
        set chain [resarray::chain $units [lindex $resistors $r] $series $parallel N$r]
        foreach unit $units pair $chain {
            lset ends $unit $pair
        }
    }
    foreach side {0 1} {
        set spans($side) {}
        for {set index 0} {$index < $count} {incr index} {
            set net [lindex $ends $index $side]
            if {$net eq "VSS"} continue
            set x0 [expr {$index * $pitch}]
            set x1 [expr {$x0 + $w}]
            if {[dict exists $spans($side) $net]} {
                lassign [dict get $spans($side) $net] a b
                set x0 [expr {min($a, $x0)}]
                set x1 [expr {max($b, $x1)}]
            }
            dict set spans($side) $net [list $x0 $x1]
        }
    }
    foreach net [dict keys $spans(0)] {
        if {[dict exists $spans(1) $net]} {
            error "net $net ends at both ends of the row; give one resistor its terminals the other way round"
        }
    }

    # UNITS
    set bottom_edge [expr {-$head}]
    set top_edge [expr {$body + $head}]
    set inset 100
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$index * $pitch}]
        set x1 [expr {$x0 + $w}]
        rect xhrpoly $x0 0 $x1 $body
        foreach {y0 y1} [list $bottom_edge 0 $body $top_edge] {
            rect xpc $x0 $y0 $x1 $y1
            rect locali $x0 $y0 $x1 $y1
            rect viali [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
            rect metal1 $x0 $y0 $x1 $y1
        }
    }

    # TRACKS
    set track_width 1000
    set track_space 300
    set reach(0) $bottom_edge
    set reach(1) $top_edge
    set track_rects {}
    foreach side {0 1} sign {-1 1} edge [list $bottom_edge $top_edge] {
        set assigned [resarray::tracks $spans($side) $space]
        dict for {net track} $assigned {
            set near [expr {$edge + $sign * ($track_space + $track * ($track_width + $track_space))}]
            set far [expr {$near + $sign * $track_width}]
            set y0 [expr {min($near, $far)}]
            set y1 [expr {max($near, $far)}]
            lassign [dict get $spans($side) $net] x0 x1
            rect metal2 $x0 $y0 $x1 $y1
            dict set track_rects $net [list $x0 $y0 $x1 $y1]
            set reach($side) [expr {$sign < 0 ? min($reach($side), $y0) : max($reach($side), $y1)}]
            for {set index 0} {$index < $count} {incr index} {
                if {[lindex $ends $index $side] ne $net} continue
                set ux0 [expr {$index * $pitch}]
                rect via1 [expr {$ux0 + $inset}] [expr {$y0 + $inset}] [expr {$ux0 + $w - $inset}] [expr {$y1 - $inset}]
            }
        }
    }

    # Stubs from every unit's head across the tracks of its end
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$index * $pitch}]
        set x1 [expr {$x0 + $w}]
        if {$reach(0) < $bottom_edge} {
            rect metal1 $x0 $reach(0) $x1 $bottom_edge
        }
        if {$reach(1) > $top_edge} {
            rect metal1 $x0 $top_edge $x1 $reach(1)
        }
    }

    # Guard ring at poly.9 from the outer units, with the dummies tied to it
    set last [expr {($count - 1) * $pitch + $w}]
    extend_extent [expr {-$space}] $reach(0) [expr {$last + $space}] $reach(1)
    set ring [guardring::draw ptap]
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $row $index] >= 0} continue
        set x0 [expr {$index * $pitch}]
        rect metal1 $x0 $iy0 [expr {$x0 + $w}] $reach(0)
        rect metal1 $x0 $reach(1) [expr {$x0 + $w}] $iy1
    }

    # PORTS
    set ports {}
    foreach terminals $resistors {
        foreach net $terminals {
            if {$net ni $ports} {
                lappend ports $net
            }
        }
    }
    set index 1
    foreach net $ports {
        port_label $net metal2 {*}[dict get $track_rects $net] $index
        incr index
    }
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    port_label VSS metal1 $ox0 $oy0 $ox1 $iy0 $index
    lappend ports VSS

    # Each resistor's centroid from the array centre, in nm
    set centre [expr {$last / 2.0}]
    set offsets {}
    dict for {r units} $members {
        set sum 0.0
        foreach unit $units {
            set sum [expr {$sum + $unit * $pitch + $w / 2.0 - $centre}]
        }
        lappend offsets [format "%s %.1f" [lindex $names $r] [expr {$sum / [llength $units]}]]
    }
    set pattern [join [lmap r $row {expr {$r < 0 ? "D" : [format %c [expr {65 + $r}]]}}] ""]
    puts "resarray: res_high_po [expr {$w / 1000.0}]/[expr {$l / 1000.0}] um units,\
        resistors [join $names {, }], each $series in series times $parallel in parallel,\
        row $pattern (D a dummy), centroid offsets [join $offsets {, }] nm"
    return [dict create w $w l $l row $pattern ports $ports ring [dict get $ring outer]]
}
