source [file join $ROOT study extracted_core run.tcl]
source [file join $ROOT benches inject.tcl]

proc study_case {name} {
    global CASES
    return [file join $CASES extracted_core $name]
}

proc rejected {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error matching \"$pattern\", got \"$message\""
    }
    if {![regexp -- $pattern $message]} {
        error "the error \"$message\" does not match \"$pattern\""
    }
}

proc stand_ins {names} {
    set amplifiers {}
    foreach name $names {
        switch -- $name {
            main {lappend amplifiers [study::extracted [study_case extracted_main.spice] azamp_main]}
            null {lappend amplifiers [study::extracted [study_case extracted.spice] azamp_null]}
        }
    }
    return $amplifiers
}

# The swapped core flattened as the injection bench reads it
proc flat_core {text} {
    set folder [file join $::ROOT build tests extracted_core]
    file mkdir $folder
    set path [file join $folder swapped.spice]
    study::write $path $text
    set leaves [inject::flatten $path [inject::subckts $path] azamp_core]
    file delete $path
    return $leaves
}

proc finger_count {leaves source expected} {
    set found [llength [inject::fingers $leaves INP $source]]
    if {$found != $expected} {
        error "$found fingers found on INP and $source, $expected expected"
    }
}

proc has_line {text line} {
    if {[lsearch -exact [split $text \n] $line] < 0} {
        error "no line \"$line\" in:\n$text"
    }
}

# PIECES MADE PORTS
case extracted_core.pieces {
    set null [study::extracted [study_case extracted.spice] azamp_null]
    set pieces [dict get $null pieces]
    if {[dict keys $pieces] ne {VDD__label2xt1 INP__label0xn5 SA__label1xt2}} {
        error "pieces [dict keys $pieces]"
    }
    if {[dict get $pieces SA__label1xt2] ne {1 label1xt2} || [dict get $pieces INP__label0xn5] ne {0 label0xn5}} {
        error "piece positions $pieces"
    }
    if {[dict exists $pieces d__a_1_2t0]} {
        error "an inner net was made a port"
    }
}

case extracted_core.main_pieces {
    set main [study::extracted [study_case extracted_main.spice] azamp_main]
    if {[dict get $main cell] ne "azamp_main" || [dict get $main ports] ne {INP SA VDD}} {
        error "cell [dict get $main cell] with ports [dict get $main ports]"
    }
    if {[dict keys [dict get $main pieces]] ne {VDD__label2xt1 INP__label0xn5 SA__label1xt2}} {
        error "pieces [dict keys [dict get $main pieces]]"
    }
    if {[dict exists $main pieces o1__a_3_4t0]} {
        error "an inner net was made a port"
    }
}

# SWAP THEN INJECT
# Each amplifier's pair must be found on its pieces, the other's on its schematic
case extracted_core.swap_null_then_inject {
    set text [study::swap [study_case core.spice] [stand_ins null]]
    has_line $text "XNULL INP null_sa VDD VDD__xnull_label2xt1 INP__xnull_label0xn5 null_sa__xnull_label1xt2 azamp_null"
    has_line $text "XMAIN INP main_sa VDD azamp_main"
    set leaves [flat_core $text]
    finger_count $leaves null_sa 2
    finger_count $leaves main_sa 2
}

case extracted_core.swap_main_then_inject {
    set text [study::swap [study_case core.spice] [stand_ins main]]
    has_line $text "XMAIN INP main_sa VDD VDD__xmain_label2xt1 INP__xmain_label0xn5 main_sa__xmain_label1xt2 azamp_main"
    has_line $text "XNULL INP null_sa VDD azamp_null"
    set leaves [flat_core $text]
    finger_count $leaves main_sa 2
    finger_count $leaves null_sa 2
}

# The two stand-ins share piece names, which must not join across amplifiers
case extracted_core.swap_both_then_inject {
    set text [study::swap [study_case core.spice] [stand_ins {main null}]]
    if {[string first "XP1" $text] >= 0} {
        error "a schematic amplifier is still there:\n$text"
    }
    has_line $text "XMAIN INP main_sa VDD VDD__xmain_label2xt1 INP__xmain_label0xn5 main_sa__xmain_label1xt2 azamp_main"
    has_line $text "XNULL INP null_sa VDD VDD__xnull_label2xt1 INP__xnull_label0xn5 null_sa__xnull_label1xt2 azamp_null"
    set leaves [flat_core $text]
    finger_count $leaves main_sa 2
    finger_count $leaves null_sa 2
    foreach leaf $leaves {
        if {[string match XMAIN_* [dict get $leaf name]] && [lsearch -glob [dict get $leaf nets] *xnull*] >= 0} {
            error "[dict get $leaf name] reaches a piece of the nulling amplifier: [dict get $leaf nets]"
        }
    }
}

