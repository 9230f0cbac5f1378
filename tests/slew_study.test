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
    foreach line {"XIN INP INN DAP DBP AP AN SA SB ITAIL IAUX VDD VSS azamp_input" "VPA DAP DA 0" "VPB DBP DB 0"
                  "XSINK ISINK O1S FBS ICN DA DB VSS mirror_nfold" "VCA O1 O1S 0" "VCB FB FBS 0"
                  "XRZ O1 ZR VSS resarray_rz" "VCC ZR Z 0"
                  "XDRV O1 DR VDD mirror_pdrv" "VDR DR OUT 0"
                  "XOS IOUT OS VSS mirror_nout" "VOS OUT OS 0"
                  "XLOAD FB O1 ICP LX VDD mirror_pload" "XCC Z OUT VSS mimarray_comp"} {
        has_line $text $line
    }
    set lines [split [string trim $text] \n]
    if {[string tolower [lindex $lines end]] ne ".ends"} {
        error "the ammeters fell outside the subckt:\n$text"
    }
}

case slew_study.ammeters_no_driver {
    rejected {study::with_ammeters [runlog::read_text [study_case main_no_driver.spice] netlist]} \
        {0 lines match "\^\(XDRV.*mirror_pdrv.*expected 1}
}

# The flat netlist that the study was first written for has no input stage instance
case slew_study.ammeters_flat {
    rejected {study::with_ammeters [runlog::read_text [study_case main_flat.spice] netlist]} \
        {0 lines match "\^\(XIN.*azamp_input.*expected 1}
}

case slew_study.ammeters_twice {
    set text [runlog::read_text [study_case main.spice] netlist]
    set text [string map {"XOS IOUT OUT VSS mirror_nout" "XOS IOUT OUT VSS mirror_nout\nXOS IOUT OUT VSS mirror_nout"} $text]
    rejected {study::with_ammeters $text} {2 lines match "\^\(XOS.*expected 1}
}

case slew_study.ammeters_no_subckt {
    rejected {study::with_ammeters [runlog::read_text [study_case comp.spice] netlist]} {no complete .subckt azamp_main}
}

# AMMETERS ON AN EXTRACTED NETLIST
case slew_study.terminal_ammeters {
    lassign [study::with_terminal_ammeters [runlog::read_text [study_case extracted.spice] netlist]] text sums o1
    foreach line {"vcc1 o1__a_2t0 study_cc_1 0" "X0 z__a_1t0 study_cc_1 VSS__label1xt0 sky130_fd_pr__res_high_po_2p85 l=33.8"
                  "vcasc_a2 o1__a_2t2 study_casc_a_2 0" "X3 da__a_3t1 ICN__label2xt1 study_casc_a_2 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4"
                  "vcasc_b1 fb__a_4t0 study_casc_b_1 0"
                  "vpair_a1 study_pair_a_1 da__a_3t10 0" "vpair_b20 study_pair_b_20 db__a_5t29 0"
                  "vsink16 OUT__label10xt15 study_sink_16 0"
                  "vdriver1 study_driver_1 OUT__label10xt20 0" "vdriver2 study_driver_2 OUT__label10xt21 0"
                  "X60 o1__a_2t20 ICP__label9xt0 lx__a_7t0 VDD__label6xt1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=6"
                  "X62 o10__a_8t0 ICN__label2xt20 VSS__label1xt5 VSS__label1xt5 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4"} {
        has_line $text $line
    }
    foreach {name count} {cc 1 casc_a 8 casc_b 8 pair_a 20 pair_b 20 sink 16 driver 2} {
        set terms [split [dict get $sums $name] +]
        if {[llength $terms] != $count || [lindex $terms end] ne "i(v.xdut.v$name$count)"} {
            error "$name sums [dict get $sums $name], expected $count terms"
        }
    }
    if {$o1 ne "xdut.o1__a_2t30"} {
        error "O1 read at $o1"
    }
    if {[llength [lsearch -all -regexp [split $text \n] {^v\S+ \S+ \S+ 0$}]] != 75} {
        error "not 75 ammeters:\n$text"
    }
}

case slew_study.terminal_ammeters_one_driver {
    rejected {study::with_terminal_ammeters [runlog::read_text [study_case extracted_one_driver.spice] netlist]} \
        {1 pfet devices with an end on out, expected 2}
}

case slew_study.terminal_ammeters_both_ends {
    rejected {study::with_terminal_ammeters [runlog::read_text [study_case extracted_short.spice] netlist]} \
        {X82 has both ends on out}
}

case slew_study.terminal_ammeters_continuation {
    set text [string map {" l=33.8" "\n+ l=33.8"} [runlog::read_text [study_case extracted.spice] netlist]]
    rejected {study::with_terminal_ammeters $text} {continuation lines}
}

# The schematic hierarchy has no device of its own on o1, so nothing can be cut there
case slew_study.terminal_ammeters_schematic {
    rejected {study::with_terminal_ammeters [runlog::read_text [study_case main.spice] netlist]} \
        {0 res_high_po devices with an end on o1, expected 1}
}

case slew_study.on_net {
    foreach {terminal net expected} {o1 o1 1 O1__a_2t0 o1 1 o10__a_8t0 o1 0 xo1__a o1 0 OUT__label3xt8 out 1 OUTX out 0} {
        if {[study::on_net $terminal $net] != $expected} {
            error "$terminal on $net: [study::on_net $terminal $net], expected $expected"
        }
    }
}

# C_C UNITS
proc unit_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^XC\d+ T B }]
}

