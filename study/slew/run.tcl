set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $ROOT checks runlog.tcl]
namespace eval study {}

set work build/study/slew
set benches {main_slew main_loop}

# Each attempt is one change against the committed benches and cells: bias
# sources of the deck replaced line for line, or C_C cut to fewer units
set attempts {
    base {}
    sink_tail {deck {
        "bisink vdd isink i={25u*v(s)}" "bisink vdd isink i={30u*v(s)}"
        "bicn vdd icn i={12.5u*v(s)}" "bicn vdd icn i={15u*v(s)}"
        "bicp icp 0 i={10u*v(s)}" "bicp icp 0 i={15u*v(s)}"}}
    comp_38 {units 38}
}

# Ammeters put into azamp_main, each line's pattern with the count it must match
set ammeters {
    {^XRZ O1 Z } {XRZ O1 ZR } 1 "VCC ZR Z 0"
    {^XSINK ISINK O1 FB } {XSINK ISINK O1S FBS } 1 "VCA O1 O1S 0\nVCB FB FBS 0"
    {^XPAIR DA DB } {XPAIR DAP DBP } 1 "VPA DAP DA 0\nVPB DBP DB 0"
    {^(XOS\d+) OUT } {\1 OS } 8 "VOS OUT OS 0"
    {^(XDR\d+) OUT } {\1 DR } 2 "VDR DR OUT 0"
}

# Currents read during each edge in uA, positive in the direction named
set currents {
    cc {i(v.xdut.vcc)} "into C_C from O1"
    casc_a {i(v.xdut.vca)} "folding cascode, side A (O1)"
    casc_b {i(v.xdut.vcb)} "folding cascode, side B (load diode)"
    pair_a {i(v.xdut.vpa)} "pair, side A"
    pair_b {i(v.xdut.vpb)} "pair, side B"
    sink {i(v.xdut.vos)} "class-A output sink"
    driver {i(v.xdut.vdr)} "output driver"
    cl {i(vcl)} "into CL"
    rl {rl_current} "into RL, returned to VREF"
}

# NETLIST SURGERY

proc study::subckt_range {lines name} {
    set first -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {$first < 0 && [string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
            set first $index
        } elseif {$first >= 0 && [string equal -nocase [lindex $words 0] .ends]} {
            return [list $first $index]
        }
        incr index
    }
    runlog::fail "no complete .subckt $name"
}

# azamp_main with a 0 V source in series with each branch that the study reads
proc study::with_ammeters {text} {
    global ammeters
    set lines [split $text \n]
    lassign [subckt_range $lines azamp_main] first last
    set body [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
    set added {}
    foreach {pattern replacement count source} $ammeters {
        set found 0
        set body [lmap line $body {
            if {[regsub -nocase $pattern $line $replacement line]} {
                incr found
            }
            set line
        }]
        if {$found != $count} {
            runlog::fail "azamp_main: $found lines match \"$pattern\", expected $count"
        }
        lappend added {*}[split $source \n]
    }
    return [join [concat [lrange $lines 0 $first] $body $added [lrange $lines $last end]] \n]
}

# mimarray_comp with its first UNITS units between T and B
proc study::with_units {text units} {
    set lines [split $text \n]
    lassign [subckt_range $lines mimarray_comp] first last
    set kept {}
    set count 0
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[regexp -nocase {^XC\d+\s+T\s+B\s} $line]} {
            incr count
            if {$count > $units} {
                continue
            }
        }
        lappend kept $line
    }
    if {$count != 51} {
        runlog::fail "mimarray_comp: $count units between T and B, expected 51"
    }
    return [join [concat [lrange $lines 0 $first] $kept [lrange $lines $last end]] \n]
}

# Exact line replacements, each of which must match one line once
proc study::replace_lines {text pairs} {
    set lines [split $text \n]
    foreach {old new} $pairs {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            runlog::fail "deck: [llength $found] lines \"$old\", expected one"
        }
        lset lines [lindex $found 0] $new
    }
    return [join $lines \n]
}

