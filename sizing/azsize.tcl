set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks runlog.tcl]
namespace eval azsize {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable boltzmann_ev 8.617333262e-5
}

# INPUTS

proc azsize::number {name value} {
    if {![runlog::is_decimal [string trim $value]]} {
        runlog::fail "$name is \"$value\", expected one finite number"
    }
    set value [scan [string trim $value] %g]
    if {abs($value) > 1e300} {
        runlog::fail "$name is $value, expected one finite number"
    }
    return $value
}

proc azsize::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        runlog::fail "$name is $value, and it must be above zero"
    }
    return $value
}

proc azsize::not_negative {name value} {
    set value [number $name $value]
    if {$value < 0} {
        runlog::fail "$name is $value, and it must not be negative"
    }
    return $value
}

# Results must stay finite, because inputs near the limits of a double can
# overflow where no single input is out of range
proc azsize::finite {name value} {
    if {![runlog::is_decimal $value] || abs($value) > 1e300} {
        runlog::fail "$name comes out as $value, so an input is out of range"
    }
    return $value
}

# SILICON, EQUATIONS (14) AND (15)

# Band gap in eV at T in K
proc azsize::band_gap {kelvin} {
    set kelvin [positive "temperature (K)" $kelvin]
    return [expr {1.170 - 4.73e-4 * $kelvin * $kelvin / ($kelvin + 636)}]
}

# Intrinsic carrier density in cm^-3. The sizing runs from 233 K to 423 K, and
# other temperatures are refused well before (14) underflows near 9 K.
proc azsize::intrinsic_density {kelvin} {
    variable boltzmann_ev
    set kelvin [positive "temperature (K)" $kelvin]
    if {$kelvin < 150 || $kelvin > 600} {
        runlog::fail "temperature $kelvin K is outside the 150 K to 600 K taken for (14)"
    }
    set gap [band_gap $kelvin]
    set density [expr {7.785e15 * pow($kelvin, 1.5) * exp(-$gap / (2 * $boltzmann_ev * $kelvin))}]
    if {$density <= 0} {
        runlog::fail "n_i is zero at $kelvin K, which is too cold for (14)"
    }
    return [finite n_i $density]
}

# Surface potential 2 phi_F in V for a doping in cm^-3
proc azsize::surface_potential {doping kelvin} {
    variable boltzmann_ev
    set doping [positive "doping (cm^-3)" $doping]
    set density [intrinsic_density $kelvin]
    if {$doping <= $density} {
        runlog::fail [format "doping %.4g cm^-3 is not above n_i %.4g cm^-3" $doping $density]
    }
    return [expr {2 * $boltzmann_ev * $kelvin * log($doping / $density)}]
}

# BODY EFFECT AND GAIN RATIO, EQUATION (19)

proc azsize::body_factor {gamma surface source_bulk} {
    set gamma [positive gamma $gamma]
    set surface [positive "2 phi_F" $surface]
    set source_bulk [number V_SB $source_bulk]
    if {$surface + $source_bulk <= 0} {
        runlog::fail [format "2 phi_F + V_SB is %.4g V, and it must be above zero" [expr {$surface + $source_bulk}]]
    }
    return [expr {$gamma / (2 * sqrt($surface + $source_bulk))}]
}

# R is half of 2R
proc azsize::gain_ratio {gm11 resistance eta1} {
    set gm11 [positive gm11 $gm11]
    set resistance [positive R $resistance]
    set eta1 [not_negative eta1 $eta1]
    return [finite alpha [expr {1 / ($gm11 * $resistance * (1 + $eta1))}]]
}

proc azsize::correction_range {eta1 resistance tail} {
    set eta1 [not_negative eta1 $eta1]
    set resistance [positive R $resistance]
    set tail [positive I_tail $tail]
    return [expr {(1 + $eta1) * $resistance * $tail}]
}

# PRIMARY GAIN, EQUATION (17)

proc azsize::primary_gain {gm1 gmb1 resistance output} {
    set gm1 [positive gm1 $gm1]
    set gmb1 [not_negative gmb1 $gmb1]
    set resistance [not_negative R $resistance]
    set output [positive r_o $output]
    return [finite A_o [expr {$gm1 * $output / (1 + ($gm1 + $gmb1) * $resistance)}]]
}

proc azsize::effective_gm {gm1 gmb1 resistance} {
    return [primary_gain $gm1 $gmb1 $resistance 1.0]
}

# Gain of a drain's signal current over its channel's when impact ionisation
# sends SUBSTRATE of the channel's DRAIN current into the well
proc azsize::drain_multiplication {drain substrate} {
    set drain [positive "drain current" $drain]
    set substrate [not_negative "substrate current" $substrate]
    return [finite "drain multiplication" [expr {1 + $substrate / $drain}]]
}

# Resistance looking into a cascode whose source sees BELOW
proc azsize::cascode_resistance {gm gmb gds below} {
    set gm [positive gm $gm]
    set gmb [not_negative gmb $gmb]
    set gds [positive gds $gds]
    set below [positive "resistance below the cascode" $below]
    return [finite "cascode resistance" [expr {$below + 1 / $gds + ($gm + $gmb) * $below / $gds}]]
}

proc azsize::parallel {args} {
    if {[llength $args] == 0} {
        runlog::fail "parallel needs at least one resistance"
    }
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + 1 / [positive resistance $value]}]
    }
    return [finite "parallel resistance" [expr {1 / $sum}]]
}

# OFFSET, EQUATIONS (9), (12) AND (13)

proc azsize::optimum_alpha_n {gain perturbation_n offset_n} {
    set gain [positive A_on $gain]
    set perturbation_n [positive "Delta V_aux,n" $perturbation_n]
    set offset_n [positive "V_os,n max" $offset_n]
    return [finite alpha_n [expr {sqrt($gain * $perturbation_n / $offset_n)}]]
}

proc azsize::alpha_ratio {perturbation_m perturbation_n offset_m offset_n} {
    set perturbation_m [positive "Delta V_aux,m" $perturbation_m]
    set perturbation_n [positive "Delta V_aux,n" $perturbation_n]
    set offset_m [positive "V_os,m max" $offset_m]
    set offset_n [positive "V_os,n max" $offset_n]
    return [finite alpha_m/alpha_n [expr {sqrt($perturbation_m * $offset_n / ($perturbation_n * $offset_m))}]]
}

# The printed (9) has V_os,n in both places of its first term. (7), (10) and
# (11) carry V_os,m with alpha_m/alpha_n, and so does this.
proc azsize::worst_offset {offset_m offset_n alpha_m alpha_n gain perturbation_m perturbation_n} {
    set offset_m [not_negative "V_os,m max" $offset_m]
    set offset_n [not_negative "V_os,n max" $offset_n]
    set alpha_m [positive alpha_m $alpha_m]
    set alpha_n [positive alpha_n $alpha_n]
    set gain [positive A_on $gain]
    set perturbation_m [not_negative "Delta V_aux,m" $perturbation_m]
    set perturbation_n [not_negative "Delta V_aux,n" $perturbation_n]

    # The first term is (V_os,m alpha_m/alpha_n + V_os,n) over A'_on = A_on/alpha_n
    return [finite "worst offset" [expr {($offset_m * $alpha_m + $offset_n * $alpha_n) / $gain
        + $perturbation_n / $alpha_n + $perturbation_m / $alpha_m}]]
}

# PERTURBATION OF A HELD VOLTAGE, EQUATION (5)

# Three sigma of the difference of two kT/C samples
proc azsize::sampled_noise {kelvin capacitance} {
    variable boltzmann
    set kelvin [positive "temperature (K)" $kelvin]
    set capacitance [positive C $capacitance]
    return [expr {3 * sqrt(2 * $boltzmann * $kelvin / $capacitance)}]
}

proc azsize::droop {leakage hold capacitance} {
    set leakage [not_negative "Delta I_L" $leakage]
    set hold [positive "hold time" $hold]
    set capacitance [positive C $capacitance]
    return [finite droop [expr {$leakage * $hold / $capacitance}]]
}

# HOLD SWITCH LEAKAGE

# a and b of a n_i + b n_i^2 through two readings, temperatures in K
proc azsize::leakage_fit {kelvin1 leakage1 kelvin2 leakage2} {
    set leakage1 [positive "leakage at the first point" $leakage1]
    set leakage2 [positive "leakage at the second point" $leakage2]
    set density1 [intrinsic_density $kelvin1]
    set density2 [intrinsic_density $kelvin2]
    if {abs($density2 - $density1) <= 1e-9 * $density2} {
        runlog::fail "the two readings are at one temperature, so the fit has no solution"
    }
    set determinant [expr {$density1 * $density2 * ($density2 - $density1)}]
    set a [expr {($leakage1 * $density2 * $density2 - $leakage2 * $density1 * $density1) / $determinant}]
    set b [expr {($leakage2 * $density1 - $leakage1 * $density2) / $determinant}]
    if {$a < 0 || $b < 0} {
        runlog::fail [format "the fit gives a = %.4g and b = %.4g, and a negative term has no meaning" $a $b]
    }
    return [list [finite a $a] [finite b $b]]
}

proc azsize::leakage {fit kelvin} {
    if {[llength $fit] != 2} {
        runlog::fail "a leakage fit is two numbers a and b, not \"$fit\""
    }
    lassign $fit a b
    set a [number a $a]
    set b [number b $b]
    set density [intrinsic_density $kelvin]
    return [finite leakage [expr {$a * $density + $b * $density * $density}]]
}

# Ratio of two positive values, larger over smaller
proc azsize::spread {value reference} {
    set value [positive value $value]
    set reference [positive reference $reference]
    return [finite spread [expr {max($value / $reference, $reference / $value)}]]
}

# STABILITY, EQUATIONS (20) AND (21)

# The printed (21) puts alpha_m C/C_C below 1/beta and w_o/w_hm above it. The
# prose of Section III-C says the highest closed-loop gain rises with the hold
# capacitor and with alpha, and the zero of (20) sits at w_dm A'_om C_C/C, so
# w_o/w_hm is the lower bound and alpha_m C/C_C the upper one.
proc azsize::gain_window {unity pole alpha_m hold compensation} {
    set unity [positive w_o $unity]
    set pole [positive w_hm $pole]
    set alpha_m [positive alpha_m $alpha_m]
    set hold [positive C_m $hold]
    set compensation [positive C_C $compensation]
    return [list [finite "lower bound" [expr {$unity / $pole}]] \
        [finite "upper bound" [expr {$alpha_m * $hold / $compensation}]]]
}

proc azsize::unity_gain_frequency {gm_effective compensation} {
    set gm_effective [positive gm_eff $gm_effective]
    set compensation [positive C_C $compensation]
    return [finite "unity-gain frequency" [expr {$gm_effective / (2 * acos(-1) * $compensation)}]]
}

