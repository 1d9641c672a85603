source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests reset]
file mkdir $folder
set timing {td 1.5e-9 window 25e-9 vdd 3.3}

# A made-up run of the bench's six cycles: the voltage on Cf is held at
# the given levels at the ends of the reset halves of cycles 0, 1 and 2,
# and in cycles 4 and 5 a current flows from 8 ns before the opening and
# the voltage on Cf steps by the given amount at the opening, then ramps
# with the charge that arrives after the switches' mid-edge. rst and rstb
# are linear ramps from td; options give each full-scale cycle's rst and
# rstb ramps (falls, rises) and rstb's delay after rst (skews).
proc made_run {levels steps {current 50e-6} {cf 1e-12} {options {}}} {
    lassign {1.5e-9 25e-9 3.3} td window vdd
    set shape [dict merge {falls {1e-10 1e-10} rises {1e-10 1e-10} skews {0 0}} $options]
    set times {}
    set vcf {}
    set iin {}
    set rst {}
    set rstb {}
    for {set index 0} {$index <= 28000} {incr index} {
        set t [expr {$index * 0.01e-9}]
        set v 0.0
        set i 0.0
        foreach cycle {0 1 2} level $levels {
            set closing [expr {2 * $cycle * $window + $td + $window}]
            if {$t > $closing + 10e-9 && $t <= $closing + $window} {
                set v $level
            }
        }
        foreach cycle {4 5} step $steps sign {1 -1} {
            set opening [expr {2 * $cycle * $window + $td}]
            set middle [expr {$opening + 0.5e-10}]
            if {$t >= $opening - 8e-9 && $t <= $opening + $window} {
                set i [expr {$sign * $current}]
            }
            if {$t > $opening && $t <= $opening + $window} {
                set v [expr {$step + $sign * $current * ($t - $middle) / $cf}]
            }
        }
        # the gates: closed until the opening of each cycle, open for a window
        set cycle [expr {int($t / (2 * $window))}]
        set since [expr {$t - 2 * $cycle * $window - $td}]
        set fall 1e-10
        set rise 1e-10
        set skew 0
        if {$cycle in {4 5}} {
            set fall [lindex [dict get $shape falls] [expr {$cycle - 4}]]
            set rise [lindex [dict get $shape rises] [expr {$cycle - 4}]]
            set skew [lindex [dict get $shape skews] [expr {$cycle - 4}]]
        }
        lappend rst [expr {$vdd * (1 - [ramp $since $fall] + [ramp [expr {$since - $window}] 1e-10])}]
        lappend rstb [expr {$vdd * ([ramp [expr {$since - $skew}] $rise] - [ramp [expr {$since - $window}] 1e-10])}]
        lappend times $t
        lappend vcf $v
        lappend iin $i
    }
    return [dict create time $times vcf $vcf iin $iin rst $rst rstb $rstb]
}

# 0 before a ramp of the given length starts, 1 after it ends
proc ramp {since length} {
    expr {min(1.0, max(0.0, $since / $length))}
}

proc rounded {figures} {
    list [format %.3f [dict get $figures residual_mv]] [format %.3f [dict get $figures injection_mv]]
}

# figures from made-up runs, just inside and just past each row's limit
test reset-figures-1 {residuals of 0.49 and 0.51 mV read as such} -body {
    list [rounded [::nicktrim::reset::figures [made_run {0 0.49e-3 0} {0 0}] $timing]] \
        [rounded [::nicktrim::reset::figures [made_run {0 0 -0.51e-3} {0 0}] $timing]]
} -result {{0.490 0.000} {0.510 0.000}}

test reset-figures-2 {the residual is taken against the reference cycle} -body {
    rounded [::nicktrim::reset::figures [made_run {0.2e-3 0.7e-3 0.2e-3} {0 0}] $timing]
} -result {0.500 0.000}

test reset-figures-3 {steps of 0.99 and 1.01 mV read as such} -body {
    list [rounded [::nicktrim::reset::figures [made_run {0 0 0} {0.99e-3 0}] $timing]] \
        [rounded [::nicktrim::reset::figures [made_run {0 0 0} {0 -1.01e-3}] $timing]]
} -result {{0.000 0.990} {0.000 1.010}}