case slew_study.units_more {
    set text [study::with_units [runlog::read_text [study_case comp.spice] netlist] 41]
    set units [unit_lines $text]
    if {[llength $units] != 41 || [lsearch -exact [split $text \n] ".ends"] < 0} {
        error "[llength $units] units, 41 expected"
    }
    has_line $text "XC40 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35"
    has_line $text "XC41 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35"
    if {[llength [lsearch -all -regexp [split $text \n] {^XD\d+ B B }]] != 36} {
        error "the dummies did not stay:\n$text"
    }
}

case slew_study.units_fewer {
    set text [study::with_units [runlog::read_text [study_case comp.spice] netlist] 38]
    set units [unit_lines $text]
    if {[llength $units] != 38 || [lsearch -regexp $units {^XC39 }] >= 0} {
        error "[llength $units] units or XC39 kept, 38 expected"
    }
}

case slew_study.units_same {
    set text [runlog::read_text [study_case comp.spice] netlist]
    if {[study::with_units $text 39] ne $text} {
        error "39 units changed the netlist"
    }
}

case slew_study.units_one {
    set units [unit_lines [study::with_units [runlog::read_text [study_case comp.spice] netlist] 1]]
    if {$units ne {{XC1 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35}}} {
        error "kept $units"
    }
}

case slew_study.units_none {
    rejected {study::with_units [runlog::read_text [study_case comp.spice] netlist] 0} {"0" is not a count of units}
}

case slew_study.units_garbled {
    rejected {study::with_units [runlog::read_text [study_case comp.spice] netlist] 3x} {"3x" is not a count of units}
}

case slew_study.units_short {
    rejected {study::with_units [runlog::read_text [study_case comp_short.spice] netlist] 38} \
        {38 units between T and B, expected 39}
}

case slew_study.units_name_taken {
    set text [string map {"XD1 B B" "XC40 B B"} [runlog::read_text [study_case comp.spice] netlist]]
    rejected {study::with_units $text 41} {XC40 is taken}
}

case slew_study.units_missing {
    rejected {study::with_units [runlog::read_text [study_case nothing.spice] netlist] 38} {no such netlist}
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

case slew_study.edge_sums {
    global ROOT
    set folder [file join $ROOT build tests slew_study sums]
    file delete -force $folder
    file mkdir $folder
    set sums {sink "i(v.xdut.vos)+i(v.xdut.vdr)" cc "i(v.xdut.vca)"}
    set lines [list "Stand-in for the slew study's summed currents" [runlog::read_text [study_case edges.cir] stand-in] \
        .control ".include [file join $ROOT benches slew.spice]" [study::edge_lines $sums xdut.o1] .endc .end]
    study::write [file join $folder run.sp] [join $lines \n]
    set here [pwd]
    cd $folder
    try {
        catch {exec ngspice -b run.sp > run.log 2>@1}
    } finally {
        cd $here
    }
    set log [file join $folder run.log]
    near $log rise_sink_ua 370 1e-3
    near $log fall_cc_ua 12 1e-3
    near $log fall_driver_least_ua 90 1e-3
    near $log rise_o1_high_v 3 1e-6
}