# Lines put before the deck's last .endc
proc study::before_endc {text added} {
    set lines [split $text \n]
    set index [lsearch -all -exact [lmap line $lines {string tolower [string trim $line]}] .endc]
    if {[llength $index] != 1} {
        runlog::fail "deck: [llength $index] .endc lines, expected one"
    }
    set index [lindex $index 0]
    return [join [concat [lrange $lines 0 [expr {$index - 1}]] [split $added \n] [lrange $lines $index end]] \n]
}

# STUDY DECKS

# Means over each edge's 20 % to 80 % window, the least cascode and driver
# currents there, and O1's range. A starved cascode marks the first stage at its
# limit, a driver near zero on the fall marks the output sink's.
proc study::edge_lines {} {
    global currents
    set expressions {}
    foreach {name expression about} $currents {
        dict set expressions $name $expression
    }
    set lines {"* CURRENTS DURING EACH EDGE" "let rl_current = (v(out)-v(mid))/1e4"}
    foreach {edge from to} {rise rise_low rise_high fall fall_high fall_low} {
        foreach {name expression about} $currents {
            lappend lines "meas tran ${edge}_${name} avg $expression from=$from to=$to"
            lappend lines "let ${edge}_${name}_ua = 1e6*${edge}_${name}"
            lappend lines "print ${edge}_${name}_ua"
        }
        foreach name {casc_a casc_b driver} {
            set expression [dict get $expressions $name]
            lappend lines "meas tran ${edge}_${name}_least min $expression from=$from to=$to"
            lappend lines "let ${edge}_${name}_least_ua = 1e6*${edge}_${name}_least"
            lappend lines "print ${edge}_${name}_least_ua"
        }
        lappend lines "meas tran ${edge}_o1_low min v(xdut.o1) from=$from to=$to"
        lappend lines "meas tran ${edge}_o1_high max v(xdut.o1) from=$from to=$to"
        lappend lines "let ${edge}_o1_low_v = ${edge}_o1_low"
        lappend lines "let ${edge}_o1_high_v = ${edge}_o1_high"
        lappend lines "print ${edge}_o1_low_v ${edge}_o1_high_v"
    }
    return [join $lines \n]
}

proc study::deck {bench text change} {
    if {[dict exists $change deck]} {
        set text [replace_lines $text [dict get $change deck]]
    }
    if {$bench eq "main_slew"} {
        set text [replace_lines $text {"cload out 0 20p" "cload studycl 0 20p\nvcl out studycl 0"}]
        return [before_endc $text [edge_lines]]
    }
    set lines [split $text \n]
    set index [lsearch -exact $lines op]
    if {$index < 0} {
        runlog::fail "deck: no op line"
    }
    set text [join [linsert $lines [expr {$index + 1}] "let idd_ua = -1e6*i(vsup)" "print idd_ua"] \n]
    return [before_endc $text "meas ac gain_db find loop_db at=10"]
}

proc study::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc study::spiceinit {folder} {
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1"
}

proc study::signoff_sim {config bench corner} {
    set start [clock milliseconds]
    if {[catch {exec signoff sim $config $bench --corner $corner --schematic --samples 0 2>@1} output]} {
        runlog::fail "signoff sim $bench at $corner failed:\n$output"
    }
    return [list [expr {([clock milliseconds] - $start) / 1000.0}] $output]
}

