source [file join $ROOT study slew run.tcl]

proc study_case {name} {
    global CASES
    return [file join $CASES slew_study $name]
}

proc rejected {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error matching \"$pattern\", got \"$message\""
    }
    if {![regexp -- $pattern $message]} {
        error "the error \"$message\" does not match \"$pattern\""
    }
}

proc has_line {text line} {
    if {[lsearch -exact [split $text \n] $line] < 0} {
        error "no line \"$line\" in:\n$text"
    }
}

# AMMETERS
case slew_study.ammeters {
    set text [study::with_ammeters [runlog::read_text [study_case main.spice] netlist]]
    foreach line {"XRZ O1 ZR VSS sky130_fd_pr__res_high_po_2p85 l=33.8" "VCC ZR Z 0"
                  "XSINK ISINK O1S FBS ICN DA DB VSS mirror_nfold" "VCA O1 O1S 0" "VCB FB FBS 0"
                  "XPAIR DAP DBP INP INN SA SB VDD ccpair_pin" "VPA DAP DA 0" "VPB DBP DB 0"
                  "XOS8 OS IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2" "VOS OUT OS 0"
                  "XDR2 DR O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1" "VDR DR OUT 0"} {
        has_line $text $line
    }
    set lines [split [string trim $text] \n]
    if {[lsearch -all -regexp $lines {^XOS\d+ OUT }] ne "" || [string tolower [lindex $lines end]] ne ".ends"} {
        error "an output sink left on OUT, or the ammeters fell outside the subckt:\n$text"
    }
}

case slew_study.ammeters_no_driver {
    rejected {study::with_ammeters [runlog::read_text [study_case main_no_driver.spice] netlist]} \
        {0 lines match "\^\(XDR\\d\+\) OUT ", expected 2}
}

# C_C UNITS
case slew_study.units {
    set text [study::with_units [runlog::read_text [study_case comp.spice] netlist] 38]
    set units [lsearch -all -regexp [split $text \n] {^XC\d+ T B }]
    if {[llength $units] != 38 || [lsearch -exact [split $text \n] ".ends"] < 0} {
        error "[llength $units] units kept, 38 expected"
    }
    has_line $text "XC38 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35"
}

case slew_study.units_short {
    rejected {study::with_units [runlog::read_text [study_case comp_short.spice] netlist] 38} \
        {50 units between T and B, expected 51}
}

# DECK EDITS
case slew_study.replace_missing {
    rejected {study::replace_lines "vsup vdd 0 5\nbisink vdd isink i=1u" {"bisink vdd isink i={25u*v(s)}" x}} \
        {0 lines "bisink}
}

case slew_study.two_endc {
    rejected {study::before_endc ".control\n.endc\n.control\n.endc" "print x"} {2 .endc lines}
}

# CURRENTS DURING EACH EDGE
# The stand-in's currents differ between the edges, so a window read on the
# wrong edge shows
proc near {log name expected tolerance} {
    set value [runlog::figure $log $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected within $tolerance"
    }
}

case slew_study.edge_currents {
    global ROOT
    set folder [file join $ROOT build tests slew_study edges]
    file delete -force $folder
    file mkdir $folder
    set lines [list "Stand-in for the slew study's edge currents" [runlog::read_text [study_case edges.cir] stand-in] \
        .control ".include [file join $ROOT benches slew.spice]" [study::edge_lines] .endc .end]
    study::write [file join $folder run.sp] [join $lines \n]
    set here [pwd]
    cd $folder
    try {
        catch {exec ngspice -b run.sp > run.log 2>@1}
    } finally {
        cd $here
    }
    set log [file join $folder run.log]
    near $log rise_vus 5 1e-3
    near $log fall_vus 4 1e-3
    near $log rise_cc_ua 50 1e-3
    near $log fall_cc_ua -70 1e-3
    near $log rise_cl_ua 100 0.1
    near $log fall_cl_ua -80 0.1
    near $log rise_casc_b_least_ua 13 1e-3
    near $log fall_driver_least_ua 90 1e-3
    near $log rise_sink_ua 280 1e-3
    near $log fall_o1_low_v 3 1e-6
    near $log rise_rl_ua 0 0.01
}