# Low-frequency gain of the output stage into its load
proc azsize::second_stage_gain {gm_out gds load} {
    set gm_out [positive gm_out $gm_out]
    set gds [not_negative gds $gds]
    set load [positive R_L $load]
    return [finite A2 [expr {$gm_out / ($gds + 1 / $load)}]]
}

# Unity-gain frequency of gm_eff/C_C (UNITY) moved by the Miller zero with the
# nulling resistor and by the output pole, each taken by its magnitude only.
# Fifty fixed-point steps settle it while the output pole lies above it.
proc azsize::crossover {unity compensation nulling gm_out pole} {
    set unity [positive "unity-gain frequency" $unity]
    set compensation [positive C_C $compensation]
    set nulling [not_negative R_z $nulling]
    set gm_out [positive gm_out $gm_out]
    set pole [positive pole $pole]
    set inverse [finite 1/gm_out [expr {1 / $gm_out}]]
    set time [finite "zero time constant" [expr {2 * acos(-1) * $compensation * abs($nulling - $inverse)}]]
    set frequency $unity
    for {set step 0} {$step < 50} {incr step} {
        set frequency [expr {$unity * sqrt(1 + pow($frequency * $time, 2)) / sqrt(1 + pow($frequency / $pole, 2))}]
    }
    return [finite "unity-gain frequency" $frequency]
}

# Share of gm_eff/C_C that a Miller loop around a stage of gain A2 keeps
proc azsize::miller_share {gain} {
    set gain [positive A2 $gain]
    return [expr {$gain / (1 + $gain)}]
}

# Slew rate SLEW read with COMPENSATION, for the same current into OTHER
proc azsize::slew_with {slew compensation other} {
    set slew [positive "slew rate" $slew]
    set compensation [positive C_C $compensation]
    set other [positive "other C_C" $other]
    return [finite "slew rate" [expr {$slew * $compensation / $other}]]
}

proc azsize::compensation {gm_effective unity} {
    set gm_effective [positive gm_eff $gm_effective]
    set unity [positive "unity-gain frequency" $unity]
    return [finite C_C [expr {$gm_effective / (2 * acos(-1) * $unity)}]]
}

# Two-pole estimate in degrees
proc azsize::phase_margin {unity pole} {
    return [expr {90 - [pole_phase $unity $pole]}]
}

# Phase in degrees that a pole takes at the unity-gain frequency
proc azsize::pole_phase {unity pole} {
    set unity [positive "unity-gain frequency" $unity]
    set pole [positive pole $pole]
    return [expr {atan($unity / $pole) * 180 / acos(-1)}]
}

# Phase in degrees that the Miller zero adds at the unity-gain frequency, with
# the nulling resistor RZ in series with C_C. Below 1/gm_out the zero lies in
# the right half-plane and the phase is negative.
proc azsize::zero_phase {unity compensation nulling gm_out} {
    set unity [positive "unity-gain frequency" $unity]
    set compensation [positive C_C $compensation]
    set nulling [not_negative R_z $nulling]
    set gm_out [positive gm_out $gm_out]
    return [expr {atan(2 * acos(-1) * $unity * $compensation * ($nulling - 1 / $gm_out)) * 180 / acos(-1)}]
}

# BIAS

# Weak-inversion constant-gm core with both bulks at VSS
proc azsize::core_current {ratio resistance kelvin} {
    variable boltzmann
    variable charge
    set ratio [positive K $ratio]
    if {$ratio <= 1} {
        runlog::fail "K is $ratio, and the core needs K above 1"
    }
    set resistance [positive R $resistance]
    set kelvin [positive "temperature (K)" $kelvin]
    return [finite "core current" [expr {$boltzmann * $kelvin / $charge * log($ratio) / $resistance}]]
}

# Sum of NAME CURRENT pairs
proc azsize::total_current {branches} {
    if {[llength $branches] == 0 || [llength $branches] % 2} {
        runlog::fail "branches are name and current pairs, not \"$branches\""
    }
    set total 0.0
    foreach {name current} $branches {
        set total [expr {$total + [not_negative "current of $name" $current]}]
    }
    return $total
}

# TARGETS

# Point and value of the least (min) or greatest (max) of POINT VALUE pairs
proc azsize::worst {sense pairs} {
    if {$sense ni {min max}} {
        runlog::fail "worst takes min or max, not \"$sense\""
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        runlog::fail "worst takes point and value pairs, not \"$pairs\""
    }
    set found {}
    foreach {point value} $pairs {
        set value [number "value at $point" $value]
        if {[llength $found] == 0
                || ($sense eq "min" && $value < [lindex $found 1])
                || ($sense eq "max" && $value > [lindex $found 1])} {
            set found [list $point $value]
        }
    }
    return $found
}

# 1 when VALUE lies within LOW and HIGH, either of which may be empty
proc azsize::inside {value low high} {
    set value [number value $value]
    if {$low ne ""} {
        set low [number "lower bound" $low]
    }
    if {$high ne ""} {
        set high [number "upper bound" $high]
    }
    return [expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}]
}

# MAIN

namespace eval azsize {
    # Process, supply (V), temperature (C), resistor and capacitor corners
    variable points {
        tt            {tt 5.0 27 typical typical}
        ss_hot        {ss 4.5 125 high high}
        ff_cold       {ff 5.5 -40 low low}
        ss_cold       {ss 4.5 -40 high high}
        ff_hot_low    {ff 4.5 125 low low}
        ss_hot_rlow   {ss 4.5 125 low low}
        ff_cold_rhigh {ff 5.5 -40 high high}
        sf_hot        {sf 4.5 125 high high}
        fs_cold       {fs 5.5 -40 low low}
        ss_150c_rlow  {ss 4.5 150 low low}
    }
    variable corners {tt ss_hot ff_cold}
    variable hot ss_150c_rlow
    variable crossings {ss_cold ff_hot_low ss_hot_rlow ff_cold_rhigh sf_hot fs_cold}

    # First cut. Currents are those at tt, and every mirrored branch follows the core.
    variable design {}
    dict set design main_tail 50e-6
    dict set design null_tail 25e-6
    dict set design aux_tail 20e-6
    dict set design main_sink 100e-6
    dict set design null_sink 75e-6
    dict set design out_current 280e-6
    dict set design out_w 10
    dict set design out_l 1
    dict set design out_fingers 2
    dict set design aux_w 0.5
    dict set design aux_l 4
    dict set design core_w 20
    dict set design core_l 1
    dict set design core_unit 8
    dict set design core_ratio 8
    dict set design core_pw 10
    dict set design core_pl 4
    dict set design aux_drop 1.2            ;# Vsg of the PMOS diodes on the auxiliary drains
    dict set design swing 0.375             ;# held swing about VREF, 1.25 alpha_m 10 mV at alpha_m 30
    # Mirror references that the deck leaves ideal: both aux tails' (5 uA each)
    # and the output sink's (35 uA). The cascode bias currents run inside the
    # stages' own supplies.
    dict set design bias_branches 45e-6
    dict set design load_cascode 10e-6      ;# ICP, the load's cascode diode
    dict set design divider 13e-6           ;# VREF divider at 5 V
    dict set design clock 10e-6             ;# clock generator at 20 kHz
    dict set design offset_max 10e-3        ;# inherent offset of each amplifier, V_os max of (9)
    dict set design margin_target 0.1       ;# Vds - Vdsat of every built device, corners and crossings
    dict set design margin_hot 0            ;# and above this at 150 C
    dict set design load_c 20e-12
    dict set design load_r 10e3
    dict set design comp_units 39            ;# MiM units of C_C
    dict set design comp_rows 3              ;# rows of mimarray_comp
    dict set design comp_wiring 1.06         ;# extracted C_C over its units, 11.90 over 11.25 pF at tt
    dict set design unity_target 3e6
    dict set design slew_target 5            ;# V/us, the stretch row at the corners
    dict set design clocks {1e3 10e3 20e3}
    dict set design switch_copies 1000

    # Deck names of the auxiliary lengths tried at tt
    variable lengths {3 3 3h 3.5 4 4 4h 4.5 5 5 5h 5.5 6 6 7 7 8 8}
    variable alpha_window {25 30}
    variable alpha_aim 27.5
}

proc azsize::setting {name} {
    variable design
    return [dict get $design $name]
}

# KIT

proc azsize::kit_folder {pdk kit} {
    set folder [file join $pdk $kit libs.tech combined]
    if {![file isdirectory $folder]} {
        runlog::fail "no kit $kit under $pdk (looked for $folder)"
    }
    return $folder
}

# Model includes of one point, in the order the kit's combined library uses
proc azsize::kit_includes {folder process resistor capacitor} {
    set files {}
    lappend files [file join continuous parameters_fet_$process.spice]
    foreach {kind corner} [list res $resistor cap $capacitor] {
        lappend files [file join continuous parameters_${kind}_[expr {$corner eq "typical" ? "nom" : $corner}].spice]
    }
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend files [file join continuous models_$name.spice]
    }
    lappend files [file join corners $process.spice] [file join corners $process specialized_cells.spice]
    lappend files [file join rescap res_${resistor}__cap_$capacitor.spice] \
        [file join rescap res_${resistor}__cap_${capacitor}__lin.spice]

    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file $files {
        set path [file join $folder $file]
        if {![file isfile $path]} {
            runlog::fail "the kit has no $file (looked for $path)"
        }
        lappend lines ".include [spice_path $path]"
    }
    return $lines
}

# ngspice cannot take a path with blanks on an .include line
proc azsize::spice_path {path} {
    if {[regexp {\s} $path]} {
        runlog::fail "$path: the path holds a blank, which an .include line cannot carry"
    }
    return $path
}

# RUNS

proc azsize::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# The wanted figures of a run's output, each printed once as a number
proc azsize::figures {path wanted} {
    set figures {}
    foreach name $wanted {
        dict set figures $name [runlog::figure $path $name]
    }
    return $figures
}

# Runs DECK in FOLDER, or with FROM reads the output a run left there
proc azsize::simulate {folder deck lines from} {
    set output [file join $folder out.txt]
    set errors [file join $folder err.txt]
    if {!$from} {
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder .spiceinit] \
            "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
        write_text [file join $folder point.spice] "[join $lines \n]\n"
        file copy $deck [file join $folder [file tail $deck]]

        set here [pwd]
        cd $folder
        try {
            set status [catch {exec ngspice -b [file tail $deck] < /dev/null > out.txt 2> err.txt} message options]
        } finally {
            cd $here
        }
        if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            runlog::fail "$folder: ngspice did not run ($message)"
        }
        if {$status} {
            runlog::fail "$folder: ngspice exited with an error, see $errors"
        }
    }
    set text "[runlog::read_text $output "run output"]\n[runlog::read_text $errors "run error output"]"
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$|.*(simulation\(s\) aborted|timestep too small).*} $text line]} {
        runlog::fail "$folder: [string trim $line]"
    }
    return $output
}

# CELLS

