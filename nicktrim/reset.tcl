# Residual and injection figures of the reset bench

namespace eval ::nicktrim::reset {
    variable columns {time vcf iin}

    # cycles of the bench: the reference, the two over-range ones and the
    # two full-scale ones (benches/reset.sp)
    variable reference 0
    variable over {1 2}
    variable full {4 5}

    # after the switch opens: the step is read 3 ns on, and Cf is
    # measured from 5 ns to 20 ns, once the loop has settled
    variable step_after 3e-9
    variable before 0.2e-9
    variable cf_from 5e-9
    variable cf_to 20e-9
}

proc ::nicktrim::reset::fail {message} {
    return -code error -errorcode {NICKTRIM RESET} "reset: $message"
}

proc ::nicktrim::reset::read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        fail "'$path' is empty"
    }
    return [split $text \n]
}

# The bench's wrdata file as a dict of column lists, in rising time
proc ::nicktrim::reset::read_data {path} {
    variable columns
    set lines [read_lines $path]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        fail "'$path' does not start with the columns $columns"
    }
    set data [dict create time {} vcf {} iin {}]
    set number 1
    set last -1e99
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "'$path' line $number cannot be read"
        }
        foreach name $columns field $fields {
            if {![::nicktrim::finite $field]} {
                fail "'$path' line $number holds '$field'"
            }
            dict lappend data $name $field
        }
        if {[lindex $fields 0] < $last} {
            fail "'$path' line $number goes back in time"
        }
        set last [lindex $fields 0]
    }
    if {[llength [dict get $data time]] < 2} {
        fail "'$path' holds fewer than two points"
    }
    return $data
}

# td, window and edge in seconds, as the bench echoes them
proc ::nicktrim::reset::read_timing {path} {
    set timing {}
    foreach line [read_lines $path] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![::nicktrim::finite $value]} {
            fail "'$path': cannot read '$line'"
        }
        if {$name ni {td window edge}} {
            fail "'$path' gives '$name', which the bench does not echo"
        }
        if {[dict exists $timing $name]} {
            fail "'$path' gives $name twice"
        }
        dict set timing $name $value
    }
    foreach name {td window edge} {
        if {![dict exists $timing $name]} {
            fail "'$path' gives no $name"
        }
    }
    set td [dict get $timing td]
    if {$td <= 0 || $td >= [dict get $timing window]} {
        fail "'$path': td must lie between 0 and the window, not $td s"
    }
    return $timing
}

# Index of the last point at or before t
proc ::nicktrim::reset::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail [format "time %.4g s is outside the run (%.4g s to %.4g s)" $t [lindex $times 0] [lindex $times end]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ::nicktrim::reset::value_at {times values t} {
    set low [index_before $times $t]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 == $t0} {
        return [lindex $values $low]
    }
    set weight [expr {($t - $t0) / ($t1 - $t0)}]
    return [expr {(1 - $weight) * [lindex $values $low] + $weight * [lindex $values $high]}]
}

# Trapezoidal integral of values from t0 to t1
proc ::nicktrim::reset::integral {times values t0 t1} {
    if {$t1 <= $t0} {
        fail "an integral needs its end after its start"
    }
    set first [index_before $times $t0]
    set last [index_before $times $t1]
    set points [list [list $t0 [value_at $times $values $t0]]]
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        lappend points [list [lindex $times $index] [lindex $values $index]]
    }
    lappend points [list $t1 [value_at $times $values $t1]]
    set sum 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta va
        lassign $b tb vb
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return $sum
}

# Figures of one run. The residual is the voltage on Cf at the end of the
# reset half (25 ns - td after the switch closes) after each over-range
# window, against the same after the reference window. The injection is
# the change of the voltage on Cf across the opening, less the input
# charge that arrives after the switch's mid-edge, divided by Cf; Cf is
# measured later in the same window from the input charge.
proc ::nicktrim::reset::figures {data timing} {
    variable reference
    variable over
    variable full
    variable step_after
    variable before
    variable cf_from
    variable cf_to
    set times [dict get $data time]
    set vcf [dict get $data vcf]
    set iin [dict get $data iin]
    set td [dict get $timing td]
    set window [dict get $timing window]
    set edge [dict get $timing edge]

    set samples {}
    foreach cycle [list $reference {*}$over] {
        set closing [expr {2 * $cycle * $window + $td + $window}]
        dict set samples $cycle [value_at $times $vcf [expr {$closing + $window - $td}]]
    }
    set residuals [lmap cycle $over {
        expr {abs([dict get $samples $cycle] - [dict get $samples $reference])}
    }]

    set steps {}
    foreach cycle $full {
        set opening [expr {2 * $cycle * $window + $td}]
        set middle [expr {$opening + $edge / 2.0}]
        set start [expr {$opening - $before}]
        set end [expr {$opening + $step_after}]
        set swing [expr {[value_at $times $vcf [expr {$opening + $cf_to}]] - [value_at $times $vcf [expr {$opening + $cf_from}]]}]
        if {$swing == 0} {
            fail "the voltage on Cf does not move in the window of cycle $cycle"
        }
        set cf [expr {[integral $times $iin [expr {$opening + $cf_from}] [expr {$opening + $cf_to}]] / $swing}]
        if {$cf <= 0} {
            fail "Cf comes out as [format %.4g $cf] F in cycle $cycle"
        }
        set change [expr {[value_at $times $vcf $end] - [value_at $times $vcf $start]}]
        set input [expr {[integral $times $iin $middle $end] / $cf}]
        lappend steps [expr {abs($change - $input)}]
        dict set result cf_pf_$cycle [expr {$cf * 1e12}]
    }
    dict set result residual_mv [expr {1000 * [tcl::mathfunc::max {*}$residuals]}]
    dict set result injection_mv [expr {1000 * [tcl::mathfunc::max {*}$steps]}]
    return $result
}

# The figures that the bench prints, from the files in its run folder
proc ::nicktrim::reset::run_figures {folder} {
    set data [read_data [file join $folder reset.txt]]
    set timing [read_timing [file join $folder timing.txt]]
    return [figures $data $timing]
}
