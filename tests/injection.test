source [file join [file dirname [file normalize [info script]]] common.tcl]

set configuration [file join $root signoff subpath.toml]
set tables [file join $root build tables]
set folder [file join $root build tests injection]
file delete -force $folder
file mkdir $folder
# the hand figures belong to the network of four plates a half
set sizes [::nicktrim::sizes::read [file join $cases injection sizes_four_plates.tcl]]
set fast_hot [::nicktrim::limits::corner $configuration fast_hot]

proc within {value hand share} {
    return [expr {abs($value - $hand) <= $share * abs($hand)}]
}

# A made-up sweep: an NMOS of 1 S from 2.25 V of gate up, no PMOS, 3 V
proc step_sweep {} {
    set gn {}
    for {set index 0} {$index <= 600} {incr index} {
        lappend gn [expr {$index * 5e-3 >= 2.25 - 1e-9 ? 1.0 : 0.0}]
    }
    return [dict create vdd 3.0 step 5e-3 gn $gn gp [lrepeat 601 0.0] ron 1.0 open 1e-15 bar 1e-16 channel 1e-14]
}

# Hand figures at fast_hot

# The committed switch at fast_hot with an 80 ps edge (10 to 90 %) on
# both gates and no skew; I0 and Cf as in the hand calculation
set figures [::nicktrim::injection::corner $sizes $tables $fast_hot {80e-12 80e-12 0} 0 $folder]
set hand_current 30.6e-6
set hand_cf 0.90e-12

test injection-hand-1 {dt_sw at fast_hot for an 80 ps edge is the hand 38.8 ps within 10 %} -body {
    within [dict get $figures dt_sw_ps] 38.8 0.10
} -result 1

test injection-hand-2 {S at fast_hot is the hand +2.64 mV within 10 %, sign included} -body {
    set switch [::nicktrim::injection::switch_term $hand_current [expr {[dict get $figures dt_sw_ps] * 1e-12}] $hand_cf]
    within [expr {$switch * 1e3}] 2.64 0.10
} -result 1

test injection-hand-3 {T at fast_hot is the hand -0.0216 mV per fF within 10 %, sign included} -body {
    set wb [expr {2 * acos(-1) * [dict get $figures gbw_mhz] * 1e6}]
    set node [::nicktrim::injection::node_term 1e-15 [dict get $figures k] $hand_current $hand_cf $wb]
    within [expr {$node * 1e3}] -0.0216 0.10
} -result 1

# An edge read as its whole ramp, or a ramp taken as the 10 to 90 % time,
# is off by 1.25 and must miss the 10 %
test injection-hand-4 {an edge taken 1.25 times short or long misses the hand dt_sw} -body {
    set swept [::nicktrim::injection::sweep ihp-sg13g2 $fast_hot [dict get $sizes integrator_network] $folder]
    lmap edge {64e-12 100e-12} {
        within [expr {[::nicktrim::injection::switch_time $swept $edge $edge 0 0.9e-12] * 1e12}] 38.8 0.10
    }
} -result {0 0}

# the bench's 2.275, 1.788 and 1.298 mV at 64, 80 and 96 ps with 60 fF
test injection-hand-5 {the figure at fast_hot with 60 fF follows the edge as the bench did, within 10 %} -body {
    lmap edge {64e-12 80e-12 96e-12} bench {2.275 1.788 1.298} {
        set figure [::nicktrim::injection::corner $sizes $tables $fast_hot [list $edge $edge 0] 60e-15 $folder]
        within [dict get $figure injection_mv] $bench 0.10
    }
} -result {1 1 1}

test injection-hand-6 {the corner's terms are the switch term positive, the others negative, and their sum} -body {
    set sum [expr {[dict get $figures switch_mv] + [dict get $figures node_mv] + [dict get $figures split_mv]}]
    list [expr {[dict get $figures switch_mv] > 0}] [expr {[dict get $figures node_mv] < 0}] \
        [expr {[dict get $figures split_mv] < 0}] [expr {abs($sum - [dict get $figures figure_mv]) < 1e-9}] \
        [expr {abs(abs($sum) - [dict get $figures injection_mv]) < 1e-9}]
} -result {1 1 1 1 1}

test injection-hand-7 {the full-scale input is the reset bench's} -body {
    set channel [open [file join $root benches reset.sp]]
    set text [read $channel]
    close $channel
    regexp -line {^\.param full = (\S+)$} $text -> full
    expr {$full == $::nicktrim::injection::full}
} -result 1

# Switch time against a switch that opens at a known gate voltage

# The NMOS stops at 2.25 V of 3 V, a quarter down its 100 ps ramp, so
# 25 ps before the reference
test injection-time-1 {a switch that opens at a quarter of its ramp gives dt_sw of a quarter ramp} -body {
    set dt [::nicktrim::injection::switch_time [step_sweep] 80e-12 80e-12 0 1e-12]
    expr {abs($dt - 25e-12) < 0.5e-12}
} -result 1

test injection-time-2 {rstb 20 ps after rst puts the NMOS edge 10 ps before the reference, and dt_sw 10 ps up} -body {
    set dt [::nicktrim::injection::switch_time [step_sweep] 80e-12 80e-12 20e-12 1e-12]
    expr {abs($dt - 35e-12) < 0.5e-12}
} -result 1

