# Predicted operating point, gain, loop margins and reset time of the integrator

namespace eval ::nicktrim::predict {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # reference current into ibias, in A
    variable bias 20e-6

    # load of the ota_ac bench: ideal Cf to a node grounded through Rin,
    # and the comparator on each output (the loop bench has it too)
    variable bench_cf 1e-12
    variable bench_rin 2.5e3
    variable comparator 50e-15

    # sweep of the AC solves, as the loop bench: 1 kHz to 10 GHz, 40 a decade
    variable sweep_from 1e3
    variable sweep_to 1e10
    variable sweep_points 40

    # Share of the drain junction in the tables' cdd, from ngspice on one
    # 5 um finger at L 0.6 um and 1 um at tt. The table's finger has a
    # drain of its own, while nf fingers share ceil(nf/2) drains.
    variable junction {sg13_hv_nmos 0.4 sg13_hv_pmos 0.58}

    # the operating point is settled when no node moves by more than this
    variable settle 1e-5
    variable rounds 50

    # every OTA entry that the operating point needs, by polarity
    variable nmos {mb0 mb1 m3a m3b m4a m4b m7a m7b mc3 mc4}
    variable pmos {mb2 m5 m1a m1b m6a m6b mc5 mc1 mc2}
    variable resistors {rza rzb rsa rsb}
    variable capacitors {cca ccb csa csb}

    # window timing: the reset opens td after the window starts, and the
    # comparator decides at its end
    variable window 25e-9
    variable td 1.5e-9

    # the integrating band, where the OTA's |A(f)| f sets the gain factor k
    variable band_from 10e6
    variable band_to 60e6
    variable band_points 11

    # rows of the prediction file after the devices
    variable summary {dc_gain_db ota unity_mhz ota loop_unity_mhz integrator phase_margin_deg integrator
        cm_phase_margin_deg integrator reset_tau_ns integrator gain_factor_k integrator
        tau_i_ns integrator oze_factor integrator vos_sigma_mv ota oze_sigma_mv integrator}

    # memos: lookups, passives per kit and corner, operating points
    variable points
    array set points {}
    variable passives_memo
    array set passives_memo {}
    variable solved
    array set solved {}
}

proc ::nicktrim::predict::fail {message} {
    return -code error -errorcode {NICKTRIM PREDICT} "predict: $message"
}

# Complex numbers as {re im} pairs

proc ::nicktrim::predict::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::nicktrim::predict::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {double($br * $br + $bi * $bi)}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc ::nicktrim::predict::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Solves matrix x = rhs by Gaussian elimination with partial pivoting.
# matrix is a list of rows of complex pairs, rhs a list of pairs.
proc ::nicktrim::predict::solve {matrix rhs} {
    set n [llength $rhs]
    if {[llength $matrix] != $n} {
        fail "the matrix has [llength $matrix] rows for $n unknowns"
    }
    set rows {}
    foreach row $matrix value $rhs {
        if {[llength $row] != $n} {
            fail "a row of the matrix has [llength $row] entries for $n unknowns"
        }
        lappend rows [list {*}$row $value]
    }

    for {set k 0} {$k < $n} {incr k} {
        set best $k
        set largest -1.0
        for {set i $k} {$i < $n} {incr i} {
            set size [expr {hypot(double([lindex $rows $i $k 0]), double([lindex $rows $i $k 1]))}]
            if {$size > $largest} {
                set largest $size
                set best $i
            }
        }
        if {$largest == 0} {
            fail "the system is singular"
        }
        if {$best != $k} {
            set swap [lindex $rows $k]
            lset rows $k [lindex $rows $best]
            lset rows $best $swap
        }
        set pivot [lindex $rows $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $rows $i]
            set factor [cdiv [lindex $row $k] [lindex $pivot $k]]
            if {[lindex $factor 0] == 0 && [lindex $factor 1] == 0} continue
            for {set j $k} {$j <= $n} {incr j} {
                lset row $j [csub [lindex $row $j] [cmul $factor [lindex $pivot $j]]]
            }
            lset rows $i $row
        }
    }

    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        set sum [lindex $row $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $row $j] [lindex $x $j]]]
        }
        lset x $i [cdiv $sum [lindex $row $i]]
    }
    return $x
}

# Small-signal circuits

