source [file join [file dirname [file normalize [info script]]] common.tcl]

# The ota_ac bench at tt on the schematic, with the operating point of the
# devices that set gain and bandwidth printed after its op line.
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set units [dict get $sizes ota m1a units]
set probes {}
for {set unit 1} {$unit <= $units} {incr unit} {
    foreach quantity {gm gds} {
        lappend probes "@n.xdut.xm1a_$unit.nsg13_hv_pmos\[$quantity\]"
    }
}
lappend probes {@n.xdut.xm3a.nsg13_hv_nmos[gds]} {@n.xdut.xm4a.nsg13_hv_nmos[gds]} {@n.xdut.xm6a.nsg13_hv_pmos[gds]} \
    {@n.xdut.xm7a.nsg13_hv_nmos[gm]} {@n.xdut.xm7a.nsg13_hv_nmos[gds]}

set channel [open [file join $root benches ota_ac.sp]]
set bench [split [read $channel] \n]
close $channel
set body {}
foreach line [lrange $bench 1 end] {
    lappend body $line
    if {[string trim $line] eq "op"} {
        foreach probe $probes { lappend body "print $probe" }
    }
}
set corner {process tt res typ cap typ vdd 3.3 temp 27}
set deck [join [list "* ota_ac at tt with the operating point" \
    [::nicktrim::ngspice::header ihp-sg13g2 $corner] \
    ".include [file join $root cells ota.spice]" {*}$body] \n]
set folder [file join $root build tests ota_hand]
set output [::nicktrim::ngspice::run ihp-sg13g2 $folder $deck]
set values [::nicktrim::ngspice::values $output [list {*}$probes dc_gain_db unity_mhz]]

# hand figures: two common-source stages, and a Miller integrator whose
# second stage drives the integrator's 2.5 kOhm through Cf at high frequency
proc probe {name} { dict get $::values $name }
set gm1 0.0
set gds1 0.0
for {set unit 1} {$unit <= $units} {incr unit} {
    set gm1 [expr {$gm1 + [probe "@n.xdut.xm1a_$unit.nsg13_hv_pmos\[gm\]"]}]
    set gds1 [expr {$gds1 + [probe "@n.xdut.xm1a_$unit.nsg13_hv_pmos\[gds\]"]}]
}
set gds3 [expr {[probe {@n.xdut.xm3a.nsg13_hv_nmos[gds]}] + [probe {@n.xdut.xm4a.nsg13_hv_nmos[gds]}]}]
set gds6 [probe {@n.xdut.xm6a.nsg13_hv_pmos[gds]}]
set gm7 [probe {@n.xdut.xm7a.nsg13_hv_nmos[gm]}]
set gds7 [probe {@n.xdut.xm7a.nsg13_hv_nmos[gds]}]

set sense [dict get $sizes ota rsa]
set rsense [expr {260.0 * [dict get $sense units] * [dict get $sense l] / [dict get $sense w]}]
set plate [dict get $sizes ota cca]
set w [dict get $plate w]
set l [dict get $plate l]
set cc [expr {[dict get $plate units] * (1.5e-15 * $w * $l + 40e-18 * 2 * ($w + $l))}]

set first [expr {$gm1 / ($gds1 + $gds3)}]
set second [expr {$gm7 / ($gds6 + $gds7 + 1.0 / $rsense)}]
set hand_gain_db [expr {20 * log10($first * $second)}]
set loaded [expr {$gm7 * 2.5e3}]
set hand_unity_mhz [expr {$gm1 / (2 * acos(-1) * $cc) * $loaded / (1 + $loaded) / 1e6}]

# a factor of 2 is 6 dB in gain and 100 % or 50 % in frequency
test ota-hand-1 {simulated DC gain within 2 dB of the hand figure} -body {
    set difference [expr {[probe dc_gain_db] - $hand_gain_db}]
    expr {abs($difference) < 2.0 ? "ok" : "simulated [probe dc_gain_db] dB, hand $hand_gain_db dB"}
} -result ok

test ota-hand-2 {simulated unity within 20 % of the hand figure} -body {
    set ratio [expr {[probe unity_mhz] / $hand_unity_mhz}]
    expr {abs($ratio - 1) < 0.2 ? "ok" : "simulated [probe unity_mhz] MHz, hand $hand_unity_mhz MHz"}
} -result ok

puts [format "hand: gain %.1f dB, unity %.0f MHz; simulated %.1f dB, %.0f MHz" \
    $hand_gain_db $hand_unity_mhz [probe dc_gain_db] [probe unity_mhz]]
cleanupTests
