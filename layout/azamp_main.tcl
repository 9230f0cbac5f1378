# FLOORPLAN
# The folded cascode is the nulling amplifier's, with the load's diode on side
# B. The nulling resistor stands over the driver in a column right of the load,
# so that O1 reaches both on one short track, and C_C fills the right with its
# top plate's bus at the height of the resistor's far end. The output sink and
# the two bias resistors fill the space under C_C, the resistors' feet in line
# with the load's, so that the cell is no taller than the input stage over the
# load. The cascode bias diode lies at the foot of the column, in line with the
# load's foot, so that ICP reaches it on one track. The output sink stands over
# the diode just right of C_C's bottom-plate riser, so that OUT joins the
# driver, the sink and C_C's bottom plate on one short track. rfold and RCAS
# carry bias only and go beyond the sink and the diode.
set fold [amplifier::fold azamp_input B resarray_fold_main caller]
set gap 2500
lassign [place::bbox load] - load_y load_x1
lassign [place::bbox input] - - input_x1 core_top
set column [expr {max($load_x1, $input_x1) + $gap}]

lassign [place::pin load OUT1] - - o1_y1 - o1_y2
set o1_y 32400
lassign [place::port_offset resarray_rz A] - a_dy
lassign [place::cell rz resarray_rz $column [expr {$o1_y - $a_dy}]] - rz_y0 rz_x1 rz_y1
lassign [place::extent mirror_pdrv] - drv_y0 - drv_y1
lassign [place::cell driver mirror_pdrv $column [expr {$rz_y0 - $gap - ($drv_y1 - $drv_y0)}]] - drv_y - drv_x1

lassign [place::extent mimarray_comp] - cc_y0 - cc_y1
set cc_x [expr {max($rz_x1, $drv_x1) + $gap}]
set cc_y [expr {$core_top - ($cc_y1 - $cc_y0)}]
lassign [place::cell cc mimarray_comp $cc_x $cc_y] - - cc_x1

lassign [place::cell xcp diode_pcp $column $load_y] - - xcp_x1 xcp_y1
lassign [place::pin cc B] - - - b_x2
lassign [place::cell out_sink mirror_nout [expr {$b_x2 + $gap}] 0] - out_sink_y out_sink_x1
if {$xcp_y1 + $gap > min($drv_y, $out_sink_y)} {
    error "the diode reaches [expr {$xcp_y1 / 1000.0}] um, under the output stage at\
        [expr {min($drv_y, $out_sink_y) / 1000.0}] um"
}
set x [expr {max($xcp_x1, $out_sink_x1) + $gap}]
foreach {instance primitive} {rfold resarray_fold_main rcas resarray_cas} {
    lassign [place::cell $instance $primitive $x $load_y] - - x1
    set x [expr {$x1 + $gap}]
}
foreach instance {xcp out_sink rfold rcas} {
    lassign [place::bbox $instance] - - x1 y1
    if {$y1 + $gap > $cc_y || $x1 > $cc_x1} {
        error "$instance reaches [expr {$x1 / 1000.0}], [expr {$y1 / 1000.0}] um, out of the space under C_C"
    }
}
set fold [amplifier::bias $fold]
dict with fold {}

# FIRST-STAGE OUTPUT
# The driver's gate riser is carried up to the O1 track, which meets the
# nulling resistor's bar on its centre line
lassign [place::pin driver G] - gx1 gy1 gx2 gy2
set gate [list metal3 $gx1 $gy1 $gx2 [expr {$o1_y + 400}]]
rect {*}$gate
set o1_track [place::net $o1_y [list {load OUT1} {rz A} $gate]]

# OUTPUT
# C_C's bottom-plate riser comes down to the OUT track between the driver and
# the output sink
set out_y 18000
lassign [place::pin cc B] - bx1 by1 bx2
set bottom [list metal3 $bx1 [expr {$out_y - 400}] $bx2 $by1]
rect {*}$bottom
set out_track [place::net $out_y [list {driver D} $bottom {out_sink OUT1}]]

# COMPENSATION NODE
# Z rises from the resistor's far bar to metal5 and runs over C_C's dummy
# column onto the top plate's bus
lassign [place::pin rz B] - zx1 zy1 zx2 zy2
set z_x [expr {5 * (($zx1 + $zx2) / 10)}]
set z_y [expr {5 * (($zy1 + $zy2) / 10)}]
place::stack $z_x $z_y metal2 metal5
lassign [place::pin cc T] - tx1 ty1 tx2 ty2
set half [expr {[rule met5.1] / 2}]
rect metal5 [expr {$z_x - $half}] [expr {$z_y - $half}] [expr {$z_x + $half}] $ty2
rect metal5 [expr {$z_x - $half}] $ty1 $tx1 $ty2

# SUPPLIES
# The output stage's currents follow the load, so the driver and the output
# sink each return on their own track to the point where the supply port is
# labelled, and share no wire with the first stage.
set vdd_x [expr {$vss_x + 2 * [rule met5.1] + 300}]
set vdd_drv 22000
lassign [place::pin input VDD] - - vdd_y1 vdd_x2 vdd_y2
set vdd_y [expr {($vdd_y1 + $vdd_y2) / 2}]
place::net $vdd_drv [list [place::ring_side driver VDD left]] [list $vdd_x]
place::track $vdd_y $vdd_x2 $vdd_x
place::trunk $vdd_x $vdd_drv $vdd_y [list $vdd_drv $vdd_y]

# The return track runs clear of ISINK, the highest of the bias tracks that
# cross under it on their way to RCAS and rfold
set vss_sink [expr {$isink_y + 1800}]
place::net $vss_sink [list [place::ring_side out_sink VSS left]] [list $vss_x]
place::via 4 $vss_x $vss_sink

# C_C's ring and the resistor's ring carry no current. C_C's bottom plate
# leaves no room for a via on its ring, so a metal1 bridge joins the two rings
# and the resistor's ring reaches the trunk.
lassign [place::ring_side rz VSS right] - - - bridge_x1
lassign [place::ring_side cc VSS left] - bridge_x2
set bridge_y [expr {$o1_y + 12000}]
rect metal1 [expr {$bridge_x1 - 300}] $bridge_y [expr {$bridge_x2 + 300}] [expr {$bridge_y + 600}]
lassign [place::ring_side cc VSS bottom] - - y1 - y2
set ring_y [expr {5 * (($y1 + $y2) / 10)}]
place::net $ring_y [list [list rz VSS [expr {$rz_x1 - 1500}]]] [list $vss_x]
place::via 4 $vss_x $ring_y

# PORTS
set index 1
foreach net {INP INN OUT AP AN SA SB ITAIL ISINK ICP IAUX IOUT VDD VSS} {
    switch -- $net {
        OUT {
            lassign $out_track x1 x2
            port_label OUT metal4 $x1 [expr {$out_y - 200}] $x2 [expr {$out_y + 200}] $index
        }
        IOUT {
            set y 10000
            lassign [place::pin out_sink IN] - in_x1
            lassign [place::net $y {{out_sink IN}} [list [expr {$in_x1 + 10000}]]] x1 x2
            port_label IOUT metal4 $x1 [expr {$y - 200}] $x2 [expr {$y + 200}] $index
        }
        VDD {
            port_label VDD metal4 $vdd_x2 $vdd_y1 $vdd_x $vdd_y2 $index
        }
        VSS {
            port_label VSS metal5 [expr {$vss_x - 800}] [expr {$vss_sink - 800}] [expr {$vss_x + 800}] [expr {$vss_sink + 800}] $index
        }
        default {
            amplifier::label $fold $net $index
        }
    }
    incr index
}
