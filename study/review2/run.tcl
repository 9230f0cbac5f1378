set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root checks common.tcl]
source [file join $root study models.tcl]
set decks [file join $root study review2]
set work [file join $root build study review2]

# name, model section, temperature (C), supply (V)
set corners {
    tt         {tt  27  5.0}
    ss_cold    {ss  -40 4.5}
    ss_hot     {ss  125 4.5}
    ff_cold    {ff  -40 5.5}
    ff_hot_low {ff  125 4.5}
    tt_150c    {tt  150 5.0}
}
set seeds 30
set repeated_seed 7

# budget of the C3 case
set gm_eff 0.354e-3
set sink_current 125e-6
set load_current 65e-6
set load_error 0.01
set input_pair_sigma 2e-3

# nulling amplifier of the C2 case, 2R cut to a quarter
set tail_current 20e-6
set quarter_resistance 250.0
set nominal_kelvin 300.15
set injected 10e-3

# ONE NGSPICE RUN

# Runs deck in build/study/review2/RUN and returns the "name = value" lines of
# its log as a dictionary, after checking that every wanted name is a number.
proc simulate {run deck section temperature supply wanted {seed ""}} {
    global decks work library
    set folder [file join $work $run]
    file delete -force $folder
    file mkdir $folder

    set init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_text [file join $folder .spiceinit] $init
    set corner ".lib $library $section\n.temp $temperature\n.param vsup=$supply\n"
    # The mismatch seed is given as .options seed, because "set rndseed" in
    # .spiceinit did not repeat from run to run.
    if {$seed ne ""} {
        append corner ".options seed=$seed\n"
    }
    write_text [file join $folder corner.spice] $corner
    file copy [file join $decks $deck] [file join $folder deck.spice]

    return [run_deck $run $folder $wanted]
}

proc corner {name} {
    global corners
    return [dict get $corners $name]
}

if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on the PATH"
}
set library [model_library {tt ss ff tt_mm}]

# C1 ON-RESISTANCE

set points {1v60 1v95 2v15 2v25 2v55}
set wanted [concat [lmap point $points {string cat ron_ $point}] v_50k]
puts "C1 hold switch, four 10/0.5 um pfet_g5v0d10v5 fingers, gate at 0 V, well at VDD"
puts "  Ron (kOhm) against the passed voltage, and the voltage where Ron reaches 50 kOhm"
puts [format "  %-8s %7s %7s %7s %7s %7s %10s" \
    corner "1.60 V" "1.95 V" "2.15 V" "2.25 V" "2.55 V" "at 50 kOhm"]
foreach name {tt ss_cold ss_hot} {
    set figures [simulate switch_ron_$name switch_ron.spice {*}[corner $name] $wanted]
    set line [format "  %-8s" $name]
    foreach point $points {
        append line [format " %7.2f" [expr {[dict get $figures ron_$point] / 1e3}]]
    }
    puts [format "%s %8.2f V" $line [dict get $figures v_50k]]
}

# C1 HELD NODE

set targets {1v95 2v55 1v60 1v40}
set wanted [concat [lmap target $targets {string cat end_ $target}] settle_1v95 settle_2v55]
set figures [simulate switch_settle_ss_cold switch_settle.spice {*}[corner ss_cold] $wanted]
puts ""
puts "C1 held node, 20 pF from 2.25 V through the same switch, ss_cold, 50 us phase"
puts [format "  %-10s %-10s %s" "target (V)" "end (V)" "within 10 uV after (us)"]
foreach target $targets {
    set settle -
    if {[dict exists $figures settle_$target]} {
        set settle [format "%.3f" [expr {[dict get $figures settle_$target] * 1e6}]]
    }
    puts [format "  %-10s %-10.3f %s" \
        [string map {v .} $target] [dict get $figures end_$target] $settle]
}

# C2 BODY EFFECT

puts ""
puts "C2 pair device, pfet_g5v0d10v5 160/2 um, 60 uA, gate at VDD/2, well at VDD"
puts "  range with 2R at a quarter (2R = 2 kOhm, 20 uA tail at 27 C going as T/R)"
puts [format "  %-10s %5s %5s %7s %8s %9s %6s %11s %15s" \
    corner "T (C)" "VDD" "VSB (V)" "gm (uS)" "gmbs (uS)" eta "range (mV)" "left of 10 mV"]