# A circuit is a list of elements on named nodes, 0 being ground:
#   r A B OHM, g A B SIEMENS, c A B FARAD
#   vccs A B P N GM   gm (v(P) - v(N)) flows from A through it to B
#   tc A B P N FARAD  the same with s C in place of gm
#   i A B AMP         flows from A through it to B
#   v NAME A B VOLT   v(A) - v(B) = VOLT; its current, from A through it
#                     to B, is solved as NAME
# Returns the conductance and capacitance matrices and the sources.
proc ::nicktrim::predict::system {elements} {
    set index [dict create]
    set branches {}
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            r - g - c - i { set nodes [lrange $element 1 2] }
            vccs - tc { set nodes [lrange $element 1 4] }
            v {
                set nodes [lrange $element 2 3]
                lappend branches [lindex $element 1]
            }
            default { fail "unknown element '$element'" }
        }
        foreach node $nodes {
            if {$node ne "0" && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    foreach name $branches {
        if {[dict exists $index $name]} {
            fail "source '$name' has the name of a node"
        }
        dict set index $name [dict size $index]
    }
    set n [dict size $index]
    set g [lrepeat $n [lrepeat $n 0.0]]
    set c $g
    set rhs [lrepeat $n 0.0]

    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            r - g - c {
                lassign $element - a b value
                if {$kind eq "r"} {
                    set value [expr {1.0 / $value}]
                }
                set matrix [expr {$kind eq "c" ? "c" : "g"}]
                foreach {row column sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    if {$row eq "0" || $column eq "0"} continue
                    set i [dict get $index $row]
                    set j [dict get $index $column]
                    lset $matrix $i $j [expr {[lindex [set $matrix] $i $j] + $sign * $value}]
                }
            }
            vccs - tc {
                lassign $element - a b p n value
                set matrix [expr {$kind eq "tc" ? "c" : "g"}]
                foreach {row column sign} [list $a $p 1 $a $n -1 $b $p -1 $b $n 1] {
                    if {$row eq "0" || $column eq "0"} continue
                    set i [dict get $index $row]
                    set j [dict get $index $column]
                    lset $matrix $i $j [expr {[lindex [set $matrix] $i $j] + $sign * $value}]
                }
            }
            i {
                lassign $element - a b value
                if {$a ne "0"} {
                    set i [dict get $index $a]
                    lset rhs $i [expr {[lindex $rhs $i] - $value}]
                }
                if {$b ne "0"} {
                    set i [dict get $index $b]
                    lset rhs $i [expr {[lindex $rhs $i] + $value}]
                }
            }
            v {
                lassign $element - name a b value
                set k [dict get $index $name]
                foreach {node sign} [list $a 1 $b -1] {
                    if {$node eq "0"} continue
                    set i [dict get $index $node]
                    lset g $i $k [expr {[lindex $g $i $k] + $sign}]
                    lset g $k $i [expr {[lindex $g $k $i] + $sign}]
                }
                lset rhs $k [expr {[lindex $rhs $k] + $value}]
            }
        }
    }
    return [dict create index $index g $g c $c rhs $rhs]
}

# Node voltages and source currents of a system at frequency f in Hz
proc ::nicktrim::predict::response {system f} {
    set omega [expr {2 * acos(-1) * $f}]
    set matrix {}
    foreach grow [dict get $system g] crow [dict get $system c] {
        lappend matrix [lmap conductance $grow capacitance $crow {
            list $conductance [expr {$omega * $capacitance}]
        }]
    }
    set rhs [lmap value [dict get $system rhs] {list $value 0.0}]
    set x [solve $matrix $rhs]
    return [dict map {name position} [dict get $system index] {lindex $x $position}]
}

proc ::nicktrim::predict::frequencies {} {
    variable sweep_from
    variable sweep_to
    variable sweep_points
    set count [expr {int(round($sweep_points * log10($sweep_to / $sweep_from)))}]
    set result {}
    for {set step 0} {$step <= $count} {incr step} {
        lappend result [expr {$sweep_from * pow(10.0, double($step) / $sweep_points)}]
    }
    return $result
}

# Gain from node input to node output over the sweep, as lists of
# frequency, real and imaginary parts
proc ::nicktrim::predict::transfer {elements input output} {
    set circuit [system $elements]
    set frequencies [frequencies]
    set re {}
    set im {}
    foreach f $frequencies {
        set values [response $circuit $f]
        lassign [cdiv [dict get $values $output] [dict get $values $input]] real imaginary
        lappend re $real
        lappend im $imaginary
    }
    return [list $frequencies $re $im]
}

# Return ratio of a loop broken at an output, as the loop bench's Tian
# probe gives it. elements must hold the probe: v probe SIDE LOAD with a
# value of 1 and i 0 LOAD with a value of 1; each is used alone in turn.
#   Tv = -v(SIDE) / v(LOAD), Ti = -i(probe) / (i(probe) + 1)
#   T = (Tv Ti - 1) / (Tv + Ti + 2)
proc ::nicktrim::predict::return_ratio {elements side load} {
    set voltage {}
    set current {}
    foreach element $elements {
        switch -- [lindex $element 0] {
            v { lappend voltage [lreplace $element 4 4 1.0]; lappend current [lreplace $element 4 4 0.0] }
            i { lappend voltage [lreplace $element 3 3 0.0]; lappend current [lreplace $element 3 3 1.0] }
            default { lappend voltage $element; lappend current $element }
        }
    }
    set by_voltage [system $voltage]
    set by_current [system $current]
    set frequencies [frequencies]
    set re {}
    set im {}
    foreach f $frequencies {
        set values [response $by_voltage $f]
        set tv [cdiv [dict get $values $side] [dict get $values $load]]
        set tv [list [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}]]
        set probe [dict get [response $by_current $f] probe]
        set ti [cdiv $probe [list [expr {[lindex $probe 0] + 1}] [lindex $probe 1]]]
        set ti [list [expr {-[lindex $ti 0]}] [expr {-[lindex $ti 1]}]]
        set top [csub [cmul $tv $ti] {1.0 0.0}]
        set bottom [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lassign [cdiv $top $bottom] real imaginary
        lappend re $real
        lappend im $imaginary
    }
    return [list $frequencies $re $im]
}