namespace eval azsize {
    variable cells {ccpair_pin mirror_nfold mirror_pload mirror_ptail resarray_2r resarray_bias
        resarray_cas resarray_fold_main resarray_fold_null diode_pcp mimarray_hold mimarray_comp holdsw}
}

proc azsize::cell_path {root cell} {
    set path [file join $root cells $cell.spice]
    if {![file isfile $path]} {
        runlog::fail "no netlist of $cell (looked for $path)"
    }
    return $path
}

# Fingers of CELL whose instance name matches PATTERN, with their one size
proc azsize::fingers {root cell pattern} {
    set path [cell_path $root $cell]
    set body [runlog::netlist $path netlist $cell]
    set found {}
    set sizes {}
    foreach device [runlog::devices $body] {
        if {[regexp -nocase $pattern [dict get $device name]]} {
            lappend found [dict get $device name]
            set parameters [dict get $device parameters]
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    runlog::fail "$path: [dict get $device name] gives no $key"
                }
            }
            lappend sizes [list [dict get $parameters w] [dict get $parameters l]]
        }
    }
    if {[llength $found] == 0} {
        runlog::fail "$path: no instance of $cell matches $pattern"
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        runlog::fail "$path: the fingers [join $found {, }] differ in size"
    }
    lassign [lindex $sizes 0] width length
    return [list [llength $found] [number "$path: W" $width] [number "$path: L" $length]]
}

# Body effect of the pair's finger from its model bin: gamma is k1, and 2 phi_F
# comes from ndep at the kit's tnom
proc azsize::pair_body {kit root} {
    lassign [fingers $root ccpair_pin {^xa[0-9]+$}] count width length
    set models [file join $kit continuous models_fet.spice]
    set bin [runlog::model_bin $models sky130_fd_pr__pfet_g5v0d10v5 $length $width]
    set gamma [runlog::bin_number $models $bin k1]
    set doping [runlog::bin_number $models $bin ndep]
    set nominal 27.0
    if {[dict exists $bin parameters tnom]} {
        set nominal [runlog::bin_number $models $bin tnom]
    }
    return [dict create bin [dict get $bin name] gamma $gamma doping $doping nominal $nominal \
        surface [surface_potential $doping [expr {$nominal + 273.15}]]]
}

# BUILT AMPLIFIERS

namespace eval azsize {
    # Label, cell and deck instance of each amplifier
    variable amplifiers {main azamp_main xamain null azamp_null xanull}
    variable mos_models {sky130_fd_pr__nfet_g5v0d10v5 nfet sky130_fd_pr__pfet_g5v0d10v5 pfet}
    variable passive_models {sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__cap_mim_m3_1}

    # Class of a finger by the cell that holds it and its instance name. A finger
    # that no pattern takes is judged under its cell's name.
    variable classes {
        "input pair" ccpair_pin {^x[ab][0-9]+$}
        "tail" mirror_ptail {^x[rab][0-9]+$}
        "aux pair" ccpair_naux {^x[ab][0-9]+$}
        "aux tail" mirror_ntaux {^x[ra][0-9]+$}
        "aux mirrors" mirror_paux {^x[ra][0-9]+$}
        "folding sink" mirror_nfold {^x[ab][0-9]+$}
        "folding cascode" mirror_nfold {^x[ab]c[0-9]+$}
        "reference and its cascode" mirror_nfold {^xrc?[0-9]+$}
        "load" mirror_pload {^x[ra][0-9]+$}
        "load cascode" mirror_pload {^xac[0-9]+$}
        "diode-side cascode" mirror_pload {^xrc[0-9]+$}
        "output driver" mirror_pdrv {^xr[0-9]+$}
        "output sink" mirror_nout {^x[ra][0-9]+$}
    }
}

# MOS fingers placed under CELL, whose ports take the nets BINDING, each with
# its instance path and its four nets named from the top. Nets inside a cell
# are named with the path of the instance that holds them.
proc azsize::placed {root cell prefix binding {used {}}} {
    variable mos_models
    variable passive_models
    if {[string tolower $cell] in $used} {
        runlog::fail "$cell places itself"
    }
    lappend used [string tolower $cell]
    set path [cell_path $root $cell]
    set body [runlog::netlist $path netlist $cell]
    set ports [lmap port [runlog::ports $body] {string tolower $port}]
    if {$binding eq ""} {
        set binding $ports
    }
    if {[llength $ports] != [llength $binding]} {
        runlog::fail "$path: $cell has [llength $ports] ports, but [string trimright $prefix .] connects [llength $binding] nets"
    }
    set map [dict create 0 0]
    foreach port $ports net $binding {
        dict set map $port $net
    }

    set found {}
    foreach device [runlog::devices $body] {
        set name [string tolower [dict get $device name]]
        set model [dict get $device model]
        set nets {}
        foreach net [dict get $device nets] {
            set net [string tolower $net]
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        if {[dict exists $mos_models $model]} {
            runlog::terminals $path $device
            lappend found [dict create path $prefix$name name $name cell [string tolower $cell] \
                model $model nets $nets w [runlog::parameter $path $device w ""] \
                l [runlog::parameter $path $device l ""]]
        } elseif {$model ni $passive_models} {
            lappend found {*}[placed $root $model "$prefix$name." $nets $used]
        }
    }
    return $found
}

# CELL and every cell it places, each once
proc azsize::placed_cells {root cell {used {}}} {
    variable mos_models
    variable passive_models
    set cell [string tolower $cell]
    if {$cell in $used} {
        runlog::fail "$cell places itself"
    }
    set found [list $cell]
    foreach device [runlog::devices [runlog::netlist [cell_path $root $cell] netlist $cell]] {
        set model [dict get $device model]
        if {![dict exists $mos_models $model] && $model ni $passive_models} {
            foreach name [placed_cells $root $model [concat $used $cell]] {
                if {$name ni $found} {
                    lappend found $name
                }
            }
        }
    }
    return $found
}

proc azsize::device_class {device} {
    variable classes
    foreach {class cell pattern} $classes {
        if {[dict get $device cell] eq $cell && [regexp $pattern [dict get $device name]]} {
            return $class
        }
    }
    return [dict get $device cell]
}

# One finger of every group of fingers that share their nets and size in each
# amplifier, dummies (drain, gate and source on one net) left out
proc azsize::margin_devices {root} {
    variable amplifiers
    variable mos_models
    set listed {}
    foreach {label cell instance} $amplifiers {
        set groups {}
        foreach device [placed $root $cell "" ""] {
            lassign [dict get $device nets] drain gate source
            if {$drain eq $gate && $gate eq $source} {
                continue
            }
            set key [list [dict get $device model] [dict get $device w] [dict get $device l] {*}[dict get $device nets]]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create amplifier $label path [dict get $device path] \
                    deck $instance.[dict get $device path] kind [dict get $mos_models [dict get $device model]] \
                    class [device_class $device]]
            }
        }
        if {[dict size $groups] == 0} {
            runlog::fail "$cell places no MOS device"
        }
        lappend listed {*}[dict values $groups]
    }
    return $listed
}

# Control lines that hand the deck its fingers
proc azsize::margin_lines {devices} {
    set lines {.control}
    foreach kind {nfet pfet} {
        set names {}
        foreach device $devices {
            if {[dict get $device kind] eq $kind} {
                lappend names [dict get $device deck]
            }
        }
        lappend lines "set sat_$kind = ( [join $names] )"
    }
    lappend lines .endc
    return $lines
}

# Vds - Vdsat of each listed finger in a run's output, by deck path
proc azsize::margins {path devices} {
    set margins {}
    foreach device $devices {
        set name [dict get $device deck]
        set vds [runlog::figure $path vds_$name]
        set vdsat [runlog::figure $path vdsat_$name]
        dict set margins $name [expr {$vds - $vdsat}]
    }
    return $margins
}

proc azsize::device_label {device} {
    return "[dict get $device amplifier] [dict get $device path]"
}

# Classes in the order of the list, then any others as they come
proc azsize::class_names {devices} {
    variable classes
    set present [lmap device $devices {dict get $device class}]
    set ordered {}
    foreach {class cell pattern} $classes {
        if {$class in $present && $class ni $ordered} {
            lappend ordered $class
        }
    }
    foreach device $devices {
        set class [dict get $device class]
        if {$class ni $ordered} {
            lappend ordered $class
        }
    }
    return $ordered
}

# Least margin of each class, with the finger that holds it
proc azsize::class_margins {devices margins} {
    set pairs {}
    foreach device $devices {
        dict lappend pairs [dict get $device class] [device_label $device] [dict get $margins [dict get $device deck]]
    }
    set least {}
    foreach class [class_names $devices] {
        dict set least $class [worst min [dict get $pairs $class]]
    }
    return $least
}

# DECKS

proc azsize::deck_parameters {names} {
    set words {}
    foreach name $names {
        lappend words "$name=[setting $name]"
    }
    return ".param [join $words]"
}

proc azsize::point_lines {kit root point current devices} {
    variable points
    variable cells
    variable amplifiers
    lassign [dict get $points $point] process supply celsius resistor capacitor
    set lines [kit_includes $kit $process $resistor $capacitor]
    lappend lines ".temp $celsius" ".param vdd=$supply icore_tt=$current"
    lappend lines [deck_parameters {main_tail null_tail aux_tail main_sink null_sink out_current}]
    lappend lines [deck_parameters {out_w out_l out_fingers aux_w aux_l}]
    lappend lines [deck_parameters {core_w core_l core_unit core_ratio core_pw core_pl}]
    lappend lines [deck_parameters {aux_drop swing load_cascode}]
    lappend lines [deck_parameters {comp_units load_c load_r}]
    set included $cells
    foreach {label cell instance} $amplifiers {
        foreach name [placed_cells $root $cell] {
            if {$name ni $included} {
                lappend included $name
            }
        }
    }
    foreach cell $included {
        lappend lines ".include [spice_path [cell_path $root $cell]]"
    }
    lappend lines {*}[margin_lines $devices]
    return $lines
}

# The switch's own devices, each multiplied, because the kit's 27 C junction
# current lies near the solver's resolution for one switch
proc azsize::leakage_lines {kit root} {
    set copies [setting switch_copies]
    set path [cell_path $root holdsw]
    set body [runlog::netlist $path netlist holdsw]
    set ports [runlog::ports $body]
    if {[string toupper $ports] ne {D H G VDD}} {
        runlog::fail "$path: holdsw has ports $ports, expected D H G VDD"
    }
    set devices [runlog::unit_devices $path holdsw $body sky130_fd_pr__pfet_g5v0d10v5 4 {w l ad pd as ps}]
    foreach device $devices {
        foreach net [dict get $device nets] {
            if {[lsearch -exact -nocase $ports $net] < 0} {
                runlog::fail "$path: [dict get $device name] reaches $net, which is not a port of holdsw"
            }
        }
    }
    set lines [kit_includes $kit tt typical typical]
    lappend lines ".temp 27" ".param vdd=5.0" ".csparam switches=$copies"
    foreach device $devices {
        set nets [lmap net [dict get $device nets] {string tolower $net}]
        set words [list [string tolower [dict get $device name]] {*}$nets sky130_fd_pr__pfet_g5v0d10v5]
        dict for {key value} [dict get $device parameters] {
            lappend words "$key=$value"
        }
        lappend lines "[join $words] m=$copies"
    }
    return $lines
}

