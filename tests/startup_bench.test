source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [file join $root signoff subpath.toml]
set kit ihp-sg13g2
set folder [file join $root build tests startup_bench]
set unrepaired [file join $cases startup ota_unrepaired.spice]

# figures of every run, printed at the end
set figures {}

# The start-up bench at a corner of the configuration, as signoff lays
# it out, with the OTA from cells/ or from another netlist
proc startup_bench {name corner_name {ota ""}} {
    set corner [::nicktrim::limits::corner $::spec $corner_name]
    # the unrepaired OTA held its second state with the network of four
    # plates a half, which it keeps here
    set netlists [expr {$ota eq "" ? {} : [list ota $ota integrator_network [file join [four_plate_cells] integrator_network.spice]]}]
    set deck [bench_deck startup $corner {ota integrator_network reset_driver integrator} $netlists]
    set path [file join $::folder $name]
    file delete -force $path
    ::nicktrim::ngspice::run $::kit $path $deck
    set result [::nicktrim::startup::run_figures $path]
    lappend ::figures [format "%-22s %s" $name [join [lmap {figure value} $result {
        format "%s %.4g" $figure $value
    }] {, }]]
    return $result
}

# The OTA as first sized holds the second state at slow_cold (design
# review R15), so a bench that reads 1 there does not see the state.
test startup-bench-1 {the unrepaired OTA from its case file reads 0 at slow_cold, both runs held near 2.25 V} -body {
    set result [startup_bench unrepaired_slow_cold slow_cold $unrepaired]
    set channel [open [file join $folder unrepaired_slow_cold run.sp]]
    set deck [read $channel]
    close $channel
    list [string match "*.include $unrepaired\n*" $deck] [dict get $result ok] \
        {*}[lmap figure {op_outp_v op_outn_v ramp_outp_v ramp_outn_v} {
            expr {[dict get $result $figure] > 2.0}
        }]
} -result {1 0 1 1 1 1}

test startup-bench-2 {the committed OTA reads 1 at tt} -body {
    dict get [startup_bench committed_tt tt] ok
} -result 1

test startup-bench-3 {the committed OTA reads 1 at slow_cold} -body {
    dict get [startup_bench committed_slow_cold slow_cold] ok
} -result 1

puts [join $figures \n]
cleanupTests