# Unity and margin of a response, at its highest 0 dB crossing
proc ::nicktrim::predict::margin {response name} {
    lassign $response frequencies re im
    if {[catch {::nicktrim::loop::margin $frequencies $re $im $name} found]} {
        fail $found
    }
    return $found
}

# Sizes

proc ::nicktrim::predict::check_sizes {sizes} {
    variable nmos
    variable pmos
    variable resistors
    variable capacitors
    if {[catch {dict size $sizes}]} {
        fail "the sizes are not a dict"
    }
    if {![dict exists $sizes kit]} {
        fail "the sizes name no kit"
    }
    ::nicktrim::sizes::check_kit [dict get $sizes kit]
    foreach {cell wanted} [list ota [list {*}$nmos {*}$pmos {*}$resistors {*}$capacitors] \
            integrator_network {rina cfa}] {
        if {![dict exists $sizes $cell]} {
            fail "the sizes have no cell '$cell'"
        }
        if {[catch {dict size [dict get $sizes $cell]}]} {
            fail "the sizes' cell '$cell' is not a list of names and entries"
        }
        foreach name $wanted {
            if {![dict exists $sizes $cell $name]} {
                fail "$cell has no size for '$name'"
            }
        }
        dict for {name entry} [dict get $sizes $cell] {
            ::nicktrim::sizes::check_entry $cell $name $entry
        }
    }
    set kinds [list sg13_hv_nmos $nmos sg13_hv_pmos $pmos rppd [list {*}$resistors rina] \
        cap_cmim [list {*}$capacitors cfa]]
    dict for {device names} $kinds {
        foreach name $names {
            set cell [expr {$name in {rina cfa} ? "integrator_network" : "ota"}]
            set found [dict get $sizes $cell $name device]
            if {$found ne $device} {
                fail "$cell $name must be a $device, not a $found"
            }
        }
    }
    # nicktrim size predicts the network before it sizes the switches, so
    # they may be missing, but never one without the other
    set network [dict get $sizes integrator_network]
    if {[dict exists $network swna] != [dict exists $network swpa]} {
        fail "integrator_network needs both swna and swpa, or neither"
    }
    foreach {name device} {swna sg13_hv_nmos swpa sg13_hv_pmos} {
        if {[dict exists $network $name] && [dict get $network $name device] ne $device} {
            fail "integrator_network $name must be a $device, not a [dict get $network $name device]"
        }
    }
}

# Drawn width of a MOS entry in um, all units together
proc ::nicktrim::predict::width {entry} {
    return [expr {[dict get $entry wf] * [dict get $entry nf] * [dict get $entry units]}]
}

# Lookups

proc ::nicktrim::predict::point {tables corner entry vds vsb by value} {
    variable points
    set key [list $tables $corner [dict get $entry device] [dict get $entry l] $vds $vsb $by $value]
    if {![info exists points($key)]} {
        set points($key) [::nicktrim::tables::lookup $tables [dict get $entry device] $corner \
            [dict get $entry l] $vds $vsb $by $value]
    }
    return $points($key)
}

# Gate, drain and body bias of an entry as magnitudes, from its nodes
# (drain gate source bulk) in the topology
proc ::nicktrim::predict::bias {voltages nodes device} {
    set levels {}
    foreach node $nodes {
        if {![dict exists $voltages $node]} {
            fail "no voltage is predicted for node '$node'"
        }
        lappend levels [dict get $voltages $node]
    }
    lassign $levels drain gate source bulk
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    return [dict create vgs [expr {$sign * ($gate - $source)}] vds [expr {$sign * ($drain - $source)}] \
        vsb [expr {$sign * ($source - $bulk)}]]
}

# An OTA entry at its bias in state (voltages, tables, corner, wiring
# and ota): the gate voltage that carries a current, or the current at
# its own gate voltage
proc ::nicktrim::predict::entry_point {state entry by value} {
    set size [dict get $state ota $entry]
    set found [bias [dict get $state voltages] [dict get $state wiring $entry] [dict get $size device]]
    if {$by eq "vgs"} {
        set value [dict get $found vgs]
    }
    if {[catch {point [dict get $state tables] [dict get $state corner] $size \
            [dict get $found vds] [dict get $found vsb] $by $value} result]} {
        fail "at [dict get $state corner], ota $entry: $result"
    }
    return $result
}

proc ::nicktrim::predict::gate_for {state entry current} {
    set size [dict get $state ota $entry]
    return [dict get [entry_point $state $entry id_w [expr {$current / [width $size]}]] vgs]
}

proc ::nicktrim::predict::current_at {state entry} {
    set size [dict get $state ota $entry]
    return [expr {[dict get [entry_point $state $entry vgs {}] id_w] * [width $size]}]
}

# Drain capacitance of an entry with its fingers' shared drains
proc ::nicktrim::predict::drain_capacitance {entry cdd_w} {
    variable junction
    set nf [dict get $entry nf]
    set share [expr {(($nf + 1) / 2) / double($nf)}]
    set part [dict get $junction [dict get $entry device]]
    return [expr {$cdd_w * [width $entry] * (1 - $part + $part * $share)}]
}

# Operating point

