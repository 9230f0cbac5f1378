namespace eval input {}

proc input::defaults {} {
    return {
        -r2 resarray_2r
    }
}

# The port takes the caller's index, which moves on by one
proc input::port_track {net y pin x_end} {
    upvar 1 index index
    lassign [place::net $y [list $pin] [list $x_end]] x1 x2
    port_label $net metal4 $x1 [expr {$y - 200}] $x2 [expr {$y + 200}] $index
    incr index
}

# The 2R array is a choice of the caller, so that each amplifier can place an
# input stage of its own
proc input::draw {args} {
    set options [draw_options [input::defaults] $args]
    set r2_cell [dict get $options -r2]

    # FLOORPLAN
    # The pair and 2R sit side by side at the bottom, with the tail over the pair
    # and its outputs dropped straight onto the pair's source risers. The aux
    # mirrors, the aux pair and its tail stand in a column at the right.
    set gap 2500
    lassign [place::cell pair ccpair_pin 0 0] - - pair_x1 pair_y1
    lassign [place::cell r2 $r2_cell [expr {$pair_x1 + $gap}] 0] r2_x0 - r2_x1 r2_y1

    # The B mirror sits one riser pitch right of the A mirror, so that both aux
    # outputs reach their source risers by tracks of equal length
    set column [expr {$r2_x1 + $gap}]
    lassign [place::cell mirror_a mirror_paux $column 0] - - - mirror_a_y1
    lassign [place::cell mirror_b mirror_paux [expr {$column + 700}] [expr {$mirror_a_y1 + $gap}]] - - - mirror_b_y1
    lassign [place::cell aux ccpair_naux $column [expr {$mirror_b_y1 + $gap}]] - - aux_x1 aux_y1

    lassign [place::pin pair SA] - sa_x1 - sa_x2
    set tail_x [expr {($sa_x1 + $sa_x2) / 2 - [lindex [place::port_offset mirror_ptail OUT1] 0]}]
    place::cell tail mirror_ptail $tail_x [expr {$pair_y1 + $gap}]

    set tail_width [expr {[lindex [place::extent mirror_ntaux] 2] - [lindex [place::extent mirror_ntaux] 0]}]
    place::cell aux_tail mirror_ntaux [expr {$aux_x1 - $tail_width}] [expr {max($r2_y1, $aux_y1) + $gap}]

    # TAIL INTO THE PAIR
    foreach tail_port {OUT1 OUT2} pair_port {SA SB} {
        lassign [place::pin pair $pair_port] - x1 - x2 y1
        lassign [place::pin tail $tail_port] - - y2
        rect metal3 $x1 $y1 $x2 $y2
    }

    # SOURCE NODES
    # Each source track runs at the middle of its aux mirror's output riser, and
    # reaches its 2R bar by a stub, SA 1 um left and SB 1 um right of the middle of
    # 2R, so that both nodes see the same wiring whichever bar lies higher
    lassign [place::pin r2 A] - a_x1 - a_x2
    set r2_mid [expr {5 * (($a_x1 + $a_x2) / 10)}]
    lassign [place::pin mirror_a OUT1] - - y1 - y2
    set sa_y [expr {5 * (($y1 + $y2) / 10)}]
    set sa [place::net $sa_y [list {pair SA} {mirror_a OUT1} [list r2 A [expr {$r2_mid - 1000}]]]]
    lassign [place::pin mirror_b OUT1] - - y1 - y2
    set sb_y [expr {5 * (($y1 + $y2) / 10)}]
    set sb [place::net $sb_y [list {pair SB} {mirror_b OUT1} [list r2 B [expr {$r2_mid + 1000}]]]]

    # Both aux routes run from the mirror's riser to the pair's
    set length_a [expr {[lindex [place::pin mirror_a OUT1] 1] - [lindex [place::pin pair SA] 1]}]
    set length_b [expr {[lindex [place::pin mirror_b OUT1] 1] - [lindex [place::pin pair SB] 1]}]
    puts "input stage: aux routes to SA and SB [expr {$length_a / 1000.0}] and [expr {$length_b / 1000.0}] um"
    if {$length_a != $length_b} {
        error "aux routes differ: $length_a and $length_b nm"
    }

    # SUPPLIES
    # VDD comes up a trunk on the axis of the pair and the tail, which feeds the
    # tail's ring from both sides alike, so that the ring's drop falls on both
    # outputs alike. The track along the bottom ring sides runs out to the right
    # edge for the level above. VSS joins the right side of 2R's ring to the aux
    # rings up a trunk at the right.
    lassign [place::ring_side pair VDD bottom] - - y1 - y2
    set vdd_y [expr {($y1 + $y2) / 2}]
    lassign [place::pin pair SB] - - - sb_x2
    set vdd_x [expr {5 * (($sa_x1 + $sb_x2) / 10)}]
    lassign [place::pin pair VDD] - pair_left
    lassign [place::pin mirror_a VDD] - mirror_a_left
    lassign [place::pin mirror_b VDD] - mirror_b_left
    set vdd_low [place::net $vdd_y [list [list pair VDD [expr {$pair_left + 4000}]] \
                                          [list mirror_a VDD [expr {$mirror_a_left + 2000}]]] [list $vdd_x $aux_x1]]
    lassign [place::pin mirror_b VDD] - - y1 - y2
    set mirror_b_ring [expr {($y1 + $y2) / 2}]
    place::net $mirror_b_ring [list [list mirror_b VDD [expr {$mirror_b_left + 2000}]]] [list $vdd_x]
    lassign [place::pin tail IN] - - y1 - y2
    set tail_row [expr {5 * (($y1 + $y2) / 10) + 6000}]
    place::net $tail_row [list [place::ring_side tail VDD left] [place::ring_side tail VDD right]] [list $vdd_x]
    place::trunk $vdd_x $vdd_y $tail_row [list $vdd_y $mirror_b_ring $tail_row]

    set trunk_pitch [expr {2 * [rule met5.1]}]
    set vss_x [expr {$aux_x1 - 2000}]
    set adb_x [expr {$vss_x - $trunk_pitch}]
    set ada_x [expr {$adb_x - $trunk_pitch}]
    lassign [place::pin aux VSS] - aux_left y1 - y2
    set vss_y [expr {($y1 + $y2) / 2}]
    place::net $vss_y [list [place::ring_side r2 VSS right] [list aux VSS [expr {$aux_left + 2000}]]] [list $vss_x]
    lassign [place::pin aux_tail VSS] - - y1 - y2
    set aux_tail_ring [expr {($y1 + $y2) / 2}]
    place::net $aux_tail_ring [list [list aux_tail VSS $vss_x]]
    place::trunk $vss_x $vss_y $aux_tail_ring [list $vss_y $aux_tail_ring]

    # AUX PAIR TO ITS MIRRORS AND TAIL
    lassign [place::pin aux DA] - - aux_r1
    set aux_row [expr {$aux_r1 + 600}]
    set ada_low [expr {$sa_y + 1000}]
    place::net $ada_low {{mirror_a IN}} [list $ada_x]
    place::net $aux_row {{aux DA}} [list $ada_x]
    place::trunk $ada_x $ada_low $aux_row [list $ada_low $aux_row]

    set adb_low [expr {$sb_y + 1000}]
    place::net $adb_low {{mirror_b IN}} [list $adb_x]
    place::net [expr {$aux_row + 1200}] {{aux DB}} [list $adb_x]
    place::trunk $adb_x $adb_low [expr {$aux_row + 1200}] [list $adb_low [expr {$aux_row + 1200}]]

    lassign [place::pin aux GA] - ga_x1
    set as_x [expr {$ga_x1 - 4500}]
    set as_low [expr {$aux_row + 2400}]
    lassign [place::pin aux_tail OUT1] - - y1 - y2
    set as_high [expr {5 * (($y1 + $y2) / 10)}]
    place::net $as_low {{aux S}} [list $as_x]
    place::net $as_high {{aux_tail OUT1}} [list $as_x]
    place::trunk $as_x $as_low $as_high [list $as_low $as_high]

    # PORTS
    # Each port is a labelled metal4 track from its riser out to a free stretch
    set index 1
    lassign [place::pin pair GA] - ga_x1
    lassign [place::pin pair GB] - gb_x1
    set pair_row [expr {$sa_y + 2600}]
    input::port_track INP $pair_row {pair GA} [expr {$ga_x1 - 10000}]
    input::port_track INN $pair_row {pair GB} [expr {$gb_x1 + 10000}]
    input::port_track DA [expr {$pair_row + 1500}] {pair DA} [expr {$ga_x1 - 16000}]
    input::port_track DB [expr {$pair_row + 1500}] {pair DB} [expr {$gb_x1 + 16000}]
    input::port_track AP [expr {$as_low + 1200}] {aux GB} $aux_x1
    input::port_track AN [expr {$as_low + 1200}] {aux GA} [expr {$as_x + 2000}]
    port_label SA metal4 [lindex $sa 0] [expr {$sa_y - 200}] [lindex $sa 1] [expr {$sa_y + 200}] $index
    incr index
    port_label SB metal4 [lindex $sb 0] [expr {$sb_y - 200}] [lindex $sb 1] [expr {$sb_y + 200}] $index
    incr index
    lassign [place::pin tail IN] - in_x1 y1 - y2
    input::port_track ITAIL [expr {($y1 + $y2) / 2}] {tail IN} [expr {$in_x1 - 10000}]
    # IAUX runs out left over the AS trunk, clear of the via4 on its end at the
    # aux tail's middle
    lassign [place::pin aux_tail IN] - in_x1 y1 - y2
    input::port_track IAUX [expr {5 * (($y1 + $y2) / 10) + 1400}] {aux_tail IN} [expr {$in_x1 - 10000}]
    port_label VDD metal4 [lindex $vdd_low 0] [expr {$vdd_y - 200}] [lindex $vdd_low 1] [expr {$vdd_y + 200}] $index
    incr index
    port_label VSS metal5 [expr {$vss_x - 800}] $vss_y [expr {$vss_x + 800}] $aux_tail_ring $index
}
