proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# MODEL LIBRARY
# The kit's combined library, checked for the sections that a study runs
proc model_library {sections} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library] || ![file readable $library]} {
        fail "$library: no readable model library, so PDK_ROOT ($env(PDK_ROOT)) is wrong"
    }
    # ngspice cannot take a .lib path with blanks in it
    if {[regexp {\s} $library]} {
        fail "$library: the path contains blanks, which a .lib line cannot carry"
    }
    set text [read_text $library]
    foreach section $sections {
        if {![regexp -line "^\\.lib\\s+$section\\s*$" $text]} {
            fail "$library: no section $section, so this is not the sky130A combined library"
        }
    }
    return $library
}

# ONE NGSPICE RUN
# Runs deck.spice in folder and returns its "name = value" lines as a
# dictionary with lower-case names, after checking that every wanted name is a
# number
proc run_deck {name folder wanted} {
    set log [file join $folder log.txt]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.spice < /dev/null >& $log} message options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        fail "$name: ngspice did not run ($message)"
    }
    set text [read_text $log]
    if {$status} {
        fail "$name: ngspice failed, see $log\n[string trimright $text]"
    }
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$} $text line]} {
        fail "$name: [string trim $line] (see $log)"
    }
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(\S+)\s*$} $text] {
        dict set figures [string tolower $key] $value
    }
    foreach key $wanted {
        if {![dict exists $figures $key]} {
            fail "$name: no figure $key in $log"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "$name: figure $key is \"$value\" in $log"
        }
    }
    return $figures
}
