#!/usr/bin/env tclsh
# The DAC's figures over the samples of a sign-off run, by corner: the
# ranges of its DNL, INL and half-LSB step, and the step to +32's mean
# and sigma for the ladder model to be held against

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require nicktrim

# the run folders of the dac bench, signoff's by default
set runs [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff subpath spec dac]}]

foreach corner {tt slow fast} {
    set folders [glob -nocomplain -directory $runs ${corner}_sample_*]
    if {[llength $folders] < 2} {
        puts stderr "dac_steps: fewer than two samples at $corner in $runs"
        exit 1
    }
    set steps {}
    set worst {}
    set values {}
    foreach folder $folders {
        set measured [::nicktrim::dac::read [file join $folder dac.txt]]
        set lsb [expr {[dict get $measured ref] / 64.0}]
        lappend steps [expr {([dict get $measured p32] - [dict get $measured p31]) / $lsb - 1}]
        set figures [::nicktrim::dac::figures $measured]
        dict incr worst [dict get $figures dnl_code]
        dict for {name value} [dict remove $figures dnl_code lsb_mv] {
            dict lappend values $name $value
        }
    }
    dict for {name list} $values {
        puts [format "%s: %s from %.4g to %.4g" $corner $name [::tcl::mathfunc::min {*}$list] [::tcl::mathfunc::max {*}$list]]
    }
    set count [llength $steps]
    set mean [expr {[::tcl::mathop::+ {*}$steps] / $count}]
    set sum 0.0
    foreach step $steps {
        set sum [expr {$sum + ($step - $mean) ** 2}]
    }
    puts [format "%s: %d samples, step to +32 mean %.4f LSB, sigma %.4f LSB; worst step at code (count): %s" \
        $corner $count $mean [expr {sqrt($sum / ($count - 1))}] [lsort -stride 2 -integer $worst]]
}
