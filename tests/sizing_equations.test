source [file join $ROOT sizing azsize.tcl]

proc near {value expected tolerance} {
    if {![string is double -strict $value]
            || abs($value - $expected) > $tolerance * abs($expected)} {
        error "got $value, expected $expected within [format %g [expr {100.0 * $tolerance}]] %"
    }
}

# The error code is checked as well, because an arithmetic fault inside a
# procedure must not pass for a refused input
proc refused {script pattern {code {RUNLOG INPUT}}} {
    if {![catch {uplevel 1 $script} message options]} {
        error "expected an error matching \"$pattern\" from $script, got the result \"$message\""
    }
    if {![regexp -- $pattern $message]} {
        error "the error \"$message\" from $script does not match \"$pattern\""
    }
    if {[dict get $options -errorcode] ne $code} {
        error "the error \"$message\" from $script has code [dict get $options -errorcode], expected $code"
    }
}

# REFERENCE NUMBERS

# A High Temperature Precision Amplifier, (13) and Section III-C: A_on 1e5,
# Delta V_aux,n 0.6 mV and V_os,max 10 mV give alpha_n near 80
case sizing_equations.alpha_n_of_reference {
    near [azsize::optimum_alpha_n 1e5 0.6e-3 10e-3] 77.5 1e-3
}

# The reference designs alpha near 80 with 2R = 1000 Ohm and measures near 115
# with 2R = 725 Ohm (Section IV). We take gm11 = 19.6 uA/V and eta1 = 0.25.
# Alpha goes as 1/R, so no single pair hits both, and these give 81.6 and 112.6.
case sizing_equations.gain_ratio_designed_2r {
    near [azsize::gain_ratio 19.6e-6 500 0.25] 80 0.03
}

case sizing_equations.gain_ratio_measured_2r {
    near [azsize::gain_ratio 19.6e-6 362.5 0.25] 115 0.03
}

case sizing_equations.intrinsic_density_room {
    set density [azsize::intrinsic_density 300]
    if {$density < 1.0e10 || $density > 1.5e10} {
        error "n_i at 300 K is $density cm^-3, expected 1.0e10 to 1.5e10"
    }
}

# w_o/w_hm = 1.4e7 / 2.8e7 = 0.5, alpha_m C/C_C = 80 x 100 nF / 10 pF = 8e5
case sizing_equations.gain_window_bounds {
    lassign [azsize::gain_window 1.4e7 2.8e7 80 100e-9 10e-12] low high
    lassign [azsize::gain_window 1.4e7 2.8e7 80 200e-9 10e-12] low_hold high_hold
    lassign [azsize::gain_window 1.4e7 2.8e7 160 100e-9 10e-12] low_alpha high_alpha
    near $low 0.5 1e-12
    near $high 8e5 1e-12
    if {$high_hold <= $high || $high_alpha <= $high} {
        error "upper bound $high should rise with C ($high_hold) and with alpha_m ($high_alpha)"
    }
    if {$low_hold != $low || $low_alpha != $low} {
        error "lower bound $low should stay w_o/w_hm, got $low_hold and $low_alpha"
    }
}

# HAND VALUES

# 1.170 - 4.73e-4 x 400^2 / (400 + 636) = 1.170 - 0.0730502 = 1.0969498 eV
case sizing_equations.band_gap_400k {
    near [azsize::band_gap 400] 1.0969498 1e-7
}

# kT = 0.0344693 eV, E_g/2kT = 1.0969498 / 0.0689387 = 15.911967,
# 7.785e15 x 400^1.5 x exp(-15.911967) = 6.228e19 x 1.228911e-7 = 7.653657e12
case sizing_equations.intrinsic_density_400k {
    near [azsize::intrinsic_density 400] 7.653657e12 1e-6
}

# n_i(300 K) = 1.450089e10, 2kT ln(1e17 / n_i) = 0.0517040 x 15.746471 = 0.814156 V
case sizing_equations.surface_potential_1e17 {
    near [azsize::surface_potential 1e17 300] 0.814156 1e-6
}

