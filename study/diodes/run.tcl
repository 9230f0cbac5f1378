# Bias diodes of design review C13: Vgs of the old single devices (XCN 0.625/4,
# XCP 1.67/6) and of the finger shapes in diodes.spice, at the bias currents and
# the corners below, on the kit models under $PDK_ROOT. Prints each shape's Vgs
# less the old device's and names the shape whose largest difference is least.
#
#     tclsh study/diodes/run.tcl
#
# Runs in build/study/diodes, one ngspice run a corner, one thread.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study models.tcl]
set folder [file join $root study diodes]
set work [file join $root build study diodes]

# name, model section, temperature (C), supply (V)
set corners {
    tt      {tt 27  5.0}
    ss_hot  {ss 125 4.5}
    ff_cold {ff -40 5.5}
    tt_150c {tt 150 5.0}
}
# points of each diode: figure suffix and the current it stands for
set points {
    ncn {_a "9.375 uA" _b "12.5 uA"}
    pcp {"" "10 uA"}
}
set about {
    ncn "diode_ncn, nfet_g5v0d10v5, Vgs (V); a 9.375 uA (nulling amplifier), b 12.5 uA (main amplifier)"
    pcp "diode_pcp, pfet_g5v0d10v5, Vsg (V) at 10 uA"
}

# Candidates as the deck instantiates them: diode, tag, fingers, W, L
proc candidates {deck} {
    set found {}
    foreach {- diode tag w l fingers} [regexp -all -inline -line \
            {^x(ncn|pcp)_(\S+)\s.*\s(?:ncn|pcp)\s+w=(\S+)\s+l=(\S+)\s+fingers=(\d+)\s*$} [read_text $deck]] {
        lappend found [list $diode $tag $fingers $w $l]
    }
    if {[llength $found] == 0} {
        fail "$deck: no candidates"
    }
    foreach diode {ncn pcp} {
        if {[lsearch -exact -index 1 [lsearch -all -inline -index 0 $found $diode] old] < 0} {
            fail "$deck: no old device for $diode"
        }
    }
    return $found
}

# One ngspice run in build/study/diodes/CORNER; the "name = value" lines of its log
proc simulate {name section temperature supply wanted} {
    global folder work library
    set run [file join $work $name]
    file delete -force $run
    file mkdir $run
    write_text [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_text [file join $run corner.spice] ".lib $library $section\n.temp $temperature\n.param vsup=$supply\n"
    file copy [file join $folder diodes.spice] [file join $run deck.spice]

    return [run_deck $name $run $wanted]
}

if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on the PATH"
}
set library [model_library {tt ss ff}]
set shapes [candidates [file join $folder diodes.spice]]

set wanted {}
foreach shape $shapes {
    lassign $shape diode tag
    foreach {suffix -} [dict get $points $diode] {
        lappend wanted ${diode}_$tag$suffix
    }
}
set results {}
dict for {name corner} $corners {
    dict set results $name [simulate $name {*}$corner $wanted]
}

# One column a point: every corner at each current
proc columns {diode} {
    global corners points
    set list {}
    foreach {suffix -} [dict get $points $diode] {
        foreach name [dict keys $corners] {
            lappend list [list $name $suffix]
        }
    }
    return $list
}

proc value {corner figure} {
    global results
    return [dict get $results $corner $figure]
}

foreach diode {ncn pcp} {
    set cols [columns $diode]
    puts [dict get $about $diode]
    set header [format "  %-16s" shape]
    foreach col $cols {
        lassign $col name suffix
        append header [format " %9s" "$name[string map {_ " "} $suffix]"]
    }
    puts "$header  worst (mV)"
    set best ""
    foreach shape [lsearch -all -inline -index 0 $shapes $diode] {
        lassign $shape - tag fingers w l
        set label [format "%s %dx%g/%g" $tag $fingers $w $l]
        set line [format "  %-16s" $label]
        set worst 0
        foreach col $cols {
            lassign $col name suffix
            set v [value $name ${diode}_$tag$suffix]
            set old [value $name ${diode}_old$suffix]
            if {$tag eq "old"} {
                append line [format " %9.4f" $v]
            } else {
                set delta [expr {($v - $old) * 1e3}]
                set worst [expr {max($worst, abs($delta))}]
                append line [format " %+9.1f" $delta]
            }
        }
        if {$tag eq "old"} {
            puts "$line  (Vgs, V)"
        } else {
            puts [format "%s  %6.1f" $line $worst]
            if {$best eq "" || $worst < [lindex $best 1]} {
                set best [list $label $worst]
            }
        }
    }
    puts [format "  closest to the old device: %s, within %.1f mV at every point" {*}$best]
    puts "  (rows other than old: Vgs less the old device's, mV)"
    puts ""
}
puts "runs in $work"
