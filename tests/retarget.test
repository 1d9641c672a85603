source [file join [file dirname [file normalize [info script]]] common.tcl]

# Each changed target in tests/cases/retarget is built in a copy of the
# tree: one make, then make update-sizes cells, a second sizing from the
# committed result, and signoff's rebuilt, drc, lvs and pex on the copy.
set folder [file join $root build tests retarget]
file delete -force $folder
file mkdir $folder
set changes [lsort [glob [file join $cases retarget *.tcl]]]

proc copy_tree {destination} {
    set files [split [string trimright [exec git -C $::root ls-files] \n] \n]
    foreach path $files {
        file mkdir [file join $destination [file dirname $path]]
        file copy -force [file join $::root $path] [file join $destination $path]
    }
}

# Replaces entries of design/targets.tcl by the lines of a change, each
# CELL NAME ENTRY
proc retarget {tree change} {
    set path [file join $tree design targets.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $change]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lassign $line cell name entry
        if {[llength $line] != 3} {
            error "retarget: cannot read '$line' in $change"
        }
        set block "\n$cell \{"
        set start [string first $block $text]
        set end [string first "\n\}" $text $start]
        if {$start < 0 || $end < 0} {
            error "retarget: no cell $cell in $path"
        }
        set body [string range $text $start $end]
        set count [regsub -line "^(\\s+)[string map {. \\.} $name](\\s+)\\{.*\\}\\s*$" $body "\\1$name\\2\{$entry\}" body]
        if {$count != 1} {
            error "retarget: $cell $name is found $count times in $path"
        }
        set text [string replace $text $start $end $body]
    }
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One case's steps, as a shell script that leaves each step's log and
# status in the case's folder
proc case_script {tree} {
    return [join [list "cd '$tree'" \
        "step() { name=\$1; shift; \"\$@\" > \$name.log 2>&1; echo \$? > \$name.status; }" \
        "step make make" \
        "step update make update-sizes cells" \
        "step again tclsh bin/nicktrim size -o build/design/again.tcl" \
        "step signoff signoff run signoff/subpath.toml --only rebuilt,drc,lvs,pex"] \n]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc step_status {tree step} {
    return [string trim [read_text [file join $tree $step.status]]]
}

# both cases at once, each step after the one before
set scripts {}
foreach change $changes {
    set name [file rootname [file tail $change]]
    set tree [file join $folder $name]
    copy_tree $tree
    retarget $tree $change
    lappend scripts "( [case_script $tree] ) &"
}
set started [clock milliseconds]
exec sh -c "[join $scripts \n]\nwait"
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts "retarget: [llength $changes] cases in [format %.0f $seconds] s of wall time"

foreach change $changes {
    set name [file rootname [file tail $change]]
    set tree [file join $folder $name]

    test retarget-$name-1 "$name: one make sizes, draws and checks the placement" -body {
        step_status $tree make
    } -result 0

    test retarget-$name-2 "$name: make update-sizes cells takes the fresh files" -body {
        step_status $tree update
    } -result 0

    test retarget-$name-3 "$name: a second sizing from the result gives it back on its first pass" -body {
        set log [read_text [file join $tree again.log]]
        list [step_status $tree again] \
            [string equal [read_text [file join $tree build design again.tcl]] [read_text [file join $tree design sizes.tcl]]] \
            [regexp {the sizes repeat after pass 1 of} $log]
    } -result {0 1 1}

    test retarget-$name-4 "$name: signoff's rebuilt, drc, lvs and pex pass on the copy" -body {
        set log [read_text [file join $tree signoff.log]]
        lmap check {rebuilt drc lvs pex} { regexp -line "^PASS\\s+$check\\s" $log }
    } -result {1 1 1 1}

    # the account of the case, for the notes
    if {[file readable [file join $tree make.log]]} {
        set log [read_text [file join $tree make.log]]
        set passes [regexp -all -line {^size: pass \d+$} $log]
        set sizes [::nicktrim::sizes::read [file join $tree design sizes.tcl]]
        puts [format "retarget: %s: %d passes, Miller plate %s um, Cf %d plates of %s um, Rin %s um" $name $passes \
            [dict get $sizes ota cca w] [dict get $sizes integrator_network cfa units] \
            [dict get $sizes integrator_network cfa w] [dict get $sizes integrator_network rina l]]
    }
}

# the reader of the changes
test retarget-read-1 {a change that names no entry of the targets fails} -body {
    set tree [file join $folder garbled]
    file mkdir [file join $tree design]
    file copy -force [file join $root design targets.tcl] [file join $tree design targets.tcl]
    error_of {retarget $tree [makeFile "integrator_network nokit {resistor 1e3 w 1.0 units 1}\n" nokit.tcl]}
} -match glob -result {retarget: integrator_network nokit is found 0 times in *}

test retarget-read-2 {a change line of the wrong shape fails} -body {
    set tree [file join $folder garbled]
    error_of {retarget $tree [makeFile "integrator_network rina\n" short.tcl]}
} -match glob -result {retarget: cannot read 'integrator_network rina' in *}

cleanupTests