# the larger of two unequal values, in both orders
test reset-figures-4 {the larger residual wins in either cycle} -body {
    list [rounded [::nicktrim::reset::figures [made_run {0 0.3e-3 -0.1e-3} {0 0}] $timing]] \
        [rounded [::nicktrim::reset::figures [made_run {0 0.1e-3 -0.3e-3} {0 0}] $timing]]
} -result {{0.300 0.000} {0.300 0.000}}

test reset-figures-5 {the larger step wins in either cycle} -body {
    list [rounded [::nicktrim::reset::figures [made_run {0 0 0} {0.6e-3 0.2e-3}] $timing]] \
        [rounded [::nicktrim::reset::figures [made_run {0 0 0} {0.2e-3 -0.6e-3}] $timing]]
} -result {{0.000 0.600} {0.000 0.600}}

test reset-figures-6 {Cf is measured from the input's charge, not assumed} -body {
    set figures [::nicktrim::reset::figures [made_run {0 0 0} {0.5e-3 0} 50e-6 2e-12] $timing]
    list [format %.3f [dict get $figures cf_pf_4]] [format %.3f [dict get $figures injection_mv]]
} -result {2.000 0.500}

# the gates' edges, the skew and the reference instant
proc gates {figures} {
    lmap name {rst_fall_ps rstb_rise_ps skew_ps reference_ns_4 reference_ns_5} {format %.1f [expr {[dict get $figures $name] * ($name in {reference_ns_4 reference_ns_5} ? 1000 : 1)}]}
}

test reset-gates-1 {ideal ramps of 100 ps read as 80 ps edges, no skew, and the mid-edge as the reference} -body {
    gates [::nicktrim::reset::figures [made_run {0 0 0} {0 0}] $timing]
} -result {80.0 80.0 0.0 1550.0 1550.0}

test reset-gates-2 {rstb 20 ps late gives a skew of +20 ps and a reference 10 ps later} -body {
    set figures [::nicktrim::reset::figures [made_run {0 0 0} {0 0} 50e-6 1e-12 {skews {2e-11 2e-11}}] $timing]
    list {*}[gates $figures] [format %.3f [dict get $figures injection_mv]]
} -result {80.0 80.0 20.0 1560.0 1560.0 0.500}

test reset-gates-3 {the longer edge of the two cycles is printed, whichever cycle holds it} -body {
    list [gates [::nicktrim::reset::figures [made_run {0 0 0} {0 0} 50e-6 1e-12 {falls {1.2e-10 1e-10} rises {1e-10 1.1e-10}}] $timing]] \
        [gates [::nicktrim::reset::figures [made_run {0 0 0} {0 0} 50e-6 1e-12 {falls {1e-10 1.2e-10} rises {1.1e-10 1e-10}}] $timing]]
} -result {{96.0 88.0 -10.0 1555.0 1552.5} {96.0 88.0 -10.0 1552.5 1555.0}}

test reset-gates-4 {the skew furthest from zero is printed with its sign, whichever cycle holds it} -body {
    list [lindex [gates [::nicktrim::reset::figures [made_run {0 0 0} {0 0} 50e-6 1e-12 {skews {1e-11 -2e-11}}] $timing]] 2] \
        [lindex [gates [::nicktrim::reset::figures [made_run {0 0 0} {0 0} 50e-6 1e-12 {skews {-1e-11 2e-11}}] $timing]] 2]
} -result {-20.0 20.0}

test reset-gates-5 {a gate that never opens in a full-scale cycle fails} -body {
    set run [made_run {0 0 0} {0 0}]
    dict set run rstb [lmap value [dict get $run rstb] {expr {0.0}}]
    error_of {::nicktrim::reset::figures $run $timing}
} -match glob -result {reset: rstb: no rise through 0.33 V from *}

test reset-gates-6 {a gate that stops short of 90 % of the supply fails} -body {
    set run [made_run {0 0 0} {0 0}]
    dict set run rstb [lmap value [dict get $run rstb] {expr {0.85 * $value}}]
    error_of {::nicktrim::reset::figures $run $timing}
} -match glob -result {reset: rstb: no rise through 2.97 V from *}

test reset-gates-7 {the crossings lie at 10, 50 and 90 % of the echoed supply} -body {
    lrange [gates [::nicktrim::reset::figures [made_run {0 0 0} {0 0}] [dict replace $timing vdd 3.0]]] 0 1
} -result {72.7 72.7}

