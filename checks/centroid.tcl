source [file join [file dirname [info script]] extfile.tcl]

set limit_nm 5
set worst {}  ;# cell, group, offsets and size of the worst group so far

# Offsets are kept as numerators over 2n internal units (n fingers), so that
# the limit is decided on integers.
proc offset_nm {numerator count scale} {
    lassign $scale num den
    return [check::show [expr {$numerator * $num}] [expr {2 * $count * $den}]]
}

proc within_limit {numerator count scale} {
    global limit_nm
    lassign $scale num den
    return [expr {abs($numerator) * $num <= $limit_nm * 2 * $count * $den}]
}

proc note_worst {cell group dx dy count scale} {
    global worst
    lassign $scale num den
    set size [check::ratio [expr {max(abs($dx), abs($dy)) * $num}] [expr {2 * $count * $den}]]
    if {[llength $worst] > 0} {
        lassign [dict get $worst size] top bottom
        lassign $size above below
        if {$above * $bottom <= $top * $below} {
            return
        }
    }
    set worst [dict create cell $cell group $group \
        dx [offset_nm $dx $count $scale] dy [offset_nm $dy $count $scale] size $size]
}

proc check_cell {path} {
    set extraction [extfile::parse $path]
    set cell [dict get $extraction cell]
    set scale [dict get $extraction scale]
    set fingers [dict get $extraction fingers]
    set pass 1

    # SIZES
    set sizes {}
    foreach finger $fingers {
        dict incr sizes [list [dict get $finger l] [dict get $finger w]]
    }
    set common [lindex [dict keys $sizes] 0]
    dict for {size count} $sizes {
        if {$count > [dict get $sizes $common]} {
            set common $size
        }
    }
    lassign $common l w

    # ARRAY
    set xs [lmap finger $fingers {dict get $finger x}]
    set ys [lmap finger $fingers {dict get $finger y}]
    set x_sum [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
    set y_sum [expr {[tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]}]

    set groups {}
    set dummies 0
    foreach finger $fingers {
        if {[extfile::is_dummy $finger]} {
            incr dummies
            continue
        }
        dict lappend groups [join [lsort -unique [dict get $finger diffusions]] /] $finger
    }

    set summary "$cell: [check::count [llength $fingers] finger] ([check::count $dummies dummy dummies]),\
        l [check::nm $l $scale] nm, w [check::nm $w $scale] nm,\
        centre ([offset_nm $x_sum 1 $scale], [offset_nm $y_sum 1 $scale]) nm"
    set others [llength [dict get $extraction others]]
    if {$others > 0} {
        append summary ", $others other devices not read"
    }
    puts $summary

    if {[dict size $sizes] > 1} {
        set pass 0
        foreach finger $fingers {
            if {[list [dict get $finger l] [dict get $finger w]] ne $common} {
                puts "$cell: finger at ([check::nm [dict get $finger x] $scale], [check::nm [dict get $finger y] $scale]) nm\
                    (line [dict get $finger line]) has l [check::nm [dict get $finger l] $scale] nm\
                    w [check::nm [dict get $finger w] $scale] nm, while the others have\
                    l [check::nm $l $scale] nm w [check::nm $w $scale] nm, fail"
            }
        }
    }

    if {[dict size $groups] == 0} {
        puts "$cell: every finger is a dummy, so there is no group to check, fail"
        return 0
    }

    # GROUPS
    foreach group [lsort [dict keys $groups]] {
        set members [dict get $groups $group]
        set count [llength $members]
        set dx [expr {-$count * $x_sum}]
        set dy [expr {-$count * $y_sum}]
        foreach finger $members {
            incr dx [expr {2 * [dict get $finger x]}]
            incr dy [expr {2 * [dict get $finger y]}]
        }
        set verdict pass
        if {![within_limit $dx $count $scale] || ![within_limit $dy $count $scale]} {
            set verdict fail
            set pass 0
        }
        puts "$cell $group: [check::count $count finger], dx [offset_nm $dx $count $scale] nm,\
            dy [offset_nm $dy $count $scale] nm, $verdict"
        note_worst $cell $group $dx $dy $count $scale
    }
    return $pass
}

proc finish {} {
    global worst
    if {[llength $worst] == 0} {
        puts "worst: none, no group was read"
        return 0
    }
    puts "worst: [dict get $worst cell] [dict get $worst group], dx [dict get $worst dx] nm, dy [dict get $worst dy] nm"
    return 1
}

exit [check::run centroid $argv check_cell finish]
