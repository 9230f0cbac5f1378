set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks runlog.tcl]
namespace eval scope {}

set usage "usage: tclsh checks/fault_scope.tcl ?-config FILE? ?-top CELL? ?-base PATCH? PATCH CELL ?PATCH CELL ...?"

# A file of the scratch tree, named in errors by its path in the project
proc scope::tree_text {tree path what} {
    set full [file join $tree $path]
    if {![file exists $full]} {
        runlog::fail "$path: no such $what"
    }
    if {![file isfile $full] || ![file readable $full]} {
        runlog::fail "$path: not a readable file"
    }
    return [runlog::read_text $full $what]
}

# CONFIGURATION
# The quoted strings of one key of the configuration's [library] table
proc scope::library_list {tree path key} {
    set table ""
    set inside 0
    set found 0
    foreach line [split [tree_text $tree $path configuration] \n] {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[library\]\s*(#.*)?$} $line]
            incr found $inside
        } elseif {$inside} {
            append table [regsub {^((?:[^"#]|"[^"]*")*)#.*$} $line {\1}] \n
        }
    }
    if {$found != 1} {
        runlog::fail "$path: expected one \[library\] table, found $found"
    }
    if {[regexp "(?:^|\n)\\s*$key\\s*=\\s*\\\[(\[^\\\]\]*)\\\]" $table -> items]} {
        set values [lmap {- value} [regexp -all -inline {"([^"]*)"} $items] {set value}]
    } elseif {[regexp "(?:^|\n)\\s*$key\\s*=\\s*\"(\[^\"\]*)\"" $table -> value]} {
        set values [list $value]
    } else {
        runlog::fail "$path: \[library\] has no list $key"
    }
    if {[llength $values] == 0} {
        runlog::fail "$path: \[library\] $key is empty"
    }
    return $values
}

# Schematic files of every library cell, each once
proc scope::schematic_files {tree config} {
    set cells [library_list $tree $config cells]
    set files {}
    foreach entry [library_list $tree $config schematic] {
        if {[string first "{cell}" $entry] >= 0} {
            foreach cell $cells {
                lappend files [string map [list "{cell}" $cell] $entry]
            }
        } else {
            lappend files $entry
        }
    }
    return [lsort -unique $files]
}

# NETLISTS
# Every subckt of the listed files, by lower-case name, as its file, ports and element lines
proc scope::subckts {tree files} {
    set cells {}
    foreach file $files {
        set name ""
        foreach line [runlog::spice_lines [tree_text $tree $file netlist]] {
            set words [regexp -all -inline {\S+} $line]
            switch -- [string tolower [lindex $words 0]] {
                .subckt {
                    if {$name ne ""} {
                        runlog::fail "$file: .subckt $name has no .ends"
                    }
                    set name [string tolower [lindex $words 1]]
                    set body [list $line]
                    if {[dict exists $cells $name]} {
                        runlog::fail "$file: .subckt $name is defined in [dict get $cells $name file] too"
                    }
                }
                .ends {
                    if {$name eq ""} {
                        runlog::fail "$file: .ends outside a .subckt"
                    }
                    dict set cells $name [dict create file $file ports [runlog::ports $body] lines [lrange $body 1 end]]
                    set name ""
                }
                default {
                    if {$name ne ""} {
                        lappend body $line
                    }
                }
            }
        }
        if {$name ne ""} {
            runlog::fail "$file: .subckt $name has no .ends"
        }
    }
    return $cells
}

# Leaf devices of CELL by instance path (xnull/xin/x2r/xa1), each as its kind,
# nets, model and parameters in lower case. An inner net takes the path of its
# instance, so that a device rewired inside one amplifier differs only there.
proc scope::flatten {cells cell {map {}} {prefix ""} {stack {}}} {
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        runlog::fail "no listed netlist defines .subckt $cell"
    }
    if {$key in $stack} {
        runlog::fail "$cell places itself through [join $stack { and }]"
    }
    set file [dict get $cells $key file]
    set leaves {}
    foreach line [dict get $cells $key lines] {
        set words [regexp -all -inline {\S+} [string tolower [regsub -all {\s*=\s*} $line =]]]
        set name [lindex $words 0]
        if {[string index $name 0] eq "."} {
            runlog::fail "$file: $cell holds \"$line\", which the check cannot flatten"
        }
        switch -- [string index $name 0] {
            x {
                set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
                if {[llength $plain] < 2} {
                    runlog::fail "$file: $name in $cell has no nets or no subckt"
                }
                set count [expr {[llength $plain] - 1}]
            }
            m {set count 4}
            r - c - l - d - v - i {set count 2}
            default {runlog::fail "$file: element $name in $cell is not a subckt, MOS, R, C, L, D or source line"}
        }
        set nets {}
        foreach net [lrange $words 1 $count] {
            if {$net eq "0"} {
                lappend nets 0
            } elseif {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } else {
                lappend nets $prefix$net
            }
        }
        if {[llength $nets] != $count || [lsearch -glob $nets *=*] >= 0} {
            runlog::fail "$file: $name in $cell has fewer nets than its kind needs"
        }
        set rest [lrange $words [expr {$count + 1}] end]
        set model [lindex $rest 0]

        if {[string index $name 0] eq "x" && [dict exists $cells $model]} {
            set ports [string tolower [dict get $cells $model ports]]
            if {[llength $ports] != [llength $nets]} {
                runlog::fail "$file: $name in $cell gives [llength $nets] nets to the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            foreach {path leaf} [flatten $cells $model $inner $prefix$name/ [concat $stack $key]] {
                if {[dict exists $leaves $path]} {
                    runlog::fail "$file: two devices in $cell flatten to $path"
                }
                dict set leaves $path $leaf
            }
            continue
        }

        # An instance of no listed subckt must be a device of the kit, or a
        # cell left off the schematic list would pass as one device
        if {[string index $name 0] eq "x" && ![string match sky130_fd_pr__* $model]} {
            runlog::fail "$file: $name in $cell places $model, which no listed netlist defines"
        }
        if {[dict exists $leaves $prefix$name]} {
            runlog::fail "$file: $name is named twice in $cell"
        }
        dict set leaves $prefix$name [list [string index $name 0] $nets $rest]
    }
    return $leaves
}

# SCRATCH TREES
# A copy of the project without its build, under the system's temporary folder.
# The copy must lie outside any git work tree, because git apply inside one
# takes the patch's paths from that tree's root.
proc scope::scratch {} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    return [file join $base fault_scope.[pid]]
}

proc scope::copy {from name} {
    set tree [file join [scratch] $name]
    file delete -force $tree
    file mkdir $tree
    foreach entry [glob -nocomplain -tails -directory $from *] {
        if {$entry ni {build spec}} {
            file copy [file join $from $entry] [file join $tree $entry]
        }
    }
    return $tree
}

proc scope::patch_tree {tree patch} {
    set path [file normalize $patch]
    if {![file exists $path]} {
        runlog::fail "$patch: no such patch"
    }
    if {![file isfile $path] || ![file readable $path]} {
        runlog::fail "$patch: not a readable file"
    }
    set here [pwd]
    cd $tree
    set ::env(GIT_CEILING_DIRECTORIES) [file dirname $tree]
    try {
        set failed [catch {exec git apply $path 2>@1} output]
    } finally {
        unset ::env(GIT_CEILING_DIRECTORIES)
        cd $here
    }
    if {$failed} {
        regsub {\n?child process exited abnormally$} $output "" output
        runlog::fail "$patch does not apply: [string trim $output]"
    }
}

proc scope::devices {tree config top} {
    return [flatten [subckts $tree [schematic_files $tree $config]] $top]
}

# The one instance of CELL in the top cell
proc scope::instance {tree config top cell} {
    set cells [subckts $tree [schematic_files $tree $config]]
    if {![dict exists $cells [string tolower $top]]} {
        runlog::fail "no listed netlist defines .subckt $top"
    }
    set found {}
    foreach line [dict get $cells [string tolower $top] lines] {
        set words [regexp -all -inline {\S+} [string tolower [regsub -all {\s*=\s*} $line =]]]
        set plain [lsearch -all -inline -not -glob $words *=*]
        if {[string index [lindex $words 0] 0] eq "x" && [lindex $plain end] eq [string tolower $cell]} {
            lappend found [lindex $words 0]
        }
    }
    if {[llength $found] != 1} {
        runlog::fail "$top places $cell [llength $found] times, and the check needs it once"
    }
    return [lindex $found 0]
}

# COMPARISON
proc scope::judge {patch cell options} {
    global root
    set config [dict get $options -config]
    set top [dict get $options -top]
    set base [dict get $options -base]

    set before [copy $root before]
    set after [copy $root after]
    if {$base ne ""} {
        patch_tree $before $base
        patch_tree $after $base
    }
    set instance [instance $before $config $top $cell]
    patch_tree $after $patch

    set old [devices $before $config $top]
    set new [devices $after $config $top]
    set changes {}
    dict for {path leaf} $old {
        if {![dict exists $new $path]} {
            lappend changes $path removed
        } elseif {[dict get $new $path] ne $leaf} {
            lappend changes $path changed
        }
    }
    dict for {path leaf} $new {
        if {![dict exists $old $path]} {
            lappend changes $path added
        }
    }
    set counts [dict create added 0 removed 0 changed 0]
    set outside {}
    foreach {path how} $changes {
        dict incr counts $how
        if {[string first $instance/ $path] != 0} {
            lappend outside "[string toupper $path] ($how)"
        }
    }
    set total [expr {[llength $changes] / 2}]
    set summary [format "%d added, %d removed, %d changed" \
        [dict get $counts added] [dict get $counts removed] [dict get $counts changed]]
    set where "$patch against $cell ([string toupper $instance] in $top)"

    if {$total == 0} {
        puts "fault_scope: $where changes no device of $top, so its scope cannot be judged"
        return 1
    }
    if {[llength $outside] > 0} {
        set shown [lrange $outside 0 4]
        if {[llength $outside] > 5} {
            lappend shown "[expr {[llength $outside] - 5}] more"
        }
        puts "fault_scope: $where: $summary, and [llength $outside] of $total outside [string toupper $instance]:\
            [join $shown {, }]"
        return 1
    }
    puts "fault_scope: $where: $summary, all under [string toupper $instance]"
    return 0
}

# MAIN
proc scope::main {arguments} {
    global usage
    set options [dict create -config signoff/azamp.toml -top azamp_core -base ""]
    set pairs {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {[llength $arguments] == 0} {
                runlog::fail "$word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string index $word 0] eq "-"} {
            runlog::fail $usage
        } else {
            lappend pairs $word
        }
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        runlog::fail $usage
    }

    set failed 0
    try {
        foreach {patch cell} $pairs {
            if {[judge $patch $cell $options]} {
                incr failed
            }
        }
    } finally {
        file delete -force [scratch]
    }
    set count [expr {[llength $pairs] / 2}]
    set patches [expr {$count == 1 ? "patch" : "patches"}]
    if {$failed} {
        puts "fault_scope: FAIL ($failed of $count $patches)"
        return 1
    }
    puts "fault_scope: PASS ($count $patches, each within its amplifier)"
    return 0
}

runlog::main fault_scope {scope::main $argv}
