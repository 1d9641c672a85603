source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [file join $root signoff subpath.toml]
set kit ihp-sg13g2

proc spec_corner {name} {
    return [::nicktrim::limits::corner $::spec $name]
}

set includes [lmap cell {ota integrator_network reset_driver integrator} {
    string cat ".include " [file join $root cells $cell.spice]
}]

proc run_deck {name title corner body control} {
    set deck [join [list "* $title" [::nicktrim::ngspice::header $::kit $corner] {*}$::includes \
        {*}$body ".control" {*}$control ".endc" ".end"] \n]
    ::nicktrim::ngspice::run $::kit [file join $::root build tests startup $name] $deck
}

# figures of every run, printed at the end
set figures {}
proc record {name text} {
    lappend ::figures [format "%-16s %s" $name $text]
}

proc microamps {amps} { format "%.1f uA" [expr {$amps * 1e6}] }

# follower: each output to its own inverting input
proc follower {name corner level} {
    set body [list "vdd vdd 0 {vdd}" "vss vss 0 0" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}" \
        "xdut vdd vss ibias vcm outn outp outp outn outp outn ota" \
        ".nodeset v(outp)=$level v(outn)=$level"]
    set control [list "op" "let supply = -i(vdd)" "print v(outp) v(outn) supply"]
    set output [run_deck $name "follower from $level V" $corner $body $control]
    set values [::nicktrim::ngspice::values $output {v(outp) v(outn) supply}]
    record $name [format "outp %.3f V, outn %.3f V, supply %s" \
        [dict get $values v(outp)] [dict get $values v(outn)] [microamps [dict get $values supply]]]
    return $values
}

# integrator with its inputs at vcm
proc sources {reset rise} {
    if {$rise eq ""} {
        set body [list "vdd vdd 0 {vdd}" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}"]
        set closed "{vdd}"
    } else {
        set body [list "vdd vdd 0 pwl(0 0 $rise {vdd})" "ib vdd ibias pwl(0 0 $rise 20u)" \
            "vcm vcm 0 pwl(0 0 $rise {vdd/2})"]
        set closed "pwl(0 0 $rise {vdd})"
    }
    if {$reset eq "closed"} {
        lappend body "vreset reset 0 $closed"
    } else {
        lappend body "vreset reset 0 0"
    }
    return [list {*}$body "vss vss 0 0" "xdut vdd vss ibias vcm vcm vcm outp outn reset integrator"]
}

set outputs {
    "let common = (v(outp) + v(outn)) / 2 - v(vcm)"
    "let difference = v(outp) - v(outn)"
    "let supply = -i(vdd)"
}

proc reset_op {name corner level} {
    set nodes {outp outn xdut.sump xdut.sumn}
    set body [sources closed ""]
    lappend body ".nodeset [join [lmap node $nodes {string cat v($node)=$level}]]"
    set control [list "op" {*}$::outputs "print common difference supply"]
    set output [run_deck $name "integrator in reset from $level V" $corner $body $control]
    set values [::nicktrim::ngspice::values $output {common difference supply}]
    record $name [format "common %+.4f V, difference %+.2e V, supply %s" [dict get $values common] \
        [dict get $values difference] [microamps [dict get $values supply]]]
    return $values
}