# Node voltages and the current of each OTA entry in the ota_ac bench:
# outputs balanced, inputs at vcm. The mirrors are read from the tables
# at each copy's own drain voltage, and the first-stage loads m3 take
# what the pair leaves over m4. The CMFB pair splits its tail so that
# mc3 carries m3's current, which sets the output common mode (vcms).
proc ::nicktrim::predict::operating_point {sizes tables corner topology} {
    variable solved
    set key [list [dict get $sizes ota] $tables $corner $topology]
    if {![info exists solved($key)]} {
        set solved($key) [settle $sizes $tables $corner $topology]
    }
    return $solved($key)
}

proc ::nicktrim::predict::settle {sizes tables corner topology} {
    variable bias
    variable settle
    variable rounds
    set ota [dict get $sizes ota]
    set wiring [dict get $topology entries]
    set name [dict get $corner name]
    set vdd [expr {double([dict get $corner vdd])}]
    set vcm [expr {$vdd / 2}]

    set voltages [dict create vdd $vdd vss 0.0 vcm $vcm inp $vcm inn $vcm ibias 0.9 \
        pbias [expr {$vdd - 1.0}] tail [expr {$vcm + 1.0}] x1a 0.9 cmo 0.9 ctail [expr {$vcm + 1.0}] \
        vcms $vcm cmr 0.9]

    set settled 0
    for {set round 1} {$round <= $rounds && !$settled} {incr round} {
        set before $voltages
        dict set voltages x1b [dict get $voltages x1a]
        foreach node {outp outn sensep sensen za zb} {
            dict set voltages $node [dict get $voltages vcms]
        }
        set state [dict create voltages $voltages tables $tables corner $name wiring $wiring ota $ota]

        # bias mirrors
        dict set voltages ibias [gate_for $state mb0 $bias]
        dict set state voltages $voltages
        set reference [current_at $state mb1]
        dict set voltages pbias [expr {$vdd - [gate_for $state mb2 $reference]}]
        dict set state voltages $voltages
        set tail_current [current_at $state m5]
        set cmfb_current [current_at $state mc5]
        set second [current_at $state m6a]
        set sink [current_at $state m4a]

        # first stage and the loads that the CMFB sets
        set pair [expr {$tail_current / 2}]
        dict set voltages tail [expr {$vcm + [gate_for $state m1a $pair]}]
        set load [expr {$pair - $sink}]
        if {$load <= 0} {
            fail [format "at %s m4a sinks %.3g A of the pair's %.3g A, so m3a has no current" $name $sink $pair]
        }
        dict set voltages cmo [gate_for $state m3a $load]
        dict set voltages x1a [gate_for $state m7a $second]
        dict set state voltages $voltages
        set sensed [current_at $state mc3]
        set other [expr {$cmfb_current - $sensed}]
        if {$other <= 0} {
            fail [format "at %s mc3 needs %.3g A, more than the CMFB tail's %.3g A" $name $sensed $cmfb_current]
        }
        dict set voltages cmr [gate_for $state mc4 $other]
        dict set state voltages $voltages
        dict set voltages ctail [expr {$vcm + [gate_for $state mc2 $other]}]
        dict set state voltages $voltages
        dict set voltages vcms [expr {[dict get $voltages ctail] - [gate_for $state mc1 $sensed]}]

        set settled 1
        dict for {node value} $voltages {
            if {![dict exists $before $node] || abs($value - [dict get $before $node]) > $settle} {
                set settled 0
            }
        }
    }
    if {!$settled} {
        fail "the operating point at $name does not settle in $rounds rounds"
    }

    set currents [dict create mb0 $bias mb1 $reference mb2 $reference m5 $tail_current \
        m1a $pair m1b $pair m3a $load m3b $load m4a $sink m4b $sink m6a $second m6b $second \
        m7a $second m7b $second mc5 $cmfb_current mc1 $sensed mc3 $sensed mc2 $other mc4 $other]

    # every device at its settled bias
    set devices [dict create]
    dict for {entry current} $currents {
        set size [dict get $ota $entry]
        set bias_of [bias $voltages [dict get $wiring $entry] [dict get $size device]]
        set found [point $tables $name $size [dict get $bias_of vds] [dict get $bias_of vsb] id_w \
            [expr {$current / [width $size]}]]
        set gm [expr {[dict get $found gm_id] * $current}]
        dict set devices $entry [dict create id $current gm $gm gds [expr {$gm / [dict get $found gm_gds]}] \
            vdsat [expr {2.0 / [dict get $found gm_id]}] cgg [expr {[dict get $found cgg_w] * [width $size]}] \
            cdd [drain_capacitance $size [dict get $found cdd_w]]]
    }
    return [dict create voltages $voltages devices $devices]
}

# Passives