# At fast_hot the NMOS conducts last, so rst earlier against the
# reference opens the switch earlier
test injection-time-3 {rst 20 ps before rstb raises dt_sw, and 20 ps after lowers it} -body {
    set swept [::nicktrim::injection::sweep ihp-sg13g2 $fast_hot [dict get $sizes integrator_network] $folder]
    set middle [::nicktrim::injection::switch_time $swept 80e-12 80e-12 0 0.9e-12]
    list [expr {[::nicktrim::injection::switch_time $swept 80e-12 80e-12 20e-12 0.9e-12] > $middle}] \
        [expr {[::nicktrim::injection::switch_time $swept 80e-12 80e-12 -20e-12 0.9e-12] < $middle}]
} -result {1 1}

test injection-time-4 {a longer edge on one gate alone raises dt_sw, on either gate} -body {
    set swept [::nicktrim::injection::sweep ihp-sg13g2 $fast_hot [dict get $sizes integrator_network] $folder]
    set middle [::nicktrim::injection::switch_time $swept 80e-12 80e-12 0 0.9e-12]
    list [expr {[::nicktrim::injection::switch_time $swept 96e-12 80e-12 0 0.9e-12] > $middle}] \
        [expr {[::nicktrim::injection::switch_time $swept 80e-12 96e-12 0 0.9e-12] > $middle}]
} -result {1 1}

# Terms

test injection-terms-1 {S is 2 I0 dt / Cf} -body {
    format %.6g [::nicktrim::injection::switch_term 30.6e-6 38.8e-12 0.9e-12]
} -result 0.0026384

test injection-terms-2 {T is -2 Csum k I0 / (Cf^2 wb)} -body {
    format %.6g [::nicktrim::injection::node_term 100e-15 0.85 30e-6 1e-12 3e9]
} -result -0.0017

test injection-terms-3 {the split is -share Cch I0 Ron / Cf, half by default} -body {
    list [format %.6g [::nicktrim::injection::split_term 30e-15 30e-6 500 1e-12]] \
        [format %.6g [::nicktrim::injection::split_term 30e-15 30e-6 500 1e-12 1.0]]
} -result {-0.000225 -0.00045}

test injection-terms-4 {no summing-node capacitance is no T, and just below zero fails} -body {
    list [::nicktrim::injection::node_term 0 0.85 30e-6 1e-12 3e9] \
        [error_of {::nicktrim::injection::node_term -1e-18 0.85 30e-6 1e-12 3e9}]
} -result {-0.0 {injection: the summing-node capacitance must be a number of 0 or more, not '-1e-18'}}

test injection-terms-5 {a zero or garbled input to a term fails} -body {
    list [error_of {::nicktrim::injection::switch_term 30e-6 38e-12 0}] \
        [error_of {::nicktrim::injection::switch_term 30e-6 nan 1e-12}] \
        [error_of {::nicktrim::injection::split_term 30e-15 30e-6 {} 1e-12}]
} -result {{injection: Cf must be a positive number, not '0'} {injection: dt_sw must be a number, not 'nan'} {injection: Ron must be a positive number, not ''}}

# Inputs of the corner figure

test injection-input-1 {edges that are not rst, rstb and skew fail} -body {
    error_of {::nicktrim::injection::corner $sizes $tables $fast_hot {80e-12 80e-12} 0 $folder}
} -result {injection: the edges must be {rst rstb skew}, not '80e-12 80e-12'}

test injection-input-2 {a zero edge, and a skew that is no number, fail} -body {
    list [error_of {::nicktrim::injection::switch_time [step_sweep] 0 80e-12 0 1e-12}] \
        [error_of {::nicktrim::injection::switch_time [step_sweep] 80e-12 80e-12 late 1e-12}]
} -result {{injection: the rst edge must be a positive number, not '0'} {injection: the skew must be a number, not 'late'}}

test injection-input-3 {wiring just below zero fails} -body {
    error_of {::nicktrim::injection::corner $sizes $tables $fast_hot {80e-12 80e-12 0} -1e-18 $folder}
} -result {injection: the wiring must be a capacitance of 0 or more, not '-1e-18'}

test injection-input-4 {a network without its switch fails} -body {
    error_of {::nicktrim::injection::parts [dict remove [dict get $sizes integrator_network] swpa]}
} -result {injection: the network has no swpa}

test injection-input-5 {a sweep file cut short fails} -body {
    set run [file join $folder garbled]
    file mkdir $run
    set channel [open [file join $run sweep.txt] w]
    puts $channel "v-sweep gn1 gp1\n0 1e-3 2e-3\n0.005 1e-3"
    close $channel
    error_of {::nicktrim::injection::read_sweeps $run 3.0 1}
} -match glob -result {injection: '*sweep.txt' holds the line '0.005 1e-3'}

test injection-input-6 {a sweep that stops short of the supply fails} -body {
    set run [file join $folder short]
    file mkdir $run
    set channel [open [file join $run sweep.txt] w]
    puts $channel "v-sweep gn1 gp1\n0 1e-3 2e-3\n0.005 1e-3 2e-3"
    close $channel
    error_of {::nicktrim::injection::read_sweeps $run 3.0 1}
} -match glob -result {injection: '*sweep.txt' does not sweep the gate from 0 to 3.0 V in 5e-3 V steps}

test injection-input-7 {a missing sweep file fails} -body {
    set run [file join $folder missing]
    file mkdir $run
    error_of {::nicktrim::injection::read_sweeps $run 3.0 1}
} -match glob -result {injection: the sweep in * wrote no sweep.txt}

test injection-input-8 {a kit that is not on this machine fails} -body {
    error_of {::nicktrim::injection::sweep nokit $fast_hot [dict get $sizes integrator_network] [file join $folder nokit]}
} -match glob -result {*nokit*}

cleanupTests
