namespace eval amplifier {}

# FOLDED CASCODE
# The input stage over the folding sinks and the cascode load, with the load's
# diode on side A or B of the folding nodes, and the resistors that self-bias
# both cascodes: RCAS and rfold, the amplifier's own, from ISINK down to the
# sinks' mirror gates, and RLOAD from the load's mirror gates to its diode side.
# Returns the shapes that the caller labels or wires on.
proc amplifier::fold {input diode rfold} {
    if {$diode ni {A B}} {
        error "the load's diode sits on side A or B, not '$diode'"
    }

    # FLOORPLAN
    # The folding sinks and the cascode load sit side by side under the input
    # stage, their tops in line. rfold and RCAS stand under the sinks, rfold at
    # the left, and RLOAD under the load at its left edge, so that every
    # resistor's bar reaches its track by a stub clear of the mirrors' risers.
    set gap 2500
    lassign [place::cell sink mirror_nfold 0 0] - sink_y0 sink_x1 sink_y1
    set right [expr {$sink_x1 + $gap}]
    lassign [place::extent mirror_pload] - load_y0 - load_y1
    lassign [place::cell load mirror_pload $right [expr {$sink_y1 - ($load_y1 - $load_y0)}]] - load_y - load_top
    place::cell input $input 0 [expr {max($sink_y1, $load_top) + $gap}]

    lassign [place::extent $rfold] - fold_y0 - fold_y1
    lassign [place::cell rfold $rfold 0 [expr {$sink_y0 - $gap - ($fold_y1 - $fold_y0)}]] - - rfold_x1
    lassign [place::extent resarray_cas] - cas_y0 - cas_y1
    set cas_height [expr {$cas_y1 - $cas_y0}]
    lassign [place::cell rcas resarray_cas [expr {$rfold_x1 + $gap}] [expr {$sink_y0 - $gap - $cas_height}]] - - rcas_x1
    if {$rcas_x1 > $sink_x1} {
        error "rfold and RCAS reach [expr {$rcas_x1 / 1000.0}] um, past the sinks' right edge at [expr {$sink_x1 / 1000.0}] um"
    }
    place::cell rload resarray_cas $right [expr {$load_y - $gap - $cas_height}]

    # The resistors' stubs rise from the middle of their bars clear of the sinks'
    # and the load's risers. A bar kept 1.5 um from the labelled risers keeps its
    # stub over 1.9 um from the reference's X0 riser too, one pitch left of IN.
    set clear 1500
    lassign [place::pin sink IN] - risers_x1
    lassign [place::pin sink VCR] - - - risers_x2
    foreach {instance port} {rfold A rfold B rcas A rcas B} {
        lassign [place::pin $instance $port] - x1 - x2
        if {$x2 + $clear > $risers_x1 && $x1 - $clear < $risers_x2} {
            error "the stub of $instance $port, at [expr {$x1 / 1000.0}] um, comes within\
                [expr {$clear / 1000.0}] um of the sinks' risers"
        }
    }
    lassign [place::pin load IN] - load_risers_x1
    foreach port {A B} {
        lassign [place::pin rload $port] - - - x2
        if {$x2 + $clear > $load_risers_x1} {
            error "the stub of rload $port comes within [expr {$clear / 1000.0}] um of the load's risers"
        }
    }

    # FOLDING NODES
    # DA and DB come down from the input stage on trunks and meet the sinks'
    # cascode sources at the same height
    lassign [place::pin sink X1] - - - - x1_top
    set fold_y [expr {$x1_top - 3000}]
    lassign [place::pin input DA] - da_x1 da_y1 - da_y2
    lassign [place::pin input DB] - - db_y1 db_x2 db_y2
    set da_x [expr {$da_x1 + 3700}]
    set db_x [expr {$db_x2 - 3800}]
    place::net $fold_y {{sink X1}} [list $da_x]
    place::net $fold_y {{sink X2}} [list $db_x]
    set da_top [expr {($da_y1 + $da_y2) / 2}]
    set db_top [expr {($db_y1 + $db_y2) / 2}]
    place::trunk $da_x $fold_y $da_top [list $fold_y $da_top]
    place::trunk $db_x $fold_y $db_top [list $fold_y $db_top]

    # FOLDED BRANCHES INTO THE LOAD
    # The diode-side folding node holds the load's cascode gates, and RLOAD
    # joins it to the load's mirror gates on two tracks low on the load
    lassign [place::pin load IN] - - in_y1 - in_y2
    set fa_y [expr {5 * (($in_y1 + $in_y2) / 10)}]
    set out_y [expr {$fa_y + 1400}]
    if {$diode eq "A"} {
        place::net $fa_y {{sink OUT1} {load VC}}
        set out_track [place::net $out_y {{sink OUT2} {load OUT1}}]
    } else {
        place::net $fa_y {{sink OUT2} {load VC}}
        set out_track [place::net $out_y {{sink OUT1} {load OUT1}}]
    }
    set lg_y [expr {$in_y1 + 4000}]
    place::net $lg_y {{load IN} {rload A}}
    place::net [expr {$lg_y + 1400}] {{load VC} {rload B}}

    # CASCODE BIASES OF THE SINKS
    # ISINK enters at the sinks' VC and leaves through RCAS to SC, the
    # reference's cascode gate, and on through rfold to SG, the mirror gates
    lassign [place::pin sink VC] - - vc_y1
    set sc_y [expr {$vc_y1 + 2740}]
    place::net $sc_y {{rfold A} {sink VCR} {rcas B}}
    place::net [expr {$sc_y + 1400}] {{rfold B} {sink IN}}
    set isink_y [expr {$sc_y + 2800}]
    set isink_track [place::net $isink_y {{sink VC} {rcas A}}]

    # SUPPLIES
    # The sinks' ring is fed at its four corners, where each output branch has one
    # unit on each side, so that neither a left-right nor a top-bottom drop along
    # the ring favours one branch. VSS comes down the input stage's trunk to two
    # tracks along the ring's bottom and top, and on down to one track across the
    # resistors' rings, which carry no current. The load's ring is fed on both
    # sides alike from a via on its axis, on a trunk from the input stage's VDD
    # track.
    lassign [place::pin input VSS] - vss_x1 vss_y1 vss_x2
    set vss_x [expr {($vss_x1 + $vss_x2) / 2}]
    set ring_left [place::ring_side sink VSS left]
    set ring_right [place::ring_side sink VSS right]
    lassign $ring_left - - ring_y1 - ring_y2
    set corners [list [expr {$ring_y1 + 2000}] [expr {$ring_y2 - 2000}]]
    foreach y $corners {
        place::net $y [list $ring_left $ring_right] [list $vss_x]
    }
    lassign [place::bbox rfold] - - - y1
    lassign [place::bbox rload] - y0
    set vss_y [expr {5 * (($y0 + $y1) / 10)}]
    place::net $vss_y [list [place::ring_side rfold VSS left] [place::ring_side rcas VSS left] \
                           [place::ring_side rload VSS left]] [list $vss_x]
    place::trunk $vss_x $vss_y $vss_y1 [list $vss_y {*}$corners]

    lassign [place::pin load IN] - in_x1
    lassign [place::pin load VC] - - - vc_right
    set load_axis [expr {5 * (($in_x1 + $vc_right) / 10)}]
    set load_row [expr {$out_y + 3000}]
    place::net $load_row [list [place::ring_side load VDD left] [place::ring_side load VDD right]] [list $load_axis]
    lassign [place::pin input VDD] - - y1 - y2
    set vdd_top [expr {($y1 + $y2) / 2}]
    place::trunk $load_axis $load_row $vdd_top [list $load_row $vdd_top]

    return [dict create out_y $out_y out_track $out_track fold_y $fold_y \
                isink_y $isink_y isink_track $isink_track vss_x $vss_x vss_y $vss_y vss_top $vss_y1 \
                load_axis $load_axis load_row $load_row]
}

# PORTS OF THE FOLDED CASCODE
# The bias ports, and the input stage's ports again on its own metal, labelled
# at the caller's level with the caller's index
proc amplifier::label {fold net index} {
    switch -- $net {
        ISINK {
            set y [dict get $fold isink_y]
            lassign [dict get $fold isink_track] x1 x2
            port_label ISINK metal4 $x1 [expr {$y - 200}] $x2 [expr {$y + 200}] $index
        }
        default {
            lassign [place::pin input $net] layer x1 y1 x2 y2
            rect $layer $x1 $y1 $x2 $y2
            port_label $net $layer $x1 $y1 $x2 $y2 $index
        }
    }
}