proc study::ngspice {folder} {
    global ROOT
    set start [clock milliseconds]
    cd $folder
    catch {exec ngspice -b -o run.log run.sp} message
    cd $ROOT
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# CORNERS
proc study::main {arguments} {
    global ROOT work benches attempts currents
    lassign [runlog::arguments $arguments {-config signoff/azamp.toml -corners "tt ss_hot ff_cold" -attempts "base sink_tail comp_38"} {} \
        "usage: tclsh study/slew/run.tcl ?-config signoff/azamp.toml? ?-corners {tt ss_hot ff_cold}? ?-attempts {base sink_tail comp_38}?"] options
    cd $ROOT
    set config [dict get $options -config]
    set label [file rootname [file tail $config]]
    set results {}
    foreach corner [dict get $options -corners] {
        foreach bench $benches {
            lassign [signoff_sim $config $bench $corner] seconds output
            set source [file join $work source $bench $corner]
            file delete -force $source
            file mkdir [file dirname $source]
            file copy [file join build signoff $label.sim.$bench spec $bench $corner] $source
            puts [format "%-8s %-10s signoff sim took %.1f s: %s" $corner $bench $seconds \
                [lindex [split [string trim $output] \n] 0]]
        }

        foreach attempt [dict get $options -attempts] {
            set change [dict get $attempts $attempt]
            foreach bench $benches {
                set source [file join $work source $bench $corner]
                set folder [file join $work $attempt $bench $corner]
                file delete -force $folder
                file mkdir $folder
                spiceinit $folder
                set cells [with_ammeters [runlog::read_text [file join $source cells.spice] netlist]]
                if {[dict exists $change units]} {
                    set cells [with_units $cells [dict get $change units]]
                }
                write [file join $folder cells.spice] $cells
                write [file join $folder run.sp] [deck $bench [runlog::read_text [file join $source run.sp] deck] $change]
                set seconds [ngspice $folder]
                set log [file join $folder run.log]

                # With no change, the deck with its ammeters must give signoff's figures
                if {$attempt eq "base"} {
                    foreach name [expr {$bench eq "main_slew" ? {rise_vus fall_vus} : {ugb_mhz pm_deg}}] {
                        set ours [runlog::figure $log $name]
                        set theirs [runlog::figure [file join $source run.log] $name]
                        if {abs($ours - $theirs) > 1e-3} {
                            runlog::fail "$corner $bench: $name is $ours with the ammeters and $theirs from signoff"
                        }
                    }
                }
                dict set results $attempt $corner $bench $log
                puts [format "%-8s %-10s %-10s study deck took %.1f s" $corner $attempt $bench $seconds]
            }
        }
    }

    # EDGES
    puts ""
    foreach {name expression about} $currents {
        puts [format "%-8s %s" $name $about]
    }
    foreach attempt [dict get $options -attempts] {
        puts "\n$attempt: currents during each edge, mean over 20 % to 80 % (uA), least cascode currents and O1's range (V)"
        puts [format "%-11s %-5s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s %8s %6s %6s" corner edge \
            V/us cc casc_a casc_b pair_a pair_b sink driver cl rl "least a" "least b" "least dr" o1_low o1_high]
        foreach corner [dict get $options -corners] {
            set log [dict get $results $attempt $corner main_slew]
            foreach edge {rise fall} {
                set row [list $corner $edge [runlog::figure $log ${edge}_vus]]
                foreach name {cc casc_a casc_b pair_a pair_b sink driver cl rl} {
                    lappend row [runlog::figure $log ${edge}_${name}_ua]
                }
                lappend row [runlog::figure $log ${edge}_casc_a_least_ua] [runlog::figure $log ${edge}_casc_b_least_ua] \
                    [runlog::figure $log ${edge}_driver_least_ua]
                lappend row [runlog::figure $log ${edge}_o1_low_v] [runlog::figure $log ${edge}_o1_high_v]
                puts [format "%-11s %-5s %7.2f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %8.1f %6.3f %6.3f" {*}$row]
            }
        }
    }

    # ATTEMPTS
    puts "\nattempts: lesser edge, loop and supply current (added against base)"
    puts [format "%-10s %-11s %8s %8s %8s %8s %9s %9s %9s" attempt corner "rise" "fall" "ugb MHz" "pm deg" "gain dB" "idd uA" "added uA"]
    foreach attempt [dict get $options -attempts] {
        foreach corner [dict get $options -corners] {
            set slew [dict get $results $attempt $corner main_slew]
            set loop [dict get $results $attempt $corner main_loop]
            set idd [runlog::figure $loop idd_ua]
            set added ""
            if {[dict exists $results base $corner]} {
                set added [format %.1f [expr {$idd - [runlog::figure [dict get $results base $corner main_loop] idd_ua]}]]
            }
            puts [format "%-10s %-11s %8.2f %8.2f %8.3f %8.2f %9.2f %9.1f %9s" $attempt $corner \
                [runlog::figure $slew rise_vus] [runlog::figure $slew fall_vus] [runlog::figure $loop ugb_mhz] [runlog::figure $loop pm_deg] \
                [runlog::figure $loop gain_db] $idd $added]
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    runlog::main slew [list study::main $argv]
}
