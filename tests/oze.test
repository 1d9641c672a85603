source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff subpath.limits.toml]
set folder [file join $root build tests oze]
file delete -force $folder
file mkdir $folder

proc rounded {values {digits 4}} {
    lmap value $values {format %.${digits}g $value}
}

# Offset model

test oze-model-1 {a load's weight is its gm over the pair's, and the pair's is -1} -body {
    ::nicktrim::predict::offset_weights {pair m1a loads {m3a m4a}} {m1a 4e-4 m3a 1.2e-4 m4a 0.4e-4}
} -result {m1a -1.0 m3a 0.3 m4a 0.1}

# side a of the pair 2 mV slower on average than side b, m3a 1 mV slower
# and m3b 1 mV faster: -2 mV + 0.3 x 2 mV = -1.4 mV
test oze-model-2 {a draw's offset is the weighted difference of the sides' mean shifts, in any order of units} -body {
    set weights {m1a -1.0 m3a 0.3 m4a 0.1}
    set shifts {m1a_1 1e-3 m1a_2 3e-3 m1b_1 0 m1b_2 0 m3a 1e-3 m3b -1e-3 m4a 0 m4b 0}
    set reversed [lreverse $shifts]
    set reversed [dict create {*}[lmap {value name} $reversed {list $name $value}]]
    rounded [list [::nicktrim::predict::draw_offset $weights $shifts] \
        [::nicktrim::predict::draw_offset $weights [dict create {*}[concat {*}$reversed]]]]
} -result {-0.0014 -0.0014}

test oze-model-3 {the same shift on both sides of every group is no offset} -body {
    set shifts {m1a_1 2e-3 m1a_2 2e-3 m1b_1 2e-3 m1b_2 2e-3 m3a 2e-3 m3b 2e-3 m4a 2e-3 m4b 2e-3}
    ::nicktrim::predict::draw_offset {m1a -1.0 m3a 0.3 m4a 0.1} $shifts
} -result 0.0

test oze-model-4 {a side with no shift in the draw fails} -body {
    error_of {::nicktrim::predict::draw_offset {m1a -1.0 m3a 0.3} {m1a_1 0 m1b_1 0 m3a 1e-3}}
} -result {predict: the draw gives no threshold shift of m3b}

test oze-model-5 {a group that is not named for side a fails} -body {
    error_of {::nicktrim::predict::draw_offset {m1 -1.0} {m1 0}}
} -result {predict: offset group 'm1' does not end in a}

test oze-model-6 {the model's devices come from the offset entry of the targets} -body {
    ::nicktrim::predict::offset_devices
} -result {pair m1a loads {m3a m4a}}

test oze-model-7 {targets without an offset entry fail} -body {
    set path [makeFile "kit ihp-sg13g2\ncorner tt\nota {\n    mb0 {reference sg13_hv_nmos l 2.0 current 20e-6 gm_id 6.3 vds 0.9 vsb 0 fingers 2}\n}\n" no_offset.tcl]
    error_of {::nicktrim::predict::offset_devices $path}
} -match glob -result {predict: '*no_offset.tcl' has no offset entry}

# Relation and gain factor

# 1 + 800 / 2500 + 0.9 x 23.5 ns / 2.5 ns = 1.32 + 8.46
test oze-factor-1 {the factor is 1 + Ron/Rin plus k (25 ns - td) / tau_i} -body {
    format %.4f [::nicktrim::predict::oze_factor 800 2500 0.9 2.5e-9]
} -result 9.7800

# A gm into a capacitor has |A(f)| f = gm / (2 pi C) at every frequency
test oze-band-1 {the band GBW of an ideal integrator is gm / (2 pi C)} -body {
    set elements {{v drive in 0 1.0} {vccs out 0 in 0 1e-3} {c out 0 1e-12}}
    format %.4g [expr {[::nicktrim::predict::band_gbw $elements in out] / 1e6}]
} -result 159.2

# With R across the capacitor the pole sits at 1 / (2 pi R C) = 15.9 MHz,
# inside the band, so |A| f falls from 10 to 60 MHz. The mean over eleven
# points spaced in log f is worked here point by point.
test oze-band-2 {the band GBW is the mean of |A(f)| f over the band} -body {
    set elements {{v drive in 0 1.0} {vccs out 0 in 0 1e-3} {c out 0 1e-12} {r out 0 1e4}}
    set sum 0.0
    foreach step {0 1 2 3 4 5 6 7 8 9 10} {
        set f [expr {10e6 * pow(6.0, $step / 10.0)}]
        set x [expr {2 * acos(-1) * $f * 1e4 * 1e-12}]
        set sum [expr {$sum + 10.0 * $f / sqrt(1 + $x * $x)}]
    }
    list [format %.4g [expr {[::nicktrim::predict::band_gbw $elements in out] / 1e6}]] [format %.4g [expr {$sum / 11 / 1e6}]]
} -result {127.4 127.4}