# Resistance of every rppd entry and capacitance of every cap_cmim entry
# of the sizes at a corner, from one ngspice run of the kit's models.
# The bars are measured as drawn. The plates are fitted as area and
# edge from two square plates, which is exact for the kit's model.
proc ::nicktrim::predict::passives {sizes corner folder} {
    variable passives_memo
    set kit [dict get $sizes kit]
    set settings [lmap key {process res cap vdd temp} {dict get $corner $key}]
    set bars {}
    dict for {cell entries} [dict remove $sizes kit] {
        dict for {name entry} $entries {
            if {[dict get $entry device] eq "rppd"} {
                set bar [list [dict get $entry w] [dict get $entry l]]
                if {![info exists passives_memo([list $kit $settings $bar])] && $bar ni $bars} {
                    lappend bars $bar
                }
            }
        }
    }
    set plates [list $kit $settings plates]
    if {[llength $bars] || ![info exists passives_memo($plates)]} {
        set lines [list "* nicktrim predict: passives at [dict get $corner name]" \
            [::nicktrim::ngspice::header $kit $corner]]
        set names {}
        set index 0
        foreach bar $bars {
            incr index
            lassign $bar w l
            lappend lines "vr$index r$index 0 0.1" "xr$index r$index 0 0 rppd w=${w}u l=${l}u"
            lappend names r$index
        }
        lappend lines "vc1 c1 0 dc 0 ac 1" "xc1 c1 0 cap_cmim w=5u l=5u" \
            "vc2 c2 0 dc 0 ac 1" "xc2 c2 0 cap_cmim w=15u l=15u" ".control" "op"
        # the values go to a file of their own, because ngspice's notes on
        # stderr can land inside printed lines
        for {set bar 1} {$bar <= $index} {incr bar} {
            lappend lines "let r$bar = -0.1 / i(vr$bar)" "print r$bar >> values.txt"
        }
        lappend lines "ac lin 1 1meg 1meg" \
            "let c1 = abs(imag(i(vc1)) / (2 * pi * 1e6))" "let c2 = abs(imag(i(vc2)) / (2 * pi * 1e6))" \
            "print c1 >> values.txt" "print c2 >> values.txt" ".endc" ".end"
        file delete [file join $folder values.txt]
        ::nicktrim::ngspice::run $kit $folder [join $lines \n]\n
        set channel [open [file join $folder values.txt] r]
        set values [::nicktrim::ngspice::values [read $channel] [list {*}$names c1 c2]]
        close $channel
        foreach bar $bars name $names {
            set passives_memo([list $kit $settings $bar]) [dict get $values $name]
        }
        # c = area w l + edge 2 (w + l) through the two plates
        set small [expr {[dict get $values c1] / 25.0}]
        set large [expr {[dict get $values c2] / 225.0}]
        set edge [expr {($small - $large) / (4.0 / 5 - 4.0 / 15)}]
        set passives_memo($plates) [list [expr {$small - 4.0 * $edge / 5}] $edge]
    }

    lassign $passives_memo($plates) area edge
    set result [dict create]
    dict for {cell entries} [dict remove $sizes kit] {
        dict for {name entry} $entries {
            switch -- [dict get $entry device] {
                rppd {
                    set bar [list [dict get $entry w] [dict get $entry l]]
                    dict set result $name [expr {[dict get $entry units] * $passives_memo([list $kit $settings $bar])}]
                }
                cap_cmim {
                    set w [dict get $entry w]
                    set l [dict get $entry l]
                    dict set result $name [expr {[dict get $entry units] * ($area * $w * $l + 2 * $edge * ($w + $l))}]
                }
            }
        }
    }
    return $result
}

# Reset switch

# Conductance of a switch at VDS = 0, both ends at vcm. The tables start
# at VDS = 0.2 V and stop at VSB = 1 V, while the switch sits at VSB =
# vdd/2. So the threshold is carried on beyond the last body bias in
# sqrt(0.8 V + VSB), as the lookup mixes it, the VSB = 1 V curve is read
# at the same overdrive, and the triode curve is taken back to VDS = 0:
# with ID = b (Vov VDS - VDS^2 / 2), ID/VDS = b (Vov - VDS/2) and
# gds = b (Vov - VDS), so b Vov = 2 ID/VDS - gds.
proc ::nicktrim::predict::switch_conductance {tables corner entry vgs vsb} {
    set table [::nicktrim::tables::load $tables [dict get $corner name] [dict get $entry device]]
    set grid [dict get $table vsb]
    set top [lindex $grid end]
    set below [lindex $grid end-1]
    set vds [lindex [dict get $table vds] 0]
    set name [dict get $corner name]
    set shift 0.0
    if {$vsb > $top} {
        set high [dict get [point $tables $name $entry $vds $top vgs $vgs] vth]
        set low [dict get [point $tables $name $entry $vds $below vgs $vgs] vth]
        set slope [expr {($high - $low) / (sqrt(0.8 + $top) - sqrt(0.8 + $below))}]
        set shift [expr {$slope * (sqrt(0.8 + $vsb) - sqrt(0.8 + $top))}]
        set vsb $top
    }
    set found [point $tables $name $entry $vds $vsb vgs [expr {$vgs - $shift}]]
    set current [expr {[dict get $found id_w] * [width $entry]}]
    set gds [expr {[dict get $found gm_id] * $current / [dict get $found gm_gds]}]
    return [expr {2 * $current / $vds - $gds}]
}

# The slower pole of s^2 + (a + b + wu) s + a wu with a = 1 / (Ron Cf)
# and b = 1 / (Rin Cf): the decay of Cf through the closed reset
proc ::nicktrim::predict::reset_tau {ron rin cf wu} {
    set a [expr {1.0 / ($ron * $cf)}]
    set b [expr {1.0 / ($rin * $cf)}]
    set sum [expr {$a + $b + $wu}]
    return [expr {2.0 / ($sum - sqrt($sum * $sum - 4 * $a * $wu))}]
}

