# Residual and injection figures of the reset bench

namespace eval ::nicktrim::reset {
    variable columns {time vcf iin rst rstb}
    variable timing_names {td window vdd}

    # cycles of the bench: the reference, the two over-range ones and the
    # two full-scale ones (benches/reset.sp)
    variable reference 0
    variable over {1 2}
    variable full {4 5}

    # Times from the reference instant, the mean of the 50 % crossings of
    # rst and rstb at the switch gates. The step is read from 0.25 ns
    # before it to 2.95 ns after it, and Cf is measured from 4.95 ns to
    # 19.95 ns, once the loop has settled. With ideal pulses of 100 ps
    # ramp these are the bench's times before the driver, counted from the
    # start of the ramp.
    variable before 0.25e-9
    variable step_after 2.95e-9
    variable cf_from 4.95e-9
    variable cf_to 19.95e-9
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

# A wrdata file as a dict of column lists, in rising time; the bench's
# columns unless told
proc ::nicktrim::reset::read_data {path {columns ""}} {
    if {$columns eq ""} {
        set columns $::nicktrim::reset::columns
    }
    set lines [read_lines $path]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        fail "'$path' does not start with the columns $columns"
    }
    set data [dict create]
    foreach name $columns {
        dict set data $name {}
    }
    set number 1
    set last -1e99
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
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

# td and window in seconds and the supply in volts, as the bench echoes them
proc ::nicktrim::reset::read_timing {path} {
    variable timing_names
    set timing {}
    foreach line [read_lines $path] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![::nicktrim::finite $value]} {
            fail "'$path': cannot read '$line'"
        }
        if {$name ni $timing_names} {
            fail "'$path' gives '$name', which the bench does not echo"
        }
        if {[dict exists $timing $name]} {
            fail "'$path' gives $name twice"
        }
        dict set timing $name $value
    }
    foreach name $timing_names {
        if {![dict exists $timing $name]} {
            fail "'$path' gives no $name"
        }
    }
    set td [dict get $timing td]
    if {$td <= 0 || $td >= [dict get $timing window]} {
        fail "'$path': td must lie between 0 and the window, not $td s"
    }
    if {[dict get $timing vdd] <= 0} {
        fail "'$path': the supply must be positive, not [dict get $timing vdd] V"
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

# Gate edges

# First time from from to to at which values cross level going the given
# way (rise or fall), interpolated between the points on either side
proc ::nicktrim::reset::crossing {times values level way from to} {
    if {$way ni {rise fall}} {
        fail "an edge rises or falls, not '$way'"
    }
    set count [llength $times]
    for {set index [index_before $times $from]} {$index < $count - 1} {incr index} {
        set t0 [lindex $times $index]
        if {$t0 > $to} break
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$way eq "fall" ? ($v0 > $level && $v1 <= $level) : ($v0 < $level && $v1 >= $level)} {
            set t [expr {$t0 + ($level - $v0) / double($v1 - $v0) * ($t1 - $t0)}]
            if {$t >= $from && $t <= $to} {
                return $t
            }
        }
    }
    fail [format "no %s through %.4g V from %.4g s to %.4g s" $way $level $from $to]
}

# The 10, 50 and 90 % crossings of a rail-to-rail edge, in the order the
# edge passes them, and its 10 to 90 % time
proc ::nicktrim::reset::edge {times values vdd way from to} {
    set shares [expr {$way eq "fall" ? {0.9 0.5 0.1} : {0.1 0.5 0.9}}]
    set found {}
    set t $from
    foreach share $shares {
        set t [crossing $times $values [expr {$share * $vdd}] $way $t $to]
        lappend found $t
    }
    return [dict create middle [lindex $found 1] edge [expr {[lindex $found 2] - [lindex $found 0]}]]
}

# The switch gates at one opening, rst falling and rstb rising between
# from and to. The reference instant is the mean of their 50 % crossings,
# and the skew is rstb's crossing less rst's.
proc ::nicktrim::reset::opening {data vdd from to} {
    set times [dict get $data time]
    if {[catch {edge $times [dict get $data rst] $vdd fall $from $to} fall]} {
        fail "rst: [string range $fall [string length "reset: "] end]"
    }
    if {[catch {edge $times [dict get $data rstb] $vdd rise $from $to} rise]} {
        fail "rstb: [string range $rise [string length "reset: "] end]"
    }
    return [dict create rst_fall [dict get $fall edge] rstb_rise [dict get $rise edge] \
        reference [expr {([dict get $fall middle] + [dict get $rise middle]) / 2.0}] \
        skew [expr {[dict get $rise middle] - [dict get $fall middle]}]]
}

# Of the skews, the one furthest from zero
proc ::nicktrim::reset::worst_skew {skews} {
    set worst [lindex $skews 0]
    foreach skew $skews {
        if {abs($skew) > abs($worst)} {
            set worst $skew
        }
    }
    return $worst
}

# Figures of one run. The residual is the voltage on Cf at the end of the
# reset half (25 ns - td after the logic's closing edge) after each
# over-range window, against the same after the reference window. The
# injection is the change of the voltage on Cf across the opening, less
# the input charge that arrives after the reference instant, divided by
# Cf; Cf is measured later in the same window from the input charge.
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
    set vdd [dict get $timing vdd]

    set samples {}
    foreach cycle [list $reference {*}$over] {
        set closing [expr {2 * $cycle * $window + $td + $window}]
        dict set samples $cycle [value_at $times $vcf [expr {$closing + $window - $td}]]
    }
    set residuals [lmap cycle $over {
        expr {abs([dict get $samples $cycle] - [dict get $samples $reference])}
    }]

    # the gates' edges from the start of the cycle to halfway through
    # the window, which leaves out the closing
    set steps {}
    set falls {}
    set rises {}
    set skews {}
    foreach cycle $full {
        set start [expr {2 * $cycle * $window}]
        set gates [opening $data $vdd $start [expr {$start + $td + $window / 2}]]
        lappend falls [dict get $gates rst_fall]
        lappend rises [dict get $gates rstb_rise]
        lappend skews [dict get $gates skew]
        set instant [dict get $gates reference]
        dict set result reference_ns_$cycle [expr {($instant - $start) * 1e9}]

        set swing [expr {[value_at $times $vcf [expr {$instant + $cf_to}]] - [value_at $times $vcf [expr {$instant + $cf_from}]]}]
        if {$swing == 0} {
            fail "the voltage on Cf does not move in the window of cycle $cycle"
        }
        set cf [expr {[integral $times $iin [expr {$instant + $cf_from}] [expr {$instant + $cf_to}]] / $swing}]
        if {$cf <= 0} {
            fail "Cf comes out as [format %.4g $cf] F in cycle $cycle"
        }
        set change [expr {[value_at $times $vcf [expr {$instant + $step_after}]] - [value_at $times $vcf [expr {$instant - $before}]]}]
        set input [expr {[integral $times $iin $instant [expr {$instant + $step_after}]] / $cf}]
        lappend steps [expr {abs($change - $input)}]
        dict set result cf_pf_$cycle [expr {$cf * 1e12}]
    }
    dict set result rst_fall_ps [expr {1e12 * [tcl::mathfunc::max {*}$falls]}]
    dict set result rstb_rise_ps [expr {1e12 * [tcl::mathfunc::max {*}$rises]}]
    dict set result skew_ps [expr {1e12 * [worst_skew $skews]}]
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
