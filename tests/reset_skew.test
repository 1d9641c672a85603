source [file join [file dirname [file normalize [info script]]] common.tcl]

# The reset bench at fast_hot with ideal gate pulses in place of the
# driver: ramps of 100 ps (80 ps from 10 to 90 %) and rstb a known skew
# behind rst. The skew moves the reference instant by half of itself and
# the end of conduction by the PMOS's share of the pair's conductance, so
# the switch term, and with it the figure, moves by
#   (2 I0 / Cf) (wn - 1/2)
# per second of skew, where wn is the NMOS's share of the conductance at
# vcm. At fast_hot the figure is the summing node's term less the switch
# term, so it falls as rstb lags.
set corner [::nicktrim::limits::corner [file join $root signoff subpath.toml] fast_hot]
set folder [file join $root build tests reset_skew]
# the hand rate's sign belongs to the network of four plates a half
set sizes [::nicktrim::sizes::read [file join $cases injection sizes_four_plates.tcl]]
file mkdir $folder
foreach cell {ota integrator_network} {
    set channel [open [file join $folder $cell.spice] w]
    puts -nonewline $channel [::nicktrim::netlist::cell $sizes $cell]
    close $channel
}
set ramp 1e-10
set skews {-20e-12 0 20e-12}

# the bench with the integrator's OTA and network, and ideal gate pulses
proc skewed_deck {skew} {
    set channel [open [file join $::root benches reset.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set deck {}
    foreach line $lines {
        if {[string match "vreset *" $line]} {
            lappend deck "vrst rst 0 pulse({vdd} 0 {td} $::ramp $::ramp {window - $::ramp} {2 * window})" \
                "vrstb rstb 0 pulse(0 {vdd} {td + $skew} $::ramp $::ramp {window - $::ramp - $skew} {2 * window})"
        } elseif {[string match "xdut *" $line]} {
            lappend deck ".subckt gated vdd vss ibias vcm inp inn outp outn rstin rstbin" \
                "vrstin rstin rst 0" "vrstbin rstbin rstb 0" \
                "xota vdd vss ibias vcm sump sumn outp outn outp outn ota" \
                "xnetwork vdd vss inp inn sump sumn outp outn rst rstb integrator_network" ".ends gated" \
                "xdut vdd vss ibias vcm inp inn outp outn rst rstb gated"
        } else {
            lappend deck $line
        }
    }
    set includes [lmap cell {ota integrator_network} {string cat ".include " [file join $::folder $cell.spice]}]
    return [join [list [lindex $deck 0] [::nicktrim::ngspice::header ihp-sg13g2 $::corner] {*}$includes \
        {*}[lrange $deck 1 end]] \n]
}

set jobs {}
foreach skew $skews {
    lappend jobs [list [file join $folder skew_$skew] [skewed_deck $skew]]
}
::nicktrim::ngspice::run_all ihp-sg13g2 $jobs 2 {apply {{path output} {}}}
set figures {}
foreach skew $skews {
    dict set figures $skew [::nicktrim::reset::run_figures [file join $folder skew_$skew]]
}

# Rin, and each switch's conductance at vcm with its gate fully on
set network [dict get $sizes integrator_network]
proc mos_line {name drain gate source bulk entry} {
    format "x%s %s %s %s %s %s w=%gu l=%gu ng=%d" $name $drain $gate $source $bulk [dict get $entry device] \
        [expr {[dict get $entry wf] * [dict get $entry nf]}] [dict get $entry l] [dict get $entry nf]
}
set deck [join [list "* reset_skew: switch conductances and Rin" [::nicktrim::ngspice::header ihp-sg13g2 $corner] \
    "vdd vdd 0 {vdd}" "vs s 0 {vdd/2}" "vn an 0 {vdd/2 + 1m}" "vp ap 0 {vdd/2 + 1m}" "vr r 0 1" \
    [mos_line n an vdd s 0 [dict get $network swna]] [mos_line p ap 0 s vdd [dict get $network swpa]] \
    "xr r 0 0 rppd w=[dict get $network rina w]u l=[dict get $network rina l]u" \
    ".control" "op" "let gn = -i(vn) / 1m" "let gp = -i(vp) / 1m" "let rin = -1 / i(vr)" "print gn gp rin" ".endc" ".end"] \n]
set parts [::nicktrim::ngspice::values [::nicktrim::ngspice::run ihp-sg13g2 [file join $folder parts] $deck] {gn gp rin}]
set share [expr {[dict get $parts gn] / ([dict get $parts gn] + [dict get $parts gp])}]

# the full-scale input is 0.13 V differential, half of it across each Rin
set current [expr {0.065 / [dict get $parts rin]}]
set cf [expr {[dict get $figures 0 cf_pf_4] * 1e-12}]
set hand [expr {2 * $current / $cf * ($share - 0.5)}]
set low [dict get $figures -20e-12 injection_mv]
set high [dict get $figures 20e-12 injection_mv]
set measured [expr {($low - $high) * 1e-3 / 40e-12}]
puts [format "reset_skew: at fast_hot the figure is %.3f, %.3f and %.3f mV at skews of -20, 0 and +20 ps, %.4f mV/ps; by hand %.4f mV/ps (NMOS share %.3f, I0 %.1f uA, Cf %.3f pF, reference rate %.4f mV/ps)" \
    $low [dict get $figures 0 injection_mv] $high [expr {$measured * 1e-9}] [expr {$hand * 1e-9}] $share \
    [expr {$current * 1e6}] [expr {$cf * 1e12}] [expr {2 * $current / $cf * 1e-9}]]

test reset-skew-1 {with simultaneous pulses the reference instant is the mid-ramp instant used before the driver} -body {
    lmap name {reference_ns_4 reference_ns_5 skew_ps rst_fall_ps rstb_rise_ps} {format %.2f [dict get $figures 0 $name]}
} -result {1.55 1.55 0.00 80.00 80.00}

test reset-skew-2 {a known skew is printed as such, and the reference moves by half of it} -body {
    lmap skew {-20e-12 20e-12} {
        list [format %.1f [dict get $figures $skew skew_ps]] [format %.1f [expr {[dict get $figures $skew reference_ns_4] * 1000}]]
    }
} -result {{-20.0 1540.0} {20.0 1560.0}}

test reset-skew-3 {the figure moves with the skew within 25 % of the hand rate} -body {
    set ratio [expr {$measured / $hand}]
    expr {abs($ratio - 1) <= 0.25 ? "ok" : "ratio $ratio"}
} -result ok

cleanupTests
