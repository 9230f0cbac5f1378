namespace eval amplifier {}

# FOLDED CASCODE
# The input stage over the folding sinks and the cascode load, with the load's
# diode on side A or B of the folding nodes. RCAS and rfold, the amplifier's
# own, self-bias the sinks from ISINK down to their mirror gates, and the diode
# xcp (diode_pcp) sets the load's cascode gates on ICP. With resistors "row" the
# two resistors stand in a row under the sinks, the diode stands under the load,
# and all three are wired here. With "caller" the caller places instances rfold,
# rcas and xcp where they fit and wires them through amplifier::bias. Returns
# the shapes that the caller labels or wires on.
proc amplifier::fold {input diode rfold {resistors row}} {
    if {$diode ni {A B}} {
        error "the load's diode sits on side A or B, not '$diode'"
    }
    if {$resistors ni {row caller}} {
        error "the resistors stand in a row or with the caller, not '$resistors'"
    }

    # FLOORPLAN
    # The folding sinks and the cascode load sit side by side under the input
    # stage, their tops in line. In a row under the sinks rfold stands at the
    # left and RCAS at the right, and the load moves right if the row is wider
    # than the sinks. The diode stands under the load with its IN riser in line
    # with the load's VC riser, so that a metal3 bridge joins the two.
    set gap 2500
    lassign [place::cell sink mirror_nfold 0 0] - sink_y0 sink_x1 sink_y1
    set load_x [expr {$sink_x1 + $gap}]
    if {$resistors eq "row"} {
        set x 0
        foreach {instance cell} [list rfold $rfold rcas resarray_cas] {
            lassign [place::extent $cell] - y0 - y1
            lassign [place::cell $instance $cell $x [expr {$sink_y0 - $gap - ($y1 - $y0)}]] - - x1
            set x [expr {$x1 + $gap}]
        }
        set load_x [expr {max($load_x, $x)}]
    }
    lassign [place::extent mirror_pload] - load_y0 - load_y1
    set load_y [expr {$sink_y1 - ($load_y1 - $load_y0)}]
    lassign [place::cell load mirror_pload $load_x $load_y] - - - load_top
    if {$resistors eq "row"} {
        lassign [place::pin load VC] - vc_x1 - vc_x2
        lassign [place::port_offset diode_pcp IN] in_dx
        lassign [place::extent diode_pcp] - y0 - y1
        place::cell xcp diode_pcp [expr {($vc_x1 + $vc_x2) / 2 - $in_dx}] [expr {$load_y - $gap - ($y1 - $y0)}]
    }
    place::cell input $input 0 [expr {max($sink_y1, $load_top) + $gap}]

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
    # Both branches cross to the load above the sinks' three bias tracks, which
    # reach out to wherever the resistors stand and so may pass under the load
    lassign [place::pin sink VC] - - vc_y1
    set sc_y [expr {$vc_y1 + 2740}]
    set fa_y [expr {$sc_y + 5600}]
    set out_y [expr {$fa_y + 1400}]
    if {$diode eq "A"} {
        place::net $fa_y {{sink OUT1} {load IN}}
        set out_track [place::net $out_y {{sink OUT2} {load OUT1}}]
    } else {
        place::net $fa_y {{sink OUT2} {load IN}}
        set out_track [place::net $out_y {{sink OUT1} {load OUT1}}]
    }

    # SUPPLIES
    # The sinks' ring is fed at its four corners, where each output branch has one
    # unit on each side, so that neither a left-right nor a top-bottom drop along
    # the ring favours one branch. VSS comes down the input stage's trunk to two
    # tracks along the ring's bottom and top. The load's ring is fed on both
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
    place::trunk $vss_x [lindex $corners 0] $vss_y1 $corners

    lassign [place::pin load IN] - in_x1
    lassign [place::pin load VC] - - - vc_right
    set load_axis [expr {5 * (($in_x1 + $vc_right) / 10)}]
    lassign [place::pin input VDD] - vdd_x1 y1 vdd_x2 y2
    if {$load_axis < $vdd_x1 || $load_axis > $vdd_x2} {
        error "the load's axis at [expr {$load_axis / 1000.0}] um is off the input stage's VDD track"
    }
    set load_row [expr {$out_y + 3000}]
    place::net $load_row [list [place::ring_side load VDD left] [place::ring_side load VDD right]] [list $load_axis]
    set vdd_top [expr {($y1 + $y2) / 2}]
    place::trunk $load_axis $load_row $vdd_top [list $load_row $vdd_top]

    set fold [dict create out_y $out_y out_track $out_track fold_y $fold_y sc_y $sc_y \
                  vss_x $vss_x vss_low [lindex $corners 0] vss_top $vss_y1 \
                  load_axis $load_axis load_row $load_row]
    if {$resistors eq "row"} {
        set fold [amplifier::bias $fold]
    }
    return $fold
}

