source [file join [file dirname [info script]] extfile.tcl]

proc nets {finger} {
    return "gate [dict get $finger gate], diffusions [join [dict get $finger diffusions] { and }]"
}

proc check_cell {path} {
    set extraction [extfile::parse $path]
    set cell [dict get $extraction cell]
    set scale [dict get $extraction scale]
    set pass 1

    set rows {}
    foreach finger [dict get $extraction fingers] {
        dict lappend rows [dict get $finger y] $finger
    }

    set index 0
    foreach y [lsort -integer [dict keys $rows]] {
        incr index
        set row [lsort -integer -index 1 [lmap finger [dict get $rows $y] {list $finger [dict get $finger x]}]]
        set row [lmap entry $row {lindex $entry 0}]
        set name "$cell row $index (y [check::nm $y $scale] nm)"

        set missing {}
        foreach end {left right} finger [list [lindex $row 0] [lindex $row end]] {
            if {![extfile::is_dummy $finger]} {
                lappend missing "$name: $end end at x [check::nm [dict get $finger x] $scale] nm is not a dummy ([nets $finger])"
            }
        }

        set span "x [check::nm [dict get [lindex $row 0] x] $scale] to [check::nm [dict get [lindex $row end] x] $scale] nm"
        if {[llength $missing] == 0} {
            puts "$name: [check::count [llength $row] finger] from $span, dummies at both ends, pass"
        } else {
            puts "$name: [check::count [llength $row] finger] from $span, fail"
            puts [join $missing \n]
            set pass 0
        }
    }
    return $pass
}

exit [check::run dummies $argv check_cell]
