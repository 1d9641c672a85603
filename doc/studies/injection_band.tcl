#!/usr/bin/env tclsh
# Which |A(f)| f sets the summing-node error after the reset opens: the reset bench's ramp over the error, against the OTA in ngspice and in predict's half circuit

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require nicktrim
source [file join $root doc studies files.tcl]

set configuration [file join $root signoff subpath.toml]
set tables [file join $root build tables]
set build [file join $root build studies injection_band]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set cells [lmap cell {ota integrator_network integrator} { string cat ".include " [file join $root cells $cell.spice] }]

# log-spaced mean of |A(f)| f from f0 to f1, from columns of f and |A| f
proc mean_between {frequencies products f0 f1} {
    set sum 0.0
    for {set step 0} {$step < 11} {incr step} {
        set f [expr {$f0 * pow($f1 / $f0, $step / 10.0)}]
        set index [lsearch -real -sorted -increasing -bisect $frequencies $f]
        set sum [expr {$sum + [lindex $products $index]}]
    }
    return [expr {$sum / 11}]
}

proc columns {path} {
    set channel [open $path]
    gets $channel
    set first {}
    set second {}
    while {[gets $channel line] >= 0} {
        lassign [regexp -all -inline {\S+} $line] a b
        lappend first $a
        lappend second $b
    }
    close $channel
    return [list $first $second]
}

puts "| corner | bench ramp / error (MHz) | ngspice 1 to 10 MHz | ngspice 10 to 60 MHz | predict 1 to 10 MHz | predict 10 to 60 MHz |"
puts "| --- | --- | --- | --- | --- | --- |"
foreach corner_name {tt slow fast slow_bcs fast_hot slow_cold} {
    set corner [::nicktrim::limits::corner $configuration $corner_name]

    # The reset bench with the summing nodes and outputs written out. The
    # full-scale window of cycle 4 opens at 201.5 ns; the error is read
    # 0.2 ns before and 3 ns after, and the ramp from 3 ns to 4 ns.
    set deck [::nicktrim::ngspice::bench_deck ihp-sg13g2 [file join $root benches reset.sp] $corner $cells]
    set deck [string map {"wrdata reset.txt vcf iin" "wrdata reset.txt vcf iin\nlet error = (v(xdut.sump) - v(xdut.sumn)) / 2\nlet output = (v(outp) - v(outn)) / 2\nwrdata nodes.txt error output"} $deck]
    set folder [file join $build $corner_name reset]
    ::nicktrim::ngspice::run ihp-sg13g2 $folder $deck
    set channel [open [file join $folder nodes.txt]]
    gets $channel
    set times {}
    set errors {}
    set outputs {}
    while {[gets $channel line] >= 0} {
        lassign [regexp -all -inline {\S+} $line] t error output
        lappend times $t
        lappend errors $error
        lappend outputs $output
    }
    close $channel
    set opening 201.5e-9
    set change [expr {[::nicktrim::reset::value_at $times $errors [expr {$opening + 3e-9}]] - [::nicktrim::reset::value_at $times $errors [expr {$opening - 0.2e-9}]]}]
    set rate [expr {abs([::nicktrim::reset::value_at $times $outputs [expr {$opening + 4e-9}]] - [::nicktrim::reset::value_at $times $outputs [expr {$opening + 3e-9}]]) / 1e-9}]
    set bench [expr {$rate / $change / (2 * acos(-1))}]

    # the OTA alone in the ota_ac bench, |A(f)| f along the sweep
    set deck [::nicktrim::ngspice::bench_deck ihp-sg13g2 [file join $root benches ota_ac.sp] $corner [lrange $cells 0 0]]
    set deck [string map {"ac dec 50 1 10G" "ac dec 50 1 10G\nlet product = abs((v(outp) - v(outn)) / (v(inp) - v(inn))) * frequency\nwrdata product.txt product"} $deck]
    set folder [file join $build $corner_name ota_ac]
    ::nicktrim::ngspice::run ihp-sg13g2 $folder $deck
    lassign [columns [file join $folder product.txt]] frequencies products

    # predict's half circuit with the same load
    set solved [::nicktrim::predict::operating_point $sizes $tables $corner [::nicktrim::netlist::topology ota]]
    set parts [::nicktrim::predict::passives $sizes $corner [file join $build $corner_name passives]]
    set elements [::nicktrim::predict::loaded_ota [dict get $solved devices] $parts 2.5e3 1e-12]
    set circuit [::nicktrim::predict::system $elements]
    set predicted {}
    set low 0
    foreach f [lsort -real -unique [concat $frequencies]] {
        if {$f < 0.9e6 || $f > 70e6} continue
        set values [::nicktrim::predict::response $circuit $f]
        lassign [::nicktrim::predict::cdiv [dict get $values out] [dict get $values in]] real imaginary
        lappend predicted $f [expr {hypot($real, $imaginary) * $f}]
    }
    set predicted_f [dict keys $predicted]
    set predicted_p [dict values $predicted]

    puts [format "| %s | %.0f | %.0f | %.0f | %.0f | %.0f |" $corner_name [expr {$bench / 1e6}] \
        [expr {[mean_between $frequencies $products 1e6 10e6] / 1e6}] [expr {[mean_between $frequencies $products 10e6 60e6] / 1e6}] \
        [expr {[mean_between $predicted_f $predicted_p 1e6 10e6] / 1e6}] [expr {[mean_between $predicted_f $predicted_p 10e6 60e6] / 1e6}]]
}