# The OTA's half circuit driven at in, as in the integrator: loaded by
# its Cf in series with Rin, the comparator and the sense string
proc ::nicktrim::predict::loaded_ota {devices parts rin cf} {
    variable comparator
    set elements [half_ota $devices $parts in out 0]
    lappend elements {v drive in 0 1.0} [list c out 0 $comparator] [list r out 0 [dict get $parts rsa]] \
        [list c out 0 [dict get $parts csa]] [list c out load $cf] [list r load 0 $rin]
    return $elements
}

proc ::nicktrim::predict::integrating_band {devices parts rin cf} {
    return [band_gbw [loaded_ota $devices $parts $rin $cf] in out]
}

proc ::nicktrim::predict::gain_factor {gbw tau} {
    return [expr {1.0 / (1 + 1.0 / (2 * acos(-1) * $gbw * $tau))}]
}

# The OTA's GBW in the integrating band: the mean of |A(f)| f over points
# spaced evenly in log f, with elements driven at in and read at out
proc ::nicktrim::predict::band_gbw {elements input output} {
    variable band_from
    variable band_to
    variable band_points
    set circuit [system $elements]
    set sum 0.0
    for {set step 0} {$step < $band_points} {incr step} {
        set f [expr {$band_from * pow($band_to / $band_from, double($step) / ($band_points - 1))}]
        set values [response $circuit $f]
        lassign [cdiv [dict get $values $output] [dict get $values $input]] real imaginary
        set sum [expr {$sum + hypot($real, $imaginary) * $f}]
    }
    return [expr {$sum / $band_points}]
}

# Output zero error for an input offset vos: the offset stands amplified
# by 1 + Ron/Rin when the reset opens, and the ramp adds k (25 ns - td) /
# tau_i times it by the decision (A BiCMOS Synchronous Pulse Discriminator
# for the LHCb Calorimeter System, Section IV.A, recomputed for CMOS)
proc ::nicktrim::predict::oze_factor {ron rin k tau} {
    variable window
    variable td
    return [expr {1.0 + double($ron) / $rin + $k * ($window - $td) / $tau}]
}

# The devices of the offset model, from the offset entry of the targets:
# the pair and the first-stage loads, side a of each
proc ::nicktrim::predict::offset_devices {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root design targets.tcl]
    }
    set targets [::nicktrim::size::read_targets $path]
    dict for {name entry} [dict get $targets ota] {
        if {[lindex $entry 0] eq "offset"} {
            return [dict create pair [::nicktrim::size::field ota $name $entry pair text] \
                loads [::nicktrim::size::field ota $name $entry loads text]]
        }
    }
    fail "'$path' has no offset entry"
}

# Weights of the offset model: a threshold shift on side a of a group moves
# the input offset by weight times the shift, and on side b by minus that.
# delvto raises |VTH| of either polarity, so a slower pair device is
# offset by lowering its own gate (-1), and a slower load by raising it
# (gm of the load over gm of the pair). gm is a dict of each group's gm.
proc ::nicktrim::predict::offset_weights {model gm} {
    set pair [dict get $model pair]
    set weights [dict create $pair -1.0]
    foreach load [dict get $model loads] {
        dict set weights $load [expr {double([dict get $gm $load]) / [dict get $gm $pair]}]
    }
    return $weights
}

# The input offset of one draw, from each unit's threshold shift; shifts
# maps a unit's name (m1a_2, m3b) to its delvto in V. A side's shift is
# the mean over its units, and side b is named with b for a.
proc ::nicktrim::predict::draw_offset {weights shifts} {
    set vos 0.0
    dict for {group weight} $weights {
        set twin [regsub {a$} $group b]
        if {$twin eq $group} {
            fail "offset group '$group' does not end in a"
        }
        set sides {}
        foreach name [list $group $twin] {
            set units [dict keys $shifts $name]
            lappend units {*}[lsort -dictionary [dict keys $shifts ${name}_*]]
            if {[llength $units] == 0} {
                fail "the draw gives no threshold shift of $name"
            }
            set sum 0.0
            foreach unit $units {
                set sum [expr {$sum + [dict get $shifts $unit]}]
            }
            lappend sides [expr {$sum / [llength $units]}]
        }
        set vos [expr {$vos + $weight * ([lindex $sides 0] - [lindex $sides 1])}]
    }
    return $vos
}

proc ::nicktrim::predict::two_stage_gain {gm1 gds1 gm2 gds2} {
    return [expr {$gm1 / $gds1 * $gm2 / $gds2}]
}

# Half circuits

# Elements of a MOS: gm and gds from drain to source, the gate
# capacitance to the source, the drain capacitance to ground, and the
# drain's transcapacitance Cdg, which
# gives the pair its excess phase. The tables hold no Cdg. A charge
# partition of 40/60 gives 4/15 of W L Cox against 2/3 at the gate, and
# with the overlaps ngspice reads Cdg = 0.33 Cgg for a unit of m1 and
# 0.32 Cgg for m7 at tt, so we take Cgg / 3. times puts that many in
# parallel; control, when given, replaces the gate and source as the
# controlling nodes.
proc ::nicktrim::predict::mos {device drain gate source {times 1} {control ""}} {
    if {$control eq ""} {
        set control [list $gate $source]
    }
    set gm [expr {$times * [dict get $device gm]}]
    set cgg [expr {$times * [dict get $device cgg]}]
    return [list [list vccs $drain $source {*}$control $gm] \
        [list tc $drain $source {*}$control [expr {-$cgg / 3.0}]] \
        [list g $drain $source [expr {$times * [dict get $device gds]}]] \
        [list c $gate $source $cgg] \
        [list c $drain 0 [expr {$times * [dict get $device cdd]}]]]
}