# the window gain of 8.5 over 23.5 ns / 2.5 ns
test oze-k-1 {the measured k is the window gain over (25 ns - td) / tau_i} -body {
    format %.4f [::nicktrim::oze::measured_k {before -0.01 after 0.84} 2.5e-9]
} -result 0.9043

test oze-k-2 {an output that falls for a positive input gives a negative k, which fails its row} -body {
    set k [::nicktrim::oze::measured_k {before 0.01 after -0.84} 2.5e-9]
    dict get [::nicktrim::oze::row gain_factor_k integrator tt 0.9 $k ""] failed
} -result 1

# Statistics

test oze-sigma-1 {the sample sigma divides by n - 1} -body {
    format %.5f [::nicktrim::oze::sigma {1 2 3 4}]
} -result 1.29099

test oze-sigma-2 {a sigma of one value fails} -body {
    error_of {::nicktrim::oze::sigma {1}}
} -result {oze: a sigma needs two values or more, not 1}

# chi-square with 39 degrees of freedom has its 95 % point at 54.572 and
# its 5 % point at 25.695, so the bounds are sqrt(39 / 54.572) = 0.8454
# and sqrt(39 / 25.695) = 1.2320 times the sample sigma
test oze-sigma-3 {the 90 % interval of a sigma from 40 values follows chi-square} -body {
    rounded [::nicktrim::oze::interval 1.0 40]
} -result {0.8454 1.232}

test oze-sigma-4 {correlation of a line is 1, and of a falling line -1} -body {
    list [::nicktrim::oze::correlation {1 2 3} {2 4 6}] [::nicktrim::oze::correlation {1 2 3} {6 4 2}]
} -result {1.0 -1.0}

# the modelled draws must follow the simulated ones in sign
test oze-agree-1 {a model with its sign dropped correlates at -1 and fails} -body {
    error_of {::nicktrim::oze::agreement tt {-1.0 -2.0 -3.0 0.5} {1.0 2.0 3.0 -0.5}}
} -result {oze: at tt the modelled and simulated OZE correlate at -1.000, so the model does not follow the draws}

test oze-agree-2 {a positive correlation passes, with the lists either way round} -body {
    list [::nicktrim::oze::agreement tt {1 2 3 4} {1 3 2 4}] [::nicktrim::oze::agreement tt {1 3 2 4} {1 2 3 4}]
} -result {0.8 0.8}

test oze-agree-3 {no correlation at all fails} -body {
    error_of {::nicktrim::oze::agreement fast {1 -1 1 -1} {1 1 -1 -1}}
} -result {oze: at fast the modelled and simulated OZE correlate at 0.000, so the model does not follow the draws}

# Rows

test oze-row-1 {a sigma ratio 0.01 % past 20 % fails and 0.01 % inside passes, either way} -body {
    lmap predicted {1.2001 1.1999 0.8001 0.7999} {
        dict get [::nicktrim::oze::row oze_sigma_mv integrator tt $predicted 1.0 ""] failed
    }
} -result {1 0 0 1}

test oze-row-2 {a prediction file without tau_i_ns fails} -body {
    error_of {::nicktrim::oze::predicted {{gain_factor_k integrator} 0.9} slow tau_i_ns integrator}
} -result {oze: the prediction of slow gives no tau_i_ns}

# Reading

test oze-read-1 {the window run's figures are read} -body {
    ::nicktrim::oze::read_window "before = -0.01\nafter = 0.84\n" run
} -result {before -0.01 after 0.84}

test oze-read-2 {a window run without its reading after the opening, or with nan, fails} -body {
    list [error_of {::nicktrim::oze::read_window "before = -0.01\n" run}] \
        [error_of {::nicktrim::oze::read_window "before = -0.01\nafter = nan\n" run}]
} -result {{oze: the window run in run: no value printed for 'after'} {oze: the window run in run: 'after' is printed as 'nan'}}

# two draws of two units in the form the deck echoes them
proc draw_output {restp {oze1 "oze_1 = 0.002"} {shift "m1a_1 = 1e-3"}} {
    return [join [list "restp_0 = 0.001" "restn_0 = -0.001" "m1a_0 = 2e-3" "m1b_0 = -1e-3" "oze_0 = -0.012" \
        "restp_1 = $restp" "restn_1 = 0.0" $shift "m1b_1 = 0" $oze1] \n]
}

test oze-read-3 {each draw gives its rest, shifts and output zero error} -body {
    ::nicktrim::oze::read_draws [draw_output 0.0] run 1729 2 {m1a m1b}
} -result {{rest {0.001 -0.001} shifts {m1a 2e-3 m1b -1e-3} oze -0.012} {rest {0.0 0.0} shifts {m1a 1e-3 m1b 0} oze 0.002}}

