#!/usr/bin/env tclsh
# Runs every tests/*.test; cases listed in tests/misses are counted apart and do not fail the run

package require tcltest
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set misses {}
if {[file readable [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    # a suite that dies still shows what it printed
    set died [catch {exec [info nameofexecutable] $file -verbose pe 2>@1} output]
    set suite [file tail $file]
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
            incr counted
            if {$name in $misses} { puts "$suite: $name passed but is listed in tests/misses" }
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            incr counted
            if {$name in $misses} {
                lappend missed $name
            } else {
                incr failed
                lappend broken $name
            }
        }
    }
    if {$died && $counted > 0} {
        puts "$suite: stopped with an error after $counted cases"
        incr failed
        lappend broken $suite
    } elseif {$counted == 0} {
        puts "$suite: no test ran"
        puts $output
        incr failed
        lappend broken $suite
    }
    if {[llength $broken]} { puts $output }
    set broken {}
}

if {[llength $missed]} {
    puts "listed misses that failed: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
