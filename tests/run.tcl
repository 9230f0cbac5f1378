set ROOT [file dirname [file dirname [file normalize [info script]]]]
set CASES [file join $ROOT tests cases]
set FIXTURES [file join $ROOT tests fixtures]

set passed 0
set failed 0
set missed 0
set misses {}  ;# case name to reason
set seen {}    ;# case names already run

# KNOWN MISSES
set misses_path [file join $ROOT tests misses]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

proc report_failure {name message} {
    global failed
    incr failed
    set lines [split [string trimright $message] \n]
    puts "FAIL $name: [lindex $lines 0]"
    foreach line [lrange $lines 1 end] {
        puts "    $line"
    }
}

# COMMANDS GIVEN TO A TEST FILE

proc test_case {child name body} {
    global passed missed misses seen
    if {[dict exists $seen $name]} {
        report_failure $name "case name already used in [dict get $seen $name]"
        return
    }
    dict set seen $name [$child eval {info script}]

    set code [catch {$child eval $body} message]
    set ok [expr {$code == 0 || $code == 2}]
    if {$code == 3 || $code == 4} {
        set message "break or continue outside a loop"
    }

    if {[dict exists $misses $name]} {
        if {$ok} {
            incr passed
            puts "PASS $name (listed in tests/misses but now passes, so it can leave the list)"
        } else {
            incr missed
            puts "MISS $name ([dict get $misses $name])"
        }
        return
    }
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        report_failure $name $message
    }
}

proc run_script {script args} {
    global ROOT
    set tclsh [auto_execok tclsh]
    if {$tclsh eq ""} {
        set tclsh [info nameofexecutable]
    }
    set here [pwd]
    cd $ROOT
    try {
        set code [catch {exec {*}$tclsh $script {*}$args < /dev/null 2>@1} output options]
    } finally {
        cd $here
    }
    set status 0
    if {$code != 0} {
        set errorcode [dict get $options -errorcode]
        switch -- [lindex $errorcode 0] {
            CHILDSTATUS {
                set status [lindex $errorcode 2]
                regsub {\n?child process exited abnormally$} $output "" output
            }
            CHILDKILLED {
                set status 128
                append output "\nkilled by [lindex $errorcode 2]"
            }
            default {
                return -code error "cannot run $script: $output"
            }
        }
    }
    return [dict create status $status output $output]
}

proc matches {output pattern} {
    if {[string match $pattern $output]} {
        return 1
    }
    if {[catch {regexp -- $pattern $output} found] == 0 && $found} {
        return 1
    }
    return 0
}

proc describe {result} {
    return "exit [dict get $result status], output:\n[dict get $result output]"
}

proc expect_pass {result} {
    if {[dict get $result status] != 0} {
        return -code error "expected a pass, got [describe $result]"
    }
}

proc expect_fail {result {pattern ""}} {
    if {[dict get $result status] == 0} {
        return -code error "expected a failure, got [describe $result]"
    }
    if {$pattern ne "" && ![matches [dict get $result output] $pattern]} {
        return -code error "failed as expected, but the output does not match \"$pattern\", [describe $result]"
    }
}

proc expect_match {result pattern} {
    if {![matches [dict get $result output] $pattern]} {
        return -code error "output does not match \"$pattern\", [describe $result]"
    }
}

# TEST FILES

if {[llength $argv] > 0} {
    set files $argv
} else {
    set files [lsort [glob -nocomplain -directory [file join $ROOT tests] *.test]]
    if {[llength $files] == 0} {
        report_failure tests "no .test files in [file join $ROOT tests]"
    }
}

foreach file $files {
    set file [file normalize $file]
    set child [interp create]
    $child eval [list set ROOT $ROOT]
    $child eval [list set CASES $CASES]
    $child eval [list set FIXTURES $FIXTURES]
    $child alias case test_case $child
    foreach command {run_script expect_pass expect_fail expect_match} {
        $child alias $command $command
    }
    if {[catch {$child eval [list source $file]} message]} {
        report_failure [file tail $file] "cannot load: $message"
    }
    interp delete $child
}

if {$missed > 0} {
    puts "$missed known [expr {$missed == 1 ? "miss" : "misses"}] (tests/misses)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
