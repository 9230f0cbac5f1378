# Layout error of mirror_nfold with a narrow supply bus, with the units in
# plain alternation, and with both. Run by hand from the repository root:
# tclsh study/mirror_layout/run.tcl

set root [pwd]
set study [file join $root study mirror_layout]
set work [file join $root build study mirror_layout]
if {![file exists [file join $study narrow_bus.patch]]} {
    puts stderr "run.tcl: run from the repository root ($study not found)"
    exit 1
}
source [file join $root checks runlog.tcl]

set variants {
    drawn       {}
    narrow_bus  {narrow_bus.patch}
    interleaved {interleaved.patch}
    both        {narrow_bus.patch interleaved.patch}
}

file delete -force $work
file mkdir $work
set results {}
foreach {name patches} $variants {
    # COPY OF HEAD, PATCHED
    set copy [file join $work $name]
    exec git clone -q $root $copy
    cd $copy
    foreach patch $patches {
        exec patch -s -p1 < [file join $study $patch]
    }

    # BUILD AND MIRROR BENCH
    exec make all >@ stdout 2>@ stderr
    set code [catch {exec signoff run signoff/primitives.toml --only spec 2>@1} output]
    set pattern ""
    regexp -line {rows ([A-Z ]+) (?:with tap strips between )?\(A is} [runlog::read_text [file join build log mirror_nfold.draw.log] "draw log"] -> pattern
    set line [format "%-12s %-12s" $name $pattern]
    foreach corner {tt ss_hot ff_cold} {
        set log [file join build signoff primitives spec mirror $corner run.log]
        if {![file exists $log] || ![regexp -line {^error_pct = (\S+)} [runlog::read_text $log "run log"] -> value]} {
            puts stderr "run.tcl: $name: no error_pct in $log (signoff exit $code):\n$output"
            exit 1
        }
        append line [format " %+8.4f" $value]
    }
    lappend results $line
    cd $root
}

puts "mirror_nfold sink-to-sink error_pct, extracted with rc, no mismatch"
puts [format "%-12s %-12s %8s %8s %8s" variant units tt ss_hot ff_cold]
puts [join $results \n]
