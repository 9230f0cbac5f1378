source [file join [file dirname [info script]] common.tcl]

namespace eval magfile {
    variable kits {sky130A 10}  ;# nm per lambda
    variable tap_layers {
        mvnsubdiff mvnsubdiffcont mvpsubdiff mvpsubdiffcont
        nsubdiff nsubdiffcont psubdiff psubdiffcont
    }
    variable device_layers {
        mvpmos mvnmos mvnnmos mvpmosesd mvnmosesd mvvaractor
        pmos nmos nnmos pmoslvt pmosmvt pmoshvt nmoslvt scpmos scnmos scpmoshvt
        npd npass ppu varactor varactorhvt nsonos
        mvpdiff mvndiff mvpdiffc mvndiffc pdiff ndiff pdiffc ndiffc
        ppolyres xpolyres xpolycontact mimcap mimcapcontact mimcap2 mimcap2contact
    }
    variable text_sections {labels properties}
    variable text_keywords {rlabel flabel label port string}
}

# Read a flattened Magic layout. Returns a dict with path, cell, scale (nm
# per internal unit as {num den}) and layers (layer name to a list of rects,
# each {x1 y1 x2 y2}).
proc magfile::parse {path} {
    variable kits
    variable text_sections
    variable text_keywords

    set lines [check::lines $path]
    set header 0
    set tech ""
    set magscale {1 1}
    set section ""
    set layers {}

    foreach {number text} $lines {
        if {!$header} {
            if {$text ne "magic"} {
                check::bad $path $number "not a Magic layout, the first line must be \"magic\""
            }
            set header 1
            continue
        }
        if {[regexp {^<<\s*(\S+)\s*>>$} $text -> heading]} {
            if {$heading eq "end"} {
                break
            }
            set section $heading
            continue
        }

        set words [regexp -all -inline {\S+} $text]
        set keyword [lindex $words 0]
        switch -- $keyword {
            tech {
                set tech [lindex $words 1]
            }
            magscale {
                if {[llength $words] != 3} {
                    check::bad $path $number "magscale needs two numbers: $text"
                }
                set magscale {}
                foreach word [lrange $words 1 2] {
                    set value [check::integer $path $number magscale $word]
                    if {$value <= 0} {
                        check::bad $path $number "magscale must be above zero: $text"
                    }
                    lappend magscale $value
                }
            }
            timestamp {}
            rect {
                if {$section eq "" || $section in $text_sections} {
                    check::bad $path $number "rect outside a layer section"
                }
                if {[llength $words] != 5} {
                    check::bad $path $number "garbled rect, it needs four coordinates: $text"
                }
                set rect {}
                foreach what {x1 y1 x2 y2} word [lrange $words 1 4] {
                    lappend rect [check::integer $path $number "rect $what" $word]
                }
                lassign $rect x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    check::bad $path $number "garbled rect, the second corner must lie above and right of the first: $text"
                }
                dict lappend layers $section $rect
            }
            tri {
                check::bad $path $number "non-Manhattan geometry (tri) is not supported"
            }
            use {
                check::bad $path $number "subcell use, the check needs a flattened layout"
            }
            default {
                if {$section ni $text_sections || $keyword ni $text_keywords} {
                    check::bad $path $number "unparsed line: $text"
                }
            }
        }
    }

    # UNITS
    if {!$header} {
        check::bad $path "" "not a Magic layout"
    }
    if {$tech eq ""} {
        check::bad $path "" "no tech line"
    }
    if {![dict exists $kits $tech]} {
        check::bad $path "" "tech $tech: its lambda is not known"
    }
    lassign $magscale num den
    set scale [check::ratio [expr {[dict get $kits $tech] * $num}] $den]

    return [dict create path $path cell [file rootname [file tail $path]] \
        scale $scale layers $layers]
}

proc magfile::rects {layout names} {
    set rects {}
    dict for {layer list} [dict get $layout layers] {
        if {$layer in $names} {
            foreach rect $list {
                lappend rects [linsert $rect end $layer]
            }
        }
    }
    return $rects
}
