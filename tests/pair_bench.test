# A known offset placed in series with gate A must read back with its sign and
# size, so the bench cannot report a swapped or scaled offset.

proc pair_bench_with {injected} {
    global ROOT
    set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $temp pair_bench.[pid]]
    file delete -force $work
    file mkdir $work
    foreach folder {signoff cells benches} {
        file copy [file join $ROOT $folder] $work
    }
    set deck [file join $work benches pair.sp]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set instance "xdut da db ga gb sa sb vdd ccpair_pin"
    if {[string first $instance $text] < 0} {
        error "benches/pair.sp no longer has the line '$instance'"
    }
    set text [string map [list $instance "xdut da db gi gb sa sb vdd ccpair_pin\nvinject gi ga $injected"] $text]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $work
    try {
        set code [catch {exec signoff sim signoff/primitives.toml pair --schematic --corner tt 2>@1} output]
    } finally {
        cd $here
    }
    file delete -force $work

    # signoff sim exits non-zero here because the injected offset misses the
    # layout row, so only a missing figure counts as a failed run
    if {![regexp -line {^pair tt: offset_mv=(\S+),} $output -> value]} {
        error "signoff sim gave no 'pair tt: offset_mv=' line (exit $code):\n$output"
    }
    return $value
}

# Gate A sits 1 mV above its pin, so the pin must be 1 mV below gate B.
case pair_bench.offset_sense {
    set value [pair_bench_with 1m]
    if {abs($value + 1.0) > 0.01} {
        error "offset_mv reads $value with +1 mV in series with gate A, -1 expected"
    }
}

case pair_bench.offset_sense_negative {
    set value [pair_bench_with -2.5m]
    if {abs($value - 2.5) > 0.025} {
        error "offset_mv reads $value with -2.5 mV in series with gate A, 2.5 expected"
    }
}
