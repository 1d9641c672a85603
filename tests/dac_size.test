source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests dac_size]
file delete -force $folder
file mkdir $folder

proc write_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc approx {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# targets
set section {
    ladder {unit 10e3 widths {0.5 1.0 2.0} aim 0.25 sigmas 4}
    switch {share 0.005 margin 1.25 nmos_l 0.45 pmos_l 0.40 finger 10.0}
    cross  {ron 500 nmos_l 0.45 pmos_l 0.40 ratio 2.0 finger 5.0}
    driver {nmos_w 2.0 pmos_w 4.0 l 0.45}
    output {capacitance 50e-15 time 37.5e-9 share 0.5 within 0.1}
}

proc targets_with {group key value} {
    set changed $::section
    dict set changed $group $key $value
    return [dict create kit ihp-sg13g2 corner tt dac $changed]
}

test dac-targets-1 {the committed targets' section is read whole} -body {
    set targets [::nicktrim::size::read_targets [file join $root design targets.tcl]]
    dict keys [::nicktrim::dac::targets $targets]
} -result {ladder switch cross driver output}

test dac-targets-2 {targets without a dac section fail} -body {
    error_of {::nicktrim::dac::targets {kit ihp-sg13g2 corner tt}}
} -result {dac: the targets have no dac section}

test dac-targets-3 {an unknown group, a missing group and a garbled group fail} -body {
    list [error_of {::nicktrim::dac::targets [dict create dac [dict merge $section {extra {a 1}}]]}] \
        [error_of {::nicktrim::dac::targets [dict create dac [dict remove $section output]]}] \
        [error_of {::nicktrim::dac::targets [dict create dac [dict replace $section cross {ron 500 nmos_l}]]}] \
        [error_of {::nicktrim::dac::targets [dict create dac {ladder}]}]
} -result {{dac: the targets' dac section has an unknown group 'extra'} {dac: the targets' dac section has no output group} {dac: cross is not a list of keys and values} {dac: the targets' dac section is not a list of groups}}

test dac-targets-4 {an unknown key and a missing key fail} -body {
    list [error_of {::nicktrim::dac::targets [targets_with switch width 2.0]}] \
        [error_of {::nicktrim::dac::targets [dict create dac [dict replace $section driver {nmos_w 2.0 l 0.45}]]}]
} -result {{dac: switch takes no 'width'} {dac: driver: missing 'pmos_w'}}

test dac-targets-5 {a word, nan, zero, a negative number, two numbers and no width fail} -body {
    list [error_of {::nicktrim::dac::targets [targets_with ladder unit ten]}] \
        [error_of {::nicktrim::dac::targets [targets_with ladder aim nan]}] \
        [error_of {::nicktrim::dac::targets [targets_with output capacitance 0]}] \
        [error_of {::nicktrim::dac::targets [targets_with cross ron -500]}] \
        [error_of {::nicktrim::dac::targets [targets_with driver l {0.45 0.5}]}] \
        [error_of {::nicktrim::dac::targets [targets_with ladder widths {}]}] \
        [error_of {::nicktrim::dac::targets [targets_with ladder widths {1.0 wide}]}]
} -result {{dac: ladder: 'unit' must be a positive number, not 'ten'} {dac: ladder: 'aim' must be a positive number, not 'nan'} {dac: output: 'capacitance' must be a positive number, not '0'} {dac: cross: 'ron' must be a positive number, not '-500'} {dac: driver: 'l' must be a positive number, not '0.45 0.5'} {dac: ladder: 'widths' gives no width} {dac: ladder: 'widths' must be a positive number, not 'wide'}}

test dac-targets-6 {a share just under 1 is read and 1 fails, for the switches and the settling} -body {
    list [dict get [::nicktrim::dac::targets [targets_with switch share 0.999]] switch share] \
        [error_of {::nicktrim::dac::targets [targets_with switch share 1.0]}] \
        [error_of {::nicktrim::dac::targets [targets_with output share 1]}]
} -result {0.999 {dac: switch: 'share' must be below 1, not '1.0'} {dac: output: 'share' must be below 1, not '1'}}

test dac-targets-7 {a margin of 1 is read and 0.99 fails} -body {
    list [dict get [::nicktrim::dac::targets [targets_with switch margin 1]] switch margin] \
        [error_of {::nicktrim::dac::targets [targets_with switch margin 0.99]}]
} -result {1 {dac: switch: 'margin' must be 1 or more, not '0.99'}}

test dac-targets-8 {the OTA's targets reader leaves the dac section to the DAC} -body {
    dict exists [::nicktrim::size::read_targets [file join $root design targets.tcl]] dac ladder
} -result 1

# the kit's rppd mismatch
test dac-mismatch-1 {the kit gives rppd 1.5 % um on its sheet and 0.01 um^1.5 on w and l, not rsil's 1.2 % um} -body {
    ::nicktrim::dac::rppd_mismatch [::nicktrim::dac::mismatch_file ihp-sg13g2]
} -result {rsh 1.5 w 0.01 l 0.01}

proc model_file {name body} {
    write_file $name ".subckt rsil 1 2 bn\n+smm_rsh=1.2\n.ends rsil\n\n.subckt rppd 1 2 bn\n.model res_rppd r3_cmc\n$body.ends rppd\n"
}

test dac-mismatch-2 {a file without the model, without rppd or without a key fails} -body {
    list [error_of {::nicktrim::dac::rppd_mismatch [file join $folder no_such.lib]}] \
        [error_of {::nicktrim::dac::rppd_mismatch [write_file rsil_only.lib ".subckt rsil 1 2 bn\n+smm_rsh=1.2\n.ends rsil\n"]}] \
        [error_of {::nicktrim::dac::rppd_mismatch [model_file no_w.lib "+smm_rsh=1.5\n+smm_l=0.01\n"]}]
} -match glob -result {{dac: cannot read the kit's resistor mismatch '*no_such.lib'} {dac: '*rsil_only.lib' has no rppd subcircuit} {dac: '*no_w.lib' gives rppd no smm_w}}

test dac-mismatch-3 {a key given twice, in either order, fails} -body {
    list [error_of {::nicktrim::dac::rppd_mismatch [model_file twice.lib "+smm_rsh=1.5\n+smm_w=0.01\n+smm_l=0.01\n+smm_rsh=1.6\n"]}] \
        [error_of {::nicktrim::dac::rppd_mismatch [model_file twice_other.lib "+smm_rsh=1.6\n+smm_w=0.01\n+smm_l=0.01\n+smm_rsh=1.5\n"]}]
} -match glob -result {{dac: '*twice.lib' gives rppd smm_rsh more than once: 1.5, 1.6} {dac: '*twice_other.lib' gives rppd smm_rsh more than once: 1.6, 1.5}}

test dac-mismatch-4 {nan, zero and a word fail} -body {
    lmap value {nan 0 high} {
        error_of {::nicktrim::dac::rppd_mismatch [model_file bad_$value.lib "+smm_rsh=1.5\n+smm_w=$value\n+smm_l=0.01\n"]}
    }
} -match glob -result {{dac: * gives rppd smm_w as 'nan', not a positive number} {dac: * gives rppd smm_w as '0', not a positive number} {dac: * gives rppd smm_w as 'high', not a positive number}}

test dac-mismatch-5 {a kit without PDK_ROOT cannot be found} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set result [error_of {::nicktrim::dac::mismatch_file nokit}]
    set ::env(PDK_ROOT) $saved
    set result
} -result {dac: PDK_ROOT is not set, so kit 'nokit' cannot be found}

# a bar's sigma
test dac-sigma-1 {a bar 2 um by 77.1 um has 0.1339 % by hand, and 0.9 of it when its body is 0.9 of the bar} -body {
    set mismatch {rsh 1.5 w 0.01 l 0.01}
    list [approx [::nicktrim::dac::bar_sigma $mismatch 2.0 77.1 1.0] 0.0013385848676] \
        [approx [::nicktrim::dac::bar_sigma $mismatch 2.0 77.1 0.9] 0.0012047263809]
} -result {1 1}

test dac-sigma-2 {a wider bar of the same squares varies less} -body {
    set mismatch {rsh 1.5 w 0.01 l 0.01}
    expr {[::nicktrim::dac::bar_sigma $mismatch 1.0 38.55 1.0] > [::nicktrim::dac::bar_sigma $mismatch 2.0 77.1 1.0]}
} -result 1

test dac-sigma-3 {a zero width, a negative length and a word for the share fail} -body {
    set mismatch {rsh 1.5 w 0.01 l 0.01}
    list [error_of {::nicktrim::dac::bar_sigma $mismatch 0 77.1 1.0}] [error_of {::nicktrim::dac::bar_sigma $mismatch 2 -1 1.0}] \
        [error_of {::nicktrim::dac::bar_sigma $mismatch 2 77.1 most}]
} -result {{dac: bar sigma: w must be a positive number, not '0'} {dac: bar sigma: l must be a positive number, not '-1'} {dac: bar sigma: share must be a positive number, not 'most'}}

# the ladder model
set ideal [lrepeat 22 10e3]

test dac-model-1 {an ideal ladder gives code / 64 of the reference at every code, and half an LSB from leg 0} -body {
    set misses 0
    for {set code 0} {$code < 64} {incr code} {
        if {![approx [::nicktrim::dac::level $ideal 0 0 $code] [expr {$code / 64.0}] 1e-12] && $code > 0} {
            incr misses
        }
    }
    list $misses [approx [::nicktrim::dac::level $ideal 0 0 0 1] [expr {1 / 128.0}] 1e-12] \
        [approx [::nicktrim::dac::level $ideal 0 0 63 1] [expr {63.5 / 64}] 1e-12]
} -result {0 1 1}

test dac-model-2 {the MSB leg 2 % high gives -0.6238 LSB at the step to 32 and +0.0099 at the others, by hand} -body {
    set bars $ideal
    lset bars 12 10.2e3
    lset bars 13 10.2e3
    set steps [::nicktrim::dac::model_dnl $bars 0 0]
    list [approx [lindex $steps 31] -0.623762376238 1e-9] [approx [lindex $steps 0] 0.00990099009901 1e-9] \
        [approx [lindex $steps 40] 0.00990099009901 1e-9]
} -result {1 1 1}

test dac-model-3 {one bar of the MSB leg moves the step to 32 by -15.75 LSB per unit of change, by hand} -body {
    set bars $ideal
    lset bars 12 [expr {10e3 * (1 + 1e-7)}]
    set steps [::nicktrim::dac::model_dnl $bars 0 0]
    approx [expr {[lindex $steps 31] / 1e-7}] -15.75 1e-4
} -result 1

test dac-model-4 {a ladder of 21 bars and a singular system fail} -body {
    list [error_of {::nicktrim::dac::level [lrepeat 21 10e3] 0 0 1}] \
        [error_of {::nicktrim::dac::solve {{0 0} {0 0}} {1 1}}]
} -result {{dac: the ladder model takes 22 bars, not 21} {dac: the ladder model is singular}}

test dac-model-5 {equal switches add no DNL when the bars are ideal and Ron is none, and a shortfall at 32 when it is not} -body {
    set clean [::nicktrim::dac::sensitivity 10e3 0 0]
    set switched [::nicktrim::dac::sensitivity 10e3 80 80]
    list [expr {max(abs([::tcl::mathfunc::min {*}[dict get $clean steps]]), abs([::tcl::mathfunc::max {*}[dict get $clean steps]])) < 1e-9}] \
        [expr {[lindex [dict get $switched steps] 31] < -0.05}]
} -result {1 1}

# the DNL judged from the model
test dac-judge-1 {the worst step adds sigmas times its sigma to its DNL, in both orders} -body {
    set first [::nicktrim::dac::judge {steps {0.1 -0.2} spreads {1.0 0.5}} 0.1 4]
    set second [::nicktrim::dac::judge {steps {-0.2 0.1} spreads {0.5 1.0}} 0.1 4]
    list [dict map {name value} $first {format %.4g $value}] [dict map {name value} $second {format %.4g $value}]
} -result {{worst 0.5 code 1 sigma 0.1 sigma_code 1 systematic -0.2} {worst 0.5 code 2 sigma 0.1 sigma_code 2 systematic -0.2}}

test dac-judge-2 {a tie keeps the lower code} -body {
    dict map {name value} [::nicktrim::dac::judge {steps {0.25 -0.25} spreads {1.0 1.0}} 0.125 2] {format %.4g $value}
} -result {worst 0.5 code 1 sigma 0.125 sigma_code 1 systematic 0.25}

# the bar width
proc corner_found {r ron} {
    return [dict create bars [list [list $r 1e-14] [list $r 1e-14]] ron_n $ron ron_p $ron]
}

set candidates {1.00 {l 38.65 share 0.99} 2.00 {l 77.10 share 0.99}}
set mismatch {rsh 1.5 w 0.01 l 0.01}
set measured [dict create tt [corner_found 10e3 40] slow [corner_found 11e3 70]]

test dac-width-1 {an aim just above the 2 um bar's worst step takes it, and just below fails naming it} -body {
    set sigma [::nicktrim::dac::bar_sigma $mismatch 2.00 77.10 0.99]
    set worst [dict get [::nicktrim::dac::judge [::nicktrim::dac::sensitivity 11e3 70 70] $sigma 4] worst]
    list [dict get [::nicktrim::dac::narrowest $candidates $measured $mismatch 4 [expr {$worst * 1.00001}]] w] \
        [error_of {::nicktrim::dac::narrowest $candidates $measured $mismatch 4 [expr {$worst * 0.99999}]}] \
        [format %.3f $worst]
} -match glob -result {2.00 {dac: no bar width of 1.00 2.00 holds the DNL aim of * LSB (the widest gives 0.210 LSB)} 0.210}

test dac-width-2 {the narrowest width that holds is taken, whatever the order of the widths} -body {
    set reversed {2.00 {l 77.10 share 0.99} 1.00 {l 38.65 share 0.99}}
    list [dict get [::nicktrim::dac::narrowest $candidates $measured $mismatch 4 0.5] w] \
        [dict get [::nicktrim::dac::narrowest $reversed $measured $mismatch 4 0.5] w]
} -result {1.00 1.00}

test dac-width-3 {the worst corner decides, whichever comes first} -body {
    set other [dict create slow [corner_found 11e3 70] tt [corner_found 10e3 40]]
    list [dict get [::nicktrim::dac::narrowest $candidates $measured $mismatch 4 0.5] corner] \
        [dict get [::nicktrim::dac::narrowest $candidates $other $mismatch 4 0.5] corner]
} -result {slow slow}

# switch shares
test dac-switch-1 {Ron of 89.99 Ohm against 2R of 18 kOhm holds 0.5 %, and 90.01 Ohm fails, for either switch} -body {
    set found [dict create bars {{10000 1e-14} {9000 1e-14}} ron_n 89.99 ron_p 89.99]
    list [dict map {key value} [::nicktrim::dac::switch_shares tt $found 0.005] {format %.6f $value}] \
        [error_of {::nicktrim::dac::switch_shares tt [dict replace $found ron_n 90.01] 0.005}] \
        [error_of {::nicktrim::dac::switch_shares tt [dict replace $found ron_p 90.01] 0.005}]
} -result {{ron_n 0.004999 ron_p 0.004999} {dac: the bit switch's ron_n is 0.5001 % of 2R at tt, above 0.5 %} {dac: the bit switch's ron_p is 0.5001 % of 2R at tt, above 0.5 %}}

test dac-switch-2 {the shortest bar sets 2R, in either order} -body {
    set found [dict create bars {{9000 1e-14} {10000 1e-14}} ron_n 90.01 ron_p 80]
    error_of {::nicktrim::dac::switch_shares slow $found 0.005}
} -result {dac: the bit switch's ron_n is 0.5001 % of 2R at slow, above 0.5 %}

# settling
test dac-settle-1 {without bar capacitance and with switches near none, thp settles as (R + Ron) C by hand} -body {
    set times [::nicktrim::dac::settling 10e3 0 1e-3 1e-3 500 50e-15]
    list [approx [dict get $times tau_code] 525e-12 1e-5] [approx [dict get $times tau_sign] 525e-12 1e-5]
} -result {1 1}

test dac-settle-2 {the bars' capacitance slows the code's step, while the sign's swap moves only the plate} -body {
    set bare [::nicktrim::dac::settling 10e3 0 50 50 500 50e-15]
    set loaded [::nicktrim::dac::settling 10e3 20e-15 50 50 500 50e-15]
    list [expr {[dict get $loaded tau_code] > [dict get $bare tau_code]}] \
        [approx [dict get $loaded tau_sign] [dict get $bare tau_sign] 1e-9] \
        [expr {[dict get $loaded tau_code] > [dict get $loaded tau_sign]}]
} -result {1 1 1}

test dac-settle-3 {a settling time just inside the allowed time holds and just past it fails, for either step} -body {
    set allowed 18.75e-9
    set code [expr {$allowed / log(630)}]
    set sign [expr {$allowed / log(1260)}]
    list [format %.4g [::nicktrim::dac::settle_time tt [dict create tau_code [expr {$code * 0.9999}] tau_sign 1e-9] 0.1 $allowed]] \
        [error_of {::nicktrim::dac::settle_time tt [dict create tau_code [expr {$code * 1.0001}] tau_sign 1e-9] 0.1 $allowed}] \
        [error_of {::nicktrim::dac::settle_time slow [dict create tau_code 1e-9 tau_sign [expr {$sign * 1.0001}]] 0.1 $allowed}]
} -result {1.875e-08 {dac: the output settles in 18.75 ns at tt, beyond 18.75 ns} {dac: the output settles in 18.75 ns at slow, beyond 18.75 ns}}

cleanupTests