# FIGURES OF ONE POINT

namespace eval azsize {
    variable roles {pair tail aux sink sinkc load loadc}
    variable keys {gm gmbs gds vth id vds vdsat css capbs capbd}
}

proc azsize::point_wanted {} {
    variable roles
    variable keys
    variable lengths
    set wanted {core_ua scale r2_ohm rbias_ohm core_supply_ua main_supply_ua null_supply_ua
        out_supply_ua main_aux_supply_ua null_aux_supply_ua out_vsg main_vsb null_vsb
        main_fold_v null_fold_v main_steer_ua null_steer_ua main_gm_us null_gm_us
        main_gm_aux_us null_gm_aux_us main_rout_mohm null_rout_mohm main_pair_isub null_pair_isub hold_pf comp_pf
        charge_low_fc charge_mid_fc charge_high_fc out_vsg_low loop_out_v loop_ugb_mhz
        loop_pm_deg loop_gain_db rise_vus fall_vus}
    foreach key $keys {
        lappend wanted out_$key core_$key
        foreach {name length} $lengths {
            lappend wanted side${name}_$key
        }
        foreach stage {main null} {
            foreach role $roles {
                lappend wanted ${stage}_${role}_$key
            }
        }
    }
    return $wanted
}

# Values a stage derives from its devices, with the second reading of each
proc azsize::stage_values {figures stage counts body resistance} {
    set get [list apply {{figures name} {dict get $figures $name}} $figures]
    foreach role {pair sink sinkc load loadc aux} {
        set count [dict get $counts $role]
        foreach key {gm gmbs gds} {
            set $role.$key [expr {$count * [{*}$get ${stage}_${role}_$key]}]
        }
    }

    # Bulk of the pair at VDD
    set vsb [{*}$get ${stage}_vsb]
    set eta [body_factor [dict get $body gamma] [dict get $body surface] $vsb]
    set eta_simulated [expr {${pair.gmbs} / ${pair.gm}}]
    set gmb1 [expr {$eta * ${pair.gm}}]

    # r_o of (17) is the output resistance read by AC. The one built from gds
    # alone leaves out the kit's drain-to-bulk currents (impact ionisation in the
    # NMOS cascode, well current of the PMOS under hsa), and is printed beside it.
    set below [parallel [expr {1 / ${sink.gds}}] [expr {1 / ${pair.gds}}]]
    set down [cascode_resistance ${sinkc.gm} ${sinkc.gmbs} ${sinkc.gds} $below]
    set up [cascode_resistance ${loadc.gm} ${loadc.gmbs} ${loadc.gds} [expr {1 / ${load.gds}}]]
    set output_devices [parallel $up $down]
    set output [positive "$stage output resistance" [expr {[{*}$get ${stage}_rout_mohm] * 1e6}]]
    # At ss the pair's drains carry up to 14 % more signal than their channels
    # (ss_cold), the part that impact ionisation adds, and the degeneration
    # of 2R sees the channel alone
    set multiplication [drain_multiplication [{*}$get ${stage}_pair_id] [{*}$get ${stage}_pair_isub]]
    set gain [expr {$multiplication * [primary_gain ${pair.gm} $gmb1 $resistance $output]}]
    set gm_effective [expr {$multiplication * [effective_gm ${pair.gm} $gmb1 $resistance]}]
    set alpha [gain_ratio ${aux.gm} $resistance $eta]

    set gm_simulated [expr {abs([{*}$get ${stage}_gm_us]) * 1e-6}]
    set gm_aux_simulated [positive "$stage auxiliary transconductance" [expr {abs([{*}$get ${stage}_gm_aux_us]) * 1e-6}]]
    set scale [{*}$get scale]
    set range [correction_range $eta $resistance [expr {[setting aux_tail] * $scale}]]
    set range_simulated [expr {abs([{*}$get ${stage}_steer_ua]) * 1e-6 / [positive "$stage transconductance" $gm_simulated]}]

    # Folding node, device capacitances without overlaps
    set fold [expr {[dict get $counts sinkc] * ([{*}$get ${stage}_sinkc_css] + [{*}$get ${stage}_sinkc_capbs])
        + [dict get $counts sink] * [{*}$get ${stage}_sink_capbd] + [dict get $counts pair] * [{*}$get ${stage}_pair_capbd]}]

    return [dict create vsb $vsb eta $eta eta_simulated $eta_simulated multiplication $multiplication gm1 ${pair.gm} gm11 ${aux.gm} \
        gm_effective $gm_effective gm_simulated $gm_simulated output $output output_devices $output_devices \
        gain $gain gain_simulated [expr {$gm_simulated * $output}] alpha $alpha \
        alpha_simulated [expr {$gm_simulated / $gm_aux_simulated}] range $range range_simulated $range_simulated \
        fold_capacitance $fold \
        fold_pole [expr {(${sinkc.gm} + ${sinkc.gmbs}) / (2 * acos(-1) * $fold)}]]
}

# LEAKAGE

proc azsize::leakage_wanted {} {
    set wanted {}
    foreach celsius {27 85 125 150} {
        lappend wanted leak_${celsius}c_pa gmin_${celsius}c_pct
    }
    return $wanted
}

# Junction part of each reading in A, the gmin part taken off
proc azsize::junctions {figures} {
    set junctions {}
    foreach celsius {27 85 125 150} {
        set reading [positive "leakage at $celsius C" [dict get $figures leak_${celsius}c_pa]]
        set share [dict get $figures gmin_${celsius}c_pct]
        if {$share < 0 || $share >= 100} {
            runlog::fail [format "the gmin share at %s C is %.4g %%, outside 0 to 100" $celsius $share]
        }
        dict set junctions $celsius [expr {$reading * (1 - $share / 100) * 1e-12}]
    }
    return $junctions
}

# ONE POINT

proc azsize::point_values {point figures counts body fit nominal_bias} {
    variable boltzmann
    variable charge
    variable points
    lassign [dict get $points $point] process supply celsius
    set kelvin [expr {$celsius + 273.15}]
    set values [dict create point $point process $process supply $supply celsius $celsius kelvin $kelvin]
    foreach name {scale core_ua r2_ohm rbias_ohm hold_pf comp_pf out_vsg} {
        dict set values $name [dict get $figures $name]
    }
    set resistance [expr {[positive "2R" [dict get $figures r2_ohm]] / 2}]
    dict set values resistance $resistance
    foreach stage {main null} {
        dict set values $stage [stage_values $figures $stage $counts $body $resistance]
    }

    # Core against its hand value, with the slope factor and body effect of the
    # wide device, whose source sits on the resistor
    set core [expr {[dict get $figures core_ua] * 1e-6}]
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    set slope [expr {$core / ([positive "core gm" [dict get $figures core_gm]] * $thermal)}]
    set eta_core [expr {[dict get $figures core_gmbs] / [dict get $figures core_gm]}]
    set hand [expr {[core_current [setting core_ratio] [dict get $figures rbias_ohm] $kelvin] * $slope / (1 + $eta_core)}]
    dict set values core_hand $hand
    dict set values core_slope $slope

    # Perturbation of the held difference, (5), at the lowest clock
    set hold [expr {[positive "hold capacitor" [dict get $figures hold_pf]] * 1e-12}]
    set middle [dict get $figures charge_mid_fc]
    set injected [lindex [worst max [list low [expr {abs([dict get $figures charge_low_fc] - $middle)}] \
        high [expr {abs([dict get $figures charge_high_fc] - $middle)}]]] 1]
    # The deck steps the held node by SWING. The swing of a point is 1.25 alpha
    # times the inherent offset, and the charge goes linearly with it.
    set alpha_high [lindex [worst max [list main [dict get $values main alpha] null [dict get $values null alpha]]] 1]
    set swing [expr {1.25 * $alpha_high * [setting offset_max]}]
    set injection [expr {$injected * 1e-15 * $swing / [setting swing] / $hold}]
    dict set values swing $swing
    set sampled [sampled_noise $kelvin $hold]
    set hold_time [expr {0.5 / [lindex [lsort -real [setting clocks]] 0]}]
    set leakage [leakage $fit $kelvin]
    set droop [droop $leakage $hold_time $hold]
    dict set values injection $injection
    dict set values sampled $sampled
    dict set values leakage $leakage
    dict set values droop $droop
    dict set values perturbation [expr {$injection + $sampled + $droop}]

    # Supply, every mirrored branch following the core
    set scale [dict get $figures scale]
    set branches {}
    foreach name {core main main_aux null null_aux out} {
        lappend branches $name [expr {[dict get $figures ${name}_supply_ua] * 1e-6}]
    }
    lappend branches bias [expr {[setting bias_branches] * $scale}]
    lappend branches divider [expr {[setting divider] * $supply / 5.0 * $nominal_bias / [dict get $figures rbias_ohm]}]
    lappend branches clock [setting clock]
    dict set values branches $branches
    dict set values supply_current [total_current $branches]

    # Output stage and the main amplifier's own loop
    set gm_out [dict get $figures out_gm]
    dict set values gm_out $gm_out
    dict set values second_gain [second_stage_gain $gm_out [dict get $figures out_gds] [setting load_r]]
    dict set values pole [expr {$gm_out / (2 * acos(-1) * [setting load_c])}]
    dict set values nulling [expr {[dict get $figures rbias_ohm] / 2}]
    dict set values out_vsg_low [dict get $figures out_vsg_low]
    dict set values loop_unity [expr {[dict get $figures loop_ugb_mhz] * 1e6}]
    dict set values loop_margin [dict get $figures loop_pm_deg]
    dict set values loop_gain_db [dict get $figures loop_gain_db]
    set edges [list rise [dict get $figures rise_vus] fall [dict get $figures fall_vus]]
    lassign [worst min $edges] edge slew
    dict set values slew $slew
    dict set values slew_edge $edge
    dict set values rise [dict get $figures rise_vus]
    dict set values fall [dict get $figures fall_vus]

    # The load's cascode with OUT 1 V below VREF, where the driver's Vsg is lower
    set drop [expr {[dict get $figures out_vsg] - [dict get $figures out_vsg_low]}]
    set cascode [expr {abs([dict get $figures main_loadc_vds]) - abs([dict get $figures main_loadc_vdsat]) - $drop}]
    set load [expr {abs([dict get $figures main_load_vds]) - abs([dict get $figures main_load_vdsat])}]
    dict set values swing_margin [lindex [worst min [list load $load loadc $cascode]] 1]
    return $values
}

# WHOLE RUN