# CASCODE BIASES
# Wires the placed instances rfold, rcas and xcp of a folded cascode and
# returns its shapes with the ISINK and ICP tracks and the resistors' VSS track
# added. Each resistor's bars reach their tracks by metal3 stubs from the middle
# of the bar, which must stay clear of the sinks' and the load's risers.
proc amplifier::bias {fold} {
    set resistors {rfold rcas}

    # A bar kept 1.5 um from the labelled risers keeps its stub over 1.9 um from
    # the reference's X0 riser too, one pitch left of IN
    set clear 1500
    foreach {instance first last} {sink IN VCR load IN VC} {
        lassign [place::pin $instance $first] - risers_x1
        lassign [place::pin $instance $last] - - - risers_x2
        foreach resistor $resistors {
            foreach port {A B} {
                lassign [place::pin $resistor $port] - x1 - x2
                if {$x2 + $clear > $risers_x1 && $x1 - $clear < $risers_x2} {
                    error "the stub of $resistor $port, at [expr {$x1 / 1000.0}] um, comes within\
                        [expr {$clear / 1000.0}] um of the risers of the $instance"
                }
            }
        }
    }

    # SINKS
    # ISINK enters at the sinks' VC and leaves through RCAS to SC, the
    # reference's cascode gate, and on through rfold to SG, the mirror gates
    set sc_y [dict get $fold sc_y]
    place::net $sc_y {{rfold A} {sink VCR} {rcas B}}
    place::net [expr {$sc_y + 1400}] {{rfold B} {sink IN}}
    set isink_y [expr {$sc_y + 2800}]
    set isink_track [place::net $isink_y {{sink VC} {rcas A}}]

    # LOAD CASCODE BIAS
    # ICP runs at the middle of the diode's IN riser. Beside the load the track
    # meets the load's VC riser. Under the load the diode's riser is carried up
    # to the VC riser in line, and the track reaches out 10 um for the label.
    lassign [place::pin xcp IN] - in_x1 in_y1 in_x2 in_y2
    lassign [place::pin load VC] - vc_x1 vc_y1 vc_x2
    set icp_y [expr {5 * (($in_y1 + $in_y2) / 10)}]
    if {$in_y2 < $vc_y1} {
        if {$in_x1 != $vc_x1 || $in_x2 != $vc_x2} {
            error "the diode's IN riser at [expr {$in_x1 / 1000.0}] um is not in line with\
                the load's VC riser at [expr {$vc_x1 / 1000.0}] um"
        }
        rect metal3 $in_x1 $in_y2 $in_x2 $vc_y1
        set icp_track [place::net $icp_y {{xcp IN}} [list [expr {$in_x2 + 10000}]]]
    } else {
        set icp_track [place::net $icp_y {{load VC} {xcp IN}}]
    }

    # The diode's ring is tied once, to the load's VDD trunk carried down to it,
    # so that the diode's Vsg is taken from the same supply as the load's
    set load_axis [dict get $fold load_axis]
    set load_row [dict get $fold load_row]
    set diode_row [expr {$icp_y - 1400}]
    place::net $diode_row [list [place::ring_side xcp VDD left]] [list $load_axis]
    place::trunk $load_axis $diode_row $load_row [list $diode_row]

    # RINGS
    # The resistors' rings carry no current and share one track, at a height
    # that crosses all three, on the VSS trunk carried down to it
    set bottoms {}
    set tops {}
    set sides {}
    foreach resistor $resistors {
        lassign [place::bbox $resistor] - y0 - y1
        lappend bottoms $y0
        lappend tops $y1
        lappend sides [place::ring_side $resistor VSS left]
    }
    set vss_y [expr {5 * (([tcl::mathfunc::max {*}$bottoms] + [tcl::mathfunc::min {*}$tops]) / 10)}]
    set vss_x [dict get $fold vss_x]
    place::net $vss_y $sides [list $vss_x]
    place::trunk $vss_x $vss_y [dict get $fold vss_low] [list $vss_y]

    dict set fold isink_y $isink_y
    dict set fold isink_track $isink_track
    dict set fold icp_y $icp_y
    dict set fold icp_track $icp_track
    dict set fold vss_y $vss_y
    return $fold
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
        ICP {
            set y [dict get $fold icp_y]
            lassign [dict get $fold icp_track] x1 x2
            port_label ICP metal4 $x1 [expr {$y - 200}] $x2 [expr {$y + 200}] $index
        }
        default {
            lassign [place::pin input $net] layer x1 y1 x2 y2
            rect $layer $x1 $y1 $x2 $y2
            port_label $net $layer $x1 $y1 $x2 $y2 $index
        }
    }
}
