source [file join $ROOT benches inject.tcl]

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        error "expected an error matching \"$pattern\" from $script, got the result \"$message\""
    }
    if {![regexp -- $pattern $message]} {
        error "the error \"$message\" from $script does not match \"$pattern\""
    }
    if {[dict get $options -errorcode] ne {RUNLOG INPUT}} {
        error "the error \"$message\" has code [dict get $options -errorcode], not a refused input"
    }
}

proc netlist {name} {
    global CASES
    return [file join $CASES inject $name]
}

proc moved {name cell gate source expected} {
    set path [netlist $name]
    return [inject::rewrite $path [inject::subckts $path] $cell $gate $source $expected inject]
}

proc has_line {text line} {
    if {[lsearch -exact [split $text \n] $line] < 0} {
        error "no line \"$line\" in:\n$text"
    }
}

proc names_moved {text} {
    set names {}
    foreach line [split $text \n] {
        if {[lindex $line 2] eq "inject"} {
            lappend names [lindex $line 0]
        }
    }
    return [lsort $names]
}

# NESTED SCHEMATIC
# Both amplifiers hold the same pair cell, so the choice rests on the source net alone
case inject.nested_main {
    set text [moved nested.spice core INP main_sa 2]
    if {[names_moved $text] ne {XMAIN_XPAIR_XA1 XMAIN_XPAIR_XA2}} {
        error "moved [names_moved $text]"
    }
    has_line $text "XMAIN_XPAIR_XA2 main_sa inject XMAIN_DA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2"
    has_line $text ".subckt core VDD VSS INP INN OUT inject"
}

case inject.nested_null {
    set text [moved nested.spice core INP null_sa 2]
    if {[names_moved $text] ne {XNULL_XPAIR_XA1 XNULL_XPAIR_XA2}} {
        error "moved [names_moved $text]"
    }
}

case inject.nested_other_side {
    set path [netlist nested.spice]
    set leaves [inject::flatten $path [inject::subckts $path] core]
    if {[llength [inject::fingers $leaves INP main_sb]] != 0} {
        error "a finger of INP on main_sb was chosen"
    }
    if {[llength [inject::fingers $leaves INN main_sb]] != 2} {
        error "expected the two INN fingers on main_sb"
    }
}

case inject.nested_names {
    set text [moved nested.spice core INP main_sa 2]
    has_line $text "R_XMAIN_R1 main_sa main_sb 2k"
    has_line $text "C_XNULL_C1 XNULL_DA 0 1p"
    has_line $text "XNULL_XLOAD XNULL_DA null_out VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1"
    has_line $text "XMAIN_XPAIR_XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 m=2"
}

# EXTRACTED NETLISTS
case inject.split_nets {
    set text [moved split.spice core INP main_sa 2]
    if {[names_moved $text] ne {X0 X1}} {
        error "moved [names_moved $text]"
    }
    has_line $text "X0 main_sa__label3xt1 inject XMAIN_DA VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=2.85 ps=20.57 w=10 l=2"
    has_line $text "Rw0 INP INP__label1xt2 12.5"
}

case inject.split_nets_null {
    if {[names_moved [moved split.spice core INP null_sa 1]] ne {X2}} {
        error "expected X2 alone"
    }
}

# Magic's own extraction of the input pair, side A on GA and SA, side B on GB and SB
case inject.extracted_pair {
    set path [netlist ccpair_pin_extracted.spice]
    set leaves [inject::flatten $path [inject::subckts $path] ccpair_pin]
    foreach {gate source count} {GA SA 20 GB SB 20 GA SB 0 GB SA 0} {
        set found [llength [inject::fingers $leaves $gate $source]]
        if {$found != $count} {
            error "$found fingers of $gate on $source, expected $count"
        }
    }
}

# COUNT
case inject.count_one_short {
    refused {moved split.spice core INP main_sa 3} {2 fingers have the gate on INP and a diffusion on main_sa, expected 3}
}

case inject.count_one_over {
    refused {moved split.spice core INP main_sa 1} {2 fingers have the gate on INP and a diffusion on main_sa, expected 1}
}

case inject.count_none {
    refused {moved split.spice core INN main_sa 1} {0 fingers have the gate on INN and a diffusion on main_sa}
}

