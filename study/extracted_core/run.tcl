set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $ROOT checks runlog.tcl]
namespace eval study {}

set config signoff/azamp.toml
set work build/study/extracted_core
set amplifiers {main azamp_main null azamp_null}
set figures {
    core_az {offset_uv signed_uv idd_ma settle_periods}
    core_inject_main {main_fingers main_check_plus main_check_minus
        main_plus_uv main_minus_uv main_plus_signed_uv main_minus_signed_uv}
    core_inject_null {null_fingers null_check_plus null_check_minus
        null_plus_uv null_minus_uv null_plus_signed_uv null_minus_signed_uv}
}

# EXTRACTED AMPLIFIERS
# Pieces of a port's net (SA__label7xt3) become ports of their own, so that a
# flat copy of the core names them as signoff names an extracted top cell's
# pieces, which the injection bench expects.
proc study::extracted {path cell} {
    set lines [runlog::spice_lines [runlog::read_text $path "extracted netlist"]]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set last [regexp -all -inline {\S+} [lindex $lines end]]
    set heads [llength [lsearch -all -regexp -nocase $lines {^\.subckt\M}]]
    set ends [llength [lsearch -all -regexp -nocase $lines {^\.ends\M}]]
    if {$heads != 1 || $ends != 1
            || ![string equal -nocase [lindex $header 0] .subckt]
            || ![string equal -nocase [lindex $header 1] $cell]
            || ![string equal -nocase [lindex $last 0] .ends]
            || ([llength $last] > 1 && ![string equal -nocase [lindex $last 1] $cell])} {
        runlog::fail "$path: expected one .subckt $cell and its .ends"
    }
    set ports [lrange $header 2 end]
    if {[llength $ports] == 0} {
        runlog::fail "$path: .subckt $cell has no ports"
    }

    set pieces {}
    foreach line [lrange $lines 1 end-1] {
        foreach word [regexp -all -inline {\S+} $line] {
            if {[string first = $word] >= 0 || ![regexp {^([^_]+)__(.+)$} $word -> base suffix]} {
                continue
            }
            set index [lsearch -exact -nocase $ports $base]
            if {$index >= 0 && ![dict exists $pieces $word]} {
                dict set pieces $word [list $index $suffix]
            }
        }
    }
    set body [lreplace $lines 0 0 "[lindex $lines 0] [dict keys $pieces]"]
    return [dict create cell $cell ports $ports pieces $pieces text [join $body \n]]
}

# CORE WITH EXTRACTED AMPLIFIERS
# A piece joins a net of the parent named NET__INSTANCE_SUFFIX. Both amplifiers
# hold pieces of the same name on VDD, VSS and INP, so a name without the
# instance would short a piece of one amplifier to a piece of the other.
proc study::swap {path amplifiers} {
    set lines [runlog::spice_lines [runlog::read_text $path "cells netlist"]]
    set chosen {}
    foreach amplifier $amplifiers {
        dict set chosen [string tolower [dict get $amplifier cell]] $amplifier
    }
    set defined {}
    set placed {}
    set added {}
    set out {}
    set skipping 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$skipping} {
            if {$first eq ".ends"} {
                set skipping 0
            }
            continue
        }

        # schematic definition
        set name [string tolower [lindex $words 1]]
        if {$first eq ".subckt" && [dict exists $chosen $name]} {
            set amplifier [dict get $chosen $name]
            set ports [lrange $words 2 end]
            if {[string tolower $ports] ne [string tolower [dict get $amplifier ports]]} {
                runlog::fail "$path: the schematic $name has ports $ports,\
                    the extracted one [dict get $amplifier ports]"
            }
            dict incr defined $name
            lappend out [dict get $amplifier text]
            set skipping 1
            continue
        }

        # instance
        set model [string tolower [lindex $words end]]
        if {[string match x* $first] && [dict exists $chosen $model]} {
            set amplifier [dict get $chosen $model]
            set instance [lindex $words 0]
            set nets [lrange $words 1 end-1]
            set count [llength [dict get $amplifier ports]]
            if {[llength $nets] != $count} {
                runlog::fail "$path: $instance has [llength $nets] nets, $model has $count ports"
            }
            foreach {piece where} [dict get $amplifier pieces] {
                lassign $where index suffix
                set net [lindex $nets $index]__[string tolower $instance]_$suffix
                lappend nets $net
                lappend added $net
            }
            lappend out [join [concat $instance $nets [lindex $words end]]]
            dict incr placed $model
            continue
        }
        lappend out $line
    }
    if {$skipping} {
        runlog::fail "$path: a swapped .subckt has no .ends"
    }
    foreach name [dict keys $chosen] {
        foreach {what counts} [list ".subckt of" $defined "instance of" $placed] {
            set found [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
            if {$found != 1} {
                runlog::fail "$path: expected one $what $name, found $found"
            }
        }
    }

    # new nets must be new
    set words {}
    foreach word [regexp -all -inline {\S+} [string tolower [join $lines \n]]] {
        dict set words $word 1
    }
    set seen {}
    foreach net $added {
        set key [string tolower $net]
        if {[dict exists $words $key] || [dict exists $seen $key]} {
            runlog::fail "$path: net $net of a promoted piece is already in use"
        }
        dict set seen $key 1
    }
    return [join $out \n]
}

