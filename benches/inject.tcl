set ROOT [file dirname [file dirname [file normalize [info script]]]]
source [file join $ROOT checks runlog.tcl]
namespace eval inject {}

# NETLIST

# Every subckt of a netlist, by lower-case name, as its ports and element lines
proc inject::subckts {path} {
    set cells {}
    set name ""
    foreach line [runlog::spice_lines [runlog::read_text $path netlist]] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                runlog::fail "$path: .subckt $name has no .ends"
            }
            set body [list $line]
            set name [string tolower [lindex [regexp -all -inline {\S+} $line] 1]]
            if {[dict exists $cells $name]} {
                runlog::fail "$path: .subckt $name is defined twice"
            }
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                runlog::fail "$path: .ends outside a .subckt"
            }
            dict set cells $name [dict create ports [runlog::ports $body] lines [lrange $body 1 end]]
            set name ""
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    if {$name ne ""} {
        runlog::fail "$path: .subckt $name has no .ends"
    }
    return $cells
}

# One element line as its name, nets, model and the words after them
proc inject::element {path line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        x {
            set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            if {[llength $plain] < 2} {
                runlog::fail "$path: $name has no nets or no subckt"
            }
            set count [expr {[llength $plain] - 1}]
        }
        r - c - l - d {set count 2}
        m {set count 4}
        default {runlog::fail "$path: element $name is not a subckt, R, C, L, D or MOS line"}
    }
    set nets [lrange $words 1 $count]
    if {[llength $nets] != $count || [lsearch -glob $nets *=*] >= 0} {
        runlog::fail "$path: $name has fewer nets than its kind needs"
    }
    return [dict create name $name nets $nets rest [lrange $words [expr {$count + 1}] end]]
}

# Leaf elements of CELL, with the top cell's net names. An inner net takes the
# path of its instance (x1/n becomes X1_n), as Magic's extraction names it.
proc inject::flatten {path cells cell {map {}} {prefix ""}} {
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        runlog::fail "$path: no .subckt $cell"
    }
    set leaves {}
    foreach line [dict get $cells $key lines] {
        if {[string index $line 0] eq "."} {
            runlog::fail "$path: $cell holds \"$line\", which a flat copy cannot keep"
        }
        set element [element $path $line]
        set nets {}
        foreach net [dict get $element nets] {
            if {$net eq "0"} {
                lappend nets 0
            } elseif {[dict exists $map [string tolower $net]]} {
                lappend nets [dict get $map [string tolower $net]]
            } else {
                lappend nets $prefix$net
            }
        }
        set name [dict get $element name]
        set model [lindex [dict get $element rest] 0]
        if {[string tolower [string index $name 0]] eq "x" && [dict exists $cells [string tolower $model]]} {
            set ports [dict get $cells [string tolower $model] ports]
            if {[llength $ports] != [llength $nets]} {
                runlog::fail "$path: $prefix$name gives [llength $nets] nets to the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner [string tolower $port] $net
            }
            lappend leaves {*}[flatten $path $cells $model $inner $prefix${name}_]
        } elseif {$prefix eq "" || [string tolower [string index $name 0]] eq "x"} {
            lappend leaves [dict create name $prefix$name nets $nets rest [dict get $element rest]]
        } else {
            lappend leaves [dict create name [string index $name 0]_$prefix$name nets $nets rest [dict get $element rest]]
        }
    }
    return $leaves
}

# FINGERS

# MOS fingers with the gate on GATE and a diffusion on SOURCE, or on a piece of either
proc inject::fingers {leaves gate source} {
    set found {}
    set index 0
    foreach leaf $leaves {
        set kind [string tolower [string index [dict get $leaf name] 0]]
        set model [string tolower [lindex [dict get $leaf rest] 0]]
        if {[llength [dict get $leaf nets]] == 4 && ($kind eq "m" || [string match *fet* $model])} {
            lassign [dict get $leaf nets] drain grid diffusion
            if {[runlog::on_net $grid $gate]
                    && ([runlog::on_net $drain $source] || [runlog::on_net $diffusion $source])} {
                lappend found $index
            }
        }
        incr index
    }
    return $found
}