test oze-read-4 {a draw resting 49.9 mV from vcm is read, and 50.1 mV either way fails} -body {
    list [llength [::nicktrim::oze::read_draws [draw_output 0.0499] run 1729 2 {m1a m1b}]] \
        [error_of {::nicktrim::oze::read_draws [draw_output 0.0501] run 1729 2 {m1a m1b}}] \
        [error_of {::nicktrim::oze::read_draws [draw_output -0.0501] run 1729 2 {m1a m1b}}]
} -result {2 {oze: draw 1 of seed 1729 rests with outp 50.1 mV and outn 0.0 mV from vcm with the reset closed} {oze: draw 1 of seed 1729 rests with outp -50.1 mV and outn 0.0 mV from vcm with the reset closed}}

test oze-read-5 {a draw without its output zero error fails} -body {
    error_of {::nicktrim::oze::read_draws [draw_output 0.0 ""] run 1729 2 {m1a m1b}}
} -result {oze: draw 1 of seed 1729 in run: no value printed for 'oze_1'}

test oze-read-6 {a draw without a unit's shift, or with a word for it, fails} -body {
    list [error_of {::nicktrim::oze::read_draws [draw_output 0.0 "oze_1 = 0.002" ""] run 1729 2 {m1a m1b}}] \
        [error_of {::nicktrim::oze::read_draws [draw_output 0.0 "oze_1 = 0.002" "m1a_1 = high"] run 1729 2 {m1a m1b}}]
} -result {{oze: draw 1 of seed 1729 in run: no value printed for 'm1a_1'} {oze: draw 1 of seed 1729 in run: 'm1a_1' is printed as 'high'}}

test oze-read-7 {a run cut short of its draws fails} -body {
    error_of {::nicktrim::oze::read_draws [draw_output 0.0] run 1729 3 {m1a m1b}}
} -result {oze: draw 2 of seed 1729 in run: no value printed for 'restp_2'}

# Whole runs at tt, on one seed of ten draws

set predictions [file join $root build predict]

# failed count and the lines of rows and failures, with the suite's folder
# written FOLDER
proc checked {name predictions args} {
    set saved [list $::nicktrim::oze::seeds $::nicktrim::oze::resting]
    set ::nicktrim::oze::seeds {1729}
    foreach {variable value} $args {
        set ::nicktrim::oze::$variable $value
    }
    set ::printed {}
    try {
        set failed [::nicktrim::oze::run $::root $::limits {tt} [file join $::root cells] $predictions \
            [file join $::folder $name] 2 {lappend ::printed}]
    } finally {
        lassign $saved ::nicktrim::oze::seeds ::nicktrim::oze::resting
    }
    set lines [lmap line [lrange $::printed 1 end] {string map [list $::folder FOLDER] $line}]
    return [list $failed $lines]
}

test oze-run-1 {the committed cells at tt give a k and an OZE row within 20 %} -setup {
    exec tclsh [file join $root bin nicktrim] predict --corner tt --out [file join $folder right] 2>@1
} -body {
    lassign [checked right [file join $folder right]] failed lines
    list $failed [llength [lsearch -all -regexp $lines {^\s+gain_factor_k\s+integrator\s+tt\s}]] \
        [llength [lsearch -all -regexp $lines {^\s+oze_sigma_mv\s+integrator\s+tt\s.*10 draws}]] [lindex $lines end]
} -result {0 1 1 {oze: 2 rows, 0 failed}}

test oze-run-2 {a prediction with twice the factor fails the OZE row alone} -setup {
    set doubled [file join $folder doubled]
    file mkdir $doubled
    set channel [open [file join $folder right tt.csv]]
    set text [read $channel]
    close $channel
    regexp -line {^oze_factor,integrator,(\S+)$} $text -> factor
    set channel [open [file join $doubled tt.csv] w]
    puts -nonewline $channel [regsub -line {^oze_factor,integrator,\S+$} $text "oze_factor,integrator,[expr {2 * $factor}]"]
    close $channel
} -body {
    lassign [checked doubled $doubled] failed lines
    list $failed [lsearch -all -inline -regexp $lines {^FAIL}]
} -match glob -result {1 {{FAIL oze_sigma_mv *}}}

test oze-run-3 {draws that rest away from vcm fail, and run no window} -body {
    lassign [checked resting [file join $folder right] resting 1e-6] failed lines
    list $failed [lsearch -all -inline -regexp $lines {^FAIL}] [lindex $lines end]
} -match glob -result {1 {{FAIL oze: draw 0 of seed 1729 rests with outp * mV and outn * mV from vcm with the reset closed}} {oze: 2 rows, 1 failed}}

test oze-run-4 {a corner without its prediction file fails before any run} -body {
    lassign [checked missing [file join $folder nowhere]] failed lines
    list $failed $lines [file exists [file join $folder missing]]
} -match glob -result {1 {{FAIL verify: no prediction file '*nowhere/tt.csv' (run nicktrim predict)} {oze: 1 rows, 1 failed}} 0}

cleanupTests
