source [file join [file dirname [info script]] magfile.tcl]

set listed_devices 10  ;# device rects named before the rest are only counted

proc bounds {rects} {
    set x1s {}; set y1s {}; set x2s {}; set y2s {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend x1s $x1; lappend y1s $y1; lappend x2s $x2; lappend y2s $y2
    }
    return [list [tcl::mathfunc::min {*}$x1s] [tcl::mathfunc::min {*}$y1s] \
        [tcl::mathfunc::max {*}$x2s] [tcl::mathfunc::max {*}$y2s]]
}

# Flood-fill the cells of one kind (1 tap, 0 not) from a start cell, 4-connected.
proc fill {gridName seenName start kind columns rows} {
    upvar 1 $gridName grid $seenName seen
    set queue [list $start]
    set seen($start) 1
    while {[llength $queue] > 0} {
        set next {}
        foreach cell $queue {
            lassign [split $cell ,] i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set u [expr {$i + $di}]
                set v [expr {$j + $dj}]
                if {$u < 0 || $v < 0 || $u >= $columns || $v >= $rows} {
                    continue
                }
                if {[info exists seen($u,$v)] || $grid($u,$v) != $kind} {
                    continue
                }
                set seen($u,$v) 1
                lappend next $u,$v
            }
        }
        set queue $next
    }
}

proc check_cell {path} {
    global listed_devices
    set layout [magfile::parse $path]
    set cell [dict get $layout cell]
    set scale [dict get $layout scale]

    set taps [magfile::rects $layout $magfile::tap_layers]
    set devices [magfile::rects $layout $magfile::device_layers]
    if {[llength $taps] == 0} {
        puts "$cell: no tap layer, so there is no ring, fail"
        return 0
    }
    if {[llength $devices] == 0} {
        puts "$cell: no device layers, so there is nothing to enclose, fail"
        return 0
    }

    # GRID
    set everything {}
    dict for {layer rects} [dict get $layout layers] {
        lappend everything {*}$rects
    }
    lassign [bounds $everything] left bottom right top
    set xs [list [expr {$left - 1}] [expr {$right + 1}]]
    set ys [list [expr {$bottom - 1}] [expr {$top + 1}]]
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set grid($i,$j) 0
        }
    }
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set grid($i,$j) 1
            }
        }
    }

    # OUTSIDE
    fill grid outside 0,0 0 $columns $rows
    set enclosed 0
    foreach cell_index [array names grid] {
        if {$grid($cell_index) == 0 && ![info exists outside($cell_index)]} {
            incr enclosed
        }
    }

    # PIECES
    set pieces 0
    foreach cell_index [lsort [array names grid]] {
        if {$grid($cell_index) == 1 && ![info exists tapped($cell_index)]} {
            incr pieces
            fill grid tapped $cell_index 1 $columns $rows
        }
    }

    # DEVICES
    set stray {}
    foreach rect $devices {
        lassign $rect x1 y1 x2 y2 layer
        set i1 [lsearch -integer -sorted -bisect $xs $x1]
        set i2 [lsearch -integer -sorted -bisect $xs [expr {$x2 - 1}]]
        set j1 [lsearch -integer -sorted -bisect $ys $y1]
        set j2 [lsearch -integer -sorted -bisect $ys [expr {$y2 - 1}]]
        set reached 0
        for {set i $i1} {$i <= $i2 && !$reached} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {
                if {[info exists outside($i,$j)]} {
                    set reached 1
                    break
                }
            }
        }
        if {$reached} {
            lappend stray $rect
        }
    }

    # REPORT
    lassign [bounds $taps] x1 y1 x2 y2
    set size "[check::um [expr {$x2 - $x1}] $scale] x [check::um [expr {$y2 - $y1}] $scale] um"
    set ring "ring of [check::count [llength $taps] {tap rect}] in [check::count $pieces piece], $size"
    set problems {}
    if {$enclosed == 0} {
        lappend problems "$cell: ring open, the tap layer encloses no region"
    }
    if {$pieces > 1} {
        lappend problems "$cell: tap layer in $pieces pieces, one closed ring is expected"
    }
    if {$enclosed > 0} {
        foreach rect [lrange $stray 0 [expr {$listed_devices - 1}]] {
            lassign $rect x1 y1 x2 y2 layer
            lappend problems "$cell: device at ([check::um $x1 $scale], [check::um $y1 $scale]) um outside the ring ($layer)"
        }
        if {[llength $stray] > $listed_devices} {
            lappend problems "$cell: [expr {[llength $stray] - $listed_devices}] more device rects outside the ring"
        }
    }

    if {[llength $problems] == 0} {
        puts "$cell: $ring, encloses all [check::count [llength $devices] {device rect}], pass"
        return 1
    }
    puts "$cell: $ring, fail"
    puts [join $problems \n]
    return 0
}

exit [check::run ring $argv check_cell]