proc azsize::counts {root} {
    set counts [dict create aux 4]
    foreach {role cell pattern} {
        pair ccpair_pin {^xa[0-9]+$}
        sink mirror_nfold {^xa[0-9]+$}
        sinkc mirror_nfold {^xac[0-9]+$}
        load mirror_pload {^xa[0-9]+$}
        loadc mirror_pload {^xac[0-9]+$}
        comp mimarray_comp {^xc[0-9]+$}
    } {
        dict set counts $role [lindex [fingers $root $cell $pattern] 0]
    }
    return $counts
}

proc azsize::evaluate {root kit work from} {
    variable points
    variable corners
    variable lengths
    variable alpha_window
    variable alpha_aim
    set deck [file join $root sizing point.sp]
    set counts [counts $root]
    set body [pair_body $kit $root]
    set wanted [point_wanted]
    set devices [margin_devices $root]

    # Core current at tt, which every mirrored branch is scaled to
    set output [simulate [file join $work tt_trial] $deck [point_lines $kit $root tt 10e-6 $devices] $from]
    set nominal [expr {[dict get [figures $output {core_ua}] core_ua] * 1e-6}]
    positive "core current at tt" $nominal

    # Leakage, fitted on the junction parts at 27 C and 85 C
    set output [simulate [file join $work leakage] [file join $root sizing leakage.sp] [leakage_lines $kit $root] $from]
    set junctions [junctions [figures $output [leakage_wanted]]]
    set fit [leakage_fit 300.15 [dict get $junctions 27] 358.15 [dict get $junctions 85]]
    set checks [dict create]
    foreach celsius {125 150} {
        set predicted [leakage $fit [expr {$celsius + 273.15}]]
        dict set checks $celsius [list $predicted [spread $predicted [dict get $junctions $celsius]]]
    }

    set results [dict create counts $counts body $body nominal $nominal junctions $junctions fit $fit \
        fit_checks $checks devices $devices]
    set all {}
    set margins {}
    foreach point [dict keys $points] {
        set output [simulate [file join $work $point] $deck [point_lines $kit $root $point $nominal $devices] $from]
        dict set all $point [figures $output $wanted]
        dict set margins $point [margins $output $devices]
    }
    set nominal_bias [dict get $all tt rbias_ohm]
    foreach point [dict keys $points] {
        set values [point_values $point [dict get $all $point] $counts $body $fit $nominal_bias]
        dict set values margins [dict get $margins $point]
        dict set values classes [class_margins $devices [dict get $margins $point]]
        dict set results points $point $values
    }

    # Auxiliary length, from alpha_m of each length tried at tt
    set tt [dict get $results points tt]
    set eta [dict get $tt main eta]
    set choices {}
    foreach {name length} $lengths {
        set gm [expr {[dict get $counts aux] * [dict get $all tt side${name}_gm]}]
        lappend choices $length [gain_ratio $gm [dict get $tt resistance] $eta]
    }
    set best {}
    foreach {length alpha} $choices {
        if {[inside $alpha {*}$alpha_window]
                && ($best eq "" || abs($alpha - $alpha_aim) < abs([lindex $best 1] - $alpha_aim))} {
            set best [list $length $alpha]
        }
    }
    dict set results lengths $choices
    dict set results length_choice $best

    # Compensation: the most whole rows of the compensation array whose estimate
    # still reaches the unity-gain target at tt and whose follower still slews at
    # the target at the three corners. The Miller loop keeps A2/(1 + A2) of
    # gm_eff/C_C. The first stage's current into C_C sets both edges, so the
    # rate read with the drawn units is scaled as 1/C_C, and the extracted
    # array's wiring is counted against it, because the deck has none.
    set unit [expr {[dict get $tt comp_pf] * 1e-12 / [dict get $counts comp]}]
    set drive [expr {[dict get $tt main gm_effective] * [miller_share [dict get $tt second_gain]]}]
    set drawn [setting comp_units]
    dict set results compensation_needed [compensation $drive [setting unity_target]]
    set fit 0
    for {set units [setting comp_rows]} {$units <= 4 * [dict get $counts comp]} {incr units [setting comp_rows]} {
        set comp [expr {$units * $unit}]
        set unity [crossover [unity_gain_frequency $drive $comp] $comp [dict get $tt nulling] \
            [dict get $tt gm_out] [dict get $tt pole]]
        set slews {}
        foreach corner $corners {
            lappend slews $corner [slew_with [dict get $results points $corner slew] \
                [expr {$drawn * $unit}] [expr {$comp * [setting comp_wiring]}]]
        }
        if {$unity >= [setting unity_target] && [lindex [worst min $slews] 1] >= [setting slew_target]} {
            set fit $units
        }
    }
    dict set results compensation_fit $fit
    dict set results compensation_units $drawn
    set units $drawn

    # A nulling resistor that would put the zero on the output pole at tt, beside
    # the one 2R unit drawn
    dict set results nulling [expr {(1 + [setting load_c] / ($units * $unit)) / [dict get $tt gm_out]}]

    foreach point [dict keys $points] {
        set values [dict get $results points $point]
        set comp [expr {[dict get $values comp_pf] * 1e-12 * $units / [dict get $counts comp]}]
        set hold [expr {[dict get $values hold_pf] * 1e-12}]
        set unity [crossover [expr {[unity_gain_frequency [dict get $values main gm_effective] $comp]
            * [miller_share [dict get $values second_gain]]}] $comp [dict get $values nulling] \
            [dict get $values gm_out] [dict get $values pole]]
        set margin [expr {[phase_margin $unity [dict get $values pole]]
            - [pole_phase $unity [dict get $values main fold_pole]]
            + [zero_phase $unity $comp [dict get $values nulling] [dict get $values gm_out]]}]
        # The lower end of (21) takes the AC reading of w_o (design review C18)
        lassign [gain_window [dict get $values loop_unity] [dict get $values pole] [dict get $values main alpha] \
            $hold $comp] lower upper
        dict set values compensation $comp
        dict set values unity $unity
        dict set values phase_margin $margin
        dict set values window [list $lower $upper]

        # Offset of (9), at the optimum of (12) and (13) and at the alphas drawn
        set perturbation [dict get $values perturbation]
        set offset [setting offset_max]
        set gain [dict get $values null gain]
        set ratio [alpha_ratio $perturbation $perturbation $offset $offset]
        set optimum_n [optimum_alpha_n $gain $perturbation $offset]
        set optimum_m [expr {$ratio * $optimum_n}]
        dict set values alpha_ratio $ratio
        dict set values optimum_alpha_n $optimum_n
        dict set values optimum_alpha_m $optimum_m
        dict set values alpha_n_from_12 [expr {[dict get $values main alpha] / $ratio}]
        dict set values offset_optimum [worst_offset $offset $offset $optimum_m $optimum_n $gain $perturbation $perturbation]
        dict set values offset_drawn [worst_offset $offset $offset [dict get $values main alpha] \
            [dict get $values null alpha] $gain $perturbation $perturbation]
        if {$point eq "tt"} {
            set low_n [optimum_alpha_n 1e4 $perturbation $offset]
            dict set values offset_optimum_1e4 [worst_offset $offset $offset [expr {$ratio * $low_n}] $low_n 1e4 $perturbation $perturbation]
            dict set values offset_drawn_1e4 [worst_offset $offset $offset [dict get $values main alpha] \
                [dict get $values null alpha] 1e4 $perturbation $perturbation]
        }
        dict set results points $point $values
    }
    return $results
}

# TARGETS

proc azsize::decibels {ratio} {
    return [expr {20 * log10([positive gain $ratio])}]
}

# NAME POINT VALUE LOW HIGH UNIT for every judged figure. A seventh word
# "stretch" marks a stretch row of the specification, which is printed and
# never fails the run.
proc azsize::targets {results} {
    variable points
    variable corners
    variable crossings
    variable alpha_window
    variable hot
    set judged [concat $corners $crossings]
    set rows {}
    set tt [dict get $results points tt]

    lappend rows [list "A_on of the nulling amplifier" tt [decibels [dict get $tt null gain]] 86 "" dB]
    lappend rows [list "alpha_m" tt [dict get $tt main alpha] {*}$alpha_window ""]
    lappend rows [list "supply current" tt [expr {[dict get $tt supply_current] * 1e3}] "" 0.9 mA]
    lappend rows [list "unity-gain frequency" tt [expr {[dict get $tt loop_unity] * 1e-6}] 3 "" MHz]
    lappend rows [list "unity-gain frequency" ss_hot [expr {[dict get $results points ss_hot loop_unity] * 1e-6}] 2.2 "" MHz]
    lappend rows [list "phase margin" tt [dict get $tt loop_margin] 60 "" deg]
    lappend rows [list "C_C units for 3 MHz and 5 V/us" tt [dict get $results compensation_fit] \
        [setting comp_units] [setting comp_units] ""]
    foreach point [dict keys $points] {
        set values [dict get $results points $point]
        foreach stage {main null} {
            lappend rows [list "$stage correction range" $point [expr {[dict get $values $stage range] * 1e3}] 14 40 mV]
        }
        if {$point eq $hot} {
            lappend rows {*}[margin_rows $results $point [setting margin_hot] above]
        }
        if {$point ni $judged} {
            continue
        }
        lassign [dict get $values window] lower upper
        lappend rows [list "A_on of the nulling amplifier" $point [decibels [dict get $values null gain]] 80 "" dB]
        lappend rows [list "alpha_m C_m / C_C" $point $upper 20 "" ""]
        lappend rows [list "w_o / w_hm" $point $lower "" 1 ""]
        lappend rows [list "supply current" $point [expr {[dict get $values supply_current] * 1e3}] "" 1.3 mA]
        lappend rows [list "offset of (9)" $point [expr {[dict get $values offset_drawn] * 1e6}] "" 50 uV]
        lappend rows [list "unity-gain frequency" $point [expr {[dict get $values loop_unity] * 1e-6}] 2 "" MHz]
        lappend rows [list "phase margin" $point [dict get $values loop_margin] 50 "" deg]
        lappend rows {*}[margin_rows $results $point [setting margin_target] ""]
        if {$point in $corners} {
            lappend rows [list "slew rate" $point [dict get $values slew] [setting slew_target] "" V/us stretch]
        }
    }
    set choice [dict get $results length_choice]
    set chosen [expr {[llength $choice] ? [lindex $choice 0] : 0}]
    lappend rows [list "auxiliary length for alpha_m at tt" tt $chosen [setting aux_l] [setting aux_l] um]
    lappend rows [list "leakage fit over reading" 125C [lindex [dict get $results fit_checks 125] 1] "" 2 ""]

    # Second readings of the derived figures
    foreach point [dict keys $points] {
        set values [dict get $results points $point]
        foreach stage {main null} {
            foreach {label hand simulated low high} {
                "eta1 kit over gmbs/gm" eta eta_simulated 0.8 1.25
                "alpha (19) over AC" alpha alpha_simulated 0.8 1.25
                "gm_eff over AC" gm_effective gm_simulated 0.9 1.1
                "range over steered" range range_simulated 0.9 1.1
            } {
                lappend rows [list "$stage $label" $point [expr {[dict get $values $stage $hand] / [dict get $values $stage $simulated]}] $low $high ""]
            }
        }
        lappend rows [list "unity-gain estimate over AC" $point [expr {[dict get $values unity] / [dict get $values loop_unity]}] 0.8 1.25 ""]
        lappend rows [list "phase margin estimate over AC" $point [expr {[dict get $values phase_margin] / [dict get $values loop_margin]}] 0.8 1.25 ""]
        lappend rows [list "core hand over simulated" $point [expr {[dict get $values core_hand] / ([dict get $values core_ua] * 1e-6)}] 0.8 1.25 ""]
    }
    return $rows
}

