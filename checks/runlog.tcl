namespace eval runlog {}

# INPUT ERRORS

proc runlog::fail {message} {
    return -code error -errorcode {RUNLOG INPUT} $message
}

proc runlog::read_text {path what} {
    if {![file exists $path]} {
        fail "$path: no such $what"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: not a readable file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# NUMBERS

proc runlog::compact {text} {
    return [string tolower [string map {" " "" "\t" ""} $text]]
}

proc runlog::is_decimal {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Read with scan, because expr takes a leading zero for octal
proc runlog::number {where what text} {
    if {![is_decimal $text] || abs([scan $text %g]) > 1e300} {
        fail "$where: garbled $what \"$text\", expected one finite number"
    }
    return [scan $text %g]
}

proc runlog::positive {where what value} {
    if {$value <= 0} {
        fail [format "%s: %s %.4g is not above zero" $where $what $value]
    }
    return $value
}

# SPICE NETLISTS

# SPICE lines with continuations joined and comment lines dropped
proc runlog::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc runlog::subckt_body {lines name path} {
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
            lappend body $line
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    fail "$path: no complete .subckt $name"
}

# The subckt CELL of a netlist file, or its only subckt where CELL is empty
proc runlog::netlist {path what {cell ""}} {
    set lines [spice_lines [read_text $path $what]]
    if {$cell ne ""} {
        return [subckt_body $lines $cell $path]
    }
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            lappend names [lindex $words 1]
        }
    }
    if {[llength $names] != 1} {
        fail "$path: [llength $names] .subckt definitions, expected one"
    }
    return [subckt_body $lines [lindex $names 0] $path]
}

proc runlog::ports {body} {
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [lindex $body 0] =]] 2 end] {
        if {[string match *=* $word] || [string tolower $word] eq "params:"} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# X instances, model and parameter names in lower case
proc runlog::devices {body} {
    set devices {}
    foreach line [lrange $body 1 end] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        if {[string tolower [string index [lindex $words 0] 0]] ne "x"} {
            continue
        }
        set plain [lsearch -all -inline -not -glob $words *=*]
        set parameters {}
        foreach word $words {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value] && ![dict exists $parameters [string tolower $key]]} {
                dict set parameters [string tolower $key] $value
            }
        }
        lappend devices [dict create name [lindex $words 0] nets [lrange $plain 1 end-1] \
            model [string tolower [lindex $plain end]] parameters $parameters]
    }
    return $devices
}

# Drain, gate, source and bulk
proc runlog::terminals {path device} {
    set nets [dict get $device nets]
    if {[llength $nets] != 4} {
        fail "$path: [dict get $device name] connects [llength $nets] nets to the 4 ports of [dict get $device model]"
    }
    return $nets
}

proc runlog::parameter {path device key default} {
    set name [dict get $device name]
    if {[dict exists $device parameters $key]} {
        set value [dict get $device parameters $key]
        if {![is_decimal $value] || [scan $value %g] <= 0 || [scan $value %g] > 1e300} {
            fail "$path: $name has $key=$value, expected a plain positive number (um for w and l)"
        }
        return [scan $value %g]
    }
    if {$default eq ""} {
        fail "$path: $name gives no $key"
    }
    return $default
}

proc runlog::one_length {path lengths devices needs} {
    set lengths [lsort -unique -real $lengths]
    if {[llength $lengths] != 1} {
        fail "$path: $devices have lengths [join [lmap length $lengths {format %g $length}] {, }] um,\
            and $needs one"
    }
    return [lindex $lengths 0]
}

# Magic splits a net at its resistors into pieces named NET__something
proc runlog::on_net {net name} {
    return [expr {[string equal -nocase $net $name] || [string match -nocase "${name}__*" $net]}]
}

# RUN LOGS

# One figure NAME = number of a run log, read by CONVERT if given
proc runlog::figure {path name {convert ""}} {
    set text [read_text $path "run log"]
    if {[regexp -line -nocase -- {^\s*(error|fatal)\M(?!\s*=).*|.*(simulation\(s\) aborted|timestep too small).*} $text line]} {
        fail "$path: the run was voided ([string trim $line])"
    }
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S*)\\s*$" $text]
    if {[llength $found] != 2} {
        fail "$path: expected one line \"$name = number\", found [expr {[llength $found] / 2}]"
    }
    if {$convert eq ""} {
        return [number $path $name [lindex $found 1]]
    }
    return [{*}$convert $path [lindex $found 1]]
}