# 0.4 / (2 sqrt(0.7 + 0.5)) = 0.4 / 2.190890 = 0.1825742
case sizing_equations.body_factor_value {
    near [azsize::body_factor 0.4 0.7 0.5] 0.1825742 1e-6
}

# 1 / (20 uA/V x 400 Ohm x 1.2) = 1 / 9.6e-3 = 104.16667
case sizing_equations.gain_ratio_value {
    near [azsize::gain_ratio 20e-6 400 0.2] 104.16667 1e-6
}

# 1.25 x 1000 Ohm x 20 uA = 25 mV
case sizing_equations.correction_range_value {
    near [azsize::correction_range 0.25 1000 20e-6] 25e-3 1e-9
}

# 500 uA/V x 10 MOhm / (1 + 600 uA/V x 500 Ohm) = 5000 / 1.3 = 3846.154
case sizing_equations.primary_gain_value {
    near [azsize::primary_gain 500e-6 100e-6 500 10e6] 3846.154 1e-6
}

# 500 uA/V / 1.3 = 384.6154 uA/V
case sizing_equations.effective_gm_value {
    near [azsize::effective_gm 500e-6 100e-6 500] 384.6154e-6 1e-6
}

# The null pair's finger at ss_cold in the recorded run: 0.1683 uA into the well
# for 1.2219 uA of drain current
case sizing_equations.drain_multiplication_value {
    near [azsize::drain_multiplication 1.221947e-6 1.683094e-7] 1.137738 1e-6
    near [azsize::drain_multiplication 1.221947e-6 0] 1 1e-12
}

# 50 kOhm + 1 / 10 uS + 1.2 mS x 50 kOhm / 10 uS = 50 k + 100 k + 6 M = 6.15 MOhm
case sizing_equations.cascode_resistance_value {
    near [azsize::cascode_resistance 1e-3 0.2e-3 10e-6 50e3] 6.15e6 1e-9
}

# 1 / (1/1000 + 1/2000 + 1/4000) = 1 / 1.75e-3 = 571.4286 Ohm
case sizing_equations.parallel_value {
    near [azsize::parallel 1000 2000 4000] 571.4286 1e-6
    near [azsize::parallel 1000] 1000 1e-12
}

# sqrt(4 x 5 mV / 5 mV) = 2, sqrt(2 mV x 10 mV / (0.5 mV x 5 mV)) = sqrt(8) = 2.828427
case sizing_equations.alpha_ratio_value {
    near [azsize::alpha_ratio 2e-3 0.5e-3 5e-3 5e-3] 2 1e-9
    near [azsize::alpha_ratio 2e-3 0.5e-3 5e-3 10e-3] 2.828427 1e-6
}

# A'_on = 1e5 / 80 = 1250, (5 mV x 160/80 + 10 mV) / 1250 = 16 uV,
# 0.6 mV / 80 = 7.5 uV, 0.3 mV / 160 = 1.875 uV, total 25.375 uV
case sizing_equations.worst_offset_value {
    near [azsize::worst_offset 5e-3 10e-3 160 80 1e5 0.3e-3 0.6e-3] 25.375e-6 1e-9
}

# The alphas of (12) and (13) must be the least point of (9)
case sizing_equations.worst_offset_least_at_optimum {
    set alpha_n [azsize::optimum_alpha_n 1e5 0.6e-3 10e-3]
    set alpha_m [expr {$alpha_n * [azsize::alpha_ratio 1.2e-3 0.6e-3 5e-3 10e-3]}]
    set best [azsize::worst_offset 5e-3 10e-3 $alpha_m $alpha_n 1e5 1.2e-3 0.6e-3]
    foreach {scale_m scale_n} {1.1 1 0.9 1 1 1.1 1 0.9} {
        set offset [azsize::worst_offset 5e-3 10e-3 [expr {$alpha_m * $scale_m}] \
            [expr {$alpha_n * $scale_n}] 1e5 1.2e-3 0.6e-3]
        if {$offset <= $best} {
            error "alpha_m x $scale_m, alpha_n x $scale_n gives $offset, not above $best"
        }
    }
}

# 3 sqrt(2 x 1.380649e-23 x 300 / 20 pF) = 3 sqrt(4.141947e-10) = 61.05532 uV
case sizing_equations.sampled_noise_value {
    near [azsize::sampled_noise 300 20e-12] 61.05532e-6 1e-6
}

