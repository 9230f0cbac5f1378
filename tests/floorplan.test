# The fixture GDS is made here with klayout.db, because *.gds is not committed.
set fixture_script {
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
met1 = layout.layer(68, 20)
diff = layout.layer(65, 20)

block_a = layout.create_cell("block_a")
block_a.shapes(diff).insert(db.Box(0, 0, 10000, 4000))
block_a.shapes(met1).insert(db.Box(1000, 1000, 9000, 3000))
block_b = layout.create_cell("block_b")
block_b.shapes(met1).insert(db.Box(0, 0, 6000, 6000))

top = layout.create_cell("chip")
top.insert(db.CellInstArray(block_a.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(block_b.cell_index(), db.Trans(12000, 0)))
top.insert(db.CellInstArray(block_a.cell_index(), db.Trans(1, False, 28000, 0)))

layout.write(sys.argv[1])
}

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, it must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

proc work_folder {} {
    set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $temp floorplan.[pid]]
    if {![file isdirectory $work]} {
        file mkdir $work
    }
    return $work
}

proc fixture {} {
    global fixture_script
    set gds [file join [work_folder] chip.gds]
    if {![file exists $gds]} {
        exec [python] - $gds << $fixture_script 2>@1
    }
    return $gds
}

proc floorplan {args} {
    global ROOT
    set python [python]
    set here [pwd]
    cd $ROOT
    try {
        set code [catch {exec $python doc/floorplan.py {*}$args < /dev/null 2>@1} output options]
    } finally {
        cd $here
    }
    set status 0
    if {$code != 0} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "cannot run doc/floorplan.py: $output"
        }
        set status [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [dict create status $status output $output]
}

proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path is not a PNG"
    }
    binary scan [string range $header 16 23] II width height
    return [list $width $height]
}

# RENDERING

case floorplan.writes_png {
    set png [file join [work_folder] chip.png]
    file delete $png
    set result [floorplan [fixture] chip $png --labels block_b=reference]
    expect_pass $result
    expect_match $result {*chip, 28.00 x 10.00 um, 3 blocks, 1600 x * px*}
    lassign [png_size $png] width height
    if {$width != 1600 || $height < 400 || $height > 1000} {
        error "picture is $width x $height px, 1600 wide and about 700 high expected"
    }
}

case floorplan.given_width {
    set png [file join [work_folder] narrow.png]
    file delete $png
    expect_pass [floorplan [fixture] chip $png --width 200]
    lassign [png_size $png] width height
    if {$width != 200} {
        error "picture is $width px wide, 200 asked for"
    }
}

case floorplan.width_too_small {
    set png [file join [work_folder] tiny.png]
    expect_fail [floorplan [fixture] chip $png --width 199] {*--width must be 200 to 4000 pixels, not 199*}
}

case floorplan.width_too_large {
    set png [file join [work_folder] huge.png]
    expect_fail [floorplan [fixture] chip $png --width 4001] {*--width must be 200 to 4000 pixels, not 4001*}
}

case floorplan.flat_cell_renders_with_note {
    set png [file join [work_folder] block_a.png]
    file delete $png
    set result [floorplan [fixture] block_a $png]
    expect_pass $result
    expect_match $result {*cell block_a is flat (no child instances), so no blocks are outlined*}
    png_size $png
}

# BAD INPUT

case floorplan.missing_cell {
    set png [file join [work_folder] missing.png]
    expect_fail [floorplan [fixture] nosuch $png] {*cell nosuch is not in *chip.gds, which has: block_a block_b chip*}
    if {[file exists $png]} {
        error "a picture was written for a missing cell"
    }
}

case floorplan.missing_gds {
    set png [file join [work_folder] missing.png]
    set gds [file join [work_folder] absent.gds]
    expect_fail [floorplan $gds chip $png] "*GDS file $gds does not exist*"
}

case floorplan.missing_folder {
    set png [file join [work_folder] absent chip.png]
    expect_fail [floorplan [fixture] chip $png] {*folder *absent for the picture does not exist*}
}

case floorplan.unknown_label {
    set png [file join [work_folder] label.png]
    expect_fail [floorplan [fixture] chip $png --labels block_c=x] \
        {*--labels names block_c, which is not a child cell of chip (children: block_a block_b)*}
}

case floorplan.missing_argument {
    expect_fail [floorplan [fixture] chip] {*required: PNG*}
}

file delete -force [work_folder]
