set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks runlog.tcl]
set tolerance 0.01

# Held net and its drawn area in um2 and perimeter in um
proc drawn {path} {
    set text [runlog::read_text $path "draw log"]
    set lines [regexp -all -inline -line {^.*holdswitch: held node.*$} $text]
    if {[llength $lines] != 1} {
        runlog::fail "$path: expected one line \"holdswitch: held node ...\", found [llength $lines]"
    }
    set line [string trim [lindex $lines 0]]
    set pattern {^holdswitch: held node (\S+) diffusion (\S+) x (\S+) um, area (\S+) um2, perimeter (\S+) um$}
    if {![regexp $pattern $line -> net across along area perimeter]} {
        runlog::fail "$path: unparsed line: $line"
    }

    # A draw that stopped after the line leaves an older layout behind
    if {![regexp -line {^draw\.tcl: wrote } $text]} {
        runlog::fail "$path: the draw did not finish, there is no line \"draw.tcl: wrote ...\""
    }
    foreach {what value} [list width $across height $along] {
        runlog::positive $path "held node $what" [runlog::number $path "held node $what" $value]
    }
    set area [runlog::positive $path "held node area" [runlog::number $path "held node area" $area]]
    set perimeter [runlog::positive $path "held node perimeter" \
        [runlog::number $path "held node perimeter" $perimeter]]
    return [list $net $area $perimeter]
}

# Area and perimeter of the source and drain diffusions on NET, and the devices
proc extracted {path net} {
    set body [runlog::netlist $path "extracted netlist"]
    set area 0.0
    set perimeter 0.0
    set names {}
    foreach device [runlog::devices $body] {
        lassign [runlog::terminals $path $device] drain gate source bulk
        set copies [runlog::parameter $path $device m 1.0]
        foreach {terminal side} [list $source s $drain d] {
            if {[runlog::on_net $terminal $net]} {
                set area [expr {$area + $copies * [runlog::parameter $path $device a$side ""]}]
                set perimeter [expr {$perimeter + $copies * [runlog::parameter $path $device p$side ""]}]
                lappend names "[dict get $device name] [string map {s source d drain} $side]"
            }
        }
    }
    if {[llength $names] == 0} {
        runlog::fail "$path: no device has its source or drain on $net"
    }
    return [list $area $perimeter $names]
}

proc check {arguments} {
    global tolerance

    set usage "usage: tclsh checks/held_node.tcl DRAWLOG EXTRACTED"
    lassign [runlog::arguments $arguments {} {"" ""} $usage] options log netlist
    if {$log eq "" || $netlist eq ""} {
        runlog::fail $usage
    }

    lassign [drawn $log] net drawn_area drawn_perimeter
    lassign [extracted $netlist $net] area perimeter names

    puts [format "held_node: drawn %s area %.4g um2, perimeter %.4g um (%s)" $net $drawn_area $drawn_perimeter $log]
    puts [format "held_node: extracted area %.4g um2, perimeter %.4g um from %s (%s)" \
        $area $perimeter [join $names {, }] $netlist]

    set comparisons [list \
        "area extracted/drawn" [expr {$area / $drawn_area}] \
        "perimeter extracted/drawn" [expr {$perimeter / $drawn_perimeter}]]
    return [runlog::verdict held_node $comparisons [expr {1 - $tolerance}] [expr {1 + $tolerance}]]
}

runlog::main held_node {check $argv}