# The OTA's differential half: the pair's drain x1, the Miller plate to z,
# Rz to the output side, m7 and m6 at side. The pair is driven from gate,
# with its sign reversed when invert is set. Nodes that hold still in
# the differential mode (tail, cmo, pbias, vcms) are ground.
proc ::nicktrim::predict::half_ota {devices parts gate side invert} {
    set control [expr {$invert ? [list 0 $gate] : [list $gate 0]}]
    return [list {*}[mos [dict get $devices m1a] x1 $gate 0 1 $control] \
        {*}[mos [dict get $devices m3a] x1 0 0] \
        {*}[mos [dict get $devices m4a] x1 0 0] \
        {*}[mos [dict get $devices m7a] $side x1 0] \
        {*}[mos [dict get $devices m6a] $side 0 0] \
        [list c x1 z [dict get $parts cca]] \
        [list r z $side [dict get $parts rza]]]
}

# The common-mode half: both halves in parallel, with the sense strings,
# the CMFB pair, its diodes and the tail nodes in full. The pair's source
# side is taken as its drain side, for want of a column in the tables.
proc ::nicktrim::predict::common_mode {devices parts rin cf comparator} {
    set elements {}
    foreach {entry drain gate source times} {m1a x1 s tail 2 m3a x1 cmo 0 2 m4a x1 0 0 2 m7a side x1 0 2
            m6a side 0 0 2 m5 tail 0 0 1 mc1 cmo vcms ctail 1 mc2 cmr 0 ctail 1 mc3 cmo cmo 0 1
            mc4 cmr cmr 0 1 mc5 ctail 0 0 1} {
        lappend elements {*}[mos [dict get $devices $entry] $drain $gate $source $times]
    }
    foreach {entry node times} {m1a tail 2 mc1 ctail 1 mc2 ctail 1} {
        lappend elements [list c $node 0 [expr {$times * [dict get $devices $entry cdd]}]]
    }
    lappend elements [list r s 0 [expr {$rin / 2}]] [list c out s [expr {2 * $cf}]] \
        [list c x1 z [expr {2 * [dict get $parts cca]}]] [list r z side [expr {[dict get $parts rza] / 2}]] \
        {v probe side out 1.0} {i 0 out 1.0} [list c out 0 [expr {2 * $comparator}]] \
        [list r out vcms [expr {[dict get $parts rsa] / 2}]] [list c out vcms [expr {2 * [dict get $parts csa]}]]
    return $elements
}

# Figures of one corner

