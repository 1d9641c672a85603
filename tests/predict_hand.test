source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests predict_hand]
set limits [file join $root signoff subpath.limits.toml]
set tables [file join $root build tables]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set pi [expr {acos(-1)}]

# load of the ota_ac bench (benches/ota_ac.sp) and of the comparator
set bench_rin 2.5e3
set bench_cf 1e-12
set comparator 50e-15

# Complex numbers as {re im}

proc complex_sum {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    return [list $re $im]
}

proc complex_product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc inverse {a} {
    return [complex_quotient {1.0 0.0} $a]
}

proc magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Pieces of the hand figures

# drain, gate, source and bulk of an OTA entry's first unit in cells/ota.spice
proc ota_nodes {entry} {
    set channel [open [file join $::root cells ota.spice]]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> name drain gate source bulk]
                && [string tolower $name] in [list $entry ${entry}_1]} {
            return [string tolower [list $drain $gate $source $bulk]]
        }
    }
    error "cells/ota.spice has no instance of $entry"
}

# Every passive that the half circuits hold, measured as drawn at the
# corner in a run of our own: the rppd strings with their bars in series,
# the plates in parallel
proc drawn_passives {corner} {
    set lines [list "* predict_hand: passives as drawn at [dict get $corner name]" \
        [::nicktrim::ngspice::header ihp-sg13g2 $corner]]
    foreach {cell name} {ota rsa ota rza integrator_network rina} {
        set entry [dict get $::sizes $cell $name]
        set units [dict get $entry units]
        lappend lines "v$name $name 0 0.1"
        set from $name
        for {set unit 1} {$unit <= $units} {incr unit} {
            set to [expr {$unit == $units ? "0" : "${name}_$unit"}]
            lappend lines "x${name}_$unit $from $to 0 rppd w=[dict get $entry w]u l=[dict get $entry l]u"
            set from $to
        }
    }
    foreach {cell name} {ota cca ota csa integrator_network cfa} {
        set entry [dict get $::sizes $cell $name]
        lappend lines "v$name $name 0 dc 0 ac 1"
        for {set unit 1} {$unit <= [dict get $entry units]} {incr unit} {
            lappend lines "x${name}_$unit $name 0 cap_cmim w=[dict get $entry w]u l=[dict get $entry l]u"
        }
    }
    lappend lines .control op
    foreach name {rsa rza rina} {
        lappend lines "let $name = -0.1 / i(v$name)" "print $name >> values.txt"
    }
    lappend lines "ac lin 1 1meg 1meg"
    foreach name {cca csa cfa} {
        lappend lines "let $name = abs(imag(i(v$name))) / (2 * pi * 1e6)" "print $name >> values.txt"
    }
    lappend lines .endc .end

    set run [file join $::folder passives [dict get $corner name]]
    file delete [file join $run values.txt]
    ::nicktrim::ngspice::run ihp-sg13g2 $run [join $lines \n]\n
    set channel [open [file join $run values.txt]]
    set text [read $channel]
    close $channel
    return [::nicktrim::ngspice::values $text {rsa rza rina cca csa cfa}]
}

# gm, gds, Cgg and Cdd of an OTA entry, all units together, from the
# corner's own tables at the bias that predict found. Two constants come
# from predict because the tables do not hold them: Cdg is a third of
# Cgg, and fingers that share a drain keep only part of its junction.
proc device_at {figures corner entry} {
    set size [dict get $::sizes ota $entry]
    set device [dict get $size device]
    set current 0.0
    dict for {item row} [dict get $figures devices] {
        if {[regexp "^${entry}(_\[0-9\]+)?\$" $item]} {
            set current [expr {$current + [dict get $row id]}]
        }
    }
    set voltages [dict get $figures values voltages]
    lassign [lmap node [ota_nodes $entry] {dict get $voltages $node}] drain gate source bulk
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set width [expr {[dict get $size wf] * [dict get $size nf] * [dict get $size units]}]
    set found [::nicktrim::tables::lookup $::tables $device [dict get $corner name] [dict get $size l] \
        [expr {$sign * ($drain - $source)}] [expr {$sign * ($source - $bulk)}] id_w [expr {$current / $width}]]

    set gm [expr {[dict get $found gm_id] * $current}]
    set nf [dict get $size nf]
    set junction [dict get $::nicktrim::predict::junction $device]
    set drains [expr {ceil($nf / 2.0) / $nf}]
    return [dict create gm $gm gds [expr {$gm / [dict get $found gm_gds]}] \
        cgg [expr {[dict get $found cgg_w] * $width}] \
        cdd [expr {[dict get $found cdd_w] * $width * (1 - $junction + $junction * $drains)}]]
}

# Hand figures

