set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks common.tcl]
source [file join $root checks runlog.tcl]
set tolerance 0.01
set unit_model sky130_fd_pr__res_high_po_2p85
set unsigned $runlog::unsigned
set signed $runlog::signed

# Figure, cell, the ports the test current enters and leaves by, and the nets read
set figures {
    r2_kohm     {resarray_2r A B A B}
    half_a_kohm {resarray_2r A B A M}
    half_b_kohm {resarray_2r A B M B}
    bias_kohm   {resarray_bias A B A B}
}

# KIT VALUES AT TT

# The numbers PATTERN captures from setting NAME, or a failure naming FORM
proc kit_form {path name value pattern form} {
    set found [regexp -inline $pattern [runlog::compact $value]]
    if {[llength $found] == 0} {
        runlog::fail "$path: $name is $value, and the check takes only $form"
    }
    return [lmap number [lrange $found 1 end] {scan $number %g}]
}

proc subckt_setting {path name subckt key} {
    if {![dict exists $subckt settings $key]} {
        runlog::fail "$path: $name sets no $key"
    }
    return [dict get $subckt settings $key]
}

# The unit maps onto the scalable model with a fixed width
proc unit_mapping {path} {
    global unit_model
    set subckt [runlog::kit_subckt $path $unit_model]
    set elements [dict get $subckt elements]
    set devices [runlog::devices [list ".subckt $unit_model" {*}$elements]]
    if {[llength $elements] != 1 || [llength $devices] != 1} {
        runlog::fail "$path: $unit_model holds [llength $elements] lines, and the check takes one\
            X instance of the scalable model"
    }
    set device [lindex $devices 0]
    set parameters [dict get $device parameters]
    if {[string tolower [dict get $device nets]] ne [string tolower [lrange [dict get $subckt ports] 0 2]]
            || [lsort [dict keys $parameters]] ne {l mult w}
            || [string tolower [dict get $parameters l]] ne "l"
            || [string tolower [dict get $parameters mult]] ne "mult"} {
        runlog::fail "$path: $unit_model is \"[lindex $elements 0]\", and the check takes only\
            \"x0 r0 r1 sub MODEL l=l w=number mult=mult\""
    }
    return [list [dict get $device model] [runlog::parameter $path $device w ""]]
}

# Temperature factor 1 + tc1 dT + tc2 dT^2 of a resistor model, with dT from
# its tnom, or the circuit's 27 C where it sets none. Returns the factor,
# tc1, tc2 and tnom.
proc temperature_factor {path subckt name celsius} {
    set parameters [dict get $subckt models $name parameters]
    set terms {}
    foreach key {tc1 tc2} {
        if {![dict exists $parameters $key]} {
            lappend terms 0.0
            continue
        }
        set value [runlog::compact [dict get $parameters $key]]
        if {[runlog::is_decimal $value]} {
            lappend terms [runlog::number $path "$key of $name" $value]
        } elseif {[regexp {^\{(\w+)\}$} $value -> setting]} {
            lappend terms [runlog::number $path $setting [runlog::kit_setting $path $setting]]
        } else {
            runlog::fail "$path: $key of .model $name is $value, and the check takes only a number or {name}"
        }
    }
    set tnom 27.0
    if {[dict exists $parameters tnom]} {
        set tnom [runlog::number $path "tnom of $name" [runlog::compact [dict get $parameters tnom]]]
    }
    lassign $terms first second
    set difference [expr {$celsius - $tnom}]
    set factor [expr {1 + $first * $difference + $second * $difference * $difference}]
    return [list [runlog::positive $path "temperature factor of $name" $factor] $first $second $tnom]
}

