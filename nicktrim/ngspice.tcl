# Batch ngspice runs on the kit's models

namespace eval ::nicktrim::ngspice {}

proc ::nicktrim::ngspice::fail {message} {
    return -code error -errorcode {NICKTRIM NGSPICE} "ngspice: $message"
}

proc ::nicktrim::ngspice::models {kit} {
    return [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
}

# Header lines for a corner given as a dict of process, res, cap, vdd and temp
proc ::nicktrim::ngspice::header {kit corner} {
    set models [file join [models $kit] models]
    foreach key {process res cap vdd temp} {
        if {![dict exists $corner $key]} {
            fail "corner has no '$key'"
        }
    }
    return [join [list \
        ".lib [file join $models cornerMOShv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]
}

# Runs a deck in its own folder with one thread; returns what ngspice printed
proc ::nicktrim::ngspice::run {kit folder deck} {
    file mkdir $folder
    set osdi [file join [models $kit] osdi]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa"
    puts $init "set noinit"
    puts $init "set num_threads=1"
    puts $init "osdi [file join $osdi psp103.osdi]"
    puts $init "osdi [file join $osdi r3_cmc.osdi]"
    close $init

    set path [file join $folder run.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "run in $folder failed: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|no such vector} $line]} {
            fail "run in $folder: $line"
        }
    }
    return $output
}

# Values printed as "name = number"; a name asked for and not printed is an error
proc ::nicktrim::ngspice::values {output names} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "no value printed for '$name'"
        }
    }
    return $found
}