# Power-up from every node at 0 V. The release is the supply at which the
# common mode last falls through 0.1 V above vcm.
proc power_up {name corner reset rise stop step} {
    set body [sources $reset $rise]
    set control [list "tran 1n $stop 0 $step uic" {*}$::outputs \
        "meas tran common_end find common at=$stop" \
        "meas tran difference_end find difference at=$stop" \
        "meas tran supply_end find supply at=$stop" \
        "wrdata power_up.txt common v(vdd)"]
    set output [run_deck $name "integrator power-up in $rise, reset $reset" $corner $body $control]
    set values [::nicktrim::ngspice::values $output {common_end difference_end supply_end}]

    set channel [open [file join $::root build tests startup $name power_up.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set peak -Inf
    set release none
    set previous {}
    foreach row $rows {
        lassign $row time common - level
        set peak [expr {max($peak, $common)}]
        if {$previous ne "" && [lindex $previous 0] > 0.1 && $common <= 0.1} {
            lassign $previous above before
            set release [format "%.2f V" [expr {$before + ($level - $before) * ($above - 0.1) / ($above - $common)}]]
        }
        set previous [list $common $level]
    }
    record $name [format "end: common %+.4f V, difference %+.2e V, supply %s; common peak %+.3f V, released at vdd %s" \
        [dict get $values common_end] [dict get $values difference_end] \
        [microamps [dict get $values supply_end]] $peak $release]
    return [dict create common [dict get $values common_end] supply [dict get $values supply_end]]
}

# The reset loop broken at the OTA's inputs, which draw no DC current:
# every DC state of the loop is a crossing of the returned summing node
# with the swept input.
proc crossings {name corner} {
    set vdd [dict get $corner vdd]
    set body [list "vdd vdd 0 {vdd}" "vss vss 0 0" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}" \
        "vrst rst 0 {vdd}" "vrstb rstb 0 0" "vx vx 0 0" \
        "xota vdd vss ibias vcm vx vx outp outn outp outn ota" \
        "xnet vdd vss vcm vcm sump sumn outp outn rst rstb integrator_network"]
    set control [list "dc vx 0 $vdd 0.01" "let excess = v(sump) - v(vx)" "wrdata sweep.txt excess"]
    run_deck $name "integrator reset loop broken at the OTA inputs" $corner $body $control
    set channel [open [file join $::root build tests startup $name sweep.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel

    set found {}
    set previous {}
    set closest -Inf
    foreach row $rows {
        lassign $row input excess
        if {$previous ne "" && ($excess > 0) != ($previous > 0)} {
            lappend found [format %.2f $input]
        }
        if {$input > $vdd / 2 + 0.3 && $excess > $closest} {
            set closest $excess
        }
        set previous $excess
    }
    record $name [format "crossings at %s V; above vcm + 0.3 V the return exceeds the input by at most %+.3f V" \
        [join $found {, }] $closest]
    return $found
}

proc settled {values normal} {
    set common [dict get $values common]
    set ratio [expr {[dict get $values supply] / [dict get $normal supply]}]
    if {abs($common) <= 0.1 && abs($ratio - 1) <= 0.02} { return ok }
    format "common %+.3f V from vcm, supply %s against %s" $common \
        [microamps [dict get $values supply]] [microamps [dict get $normal supply]]
}

# follower at tt
set tt [spec_corner tt]
set vdd [dict get $tt vdd]

test startup-follower-1 {the follower holds both outputs at vdd with the pair cut off at tt} -body {
    set values [follower follower_tt_vdd $tt $vdd]
    set low [expr {min([dict get $values v(outp)], [dict get $values v(outn)])}]
    expr {$vdd - $low < 0.1 && [dict get $values supply] < 150e-6
        ? "ok" : "outputs down to $low V, supply [microamps [dict get $values supply]]"}
} -result ok

test startup-follower-2 {the follower's normal state at tt} -body {
    set values [follower follower_tt_vcm $tt [expr {$vdd / 2}]]
    set common [expr {([dict get $values v(outp)] + [dict get $values v(outn)]) / 2 - $vdd / 2}]
    expr {abs($common) < 0.1 && [dict get $values supply] > 500e-6
        ? "ok" : "common $common V from vcm, supply [microamps [dict get $values supply]]"}
} -result ok

# An operating point from a nodeset at vcm on the outputs alone finds the
# vdd state of the re-sized OTA, so the normal state is reached by a
# step power-up instead.
test startup-follower-3 {the follower powers up into its normal state at tt} -body {
    set body [list "vdd vdd 0 {vdd}" "vss vss 0 0" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}" \
        "xdut vdd vss ibias vcm outn outp outp outn outp outn ota"]
    set control [list "tran 1n 2u 0 5n uic" "meas tran outp_end find v(outp) at=2u" \
        "meas tran outn_end find v(outn) at=2u" "meas tran supply_end find i(vdd) at=2u"]
    set values [::nicktrim::ngspice::values [run_deck follower_tt_step "follower powered up by a step" $tt $body $control] \
        {outp_end outn_end supply_end}]
    set common [expr {([dict get $values outp_end] + [dict get $values outn_end]) / 2 - $vdd / 2}]
    set supply [expr {-[dict get $values supply_end]}]
    record follower_tt_step [format "outp %.3f V, outn %.3f V, supply %s" \
        [dict get $values outp_end] [dict get $values outn_end] [microamps $supply]]
    expr {abs($common) < 0.1 && $supply > 500e-6 ? "ok" : "common $common V from vcm, supply [microamps $supply]"}
} -result ok

# integrator at slow, fast and the power-up crossing
foreach name {slow fast slow_cold} {
    set corner [spec_corner $name]
    set level [dict get $corner vdd]
    set normal($name) [reset_op reset_op_${name}_vcm $corner [expr {$level / 2}]]

    test startup-crossings-$name "the reset loop has one DC state at $name" -body {
        llength [crossings crossings_$name $corner]
    } -result 1

    test startup-op-$name "reset closed, outputs and summing nodes set at vdd, at $name" -body {
        settled [reset_op reset_op_${name}_vdd $corner $level] $normal($name)
    } -result ok

    test startup-ramp10n-$name "power-up in 10 ns with the reset closed at $name" -body {
        settled [power_up ramp10n_$name $corner closed 10n 1u 5n] $normal($name)
    } -result ok

    # a coarse step is enough, because the supply rises far slower than the loop settles
    test startup-ramp1u-$name "power-up in 1 us with the reset closed at $name" -body {
        settled [power_up ramp1u_$name $corner closed 1u 2u 10n] $normal($name)
    } -result ok

    # With the reset open nothing holds the difference, so only the common mode is judged.
    test startup-open-$name "power-up in 1 us with the reset open at $name" -body {
        set common [dict get [power_up open1u_$name $corner open 1u 2u 10n] common]
        expr {abs($common) <= 0.1 ? "ok" : "common $common V from vcm"}
    } -result ok

    # With the reset open the common mode rings for some 50 ns when the
    # CMFB takes over, near vdd = 1.5 V, which a 10 ns step can miss.
    test startup-openfine-$name "power-up in 1 us with the reset open at $name, 1 ns steps" -body {
        set common [dict get [power_up openfine_$name $corner open 1u 2u 1n] common]
        expr {abs($common) <= 0.1 ? "ok" : "common $common V from vcm"}
    } -result ok
}

puts [join $figures \n]
cleanupTests