# Gain of the differential half at angular frequency omega: the first
# stage's node x1 and the output, joined by Cc in series with Rz. With y1
# and yl the nodes' own admittances, yc the Miller branch, and gm1' and
# gm7' each gm less s Cdg, the two node equations give
#   A = gm1' (gm7' - yc) / (y1 yl + yc (y1 + yl + gm7')).
# In the loop the output also drives Cf into the summing node, which
# holds Rin and the pair's Cgg, and beta is the share of the output that
# Cf passes there.
proc gain_at {parts omega loop} {
    set s [list 0.0 $omega]
    set first [expr {[dict get $parts gds1] + [dict get $parts gds3] + [dict get $parts gds4]}]
    set y1 [list $first [expr {$omega * [dict get $parts c1]}]]
    set yl [list [dict get $parts gl] [expr {$omega * [dict get $parts cl]}]]
    set ycf [list 0.0 [expr {$omega * [dict get $parts cf]}]]
    if {$loop} {
        set ysum [list [expr {1.0 / [dict get $parts rin]}] [expr {$omega * [dict get $parts cgg1]}]]
        set beta [complex_quotient $ycf [complex_sum $ycf $ysum]]
    } else {
        set ysum [list [expr {1.0 / [dict get $parts rin]}] 0.0]
        set beta {1.0 0.0}
    }
    set yl [complex_sum $yl [inverse [complex_sum [inverse $ycf] [inverse $ysum]]]]
    set yc [inverse [list [dict get $parts rz] [expr {-1.0 / ($omega * [dict get $parts cc])}]]]
    set gm1 [list [dict get $parts gm1] [expr {-$omega * [dict get $parts cgg1] / 3}]]
    set gm7 [list [dict get $parts gm7] [expr {-$omega * [dict get $parts cgg7] / 3}]]
    set top [complex_product $gm1 [complex_sum $gm7 [complex_product {-1.0 0.0} $yc]]]
    set bottom [complex_sum [complex_product $y1 $yl] [complex_product $yc [complex_sum $y1 $yl $gm7]]]
    return [complex_product [complex_quotient $top $bottom] $beta]
}

# The highest frequency below 10 GHz where |A| falls through 1, found on
# a grid of 100 points a decade and then halved down, and 180 degrees
# plus the phase there
proc crossing {parts loop} {
    set omega [expr {2 * $::pi * 1e10}]
    set step [expr {pow(10, 0.01)}]
    while {[magnitude [gain_at $parts $omega $loop]] < 1} {
        set omega [expr {$omega / $step}]
        if {$omega < 2 * $::pi * 1e3} {
            error "the hand gain never reaches 1"
        }
    }
    set low $omega
    set high [expr {$omega * $step}]
    for {set round 0} {$round < 60} {incr round} {
        set omega [expr {sqrt($low * $high)}]
        if {[magnitude [gain_at $parts $omega $loop]] >= 1} {
            set low $omega
        } else {
            set high $omega
        }
    }
    lassign [gain_at $parts $omega $loop] re im
    return [list [expr {$omega / (2 * $::pi)}] [expr {180 + atan2($im, $re) * 180 / $::pi}]]
}

# The figures that predict gives of the OTA and the differential loop,
# by hand from the predicted bias, the corner's tables and the passives
proc hand {figures corner passives} {
    foreach entry {m1a m3a m4a m6a m7a} {
        set $entry [device_at $figures $corner $entry]
    }
    set rsense [dict get $passives rsa]

    # every conductance on each stage's output
    set first [expr {[dict get $m1a gds] + [dict get $m3a gds] + [dict get $m4a gds]}]
    set second [expr {[dict get $m6a gds] + [dict get $m7a gds] + 1.0 / $rsense}]
    set gain [expr {[dict get $m1a gm] / $first * [dict get $m7a gm] / $second}]

    set parts [dict create gm1 [dict get $m1a gm] gm7 [dict get $m7a gm] \
        gds1 [dict get $m1a gds] gds3 [dict get $m3a gds] gds4 [dict get $m4a gds] gl $second \
        cgg1 [dict get $m1a cgg] cgg7 [dict get $m7a cgg] \
        c1 [expr {[dict get $m1a cdd] + [dict get $m3a cdd] + [dict get $m4a cdd] + [dict get $m7a cgg]}] \
        cl [expr {[dict get $m6a cdd] + [dict get $m7a cdd] + $::comparator + [dict get $passives csa]}] \
        cc [dict get $passives cca] rz [dict get $passives rza]]

    # ota_ac: the bench's Cf and Rin
    lassign [crossing [dict replace $parts cf $::bench_cf rin $::bench_rin] 0] unity ota_phase

    # the integrator's loop: the drawn Cf and Rin
    set cf [dict get $passives cfa]
    set rin [dict get $passives rina]
    lassign [crossing [dict replace $parts cf $cf rin $rin] 1] loop_unity margin

    return [dict create dc_gain_db [expr {20 * log10($gain)}] unity_mhz [expr {$unity / 1e6}] \
        ota_phase_deg $ota_phase loop_unity_mhz [expr {$loop_unity / 1e6}] phase_margin_deg $margin \
        rin_ohm $rin cf_f $cf]
}

