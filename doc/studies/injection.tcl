#!/usr/bin/env tclsh
# Reset injection against added summing-node capacitance, on the schematic cells, for the sized network and for one with twice Cf and half Rin

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require nicktrim
source [file join $root doc studies files.tcl]

set configuration [file join $root signoff subpath.toml]
set build [file join $root build studies injection]

# the network's netlist with its plates and bars scaled and extra on each
# summing node to vss
proc network {scaled extra} {
    set text [read_text [file join $::root cells integrator_network.spice]]
    if {$scaled} {
        # four more plates a half in parallel, and a second bar in parallel with each Rin
        set more {}
        foreach {name top bottom} {cfa sump outn cfb sumn outp} {
            regexp -line "^X[string toupper $name]_1 $top $bottom cap_cmim (.*)$" $text -> size
            for {set unit 5} {$unit <= 8} {incr unit} {
                lappend more "X[string toupper $name]_$unit $top $bottom cap_cmim $size"
            }
        }
        foreach {name from to} {rina inp sump rinb inn sumn} {
            regexp -line "^X[string toupper $name] $from $to vss rppd (.*)$" $text -> size
            lappend more "X[string toupper $name]_2 $from $to vss rppd $size"
        }
        set text [string map [list ".ends integrator_network" "[join $more \n]\n.ends integrator_network"] $text]
    }
    if {$extra ne "0"} {
        set text [string map [list ".ends integrator_network" "cextrap sump vss $extra\ncextran sumn vss $extra\n.ends integrator_network"] $text]
    }
    return $text
}

foreach corner_name {fast fast_hot slow_bcs} {
    set corner [::nicktrim::limits::corner $configuration $corner_name]
    foreach scaled {0 1} {
        foreach extra {0 30f 60f} {
            set folder [file join $build $corner_name [expr {$scaled ? "doubled" : "sized"}]_$extra]
            write_file [file join $folder integrator_network.spice] [network $scaled $extra]
            set includes [list ".include [file join $root cells ota.spice]" \
                ".include [file join $folder integrator_network.spice]" ".include [file join $root cells reset_driver.spice]" ".include [file join $root cells integrator.spice]"]
            set deck [::nicktrim::ngspice::bench_deck ihp-sg13g2 [file join $root benches reset.sp] $corner $includes]
            ::nicktrim::ngspice::run ihp-sg13g2 [file join $folder run] $deck
            set figures [::nicktrim::reset::run_figures [file join $folder run]]
            puts [format "%-9s %-22s %4s extra: injection %.3f mV, Cf %.3f pF" $corner_name \
                [expr {$scaled ? "twice Cf, half Rin" : "as sized"}] $extra [dict get $figures injection_mv] [dict get $figures cf_pf_4]]
        }
    }
}
