source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff subpath.limits.toml]
set kit [::nicktrim::limits::kit $limits]
set tables [file join $root build tables]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set folder [file join $root build tests offset]
set typical [::nicktrim::limits::corner $limits tt]

# the sizing's offset figure at tt, from A_VT and the predicted gm
proc predicted {} {
    set solved [::nicktrim::predict::operating_point $::sizes $::tables $::typical [::nicktrim::netlist::topology ota]]
    set total 0.0
    foreach {name sigma} [::nicktrim::size::offset_groups $::kit [dict get $::sizes ota] \
            [dict get $solved devices] m1a {m3a m4a}] {
        set total [expr {hypot($total, $sigma)}]
    }
    return $total
}

# 40 draws of the kit's mismatch at tt, the OTA in a servo that holds
# outp - outn at 0, so v(inp) - v(inn) is its offset (doc/studies/offset.md)
proc simulated {seed} {
    set mismatched [dict replace $::typical process "[dict get $::typical process]_mismatch"]
    set deck [join [list "* offset test: 40 draws" [::nicktrim::ngspice::header $::kit $mismatched] \
        ".include [file join $::root cells ota.spice]" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}" \
        "eerror error 0 outp outn 1" "eip inp vcm error 0 -50" "ein inn vcm error 0 50" \
        "xdut vdd vss ibias vcm inp inn outp outn outp outn ota" \
        ".control" "setseed $seed" "reset" "let k = 0" "dowhile k < 40" "  op" \
        "  let vos = v(inp) - v(inn)" {  echo "vos_$&k = $&vos"} "  reset" "  let k = k + 1" "end" \
        ".endc" ".end"] \n]
    set names {}
    for {set sample 0} {$sample < 40} {incr sample} {
        lappend names vos_$sample
    }
    set values [::nicktrim::ngspice::values [::nicktrim::ngspice::run $::kit [file join $::folder seed_$seed] $deck] $names]
    set draws [lmap name $names {dict get $values $name}]
    set mean [expr {[::tcl::mathop::+ {*}$draws] / 40.0}]
    set sum 0.0
    foreach draw $draws {
        set sum [expr {$sum + ($draw - $mean) ** 2}]
    }
    return [expr {sqrt($sum / 39.0)}]
}

# A sigma from 40 draws has a 90 % interval of -17 % to +24 %, so the
# window is wide, yet it still catches a factor of 2 either way.
test offset-1 {the sizing's offset sigma agrees with a 40-draw Monte Carlo at tt} -body {
    set ratio [expr {[predicted] / [simulated 1729]}]
    puts [format "offset: predicted against simulated, ratio %.3f" $ratio]
    expr {$ratio >= 0.7 && $ratio <= 1.4 ? "ok" : "ratio $ratio"}
} -result ok

cleanupTests