# Predicted figures of the sizes at a corner (a dict of the limits file)
# from that corner's tables. folder holds the passives' ngspice run.
proc ::nicktrim::predict::corner {sizes tables corner {folder ""}} {
    variable root
    variable bench_cf
    variable bench_rin
    variable comparator
    check_sizes $sizes
    foreach key {name process res cap vdd temp} {
        if {![dict exists $corner $key]} {
            fail "the corner has no '$key'"
        }
    }
    set name [dict get $corner name]
    if {$folder eq ""} {
        set folder [file join $root build predict runs $name]
    }
    set topology [::nicktrim::netlist::topology ota]
    set solved [operating_point $sizes $tables $corner $topology]
    set devices [dict get $solved devices]
    set parts [passives $sizes $corner $folder]

    # per side: the pair's units together
    set ota [dict get $sizes ota]
    set rsense [dict get $parts rsa]
    set pair [dict get $devices m1a]
    set gm1 [dict get $pair gm]
    set first_load [expr {[dict get $pair gds] + [dict get $devices m3a gds] + [dict get $devices m4a gds]}]
    set gm7 [dict get $devices m7a gm]
    set second_load [expr {[dict get $devices m6a gds] + [dict get $devices m7a gds] + 1.0 / $rsense}]
    set gain [two_stage_gain $gm1 $first_load $gm7 $second_load]

    # the ota_ac bench: the half circuit driven at the pair's gate
    set elements [half_ota $devices $parts in out 0]
    lappend elements {v drive in 0 1.0} [list c out 0 $comparator] [list r out 0 $rsense] \
        [list c out 0 [dict get $parts csa]] [list c out load $bench_cf] [list r load 0 $bench_rin]
    set open [margin [transfer $elements in out] "the OTA's gain"]

    # the integrator's differential loop: s is sumn, whose Cf returns to outp
    set rin [dict get $parts rina]
    set cf [dict get $parts cfa]
    set elements [half_ota $devices $parts s side 1]
    lappend elements {v probe side out 1.0} {i 0 out 1.0} [list c out 0 $comparator] \
        [list r out 0 $rsense] [list c out 0 [dict get $parts csa]] \
        [list c out s $cf] [list r s 0 $rin]
    set loop [margin [return_ratio $elements side out] "the differential loop"]
    set common [margin [return_ratio [common_mode $devices $parts $rin $cf $comparator] side out] \
        "the common-mode loop"]

    set loop_unity [dict get $loop unity_hz]
    set figures [dict create \
        dc_gain_db [expr {20 * log10($gain)}] \
        unity_mhz [expr {[dict get $open unity_hz] / 1e6}] \
        loop_unity_mhz [expr {$loop_unity / 1e6}] \
        phase_margin_deg [dict get $loop phase_margin_deg] \
        cm_phase_margin_deg [dict get $common phase_margin_deg]]
    set values [dict create rin_ohm $rin cf_f $cf cm_unity_mhz [expr {[dict get $common unity_hz] / 1e6}] \
        ota_phase_deg [dict get $open phase_margin_deg] voltages [dict get $solved voltages]]

    # reset closed: the switch pair at vcm
    set network [dict get $sizes integrator_network]
    if {[dict exists $network swna]} {
        set vdd [expr {double([dict get $corner vdd])}]
        set vcm [expr {$vdd / 2}]
        # A switch that the tables cannot answer leaves its figure out,
        # with the reason, so that the other figures are still compared.
        if {[catch {
            expr {[switch_conductance $tables $corner [dict get $network swna] [expr {$vdd - $vcm}] $vcm]
                + [switch_conductance $tables $corner [dict get $network swpa] $vcm [expr {$vdd - $vcm}]]}
        } conductance]} {
            dict set figures unpredicted reset_tau_ns "at $name, the reset switches: $conductance"
        } else {
            set ron [expr {1.0 / $conductance}]
            set wu [expr {2 * acos(-1) * [dict get $open unity_hz]}]
            dict set figures reset_tau_ns [expr {1e9 * [reset_tau $ron $rin $cf $wu]}]
            dict set values ron_ohm $ron
        }
    }
    # the gain factor from the OTA's gain in the integrating band, loaded
    # by its Cf in series with Rin, not from the loop unity (R18)
    set gbw [integrating_band $devices $parts $rin $cf]
    set tau [expr {$rin * $cf}]
    set k [gain_factor $gbw $tau]
    dict set figures gain_factor_k $k
    dict set figures tau_i_ns [expr {$tau * 1e9}]
    dict set values band_gbw_mhz [expr {$gbw / 1e6}]

    # input offset sigma from the kit's A_VT, and the output zero error
    set model [offset_devices]
    set vos 0.0
    foreach {group sigma} [::nicktrim::size::offset_groups [dict get $sizes kit] $ota $devices \
            [dict get $model pair] [dict get $model loads]] {
        set vos [expr {hypot($vos, $sigma)}]
    }
    dict set figures vos_sigma_mv [expr {$vos * 1e3}]
    if {[dict exists $values ron_ohm]} {
        set factor [oze_factor [dict get $values ron_ohm] $rin $k $tau]
        dict set figures oze_factor $factor
        dict set figures oze_sigma_mv [expr {$vos * $factor * 1e3}]
    } else {
        dict set figures unpredicted oze_sigma_mv "at $name, no Ron of the reset switches"
    }

    # one row per drawn unit
    set rows [dict create]
    foreach entry [dict keys [dict get $topology entries]] {
        if {![dict exists $devices $entry]} continue
        set units [dict get $ota $entry units]
        set device [dict get $devices $entry]
        for {set unit 1} {$unit <= $units} {incr unit} {
            set item [::nicktrim::netlist::label $entry $units $unit]
            dict set rows $item [dict create id [expr {[dict get $device id] / $units}] \
                gm [expr {[dict get $device gm] / $units}] gds [expr {[dict get $device gds] / $units}] \
                vdsat [dict get $device vdsat]]
        }
    }
    dict set figures devices $rows
    dict set figures values $values
    return $figures
}

# Prediction file

proc ::nicktrim::predict::write {folder corner figures} {
    variable summary
    set rows [list "# Generated by bin/nicktrim predict from design/sizes.tcl and build/tables. Do not edit." \
        "# corner $corner" "figure,item,value"]
    if {[catch {dict size $figures}]} {
        fail "the figures of $corner are not a list of names and values"
    }
    if {![dict exists $figures devices]} {
        fail "the figures of $corner hold no devices"
    }
    if {[catch {dict size [dict get $figures devices]}]} {
        fail "the devices of $corner are not a list of items and figures"
    }
    dict for {item device} [dict get $figures devices] {
        if {[catch {dict size $device}]} {
            fail "at $corner, $item is not a list of quantities and values"
        }
        foreach quantity {id gm gds vdsat} {
            if {![dict exists $device $quantity]} {
                fail "at $corner, $item has no $quantity"
            }
            set value [dict get $device $quantity]
            if {![::nicktrim::finite $value]} {
                fail "at $corner, the $quantity of $item is '$value', not a number"
            }
            lappend rows [format "%s,%s,%.5g" $quantity $item $value]
        }
    }
    foreach {figure item} $summary {
        if {[dict exists $figures $figure]} {
            set value [dict get $figures $figure]
            if {![::nicktrim::finite $value]} {
                fail "at $corner, $figure is '$value', not a number"
            }
            lappend rows [format "%s,%s,%.5g" $figure $item $value]
        }
    }
    if {[dict exists $figures unpredicted]} {
        if {[catch {dict size [dict get $figures unpredicted]}]} {
            fail "at $corner, the figures left out are not a list of names and reasons"
        }
        dict for {figure reason} [dict get $figures unpredicted] {
            lappend rows "# not predicted: $figure: $reason"
        }
    }
    file mkdir $folder
    set path [file join $folder $corner.csv]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}
