source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests child]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set scripts [file join $cases child]

# an empty working folder build/tests/child/NAME
proc fresh {name} {
    set work [file join $::folder $name]
    file delete -force $work
    file mkdir $work
    return $work
}

# Runs tests/cases/child/NAME.tcl from the project root, as the Makefile
# runs the layout scripts. Magic exits normally after a failed script, so
# the output file is what tells.
proc magic_run {name output} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "magic: PDK_ROOT is not set"
    }
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $magicrc]} {
        error "magic: no rc file $magicrc"
    }
    set log [file join $::folder $name.log]
    exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null > "$4" 2>&1} \
        magic_run $::root $magicrc [file join $::scripts $name.tcl] $log
    set path [file join $::folder $name $output]
    if {![file isfile $path]} {
        error "magic: $name.tcl wrote no $output, see $log"
    }
    return $path
}

# Each step runs once, on first use, in its caller. A failed step fails
# every case that needs it, not the whole suite.
proc step {name script} {
    if {![info exists ::steps($name)]} {
        set ::steps($name) [list [catch {uplevel 1 $script} result] $result]
    }
    lassign $::steps($name) code result
    if {$code} { error "$name: $result" }
    return $result
}

proc fixup {source target} {
    exec $::python [file join $::root layout fixup.py] $source $target
    return $target
}

# the child as the Makefile would finish it, in build/tests/child/gds
proc child_gds {} {
    step child {
        fresh bar
        set drawn [magic_run bar bar.gds]
        file mkdir [file join $::folder gds]
        fixup $drawn [file join $::folder gds bar.gds]
    }
}

proc parent_gds {} {
    child_gds
    step parent {
        fresh parent
        magic_run parent parent.gds
    }
}

proc parent_mag_gds {} {
    child_gds
    step parent_mag {
        fresh parent_mag
        magic_run parent_mag parent.gds
    }
}

proc fixed_parent {} {
    set parent [parent_gds]
    step fixed {
        fixup $parent [file rootname $parent].fixed.gds
    }
}

# Results of errors.tcl by case: code and message. The bad files are
# made here, next to the script's folder.
proc errors {} {
    step errors {
        set good [child_gds]
        set work [fresh errors]

        set channel [open [file join $work garbled.gds] w]
        puts $channel "not a layout"
        close $channel

        set channel [open $good rb]
        set data [read $channel]
        close $channel
        set channel [open [file join $work cut.gds] wb]
        puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
        close $channel

        file copy $good [file join $work copy.gds]

        # the child with a 5 nm database unit, which Magic will not copy
        exec $::python -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.cell("bar").name = "bar5"
options = db.SaveLayoutOptions()
options.dbu = 0.005
layout.write(sys.argv[2], options)
} $good [file join $work scale.gds]

        set channel [open [magic_run errors results.txt]]
        set results {}
        foreach line [split [string trim [read $channel]] \n] {
            dict set results [lindex $line 0] [lrange $line 1 end]
        }
        close $channel
        set results
    }
}

proc error_case {name} {
    set results [errors]
    if {![dict exists $results $name]} {
        error "errors.tcl gave no result for $name"
    }
    return [dict get $results $name]
}

# cells.py of a GDS as a dict: top, instances (cell to children) and
# layers (cell to layer to count and digest), blocks (merged EXTBlock)
proc report {path} {
    set output [exec $::python [file join $::scripts cells.py] $path]
    set report [dict create top {} instances {} layers {} blocks {}]
    foreach line [split $output \n] {
        set words [split [string trim $line]]
        switch -- [lindex $words 0] {
            top { dict set report top [lrange $words 1 end] }
            instance {
                lassign $words - cell child
                set children {}
                if {[dict exists $report instances $cell]} {
                    set children [dict get $report instances $cell]
                }
                dict set report instances $cell [linsert $children end $child]
            }
            layer {
                lassign $words - cell layer count digest
                dict set report layers $cell $layer [list $count $digest]
            }
            block { dict lappend report blocks [lrange $words 1 4] }
        }
    }
    return $report
}