# Head and body resistance of one unit of width WIDTH and length LENGTH in um
proc unit_resistance {models model width length celsius} {
    global signed unsigned
    set path [file join $models continuous models_resistors.spice]
    set subckt [runlog::kit_subckt $path $model]
    set polycd [runlog::corner_value [file join $models continuous parameters_fet_tt.spice] sw_polycd]
    set nominal [file join $models continuous parameters_res_nom.spice]
    set head_factor [runlog::corner_value $nominal sw_poly_head_res]
    set sheet [runlog::corner_value $nominal sw_sky130_fd_pr__res_high_po_rs]

    # Effective width and length
    lassign [kit_form $path rbody_dw [subckt_setting $path $model $subckt rbody_dw] \
        "^\\{($signed)\\+sw_polycd\\*($unsigned)\\}\$" "{number+sw_polycd*number}"] offset scale
    set body_dw [expr {$offset + $polycd * $scale}]
    set head_sheet [lindex [kit_form $path rhead_ps [subckt_setting $path $model $subckt rhead_ps] \
        "^($unsigned)\$" "a number"] 0]
    lassign [kit_form $path weff [subckt_setting $path $model $subckt weff] \
        "^\\{w\\+rbody_dw-($unsigned)\\*max\\(($unsigned)-w,0\\)\\+($unsigned)\\*sw_polycd\\}\$" \
        "{w+rbody_dw-number*max(number-w,0)+number*sw_polycd}"] crowding narrow polycd_scale
    set body_width [expr {$width + $body_dw - $crowding * max($narrow - $width, 0) + $polycd_scale * $polycd}]
    set body_width [runlog::positive $path weff $body_width]
    set body_length [expr {$length + [lindex [kit_form $path leff [subckt_setting $path $model $subckt leff] \
        "^\\{l\\+($signed)\\}\$" "{l+number}"] 0]}]
    set body_length [runlog::positive $path leff $body_length]

    # rhead and rbody in series from the first port to the second
    set ports [dict get $subckt ports]
    set resistors {}
    foreach line [dict get $subckt elements] {
        set kind [string tolower [string index $line 0]]
        if {$kind eq "x" && [regexp -nocase {\ssky130_fd_pr__model__parasitic__cap_\w+\s} $line]} {
            continue
        }
        if {$kind ne "r" || ![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name first second resistor_model rest]} {
            runlog::fail "$path: $model holds \"$line\", and the check takes only rhead, rbody and\
                parasitic capacitors"
        }
        dict set resistors [string tolower $name] [dict create nets [string tolower "$first $second"] \
            model [string tolower $resistor_model] parameters [runlog::assignments $rest]]
    }
    if {[lsort [dict keys $resistors]] ne {rbody rhead}
            || [lindex [dict get $resistors rhead nets] 0] ne [string tolower [lindex $ports 0]]
            || [lindex [dict get $resistors rhead nets] 1] ne [lindex [dict get $resistors rbody nets] 0]
            || [lindex [dict get $resistors rbody nets] 1] ne [string tolower [lindex $ports 1]]} {
        runlog::fail "$path: $model holds resistors [join [dict keys $resistors] {, }], and the check\
            takes only rhead from [lindex $ports 0] in series with rbody to [lindex $ports 1]"
    }
    set rhead [dict get $resistors rhead]
    set rbody [dict get $resistors rbody]
    set parameters [dict get $rhead parameters]
    if {[lsort [dict keys $parameters]] ne {l w}} {
        runlog::fail "$path: rhead sets [join [dict keys $parameters] {, }], and the check takes only w and l"
    }
    set head_widening [lindex [kit_form $path "w of rhead" [dict get $parameters w] \
        "^\\{weff\\+($signed)\\}\$" "{weff+number}"] 0]
    set head_width [runlog::positive $path "w of rhead" [expr {$body_width + $head_widening}]]
    set head_length [lindex [kit_form $path "l of rhead" [dict get $parameters l] "^($unsigned)\$" "a number"] 0]
    set parameters [dict get $rbody parameters]
    if {[lsort [dict keys $parameters]] ne {l w}
            || [runlog::compact [dict get $parameters w]] ne "{weff}"
            || [runlog::compact [dict get $parameters l]] ne "{leff}"} {
        runlog::fail "$path: rbody sets [join [lmap {key value} $parameters {string cat $key " = " $value}] {, }],\
            and the check takes only w = {weff} l = {leff}"
    }

    # Sheet resistances
    set mismatch {\(1\+\w+\*mismatch_factor\*mc_mm_switch\*agauss\(0,1\.0,1\)/sqrt\([\w*]+\)\)}
    foreach {resistor form shown} [list \
        rhead "^\\{rhead_ps\\*sw_poly_head_res\\*$mismatch\\}\$" "{rhead_ps*sw_poly_head_res*(1+mismatch)}" \
        rbody "^\\{sw_sky130_fd_pr__res_high_po_rs\\*$mismatch\\}\$" "{sw_sky130_fd_pr__res_high_po_rs*(1+mismatch)}"] {
        set name [dict get $resistors $resistor model]
        if {![dict exists $subckt models $name] || [dict get $subckt models $name type] ne "r"} {
            runlog::fail "$path: $resistor uses $name, which is no .model of type r in $model"
        }
        set parameters [dict get $subckt models $name parameters]
        foreach key [dict keys $parameters] {
            if {$key ni {rsh tc1 tc2 tnom}} {
                runlog::fail "$path: .model $name sets $key, and the check takes only rsh and the\
                    temperature terms"
            }
        }
        if {![dict exists $parameters rsh]} {
            runlog::fail "$path: .model $name sets no rsh"
        }
        kit_form $path "rsh of $name" [dict get $parameters rsh] $form $shown
    }

    set head_factor_t [temperature_factor $path $subckt [dict get $rhead model] $celsius]
    set body_factor_t [temperature_factor $path $subckt [dict get $rbody model] $celsius]
    set head [expr {$head_sheet * $head_factor * $head_length / $head_width * [lindex $head_factor_t 0]}]
    set body [expr {$sheet * $body_length / $body_width * [lindex $body_factor_t 0]}]
    return [dict create polycd $polycd body_dw $body_dw head_sheet $head_sheet head_factor $head_factor \
        head_length $head_length head_width $head_width sheet $sheet body_width $body_width \
        head_temperature $head_factor_t body_temperature $body_factor_t \
        body_length $body_length head $head body $body]
}

