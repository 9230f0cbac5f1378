foreach file {rules draw mirror resarray mimarray} {
    source [file join $ROOT lib $file.tcl]
}

# Units of every index must have their centroid on the row's centre
proc row_centred {row} {
    set count [llength $row]
    set sums {}
    for {set p 0} {$p < $count} {incr p} {
        dict incr sums [lindex $row $p] [expr {2 * $p - ($count - 1)}]
    }
    dict for {index sum} $sums {
        if {$sum != 0} {
            error "index $index is off centre by $sum half pitches in $row"
        }
    }
}

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected a refusal matching '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "unexpected message: $message"
    }
}

# RESISTOR ROW

case resarray.two_halves_interleaved {
    set row [resarray::row 2 4 1]
    if {$row ne {-1 0 1 1 0 0 1 1 0 -1}} {
        error "expected D ABBAABBA D, got $row"
    }
    row_centred $row
}

case resarray.dummies_at_both_ends {
    set row [resarray::row 1 2 2]
    if {[lrange $row 0 1] ne {-1 -1} || [lrange $row end-1 end] ne {-1 -1} || [lsearch $row -1] != 0} {
        error "two dummies a side expected at the ends only, got $row"
    }
    row_centred $row
}

case resarray.three_resistors {
    row_centred [resarray::row 3 4 1]
}

# SERIES CHAIN

case resarray.chain_turns_at_each_segment {
    set ends [resarray::chain {0 1 2 3 4 5} {A B} 3 2 N0]
    set expected {{A N0_1} {A N0_1} {N0_2 N0_1} {N0_2 N0_1} {N0_2 B} {N0_2 B}}
    if {$ends ne $expected} {
        error "expected $expected, got $ends"
    }
}

case resarray.chain_even_series_ends_at_bottom {
    set ends [resarray::chain {0 1} {A B} 2 1 N0]
    if {[lindex $ends 0 0] ne "A" || [lindex $ends 1 0] ne "B"} {
        error "both terminals should lie at the bottom end, got $ends"
    }
}

case resarray.chain_wrong_unit_count {
    refused {resarray::chain {0 1 2} {A B} 2 2 N0} "3 units do not make 2 in series times 2 in parallel"
}

# TRACKS

case resarray.tracks_share_when_apart {
    set tracks [resarray::tracks {P {0 100} Q {580 700}} 480]
    if {[dict get $tracks P] != 0 || [dict get $tracks Q] != 0} {
        error "spans exactly one space apart should share track 0, got $tracks"
    }
}

case resarray.tracks_split_when_too_close {
    set tracks [resarray::tracks {P {0 100} Q {579 700}} 480]
    if {[dict get $tracks P] != 0 || [dict get $tracks Q] != 1} {
        error "spans less than a space apart need two tracks, got $tracks"
    }
}

case resarray.tracks_either_order {
    foreach spans {{P {0 1000} Q {200 300} R {1500 1600}} {R {1500 1600} Q {200 300} P {0 1000}}} {
        set tracks [resarray::tracks $spans 480]
        if {[dict get $tracks P] != 0 || [dict get $tracks Q] != 1 || [dict get $tracks R] != 0} {
            error "expected P and R on track 0 and Q on track 1 from $spans, got $tracks"
        }
    }
}

# BAD OPTIONS

case resarray.width_not_in_kit {
    refused {resarray::draw -w 2} "unit width 2 um is not one of the kit's res_high_po widths*"
}

case resarray.net_at_both_ends {
    refused {resarray::draw -resistors {{A M} {M B}} -parallel 2} "net M ends at both ends of the row*"
}

case resarray.terminal_on_vss {
    refused {resarray::draw -resistors {{A VSS}}} "terminal 'VSS' must be an upper-case net name other than VSS"
}

case resarray.zero_series {
    refused {resarray::draw -series 0} "series must be a positive integer, not '0'"
}

case resarray.unknown_option {
    refused {resarray::draw -rows 2} "unknown option -rows"
}

# MIM ARRAY

case mimarray.hold_pair_columns {
    set columns [mimarray::columns {32 32} 8]
    if {$columns ne {0 1 1 0 0 1 1 0}} {
        error "expected ABBAABBA, got $columns"
    }
    row_centred $columns
}

case mimarray.ring_of_dummies {
    set grid [mimarray::grid {30} 5 1]
    if {[llength $grid] != 7 || [llength [lindex $grid 0]] != 8} {
        error "expected 7 rows of 8 units, got $grid"
    }
    foreach row [list [lindex $grid 0] [lindex $grid end]] {
        if {[lsort -unique $row] ne {-1}} {
            error "outer rows must be dummies, got $row"
        }
    }
    foreach row [lrange $grid 1 end-1] {
        if {[lindex $row 0] != -1 || [lindex $row end] != -1 || -1 in [lrange $row 1 end-1]} {
            error "inner rows must be active between two dummies, got $row"
        }
    }
}

case mimarray.rows_do_not_divide {
    refused {mimarray::columns {30 30} 8} "30 units do not fill columns of 8"
}

case mimarray.three_capacitors {
    refused {mimarray::draw -capacitors {A 8 B 8 C 8}} "capacitors are one or two pairs*"
}

case mimarray.unit_too_large {
    refused {mimarray::draw -w 31} "unit width 31 um is outside the kit's 1 to 30 um"
}

case mimarray.bottom_on_vss {
    refused {mimarray::draw -bottom VSS} "bottom plate 'VSS' needs an upper-case net name other than VSS"
}