proc runlog::temperature {path} {
    set found {}
    foreach line [spice_lines [read_text $path "run deck"]] {
        if {[regexp -nocase {^\.temp\M(.*)$} $line -> value]} {
            lappend found [string trim $value]
        }
    }
    if {[llength $found] != 1} {
        fail "$path: expected one .temp line, found [llength $found]"
    }
    return [number $path ".temp" [lindex $found 0]]
}

# KIT MODELS

proc runlog::kit_models {models} {
    global env
    if {$models ne ""} {
        return $models
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, and no -models folder was given"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined]
}

# NAME = VALUE pairs, values kept whole across braces and quotes
proc runlog::assignments {line} {
    set matches {}
    set depth 0
    set quotes 0
    set last 0
    foreach {match key} [regexp -all -indices -inline {(?:^|\s)([A-Za-z_][\w.]*)\s*=(?!=)} $line] {
        set segment [string range $line $last [expr {[lindex $match 0] - 1}]]
        incr depth [expr {[regexp -all {\{} $segment] - [regexp -all {\}} $segment]}]
        set quotes [expr {($quotes + [regexp -all ' $segment]) % 2}]
        set last [lindex $match 0]
        if {$depth == 0 && $quotes == 0} {
            lappend matches [list $match $key]
        }
    }

    set result {}
    set count [llength $matches]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $matches $i] match key
        set end [string length $line]
        if {$i + 1 < $count} {
            set end [expr {[lindex $matches $i+1 0 0] - 1}]
        }
        set value [string range $line [expr {[lindex $match 1] + 1}] $end]
        lappend result [string tolower [string range $line {*}$key]] [string trim $value]
    }
    return $result
}

# Expression of a kit .param, empty where unset
proc runlog::kit_parameter {path name} {
    set text [regsub -all -line {;.*$} [read_text $path "model file"] ""]
    set values {}
    foreach line [spice_lines $text] {
        if {[regexp -nocase {^\.param\M(.*)$} $line -> rest]} {
            foreach {key value} [assignments $rest] {
                if {$key eq [string tolower $name]} {
                    lappend values $value
                }
            }
        }
    }
    if {[llength $values] > 1} {
        fail "$path: $name is set [llength $values] times"
    }
    return [lindex $values 0]
}

# Expression of a kit .param, which must be set
proc runlog::kit_setting {path name} {
    set value [kit_parameter $path $name]
    if {$value eq ""} {
        fail "$path: no .param $name"
    }
    return $value
}

# Decimal numbers in a compacted kit expression
namespace eval runlog {
    variable unsigned {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?}
    variable signed "\[-+\]?$unsigned"
}

# Value at tt of a kit .param. Only the forms of the kit as installed are
# evaluated, and any other fails, because a guess at an expression could pass
# a wrong estimate. The process and mismatch terms vanish at tt, where
# MC_PR_SWITCH and MC_MM_SWITCH are 0.
proc runlog::corner_value {path name} {
    variable signed
    set value [kit_setting $path $name]
    set form [compact $value]
    if {[is_decimal $form]} {
        return [number $path $name $form]
    }
    set pattern "^\\{($signed)\\+corner_factor\\*($signed)\\}(\\+process_mc_factor\\*mc_pr_switch\\*a?gauss\\(0,$signed,1\\))?\$"
    if {[regexp $pattern $form -> base step] && [scan $step %g] == 0} {
        return [scan $base %g]
    }
    fail "$path: $name is $value, and the check takes only a number or\
        {number+corner_factor*0}, optionally + process_mc_factor*MC_PR_SWITCH*GAUSS(0,sigma,1)"
}

# .param settings, .model lines and other lines of a subckt of the kit
proc runlog::kit_subckt {path name} {
    set body [netlist $path "model file" $name]
    set settings {}
    set models {}
    set elements {}
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\.param\M(.*)$} $line -> rest]} {
            foreach {key value} [assignments $rest] {
                if {[dict exists $settings $key]} {
                    fail "$path: $key is set twice in $name"
                }
                dict set settings $key $value
            }
        } elseif {[regexp -nocase {^\.model\s+(\S+)\s+(\S+)(.*)$} $line -> model type rest]} {
            dict set models [string tolower $model] \
                [dict create type [string tolower $type] parameters [assignments $rest]]
        } else {
            lappend elements $line
        }
    }
    return [dict create ports [ports $body] settings $settings models $models elements $elements]
}