# CELL NETWORKS

# Length in um, the units that carry current and the count of dummies
proc cell_units {path cell} {
    global unit_model
    set body [runlog::netlist $path "cell netlist" $cell]
    set ports [runlog::ports $body]
    set supply [lindex $ports end]
    set units {}
    set dummies 0
    set lengths {}
    foreach device [runlog::unit_devices $path $cell $body $unit_model 3 l] {
        set name [dict get $device name]
        set nets [dict get $device nets]
        lappend lengths [runlog::parameter $path $device l ""]

        lassign $nets first second
        if {[string equal -nocase $first $second]} {
            incr dummies
        } elseif {[string equal -nocase $first $supply] || [string equal -nocase $second $supply]} {
            runlog::fail "$path: $name runs from $first to $second, and the estimate takes units on\
                $supply only as dummies"
        } else {
            lappend units [string tolower [list $first $second]]
        }
    }
    if {[llength $units] == 0} {
        runlog::fail "$path: no unit of $cell carries current"
    }
    set length [runlog::one_length $path $lengths "the units of $cell" "the estimate takes"]
    return [dict create ports $ports length $length units $units dummies $dummies]
}

# Voltage from READ_FROM to READ_TO, in units of R, with a unit current into
# ENTER and out of LEAVE and every other port open
proc across {path cell units enter leave read_from read_to} {
    lassign [string tolower [list $enter $leave $read_from $read_to]] enter leave read_from read_to

    # Nets reached from LEAVE
    set reached [dict create $leave 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach unit $units {
            lassign $unit first second
            if {[dict exists $reached $first] != [dict exists $reached $second]} {
                dict set reached $first 1
                dict set reached $second 1
                set grown 1
            }
        }
    }
    foreach net [list $enter $read_from $read_to] {
        if {![dict exists $reached $net]} {
            runlog::fail "$path: no path of units from [string toupper $net] to [string toupper $leave] in $cell"
        }
    }

    # Node equations with LEAVE at 0, one conductance per unit
    set index {}
    foreach net [dict keys $reached] {
        if {$net ne $leave} {
            dict set index $net [dict size $index]
        }
    }
    set size [dict size $index]
    set row [lrepeat [expr {$size + 1}] 0.0]
    set matrix [lrepeat $size $row]
    foreach unit $units {
        lassign $unit first second
        if {![dict exists $reached $first]} {
            continue
        }
        set ends {}
        foreach net [list $first $second] {
            if {$net ne $leave} {
                lappend ends [dict get $index $net]
            }
        }
        foreach i $ends {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + 1}]
        }
        if {[llength $ends] == 2} {
            lassign $ends i j
            lset matrix $i $j [expr {[lindex $matrix $i $j] - 1}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - 1}]
        }
    }
    if {$enter ne $leave} {
        lset matrix [dict get $index $enter] $size 1.0
    }

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-9} {
            runlog::fail "$path: the units of $cell leave a net without a defined voltage"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            if {$factor == 0} {
                continue
            }
            set updated {}
            foreach value [lindex $matrix $i] pivot_value [lindex $matrix $column] {
                lappend updated [expr {$value - $factor * $pivot_value}]
            }
            lset matrix $i $updated
        }
    }
    set voltages [dict create $leave 0.0]
    dict for {net i} $index {
        dict set voltages $net [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return [expr {[dict get $voltages $read_from] - [dict get $voltages $read_to]}]
}

# CHECK

proc check {arguments} {
    global root tolerance unit_model figures

    set usage "usage: tclsh checks/res_value.tcl ?-2r FILE? ?-bias FILE? ?-models FOLDER? ?RUNLOG?"
    set defaults [dict create \
        -2r [file join $root cells resarray_2r.spice] \
        -bias [file join $root cells resarray_bias.spice] \
        -models ""]
    set default_log [file join $root build signoff primitives spec resarray tt run.log]
    lassign [runlog::arguments $arguments $defaults [list $default_log] $usage] options log

    # Bench figures
    set simulated {}
    foreach {figure setup} $figures {
        dict set simulated $figure [runlog::positive $log $figure [runlog::figure $log $figure]]
    }

    # Cells
    set cells [dict create \
        resarray_2r [list [dict get $options -2r] [cell_units [dict get $options -2r] resarray_2r]] \
        resarray_bias [list [dict get $options -bias] [cell_units [dict get $options -bias] resarray_bias]]]
    set lengths [lsort -unique -real [lmap {cell entry} $cells {dict get [lindex $entry 1] length}]]
    if {[llength $lengths] != 1} {
        runlog::fail "the units of resarray_2r and resarray_bias have lengths [join $lengths {, }] um,\
            and the estimate takes one"
    }
    set length [lindex $lengths 0]

    # Kit
    set models [runlog::kit_models [dict get $options -models]]
    set mapping [file join $models rescap sky130_fd_pr__model__res.model.spice]
    lassign [unit_mapping $mapping] model width
    set deck [file join [file dirname $log] run.sp]
    set celsius [runlog::temperature $deck]
    set kit [unit_resistance $models $model $width $length $celsius]
    set unit [expr {[dict get $kit head] + [dict get $kit body]}]

    puts "res_value: run log $log"
    puts [format "res_value: %s l %g um is %s w %g um, sw_polycd %g, rbody_dw %.5g um" \
        $unit_model $length $model $width [dict get $kit polycd] [dict get $kit body_dw]]
    puts [format "res_value: head %.7g Ohm/sq x sw_poly_head_res %g x %g um / %.5g um = %.5g Ohm" \
        [dict get $kit head_sheet] [dict get $kit head_factor] [dict get $kit head_length] \
        [dict get $kit head_width] [dict get $kit head]]
    puts [format "res_value: body %g Ohm/sq x leff %.5g um / weff %.5g um = %.5g Ohm" \
        [dict get $kit sheet] [dict get $kit body_length] [dict get $kit body_width] \
        [expr {[dict get $kit body] / [lindex [dict get $kit body_temperature] 0]}]]
    foreach part {head body} {
        lassign [dict get $kit ${part}_temperature] factor first second tnom
        puts [format "res_value: %s at %g C (%s): tc1 %g /K, tc2 %g /K2, tnom %g C, factor %.5g" \
            $part $celsius $deck $first $second $tnom $factor]
    }
    puts [format "res_value: unit R %.5g Ohm at %g C" $unit $celsius]
    dict for {cell entry} $cells {
        lassign $entry path units
        puts [format "res_value: %s has %s and %s (%s)" $cell \
            [check::count [llength [dict get $units units]] unit] \
            [check::count [dict get $units dummies] dummy dummies] $path]
    }

    # Hand values
    set comparisons {}
    foreach {figure setup} $figures {
        lassign $setup cell enter leave read_from read_to
        lassign [dict get $cells $cell] path units
        foreach port [list $enter $leave $read_from $read_to] {
            if {[lsearch -exact -nocase [dict get $units ports] $port] < 0} {
                runlog::fail "$path: $cell has no port $port"
            }
        }
        set share [runlog::positive $path "$read_from to $read_to of $cell" \
            [across $path $cell [dict get $units units] $enter $leave $read_from $read_to]]
        set hand [expr {$share * $unit / 1e3}]
        set quotient [expr {[dict get $simulated $figure] / $hand}]
        puts [format "res_value: %s %s to %s of %s, hand %.4g R = %.5g kOhm, simulated %.5g kOhm,\
            simulated/hand %.4g" $figure $read_from $read_to $cell $share $hand \
            [dict get $simulated $figure] $quotient]
        lappend comparisons $figure $quotient
    }

    return [runlog::verdict res_value $comparisons [expr {1 - $tolerance}] [expr {1 + $tolerance}]]
}

runlog::main res_value {check $argv}