# 1 pA x 0.5 ms / 20 pF = 25 uV
case sizing_equations.droop_value {
    near [azsize::droop 1e-12 0.5e-3 20e-12] 25e-6 1e-9
}

# 2e-24 x 7.653657e12 + 3e-38 x 7.653657e12^2 = 15.30731 pA + 1.757354 pA = 17.06467 pA
case sizing_equations.leakage_value {
    near [azsize::leakage {2e-24 3e-38} 400] 17.06467e-12 1e-6
}

# 0.354 mS / (2 pi x 20 pF) = 2.817042 MHz
case sizing_equations.unity_gain_frequency_value {
    near [azsize::unity_gain_frequency 0.354e-3 20e-12] 2.817042e6 1e-6
}

# 0.354 mS / (2 pi x 3 MHz) = 18.78028 pF
case sizing_equations.compensation_value {
    near [azsize::compensation 0.354e-3 3e6] 18.78028e-12 1e-6
}

# 3.8 V/us with 15.94 pF, into 11.25 pF x 1.06 = 11.925 pF: 3.8 x 15.94 / 11.925 = 5.079413 V/us
case sizing_equations.slew_with_value {
    near [azsize::slew_with 3.8 15.94e-12 11.925e-12] 5.079413 1e-6
}

# A pole at the unity-gain frequency takes 45 deg, one three times above it
# atan(1/3) = 18.435 deg
case sizing_equations.pole_phase_value {
    near [azsize::pole_phase 2e6 2e6] 45 1e-9
    near [azsize::pole_phase 1e6 3e6] 18.43495 1e-6
    near [azsize::pole_phase 3e6 1e6] 71.56505 1e-6
}

# Zero at 1/(2 pi C_C (R_z - 1/gm_out)): with 18 pF, 3.5 kOhm and 0.6 mS it is
# at 1/(2 pi 18e-12 1833.3) = 4.823 MHz, so at 3 MHz it adds atan(3/4.823) =
# 31.88 deg. With no R_z the zero lies in the right half-plane at
# 1/(2 pi 18e-12 1666.7) = 5.305 MHz and takes atan(3/5.305) = 29.49 deg away,
# and at R_z = 1/gm_out it is gone.
case sizing_equations.zero_phase_value {
    near [azsize::zero_phase 3e6 18e-12 3500 0.6e-3] 31.882 1e-4
    near [azsize::zero_phase 3e6 18e-12 0 0.6e-3] -29.489 1e-4
    if {abs([azsize::zero_phase 3e6 18e-12 [expr {1 / 0.6e-3}] 0.6e-3]) > 1e-9} {
        error "R_z = 1/gm_out leaves a zero"
    }
}

# gm_out / (gds + 1/R_L) = 0.6 mS / (12 uS + 100 uS) = 5.3571, of which a
# Miller loop keeps 5.3571 / 6.3571 = 0.84270
case sizing_equations.second_stage_value {
    near [azsize::second_stage_gain 0.6e-3 12e-6 10e3] 5.35714 1e-5
    near [azsize::second_stage_gain 0.6e-3 0 10e3] 6.0 1e-12
    near [azsize::miller_share 5.35714] 0.842697 1e-5
}

# The fixed point f = u sqrt(1 + (f tau)^2) / sqrt(1 + (f/p)^2), with u 3 MHz,
# p 5 MHz and tau = 2 pi 16 pF (4 kOhm - 1666.7 Ohm) = 2.3457e-7 s, solves
# x^2/p^2 + x (1 - u^2 tau^2) - u^2 = 0 for x = f^2: f = 3.1565 MHz. With the
# zero gone (R_z = 1/gm_out) tau is 0 and f = 2.6506 MHz.
case sizing_equations.crossover_value {
    near [azsize::crossover 3e6 16e-12 4000 0.6e-3 5e6] 3.1565e6 1e-4
    near [azsize::crossover 3e6 16e-12 [expr {1 / 0.6e-3}] 0.6e-3 5e6] 2.65059e6 1e-4
}

