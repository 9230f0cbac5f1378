namespace eval mos {}

proc mos::layers {device} {
    switch -- $device {
        pfet {
            return {diff mvpdiff contact mvpdiffc tap mvnsubdiff tapcontact mvnsubdiffcont well nwell}
        }
        nfet {
            return {diff mvndiff contact mvndiffc tap mvpsubdiff tapcontact mvpsubdiffcont well {}}
        }
        default {
            error "unknown device '$device' (pfet or nfet)"
        }
    }
}

proc mos::model {device} {
    mos::layers $device
    return "sky130_fd_pr__${device}_g5v0d10v5"
}

# Diffusion beyond the outer gates, and between two gates
proc mos::end_width {} {
    return [expr {max([rule poly.7], [rule licon.11] + [rule licon.1] + [rule licon.5c])}]
}

proc mos::inner_width {} {
    return [expr {[rule licon.1] + 2 * [rule licon.11]}]
}

proc mos::strip_length {ngates l} {
    return [expr {2 * [mos::end_width] + $ngates * $l + ($ngates - 1) * [mos::inner_width]}]
}

# Draw ngates gates of width w and length l from (x0, y0). The poly stops at
# the endcap; the caller extends it to its gate contacts. Every diffusion column
# gets contacts, li, mcon and a metal1 strip. Returns a dict with the x ranges
# of the gates and of the column contacts, and the strip's right end. A reach
# carries the endcaps and the column metal1 that far past the diffusion on
# both sides, for buses wider than a narrow finger.
proc mos::strip {device w l ngates x0 y0 {reach 0}} {
    set layer [mos::layers $device]
    if {$ngates < 1} {
        error "a strip needs at least one gate"
    }
    if {$w < [rule difftap.14]} {
        error "finger width $w nm is below difftap.14"
    }
    if {$l < 500} {
        error "gate length $l nm is below the 5 V minimum of 500 nm"
    }
    set end [mos::end_width]
    set inner [mos::inner_width]
    set cw [rule licon.1]
    set x1 [expr {$x0 + [mos::strip_length $ngates $l]}]
    set y1 [expr {$y0 + $w}]
    rect [dict get $layer diff] $x0 $y0 $x1 $y1

    # gates
    set gates {}
    set gx [expr {$x0 + $end}]
    for {set i 0} {$i < $ngates} {incr i} {
        rect poly $gx [expr {$y0 - [rule poly.8] - $reach}] [expr {$gx + $l}] [expr {$y1 + [rule poly.8] + $reach}]
        lappend gates [list $gx [expr {$gx + $l}]]
        set gx [expr {$gx + $l + $inner}]
    }

    # column contacts, left edge of each contact
    set columns {}
    lappend columns [expr {$x0 + [rule licon.5c]}]
    foreach gate $gates {
        lappend columns [expr {[lindex $gate 1] + [rule licon.11]}]
    }

    set cy0 [expr {$y0 + [rule licon.5c]}]
    set cy1 [expr {$y1 - [rule licon.5c]}]
    set result {}
    foreach cx $columns {
        set cx1 [expr {$cx + $cw}]
        rect [dict get $layer contact] $cx $cy0 $cx1 $cy1
        rect locali $cx [expr {$cy0 - [rule li.5]}] $cx1 [expr {$cy1 + [rule li.5]}]
        rect viali $cx $cy0 $cx1 $cy1
        rect metal1 [expr {$cx - [rule met1.4]}] [expr {$cy0 - [rule met1.5] - $reach}] \
            [expr {$cx1 + [rule met1.4]}] [expr {$cy1 + [rule met1.5] + $reach}]
        lappend result [list $cx $cx1]
    }
    return [dict create gates $gates columns $result x1 $x1 y0 $y0 y1 $y1]
}

# Gate contact bar on a poly rect spanning x0..x1 between y0 and y1, with li,
# mcon and a metal1 strap. Returns the strap's rect.
proc mos::gate_contact {x0 y0 x1 y1} {
    set inset [rule licon.8a]
    set px0 [expr {$x0 + $inset}]
    set px1 [expr {$x1 - $inset}]
    set py0 [expr {$y0 + $inset}]
    set py1 [expr {$y1 - $inset}]
    rect poly $x0 $y0 $x1 $y1
    rect polycont $px0 $py0 $px1 $py1
    rect locali [expr {$px0 - [rule li.5]}] $py0 [expr {$px1 + [rule li.5]}] $py1
    rect viali $px0 $py0 $px1 $py1
    set strap [list [expr {$px0 - [rule met1.5]}] [expr {$py0 - [rule met1.4]}] \
                   [expr {$px1 + [rule met1.5]}] [expr {$py1 + [rule met1.4]}]]
    rect metal1 {*}$strap
    return $strap
}

proc mos::gate_bar_height {} {
    return [expr {[rule licon.1] + 2 * [rule licon.8a]}]
}
