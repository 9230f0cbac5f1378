set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $ROOT checks runlog.tcl]
namespace eval study {}

set work build/study/slew
set benches {main_slew main_loop}

# Each attempt is one change against the committed benches and cells: bias
# sources of the deck replaced line for line, or C_C of another count of units.
# base is the adopted design. sink_tail and comp_38 are the attempts of the
# 51-unit study, comp_51 is the count before the cut, and iout_45 raises the
# output sink to see whether it shares the fall's limit.
set attempts {
    base {}
    sink_tail {deck {
        "bisink vdd isink i={25u*v(s)}" "bisink vdd isink i={30u*v(s)}"
        "bicp icp 0 i={10u*v(s)}" "bicp icp 0 i={15u*v(s)}"}}
    comp_38 {units 38}
    comp_51 {units 51}
    iout_45 {deck {"biout vdd iout i={35u*v(s)}" "biout vdd iout i={45u*v(s)}"}}
}

# Units of mimarray_comp as committed
set comp_units 39

# Ammeters put into azamp_main at the ports of its instances, each pattern
# matching one instance line
set ammeters {
    {^(XIN\s+\S+\s+\S+\s+)DA(\s+)DB(\s.*\sazamp_input)$} {\1DAP\2DBP\3} "VPA DAP DA 0\nVPB DBP DB 0"
    {^(XSINK\s+\S+\s+)O1(\s+)FB(\s.*\smirror_nfold)$} {\1O1S\2FBS\3} "VCA O1 O1S 0\nVCB FB FBS 0"
    {^(XRZ\s+O1\s+)Z(\s+\S+\s+resarray_rz)$} {\1ZR\2} "VCC ZR Z 0"
    {^(XDRV\s+O1\s+)OUT(\s+\S+\s+mirror_pdrv)$} {\1DR\2} "VDR DR OUT 0"
    {^(XOS\s+IOUT\s+)OUT(\s+\S+\s+mirror_nout)$} {\1OS\2} "VOS OUT OS 0"
}

# Ammeters put into a flat extracted azamp_main, one at a terminal of each
# device of the branch: the kind of device, the net its drain, source or end
# is on, the count of such devices, and whether the current is read into the
# device from the net or out of it
set terminal_ammeters {
    cc res_high_po o1 1 into
    casc_a nfet o1 8 into
    casc_b nfet fb 8 into
    pair_a pfet da 20 out
    pair_b pfet db 20 out
    sink nfet out 16 into
    driver pfet out 2 out
}

# Currents read during each edge in uA, positive in the direction named
set currents {
    cc {i(v.xdut.vcc)} "into C_C from O1, through xdut.xrz"
    casc_a {i(v.xdut.vca)} "folding cascode, side A, xdut.xsink OUT1 (O1)"
    casc_b {i(v.xdut.vcb)} "folding cascode, side B, xdut.xsink OUT2 (FB)"
    pair_a {i(v.xdut.vpa)} "pair, side A, xdut.xin DA"
    pair_b {i(v.xdut.vpb)} "pair, side B, xdut.xin DB"
    sink {i(v.xdut.vos)} "class-A output sink, xdut.xos OUT1"
    driver {i(v.xdut.vdr)} "output driver, xdut.xdrv D"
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
    foreach {pattern replacement source} $ammeters {
        set found 0
        set body [lmap line $body {
            if {[regsub -nocase $pattern [string trim $line] $replacement changed]} {
                incr found
                set line $changed
            }
            set line
        }]
        if {$found != 1} {
            runlog::fail "azamp_main: $found lines match \"$pattern\", expected 1"
        }
        lappend added {*}[split $source \n]
    }
    return [join [concat [lrange $lines 0 $first] $body $added [lrange $lines $last end]] \n]
}

# Extraction splits each net into pieces NET__k, so a terminal is on NET when it
# is NET or one of its pieces
proc study::on_net {terminal net} {
    set terminal [string tolower $terminal]
    return [expr {$terminal eq $net || [string first ${net}__ $terminal] == 0}]
}

