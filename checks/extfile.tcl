source [file join [file dirname [info script]] common.tcl]

namespace eval extfile {
    # lines read for their meaning elsewhere or not needed by the checks
    variable skipped {
        timestamp version resistclasses parameters node substrate cap subcap
        attr port killnode resist distance
    }
    variable mos_classes {msubckt mosfet asymmetric}
    variable other_classes {
        bjt devres devcap devcaprev diode pdiode ndiode subckt rsubckt csubckt
        dsubckt veriloga resistor capacitor
    }
    # The kit's extraction styles write lscale in centimicrons times 1e6 (the
    # tech file's "lambda 1E6", so that SPICE sees microns), except the si
    # variant, which writes plain centimicrons.
    variable kits {sky130A}
}

# Read an extraction of a flattened cell. Returns a dict with path, cell,
# scale (nm per internal unit as {num den}), fingers (one dict each with
# line, model, x, y, l, w, substrate, gate and diffusions) and others (the
# non-MOS device records as {line class model}).
proc extfile::parse {path} {
    variable skipped
    variable kits

    set lines [check::lines $path]
    set tech ""
    set style ""
    set lscale ""
    set fingers {}
    set others {}
    set equivalents {}

    foreach {number text} $lines {
        set words [check::words $path $number $text]
        set keyword [lindex $words 0]
        switch -- $keyword {
            tech {
                set tech [check::unquote [lindex $words 1]]
            }
            style {
                set style [lindex $words 1]
            }
            scale {
                if {[llength $words] != 4} {
                    check::bad $path $number "scale line needs rscale, cscale and lscale: $text"
                }
                if {$lscale ne ""} {
                    check::bad $path $number "second scale line"
                }
                check::decimal $path $number rscale [lindex $words 1]
                check::decimal $path $number cscale [lindex $words 2]
                set lscale [check::decimal $path $number lscale [lindex $words 3]]
            }
            equiv {
                if {[llength $words] != 3} {
                    check::bad $path $number "equiv needs two node names: $text"
                }
                lappend equivalents [check::unquote [lindex $words 1]] [check::unquote [lindex $words 2]]
            }
            device {
                set record [device $path $number $words]
                if {[dict exists $record gate]} {
                    lappend fingers $record
                } else {
                    lappend others [list $number [dict get $record class] [dict get $record model]]
                }
            }
            fet {
                check::bad $path $number "old-style fet record gives no l and w, re-extract with a current Magic"
            }
            use - merge {
                check::bad $path $number "$keyword line of a hierarchical extraction, the checks need the flattened cell"
            }
            default {
                if {$keyword ni $skipped} {
                    check::bad $path $number "unparsed line: $text"
                }
            }
        }
    }

    # UNITS
    if {$tech eq ""} {
        check::bad $path "" "no tech line"
    }
    if {$tech ni $kits} {
        check::bad $path "" "tech $tech: the units of its scale line are not known"
    }
    if {$lscale eq ""} {
        check::bad $path "" "no scale line, so the units are not known"
    }
    if {$style eq ""} {
        check::bad $path "" "no style line, so the units of the scale line are not known"
    }
    lassign $lscale num den
    if {[string match *(si) $style]} {
        set scale [check::ratio [expr {$num * 10}] $den]
    } else {
        set scale [check::ratio [expr {$num * 10}] [expr {$den * 1000000}]]
    }

    if {[llength $fingers] == 0} {
        check::bad $path "" "no MOS devices"
    }

    # NETS
    if {[llength $equivalents] > 0} {
        set names [nets $equivalents]
        set merged {}
        foreach finger $fingers {
            foreach key {substrate gate} {
                set node [dict get $finger $key]
                if {[dict exists $names $node]} {
                    dict set finger $key [dict get $names $node]
                }
            }
            set diffusions {}
            foreach node [dict get $finger diffusions] {
                if {[dict exists $names $node]} {
                    set node [dict get $names $node]
                }
                lappend diffusions $node
            }
            dict set finger diffusions $diffusions
            lappend merged $finger
        }
        set fingers $merged
    }

    return [dict create path $path cell [file rootname [file tail $path]] \
        scale $scale fingers $fingers others $others]
}

