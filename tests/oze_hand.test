source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff subpath.limits.toml]
set kit [::nicktrim::limits::kit $limits]
set corner [::nicktrim::limits::corner $limits tt]
set header [list [::nicktrim::ngspice::header $kit $corner]]
set vdd [dict get $corner vdd]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set folder [file join $root build tests oze_hand]

# |predicted / simulated - 1| against a tolerance, as verify forms its ratio
proc against {predicted simulated tolerance} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "oze_hand: '$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "oze_hand: the simulated value is zero, so no ratio can be formed"
    }
    set off [expr {100.0 * ($predicted / double($simulated) - 1)}]
    if {abs($off) <= 100.0 * $tolerance} { return ok }
    return [format "off by %+.1f %%" $off]
}

# Tolerances
# The OZE is held to the 20 % that verify allows between the predicted
# and simulated k and OZE sigma. The ramp term, k (25 ns - td) / tau_i,
# carries 87 % of the factor, so an error in k passes through almost
# whole. A factor of 2 is 100 % or 50 % off and a swapped sign 200 %.
set oze_tolerance $::nicktrim::oze::ratio_limit

# Before the opening the output is -vos (1 + Ron/Rin) with no k in it.
# Ron/Rin is 0.185 at tt, so a missing 1 + Ron/Rin reads 15.6 % low and
# the factor taken twice 18.5 % high. 10 % fails both and still lets the
# predicted Ron of the switches be up to 64 % off.
set before_tolerance 0.1

# Relation at tt
# Hand figures for the present sizes: Rin 2498 Ohm, Cf 0.999 pF, so
# tau_i 2.495 ns; Ron of the closed switch pair at vcm 461.6 Ohm, so
# Ron/Rin 0.1848; k 0.8753. The factor is
#   1 + 0.1848 + 0.8753 (25 - 1.5) / 2.495 = 1.1848 + 8.243 = 9.428.
# With the reset closed the summing nodes carry vos, Rin and Ron divide
# the output down to them, and the output rests at -vos (1 + Ron/Rin).
# After the opening Cf keeps that, and Rin integrates -vos at k / tau_i.
set figures [::nicktrim::predict::corner $sizes [file join $root build tables] $corner \
    [file join $folder predict]]
set values [dict get $figures values]
set ron [dict get $values ron_ohm]
set rin [dict get $values rin_ohm]
set k [dict get $figures gain_factor_k]
set tau [expr {[dict get $figures tau_i_ns] * 1e-9}]
set factor [dict get $figures oze_factor]
set first [expr {1 + $ron / $rin}]

# Benches with a series offset
# A source of +V from sump to the OTA's inp means the OTA sees
# v(sump) - v(sumn) + V, so it needs v(sump) - v(sumn) = -V and
# vos = -V. At +2 mV the relation gives OZE = +2 mV x 9.428 = +18.86 mV
# and, before the opening, +2 mV x 1.1848 = +2.370 mV. The integrator
# below replaces the cell of that name, because oze::bench instantiates
# it, so the reset timing and the loads are the bench's own.
proc offset_deck {offset} {
    set includes [list ".include [file join $::root cells ota.spice]" \
        ".include [file join $::root cells integrator_network.spice]" \
        ".include [file join $::root cells reset_driver.spice]" \
        ".subckt integrator vdd vss ibias vcm inp inn outp outn reset" \
        "xota vdd vss ibias vcm shifted sumn outp outn outp outn ota" \
        "voffset shifted sump $offset" \
        "xnetwork vdd vss inp inn sump sumn outp outn rst rstb integrator_network" \
        "xdriver vdd vss ibias reset rst rstb reset_driver" \
        ".ends integrator"]
    set stop [expr {[::nicktrim::oze::decision] + $::nicktrim::oze::late}]
    set opening $::nicktrim::oze::opening
    return [join [list "* oze_hand: integrator with $offset V in series with the OTA's inp" \
        {*}[::nicktrim::oze::bench $::header $includes $::vdd 0] \
        ".control" "tran 20p $stop" "let vdiff = v(outp) - v(outn)" \
        "meas tran before find vdiff at=[expr {$opening - 0.1e-9}]" \
        {*}[::nicktrim::oze::decision_lines $::vdd ""] \
        {meas tran after find vdiff at=$&decision} \
        {echo "before = $&before"} {echo "after = $&after"} ".endc" ".end"] \n]\n
}

proc keep {path output} {
    set ::outputs($path) $output
}