# EXTBlock shapes that a cell holds itself
proc ext_blocks {report cell} {
    if {![dict exists $report layers $cell 111/0]} { return 0 }
    return [lindex [dict get $report layers $cell 111/0] 0]
}

test child-1 {the finished child holds one EXTBlock shape in cell bar} -body {
    set report [report [child_gds]]
    list [dict get $report top] [ext_blocks $report bar]
} -result {bar 1}

test child-2 {the parent holds the child as an instance under its own name} -body {
    set report [report [parent_gds]]
    list [dict get $report top] [lsort [dict get $report instances parent]]
} -match glob -result {parent {bar rppd_*}}

test child-3 {the child's EXTBlock is written in the child cell of the parent} -body {
    ext_blocks [report [parent_gds]] bar
} -result 1

test child-4 {every layer of the child's cells is written unchanged} -body {
    set child [dict get [report [child_gds]] layers]
    set parent [dict get [report [parent_gds]] layers]
    set changed {}
    dict for {cell layers} $child {
        if {![dict exists $parent $cell] || [dict get $parent $cell] ne $layers} {
            lappend changed $cell
        }
    }
    list [dict size $child] $changed
} -result {2 {}}

# Checks that the case above can see a loss, so that a library that went
# back to reading .mag files would be caught.
test child-5 {a parent built from the child's .mag loses the EXTBlock} -body {
    set report [report [parent_mag_gds]]
    set poly 0
    dict for {cell layers} [dict get $report layers] {
        if {[dict exists $layers 128/0]} { incr poly }
    }
    list [dict get $report instances parent] $poly [ext_blocks $report bar] [dict get $report blocks]
} -result {bar 1 0 {}}

test child-6 {fixup.py on the parent keeps the child's block and adds one over the parent's bar} -body {
    set before [report [parent_gds]]
    set after [report [fixed_parent]]
    set kept [expr {[lsearch -exact [dict get $after blocks] [lindex [dict get $before blocks] 0]] >= 0}]
    list [llength [dict get $before blocks]] [ext_blocks $after bar] [ext_blocks $after parent] \
        [llength [dict get $after blocks]] $kept
} -result {1 1 1 2 1}

# The child's bar is 4 um long at the origin and the parent's 2 um long at
# x = 6 um. Both blocks are 0.18 um wider than the poly on each side.
test child-7 {after fixup.py each bar lies under exactly one block} -body {
    lsort -integer -index 0 [dict get [report [fixed_parent]] blocks]
} -result {{380 380 1240 5600} {6380 380 7240 3600}}

test child-8 {a missing child GDS fails with its message} -body {
    error_case missing
} -match glob -result {1 {child: no GDS file */missing.gds for cell bar}}

test child-9 {a garbled child GDS fails} -body {
    error_case garbled
} -match glob -result {1 {child: */garbled.gds is not a GDS file}}

test child-10 {a child GDS cut short fails} -body {
    error_case cut
} -match glob -result {1 {child: */cut.gds is not a GDS file or is cut short}}

test child-11 {a GDS without the cell asked for fails} -body {
    error_case other
} -match glob -result {1 {child: */bar.gds holds no cell other}}

test child-12 {the same child read twice is read once} -body {
    list [error_case first] [error_case again]
} -result {{0 bar} {0 bar}}

test child-13 {the parent's edit cell, box and read-only setting come back} -body {
    error_case state
} -result {parent {1 2 3 4} 0}

test child-14 {a cell of the same name from another file fails} -body {
    error_case copy
} -match glob -result {1 {child: a cell bar is in memory already and was not read from */copy.gds}}

test child-15 {a child that Magic refuses to read fails} -body {
    error_case scale
} -match glob -result {1 {child: Magic did not read cell bar5 from */scale.gds}}

cleanupTests