proc extfile::device {path number words} {
    variable mos_classes
    variable other_classes

    set text [join $words]
    if {[llength $words] < 7} {
        check::bad $path $number "device record is cut short: $text"
    }
    lassign $words - class model
    set model [check::unquote $model]
    set box {}
    foreach what {x1 y1 x2 y2} word [lrange $words 3 6] {
        lappend box [check::integer $path $number "device $what" $word]
    }
    set record [dict create line $number class $class model $model]

    if {$class eq "fet"} {
        check::bad $path $number "old-style fet record gives no l and w, re-extract with a current Magic"
    }
    if {$class ni $mos_classes && $class ni $other_classes} {
        check::bad $path $number "unknown device class $class: $text"
    }
    if {$class ni $mos_classes || ![string match *fet* $model]} {
        return $record
    }

    # SIZE
    set rest [lrange $words 7 end]
    if {$class eq "msubckt"} {
        set parameters {}
        while {[llength $rest] > 0 && [regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} [lindex $rest 0] -> key value]} {
            dict set parameters $key $value
            set rest [lrange $rest 1 end]
        }
        foreach key {l w} {
            if {![dict exists $parameters $key]} {
                check::bad $path $number "$model record has no $key= parameter: $text"
            }
            dict set record $key [check::integer $path $number $key [dict get $parameters $key]]
        }
    } else {
        if {[llength $rest] < 2} {
            check::bad $path $number "device record is cut short: $text"
        }
        dict set record l [check::integer $path $number l [lindex $rest 0]]
        dict set record w [check::integer $path $number w [lindex $rest 1]]
        set rest [lrange $rest 2 end]
    }
    foreach key {l w} {
        if {[dict get $record $key] <= 0} {
            check::bad $path $number "$key must be above zero: $text"
        }
    }

    # TERMINALS
    if {[llength $rest] != 10} {
        check::bad $path $number "$model record needs a substrate, a gate and two diffusion terminals: $text"
    }
    set terminals {}
    foreach {node length attributes} [lrange $rest 1 end] {
        check::integer $path $number "terminal length" $length
        if {[string match {"*} $attributes]} {
            check::bad $path $number "terminal attributes missing: $text"
        }
        lappend terminals [check::unquote $node]
    }
    lassign $box x y
    dict set record x $x
    dict set record y $y
    dict set record substrate [check::unquote [lindex $rest 0]]
    dict set record gate [lindex $terminals 0]
    dict set record diffusions [lrange $terminals 1 2]
    return $record
}

# Map each node named in an equiv line to one name for its net, taking a
# label (a name without the # of a generated one) where there is one.
proc extfile::nets {pairs} {
    set parent {}
    foreach {first second} $pairs {
        foreach node [list $first $second] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        set first [root $parent $first]
        set second [root $parent $second]
        if {$first ne $second} {
            set best [lindex [lsort -command extfile::prefer [list $first $second]] 0]
            if {$best eq $first} {
                dict set parent $second $first
            } else {
                dict set parent $first $second
            }
        }
    }
    set names {}
    foreach node [dict keys $parent] {
        dict set names $node [root $parent $node]
    }
    return $names
}

proc extfile::root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc extfile::prefer {first second} {
    set generated [string match *# $first]
    if {$generated != [string match *# $second]} {
        return [expr {$generated ? 1 : -1}]
    }
    return [string compare $first $second]
}

proc extfile::is_dummy {finger} {
    lassign [dict get $finger diffusions] first second
    set gate [dict get $finger gate]
    return [expr {$first eq $gate && $second eq $gate}]
}