# CELL as a flat subckt whose chosen fingers take their gates from a new last port
proc inject::rewrite {path cells cell gate source expected port} {
    set leaves [flatten $path $cells $cell]
    foreach leaf $leaves {
        if {[lsearch -exact [string tolower [dict get $leaf nets]] [string tolower $port]] >= 0} {
            runlog::fail "$path: net $port is already used, so the injection has no net of its own"
        }
    }
    set moved [fingers $leaves $gate $source]
    if {[llength $moved] != $expected} {
        runlog::fail "$path: [llength $moved] fingers have the gate on $gate and a diffusion on $source,\
            expected $expected"
    }
    foreach index $moved {
        set leaf [lindex $leaves $index]
        dict set leaf nets [lreplace [dict get $leaf nets] 1 1 $port]
        lset leaves $index $leaf
    }
    set lines [list "* $cell flattened, [llength $moved] fingers of $gate on $source moved to $port" \
        ".subckt $cell [dict get $cells [string tolower $cell] ports] $port"]
    foreach leaf $leaves {
        lappend lines [join [concat [dict get $leaf name] [dict get $leaf nets] [dict get $leaf rest]]]
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# DECKS

# The circuit of the core_az deck, on the injected cell, with the clock held in
# PHASE for the self-check or running for the transient
proc inject::circuit {bench cell port phase} {
    set lines [runlog::spice_lines [runlog::read_text $bench "bench deck"]]
    set body {}
    set held 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            break
        }
        if {$first eq ".include"} {
            set file [file join [file dirname $bench] [string trim [lindex $words 1] {"'}]]
            if {$phase ne "" && [file tail $file] eq "clock.spice"} {
                lappend body {*}[held_clock $phase]
                set held 1
                continue
            }
            set line ".include \"[file normalize $file]\""
        } elseif {$first eq "xdut"} {
            if {[string tolower [lindex $words end]] ne [string tolower $cell]} {
                runlog::fail "$bench: xdut is not an instance of $cell"
            }
            set line [join [concat [lrange $words 0 end-1] $port $cell]]
        }
        lappend body $line
    }
    if {[lsearch -regexp -nocase $body {^xdut\M}] < 0} {
        runlog::fail "$bench: no xdut line before .control"
    }
    if {$phase ne "" && !$held} {
        runlog::fail "$bench: no .include of clock.spice, so the clock cannot be held in phase $phase"
    }
    return [lrange $body 1 end]
}

proc inject::held_clock {phase} {
    switch -- $phase {
        1 {return [list "vphi1 phi1n 0 0" "vphi2 phi2n 0 {vdd}"]}
        2 {return [list "vphi1 phi1n 0 {vdd}" "vphi2 phi2n 0 0"]}
        default {runlog::fail "no phase $phase, expected 1 or 2"}
    }
}

# OUT's move over the injected offset times the gain, which must lie within 5 % of one
proc inject::self_check {log sign} {
    set ratio [runlog::figure $log check_$sign]
    if {$ratio < 0.95 || $ratio > 1.05} {
        runlog::fail [format "self-check: OUT moved %.4g times the %s injection times the gain,\
            outside 0.95 to 1.05 (see %s)" $ratio $sign $log]
    }
    return $ratio
}

proc inject::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc inject::ngspice {folder deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        runlog::fail "ngspice stopped on $deck ([lindex [split $message \n] 0]), see $log"
    }
    return $log
}

# MAIN

proc inject::main {arguments} {
    set usage "usage: tclsh benches/inject.tcl -pair main|null -fingers N"
    lassign [runlog::arguments $arguments {-pair "" -fingers ""} {} $usage] options
    set pair [dict get $options -pair]
    switch -- $pair {
        main {set phase 1}
        null {set phase 2}
        default {runlog::fail $usage}
    }
    set expected [dict get $options -fingers]
    if {![string is digit -strict $expected] || $expected == 0} {
        runlog::fail "-fingers must be a count above zero, not \"$expected\""
    }
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            runlog::fail "$name is not set; signoff runs this bench"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set bench [file join $::ROOT benches core_az.sp]
    set cell azamp_core
    set port inject

    set netlist $::env(SIGNOFF_NETLIST)
    write [file join $folder injected.spice] \
        [rewrite $netlist [subckts $netlist] $cell INP ${pair}_sa $expected $port]
    puts "${pair}_fingers = $expected"

    # The kit's settings that signoff gives its own runs
    write [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
    set head [list "Injected offset on the $pair pair" \
        ".include \"[file normalize $::env(SIGNOFF_HEADER)]\"" \
        ".include \"[file normalize [file join $folder injected.spice]]\"" \
        ".param injected=0" "vinject $port inp dc {injected}"]
    cd $folder

    # SELF-CHECK
    # With the clock held where this pair's offset reaches OUT unnulled, OUT must
    # move by the injected offset times the gain of 10.
    set check [concat $head [circuit $bench $cell $port $phase] [list \
        "rhn xdut.hold_n vref 1e12" "rrn xdut.ref_n vref 1e12" \
        "rhm xdut.hold_m vref 1e12" "rrm xdut.ref_m vref 1e12" ".option gmin=1e-18" \
        ".control" "op" "let base = v(out)" {set base = "$&base"} "alter vinject dc=10m" "op" \
        {let check_plus = (v(out) - $base)/0.1} "print check_plus" "alter vinject dc=-10m" "op" \
        {let check_minus = (v(out) - $base)/(-0.1)} "print check_minus" ".endc" ".end"]]
    write check.sp [join $check \n]\n
    set log [ngspice $folder check.sp]
    foreach sign {plus minus} {
        puts [format "%s_check_%s = %.5f" $pair $sign [self_check $log $sign]]
    }

    # CLOCKED TRANSIENTS
    foreach {sign value} {plus 10m minus -10m} {
        set deck [concat [lreplace $head 3 3 ".param injected=$value"] [circuit $bench $cell $port ""] \
            [list ".control" ".include \"[file join $::ROOT benches az_periods.spice]\"" ".endc" ".end"]]
        write $sign.sp [join $deck \n]\n
        set log [ngspice $folder $sign.sp]
        puts [format "%s_%s_uv = %.4f" $pair $sign [runlog::figure $log offset_uv]]
        puts [format "%s_%s_signed_uv = %.4f" $pair $sign [runlog::figure $log signed_uv]]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    runlog::main inject [list inject::main $argv]
}