# A flat extracted azamp_main with a 0 V source at the terminal of each device
# that a branch passes through. Returns the netlist, each branch's sum of
# ammeter currents, and the piece of O1 at the driver's gate.
proc study::with_terminal_ammeters {text} {
    global terminal_ammeters
    set lines [split $text \n]
    lassign [subckt_range $lines azamp_main] first last
    set body [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
    if {[lsearch -regexp $body {^\s*\+}] >= 0} {
        runlog::fail "azamp_main: continuation lines, expected one line a device"
    }
    set added {}
    set sums {}
    set gate ""
    foreach {name kind net count direction} $terminal_ammeters {
        set found 0
        set terms {}
        set body [lmap line $body {
            set words [regexp -all -inline {\S+} $line]
            set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
            set hits {}
            if {[string toupper [string index [lindex $words 0] 0]] eq "X" && [string match *${kind}* $model]} {
                foreach position [expr {$kind eq "res_high_po" ? {1 2} : {1 3}}] {
                    if {[on_net [lindex $words $position] $net]} {
                        lappend hits $position
                    }
                }
            }
            if {[llength $hits] > 1} {
                runlog::fail "azamp_main: [lindex $words 0] has both ends on $net"
            }
            if {[llength $hits] == 1} {
                incr found
                set position [lindex $hits 0]
                set piece [lindex $words $position]
                set cut study_${name}_$found
                if {$direction eq "into"} {
                    lappend added "v${name}$found $piece $cut 0"
                } else {
                    lappend added "v${name}$found $cut $piece 0"
                }
                lappend terms "i(v.xdut.v${name}$found)"
                if {$name eq "driver" && $gate eq ""} {
                    set gate [lindex $words 2]
                }
                set line [join [lreplace $words $position $position $cut]]
            }
            set line
        }]
        if {$found != $count} {
            runlog::fail "azamp_main: $found $kind devices with an end on $net, expected $count"
        }
        dict set sums $name [join $terms +]
    }
    if {![on_net $gate o1]} {
        runlog::fail "azamp_main: the driver's gate is on \"$gate\", expected a piece of o1"
    }
    set text [join [concat [lrange $lines 0 $first] $body $added [lrange $lines $last end]] \n]
    return [list $text $sums xdut.$gate]
}

# mimarray_comp with UNITS units between T and B, the last unit dropped or
# repeated under new names
proc study::with_units {text units} {
    global comp_units
    if {![string is integer -strict $units] || $units < 1} {
        runlog::fail "mimarray_comp: \"$units\" is not a count of units"
    }
    set lines [split $text \n]
    lassign [subckt_range $lines mimarray_comp] first last
    set kept {}
    set count 0
    set unit ""
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[regexp -nocase {^XC\d+\s+T\s+B\s} $line]} {
            incr count
            set unit $line
            if {$count > $units} {
                continue
            }
        }
        lappend kept $line
    }
    if {$count != $comp_units} {
        runlog::fail "mimarray_comp: $count units between T and B, expected $comp_units"
    }
    set names [lmap line [lrange $lines $first $last] {string tolower [lindex [regexp -all -inline {\S+} $line] 0]}]
    for {set index [expr {$count + 1}]} {$index <= $units} {incr index} {
        if {[lsearch -exact $names xc$index] >= 0} {
            runlog::fail "mimarray_comp: XC$index is taken, so no unit can be added under that name"
        }
        lappend kept [regsub -nocase {^XC\d+} $unit XC$index]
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
proc study::edge_lines {{sums {}} {o1 xdut.o1}} {
    global currents
    set lines {"* CURRENTS DURING EACH EDGE" "let rl_current = (v(out)-v(mid))/1e4"}
    set expressions {}
    foreach {name expression about} $currents {
        if {[dict exists $sums $name]} {
            lappend lines "let study_$name = [dict get $sums $name]"
            set expression study_$name
        }
        dict set expressions $name $expression
    }
    foreach {edge from to} {rise rise_low rise_high fall fall_high fall_low} {
        foreach name [dict keys $expressions] {
            set expression [dict get $expressions $name]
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
        lappend lines "meas tran ${edge}_o1_low min v($o1) from=$from to=$to"
        lappend lines "meas tran ${edge}_o1_high max v($o1) from=$from to=$to"
        lappend lines "let ${edge}_o1_low_v = ${edge}_o1_low"
        lappend lines "let ${edge}_o1_high_v = ${edge}_o1_high"
        lappend lines "print ${edge}_o1_low_v ${edge}_o1_high_v"
    }
    return [join $lines \n]
}

proc study::deck {bench text change {sums {}} {o1 xdut.o1}} {
    if {[dict exists $change deck]} {
        set text [replace_lines $text [dict get $change deck]]
    }
    if {$bench eq "main_slew"} {
        set text [replace_lines $text {"cload out 0 20p" "cload studycl 0 20p\nvcl out studycl 0"}]
        return [before_endc $text [edge_lines $sums $o1]]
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

proc study::signoff_sim {config bench corner view} {
    set command [list signoff sim $config $bench --corner $corner --samples 0]
    if {$view eq "schematic"} {
        lappend command --schematic
    }
    set start [clock milliseconds]
    if {[catch {exec {*}$command 2>@1} output]} {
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
    lassign [runlog::arguments $arguments {-config signoff/azamp.toml -corners "tt ss_hot ff_cold" -attempts base -view schematic} {} \
        "usage: tclsh study/slew/run.tcl ?-config signoff/azamp.toml? ?-corners {tt ss_hot ff_cold}? ?-attempts {base sink_tail comp_38 comp_51 iout_45}? ?-view schematic|extracted?"] options
    cd $ROOT
    set config [dict get $options -config]
    set view [dict get $options -view]
    if {$view ni {schematic extracted}} {
        runlog::fail "no view $view, expected schematic or extracted"
    }
    set runs [file join $work $view]
    set label [file rootname [file tail $config]]
    foreach attempt [dict get $options -attempts] {
        if {![dict exists $attempts $attempt]} {
            runlog::fail "no attempt $attempt, expected one of [dict keys $attempts]"
        }
    }
    set results {}
    foreach corner [dict get $options -corners] {
        foreach bench $benches {
            lassign [signoff_sim $config $bench $corner $view] seconds output
            set source [file join $runs source $bench $corner]
            file delete -force $source
            file mkdir [file dirname $source]
            file copy [file join build signoff $label.sim.$bench spec $bench $corner] $source
            puts [format "%-8s %-10s signoff sim took %.1f s: %s" $corner $bench $seconds \
                [lindex [split [string trim $output] \n] 0]]
        }

        foreach attempt [dict get $options -attempts] {
            set change [dict get $attempts $attempt]
            foreach bench $benches {
                set source [file join $runs source $bench $corner]
                set folder [file join $runs $attempt $bench $corner]
                file delete -force $folder
                file mkdir $folder
                spiceinit $folder
                set cells [runlog::read_text [file join $source cells.spice] netlist]
                set sums {}
                set o1 xdut.o1
                if {$view eq "schematic"} {
                    set cells [with_ammeters $cells]
                } else {
                    lassign [with_terminal_ammeters $cells] cells sums o1
                }
                if {[dict exists $change units]} {
                    set cells [with_units $cells [dict get $change units]]
                }
                write [file join $folder cells.spice] $cells
                write [file join $folder run.sp] [deck $bench [runlog::read_text [file join $source run.sp] deck] $change $sums $o1]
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
    if {$view eq "extracted"} {
        puts "Each branch of the extracted cell is the sum over the terminals of its devices on that net."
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
