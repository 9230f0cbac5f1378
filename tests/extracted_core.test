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

# PIECES MADE PORTS
case extracted_core.pieces {
    set null [study::extracted_null [study_case extracted.spice]]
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

# The swapped core must let the injection bench find the fingers on the pieces
case extracted_core.swap_then_inject {
    set null [study::extracted_null [study_case extracted.spice]]
    set text [study::swap [study_case core.spice] $null]
    if {[lsearch -exact [split $text \n] "XNULL INP null_sa VDD VDD__label2xt1 INP__label0xn5 null_sa__label1xt2 azamp_null"] < 0} {
        error "instance line not rewritten:\n$text"
    }
    if {[string first "XP1" $text] >= 0} {
        error "the schematic azamp_null is still there"
    }
    set folder [file join $::ROOT build tests extracted_core]
    file mkdir $folder
    set path [file join $folder swapped.spice]
    study::write $path $text
    set leaves [inject::flatten $path [inject::subckts $path] azamp_core]
    file delete $path
    set found [inject::fingers $leaves INP null_sa]
    if {[llength $found] != 2} {
        error "[llength $found] fingers found on INP and null_sa, 2 expected"
    }
}

# BAD INPUT
case extracted_core.no_ends {
    rejected {study::extracted_null [study_case extracted_no_ends.spice]} {expected one .subckt azamp_null and its .ends}
}

case extracted_core.missing_netlist {
    rejected {study::extracted_null [study_case absent.spice]} {absent.spice}
}

case extracted_core.two_instances {
    set null [study::extracted_null [study_case extracted.spice]]
    rejected {study::swap [study_case core_twice.spice] $null} {expected one instance of azamp_null, found 2}
}

case extracted_core.short_instance {
    set null [study::extracted_null [study_case extracted.spice]]
    rejected {study::swap [study_case core_short.spice] $null} {XNULL has 2 nets, azamp_null has 3 ports}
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
