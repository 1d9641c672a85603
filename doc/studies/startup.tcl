#!/usr/bin/env tclsh
# Start-up bench at every crossing of process, supply, temperature and passives

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require nicktrim

proc usage {} {
    puts stderr "usage: tclsh doc/studies/startup.tcl ?--ota NETLIST? ?--workers N?"
    exit 2
}

if {[llength $argv] % 2} usage
set ota [file join $root cells ota.spice]
set workers ""
foreach {name value} $argv {
    switch -- $name {
        --ota { set ota [file normalize $value] }
        --workers { set workers $value }
        default usage
    }
}
if {![file readable $ota]} {
    puts stderr "startup study: cannot read '$ota'"
    exit 1
}

set kit [::nicktrim::limits::kit [file join $root signoff subpath.limits.toml]]
set build [file join $root build studies startup]
set processes {tt ss ff sf fs}
set supplies {3.0 3.6}
set temperatures {-40 85}
set passives {wcs bcs}

# the bench deck as signoff lays it out, with the OTA from $ota
set bench [file join $root benches startup.sp]
set includes [list ".include $ota" \
    ".include [file join $root cells integrator_network.spice]" \
    ".include [file join $root cells reset_driver.spice]" ".include [file join $root cells integrator.spice]"]

set jobs {}
set combinations {}
foreach process $processes {
    foreach vdd $supplies {
        foreach temp $temperatures {
            foreach passive $passives {
                set name ${process}_${vdd}V_${temp}C_$passive
                set corner [dict create process $process vdd $vdd temp $temp res $passive cap $passive]
                set deck [::nicktrim::ngspice::bench_deck $kit $bench $corner $includes]
                set folder [file join $build $name]
                file delete -force $folder
                lappend jobs [list $folder $deck]
                dict set combinations $folder [list $process $vdd $temp $passive]
            }
        }
    }
}

# one thread a run, as many runs at a time as there are cores
set results {}
proc finished {folder output} {
    dict set ::results $folder [::nicktrim::startup::run_figures $folder]
}

set start [clock milliseconds]
if {[catch {
    if {$workers eq ""} {
        set workers [::nicktrim::ngspice::cores]
    }
    ::nicktrim::ngspice::run_all $kit $jobs $workers finished
} message]} {
    puts stderr "startup study: $message"
    exit 1
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# table in the order of the loops above
puts "OTA netlist: [string map [list $root/ {}] $ota]"
puts ""
puts "| process | vdd (V) | temp (C) | passives | op outp (V) | op outn (V) | op supply (uA) | ramp outp (V) | ramp outn (V) | ramp supply (uA) | ok |"
puts "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
set stuck {}
foreach {folder combination} $combinations {
    set figures [dict get $results $folder]
    set cells $combination
    foreach name {op_outp_v op_outn_v} {
        lappend cells [format %.3f [dict get $figures $name]]
    }
    lappend cells [format %.0f [dict get $figures op_supply_ua]]
    foreach name {ramp_outp_v ramp_outn_v} {
        lappend cells [format %.3f [dict get $figures $name]]
    }
    lappend cells [format %.0f [dict get $figures ramp_supply_ua]] [dict get $figures ok]
    puts "| [join $cells { | }] |"
    if {![dict get $figures ok]} {
        lappend stuck [join $combination {, }]
    }
}
puts ""
puts "[llength $stuck] of [dict size $combinations] combinations read 0[expr {[llength $stuck] ? ":" : "."}]"
foreach combination $stuck {
    puts "    $combination"
}
puts [format "%d runs on %d workers in %.1f s" [llength $jobs] $workers $seconds]
