source [file join [file dirname [file normalize [info script]]] common.tcl]

# The opening edge of rst at tt from the reset bench, against a hand
# model: the source's current from the tables at the gate voltage that
# its diode sets, less the edge's kick on that bias and the drop across
# the rail switch, discharging the switch gates and the drains on rst
# from 90 % to 10 % of the supply.
set corner [::nicktrim::limits::corner [file join $root signoff subpath.toml] tt]
set folder [file join $root build tests driver_hand]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set tables [file join $root build tables]

set output [::nicktrim::ngspice::run ihp-sg13g2 [file join $folder bench] \
    [bench_deck reset $corner {ota integrator_network reset_driver integrator}]]
set figures [::nicktrim::reset::run_figures [file join $folder bench]]
set printed [expr {[dict get $figures rst_fall_ps] * 1e-12}]

proc width {entry} {
    expr {[dict get $entry wf] * [dict get $entry nf] * [dict get $entry units]}
}
set driver [dict get $sizes reset_driver]
set network [dict get $sizes integrator_network]
set vdd [dict get $corner vdd]
set vcm [expr {$vdd / 2.0}]

# the diode carries the 40 uA of mr, a copy of the OTA's mb0 with twice
# its fingers, and sets nbias; the rail switch is a resistor at full drive
set reference [expr {20e-6 * [dict get $driver mr nf] / [dict get $sizes ota mb0 nf]}]
set diode [::nicktrim::tables::lookup $tables sg13_hv_nmos tt [dict get $driver mnb l] 1.4 0 id_w \
    [expr {$reference / [width [dict get $driver mnb]]}]]
set nbias [dict get $diode vgs]
set switch [::nicktrim::tables::lookup $tables sg13_hv_nmos tt 0.45 0.2 0 vgs $vdd]
set rail [expr {0.2 / ([dict get $switch id_w] * [width [dict get $driver mnw]])}]

# At the opening mnw pulls xn down from near nbias, where mns left it
# when it turned off, and rst falls past mns's drain, so mns's gate
# capacitance takes charge from nbias, which holds cdn, mnb's gate and
# its own. Cgs is taken as two thirds of Cgg and Cgd as a third (as
# predict does), and the drain is counted at the middle of the edge.
proc cgg {device l vgs} {
    dict get [::nicktrim::tables::lookup $::tables $device tt $l 1.8 0 vgs $vgs] cgg_w
}
set mns [dict get $driver mns]
set gate [expr {[cgg sg13_hv_nmos [dict get $mns l] $nbias] * [width $mns]}]
set holding [expr {[cgg sg13_hv_nmos [dict get $driver cdn l] $nbias] * [width [dict get $driver cdn]]
    + [cgg sg13_hv_nmos [dict get $driver mnb l] $nbias] * [width [dict get $driver mnb]] + $gate}]
set guess 1.8e-3
set kick [expr {($gate * 2 / 3 * ($nbias - $guess * $rail) + $gate / 3 * $vdd / 2) / $holding}]
set nbias [expr {$nbias - $kick}]

# drains on rst: the source's and the pull-up's
set drains [expr {[::nicktrim::predict::drain_capacitance [dict get $driver mns] \
        [dict get [::nicktrim::tables::lookup $tables sg13_hv_nmos tt 0.45 1.8 0 vgs $nbias] cdd_w]] \
    + [::nicktrim::predict::drain_capacitance [dict get $driver mpr] \
        [dict get [::nicktrim::tables::lookup $tables sg13_hv_pmos tt 0.4 1.8 0 vgs 0] cdd_w]]}]
set gates [expr {[width [dict get $network swna]] + [width [dict get $network swnb]]}]

# time to move rst down in steps of 50 mV: the switch gates' capacitance
# at their own gate voltage above vcm (the table's off value below it),
# and the source's current at its drain voltage with its source raised
# by the rail switch's drop
set step 0.05
set hand 0.0
set source [width [dict get $driver mns]]
for {set v [expr {0.9 * $vdd}]} {$v > 0.1 * $vdd + 1e-9} {set v [expr {$v - $step}]} {
    set middle [expr {$v - $step / 2}]
    set current 1e-3
    for {set round 0} {$round < 12} {incr round} {
        set raised [expr {$current * $rail}]
        set point [::nicktrim::tables::lookup $tables sg13_hv_nmos tt [dict get $driver mns l] [expr {max(0.2, $middle - $raised)}] 0 \
            vgs [expr {$nbias - $raised}]]
        set current [expr {($current + [dict get $point id_w] * $source) / 2}]
    }
    set gate [::nicktrim::tables::lookup $tables sg13_hv_nmos tt 0.45 0.2 1 vgs [expr {max(0.0, $middle - $vcm)}]]
    set hand [expr {$hand + ([dict get $gate cgg_w] * $gates + $drains) * $step / $current}]
}
puts [format "driver_hand: rst falls in %.1f ps in the bench at tt, %.1f ps by hand (nbias %.3f V after a kick of %.0f mV, rail switch %.0f Ohm, drains %.1f fF)" \
    [expr {$printed * 1e12}] [expr {$hand * 1e12}] $nbias [expr {$kick * 1e3}] $rail [expr {$drains * 1e15}]]

test driver-hand-1 {rst's opening edge at tt is within 10 % of the hand model} -body {
    set ratio [expr {$hand / $printed}]
    expr {abs($ratio - 1) <= 0.1 ? "ok" : "ratio $ratio"}
} -result ok

cleanupTests
