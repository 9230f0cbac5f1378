namespace eval check {}

# INPUT ERRORS

proc check::bad {path line message} {
    if {$line eq ""} {
        set where $path
    } else {
        set where "$path:$line"
    }
    return -code error -errorcode {LAYOUT INPUT} "$where: $message"
}

proc check::lines {path} {
    if {![file exists $path]} {
        bad $path "" "no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        bad $path "" "not a readable file"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        bad $path "" "file is empty"
    }

    # line number and trimmed text of every line that is not blank or a comment
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend result $number $line
        }
    }
    return $result
}

# Split a line into words. A double-quoted node name is one word and keeps
# its quotes, so that it is never taken for a parameter.
proc check::words {path line text} {
    set words {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[string index $rest 0] eq "\""} {
            set close [string first "\"" $rest 1]
            if {$close < 0} {
                bad $path $line "unterminated quoted name in: $text"
            }
            lappend words [string range $rest 0 $close]
            set rest [string range $rest [expr {$close + 1}] end]
            if {$rest ne "" && ![string is space [string index $rest 0]]} {
                bad $path $line "unparsed line: $text"
            }
        } else {
            regexp {^(\S+)(.*)$} $rest -> word rest
            lappend words $word
        }
        set rest [string trimleft $rest]
    }
    return $words
}

proc check::unquote {word} {
    if {[string length $word] >= 2 && [string index $word 0] eq "\"" && [string index $word end] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

# NUMBERS

# Integers are checked by pattern and read with scan, because expr would
# take a leading zero as octal and string is would accept hexadecimal.
proc check::integer {path line what text} {
    if {![regexp {^[-+]?[0-9]+$} $text]} {
        bad $path $line "garbled number \"$text\" for $what"
    }
    return [scan [string trimleft $text +] %lld]
}

proc check::gcd {a b} {
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc check::ratio {num den} {
    if {$den < 0} {
        set num [expr {-$num}]
        set den [expr {-$den}]
    }
    set divisor [gcd $num $den]
    if {$divisor > 1} {
        set num [expr {$num / $divisor}]
        set den [expr {$den / $divisor}]
    }
    return [list $num $den]
}

# Read a positive decimal such as 500000, 0.5 or 5e+05 as an exact ratio.
proc check::decimal {path line what text} {
    if {![regexp {^\+?([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $text -> whole fraction exponent]
            || "$whole$fraction" eq ""} {
        bad $path $line "garbled number \"$text\" for $what"
    }
    set digits [string trimleft "$whole$fraction" 0]
    if {$digits eq ""} {
        bad $path $line "$what must be above zero, not $text"
    }
    set shift [string length $fraction]
    if {$exponent ne ""} {
        set shift [expr {$shift - [scan $exponent %d]}]
    }
    if {abs($shift) > 30} {
        bad $path $line "$what $text is out of range"
    }
    set num [scan $digits %lld]
    if {$shift >= 0} {
        return [ratio $num [expr {10 ** $shift}]]
    }
    return [ratio [expr {$num * 10 ** (-$shift)}] 1]
}

# Exact ratio to a decimal string with at most three places, rounded half
# away from zero and without trailing zeros.
proc check::show {num {den 1}} {
    lassign [ratio $num $den] num den
    set sign [expr {$num < 0 ? "-" : ""}]
    set thousandths [expr {(2000 * abs($num) + $den) / (2 * $den)}]
    set whole [expr {$thousandths / 1000}]
    set fraction [string trimright [format %03d [expr {$thousandths % 1000}]] 0]
    if {$thousandths == 0} {
        set sign ""
    }
    if {$fraction eq ""} {
        return "$sign$whole"
    }
    return "$sign$whole.$fraction"
}

# Length in internal units shown in nm or um, given nm per unit as a ratio.
proc check::nm {units scale} {
    lassign $scale num den
    return [show [expr {$units * $num}] $den]
}

proc check::um {units scale} {
    lassign $scale num den
    return [show [expr {$units * $num}] [expr {$den * 1000}]]
}

proc check::count {number noun {plural ""}} {
    if {$number == 1} {
        return "1 $noun"
    }
    if {$plural eq ""} {
        set plural ${noun}s
    }
    return "$number $plural"
}

# DRIVER

# Run CHECK on every file named in ARGS. CHECK prints its own lines and
# returns true for a pass. FINISH, if given, runs after the last file and
# may fail the run too. Returns the exit status.
# Mean and sample standard deviation
proc check::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

proc check::run {name arguments check {finish ""}} {
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh checks/$name.tcl FILE..."
        return 2
    }

    set failed 0
    foreach path $arguments {
        try {
            if {![{*}$check $path]} {
                incr failed
            }
        } trap {LAYOUT INPUT} message {
            puts "error: $message"
            incr failed
        } on error {message options} {
            puts "error: $path: internal error: $message"
            puts [dict get $options -errorinfo]
            incr failed
        }
    }

    set finished 1
    if {$finish ne ""} {
        set finished [{*}$finish]
    }

    set count [llength $arguments]
    set cells [count $count cell]
    if {$failed == 0 && $finished} {
        puts "$name: PASS ($cells)"
        return 0
    }
    if {$failed == 0} {
        puts "$name: FAIL"
    } else {
        puts "$name: FAIL ($failed of $cells)"
    }
    return 1
}