set etas {}
foreach name [dict keys $corners] {
    lassign [corner $name] section temperature supply
    set figures [simulate pair_eta_$name pair_eta.spice $section $temperature $supply \
        {vsb gm gmbs eta}]
    set eta [dict get $figures eta]
    lappend etas [list $eta $name]

    # R drops out of (1 + eta) R I_tail once the tail goes as T/R, so the range
    # scales with the absolute temperature alone.
    set kelvin [expr {$temperature + 273.15}]
    set range [expr {(1 + $eta) * $quarter_resistance * $tail_current * $kelvin / $nominal_kelvin}]
    puts [format "  %-10s %5g %5.1f %7.3f %8.1f %9.1f %6.3f %11.1f %15.1f" \
        $name $temperature $supply [dict get $figures vsb] [expr {[dict get $figures gm] * 1e6}] \
        [expr {[dict get $figures gmbs] * 1e6}] $eta [expr {$range * 1e3}] \
        [expr {($injected - $range) * 1e3}]]
}
set etas [lsort -real -index 0 $etas]
puts [format "  eta from %.3f (%s) to %.3f (%s)" {*}[lindex $etas 0] {*}[lindex $etas end]]

# C3 SINK MISMATCH

set wanted {ia ib mirror_pct sinks_pct gm_id}
set mirror_errors {}
set sink_errors {}
set gm_id_values {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set run [format sink_seed%02d $seed]
    set figures [simulate $run sink_mismatch.spice tt_mm 27 5.0 $wanted $seed]
    lappend mirror_errors [dict get $figures mirror_pct]
    lappend sink_errors [dict get $figures sinks_pct]
    lappend gm_id_values [dict get $figures gm_id]
    if {$seed == $repeated_seed} {
        set first [dict filter $figures key ia ib]
    }
}
set again [simulate [format sink_seed%02d_again $repeated_seed] sink_mismatch.spice tt_mm 27 5.0 \
    $wanted $repeated_seed]
if {[dict filter $again key ia ib] ne $first} {
    fail "seed $repeated_seed did not repeat: $first, then [dict filter $again key ia ib]"
}
set nominal [simulate sink_nominal sink_mismatch.spice tt 27 5.0 $wanted]

lassign [check::mean_sigma $sink_errors] sink_mean sink_sigma
lassign [check::mean_sigma $mirror_errors] mirror_mean mirror_sigma
lassign [check::mean_sigma $gm_id_values] gm_id_mean
if {$sink_sigma == 0} {
    fail "the $seeds seeds drew no mismatch, so tt_mm did not switch it on"
}
set sinks [expr {$sink_sigma / 100 * $sink_current / $gm_eff}]
set loads [expr {$load_error * $load_current / $gm_eff}]
set total [expr {3 * sqrt($sinks ** 2 + $loads ** 2 + $input_pair_sigma ** 2)}]

puts ""
puts "C3 folding sinks, eight 10/4 um nfet_g5v0d10v5 fingers a sink, 125 uA, tt_mm,\
    seeds 1 to $seeds"
puts [format "  %-20s mean %+.2f %%, sigma %.2f %%" "sink to sink" $sink_mean $sink_sigma]
puts [format "  %-20s mean %+.2f %%, sigma %.2f %%" "reference to sink" $mirror_mean $mirror_sigma]
puts [format "  %-20s %.2f /V" "gm/Id" $gm_id_mean]
puts [format "  %-20s reference to sink %+.2f %%, sink to sink %+.2f %%" "tt, no mismatch" \
    [dict get $nominal mirror_pct] [dict get $nominal sinks_pct]]
puts "  seed $repeated_seed run twice gives the same currents"
puts [format "  offset at 3 sigma with these sinks, loads at 1 %% and the pair at 2 mV: %.1f mV" \
    [expr {$total * 1e3}]]
puts ""
puts "runs in $work"