set offsets {plus 2e-3 minus -2e-3}
set jobs {}
dict for {name offset} $offsets {
    lappend jobs [list [file join $folder $name] [offset_deck $offset]]
}
::nicktrim::ngspice::run_all $kit $jobs 2 keep
dict for {name offset} $offsets {
    set run [::nicktrim::ngspice::values $outputs([file join $folder $name]) {before after}]
    set vos($name) [expr {-$offset}]
    set oze($name) [dict get $run after]
    set before($name) [dict get $run before]
    set relation($name) [expr {-$vos($name) * $factor}]
    set rest($name) [expr {-$vos($name) * $first}]
}

# Relation against the simulation

test oze-hand-1 {+2 mV at inp: OZE at the decision within 20 % of -vos times oze_factor} -body {
    against $relation(plus) $oze(plus) $oze_tolerance
} -result ok

test oze-hand-2 {-2 mV at inp: OZE at the decision within 20 % of -vos times oze_factor} -body {
    against $relation(minus) $oze(minus) $oze_tolerance
} -result ok

test oze-hand-3 {+2 mV at inp: output before the opening within 10 % of -vos (1 + Ron/Rin)} -body {
    against $rest(plus) $before(plus) $before_tolerance
} -result ok

test oze-hand-4 {-2 mV at inp: output before the opening within 10 % of -vos (1 + Ron/Rin)} -body {
    against $rest(minus) $before(minus) $before_tolerance
} -result ok

# Wrong relations against the same runs

test oze-hand-5 {the relation with its sign swapped fails at either offset} -body {
    lmap name {plus minus} {against [expr {-$relation($name)}] $oze($name) $oze_tolerance}
} -match glob -result {{off by *} {off by *}}

test oze-hand-6 {the relation times 2 and times 0.5 fails at either offset} -body {
    lmap {name scale} {plus 2 plus 0.5 minus 2 minus 0.5} {
        against [expr {$scale * $relation($name)}] $oze($name) $oze_tolerance
    }
} -match glob -result {{off by *} {off by *} {off by *} {off by *}}

test oze-hand-7 {the first term without 1 + Ron/Rin and with it twice fails at either offset} -body {
    lmap {name scale} [list plus [expr {1 / $first}] plus $first minus [expr {1 / $first}] minus $first] {
        against [expr {$scale * $rest($name)}] $before($name) $before_tolerance
    }
} -match glob -result {{off by *} {off by *} {off by *} {off by *}}

test oze-hand-8 {the first term with its sign swapped fails at either offset} -body {
    lmap name {plus minus} {against [expr {-$rest($name)}] $before($name) $before_tolerance}
} -match glob -result {{off by *} {off by *}}

# The comparison itself

test oze-hand-9 {a ratio just inside and just past the tolerance, high and low} -body {
    list [against 1.199 1.0 0.2] [against 1.201 1.0 0.2] [against 0.801 1.0 0.2] [against 0.799 1.0 0.2]
} -result {ok {off by +20.1 %} ok {off by -20.1 %}}

test oze-hand-10 {a zero simulated value is an error} -body {
    error_of {against 1e-3 0.0 0.2}
} -result {oze_hand: the simulated value is zero, so no ratio can be formed}

test oze-hand-11 {a value that is not a number is an error} -body {
    list [error_of {against 1e-3 {} 0.2}] [error_of {against 1e-3x 1e-3 0.2}]
} -result {{oze_hand: '' is not a number} {oze_hand: '1e-3x' is not a number}}

puts [format "tt: Ron %.1f Ohm, Rin %.1f Ohm, Ron/Rin %.4f, k %.4f, tau_i %.4f ns, oze_factor %.4f" \
    $ron $rin [expr {$ron / $rin}] $k [expr {$tau * 1e9}] $factor]
dict for {name offset} $offsets {
    puts [format "%+.0f mV at inp, vos %+.0f mV: OZE %+.3f mV, relation %+.3f mV (ratio %.4f);\
        before %+.4f mV, -vos (1 + Ron/Rin) %+.4f mV (ratio %.4f)" \
        [expr {$offset * 1e3}] [expr {$vos($name) * 1e3}] [expr {$oze($name) * 1e3}] \
        [expr {$relation($name) * 1e3}] [expr {$relation($name) / $oze($name)}] \
        [expr {$before($name) * 1e3}] [expr {$rest($name) * 1e3}] [expr {$rest($name) / $before($name)}]]
}
cleanupTests