# COMMAND LINE

proc study::chosen {text} {
    global amplifiers
    set names [regexp -all -inline {\S+} $text]
    if {[llength $names] == 0 || [llength [lsort -unique $names]] != [llength $names]} {
        runlog::fail "-amplifiers takes main, null or both once each, not \"$text\""
    }
    set cells {}
    foreach name $names {
        if {![dict exists $amplifiers $name]} {
            runlog::fail "-amplifiers takes main, null or both once each, not \"$text\""
        }
        lappend cells [dict get $amplifiers $name]
    }
    return $cells
}

proc study::benches {text} {
    global figures
    set names [regexp -all -inline {\S+} $text]
    if {[llength $names] == 0 || [llength [lsort -unique $names]] != [llength $names]} {
        runlog::fail "-benches takes each of [dict keys $figures] at most once, not \"$text\""
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            runlog::fail "-benches takes each of [dict keys $figures] at most once, not \"$text\""
        }
    }
    return $names
}

# RUNS

proc study::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc study::run {command} {
    if {[catch {exec {*}$command 2>@1} output]} {
        runlog::fail "[lindex $command 0] failed:\n$output"
    }
    return $output
}

# A run that stops is reported with the end of its log
proc study::logged {log command} {
    if {[catch {exec {*}$command >& $log}]} {
        set tail [lrange [split [string trim [runlog::read_text $log "run log"]] \n] end-2 end]
        runlog::fail "[lindex $command 0] stopped, see $log:\n[join $tail \n]"
    }
}

# A figure of two run logs that must agree within a tolerance
proc study::same_figure {ours theirs name tolerance} {
    set a [runlog::figure $ours $name]
    set b [runlog::figure $theirs $name]
    if {abs($a - $b) > $tolerance} {
        runlog::fail "$name is $a in $ours and $b in $theirs, more than $tolerance apart"
    }
}

proc study::spiceinit {folder} {
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1"
}

proc study::seconds {start} {
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# CORNERS
# Each bench runs once on the schematic core by signoff sim, and once more in
# its own folder on the same decks with the extracted amplifiers
proc study::main {arguments} {
    global ROOT config work figures
    set all [dict keys $figures]
    lassign [runlog::arguments $arguments [list -corners "tt ss_hot ff_cold" -amplifiers "main null" -benches $all] {} \
        "usage: tclsh study/extracted_core/run.tcl ?-corners {tt ss_hot ff_cold}? ?-amplifiers {main null}?\
        ?-benches {$all}?"] options
    set cells [chosen [dict get $options -amplifiers]]
    set benches [benches [dict get $options -benches]]
    cd $ROOT

    run [list signoff extract -j 1 $config {*}$cells]
    set swapped {}
    foreach cell $cells {
        set amplifier [extracted [file join build extracted $cell.spice] $cell]
        lappend swapped $amplifier
        puts "$cell extracted: [dict size [dict get $amplifier pieces]] pieces of port nets made ports"
    }

    foreach corner [dict get $options -corners] {
        foreach bench $benches {
            set names [dict get $figures $bench]
            set out [file join $work signoff $bench $corner]
            run [list signoff sim -j 1 $config $bench --corner $corner --samples 0 --out $out]
            set source [file join $out spec $bench $corner]
            set folder [file join $work $bench $corner]
            file delete -force $folder
            file mkdir $folder
            write [file join $folder cells.spice] [swap [file join $source cells.spice] $swapped]

            if {$bench eq "core_az"} {
                set again [file join $folder schematic]
                file mkdir $again
                spiceinit $again
                file copy [file join $source run.sp] [file join $source cells.spice] $again
                set start [clock milliseconds]
                cd $again
                logged run.log {ngspice -b run.sp}
                cd $ROOT
                puts [format "%-8s %-17s schematic run took %.0f s" $corner $bench [seconds $start]]

                # The deck run here must give signoff's own figure, or the
                # extracted run below would not be comparable
                same_figure [file join $again run.log] [file join $source run.log] signed_uv 1e-3

                spiceinit $folder
                file copy [file join $source run.sp] [file join $folder run.sp]
                set schematic [file join $source run.log]
                set log [file join $folder run.log]
                set start [clock milliseconds]
                cd $folder
                logged run.log {ngspice -b run.sp}
                cd $ROOT
            } else {
                set pair [string range $bench 12 end]
                set schematic [file join $source command.log]
                set log [file join $folder command.log]
                set ::env(SIGNOFF_NETLIST) [file normalize [file join $folder cells.spice]]
                set ::env(SIGNOFF_HEADER) [file normalize [file join $source header.spice]]
                set ::env(SIGNOFF_DIR) [file normalize $folder]
                set start [clock milliseconds]
                logged $log [list tclsh benches/inject.tcl -pair $pair -fingers 20]
            }
            set seconds [seconds $start]

            foreach name $names {
                set before [runlog::figure $schematic $name]
                set after [runlog::figure $log $name]
                puts [format "%-8s %-17s %-22s schematic %10.4f  extracted %10.4f  change %+9.4f" \
                    $corner $bench $name $before $after [expr {$after - $before}]]
            }
            puts [format "%-8s %-17s extracted run took %.0f s" $corner $bench $seconds]
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    runlog::main extracted_core [list study::main $argv]
}