# Rows of one point on the built amplifiers' saturation margins, one a class.
# Each names the fingers that miss, least first, or the least one where none does.
proc azsize::margin_rows {results point low kind} {
    set values [dict get $results points $point]
    set devices [dict get $results devices]
    set rows {}
    foreach class [class_names $devices] {
        set short {}
        foreach device $devices {
            set margin [dict get $values margins [dict get $device deck]]
            if {[dict get $device class] eq $class && ![meets $margin $low "" $kind]} {
                lappend short [list [device_label $device] $margin]
            }
        }
        lassign [dict get $values classes $class] least value
        set named [list $least]
        if {[llength $short]} {
            set named [lmap pair [lsort -real -index 1 $short] {lindex $pair 0}]
        }
        lappend rows [list "saturation margin, $class" $point $value $low "" V $kind [join $named {, }]]
    }
    return $rows
}

# 1 when VALUE meets LOW and HIGH, and lies above LOW where KIND is "above"
proc azsize::meets {value low high kind} {
    return [expr {[inside $value $low $high] && !($kind eq "above" && $value == $low)}]
}

proc azsize::judge {rows} {
    set misses {}
    set judged {}
    foreach row $rows {
        lassign $row name point value low high unit kind detail
        set passed [meets $value $low $high $kind]
        lappend judged [list $name $point $value $low $high $unit $passed $kind $detail]
        if {!$passed && $kind ne "stretch"} {
            lappend misses $row
        }
    }
    return [list $judged $misses]
}

proc azsize::bound {low high unit {kind ""}} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$kind eq "above" && $high eq ""} {
        return "above $low$unit"
    }
    if {$low ne "" && $low eq $high} {
        return "exactly $low$unit"
    }
    if {$low ne "" && $high ne ""} {
        return "$low to $high$unit"
    }
    if {$low ne ""} {
        return "at least $low$unit"
    }
    return "at most $high$unit"
}

# A missed row as NAME at POINT, with the fingers it names and, where FIGURES
# is 1, its value against its bound
proc azsize::miss_text {row figures} {
    lassign $row name point value low high unit kind detail
    set text "$name at $point"
    set within {}
    if {$figures} {
        lappend within [format "%.4g against %s" $value [bound $low $high $unit $kind]]
    }
    if {$detail ne ""} {
        lappend within $detail
    }
    if {[llength $within]} {
        append text " ([join $within {, }])"
    }
    return $text
}

# TABLES

# Label, unit and value of each row across the points
proc azsize::rows {results} {
    set rows {
        {"Process, supply (V), temperature (C)" "" {format "%s %.1f %g" [dict get $v process] [dict get $v supply] [dict get $v celsius]}}
        {"Core current" uA {format %.3f [dict get $v core_ua]}}
        {"Core current, hand over simulated" "" {format %.3f [expr {[dict get $v core_hand] / ([dict get $v core_ua] * 1e-6)}]}}
        {"Mirrored currents over tt" "" {format %.3f [dict get $v scale]}}
        {"2R" kOhm {format %.3f [expr {[dict get $v r2_ohm] / 1e3}]}}
        {"Hold capacitor" pF {format %.3f [dict get $v hold_pf]}}
        {"Main pair V_SB" V {format %.3f [dict get $v main vsb]}}
        {"eta1, kit (gmbs/gm)" "" {format "%.3f (%.3f)" [dict get $v main eta] [dict get $v main eta_simulated]}}
        {"Main gm1 per side" uS {format %.1f [expr {[dict get $v main gm1] * 1e6}]}}
        {"Main gm_eff (AC)" uS {format "%.1f (%.1f)" [expr {[dict get $v main gm_effective] * 1e6}] [expr {[dict get $v main gm_simulated] * 1e6}]}}
        {"Main r_o by AC (from gds alone)" MOhm {format "%.3g (%.3g)" [expr {[dict get $v main output] * 1e-6}] [expr {[dict get $v main output_devices] * 1e-6}]}}
        {"Nulling r_o by AC (from gds alone)" MOhm {format "%.3g (%.3g)" [expr {[dict get $v null output] * 1e-6}] [expr {[dict get $v null output_devices] * 1e-6}]}}
        {"Main first stage A_o (AC)" dB {format "%.1f (%.1f)" [decibels [dict get $v main gain]] [decibels [dict get $v main gain_simulated]]}}
        {"A_on (AC)" dB {format "%.1f (%.1f)" [decibels [dict get $v null gain]] [decibels [dict get $v null gain_simulated]]}}
        {"gm11 per side" uS {format %.2f [expr {[dict get $v main gm11] * 1e6}]}}
        {"alpha_m from (19) (AC)" "" {format "%.1f (%.1f)" [dict get $v main alpha] [dict get $v main alpha_simulated]}}
        {"alpha_n from (19) (AC)" "" {format "%.1f (%.1f)" [dict get $v null alpha] [dict get $v null alpha_simulated]}}
        {"alpha_m/alpha_n from (12)" "" {format %.3f [dict get $v alpha_ratio]}}
        {"alpha_n from (12) with alpha_m" "" {format %.1f [dict get $v alpha_n_from_12]}}
        {"Optimum alpha_n from (13)" "" {format %.1f [dict get $v optimum_alpha_n]}}
        {"Injection difference" uV {format %.1f [expr {[dict get $v injection] * 1e6}]}}
        {"kT/C, 3 sigma of a difference" uV {format %.1f [expr {[dict get $v sampled] * 1e6}]}}
        {"Droop at 1 kHz" uV {format %.3g [expr {[dict get $v droop] * 1e6}]}}
        {"Delta V_aux" uV {format %.1f [expr {[dict get $v perturbation] * 1e6}]}}
        {"Offset of (9), optimum" uV {format %.2f [expr {[dict get $v offset_optimum] * 1e6}]}}
        {"Offset of (9), drawn" uV {format %.2f [expr {[dict get $v offset_drawn] * 1e6}]}}
        {"Main range (steered)" mV {format "%.2f (%.2f)" [expr {[dict get $v main range] * 1e3}] [expr {[dict get $v main range_simulated] * 1e3}]}}
        {"Nulling range (steered)" mV {format "%.2f (%.2f)" [expr {[dict get $v null range] * 1e3}] [expr {[dict get $v null range_simulated] * 1e3}]}}
        {"Supply current" mA {format %.3f [expr {[dict get $v supply_current] * 1e3}]}}
        {"C_C" pF {format %.2f [expr {[dict get $v compensation] * 1e12}]}}
        {"Nulling resistor" kOhm {format %.3f [expr {[dict get $v nulling] * 1e-3}]}}
        {"Output stage gain into RL" "" {format %.2f [dict get $v second_gain]}}
        {"Main open-loop gain at 100 Hz (AC)" dB {format %.1f [dict get $v loop_gain_db]}}
        {"Unity-gain frequency, estimate (AC)" MHz {format "%.2f (%.2f)" [expr {[dict get $v unity] * 1e-6}] [expr {[dict get $v loop_unity] * 1e-6}]}}
        {"Output pole w_hm / 2 pi" MHz {format %.2f [expr {[dict get $v pole] * 1e-6}]}}
        {"Folding node pole" MHz {format %.0f [expr {[dict get $v main fold_pole] * 1e-6}]}}
        {"Phase margin, estimate (AC)" deg {format "%.1f (%.1f)" [dict get $v phase_margin] [dict get $v loop_margin]}}
        {"Slew rate of the follower, rise and fall" V/us {format "%.2f, %.2f" [dict get $v rise] [dict get $v fall]}}
        {"Window of (21) on the closed-loop gain 1/beta, w_o/w_hm by AC to alpha_m C_m/C_C" "" {format "%.2f to %.1f" {*}[dict get $v window]}}
        {"Output driver Vsg, with OUT 1 V below VREF" V {format "%.3f, %.3f" [dict get $v out_vsg] [dict get $v out_vsg_low]}}
        {"Least saturation margin of the built cells" V {format "%.3f (%s)" {*}[lreverse [least_margin $v]]}}
        {"Load margin with OUT 1 V below VREF" V {format %.2f [dict get $v swing_margin]}}
        {"Held swing for the injection" V {format %.3f [dict get $v swing]}}
    }
    set table {}
    foreach row $rows {
        lassign $row label unit script
        set cells {}
        dict for {point v} [dict get $results points] {
            lappend cells [eval $script]
        }
        lappend table [list $label $unit $cells]
    }
    return $table
}

# Least margin of each class over the corners and crossings with its point and
# finger, then at the hot point with its finger
proc azsize::class_rows {results} {
    variable corners
    variable crossings
    variable hot
    set rows {}
    foreach class [class_names [dict get $results devices]] {
        set pairs {}
        set fingers {}
        foreach point [concat $corners $crossings] {
            lassign [dict get $results points $point classes $class] finger value
            lappend pairs $point $value
            dict set fingers $point $finger
        }
        lassign [worst min $pairs] point value
        lassign [dict get $results points $hot classes $class] hot_finger hot_value
        lappend rows [list $class [format %.3f $value] $point [dict get $fingers $point] \
            [format %.3f $hot_value] $hot_finger]
    }
    return $rows
}

proc azsize::stability_rows {results} {
    variable corners
    variable crossings
    set rows {}
    foreach point [concat $corners $crossings] {
        set values [dict get $results points $point]
        lappend rows [list $point [format %.2f [expr {[dict get $values loop_unity] * 1e-6}]] \
            [format %.2f [expr {[dict get $values pole] * 1e-6}]] [format %.3f [lindex [dict get $values window] 0]] \
            [format %.1f [dict get $values loop_margin]]]
    }
    return $rows
}

# Finger and value of the least margin at one point
proc azsize::least_margin {values} {
    return [worst min [concat {*}[dict values [dict get $values classes]]]]
}

proc azsize::droop_rows {results} {
    set rows {}
    set fit [dict get $results fit]
    foreach celsius {125 150} {
        set current [leakage $fit [expr {$celsius + 273.15}]]
        set cells {}
        foreach frequency [setting clocks] {
            lappend cells [format %.3g [expr {[droop $current [expr {0.5 / $frequency}] 20e-12] * 1e6}]]
        }
        lappend rows [list $celsius [format %.3g [expr {$current * 1e12}]] $cells]
    }
    return $rows
}