test reset-crossing-1 {a crossing is interpolated between the points on either side} -body {
    format %.3g [::nicktrim::reset::crossing {0 1e-9 2e-9} {3 2 0} 1.0 fall 0 2e-9]
} -result 1.5e-09

test reset-crossing-2 {a way that is neither rise nor fall fails} -body {
    error_of {::nicktrim::reset::crossing {0 1e-9} {0 1} 0.5 up 0 1e-9}
} -result {reset: an edge rises or falls, not 'up'}

test reset-crossing-3 {a crossing outside the window is not taken} -body {
    error_of {::nicktrim::reset::crossing {0 1e-9 2e-9 3e-9} {0 1 1 1} 0.5 rise 1.5e-9 3e-9}
} -match glob -result {reset: no rise through 0.5 V from 1.5e-09 s to 3e-09 s}

# missing and garbled bench output fails
proc run_folder {name data timing_text} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    if {$data ne ""} {
        set channel [open [file join $path reset.txt] w]
        puts $channel $data
        close $channel
    }
    if {$timing_text ne ""} {
        set channel [open [file join $path timing.txt] w]
        puts $channel $timing_text
        close $channel
    }
    return $path
}

set good_timing "td = 1.5E-09\nwindow = 2.5E-08\nvdd = 3.3"

test reset-files-1 {a folder without the data fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder no_data "" $good_timing]}
} -match glob -result {reset: cannot read '*reset.txt'}

test reset-files-2 {a folder without the timing fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder no_timing "time vcf iin rst rstb\n0 0 0 0 0\n1e-9 0 0 0 0" ""]}
} -match glob -result {reset: cannot read '*timing.txt'}

test reset-files-3 {a garbled number fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder garbled "time vcf iin rst rstb\n0 0 0 0 0\n1e-9 x 0 0 0" $good_timing]}
} -match glob -result {reset: '*reset.txt' line 3 holds 'x'}

test reset-files-4 {nan fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder nan "time vcf iin rst rstb\n0 0 0 0 0\n1e-9 nan 0 0 0" $good_timing]}
} -match glob -result {reset: '*reset.txt' line 3 holds 'nan'}

test reset-files-5 {a timing without the supply fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder no_vdd "time vcf iin rst rstb\n0 0 0 0 0\n1e-9 0 0 0 0" "td = 1.5E-09\nwindow = 2.5E-08"]}
} -match glob -result {reset: '*timing.txt' gives no vdd}

test reset-files-6 {a run cut short fails rather than reading zero} -body {
    error_of {::nicktrim::reset::run_figures [run_folder short "time vcf iin rst rstb\n0 0 0 0 0\n100e-9 0 0 0 0" $good_timing]}
} -match glob -result {reset: time * s is outside the run (0 s to 1e-07 s)}

test reset-files-7 {other columns fail} -body {
    error_of {::nicktrim::reset::run_figures [run_folder columns "time iin vcf rst rstb\n0 0 0 0 0\n1e-9 0 0 0 0" $good_timing]}
} -match glob -result {reset: '*reset.txt' does not start with the columns time vcf iin rst rstb}

test reset-files-8 {time that runs backwards fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder backwards "time vcf iin rst rstb\n0 0 0 0 0\n2e-9 0 0 0 0\n1e-9 0 0 0 0" $good_timing]}
} -match glob -result {reset: '*reset.txt' line 4 goes back in time}

# the timing file that the bench echoes
set no_swing "time vcf iin rst rstb\n0 0 0 0 0\n1e-9 0 0 0 0"

test reset-timing-1 {a timing without td or without the window fails} -body {
    list [error_of {::nicktrim::reset::run_figures [run_folder no_td $no_swing "window = 2.5E-08\nvdd = 3.3"]}] \
        [error_of {::nicktrim::reset::run_figures [run_folder no_window $no_swing "td = 1.5E-09\nvdd = 3.3"]}]
} -match glob -result {{reset: '*timing.txt' gives no td} {reset: '*timing.txt' gives no window}}

test reset-timing-2 {a timing line without = fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder timing_line $no_swing "td 1.5E-09\nwindow = 2.5E-08\nvdd = 3.3"]}
} -match glob -result {reset: '*timing.txt': cannot read 'td 1.5E-09'}

