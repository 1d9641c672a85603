source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests fixup]
file mkdir $folder
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set fixup [file join $root layout fixup.py]

# Writes a GDS from a list of cells, each a name and its boxes as
# {layer datatype x0 y0 x1 y1} in um. Every cell after the first is
# placed in the first at the origin, unless it is named loose_*.
proc gds {name cells} {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cells = eval(sys.argv[2])
made = []
for name, boxes in cells:
    cell = layout.create_cell(name)
    for layer, datatype, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
    made.append(cell)
for cell in made[1:]:
    if not cell.name.startswith("loose_"):
        made[0].insert(db.CellInstArray(cell.cell_index(), db.Trans()))
layout.write(sys.argv[1])
}
    set text {}
    foreach cell $cells {
        lassign $cell cell_name boxes
        set items [lmap box $boxes {format "(%s)" [join $box ,]}]
        lappend text "('$cell_name', \[[join $items ,]\])"
    }
    set path [file join $::folder $name]
    exec $::python -c $script $path "\[[join $text ,]\]"
    return $path
}

# EXTBlock boxes of a GDS as whole nm, one {x0 y0 x1 y1} a shape
proc blocks {path} {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
index = layout.find_layer(111, 0)
if index is not None:
    for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
        box = polygon.bbox()
        print(box.left, box.bottom, box.right, box.top)
}
    set lines [exec $::python -c $script $path]
    return [lmap line [split [string trim $lines] \n] {
        if {$line eq ""} continue
        set line
    }]
}

# EXTBlock boxes held by the top cell itself, unmerged
proc own_blocks {path} {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
index = layout.find_layer(111, 0)
if index is not None:
    for shape in top.shapes(index).each():
        box = shape.bbox()
        print(box.left, box.bottom, box.right, box.top)
}
    set lines [exec $::python -c $script $path]
    return [lmap line [split [string trim $lines] \n] {
        if {$line eq ""} continue
        set line
    }]
}

proc fix {source} {
    set target [file rootname $source].fixed.gds
    exec $::python $::fixup $source $target
    return $target
}

# an rppd bar 0.5 x 4 um with its poly heads
set bar {{128 0 -0.25 -2 0.25 2} {5 0 -0.25 2 0.25 2.43} {5 0 -0.25 -2.43 0.25 -2}}

test fixup-1 {EXTBlock covers the bar and its heads, grown by 0.18 um} -body {
    blocks [fix [gds one.gds [list [list top {}] [list bar $bar]]]]
} -result {{-430 -2610 430 2610}}

proc shifted {boxes dx} {
    lmap box $boxes {
        lreplace $box 2 4 [expr {[lindex $box 2] + $dx}] [lindex $box 3] [expr {[lindex $box 4] + $dx}]
    }
}

# blocks 0.86 um wide: a gap of 0.30 um between them is closed, 0.32 um is not
test fixup-2 {a gap just under 0.31 um is closed, one just over is not} -body {
    set near [shifted $bar 1.16]
    set far [shifted $bar 1.18]
    list [llength [blocks [fix [gds near.gds [list [list top [concat $bar $near]]]]]]] \
        [llength [blocks [fix [gds far.gds [list [list top [concat $bar $far]]]]]]]
} -result {1 2}

test fixup-3 {gate poly that does not touch a resistor gets no block} -body {
    blocks [fix [gds gate.gds [list [list top {{5 0 0 0 0.5 2}}]]]]
} -result {}

test fixup-4 {a GDS with two top cells fails} -body {
    error_of {fix [gds two.gds [list [list top {}] [list loose_other $bar]]]}
} -match glob -result {*2 top cells*}

test fixup-5 {a missing GDS exits with an error} -body {
    catch {fix [file join $folder missing.gds]}
} -result 1

test fixup-6 {a garbled GDS exits with an error} -body {
    set path [file join $folder garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    catch {fix $path}
} -result 1

# the block that fixup-1 gives, drawn in a child
set bar_block {111 0 -0.43 -2.61 0.43 2.61}

test fixup-7 {a child with its own EXTBlock gets no second one} -body {
    set fixed [fix [gds blocked.gds [list [list top {}] [list bar [concat $bar [list $bar_block]]]]]]
    list [own_blocks $fixed] [blocks $fixed]
} -result {{} {{-430 -2610 430 2610}}}

test fixup-8 {a child block that covers half the bar is completed} -body {
    set half {111 0 -0.43 -2.61 0.43 0}
    set fixed [fix [gds half.gds [list [list top {}] [list bar [concat $bar [list $half]]]]]]
    list [own_blocks $fixed] [blocks $fixed]
} -result {{{-430 0 430 2610}} {{-430 -2610 430 2610}}}

test fixup-9 {a second pass over a fixed GDS adds nothing} -body {
    set again [fix [fix [gds twice.gds [list [list top {}] [list bar $bar]]]]]
    list [own_blocks $again] [blocks $again]
} -result {{{-430 -2610 430 2610}} {{-430 -2610 430 2610}}}

test fixup-10 {the output line counts the blocks added and those in place} -body {
    set source [gds line.gds [list [list top [shifted $bar 3]] [list bar [concat $bar [list $bar_block]]]]]
    exec $python $fixup $source [file rootname $source].fixed.gds
} -match glob -result {*: 1 EXTBlock shapes over rppd, 1 in place}

cleanupTests
