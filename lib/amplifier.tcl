namespace eval amplifier {}

# FOLDED CASCODE
# The input stage over the folding sinks and the cascode load, with the load's
# diode on side A or B of the folding nodes. Returns the shapes that the caller
# labels or wires on.
proc amplifier::fold {input diode} {
    if {$diode ni {A B}} {
        error "the load's diode sits on side A or B, not '$diode'"
    }

    # FLOORPLAN
    # The folding sinks and the cascode load sit side by side under the input
    # stage. The load's bias diode stands under the load's VC riser, and the
    # sinks' bias diode over it, still under the load, at the load's left edge or
    # as far left of it as it must be to stay clear of the VC riser, but never
    # nearer the sinks than 1 um.
    set gap 2500
    lassign [place::cell sink mirror_nfold 0 0] - - sink_x1 sink_y1
    set right [expr {$sink_x1 + $gap}]
    lassign [place::extent mirror_pload] - load_y0 - load_y1
    lassign [place::cell load mirror_pload $right [expr {$sink_y1 - ($load_y1 - $load_y0)}]] - load_y - load_top

    lassign [place::pin load VC] - vc_x1 vc_y1 vc_x2
    set diode_p_x [expr {($vc_x1 + $vc_x2) / 2 - [lindex [place::port_offset diode_pcp IN] 0]}]
    lassign [place::cell diode_p diode_pcp $diode_p_x 0] - - - diode_p_y1
    lassign [place::extent diode_ncn] diode_n_x0 - diode_n_x1
    set diode_n_x [expr {min($right, ($vc_x1 + $vc_x2) / 2 - 400 - ($diode_n_x1 - $diode_n_x0))}]
    if {$diode_n_x < $sink_x1 + 1000} {
        error "the sinks' bias diode, [expr {($diode_n_x1 - $diode_n_x0) / 1000.0}] um wide, needs\
            [expr {($sink_x1 + 1000 - $diode_n_x) / 1000.0}] um more between the sinks and the load's VC riser"
    }
    lassign [place::cell diode_n diode_ncn $diode_n_x [expr {$diode_p_y1 + $gap}]] - - diode_n_x1 diode_n_y1
    if {$diode_n_y1 + $gap > $load_y} {
        error "the bias diodes need [expr {($diode_n_y1 + $gap) / 1000.0}] um under the load, which starts at [expr {$load_y / 1000.0}] um"
    }
    if {$diode_n_x1 + 400 > $diode_p_x + [lindex [place::port_offset diode_pcp IN] 0]} {
        error "the sinks' bias diode reaches under the load's VC riser"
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
    lassign [place::pin load IN] - - in_y1 - in_y2
    set fa_y [expr {5 * (($in_y1 + $in_y2) / 10)}]
    set out_y [expr {$fa_y + 1400}]
    if {$diode eq "A"} {
        place::net $fa_y {{sink OUT1} {load IN}}
        set out_track [place::net $out_y {{sink OUT2} {load OUT1}}]
    } else {
        place::net $fa_y {{sink OUT2} {load IN}}
        set out_track [place::net $out_y {{sink OUT1} {load OUT1}}]
    }

    # CASCODE BIASES
    # The load's VC riser drops straight onto its diode's riser
    lassign [place::pin diode_p IN] - - - - bridge_y1
    rect metal3 $vc_x1 $bridge_y1 $vc_x2 $vc_y1
    lassign [place::pin diode_n IN] - - y1 - y2
    set icn_y [expr {5 * (($y1 + $y2) / 10)}]
    set icn_track [place::net $icn_y {{sink VC} {diode_n IN}}]

    # SUPPLIES
    # The sinks' ring is fed at its four corners, where each output branch has one
    # unit on each side, so that neither a left-right nor a top-bottom drop along
    # the ring favours one branch. VSS comes down the input stage's trunk to two
    # tracks along the ring's bottom and top. The load's ring is fed on both sides
    # alike from a via on its axis, on a trunk from the input stage's VDD track that
    # also reaches the load's bias diode.
    lassign [place::pin input VSS] - vss_x1 vss_y1 vss_x2
    set vss_x [expr {($vss_x1 + $vss_x2) / 2}]
    set ring_left [place::ring_side sink VSS left]
    set ring_right [place::ring_side sink VSS right]
    lassign $ring_left - - ring_y1 - ring_y2
    set corners [list [expr {$ring_y1 + 2000}] [expr {$ring_y2 - 2000}]]
    foreach y $corners {
        place::net $y [list $ring_left $ring_right] [list $vss_x]
    }
    lassign [place::pin diode_n VSS] - diode_n_left y1 - y2
    set vss_y [expr {($y1 + $y2) / 2}]
    place::net $vss_y [list [list diode_n VSS [expr {$diode_n_left + 2000}]]] [list $vss_x]
    place::trunk $vss_x [lindex $corners 0] $vss_y1 [list {*}$corners $vss_y]

    lassign [place::pin load IN] - in_x1
    lassign [place::pin load VC] - - - vc_right
    set load_axis [expr {5 * (($in_x1 + $vc_right) / 10)}]
    set load_row [expr {$out_y + 3000}]
    place::net $load_row [list [place::ring_side load VDD left] [place::ring_side load VDD right]] [list $load_axis]
    lassign [place::pin input VDD] - - y1 - y2
    set vdd_top [expr {($y1 + $y2) / 2}]
    lassign [place::pin diode_p VDD] - - y1 - y2
    set diode_p_ring [expr {($y1 + $y2) / 2}]
    place::net $diode_p_ring [list [list diode_p VDD $load_axis]]
    place::trunk $load_axis $diode_p_ring $vdd_top [list $diode_p_ring $load_row $vdd_top]

    return [dict create out_y $out_y out_track $out_track fold_y $fold_y icn_y $icn_y icn_track $icn_track \
                vc [list $vc_x1 $bridge_y1 $vc_x2 $vc_y1] vss_x $vss_x vss_y $vss_y vss_top $vss_y1 \
                load_axis $load_axis load_row $load_row]
}

# PORTS OF THE FOLDED CASCODE
# The bias ports, and the input stage's ports again on its own metal, labelled
# at the caller's level with the caller's index
proc amplifier::label {fold net index} {
    switch -- $net {
        ISINK {
            lassign [place::pin sink IN] - in_x1
            set y [expr {[dict get $fold fold_y] - 1400}]
            lassign [place::net $y {{sink IN}} [list [expr {$in_x1 - 10000}]]] x1 x2
            port_label ISINK metal4 $x1 [expr {$y - 200}] $x2 [expr {$y + 200}] $index
        }
        ICN {
            set y [dict get $fold icn_y]
            lassign [dict get $fold icn_track] x1 x2
            port_label ICN metal4 $x1 [expr {$y - 200}] $x2 [expr {$y + 200}] $index
        }
        ICP {
            port_label ICP metal3 {*}[dict get $fold vc] $index
        }
        default {
            lassign [place::pin input $net] layer x1 y1 x2 y2
            rect $layer $x1 $y1 $x2 $y2
            port_label $net $layer $x1 $y1 $x2 $y2 $index
        }
    }
}
