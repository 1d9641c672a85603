#!/usr/bin/env tclsh
# Reset injection on the schematic cells against nicktrim's predicted figure, for networks of four and six plates with capacitance added to each summing node

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require nicktrim
source [file join $root doc studies files.tcl]

set configuration [file join $root signoff subpath.toml]
set tables [file join $root build tables]
set build [file join $root build studies injection]
set corners [::nicktrim::limits::corners $configuration]
set extras {0 30e-15 60e-15}

# the bench's ideal pulses: a 100 ps ramp is an 80 ps edge, no skew
set edges {80e-12 80e-12 0}

# The committed sizes, and the same OTA with six plates a half and Rin
# 1.5 um wide, pinned, its switch drawn by nicktrim size for that network
set networks [dict create four [::nicktrim::sizes::read [file join $root design sizes.tcl]]]
set targets [read_text [file join $root design targets.tcl]]
foreach {from to} {{rina {resistor 2.5e3 w 1.0 units 1}} {rina {resistor 1.667e3 w 1.5 units 1}}
        {cfa  {capacitor 1e-12 units 4}} {cfa  {capacitor 1.5e-12 units 6}}} {
    if {[string first $from $targets] < 0} {
        error "design/targets.tcl no longer holds '$from'"
    }
    set targets [string map [list $from $to] $targets]
}
set targets [string map {"plates {plates auto" "plates {plates pinned"} $targets]
write_file [file join $build six targets.tcl] $targets
dict set networks six [::nicktrim::size::run integrator [file join $build six targets.tcl] \
    [file join $root design sizes.tcl] $tables [file join $root signoff subpath.limits.toml] \
    $configuration [file join $build six size]]

# every bench run, two at a time
set jobs {}
dict for {name sizes} $networks {
    foreach extra $extras {
        set folder [file join $build $name $extra]
        set network [::nicktrim::netlist::cell $sizes integrator_network]
        if {$extra != 0} {
            set network [string map [list ".ends integrator_network" \
                "cextrap sump vss $extra\ncextran sumn vss $extra\n.ends integrator_network"] $network]
        }
        set includes {}
        foreach {cell text} [list ota [::nicktrim::netlist::cell $sizes ota] integrator_network $network \
                reset_driver [::nicktrim::netlist::cell $sizes reset_driver] \
                integrator [::nicktrim::netlist::cell $sizes integrator]] {
            write_file [file join $folder $cell.spice] $text
            lappend includes ".include [file join $folder $cell.spice]"
        }
        foreach corner $corners {
            lappend jobs [list [file join $folder [dict get $corner name]] \
                [::nicktrim::ngspice::bench_deck ihp-sg13g2 [file join $root benches reset.sp] $corner $includes]]
        }
    }
}
::nicktrim::ngspice::run_all ihp-sg13g2 $jobs 2 {apply {{folder output} {}}}

puts "| corner | plates | added | bench (mV) | predicted (mV) | difference | S | T | split | dt_sw (ps) |"
puts "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
set worst 0.0
foreach corner $corners {
    set corner_name [dict get $corner name]
    dict for {name sizes} $networks {
        ::nicktrim::injection::prepare ihp-sg13g2 $corners [list [dict get $sizes integrator_network]] [file join $build $name sweeps]
        foreach extra $extras {
            set bench [dict get [::nicktrim::reset::run_figures [file join $build $name $extra $corner_name]] injection_mv]
            set model [::nicktrim::injection::corner $sizes $tables $corner $edges $extra [file join $build $name model]]
            set difference [expr {[dict get $model injection_mv] - $bench}]
            set worst [expr {max($worst, abs($difference))}]
            puts [format "| %s | %d | %.0f fF | %.3f | %.3f | %+.3f | %+.3f | %+.3f | %+.3f | %.1f |" $corner_name \
                [dict get $sizes integrator_network cfa units] [expr {$extra * 1e15}] $bench \
                [dict get $model injection_mv] $difference [dict get $model switch_mv] [dict get $model node_mv] \
                [dict get $model split_mv] [dict get $model dt_sw_ps]]
        }
    }
}
puts [format "largest difference %.3f mV" $worst]
