set fold [amplifier::fold azamp_input A]
dict with fold {}

# PORTS
# The input stage's ports are labelled again on its own metal at this level
set index 1
foreach net {INP INN OUT AP AN SA SB ITAIL ISINK ICN ICP IAUX VDD VSS} {
    switch -- $net {
        OUT {
            lassign $out_track x1 x2
            port_label OUT metal4 $x1 [expr {$out_y - 200}] $x2 [expr {$out_y + 200}] $index
        }
        ISINK {
            lassign [place::pin sink IN] - in_x1
            set y [expr {$fold_y - 1400}]
            lassign [place::net $y {{sink IN}} [list [expr {$in_x1 - 10000}]]] x1 x2
            port_label ISINK metal4 $x1 [expr {$y - 200}] $x2 [expr {$y + 200}] $index
        }
        ICN {
            lassign $icn_track x1 x2
            port_label ICN metal4 $x1 [expr {$icn_y - 200}] $x2 [expr {$icn_y + 200}] $index
        }
        ICP {
            port_label ICP metal3 {*}$vc $index
        }
        VSS {
            port_label VSS metal5 [expr {$vss_x - 800}] $vss_y [expr {$vss_x + 800}] $vss_top $index
        }
        default {
            lassign [place::pin input $net] layer x1 y1 x2 y2
            rect $layer $x1 $y1 $x2 $y2
            port_label $net $layer $x1 $y1 $x2 $y2 $index
        }
    }
    incr index
}
