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

# A bench deck as signoff lays it out: its title line, the corner's
# models, the given include lines, then the rest of the bench
proc ::nicktrim::ngspice::bench_deck {kit path corner includes} {
    if {![file readable $path]} {
        fail "cannot read the bench '$path'"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return [join [list [lindex $lines 0] [header $kit $corner] {*}$includes {*}[lrange $lines 1 end]] \n]
}

# Writes a deck and its .spiceinit into its own folder
proc ::nicktrim::ngspice::prepare {kit folder deck} {
    file mkdir $folder
    set osdi [file join [models $kit] osdi]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa"
    puts $init "set noinit"
    puts $init "set num_threads=1"
    puts $init "osdi [file join $osdi psp103.osdi]"
    puts $init "osdi [file join $osdi r3_cmc.osdi]"
    close $init

    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Keeps the log of a finished run and fails on any sign of an error.
# ngspice's notes on stderr go to their own file, because merged into
# stdout they can land inside a printed line; they join the output after
# it.
proc ::nicktrim::ngspice::finish {folder status output} {
    set notes [file join $folder stderr.txt]
    if {[file readable $notes]} {
        set channel [open $notes r]
        append output \n [read $channel]
        close $channel
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "run in $folder failed: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|no such vector} $line]} {
            fail "run in $folder: $line"
        }
    }
    return $output
}

# Runs a deck in its own folder with one thread; returns what ngspice printed
proc ::nicktrim::ngspice::run {kit folder deck} {
    prepare $kit $folder $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>stderr.txt} output]
    cd $here
    return [finish $folder $status $output]
}

# Cores of this machine, for the number of workers
proc ::nicktrim::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        fail "cannot count the cores (nproc: $count)"
    }
    return $count
}

# Runs decks in parallel, each in its own folder, at most $workers at a
# time. jobs is a list of folder and deck pairs. done is called with the
# folder and ngspice's output of each run as it ends. The first failed
# run stops the rest and is raised.
proc ::nicktrim::ngspice::run_all {kit jobs workers done} {
    variable pool
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "workers must be a whole number of 1 or more, not '$workers'"
    }
    array unset pool
    set pool(waiting) $jobs
    set pool(running) 0
    set pool(error) ""
    set pool(kit) $kit
    set pool(done) $done
    while {$pool(running) < $workers && [llength $pool(waiting)] > 0} {
        start_next
    }
    while {$pool(running) > 0} {
        vwait ::nicktrim::ngspice::pool(running)
        if {$pool(error) eq ""} {
            while {$pool(running) < $workers && [llength $pool(waiting)] > 0} {
                start_next
            }
        }
    }
    if {$pool(error) ne ""} {
        return -code error -errorcode {NICKTRIM NGSPICE} $pool(error)
    }
}

proc ::nicktrim::ngspice::start_next {} {
    variable pool
    set pool(waiting) [lassign $pool(waiting) job]
    lassign $job folder deck
    prepare $pool(kit) $folder $deck
    set command [list sh -c {cd "$1" && exec ngspice -b run.sp 2>stderr.txt} sh $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set pool(output,$channel) ""
    fileevent $channel readable [list ::nicktrim::ngspice::collect $channel $folder]
    incr pool(running)
}

proc ::nicktrim::ngspice::collect {channel folder} {
    variable pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set output $pool(output,$channel)
    unset pool(output,$channel)
    if {$pool(error) eq ""} {
        if {[catch {finish $folder $status $output} message]} {
            set pool(error) $message
            set pool(waiting) {}
        } elseif {[catch {{*}$pool(done) $folder $output} message]} {
            set pool(error) $message
            set pool(waiting) {}
        }
    }
    incr pool(running) -1
}

# Values printed as "name = number"; a name asked for must be printed as
# a finite number, while other lines are kept as ngspice printed them
proc ::nicktrim::ngspice::values {output names} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name in $names} {
            if {![::nicktrim::finite $value]} {
                fail "'$name' is printed as '$value'"
            }
        } elseif {![string is double -strict $value]} {
            continue
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "no value printed for '$name'"
        }
    }
    return $found
}