# REPORT

proc azsize::print_report {results judged} {
    variable points
    variable hot
    set width 44
    puts [format "%-${width}s %-5s %s" "" "" [join [lmap point [dict keys $points] {format %-17s $point}] ""]]
    foreach row [rows $results] {
        lassign $row label unit cells
        puts [format "%-${width}s %-5s %s" $label $unit [join [lmap cell $cells {format %-17s $cell}] ""]]
    }
    puts ""
    set body [dict get $results body]
    puts [format "pair finger bin %s: gamma (k1) %.4g, ndep %.3g cm^-3, 2 phi_F %.4f V at tnom %g C" \
        [dict get $body bin] [dict get $body gamma] [dict get $body doping] [dict get $body surface] [dict get $body nominal]]
    lassign [dict get $results fit] a b
    puts [format "leakage fit on 27 C and 85 C: a %.4g A cm3, b %.4g A cm6" $a $b]
    dict for {celsius junction} [dict get $results junctions] {
        set line [format "  %3d C: junction %.6g pA, n_i %.4g cm^-3" $celsius [expr {$junction * 1e12}] \
            [intrinsic_density [expr {$celsius + 273.15}]]]
        if {[dict exists $results fit_checks $celsius]} {
            lassign [dict get $results fit_checks $celsius] predicted spread
            append line [format ", fit %.6g pA, spread %.4f" [expr {$predicted * 1e12}] $spread]
        }
        puts $line
    }
    foreach row [droop_rows $results] {
        lassign $row celsius current cells
        puts "droop at $celsius C ($current pA on 20 pF), 1, 10 and 20 kHz: [join $cells {, }] uV"
    }
    puts "auxiliary lengths at tt (L um, alpha_m): [dict get $results lengths]"
    puts [format "compensation for %.3g MHz at tt and %g V/us at the corners: %.4g pF without the zero, %d units fit with it and the slew, %d drawn; zero on the output pole with %.4g kOhm, one 2R unit drawn" \
        [expr {[setting unity_target] * 1e-6}] [setting slew_target] [expr {[dict get $results compensation_needed] * 1e12}] \
        [dict get $results compensation_fit] [dict get $results compensation_units] [expr {[dict get $results nulling] * 1e-3}]]
    set tt [dict get $results points tt]
    puts [format "offset of (9) at A_on = 1e4, tt: %.2f uV at the optimum, %.2f uV at the drawn alphas" \
        [expr {[dict get $tt offset_optimum_1e4] * 1e6}] [expr {[dict get $tt offset_drawn_1e4] * 1e6}]]
    puts ""
    puts [format "%-26s %-9s %-14s %-20s %-16s %s" class least point finger "at $hot" finger]
    foreach row [class_rows $results] {
        puts [format "%-26s %-9s %-14s %-20s %-16s %s" {*}$row]
    }
    puts ""
    puts [format "%-14s %-9s %-9s %-9s %s" point "w_o MHz" "w_hm MHz" w_o/w_hm "PM deg"]
    foreach row [stability_rows $results] {
        puts [format "%-14s %-9s %-9s %-9s %s" {*}$row]
    }
    puts ""
    puts "margins of the built cells (V)"
    puts [format "%-28s %s" "" [join [lmap point [dict keys $points] {format %-14s $point}] ""]]
    foreach device [dict get $results devices] {
        set cells [lmap point [dict keys $points] {format %-14.3f [dict get $results points $point margins [dict get $device deck]]}]
        puts [format "%-28s %s" [device_label $device] [join $cells ""]]
    }
    puts ""
    foreach row $judged {
        lassign $row name point value low high unit passed kind detail
        set target [bound $low $high $unit $kind]
        if {$kind eq "stretch"} {
            append target ", stretch row"
        }
        if {$detail ne ""} {
            append target " ($detail)"
        }
        puts [format "%-4s %-40s %-14s %-12.6g %s" [expr {$passed ? "MET" : "MISS"}] $name $point $value $target]
    }
}

# DESIGN NOTE

