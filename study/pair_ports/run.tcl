# Layout offset of ccpair_pin with its ports at the riser ends instead of the
# middle. Run by hand from the repository root: tclsh study/pair_ports/run.tcl

set root [pwd]
set patch [file join $root study pair_ports end_ports.patch]
set work [file join $root build study pair_ports]
if {![file exists $patch]} {
    puts stderr "run.tcl: run from the repository root ($patch not found)"
    exit 1
}

# COPY OF HEAD, PATCHED
file delete -force $work
file mkdir [file dirname $work]
exec git clone -q $root $work
cd $work
exec patch -p1 < $patch

# BUILD AND PAIR BENCH
exec make all >@ stdout 2>@ stderr
set code [catch {exec signoff run signoff/primitives.toml --only spec -v 2>@1} output]
if {![regexp -line {pair_offset_layout: (\S+) mV} $output -> worst]} {
    puts stderr "run.tcl: no pair_offset_layout figure (signoff exit $code):\n$output"
    exit 1
}
foreach corner {tt ss_hot ff_cold} {
    set log [file join build signoff primitives spec pair $corner run.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^offset_mv = (\S+)} $text -> value]} {
        puts stderr "run.tcl: no offset_mv in $log"
        exit 1
    }
    puts [format "%-8s offset_mv %+.4f" $corner $value]
}
puts "ports at the riser ends: pair_offset_layout $worst mV (limit 0.1)"
