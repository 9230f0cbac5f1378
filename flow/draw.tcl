foreach name {CELL OUT} {
    if {![info exists ::env($name)]} {
        puts stderr "draw.tcl: $name is not set"
        quit -noprompt
        exit 1
    }
}
set cell $::env(CELL)
set out $::env(OUT)
set source [file join layout $cell.tcl]
if {![file exists $source]} {
    puts stderr "draw.tcl: no $source"
    exit 1
}

foreach file {rules draw mos route guardring ccpair mirror holdswitch resarray mimarray place input amplifier} {
    source [file join lib $file.tcl]
}

# A fresh cell in memory, never one found on the search path
cellname create $cell
load $cell -silent
if {[catch {source $source} message]} {
    puts stderr "draw.tcl: $cell: $message"
    exit 1
}
file mkdir $out
save [file join $out $cell]
puts "draw.tcl: wrote [file join $out $cell].mag"
quit -noprompt
