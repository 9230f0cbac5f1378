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
