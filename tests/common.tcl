# Shared set-up of the test suites

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nicktrim
set cases [file join $root tests cases]

# message of a failing call, or "no error"
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# a sizes file made from a dict text, in the test's temporary folder
proc sizes_file {name text} {
    return [makeFile $text $name]
}

# A bench deck with the schematic netlists of the given cells. netlists
# maps a cell to a file that replaces its netlist in cells/.
proc bench_deck {bench corner cells {netlists {}}} {
    set includes [lmap cell $cells {
        if {[dict exists $netlists $cell]} {
            string cat ".include " [dict get $netlists $cell]
        } else {
            string cat ".include " [file join $::root cells $cell.spice]
        }
    }]
    return [::nicktrim::ngspice::bench_deck ihp-sg13g2 [file join $::root benches $bench.sp] $corner $includes]
}

# The sizes of four plates a half that the hand figures and the
# predictions kept as cases belong to, with the committed reset driver
proc four_plate_sizes {} {
    set sizes [::nicktrim::sizes::read [file join $::root tests cases injection sizes_four_plates.tcl]]
    set committed [::nicktrim::sizes::read [file join $::root design sizes.tcl]]
    dict set sizes reset_driver [dict get $committed reset_driver]
    return $sizes
}

# Their netlists, written once into build/tests/four_plates
proc four_plate_cells {} {
    set folder [file join $::root build tests four_plates]
    file mkdir $folder
    set sizes [four_plate_sizes]
    foreach cell {ota integrator_network reset_driver integrator} {
        set channel [open [file join $folder $cell.spice] w]
        puts -nonewline $channel [::nicktrim::netlist::cell $sizes $cell]
        close $channel
    }
    return $folder
}
