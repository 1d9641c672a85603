source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff subpath.limits.toml]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]

# Rin, Cf and the on-resistance of one reset switch pair at a corner,
# with the summing node at vcm and the output 0.5 V above and below it
proc network_values {name} {
    set corner [::nicktrim::limits::corner $::limits $name]
    set network [dict get $::sizes integrator_network]
    set rin [dict get $network rina]
    set plate [dict get $network cfa]
    set nmos [dict get $network swna]
    set pmos [dict get $network swpa]
    set nwidth [expr {[dict get $nmos wf] * [dict get $nmos nf]}]
    set pwidth [expr {[dict get $pmos wf] * [dict get $pmos nf]}]
    set deck [join [list "* network values at $name" \
        [::nicktrim::ngspice::header ihp-sg13g2 $corner] \
        "vr a 0 1" \
        "xr a 0 0 rppd w=[dict get $rin w]u l=[dict get $rin l]u" \
        "vc b 0 dc 0 ac 1" \
        "xc b 0 cap_cmim w=[dict get $plate w]u l=[dict get $plate l]u" \
        "vdd vdd 0 {vdd}" \
        "vs s 0 {vdd/2}" \
        "vup up 0 {vdd/2 + 0.5}" \
        "vdown down 0 {vdd/2 - 0.5}" \
        "xn1 up vdd s 0 sg13_hv_nmos w=${nwidth}u l=[dict get $nmos l]u ng=[dict get $nmos nf]" \
        "xp1 up 0 s vdd sg13_hv_pmos w=${pwidth}u l=[dict get $pmos l]u ng=[dict get $pmos nf]" \
        "xn2 down vdd s 0 sg13_hv_nmos w=${nwidth}u l=[dict get $nmos l]u ng=[dict get $nmos nf]" \
        "xp2 down 0 s vdd sg13_hv_pmos w=${pwidth}u l=[dict get $pmos l]u ng=[dict get $pmos nf]" \
        ".control" "op" \
        "let rin = -1 / i(vr)" \
        "let ron_up = -0.5 / i(vup)" \
        "let ron_down = 0.5 / i(vdown)" \
        "print rin ron_up ron_down" \
        "ac lin 1 1meg 1meg" \
        "let cplate = abs(imag(i(vc)) / (2 * pi * 1e6))" \
        "print cplate" \
        ".endc" ".end"] \n]
    set output [::nicktrim::ngspice::run ihp-sg13g2 [file join $::root build tests network $name] $deck]
    set values [::nicktrim::ngspice::values $output {rin ron_up ron_down cplate}]
    dict set values cf [expr {[dict get $plate units] * [dict get $values cplate]}]
    puts [format "network at %s: Rin %.0f Ohm, Cf %.3f pF, switch %.0f and %.0f Ohm" $name \
        [dict get $values rin] [expr {[dict get $values cf] * 1e12}] \
        [dict get $values ron_up] [dict get $values ron_down]]
    return $values
}

set tt [network_values tt]
set slow [network_values slow]
set fast [network_values fast]

# Rin and Cf give the 2.5 ns of tau_i at tt, with six plates of 0.25 pF
# a half from the plate-count rule
test network-1 {Rin Cf is 2.5 ns within 2 % at tt} -body {
    expr {abs([dict get $tt rin] * [dict get $tt cf] / 2.5e-9 - 1) < 0.02}
} -result 1

test network-2 {Cf is 0.25 pF a plate within 2 % at tt} -body {
    set plates [dict get $sizes integrator_network cfa units]
    expr {abs([dict get $tt cf] / ($plates * 0.25e-12) - 1) < 0.02}
} -result 1

# With 1.5 pF the R2 bound allows about 1.1 kOhm at slow and the sizing
# aims at half of it, so the pair lies near 0.55 kOhm with the output
# 0.5 V either side of vcm.
test network-3 {the reset switch is between 0.35 and 0.8 kOhm at slow} -body {
    lmap side {ron_up ron_down} {expr {[dict get $slow $side] > 350 && [dict get $slow $side] < 800}}
} -result {1 1}

cleanupTests