case sizing_equations.decibels_value {
    near [azsize::decibels 1e5] 100 1e-12
    near [azsize::decibels 0.5] -6.0206 1e-5
}

# A result past the range of a double is refused as input, the input named
case sizing_equations.finite_result {
    near [azsize::finite x 1e300] 1e300 0
    refused {azsize::finite x Inf} {^x comes out as Inf, so an input is out of range$}
    refused {azsize::finite x 1.1e300} {^x comes out as 1.1e300, so an input is out of range$}
    refused {azsize::gain_ratio 1e-200 1e-200 0} {^alpha comes out as}
}

# 90 - atan(1) = 45 deg, 90 - atan(1/3) = 90 - 18.43495 = 71.56505 deg
case sizing_equations.phase_margin_value {
    near [azsize::phase_margin 2e6 2e6] 45 1e-9
    near [azsize::phase_margin 1e6 3e6] 71.56505 1e-6
}

# kT/q at 300.15 K = 25.86493 mV, x ln 8 = 53.78460 mV, / 8 kOhm = 6.723075 uA
case sizing_equations.core_current_value {
    near [azsize::core_current 8 8e3 300.15] 6.723075e-6 1e-6
}

# 6 uA + 100 uA + 20 uA = 126 uA
case sizing_equations.total_current_value {
    near [azsize::total_current {core 6e-6 pair 100e-6 aux 20e-6}] 126e-6 1e-9
}

# LEAKAGE FIT

set fit {2e-24 3e-38}  ;# a in A cm^3, b in A cm^6

proc reading {kelvin} {
    global fit
    set density [azsize::intrinsic_density $kelvin]
    return [expr {[lindex $fit 0] * $density + [lindex $fit 1] * $density * $density}]
}

case sizing_equations.leakage_fit_gives_back_a_and_b {
    foreach {first second} {373.15 473.15 473.15 373.15} {
        lassign [azsize::leakage_fit $first [reading $first] $second [reading $second]] a b
        near $a [lindex $fit 0] 1e-9
        near $b [lindex $fit 1] 1e-9
    }
}

case sizing_equations.leakage_at_third_temperature {
    set fitted [azsize::leakage_fit 373.15 [reading 373.15] 473.15 [reading 473.15]]
    near [azsize::leakage $fitted 423.15] [reading 423.15] 1e-9
}

case sizing_equations.leakage_fit_one_temperature {
    refused {azsize::leakage_fit 473.15 1e-9 473.15 2e-9} {two readings are at one temperature}
}

case sizing_equations.leakage_fit_not_two_numbers {
    refused {azsize::leakage {2e-24} 400} {two numbers a and b, not "2e-24"}
    refused {azsize::leakage {2e-24 3e-38 0} 400} {two numbers a and b, not "2e-24 3e-38 0"}
    refused {azsize::leakage {} 400} {two numbers a and b, not ""}
    refused {azsize::leakage {abc 3e-38} 400} {^a is "abc", expected one finite number}
    refused {azsize::leakage {2e-24 nan} 400} {^b is "nan", expected one finite number}
}

# LIMITS

# Procedure, good arguments, places that need a positive, places that may be zero
set limits {
    band_gap {300} {0} {}
    surface_potential {1e17 300} {} {}
    body_factor {0.4 0.7 0.5} {0 1} {}
    gain_ratio {20e-6 400 0.2} {0 1} {2}
    correction_range {0.25 1000 20e-6} {1 2} {0}
    primary_gain {500e-6 100e-6 500 10e6} {0 3} {1 2}
    effective_gm {500e-6 100e-6 500} {0} {1 2}
    drain_multiplication {1.221947e-6 1.683094e-7} {0} {1}
    cascode_resistance {1e-3 0.2e-3 10e-6 50e3} {0 2 3} {1}
    parallel {1000 3000} {0 1} {}
    optimum_alpha_n {1e5 0.6e-3 10e-3} {0 1 2} {}
    alpha_ratio {2e-3 0.5e-3 5e-3 10e-3} {0 1 2 3} {}
    worst_offset {5e-3 10e-3 160 80 1e5 0.3e-3 0.6e-3} {2 3 4} {0 1 5 6}
    sampled_noise {300 20e-12} {0 1} {}
    droop {1e-12 0.5e-3 20e-12} {1 2} {0}
    spread {3e-3 2e-3} {0 1} {}
    gain_window {1.4e7 2.8e7 80 100e-9 10e-12} {0 1 2 3 4} {}
    unity_gain_frequency {0.354e-3 20e-12} {0 1} {}
    compensation {0.354e-3 3e6} {0 1} {}
    slew_with {3.8 15.94e-12 11.925e-12} {0 1 2} {}
    phase_margin {1e6 3e6} {0 1} {}
    pole_phase {1e6 3e6} {0 1} {}
    zero_phase {3e6 18e-12 3500 0.6e-3} {0 1 3} {2}
    decibels {1e5} {0} {}
    second_stage_gain {0.6e-3 12e-6 10e3} {0 2} {1}
    miller_share {5.357} {0} {}
    crossover {3e6 16e-12 4000 0.6e-3 5e6} {0 1 3 4} {2}
    core_current {8 8e3 300.15} {1 2} {}
}

