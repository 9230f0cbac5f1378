namespace eval guardring {}

proc guardring::width {} {
    return [expr {[rule licon.1] + 2 * [rule licon.5c]}]
}

proc guardring::gap {} {
    return [grid [expr {max([rule difftap.15b], [rule difftap.3], [rule li.3], [rule met1.3b])}]]
}

# Closed ring of ntap or ptap around the extent, on tap, li and metal1. An
# ntap ring also draws the n-well that holds it and the devices inside.
proc guardring::draw {kind} {
    switch -- $kind {
        ntap {set tap mvnsubdiff; set contact mvnsubdiffcont}
        ptap {set tap mvpsubdiff; set contact mvpsubdiffcont}
        default {error "unknown ring kind '$kind' (ntap or ptap)"}
    }
    if {$::extent eq {}} {
        error "nothing drawn for the ring to enclose"
    }
    set width [guardring::width]
    set gap [guardring::gap]
    lassign $::extent ex0 ey0 ex1 ey1
    set x0 [expr {$ex0 - $gap - $width}]
    set y0 [expr {$ey0 - $gap - $width}]
    set x1 [expr {$ex1 + $gap + $width}]
    set y1 [expr {$ey1 + $gap + $width}]
    set ix0 [expr {$x0 + $width}]
    set iy0 [expr {$y0 + $width}]
    set ix1 [expr {$x1 - $width}]
    set iy1 [expr {$y1 - $width}]

    # tap, li and metal1 sides
    set sides [list \
        bottom [list $x0 $y0 $x1 $iy0] \
        top    [list $x0 $iy1 $x1 $y1] \
        left   [list $x0 $y0 $ix0 $y1] \
        right  [list $ix1 $y0 $x1 $y1]]
    foreach {side box} $sides {
        rect $tap {*}$box
        rect locali {*}$box
        rect metal1 {*}$box
    }

    # Contact bars stop short of the corners, so that the bars of two sides
    # keep licon.2 apart and never overlap.
    set edge [rule licon.5c]
    set clear [expr {$width + [rule licon.2] - $edge}]
    set bars [list \
        [list [expr {$x0 + $clear}] [expr {$y0 + $edge}] [expr {$x1 - $clear}] [expr {$iy0 - $edge}]] \
        [list [expr {$x0 + $clear}] [expr {$iy1 + $edge}] [expr {$x1 - $clear}] [expr {$y1 - $edge}]] \
        [list [expr {$x0 + $edge}] [expr {$y0 + $clear}] [expr {$ix0 - $edge}] [expr {$y1 - $clear}]] \
        [list [expr {$ix1 + $edge}] [expr {$y0 + $clear}] [expr {$x1 - $edge}] [expr {$y1 - $clear}]]]
    foreach bar $bars {
        rect $contact {*}$bar
        rect viali {*}$bar
    }

    if {$kind eq "ntap"} {
        set margin [rule difftap.19]
        rect nwell [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    return [dict create outer [list $x0 $y0 $x1 $y1] inner [list $ix0 $iy0 $ix1 $iy1]]
}
