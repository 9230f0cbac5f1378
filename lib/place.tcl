namespace eval place {
    variable library build/layout
    variable instances {}  ;# instance to {cell bbox ports}
    variable metals {metal1 metal2 metal3 metal4 metal5}
    variable riser_layers {metal3 via2 via3}
}

# PORTS OF A PRIMITIVE
# Each labelled port of a built cell as {layer x1 y1 x2 y2} in nm. A metal3
# label sits on a riser, whose whole height is read from the metal3 and via
# tiles above and below the label. Other labels cover their own shape.
proc place::read_ports {cell} {
    variable library
    variable riser_layers
    set path [file join $library $cell.mag]
    if {![file readable $path]} {
        error "no built layout $path for cell $cell"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set unit 10
    set section ""
    set rects {}
    set labels {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            magscale {
                lassign $words - num den
                set unit [expr {10 * $num / $den}]
            }
            << {
                set section [lindex $words 1]
            }
            rect {
                if {$section in $riser_layers} {
                    lappend rects [lrange $words 1 4]
                }
            }
            flabel - rlabel {
                lappend labels [lindex $words 1] [lrange $words 2 5] [lindex $words end]
            }
        }
    }
    if {[llength $labels] == 0} {
        error "$path has no port labels"
    }

    set ports {}
    foreach {layer box net} $labels {
        lassign $box x1 y1 x2 y2
        if {$layer eq "metal3"} {
            set column {}
            foreach rect $rects {
                lassign $rect rx1 ry1 rx2 ry2
                if {$rx1 < $x2 && $rx2 > $x1} {
                    lappend column [list $ry1 $ry2]
                }
            }
            set column [lsort -integer -index 0 $column]
            set grown 1
            while {$grown} {
                set grown 0
                foreach span $column {
                    lassign $span ry1 ry2
                    if {$ry1 <= $y2 && $ry2 > $y2} {set y2 $ry2; set grown 1}
                    if {$ry2 >= $y1 && $ry1 < $y1} {set y1 $ry1; set grown 1}
                }
            }
        }
        dict lappend ports $net [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $unit}}]]
    }
    return $ports
}