proc substitute {name arguments position value} {
    return [list azsize::$name {*}[lreplace $arguments $position $position $value]]
}

# Just above zero, a millionth of the good value must pass. The smallest positive
# double (5e-324) may overflow a result, and must then be refused as input,
# never end in an arithmetic error or a result that is not finite.
proc limits {name arguments positive zero} {
    foreach position $positive {
        foreach value {0 -5e-324} {
            refused [substitute $name $arguments $position $value] {, and it must be above zero$}
        }
        set small [expr {[lindex $arguments $position] * 1e-6}]
        if {[catch {uplevel #0 [substitute $name $arguments $position $small]} message]} {
            error "$name with $small in place $position: $message"
        }
        set code [catch {uplevel #0 [substitute $name $arguments $position 5e-324]} message options]
        if {$code == 0} {
            foreach number $message {
                if {![string is double -strict $number] || abs($number) > 1e300} {
                    error "$name with 5e-324 in place $position gives $message"
                }
            }
        } elseif {[dict get $options -errorcode] ne {RUNLOG INPUT}} {
            error "$name with 5e-324 in place $position: $message"
        }
    }
    foreach position $zero {
        refused [substitute $name $arguments $position -5e-324] {, and it must not be negative$}
        if {[catch {uplevel #0 [substitute $name $arguments $position 0]} message]} {
            error "$name with 0 in place $position: $message"
        }
    }
}

foreach {name arguments positive zero} $limits {
    case sizing_equations.${name}_limits [list limits $name $arguments $positive $zero]
}

# A reading must be above zero, and a pair of readings whose fit needs a
# negative a or b is refused
case sizing_equations.leakage_fit_reading_limits {
    foreach value {0 -5e-324} {
        refused [list azsize::leakage_fit 373.15 $value 473.15 1e-9] {must be above zero$}
        refused [list azsize::leakage_fit 373.15 4e-12 473.15 $value] {must be above zero$}
    }
    refused {azsize::leakage_fit 373.15 4e-18 473.15 1e-9} {a negative term has no meaning$}
    refused {azsize::leakage_fit 373.15 4e-12 473.15 1e-12} {a negative term has no meaning$}
}

# Temperatures of (14) lie within 150 K to 600 K
case sizing_equations.intrinsic_density_temperature_limits {
    foreach kelvin {0 -1 149.99 600.01} {
        refused [list azsize::intrinsic_density $kelvin] {(must be above zero|outside the 150 K to 600 K)}
    }
    foreach kelvin {150 600} {
        azsize::intrinsic_density $kelvin
    }
    refused {azsize::surface_potential 1e17 149.99} {outside the 150 K to 600 K}
    refused {azsize::leakage_fit 149.99 4e-12 473.15 1e-9} {outside the 150 K to 600 K}
    refused {azsize::leakage_fit 373.15 4e-12 600.01 1e-9} {outside the 150 K to 600 K}
    refused {azsize::leakage {2e-24 3e-38} 600.01} {outside the 150 K to 600 K}
}

case sizing_equations.positive_and_not_negative {
    refused {azsize::positive x 0} {^x is 0\S*, and it must be above zero$}
    refused {azsize::positive x -5e-324} {^x is -5e-324, and it must be above zero$}
    near [azsize::positive x 5e-324] 5e-324 0
    refused {azsize::not_negative x -5e-324} {^x is -5e-324, and it must not be negative$}
    near [azsize::not_negative x 0] 0 0
}

case sizing_equations.number_magnitude {
    near [azsize::number x 1e300] 1e300 0
    near [azsize::number x -1e300] -1e300 0
    refused {azsize::number x 1.000001e300} {^x is 1.000001e\+300, expected one finite number$}
    refused {azsize::number x -1.000001e300} {^x is -1.000001e\+300, expected one finite number$}
}

case sizing_equations.body_factor_sum_limit {
    refused {azsize::body_factor 0.4 0.7 -0.700001} {2 phi_F \+ V_SB is -1e-06 V, and it must be above zero}
    refused {azsize::body_factor 0.4 0.7 -0.7} {2 phi_F \+ V_SB is 0 V, and it must be above zero}
    near [azsize::body_factor 0.4 0.7 -0.699999] [expr {0.4 / (2 * sqrt(1e-6))}] 1e-4
}

case sizing_equations.core_current_ratio_limit {
    refused {azsize::core_current 0.999999 8e3 300.15} {K is 0.999999, and the core needs K above 1}
    refused {azsize::core_current 1 8e3 300.15} {K is 1\S*, and the core needs K above 1}
    refused {azsize::core_current 0 8e3 300.15} {K is 0\S*, and it must be above zero}
    if {[azsize::core_current 1.000001 8e3 300.15] <= 0} {
        error "K just above 1 should give a small positive current"
    }
}

case sizing_equations.surface_potential_doping_limit {
    set density [azsize::intrinsic_density 300]
    refused [list azsize::surface_potential [expr {$density * 0.999999}] 300] {^doping \S+ cm\^-3 is not above n_i}
    refused [list azsize::surface_potential $density 300] {^doping \S+ cm\^-3 is not above n_i}
    refused {azsize::surface_potential 0 300} {must be above zero}
    refused {azsize::surface_potential -1e17 300} {must be above zero}
    if {[azsize::surface_potential [expr {$density * 1.000001}] 300] <= 0} {
        error "doping just above n_i should give a small positive 2 phi_F"
    }
}

case sizing_equations.total_current_limit {
    refused {azsize::total_current {core 6e-6 pair -5e-324}} {^current of pair is -5e-324, and it must not be negative$}
    near [azsize::total_current {core 6e-6 pair 0}] 6e-6 1e-12
}

case sizing_equations.inside_each_bound {
    foreach {value expected} {1.999999 0 2 1 2.000001 1 2.999999 1 3 1 3.000001 0} {
        if {[azsize::inside $value 2 3] != $expected} {
            error "inside $value 2 3 should be $expected"
        }
    }
}

case sizing_equations.inside_empty_bound {
    foreach {value low high expected} {
        -1e300 {} 3 1  3 {} 3 1  3.000001 {} 3 0
        1e300 2 {} 1  2 2 {} 1  1.999999 2 {} 0
        0 {} {} 1
    } {
        if {[azsize::inside $value $low $high] != $expected} {
            error "inside $value \"$low\" \"$high\" should be $expected"
        }
    }
}

# ORDER OF VALUES

proc picked {sense pairs point value} {
    set found [azsize::worst $sense $pairs]
    if {[lindex $found 0] ne $point || [lindex $found 1] != $value} {
        error "worst $sense of $pairs gave $found, expected $point $value"
    }
}

case sizing_equations.worst_min_any_place {
    picked min {ss -3 tt 1 ff 2} ss -3
    picked min {tt 1 ss -3 ff 2} ss -3
    picked min {tt 1 ff 2 ss -3} ss -3
}

case sizing_equations.worst_max_any_place {
    picked max {ff 7 tt 1 ss -9} ff 7
    picked max {tt 1 ff 7 ss -9} ff 7
    picked max {tt 1 ss -9 ff 7} ff 7
}

case sizing_equations.spread_either_order {
    near [azsize::spread 3e-3 2e-3] 1.5 1e-12
    near [azsize::spread 2e-3 3e-3] 1.5 1e-12
}

case sizing_equations.parallel_either_order {
    near [azsize::parallel 1000 3000] 750 1e-12
    near [azsize::parallel 3000 1000] 750 1e-12
}

# BAD INPUT

set equations {
    number positive not_negative band_gap intrinsic_density surface_potential
    body_factor gain_ratio correction_range primary_gain effective_gm drain_multiplication
    cascode_resistance optimum_alpha_n alpha_ratio worst_offset sampled_noise
    droop leakage_fit leakage spread gain_window unity_gain_frequency
    compensation phase_margin pole_phase zero_phase decibels core_current
    total_current worst inside finite second_stage_gain miller_share crossover
    slew_with
}

case sizing_equations.argument_count {
    foreach name $equations {
        set count [llength [info args azsize::$name]]
        foreach given [list [expr {$count - 1}] [expr {$count + 1}]] {
            refused [list azsize::$name {*}[lrepeat $given 1]] "^wrong # args: should be \"azsize::$name" {TCL WRONGARGS}
        }
    }
    refused {azsize::parallel} {parallel needs at least one resistance}
}

# Every number in place of VALUE must be refused with FRAGMENT in the message
proc garbled {value fragment} {
    global limits
    set pattern "$fragment, expected one finite number$"
    foreach {name arguments positive zero} $limits {
        for {set position 0} {$position < [llength $arguments]} {incr position} {
            refused [substitute $name $arguments $position $value] $pattern
        }
    }
    foreach {name arguments} {number {x 1} positive {x 1} not_negative {x 0}} {
        refused [substitute $name $arguments 1 $value] $pattern
    }

    # Procedures whose limits are cases of their own
    foreach {name arguments} {intrinsic_density {300} leakage_fit {373.15 4e-12 473.15 1e-9}} {
        for {set position 0} {$position < [llength $arguments]} {incr position} {
            refused [substitute $name $arguments $position $value] $pattern
        }
    }
    refused [list azsize::leakage {2e-24 3e-38} $value] $pattern

    # An empty bound of inside means no bound
    refused [list azsize::inside $value 2 3] $pattern
    if {$value ne ""} {
        refused [list azsize::inside 2.5 $value 3] $pattern
        refused [list azsize::inside 2.5 2 $value] $pattern
    }

    refused [list azsize::leakage [list $value 3e-38] 400] $pattern
    refused [list azsize::leakage [list 2e-24 $value] 400] $pattern
    refused [list azsize::total_current [list core 6e-6 pair $value]] $pattern
    refused [list azsize::worst min [list ss 1 tt $value]] $pattern
}

case sizing_equations.garbled_word {
    garbled abc {is "abc"}
}

case sizing_equations.garbled_empty {
    garbled {} {is ""}
}

case sizing_equations.garbled_nan {
    garbled nan {is "nan"}
}

case sizing_equations.garbled_hex {
    garbled 0x10 {is "0x10"}
}

case sizing_equations.garbled_overflow {
    garbled 1e400 {is Inf}
}

case sizing_equations.garbled_list {
    garbled {1 2} {is "1 2"}
}

# A garbled upper bound must be refused even when the value lies below the lower one
case sizing_equations.inside_garbled_bound_unread {
    refused {azsize::inside 1 2 abc} {^upper bound is "abc", expected one finite number$}
}

case sizing_equations.total_current_pairs {
    refused {azsize::total_current {core 6e-6 pair}} {^branches are name and current pairs, not "core 6e-6 pair"$}
    refused {azsize::total_current {}} {^branches are name and current pairs, not ""$}
}

case sizing_equations.worst_pairs {
    refused {azsize::worst min {ss 1 tt}} {^worst takes point and value pairs, not "ss 1 tt"$}
    refused {azsize::worst max {}} {^worst takes point and value pairs, not ""$}
}

case sizing_equations.worst_sense {
    foreach sense {least MIN {} {min max}} {
        refused [list azsize::worst $sense {ss 1 tt 2}] "^worst takes min or max, not \"$sense\"$"
    }
}
