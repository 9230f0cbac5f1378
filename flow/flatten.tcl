foreach name {CELL LAYOUT OUT} {
    if {![info exists ::env($name)]} {
        puts stderr "flatten.tcl: $name is not set"
        exit 1
    }
}
set cell $::env(CELL)
set source [file join $::env(LAYOUT) $cell.mag]
if {![file exists $source]} {
    puts stderr "flatten.tcl: no $source"
    exit 1
}
set out [file normalize $::env(OUT)]
file mkdir $out

load [file rootname $source]
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
save [file join $out $cell]

cd $out
extract no all
extract all
puts "flatten.tcl: wrote [file join $out $cell].mag and .ext"
quit -noprompt