# AMPLIFIER OPTION
case extracted_core.option_values {
    if {[study::chosen "main null"] ne {azamp_main azamp_null} || [study::chosen main] ne {azamp_main}
            || [study::chosen null] ne {azamp_null}} {
        error "option read wrong"
    }
}

case extracted_core.option_bad {
    foreach text {"" "main main" both "main core"} {
        rejected [list study::chosen $text] {-amplifiers takes main, null or both once each}
    }
}

case extracted_core.bench_values {
    if {[study::benches "core_inject_null core_az"] ne {core_inject_null core_az}} {
        error "bench option read wrong"
    }
}

case extracted_core.bench_bad {
    foreach text {"" "core_az core_az" core_loop1} {
        rejected [list study::benches $text] {-benches takes each of core_az core_inject_main core_inject_null at most once}
    }
}

# BAD INPUT
case extracted_core.no_ends {
    rejected {study::extracted [study_case extracted_no_ends.spice] azamp_null} {expected one .subckt azamp_null and its .ends}
}

case extracted_core.missing_netlist {
    rejected {study::extracted [study_case absent.spice] azamp_null} {absent.spice: no such extracted netlist}
}

case extracted_core.main_missing_netlist {
    rejected {study::extracted [study_case absent_main.spice] azamp_main} {absent_main.spice: no such extracted netlist}
}

case extracted_core.main_no_ends {
    rejected {study::extracted [study_case extracted_main_no_ends.spice] azamp_main} {expected one .subckt azamp_main and its .ends}
}

case extracted_core.main_garbled {
    rejected {study::extracted [study_case extracted_main_garbled.spice] azamp_main} {expected one .subckt azamp_main and its .ends}
}

case extracted_core.main_empty {
    rejected {study::extracted [study_case extracted_main_empty.spice] azamp_main} {expected one .subckt azamp_main and its .ends}
}

case extracted_core.main_two_cells {
    rejected {study::extracted [study_case extracted_main_two_cells.spice] azamp_main} {expected one .subckt azamp_main and its .ends}
}

case extracted_core.wrong_cell {
    rejected {study::extracted [study_case extracted.spice] azamp_main} {expected one .subckt azamp_main and its .ends}
    rejected {study::extracted [study_case extracted_main.spice] azamp_null} {expected one .subckt azamp_null and its .ends}
}

case extracted_core.main_cut_header {
    set main [study::extracted [study_case extracted_main_cut_header.spice] azamp_main]
    rejected {study::swap [study_case core.spice] [list $main]} {XMAIN has 3 nets, azamp_main has 1 ports|the schematic azamp_main has ports INP SA VDD, the extracted one INP$}
}

case extracted_core.main_port_order {
    set main [study::extracted [study_case extracted_main_port_order.spice] azamp_main]
    rejected {study::swap [study_case core.spice] [list $main]} {the extracted one SA INP VDD}
}

case extracted_core.two_instances {
    rejected {study::swap [study_case core_twice.spice] [stand_ins null]} {expected one instance of azamp_null, found 2}
}

case extracted_core.short_instance {
    rejected {study::swap [study_case core_short.spice] [stand_ins null]} {XNULL has 2 nets, azamp_null has 3 ports}
}

case extracted_core.main_not_in_core {
    rejected {study::swap [study_case core_twice.spice] [stand_ins main]} {expected one .subckt of azamp_main, found 0}
}

case extracted_core.piece_net_taken {
    rejected {study::swap [study_case core_taken.spice] [stand_ins {main null}]} {net null_sa__xnull_label1xt2 of a promoted piece is already in use}
}

# RERUN AGAINST SIGNOFF
case extracted_core.same_inside {
    study::same_figure [study_case figure_a.log] [study_case figure_inside.log] signed_uv 1e-3
    study::same_figure [study_case figure_inside.log] [study_case figure_a.log] signed_uv 1e-3
}

case extracted_core.same_outside {
    rejected {study::same_figure [study_case figure_a.log] [study_case figure_outside.log] signed_uv 1e-3} {more than 1e-3 apart}
    rejected {study::same_figure [study_case figure_outside.log] [study_case figure_a.log] signed_uv 1e-3} {more than 1e-3 apart}
}

case extracted_core.same_missing_figure {
    rejected {study::same_figure [study_case figure_a.log] [study_case figure_missing.log] signed_uv 1e-3} {expected one line}
}

case extracted_core.same_garbled_figure {
    rejected {study::same_figure [study_case figure_a.log] [study_case figure_garbled.log] signed_uv 1e-3} {signed_uv}
}
