namespace eval holdswitch {}

proc holdswitch::defaults {} {
    return {
        -w 2
        -l 0.5
        -fingers 2
    }
}

# A pfet_g5v0d10v5 whose held node H is the one diffusion between its two
# gates, as narrow as its contact allows, so that it leaks and injects as
# little as it can. The driven side D is the two outer diffusions.
proc holdswitch::draw {args} {
    set options [draw_options [holdswitch::defaults] $args]
    set w [um_to_nm [dict get $options -w] "finger width"]
    set l [um_to_nm [dict get $options -l] "gate length"]
    set fingers [dict get $options -fingers]
    if {$fingers ne "2"} {
        error "the held node is the one diffusion between two gates, so fingers must be 2, not '$fingers'"
    }

    set geometry [mos::strip pfet $w $l 2 0 0]
    lassign [dict get $geometry columns] left held right
    lassign [dict get $geometry gates] first second

    # Gate bar above both gates
    set bar_gap [expr {[rule poly.8] + [rule poly.2]}]
    set bar [mos::gate_bar_height]
    foreach gate [list $first $second] {
        lassign $gate gx0 gx1
        rect poly $gx0 $w $gx1 [expr {$w + $bar_gap}]
    }
    set gate_strap [mos::gate_contact [lindex $first 0] [expr {$w + $bar_gap}] \
                        [lindex $second 1] [expr {$w + $bar_gap + $bar}]]

    # Driven side: both outer columns joined below the strip
    set strap_top [expr {-[rule met1.2] - 60}]
    set strap_bottom [expr {$strap_top - [rule met1.3b]}]
    set x0 [expr {[lindex $left 0] - [rule met1.4]}]
    set x1 [expr {[lindex $right 1] + [rule met1.4]}]
    foreach column [list $left $right] {
        lassign $column cx0 cx1
        rect metal1 [expr {$cx0 - [rule met1.4]}] $strap_bottom [expr {$cx1 + [rule met1.4]}] [rule licon.5c]
    }
    rect metal1 $x0 $strap_bottom $x1 $strap_top

    # Held node, as Magic counts it: the diffusion between the gates, with the
    # gate edges in its perimeter
    set width [expr {[lindex $second 0] - [lindex $first 1]}]
    set area [expr {$width * $w}]
    set perimeter [expr {2 * ($width + $w)}]
    puts [format "holdswitch: held node H diffusion %g x %g um, area %g um2, perimeter %g um" \
              [expr {$width / 1000.0}] [expr {$w / 1000.0}] [expr {$area / 1e6}] [expr {$perimeter / 1000.0}]]

    set ring [guardring::draw ntap]
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1

    lassign $held hx0 hx1
    port_label D metal1 $x0 $strap_bottom $x1 $strap_top 1
    port_label H metal1 [expr {$hx0 - [rule met1.4]}] [rule licon.5c] [expr {$hx1 + [rule met1.4]}] [expr {$w - [rule licon.5c]}] 2
    port_label G metal1 {*}$gate_strap 3
    port_label VDD metal1 $ox0 $oy0 $ox1 $iy0 4

    return [dict create model [mos::model pfet] w $w l $l area $area perimeter $perimeter \
                ring [dict get $ring outer]]
}
