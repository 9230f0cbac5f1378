set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $ROOT checks runlog.tcl]
namespace eval study {}

set config signoff/azamp.toml
set extracted build/extracted/azamp_null.spice
set work build/study/extracted_core
set figures {
    core_az {offset_uv signed_uv idd_ma settle_periods}
    core_inject_main {main_plus_uv main_minus_uv main_plus_signed_uv main_minus_signed_uv main_check_plus main_check_minus}
    core_inject_null {null_plus_uv null_minus_uv null_plus_signed_uv null_minus_signed_uv null_check_plus null_check_minus}
}

# EXTRACTED NULLING AMPLIFIER
# Pieces of a port's net (SA__label7xt3) become ports of their own, joined to a
# net of the same piece name at the level above (null_sa__label7xt3), so that a
# flat copy of the core names them as signoff names an extracted top cell's
# pieces, which the injection bench expects.
proc study::extracted_null {path} {
    set lines [runlog::spice_lines [runlog::read_text $path "extracted netlist"]]
    set header [lindex $lines 0]
    if {![string match -nocase ".subckt azamp_null *" $header] || [string tolower [lindex [lindex $lines end] 0]] ne ".ends"} {
        runlog::fail "$path: expected one .subckt azamp_null and its .ends"
    }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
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
    set body [lreplace $lines 0 0 "$header [dict keys $pieces]"]
    return [dict create ports $ports pieces $pieces text [join $body \n]]
}

# The core's netlist with the extracted nulling amplifier in place of its schematic
proc study::swap {path null} {
    set lines [split [runlog::read_text $path "cells netlist"] \n]
    set out {}
    set skipping 0
    set swapped 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] azamp_null]} {
            set skipping 1
            lappend out [dict get $null text]
            continue
        }
        if {$skipping} {
            if {[string equal -nocase [lindex $words 0] .ends]} {
                set skipping 0
            }
            continue
        }
        if {[string equal -nocase [lindex $words end] azamp_null] && [string match -nocase x* [lindex $words 0]]} {
            set nets [lrange $words 1 end-1]
            if {[llength $nets] != [llength [dict get $null ports]]} {
                runlog::fail "$path: [lindex $words 0] has [llength $nets] nets, azamp_null has [llength [dict get $null ports]] ports"
            }
            foreach {piece where} [dict get $null pieces] {
                lassign $where index suffix
                lappend nets [lindex $nets $index]__$suffix
            }
            lappend out [join [concat [lindex $words 0] $nets azamp_null]]
            incr swapped
            continue
        }
        lappend out $line
    }
    if {$swapped != 1} {
        runlog::fail "$path: expected one instance of azamp_null, found $swapped"
    }
    return [join $out \n]
}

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

# CORNERS
# Each bench runs once on the schematic core by signoff sim, and once more in
# its own folder on the same decks with the extracted nulling amplifier
proc study::main {arguments} {
    global ROOT config extracted work figures
    lassign [runlog::arguments $arguments {-corners "tt ss_hot ff_cold"} {} \
        "usage: tclsh study/extracted_core/run.tcl ?-corners {tt ss_hot ff_cold}?"] options
    cd $ROOT
    run [list signoff extract $config azamp_null]
    set null [extracted_null $extracted]
    puts "azamp_null extracted: [dict size [dict get $null pieces]] pieces of port nets made ports"

    foreach corner [dict get $options -corners] {
        dict for {bench names} $figures {
            run [list signoff sim $config $bench --corner $corner --samples 0]
            set source [file join build signoff azamp.sim.$bench spec $bench $corner]
            set folder [file join $work $bench $corner]
            file delete -force $folder
            file mkdir $folder
            write [file join $folder cells.spice] [swap [file join $source cells.spice] $null]
            if {$bench eq "core_az"} {
                # the schematic deck again in this process, for a fair time
                set again [file join $folder schematic]
                file mkdir $again
                spiceinit $again
                file copy [file join $source run.sp] [file join $source cells.spice] $again
                set start [clock milliseconds]
                cd $again
                catch {exec ngspice -b -o run.log run.sp} message
                cd $ROOT
                puts [format "%-8s %-17s schematic run took %.0f s" $corner $bench \
                          [expr {([clock milliseconds] - $start) / 1000.0}]]

                # The deck run here must give signoff's own figure, or the
                # extracted run below would not be comparable
                same_figure [file join $again run.log] [file join $source run.log] signed_uv 1e-3

                set start [clock milliseconds]
                spiceinit $folder
                file copy [file join $source run.sp] [file join $folder run.sp]
                set schematic [file join $source run.log]
                set log [file join $folder run.log]
                cd $folder
                catch {exec ngspice -b -o run.log run.sp} message
                cd $ROOT
            } else {
                set pair [string range $bench 12 end]
                set schematic [file join $source command.log]
                set log [file join $folder command.log]
                set ::env(SIGNOFF_NETLIST) [file normalize [file join $folder cells.spice]]
                set ::env(SIGNOFF_HEADER) [file normalize [file join $source header.spice]]
                set ::env(SIGNOFF_DIR) [file normalize $folder]
                set start [clock milliseconds]
                catch {exec tclsh benches/inject.tcl -pair $pair -fingers 20 > $log 2>@1} message
            }
            set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
            foreach name $names {
                set before [runlog::figure $schematic $name]
                set after [runlog::figure $log $name]
                puts [format "%-8s %-17s %-22s schematic %10.4f  extracted %10.4f" $corner $bench $name $before $after]
            }
            puts [format "%-8s %-17s extracted run took %.0f s" $corner $bench $seconds]
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    runlog::main extracted_core [list study::main $argv]
}