proc azsize::list_table {header rows {widths ""}} {
    set lines [list ".. list-table::" "   :header-rows: 1"]
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [string trimright "   [expr {$first ? "*" : " "}] - $cell"]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc azsize::devices_table {root results} {
    set rows {}
    foreach {device cell pattern note} {
        "Input pair, a side" ccpair_pin {^xa[0-9]+$} "2R between the sources"
        "Tail mirror, an output" mirror_ptail {^xa[0-9]+$} "1:4:4"
        "Folding sink, an output" mirror_nfold {^xa[0-9]+$} "1:4:4, cascoded"
        "Cascode load, a side" mirror_pload {^xa[0-9]+$} "1:1, cascoded"
    } {
        lassign [fingers $root $cell $pattern] count width length
        lappend rows [list $device $cell "$count x [format %g $width]/[format %g $length]" $note]
    }
    set main [expr {([setting main_tail] + [setting aux_tail] / 2) * 1e6}]
    set null [expr {([setting null_tail] + [setting aux_tail] / 2) * 1e6}]
    lset rows 0 end "[lindex $rows 0 end], [format %g $main] uA (main) and [format %g $null] uA (nulling)"
    lset rows 1 end "[lindex $rows 1 end], [format %g [expr {[setting main_tail] * 1e6}]] uA and [format %g [expr {[setting null_tail] * 1e6}]] uA"
    lset rows 2 end "[lindex $rows 2 end], [format %g [expr {[setting main_sink] * 1e6}]] uA and [format %g [expr {[setting null_sink] * 1e6}]] uA, cascode gates biased by the reference current through resarray_cas and resarray_fold_main or resarray_fold_null"
    lset rows 3 end "[lindex $rows 3 end], [format %g [expr {([setting main_sink] * 1e6) - $main}]] uA and [format %g [expr {([setting null_sink] * 1e6) - $null}]] uA, cascode gates on diode_pcp at [format %g [expr {[setting load_cascode] * 1e6}]] uA"
    lappend rows [list "Auxiliary pair, a side" ccpair_naux "4 x [setting aux_w]/[setting aux_l]" \
        "nfet_g5v0d10v5, [format %g [expr {[setting aux_tail] * 1e6}]] uA tail, drains at VDD - [setting aux_drop] V"]
    lappend rows [list "Output driver" "not drawn" "[setting out_fingers] x [setting out_w]/[setting out_l]" \
        "pfet_g5v0d10v5, [format %g [expr {[setting out_current] * 1e6}]] uA, main amplifier only"]
    lappend rows [list "Compensation C_C" mimarray_comp "[dict get $results compensation_units] units" \
        "one 2R unit in series as the nulling resistor"]
    lappend rows [list "Bias core" "not drawn" \
        "[setting core_unit] and [expr {[setting core_unit] * [setting core_ratio]}] x [setting core_w]/[setting core_l]" \
        "nfet_g5v0d10v5, K = [setting core_ratio], resarray_bias, pfet mirror 2 x [setting core_pw]/[setting core_pl]"]
    return [list_table {Device Cell "Fingers (W/L, um)" "Use at tt"} $rows]
}

proc azsize::note {root results judged misses run} {
    variable points
    variable hot
    set lines {"Sizing of the auto-zeroed amplifier" "===================================" ""}
    lappend lines "This note is generated by ``tclsh sizing/azsize.tcl -rst doc/sizing.rst`` and must" \
        "not be edited by hand. ``make test`` regenerates it and fails if it differs." "" \
        "Made by the run of $run." ""
    lappend lines \
        "The script runs the device decks ``sizing/point.sp`` and ``sizing/leakage.sp`` on the kit's" \
        "models at every point below, one thread and one folder a run, and applies the equations of" \
        "\"A High Temperature Precision Amplifier\" (Sections II and III) to what they print. The" \
        "devices are biased as the amplifier will bias them, from a weak-inversion constant-gm core" \
        "whose current every mirrored branch follows, with the built primitives' netlists from" \
        "``cells/``. Figures in parentheses are the second reading of the same figure, taken by AC or" \
        "by steering the auxiliary pair in the same deck." ""
    lappend lines "First cut" "---------" ""
    lappend lines {*}[devices_table $root $results]

    lappend lines "Points" "------" ""
    set header [concat [list Figure Unit] [dict keys $points]]
    set rows {}
    foreach row [rows $results] {
        lassign $row label unit cells
        lappend rows [concat [list $label $unit] $cells]
    }
    lappend lines {*}[list_table $header $rows]

    lappend lines "Saturation margins" "------------------" ""
    lappend lines \
        "Both amplifiers are read as built (\`\`cells/azamp_null.spice\`\`, \`\`cells/azamp_main.spice\`\` and" \
        "the cells they place), each a follower of VREF with its auxiliary inputs at VREF and its" \
        "port currents those of the budget, scaled with the core. The script lists one finger of" \
        "every group of fingers that share their nets, dummies left out, from the netlists, which" \
        "gives [llength [dict get $results devices]] fingers. The margin is Vds - Vdsat, which must be at least" \
        "[setting margin_target] V at the corners and crossings and above [setting margin_hot] V at $hot. The replica above is" \
        "not read for this, because its auxiliary mirrors are ideal." ""
    lappend lines {*}[list_table [list Class "Least (V)" Point Finger "At $hot (V)" Finger] [class_rows $results]]

    lappend lines "Follower stability" "------------------" ""
    lappend lines \
        "The lower end of the window of (21) is w_o/w_hm, with w_o the unity-gain frequency read by AC" \
        "on the main amplifier's follower loop and w_hm the output pole. It must not exceed 1 for the" \
        "follower. This two-pole bound leaves out the nulling resistor's zero, so the phase margin" \
        "rows, not this bound, hold the follower." ""
    lappend lines {*}[list_table {Point "w_o / 2 pi by AC (MHz)" "w_hm / 2 pi (MHz)" "w_o / w_hm" "Phase margin by AC (deg)"} \
        [stability_rows $results]]

    lappend lines "Leakage and droop" "-----------------" ""
    lassign [dict get $results fit] a b
    lappend lines "The hold switch's junction current, the gmin part taken off, is fitted as" \
        [format "a n_i + b n_i^2 on its 27 C and 85 C readings (a = %.4g A cm3, b = %.4g A cm6)." $a $b]
    lassign [dict get $results fit_checks 125] predicted spread
    lappend lines [format "At 125 C the fit gives %.4g pA against %.4g pA read, a factor of %.2f." \
        [expr {$predicted * 1e12}] [expr {[dict get $results junctions 125] * 1e12}] $spread]
    lassign [dict get $results fit_checks 150] predicted spread
    lappend lines [format "At 150 C it gives %.4g pA against %.4g pA read, a factor of %.2f. Droop is the" \
        [expr {$predicted * 1e12}] [expr {[dict get $results junctions 150] * 1e12}] $spread] \
        "leakage term of (5) over half a clock period on 20 pF, with the whole fitted current taken" \
        "as the difference between the two switches." ""
    set rows {}
    foreach row [droop_rows $results] {
        lassign $row celsius current cells
        lappend rows [concat [list "$celsius C" $current] $cells]
    }
    lappend lines {*}[list_table {Temperature "Fitted leakage (pA)" "Droop at 1 kHz (uV)" "At 10 kHz (uV)" "At 20 kHz (uV)"} $rows]

    lappend lines "Targets" "-------" ""
    lappend lines "Each target of the architecture that the sizing can estimate is judged at the" \
        "points it names, and each second reading within its band. The table gives the" \
        "least and greatest value over those points." ""
    lappend lines {*}[list_table {Figure Target Points Least Greatest Result} [summary $judged]]
    if {[llength $misses] == 0} {
        lappend lines "Every target above is met." ""
    } else {
        lappend lines "Missed: [join [lmap row $misses {miss_text $row 1}] {, }]." ""
    }
    lappend lines {*}[notes $results]
    return "[join $lines \n]"
}

proc azsize::notes {results} {
    variable crossings
    set tt [dict get $results points tt]
    set cold [dict get $results points ff_cold]
    set crossing [dict get $results points ss_hot_rlow]
    set hot [dict get $results points ss_150c_rlow]
    set units [dict get $results compensation_units]
    set built [dict get $results counts comp]
    lassign [worst min [point_values_of $results swing_margin]] swing_point swing_least
    if {$swing_least < 0} {
        set swing_text "The replica's load cascode leaves saturation there, worst at $swing_point ([format %.2f $swing_least] V)."
    } else {
        set swing_text "The replica's load and its cascode keep [format %.2f $swing_least] V of margin there, the least at $swing_point."
    }
    set supplies {}
    foreach point [concat {tt ss_hot ff_cold} $crossings] {
        lappend supplies $point [dict get $results points $point supply_current]
    }
    lassign [worst max $supplies] supply_point supply_most
    set slews {}
    foreach point [concat {tt ss_hot ff_cold} $crossings] {
        lappend slews $point [dict get $results points $point slew]
    }
    lassign [worst min $slews] slew_point slew_least
    set short {}
    set corner_slews {}
    foreach point {tt ss_hot ff_cold} {
        set slew [dict get $results points $point slew]
        lappend corner_slews $point $slew
        if {$slew < [setting slew_target]} {
            lappend short $point
        }
    }
    lassign [worst min $corner_slews] corner_point corner_least
    if {[llength $short]} {
        set stretch "is short of the [setting slew_target] V/us stretch row at [join $short { and }]"
    } else {
        set stretch "meets the [setting slew_target] V/us stretch row at the three corners,\
            [format %.2f $corner_least] V/us at $corner_point the least"
    }

    set lines {"Notes" "-----" ""}
    lappend lines \
        "- alpha times the range is I_tail / gm11, twice the auxiliary pair's 1/(gm/Id), so" \
        "  alpha_m of 25 to 30 with a 25 mV range needs gm/Id near 3 /V. Four 0.5 um fingers a side" \
        "  are taken and the length is picked at tt from the lengths the deck tries. ``ccpair_naux``" \
        "  is drawn at that size, with four 0.5/4 um fingers a side." \
        "- The folding sinks of the main amplifier run at [format %g [expr {[setting main_sink] * 1e6}]] uA, not the 125 uA first" \
        "  budgeted, and the output stage at [format %g [expr {[setting out_current] * 1e6}]] uA, not 400 uA, which keeps the supply" \
        "  current at [format %.3f [expr {$supply_most * 1e3}]] mA at most ($supply_point) against 1.3 mA. The load and its cascode share the" \
        "  output driver's Vsg as headroom ([format %.2f [dict get $crossing out_vsg]] V at ss_hot_rlow). With 125 uA sinks, 65 uA in" \
        "  each load, a trial of this deck (not kept) found the load's cascode out of saturation" \
        "  there. With 40 uA the built cells' least margin at OUT = VREF there is [format %.3f [lindex [least_margin $crossing] 1]] V" \
        "  ([lindex [least_margin $crossing] 0])." \
        "- The supply current counts [format %g [expr {[setting bias_branches] * 1e6}]] uA at tt, scaled with the core, for the bias" \
        "  block's mirror references that the deck leaves ideal (both aux tails' and the output sink's)." \
        "  The folding sinks' cascodes bias themselves from ISINK, so ICN of the first cut is gone, and" \
        "  the load's diode current ICP is drawn in each stage's own supply." \
        "- With OUT 1 V below VREF the driver carries 100 uA less and its Vsg falls." \
        "  $swing_text" \
        "  The main amplifier's open-loop gain at 100 Hz stays at [format %.1f [lindex [worst min [point_values_of $results loop_gain_db]] 1]] dB or more at VREF, but this" \
        "  margin is not judged, and the output swing benches must read it." \
        "- The unity-gain frequency takes A2/(1 + A2) of gm_eff/C_C, A2 being the output stage's" \
        "  gain into 10 kOhm ([format %.2f [dict get $tt second_gain]] at tt), and is read again by AC on the main amplifier" \
        "  with its driver, C_C, nulling resistor, CL and RL. C_C is $units units of the compensation" \
        "  array, the most whole rows of [setting comp_rows] that keep [format %g [expr {[setting unity_target] * 1e-6}]] MHz at tt and [setting slew_target] V/us at the three" \
        "  corners, and ``mimarray_comp`` is drawn with $built units. One 2R unit is the nulling resistor." \
        "- The slew rate is read from 20 % to 80 % of a 1 V step of the follower. It" \
        "  $stretch." \
        "  The least over the corners and crossings is [format %.2f $slew_least] V/us at $slew_point. The first stage's current into" \
        "  C_C sets both edges, and it can deliver no more than its [format %g [expr {[setting main_sink] * 1e6}]] uA sinks. Other counts of C_C" \
        "  are judged by the rate read with the drawn count, scaled as 1/C_C, with C_C taken [format %g [setting comp_wiring]] times" \
        "  its units for the wiring that the MiM array's extraction adds." \
        "- The main first stage's r_o at ff_cold is [format %.3g [expr {[dict get $cold main output] * 1e-6}]] MOhm by AC, against" \
        "  [format %.3g [expr {[dict get $cold main output_devices] * 1e-6}]] MOhm from the devices' gds. The NMOS cascode holds about 3 V there and" \
        "  the kit's impact-ionisation current to the substrate sets r_o, so (17) takes r_o by AC." \
        "- At 150 C the droop over half a 1 kHz period is [format %.0f [expr {[dict get $hot droop] * 1e6}]] uV, and the offset of (9) at the" \
        "  drawn alphas is [format %.0f [expr {[dict get $hot offset_drawn] * 1e6}]] uV. Only the correction range and the" \
        "  saturation margins are judged at 150 C." \
        "- The core's hand value takes the slope factor and body effect from the wide device's own" \
        "  gm/Id and gmbs/gm, so it holds the weak-inversion relation, not the temperature law." ""
    return $lines
}

# POINT VALUE pairs of one figure over every point
proc azsize::point_values_of {results name} {
    set pairs {}
    dict for {point values} [dict get $results points] {
        lappend pairs $point [dict get $values $name]
    }
    return $pairs
}

proc azsize::point_names {names} {
    variable points
    variable corners
    variable crossings
    if {$names eq [dict keys $points]} {
        return "every point"
    }
    if {$names eq [concat $corners $crossings]} {
        return "corners and crossings"
    }
    return [join $names {, }]
}

# Judged rows grouped by figure and target, with the least and greatest value
proc azsize::summary {judged} {
    set groups {}
    foreach row $judged {
        lassign $row name point value low high unit passed kind
        set target [bound $low $high $unit $kind]
        if {$kind eq "stretch"} {
            append target ", stretch row that does not bind"
        }
        dict lappend groups [list $name $target] $point $value $passed
    }
    set rows {}
    dict for {key members} $groups {
        lassign $key name target
        set pairs {}
        set points {}
        set missed {}
        foreach {point value passed} $members {
            lappend pairs $point $value
            lappend points $point
            if {!$passed} {
                lappend missed $point
            }
        }
        set least [worst min $pairs]
        set greatest [worst max $pairs]
        set result [expr {[llength $missed] ? "missed at [join $missed {, }]" : "met"}]
        lappend rows [list $name $target [point_names $points] \
            [format "%.4g (%s)" [lindex $least 1] [lindex $least 0]] \
            [format "%.4g (%s)" [lindex $greatest 1] [lindex $greatest 0]] $result]
    }
    return $rows
}

# COMMAND LINE

proc azsize::main {arguments} {
    global root env
    set usage "usage: tclsh sizing/azsize.tcl ?-work FOLDER? ?-from FOLDER? ?-rst FILE? ?-run TEXT? ?-kit NAME?"
    lassign [runlog::arguments $arguments {-work "" -from "" -rst "" -run "" -kit sky130A} {} $usage] options
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        runlog::fail "PDK_ROOT is not set"
    }
    set kit [kit_folder $env(PDK_ROOT) [dict get $options -kit]]
    set from [expr {[dict get $options -from] ne ""}]
    if {$from && [dict get $options -work] ne ""} {
        runlog::fail "give -work or -from, not both"
    }
    set work [expr {$from ? [dict get $options -from] : [dict get $options -work]}]
    if {$work eq ""} {
        set work [file join $root build sizing runs]
    }
    if {$from && ![file isdirectory $work]} {
        runlog::fail "$work: no such folder of runs"
    }
    if {!$from && [auto_execok ngspice] eq ""} {
        runlog::fail "ngspice is not on the PATH"
    }
    set run [dict get $options -run]
    if {[dict get $options -rst] ne "" && $run eq ""} {
        if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
            runlog::fail "the commit cannot be read ($commit), so give -run"
        }
        set run "commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    }

    set results [evaluate $root $kit [file normalize $work] $from]
    lassign [judge [targets $results]] judged misses
    print_report $results $judged

    if {[dict get $options -rst] ne ""} {
        set path [dict get $options -rst]
        set temporary "$path.new"
        file mkdir [file dirname $path]
        write_text $temporary "[note $root $results $judged $misses $run]\n"
        file rename -force $temporary $path
    }
    if {[llength $misses] > 0} {
        puts "azsize: MISS ([llength $misses] of [llength $judged] targets: [join [lmap row $misses {miss_text $row 0}] {, }])"
        return 1
    }
    set short {}
    foreach row $judged {
        lassign $row name point value low high unit passed kind
        if {!$passed} {
            lappend short "$name at $point"
        }
    }
    set count [expr {[llength $judged] - [llength $short]}]
    if {[llength $short] > 0} {
        puts "azsize: PASS ($count targets met at [llength [dict keys $azsize::points]] points, stretch rows short: [join $short {, }])"
    } else {
        puts "azsize: PASS ($count targets met at [llength [dict keys $azsize::points]] points)"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    runlog::main azsize {azsize::main $argv}
}
