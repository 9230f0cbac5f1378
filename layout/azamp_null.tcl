set fold [amplifier::fold azamp_input A resarray_fold_null]
dict with fold {}

# PORTS
set index 1
foreach net {INP INN OUT AP AN SA SB ITAIL ISINK ICP IAUX VDD VSS} {
    switch -- $net {
        OUT {
            lassign $out_track x1 x2
            port_label OUT metal4 $x1 [expr {$out_y - 200}] $x2 [expr {$out_y + 200}] $index
        }
        VSS {
            port_label VSS metal5 [expr {$vss_x - 800}] $vss_y [expr {$vss_x + 800}] $vss_top $index
        }
        default {
            amplifier::label $fold $net $index
        }
    }
    incr index
}