# PLACEMENT
# The cell's bounding box goes with its lower-left corner to (x, y) in nm
proc place::cell {instance cell x y} {
    variable library
    variable instances
    if {[dict exists $instances $instance]} {
        error "instance $instance is placed twice"
    }
    if {$x % 5 || $y % 5} {
        error "$instance at ($x $y) nm is off the 5 nm grid"
    }
    set ports [place::read_ports $cell]
    box values 0 0 0 0
    getcell [file join $library $cell] child 0 0 parent 0 0
    identify $instance
    lassign [lmap v [box values] {expr {$v * 5}}] bx0 by0 bx1 by1
    move to [um $x] [um $y]
    set dx [expr {$x - $bx0}]
    set dy [expr {$y - $by0}]
    set bbox [list $x $y [expr {$bx1 + $dx}] [expr {$by1 + $dy}]]
    extend_extent {*}$bbox

    set moved {}
    dict for {net shapes} $ports {
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            dict lappend moved $net [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                                         [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    dict set instances $instance [dict create cell $cell bbox $bbox ports $moved]
    return $bbox
}

# Bounding box of a built cell about its own origin
proc place::extent {cell} {
    variable library
    variable extents
    if {![info exists extents($cell)]} {
        box values 0 0 0 0
        getcell [file join $library $cell] child 0 0 parent 0 0
        set extents($cell) [lmap v [box values] {expr {$v * 5}}]
        delete
    }
    return $extents($cell)
}

# Centre of a port's shape from the cell's lower-left corner
proc place::port_offset {cell net} {
    set ports [place::read_ports $cell]
    if {![dict exists $ports $net]} {
        error "cell $cell has no port $net"
    }
    lassign [lindex [dict get $ports $net] 0] - x1 y1 x2 y2
    lassign [place::extent $cell] bx0 by0
    return [list [expr {($x1 + $x2) / 2 - $bx0}] [expr {($y1 + $y2) / 2 - $by0}]]
}

proc place::bbox {instance} {
    variable instances
    if {![dict exists $instances $instance]} {
        error "no instance named $instance"
    }
    return [dict get $instances $instance bbox]
}

# The one labelled shape of a port
proc place::pin {instance net} {
    variable instances
    if {![dict exists $instances $instance]} {
        error "no instance named $instance"
    }
    set ports [dict get $instances $instance ports]
    if {![dict exists $ports $net]} {
        error "instance $instance ([dict get $instances $instance cell]) has no port $net"
    }
    set shapes [dict get $ports $net]
    if {[llength $shapes] != 1} {
        error "port $net of $instance has [llength $shapes] labels"
    }
    return [lindex $shapes 0]
}

# VIAS
# A stack of vias from one metal up to another at (x, y), with pads on the
# metals between that meet their width, enclosure and area rules
proc place::stack {x y from to} {
    variable metals
    set low [lsearch -exact $metals $from]
    set high [lsearch -exact $metals $to]
    if {$low < 0 || $high < 0 || $high <= $low} {
        error "no via stack from $from to $to"
    }
    for {set level $low} {$level < $high} {incr level} {
        place::via [expr {$level + 1}] $x $y
        set upper [lindex $metals [expr {$level + 1}]]
        if {$level + 1 < $high} {
            place::pad $upper $x $y
        }
    }
}

# Via from metal(k) to metal(k + 1), drawn as Magic's contact type, with the
# upper metal's enclosure where Magic's contact does not give it
proc place::via {k x y} {
    switch -- $k {
        1 {via_at via1 $x $y; return}
        2 {
            via_at via2 $x $y
            set half [expr {[via2_size] / 2 + 25}]
            rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        3 {
            set half [expr {[via3_size] / 2}]
            rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            set half [expr {$half + 5}]
            rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            set over [expr {$half + 25}]
            rect metal3 [expr {$x - $over}] [expr {$y - $half}] [expr {$x + $over}] [expr {$y + $half}]
        }
        4 {
            set half [expr {[via4_size] / 2}]
            rect via4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            set half [expr {max($half + 120, [rule met5.1] / 2)}]
            rect metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        default {error "no via above metal$k"}
    }
}

# Square pad large enough for a metal's minimum area around a stacked via
proc place::pad {metal x y} {
    switch -- $metal {
        metal2 {set half 185}
        metal3 {set half 250}
        metal4 {set half 250}
        default {error "no pad on $metal"}
    }
    rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# TRACKS
# A metal4 track of one net at height y, from x1 to x2
proc place::track {y x1 x2 {width 400}} {
    set half [expr {$width / 2}]
    rect metal4 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# A metal5 trunk at x from y1 to y2, with a via4 at each of the heights in ys
proc place::trunk {x y1 y2 ys} {
    set half [expr {[rule met5.1] / 2}]
    rect metal5 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    foreach y $ys {
        place::via 4 $x $y
    }
}

# Point where a pin meets a track at height y, with the vias that join them.
# A riser takes a via3 at its centre line. A metal2 bar or a metal1 ring side
# takes a stack at x, which defaults to the shape's middle, and a metal3 stub
# up or down to the track where it does not lie on the shape's centre line.
proc place::drop {shape y {x ""}} {
    lassign $shape layer x1 y1 x2 y2
    if {$x eq ""} {
        set x [expr {5 * (($x1 + $x2) / 10)}]
    }
    if {$x < $x1 || $x > $x2} {
        error "x [expr {$x / 1000.0}] um is off the $layer pin from [expr {$x1 / 1000.0}] to [expr {$x2 / 1000.0}] um"
    }
    switch -- $layer {
        metal3 {
            set reach [expr {[via3_size] / 2 + 30}]
            if {$y - $reach < $y1 || $y + $reach > $y2} {
                error "track at [expr {$y / 1000.0}] um misses the riser from [expr {$y1 / 1000.0}] to [expr {$y2 / 1000.0}] um"
            }
            set x [expr {5 * (($x1 + $x2) / 10)}]
            place::via 3 $x $y
        }
        metal2 - metal1 {
            if {$y2 - $y1 > $x2 - $x1} {
                # an upright ring side is reached at its own middle at height y
                if {$y < $y1 || $y > $y2} {
                    error "track at [expr {$y / 1000.0}] um misses the $layer side from [expr {$y1 / 1000.0}] to [expr {$y2 / 1000.0}] um"
                }
                set x [expr {5 * (($x1 + $x2) / 10)}]
                place::stack $x $y $layer metal4
                return $x
            }
            set centre [expr {5 * (($y1 + $y2) / 10)}]
            if {$centre == $y} {
                place::stack $x $y $layer metal4
            } else {
                # The stub is as wide as the stack's pad and runs past both
                # ends, so that a short one leaves no notch beside the vias
                place::stack $x $centre $layer metal3
                set half 250
                rect metal3 [expr {$x - $half}] [expr {min($y, $centre) - $half}] \
                    [expr {$x + $half}] [expr {max($y, $centre) + $half}]
                place::via 3 $x $y
            }
        }
        default {error "no drop from a $layer pin"}
    }
    return $x
}

# One net's track at y through its pins, each {instance port ?x?} or a shape
# {layer x1 y1 x2 y2}, and out to the x positions of extra. Returns the
# track's x extent.
proc place::net {y pins {extra {}}} {
    variable metals
    set xs $extra
    foreach pin $pins {
        if {[lindex $pin 0] in $metals} {
            lappend xs [place::drop $pin $y]
            continue
        }
        lassign $pin instance port x
        lappend xs [place::drop [place::pin $instance $port] $y $x]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    place::track $y $x1 $x2
    return [list $x1 $x2]
}

# One side of a primitive's guard ring, from its labelled bottom side and the
# cell's bounding box, which an n-well ring's well overhangs evenly
proc place::ring_side {instance net side} {
    lassign [place::pin $instance $net] layer x1 y1 x2 y2
    lassign [place::bbox $instance] bx0 by0 bx1 by1
    set width [expr {$y2 - $y1}]
    set margin [expr {$y1 - $by0}]
    set top [expr {$by1 - $margin}]
    switch -- $side {
        bottom {return [list $layer $x1 $y1 $x2 $y2]}
        top    {return [list $layer $x1 [expr {$top - $width}] $x2 $top]}
        left   {return [list $layer $x1 $y1 [expr {$x1 + $width}] $top]}
        right  {return [list $layer [expr {$x2 - $width}] $y1 $x2 $top]}
        default {error "no ring side '$side'"}
    }
}
