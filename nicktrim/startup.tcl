# Figures of the start-up bench

namespace eval ::nicktrim::startup {
    # runs of the bench: the seeded operating point and the supply ramp
    variable runs {op ramp}
    variable quantities {outp outn vcm supply}

    # both outputs must end this close to vcm in both runs
    variable tolerance 0.05
}

proc ::nicktrim::startup::fail {message} {
    return -code error -errorcode {NICKTRIM STARTUP} "startup: $message"
}

# What the bench measured, as a dict of names like op_outp to values.
# Every line must read "name = number", each name once, and every name
# of every run must be there.
proc ::nicktrim::startup::read {path} {
    variable runs
    variable quantities
    if {![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set text [string trim [::read $channel]]
    close $channel
    if {$text eq ""} {
        fail "'$path' is empty"
    }
    set lines [split $text \n]

    set expected {}
    foreach run $runs {
        foreach quantity $quantities {
            lappend expected ${run}_$quantity
        }
    }
    set measured [::nicktrim::measured $path $lines $expected ::nicktrim::startup::fail]
    return $measured
}

# ok is 1 only when both outputs end within the tolerance of vcm in both
# runs. Outputs are in V and supply currents in uA.
proc ::nicktrim::startup::figures {measured} {
    variable runs
    variable tolerance
    set ok 1
    set result {}
    foreach run $runs {
        set vcm [dict get $measured ${run}_vcm]
        foreach output {outp outn} {
            set level [dict get $measured ${run}_$output]
            if {abs($level - $vcm) > $tolerance} {
                set ok 0
            }
            dict set result ${run}_${output}_v $level
        }
        dict set result ${run}_supply_ua [expr {1e6 * [dict get $measured ${run}_supply]}]
    }
    return [dict merge [dict create ok $ok] $result]
}

# The figures that the bench prints, from the file in its run folder
proc ::nicktrim::startup::run_figures {folder} {
    return [figures [read [file join $folder startup.txt]]]
}