test reset-timing-3 {a timing value that is a word or nan fails} -body {
    list [error_of {::nicktrim::reset::run_figures [run_folder timing_word $no_swing "td = short\nwindow = 2.5E-08\nvdd = 3.3"]}] \
        [error_of {::nicktrim::reset::run_figures [run_folder timing_nan $no_swing "td = 1.5E-09\nwindow = nan\nvdd = 3.3"]}]
} -match glob -result {{reset: '*timing.txt': cannot read 'td = short'} {reset: '*timing.txt': cannot read 'window = nan'}}

test reset-timing-4 {a timing name given twice fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder timing_twice $no_swing "$good_timing\ntd = 2E-09"]}
} -match glob -result {reset: '*timing.txt' gives td twice}

test reset-timing-5 {a name that the bench does not echo fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder timing_other $no_swing "$good_timing\ntdd = 2E-09"]}
} -match glob -result {reset: '*timing.txt' gives 'tdd', which the bench does not echo}

test reset-timing-6 {an empty timing file fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder timing_empty $no_swing " "]}
} -match glob -result {reset: '*timing.txt' is empty}

test reset-timing-7 {a td of zero, or one not inside the window, fails} -body {
    list [error_of {::nicktrim::reset::run_figures [run_folder td_zero $no_swing "td = 0\nwindow = 2.5E-08\nvdd = 3.3"]}] \
        [error_of {::nicktrim::reset::run_figures [run_folder td_long $no_swing "td = 2.5E-08\nwindow = 2.5E-08\nvdd = 3.3"]}]
} -match glob -result {{reset: '*timing.txt': td must lie between 0 and the window, not 0 s} {reset: '*timing.txt': td must lie between 0 and the window, not 2.5E-08 s}}

test reset-files-9 {a file of the header alone fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder header_only "time vcf iin rst rstb" $good_timing]}
} -match glob -result {reset: '*reset.txt' holds fewer than two points}

test reset-files-10 {an empty data file fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder data_empty " " $good_timing]}
} -match glob -result {reset: '*reset.txt' is empty}

# figures that cannot be formed
test reset-figures-7 {a tie of two residuals reads their shared value} -body {
    rounded [::nicktrim::reset::figures [made_run {0 0.3e-3 -0.3e-3} {0 0}] $timing]
} -result {0.300 0.000}

test reset-figures-8 {no input current leaves Cf unmeasured, which fails} -body {
    error_of {::nicktrim::reset::figures [made_run {0 0 0} {0 0} 0] $timing}
} -result {reset: the voltage on Cf does not move in the window of cycle 4}

test reset-figures-9 {an input of the wrong sign gives a negative Cf, which fails} -body {
    set run [made_run {0 0 0} {0 0}]
    dict set run iin [lmap value [dict get $run iin] {expr {-$value}}]
    error_of {::nicktrim::reset::figures $run $timing}
} -result {reset: Cf comes out as -1e-12 F in cycle 4}

test reset-files-11 {a number past the range of a double fails, in the data or the timing} -body {
    list [error_of {::nicktrim::reset::run_figures [run_folder huge "time vcf iin rst rstb\n0 0 0 0 0\n1e-9 1e400 0 0 0" $good_timing]}] \
        [error_of {::nicktrim::reset::run_figures [run_folder huge_timing $no_swing "td = 1.5E-09\nwindow = 2.5E+400\nvdd = 3.3"]}]
} -match glob -result {{reset: '*reset.txt' line 3 holds '1e400'} {reset: '*timing.txt': cannot read 'window = 2.5E+400'}}

test reset-files-12 {a line with fewer columns than the header fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder short_line "time vcf iin rst rstb\n0 0 0 0 0\n1e-9 0 0" $good_timing]}
} -match glob -result {reset: '*reset.txt' line 3 cannot be read}

test reset-timing-8 {a supply of zero fails} -body {
    error_of {::nicktrim::reset::run_figures [run_folder vdd_zero $no_swing "td = 1.5E-09\nwindow = 2.5E-08\nvdd = 0"]}
} -match glob -result {reset: '*timing.txt': the supply must be positive, not 0 V}

test reset-front-1 {the front end fails on a garbled run} -body {
    set path [run_folder front "time vcf iin rst rstb\n0 0 0 0 0\n1e-9 x 0 0 0" $good_timing]
    list [catch {exec tclsh [file join $root bin nicktrim] reset $path 2>@1} output] [string match {nicktrim: reset:*} $output]
} -result {1 1}

cleanupTests