# Comparison

# Predict reads the same tables at the same bias and solves the same two
# nodes, only over its sweep of 40 points a decade read between points.
# That leaves it within 0.01 % and 0.01 degree of the hand at tt and
# slow, so the limits hold it close:
#   dc_gain_db 0.1 dB. Dropping 1/Rsense adds 5.8 dB at tt, and slow
#     predicted from tt's tables is 1.1 dB high.
#   unity_mhz and loop_unity_mhz 1 %. Half the Miller plate raises them
#     by 48 % or more at tt, and tt's tables at slow by 24 % or more.
#   ota_phase_deg and phase_margin_deg 0.5 degree. Half the plate takes
#     29 degrees or more off at tt.
#   rin_ohm and cf_f 0.1 %, both measured from the kit's own models.
# Each limit is a difference for dB and degrees and a ratio otherwise.
set tolerances {dc_gain_db {0.1 dB} unity_mhz {1 %} ota_phase_deg {0.5 deg} loop_unity_mhz {1 %}
    phase_margin_deg {0.5 deg} rin_ohm {0.1 %} cf_f {0.1 %}}

proc predicted {figures figure} {
    if {[dict exists $figures $figure]} {
        return [dict get $figures $figure]
    }
    return [dict get $figures values $figure]
}

# "ok", or how far predict is from the hand
proc against {figures hand figure} {
    lassign [dict get $::tolerances $figure] limit unit
    set value [predicted $figures $figure]
    set by_hand [dict get $hand $figure]
    if {$unit eq "%"} {
        set off [expr {100.0 * ($value - $by_hand) / $by_hand}]
    } else {
        set off [expr {$value - $by_hand}]
    }
    if {abs($off) <= $limit} {
        return ok
    }
    return [format "predicted %.6g, by hand %.6g, off by %.3g %s" $value $by_hand $off $unit]
}

# figures that are off, each with how far
proc misses {figures hand} {
    set found {}
    foreach figure [dict keys $::tolerances] {
        set result [against $figures $hand $figure]
        if {$result ne "ok"} {
            lappend found $figure $result
        }
    }
    return $found
}

# Each corner from its own tables

set names {dc_gain_db {DC gain} unity_mhz {OTA unity} ota_phase_deg {OTA phase margin}
    loop_unity_mhz {loop unity} phase_margin_deg {loop phase margin} rin_ohm Rin cf_f Cf}
foreach corner_name {tt slow} {
    set corner [::nicktrim::limits::corner $limits $corner_name]
    set predicted($corner_name) [::nicktrim::predict::corner $sizes $tables $corner \
        [file join $folder predict $corner_name]]
    set passives($corner_name) [drawn_passives $corner]
    set by_hand($corner_name) [hand $predicted($corner_name) $corner $passives($corner_name)]
    set number 0
    dict for {figure name} $names {
        incr number
        test predict-hand-$corner_name-$number "predicted $name at $corner_name against the hand" -body {
            against $predicted($corner_name) $by_hand($corner_name) $figure
        } -result ok
    }
}

# The limits against the faults

set tt [::nicktrim::limits::corner $limits tt]

test predict-hand-reach-1 {a hand gain without 1/Rsense on the output is off} -body {
    set without [hand $predicted(tt) $tt [dict replace $passives(tt) rsa Inf]]
    dict exists [misses $predicted(tt) $without] dc_gain_db
} -result 1

test predict-hand-reach-2 {a hand figure with half the Miller plate is off in unity and margin} -body {
    set half [hand $predicted(tt) $tt [dict replace $passives(tt) cca [expr {[dict get $passives(tt) cca] / 2}]]]
    dict keys [misses $predicted(tt) $half]
} -result {unity_mhz ota_phase_deg loop_unity_mhz phase_margin_deg}

# slow predicted from tt's tables, relabelled as slow's
test predict-hand-swap-1 {slow predicted from tt's tables is off in gain and unity} -setup {
    set swapped [file join $folder swapped]
    file delete -force $swapped
    file mkdir [file join $swapped slow]
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        set channel [open [file join $tables tt $device.csv]]
        set text [read $channel]
        close $channel
        set channel [open [file join $swapped slow $device.csv] w]
        puts -nonewline $channel [regsub -line {^# corner tt$} $text {# corner slow}]
        close $channel
    }
} -body {
    set slow [::nicktrim::limits::corner $limits slow]
    set wrong [::nicktrim::predict::corner $sizes $swapped $slow [file join $folder predict swapped]]
    set found [misses $wrong [hand $wrong $slow $passives(slow)]]
    lmap figure {dc_gain_db unity_mhz loop_unity_mhz} {dict exists $found $figure}
} -result {1 1 1}

cleanupTests