# Instances of a cell that must all be units of one kit model with the given
# terminal count, sized only by the given parameters and never multiplied
proc runlog::unit_devices {path cell body model terminals sizes} {
    foreach line [lrange $body 1 end] {
        if {[string tolower [string index $line 0]] ne "x"} {
            fail "$path: $cell holds \"$line\", and the estimate takes only $model units"
        }
    }
    set devices [devices $body]
    foreach device $devices {
        set name [dict get $device name]
        if {[dict get $device model] ne $model} {
            fail "$path: $name is a [dict get $device model], and the estimate takes only $model"
        }
        set nets [dict get $device nets]
        if {[llength $nets] != $terminals} {
            fail "$path: $name connects [llength $nets] nets to the $terminals ports of $model"
        }
        foreach key [dict keys [dict get $device parameters]] {
            if {$key ni [concat $sizes {m mult}]} {
                fail "$path: $name sets $key, and the estimate takes only [join $sizes { and }]"
            }
        }
        foreach key {m mult} {
            if {[parameter $path $device $key 1] != 1} {
                fail "$path: $name has $key other than 1, which the estimate does not take"
            }
        }
    }
    return $devices
}

# Model bin for a finger in um, bounds in metres. A bound the kit leaves
# out takes the BSIM default of 0 or 1 m.
proc runlog::model_bin {path device length width} {
    set body [netlist $path "model file" $device]
    set size [dict create l [expr {$length * 1e-6}] w [expr {$width * 1e-6}]]
    set found {}
    foreach line $body {
        if {![regexp -nocase {^\.model\s+(\S+)\s+\S+(.*)$} $line -> name rest]} {
            continue
        }
        set parameters [dict create {*}[assignments $rest]]
        set inside 1
        foreach side {l w} {
            set bounds {}
            foreach {key fallback} [list ${side}min 0 ${side}max 1] {
                if {[dict exists $parameters $key]} {
                    lappend bounds [number "$path: $name" $key [dict get $parameters $key]]
                } else {
                    lappend bounds $fallback
                }
            }
            lassign $bounds lower upper
            set value [dict get $size $side]

            # Bounds written in metres are not exact in binary, so a finger
            # on a bound is taken as lying on it
            if {$value < $lower * (1 - 1e-9) || $value >= $upper * (1 - 1e-9)} {
                set inside 0
            }
        }
        if {$inside} {
            lappend found [dict create name $name parameters $parameters]
        }
    }
    if {[llength $found] != 1} {
        fail [format "%s: %s has %d model bins for L %g um and W %g um, expected one" \
            $path $device [llength $found] $length $width]
    }
    return [lindex $found 0]
}

proc runlog::bin_value {path bin key} {
    if {![dict exists $bin parameters $key]} {
        fail "$path: model bin [dict get $bin name] gives no $key"
    }
    return [dict get $bin parameters $key]
}

proc runlog::bin_number {path bin key} {
    return [number "$path: [dict get $bin name]" $key [bin_value $path $bin $key]]
}

# COMMAND LINE

# Flag values, then the words after the flags
proc runlog::arguments {arguments flags defaults usage} {
    set values $flags
    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $flags $word]} {
            if {[llength $arguments] == 0} {
                fail "$word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set values $word $value
        } elseif {[llength $given] >= [llength $defaults] || [string index $word 0] eq "-"} {
            fail $usage
        } else {
            lappend given $word
        }
    }
    return [list $values {*}$given {*}[lrange $defaults [llength $given] end]]
}

# COMPARISON

# Last line of a check, and its exit status
proc runlog::verdict {name comparisons low high {range ""}} {
    if {$range eq ""} {
        set range [format "%g to %g" $low $high]
    }
    set outside {}
    set shown {}
    foreach {label ratio} $comparisons {
        lappend shown [format "%s %.4g" $label $ratio]
        if {$ratio < $low || $ratio > $high} {
            lappend outside [format "%s %.4g is outside %s" $label $ratio $range]
        }
    }
    if {[llength $outside] > 0} {
        puts "$name: FAIL ([join $outside {, }])"
        return 1
    }
    puts "$name: PASS ([join $shown {, }])"
    return 0
}

proc runlog::main {name command} {
    try {
        set status [uplevel #0 $command]
    } trap {RUNLOG INPUT} message {
        puts "$name: error: $message"
        set status 1
    } on error {message options} {
        puts "$name: error: internal: $message"
        puts [dict get $options -errorinfo]
        set status 1
    }
    exit $status
}