# GARBLED NETLISTS
case inject.port_taken {
    refused {moved port_taken.spice core INP main_sa 1} {net inject is already used}
}

case inject.no_ends {
    refused {inject::subckts [netlist no_ends.spice]} {has no \.ends}
}

case inject.defined_twice {
    refused {inject::subckts [netlist twice.spice]} {defined twice}
}

case inject.source_inside {
    refused {moved source_inside.spice core INP main_sa 1} {element V1 is not a subckt}
}

case inject.port_count {
    refused {moved port_count.spice core INP main_sa 1} {X1 gives 2 nets to the 3 ports of pair}
}

case inject.parameter_inside {
    refused {moved parameter_inside.spice core INP main_sa 1} {which a flat copy cannot keep}
}

case inject.no_cell {
    refused {moved split.spice azamp_core INP main_sa 2} {no \.subckt azamp_core}
}

case inject.missing_netlist {
    refused {inject::subckts [netlist absent.spice]} {no such netlist}
}

# SELF-CHECK
case inject.check_inside {
    set log [netlist check_inside.log]
    if {abs([inject::self_check $log plus] - 0.9501) > 1e-9 || abs([inject::self_check $log minus] - 1.0499) > 1e-9} {
        error "ratios not read back"
    }
}

case inject.check_low {
    refused {inject::self_check [netlist check_low.log] plus} {OUT moved 0\.9499 times the plus injection}
}

case inject.check_high {
    refused {inject::self_check [netlist check_high.log] minus} {OUT moved 1\.05 times the minus injection.*outside 0\.95 to 1\.05}
}

case inject.check_garbled {
    refused {inject::self_check [netlist check_garbled.log] plus} {garbled check_plus}
}

case inject.check_missing {
    refused {inject::self_check [netlist check_missing.log] plus} {expected one line "check_plus = number", found 0}
}

case inject.check_voided {
    refused {inject::self_check [netlist check_voided.log] plus} {the run was voided}
}

# BENCH CIRCUIT
case inject.circuit_running {
    set lines [inject::circuit [file join $ROOT benches core_az.sp] azamp_core inject ""]
    set dut [lsearch -inline -regexp $lines {^xdut }]
    if {[lrange $dut end-1 end] ne {inject azamp_core}} {
        error "xdut line is \"$dut\""
    }
    if {[lsearch -exact $lines ".include \"[file join $ROOT benches clock.spice]\""] < 0} {
        error "the clock is not included by its full path: $lines"
    }
    if {[lsearch -regexp $lines {^Auto-zeroed}] >= 0} {
        error "the title line was kept"
    }
}

case inject.circuit_held {
    set lines [inject::circuit [file join $ROOT benches core_az.sp] azamp_core inject 2]
    if {[lsearch -regexp $lines {clock\.spice}] >= 0} {
        error "the running clock is still included"
    }
    foreach line {"vphi1 phi1n 0 {vdd}" "vphi2 phi2n 0 0"} {
        if {[lsearch -exact $lines $line] < 0} {
            error "no line \"$line\""
        }
    }
}

case inject.circuit_bad_phase {
    refused {inject::circuit [file join $ROOT benches core_az.sp] azamp_core inject 3} {no phase 3}
}

case inject.circuit_no_clock {
    refused {inject::circuit [netlist other_clock.sp] azamp_core inject 1} {no \.include of clock\.spice}
}

case inject.circuit_no_dut {
    refused {inject::circuit [netlist no_dut.sp] azamp_core inject ""} {no xdut line}
}

case inject.circuit_other_dut {
    refused {inject::circuit [netlist other_dut.sp] azamp_core inject ""} {xdut is not an instance of azamp_core}
}

# COMMAND LINE
case inject.usage {
    expect_fail [run_script benches/inject.tcl -pair other -fingers 20] {usage: tclsh benches/inject.tcl}
}

case inject.no_count {
    expect_fail [run_script benches/inject.tcl -pair main -fingers 0] {-fingers must be a count above zero}
}

case inject.outside_signoff {
    expect_fail [run_script benches/inject.tcl -pair main -fingers 20] {SIGNOFF_NETLIST is not set}
}
