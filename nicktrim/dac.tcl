# Threshold DAC: the bench's figures (DNL, INL, monotonicity) and the
# sizing of its ladder, switches and output plates

namespace eval ::nicktrim::dac {
    # largest modulus; the reference spans 64 LSB
    variable modulus 63
    variable span 64

    # codes of the bench as their names: n63 .. n1 n0 for a negative sign,
    # p0 p1 .. p63 for a positive one, in rising order
    variable names {}
    for {set code 63} {$code >= 0} {incr code -1} { lappend names n$code }
    for {set code 0} {$code <= 63} {incr code} { lappend names p$code }

    # codes whose INL is printed on its own (design review A4)
    variable marked {n63 n32 n1 p1 p32 p63}
}

proc ::nicktrim::dac::fail {message} {
    return -code error -errorcode {NICKTRIM DAC} "dac: $message"
}

# The signed value of a code name
proc ::nicktrim::dac::value {name} {
    if {![regexp {^([np])(\d+)$} $name -> sign code]} {
        fail "'$name' is no code"
    }
    set code [scan $code %d]
    return [expr {$sign eq "n" ? -$code : $code}]
}

# Bench output

# What the bench wrote, as a dict of names to volts: the reference, the
# 128 codes and the half-LSB leg at +0 and +63. Every line must read
# "name = number", and each name must come exactly once.
proc ::nicktrim::dac::read {path} {
    variable names
    if {![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set text [string trim [::read $channel]]
    close $channel
    if {$text eq ""} {
        fail "'$path' is empty"
    }
    set expected [list ref {*}$names half0 half63]
    set measured [::nicktrim::measured $path [split $text \n] $expected ::nicktrim::dac::fail]
    if {[dict get $measured ref] <= 0} {
        fail "'$path' gives a reference of [dict get $measured ref] V"
    }
    return $measured
}

# Figures

# Steps between neighbouring signed codes, as a list of lower name, upper
# name and step in LSB. Both zero codes lie between -1 and +1, so each
# is a neighbour of both.
proc ::nicktrim::dac::steps {measured lsb} {
    variable modulus
    set steps {}
    for {set code -$modulus} {$code < $modulus} {incr code} {
        foreach lower [level_names $code] {
            foreach upper [level_names [expr {$code + 1}]] {
                lappend steps [list $lower $upper \
                    [expr {([dict get $measured $upper] - [dict get $measured $lower]) / $lsb}]]
            }
        }
    }
    return $steps
}

proc ::nicktrim::dac::level_names {code} {
    if {$code == 0} {
        return {n0 p0}
    }
    return [expr {$code < 0 ? "n[expr {-$code}]" : "p$code"}]
}

# dnl_lsb is the largest |DNL| over the steps and the two zero codes
# against each other (whose step should be none), dnl_code the signed
# code above that step. monotonic is 1 when no step falls. INL is against
# the ideal line of ref/64 a code through zero. The half-LSB figures are
# the leg's own step at +0 and +63, in LSB.
proc ::nicktrim::dac::figures {measured} {
    variable span
    variable marked
    set lsb [expr {[dict get $measured ref] / $span}]

    set worst [expr {abs([dict get $measured p0] - [dict get $measured n0]) / $lsb}]
    set worst_code 0
    set monotonic 1
    foreach step [steps $measured $lsb] {
        lassign $step lower upper size
        if {$size < 0} {
            set monotonic 0
        }
        if {abs($size - 1.0) > $worst} {
            set worst [expr {abs($size - 1.0)}]
            set worst_code [value $upper]
        }
    }

    set inl 0.0
    set marks {}
    dict for {name level} $measured {
        if {![regexp {^[np]\d+$} $name]} continue
        set error [expr {$level / $lsb - [value $name]}]
        set inl [expr {max($inl, abs($error))}]
        if {$name in $marked} {
            dict set marks inl_$name $error
        }
    }

    set result [dict create dnl_lsb $worst monotonic $monotonic dnl_code $worst_code inl_lsb $inl]
    foreach name $marked {
        dict set result inl_$name [dict get $marks inl_$name]
    }
    dict set result half_lsb [expr {([dict get $measured half0] - [dict get $measured p0]) / $lsb}]
    dict set result half63_lsb [expr {([dict get $measured half63] - [dict get $measured p63]) / $lsb}]
    dict set result lsb_mv [expr {$lsb * 1e3}]
    return $result
}

# The figures that the bench prints, from the file in its run folder
proc ::nicktrim::dac::run_figures {folder} {
    return [figures [read [file join $folder dac.txt]]]
}

# The printed lines of the figures
proc ::nicktrim::dac::report {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name in {monotonic dnl_code}} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.4g" $name $value]
        }
    }
    return [join $lines \n]
}

# Sizing

namespace eval ::nicktrim::dac {
    # keys of each group of the targets' dac section
    variable groups {
        ladder {unit widths aim sigmas}
        switch {share margin nmos_l pmos_l finger}
        cross {ron nmos_l pmos_l ratio finger}
        driver {nmos_w pmos_w l}
        output {capacitance time share within}
    }
    # width in um that the first switch runs start from
    variable first_width 10.0
    # the bars in the ladder model's order: two in each leg from leg 0 up,
    # two in the termination, one between each pair of junctions
    variable bars 22
    # sensitivities already worked out, by unit and the two Ron
    variable sensitivities {}
}

# The dac section of the targets, each group checked
proc ::nicktrim::dac::targets {targets} {
    variable groups
    if {![dict exists $targets dac]} {
        fail "the targets have no dac section"
    }
    set section [dict get $targets dac]
    if {[catch {dict size $section}]} {
        fail "the targets' dac section is not a list of groups"
    }
    foreach name [dict keys $section] {
        if {![dict exists $groups $name]} {
            fail "the targets' dac section has an unknown group '$name'"
        }
    }
    dict for {name keys} $groups {
        if {![dict exists $section $name]} {
            fail "the targets' dac section has no $name group"
        }
        set group [dict get $section $name]
        if {[catch {dict size $group}]} {
            fail "$name is not a list of keys and values"
        }
        foreach key [dict keys $group] {
            if {$key ni $keys} {
                fail "$name takes no '$key'"
            }
        }
        foreach key $keys {
            if {![dict exists $group $key]} {
                fail "$name: missing '$key'"
            }
            set values [dict get $group $key]
            if {$key ne "widths" && [llength $values] != 1} {
                fail "$name: '$key' must be a positive number, not '$values'"
            }
            if {[llength $values] == 0} {
                fail "$name: '$key' gives no width"
            }
            foreach value $values {
                if {![::nicktrim::finite $value] || $value <= 0} {
                    fail "$name: '$key' must be a positive number, not '$value'"
                }
            }
        }
    }
    foreach {name key} {switch share output share} {
        if {[dict get $section $name $key] >= 1} {
            fail "$name: '$key' must be below 1, not '[dict get $section $name $key]'"
        }
    }
    if {[dict get $section switch margin] < 1} {
        fail "switch: 'margin' must be 1 or more, not '[dict get $section switch margin]'"
    }
    return $section
}

# The kit's rppd mismatch

proc ::nicktrim::dac::mismatch_file {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    return [file join $::env(PDK_ROOT) $kit libs.tech ngspice models resistors_mod_mismatch.lib]
}

# The local variation of an rppd bar from the model's smm_rsh (% um),
# smm_w and smm_l (um^1.5), inside the rppd subcircuit of the file
proc ::nicktrim::dac::rppd_mismatch {path} {
    if {![file readable $path]} {
        fail "cannot read the kit's resistor mismatch '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {![regexp -nocase {\n\.subckt\s+rppd\s(.*?)\n\.ends} \n$text -> body]} {
        fail "'$path' has no rppd subcircuit"
    }
    set result {}
    foreach key {smm_rsh smm_w smm_l} {
        set values [lmap {line value} [regexp -all -line -inline "^\\+\\s*$key\\s*=\\s*(\\S+)" $body] {set value}]
        if {[llength $values] == 0} {
            fail "'$path' gives rppd no $key"
        }
        if {[llength $values] > 1} {
            fail "'$path' gives rppd $key more than once: [join $values {, }]"
        }
        set value [lindex $values 0]
        if {![::nicktrim::finite $value] || $value <= 0} {
            fail "'$path' gives rppd $key as '$value', not a positive number"
        }
        dict set result [string range $key 4 end] $value
    }
    return $result
}

# Relative sigma of one bar w by l um whose body is share of its
# resistance, the heads taking the rest without variation
proc ::nicktrim::dac::bar_sigma {mismatch w l share} {
    foreach {name value} [list w $w l $l share $share] {
        if {![::nicktrim::finite $value] || $value <= 0} {
            fail "bar sigma: $name must be a positive number, not '$value'"
        }
    }
    set sheet [expr {[dict get $mismatch rsh] / 100.0 / sqrt($w * $l)}]
    set width [expr {[dict get $mismatch w] / sqrt($l) / $w}]
    set length [expr {[dict get $mismatch l] / sqrt($w) / $l}]
    return [expr {$share * sqrt($sheet * $sheet + $width * $width + $length * $length)}]
}

# Ladder model

# Solves a x = b by elimination with partial pivoting; a is a list of rows
proc ::nicktrim::dac::solve {a b} {
    set size [llength $b]
    for {set row 0} {$row < $size} {incr row} {
        lset a $row [concat [lindex $a $row] [lindex $b $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $a $pivot $column] == 0} {
            fail "the ladder model is singular"
        }
        set swap [lindex $a $pivot]
        lset a $pivot [lindex $a $column]
        lset a $column $swap
        set top [lindex $a $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set line [lindex $a $row]
            set factor [expr {[lindex $line $column] / [lindex $top $column]}]
            if {$factor == 0} continue
            set new {}
            foreach x $line y $top {
                lappend new [expr {$x - $factor * $y}]
            }
            lset a $row $new
        }
    }
    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set line [lindex $a $row]
        set sum [lindex $line end]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $line $column] * [lindex $x $column]}]
        }
        lset x $row [expr {$sum / [lindex $line $row]}]
    }
    return $x
}

# Output of the ladder for a code (0 to 63) and the half-LSB leg, as a
# share of refp - refn above refn. resistances gives the 22 bars in the
# model's order; a leg switched to refp adds ron_p, one on refn ron_n.
proc ::nicktrim::dac::level {resistances ron_p ron_n code {half 0}} {
    variable bars
    if {[llength $resistances] != $bars} {
        fail "the ladder model takes $bars bars, not [llength $resistances]"
    }
    set matrix {}
    for {set row 0} {$row < 7} {incr row} {
        lappend matrix [lrepeat 7 0.0]
    }
    set currents [lrepeat 7 0.0]
    for {set leg 0} {$leg < 7} {incr leg} {
        set on [expr {$leg == 0 ? $half : ($code >> ($leg - 1)) & 1}]
        set r [expr {[lindex $resistances [expr {2 * $leg}]] + [lindex $resistances [expr {2 * $leg + 1}]] \
            + ($on ? $ron_p : $ron_n)}]
        lset matrix $leg $leg [expr {[lindex $matrix $leg $leg] + 1.0 / $r}]
        if {$on} {
            lset currents $leg [expr {[lindex $currents $leg] + 1.0 / $r}]
        }
    }
    set r [expr {[lindex $resistances 14] + [lindex $resistances 15]}]
    lset matrix 0 0 [expr {[lindex $matrix 0 0] + 1.0 / $r}]
    for {set junction 1} {$junction < 7} {incr junction} {
        set g [expr {1.0 / [lindex $resistances [expr {15 + $junction}]]}]
        set below [expr {$junction - 1}]
        lset matrix $junction $junction [expr {[lindex $matrix $junction $junction] + $g}]
        lset matrix $below $below [expr {[lindex $matrix $below $below] + $g}]
        lset matrix $junction $below [expr {[lindex $matrix $junction $below] - $g}]
        lset matrix $below $junction [expr {[lindex $matrix $below $junction] - $g}]
    }
    return [lindex [solve $matrix $currents] 6]
}

# DNL of each step of the positive codes, 0 to 1 up to 62 to 63, in LSB
proc ::nicktrim::dac::model_dnl {resistances ron_p ron_n} {
    variable span
    set levels {}
    for {set code 0} {$code < 64} {incr code} {
        lappend levels [level $resistances $ron_p $ron_n $code]
    }
    set steps {}
    foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
        lappend steps [expr {($upper - $lower) * $span - 1.0}]
    }
    return $steps
}

# Each step's DNL in the ladder of unit bars with the switches' Ron, and
# its spread for a relative sigma of 1 on every bar on its own
proc ::nicktrim::dac::sensitivity {unit ron_p ron_n} {
    variable bars
    set nominal [lrepeat $bars $unit]
    set steps [model_dnl $nominal $ron_p $ron_n]
    set nudge 1e-4
    set squares [lrepeat [llength $steps] 0.0]
    for {set bar 0} {$bar < $bars} {incr bar} {
        set moved $nominal
        lset moved $bar [expr {$unit * (1 + $nudge)}]
        set index 0
        foreach step [model_dnl $moved $ron_p $ron_n] base $steps {
            set slope [expr {($step - $base) / $nudge}]
            lset squares $index [expr {[lindex $squares $index] + $slope * $slope}]
            incr index
        }
    }
    return [dict create steps $steps spreads [lmap square $squares {expr {sqrt($square)}}]]
}

# Predicted DNL for bars of a relative sigma: the largest sigma of a step
# and the code above it, the largest systematic DNL, and the worst
# |DNL| plus sigmas times its sigma over the steps with its code
proc ::nicktrim::dac::judge {sensitivity sigma sigmas} {
    set result [dict create worst -1 code 0 sigma -1 sigma_code 0 systematic 0.0]
    set code 1
    foreach step [dict get $sensitivity steps] spread [dict get $sensitivity spreads] {
        set spread [expr {$sigma * $spread}]
        set total [expr {abs($step) + $sigmas * $spread}]
        if {$total > [dict get $result worst]} {
            dict set result worst $total
            dict set result code $code
        }
        if {$spread > [dict get $result sigma]} {
            dict set result sigma $spread
            dict set result sigma_code $code
        }
        if {abs($step) > abs([dict get $result systematic])} {
            dict set result systematic $step
        }
        incr code
    }
    return $result
}

# A resistor into a conductance matrix; node -1 is ground
proc ::nicktrim::dac::stamp {matrix a b r} {
    upvar $matrix g
    set conductance [expr {1.0 / $r}]
    foreach {i j} [list $a $b $b $a] {
        if {$i < 0} continue
        lset g $i $i [expr {[lindex $g $i $i] + $conductance}]
        if {$j >= 0} {
            lset g $i $j [expr {[lindex $g $i $j] - $conductance}]
        }
    }
}

# A bar with half its capacitance at each end
proc ::nicktrim::dac::stamp_bar {matrix capacitances a b r cap} {
    upvar $matrix g $capacitances c
    stamp g $a $b $r
    foreach node [list $a $b] {
        if {$node >= 0} {
            lset c $node [expr {[lindex $c $node] + $cap / 2.0}]
        }
    }
}

# Settling of thp through the ladder, the cross switch and the output
# plate, with the ladder at code 63. Each bar's capacitance is split
# between its ends, the switches are resistors to their references, and
# c_out holds the plate and the cross switches' own capacitance.
# tau_code is the first moment of the step from code 0 to 63, and
# tau_sign that of the sign's swap at 63, when thp starts at refn.
proc ::nicktrim::dac::settling {unit bar_c ron_p ron_n ron_cross c_out} {
    # nodes: junctions 0 to 6, leg middles 7 to 13, termination middle
    # 14, switch ends 15 to 21, thp 22
    set size 23
    set g {}
    for {set row 0} {$row < $size} {incr row} {
        lappend g [lrepeat $size 0.0]
    }
    set c [lrepeat $size 0.0]
    set drive [lrepeat $size 0.0]
    for {set leg 0} {$leg < 7} {incr leg} {
        stamp_bar g c $leg [expr {7 + $leg}] $unit $bar_c
        stamp_bar g c [expr {7 + $leg}] [expr {15 + $leg}] $unit $bar_c
        set ron [expr {$leg == 0 ? $ron_n : $ron_p}]
        stamp g [expr {15 + $leg}] -1 $ron
        if {$leg > 0} {
            lset drive [expr {15 + $leg}] [expr {1.0 / $ron}]
        }
    }
    stamp_bar g c 0 14 $unit $bar_c
    stamp_bar g c 14 -1 $unit $bar_c
    for {set junction 1} {$junction < 7} {incr junction} {
        stamp_bar g c [expr {$junction - 1}] $junction $unit $bar_c
    }
    stamp g 6 22 $ron_cross
    lset c 22 [expr {[lindex $c 22] + $c_out}]

    set final [solve $g $drive]
    set charge [lmap node $final cap $c {expr {$node * $cap}}]
    set tau_code [expr {[lindex [solve $g $charge] 22] / [lindex $final 22]}]
    set held [lrepeat $size 0.0]
    lset held 22 [lindex $c 22]
    set tau_sign [lindex [solve $g $held] 22]
    return [dict create tau_code $tau_code tau_sign $tau_sign]
}

# Kit measurements

# An instance line of a MOS entry
proc ::nicktrim::dac::device {name nodes entry} {
    return [format "%s %s %s w=%gu l=%gu ng=%d" $name $nodes [dict get $entry device] \
        [expr {[dict get $entry wf] * [dict get $entry nf]}] [dict get $entry l] [dict get $entry nf]]
}

# One ngspice run at a corner: each bar's resistance and capacitance,
# the bit switches' Ron with 1 mV across them at their references (the
# PMOS in its well on refp), the cross switch's Ron at refn and refp, and
# the capacitance of a cross switch held off and of one held on. bars is
# a list of w and l pairs in um, devices a dict of the MOS entries
# nmos, pmos, cross_n and cross_p.
proc ::nicktrim::dac::measure {kit corner folder bars devices} {
    set lines [list "* nicktrim size: dac at [dict get $corner name]" \
        [::nicktrim::ngspice::header $kit $corner] \
        "vdd vdd 0 {vdd}" \
        "vrn rn 0 {vdd/2 - 0.08}" "vrp rp 0 {vdd/2 + 0.24}"]
    set names {}
    set index 0
    foreach bar $bars {
        lassign $bar w l
        lappend lines "vr$index r$index 0 1" "xr$index r$index 0 0 rppd w=${w}u l=${l}u" \
            "vc$index c$index 0 dc 0 ac 1" "xc$index c$index c$index 0 rppd w=${w}u l=${l}u"
        incr index
    }
    lappend lines "vn dn 0 {vdd/2 - 0.08 + 1m}" [device xn "dn vdd rn 0" [dict get $devices nmos]] \
        "vp dp 0 {vdd/2 + 0.24 - 1m}" [device xp "dp 0 rp rp" [dict get $devices pmos]]
    foreach {side level} {low rn high rp} {
        lappend lines "v$side ${side}a $level 1m" \
            [device x${side}n "${side}a vdd $level 0" [dict get $devices cross_n]] \
            [device x${side}p "${side}a 0 $level vdd" [dict get $devices cross_p]]
    }
    lappend lines "voff offa 0 dc {vdd/2} ac 1" "vofb offb 0 {vdd/2}" \
        [device xoffn "offa 0 offb 0" [dict get $devices cross_n]] \
        [device xoffp "offa vdd offb vdd" [dict get $devices cross_p]] \
        "von ona 0 dc {vdd/2} ac 1" \
        [device xonn "ona vdd ona 0" [dict get $devices cross_n]] \
        [device xonp "ona 0 ona vdd" [dict get $devices cross_p]]

    set resistances [lmap index [lsearch -all $bars *] {string cat r_bar$index}]
    set capacitances [lmap index [lsearch -all $bars *] {string cat c_bar$index}]
    lappend lines ".control" "op"
    set index 0
    foreach bar $bars {
        lappend lines "let r_bar$index = -1 / i(vr$index)"
        incr index
    }
    lappend lines "let ron_n = -1m / i(vn)" "let ron_p = 1m / i(vp)" \
        "let ron_low = -1m / i(vlow)" "let ron_high = -1m / i(vhigh)" \
        "print [join [concat $resistances {ron_n ron_p ron_low ron_high}]]" \
        "ac lin 1 1meg 1meg"
    set index 0
    foreach bar $bars {
        lappend lines "let c_bar$index = abs(imag(i(vc$index)) / (2 * pi * 1e6))"
        incr index
    }
    lappend lines "let c_off = abs(imag(i(voff)) / (2 * pi * 1e6))" \
        "let c_on = abs(imag(i(von)) / (2 * pi * 1e6))" \
        "print [join [concat $capacitances {c_off c_on}]]" ".endc" ".end"
    set names [concat $resistances $capacitances {ron_n ron_p ron_low ron_high c_off c_on}]
    set values [::nicktrim::ngspice::values [::nicktrim::ngspice::run $kit $folder [join $lines \n]] $names]
    foreach name $names {
        if {[dict get $values $name] <= 0} {
            fail "[dict get $corner name]: $name reads [dict get $values $name]"
        }
    }
    set result [dict create bars {}]
    set index 0
    foreach bar $bars {
        dict lappend result bars [list [dict get $values r_bar$index] [dict get $values c_bar$index]]
        incr index
    }
    dict set result ron_n [dict get $values ron_n]
    dict set result ron_p [dict get $values ron_p]
    dict set result ron_cross [expr {max([dict get $values ron_low], [dict get $values ron_high])}]
    dict set result c_cross [expr {[dict get $values c_off] + [dict get $values c_on]}]
    return $result
}

# A MOS entry of a total width in fingers no wider than finger
proc ::nicktrim::dac::mos {device l width finger} {
    set fingers [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
    return [::nicktrim::size::mos $device $l [expr {$width / $fingers}] $fingers 1]
}

proc ::nicktrim::dac::width {entry} {
    return [expr {[dict get $entry wf] * [dict get $entry nf]}]
}

# Sizing

proc ::nicktrim::dac::say {text} {
    ::nicktrim::size::say "dac: $text"
}

# The share of 2R that each bit switch takes at a corner, given what
# measure found there; above limit the sizing fails
proc ::nicktrim::dac::switch_shares {name found limit} {
    set least [::tcl::mathfunc::min {*}[lmap bar [dict get $found bars] {lindex $bar 0}]]
    set shares {}
    foreach key {ron_n ron_p} {
        set share [expr {[dict get $found $key] / (2 * $least)}]
        if {$share > $limit} {
            fail [format "the bit switch's %s is %.4g %% of 2R at %s, above %.4g %%" \
                $key [expr {100 * $share}] $name [expr {100 * $limit}]]
        }
        dict set shares $key $share
    }
    return $shares
}

# The narrowest bar whose worst step, its DNL plus sigmas times its
# sigma, holds the aim at every corner. candidates maps each width to its
# bar (l, and share, the body's part of its resistance), in the order of
# the bars in each corner's measurement. Returns the width and the worst
# step's figures, or fails naming the widest one's figure. The widths
# are tried from the narrowest, whatever their order.
proc ::nicktrim::dac::narrowest {candidates measured mismatch sigmas aim} {
    variable sensitivities
    set worst {}
    foreach w [lsort -real [dict keys $candidates]] {
        set bar [dict get $candidates $w]
        set index [lsearch -exact [dict keys $candidates] $w]
        set sigma [bar_sigma $mismatch $w [dict get $bar l] [dict get $bar share]]
        set worst {}
        dict for {name found} $measured {
            set r [lindex [dict get $found bars] $index 0]
            set key [list $r [dict get $found ron_p] [dict get $found ron_n]]
            if {![dict exists $sensitivities $key]} {
                dict set sensitivities $key [sensitivity {*}$key]
            }
            set judged [dict merge [judge [dict get $sensitivities $key] $sigma $sigmas] [dict create corner $name]]
            if {$worst eq {} || [dict get $judged worst] > [dict get $worst worst]} {
                set worst $judged
            }
        }
        dict set worst unit_sigma $sigma
        say [format "bars %s um wide, %s um long: unit sigma %.3f %%, DNL sigma %.4f LSB at the step to %d; worst |DNL| + %s sigma %.3f LSB at %d, %s (aim %s)" \
            $w [dict get $bar l] [expr {100 * $sigma}] [dict get $worst sigma] [dict get $worst sigma_code] $sigmas \
            [dict get $worst worst] [dict get $worst code] [dict get $worst corner] $aim]
        if {[dict get $worst worst] <= $aim} {
            return [dict merge $worst [dict create w $w]]
        }
    }
    fail [format "no bar width of %s holds the DNL aim of %s LSB (the widest gives %.3f LSB)" \
        [dict keys $candidates] $aim [dict get $worst worst]]
}

# Time for thp to come within some LSB of its end after the step from
# code 0 to 63 and after the sign's swap at 63, from their first moments;
# beyond allowed the sizing fails
proc ::nicktrim::dac::settle_time {name times within allowed} {
    variable modulus
    set code_time [expr {[dict get $times tau_code] * log($modulus / $within)}]
    set sign_time [expr {[dict get $times tau_sign] * log(2 * $modulus / $within)}]
    say [format "%s: thp settles to %s LSB in %.1f ns after code 0 to 63 and %.1f ns after the sign's swap (at most %.1f ns)" \
        $name $within [expr {$code_time * 1e9}] [expr {$sign_time * 1e9}] [expr {$allowed * 1e9}]]
    set time [expr {max($code_time, $sign_time)}]
    if {$time > $allowed} {
        fail [format "the output settles in %.2f ns at %s, beyond %.2f ns" [expr {$time * 1e9}] $name [expr {$allowed * 1e9}]]
    }
    return $time
}

# Sizes the DAC into the sizes dict and returns it. context gives the
# limits file (the sizing corner), the configuration (the corners to
# hold at) and the folder of the ngspice runs.
proc ::nicktrim::dac::size {targets sizes context} {
    set kit [dict get $targets kit]
    set section [targets $targets]
    set folder [dict get $context folder]
    set corners [::nicktrim::limits::corners [dict get $context configuration]]
    set sizing [::nicktrim::limits::corner [dict get $context limits] [dict get $targets corner]]
    set ladder [dict get $section ladder]
    set unit [dict get $ladder unit]
    set switch [dict get $section switch]
    set cross [dict get $section cross]

    # a bar of each width near the unit at the sizing corner
    set candidates {}
    foreach w [dict get $ladder widths] {
        set w [::nicktrim::size::snap $w]
        set fit [::nicktrim::size::passives $kit $sizing [file join $folder passives_$w] $w]
        set l [::nicktrim::size::bar_length $fit $unit 1]
        set share [expr {[dict get $fit b] * $l / ([dict get $fit a] + [dict get $fit b] * $l)}]
        dict set candidates $w [dict create l $l share $share fit $fit]
    }
    set bars [lmap w [dict keys $candidates] {list $w [dict get $candidates $w l]}]

    # switches: Ron goes as 1/W, so a run at a first width sets each
    # width, and a second run checks it
    variable first_width
    set devices [dict create \
        nmos [mos sg13_hv_nmos [dict get $switch nmos_l] $first_width [dict get $switch finger]] \
        pmos [mos sg13_hv_pmos [dict get $switch pmos_l] $first_width [dict get $switch finger]] \
        cross_n [mos sg13_hv_nmos [dict get $cross nmos_l] $first_width [dict get $cross finger]] \
        cross_p [mos sg13_hv_pmos [dict get $cross pmos_l] [expr {$first_width * [dict get $cross ratio]}] [dict get $cross finger]]]
    set aim [expr {[dict get $switch share] / [dict get $switch margin]}]
    set scale [dict create nmos 0 pmos 0 cross 0]
    foreach corner $corners {
        set name [dict get $corner name]
        set found [measure $kit $corner [file join $folder first_$name] $bars $devices]
        set least [::tcl::mathfunc::min {*}[lmap bar [dict get $found bars] {lindex $bar 0}]]
        foreach {key ron limit} [list nmos [dict get $found ron_n] [expr {2 * $least * $aim}] \
                pmos [dict get $found ron_p] [expr {2 * $least * $aim}] \
                cross [dict get $found ron_cross] [dict get $cross ron]] {
            dict set scale $key [expr {max([dict get $scale $key], $ron / $limit)}]
        }
    }
    set devices [dict create \
        nmos [mos sg13_hv_nmos [dict get $switch nmos_l] [expr {$first_width * [dict get $scale nmos]}] [dict get $switch finger]] \
        pmos [mos sg13_hv_pmos [dict get $switch pmos_l] [expr {$first_width * [dict get $scale pmos]}] [dict get $switch finger]] \
        cross_n [mos sg13_hv_nmos [dict get $cross nmos_l] [expr {$first_width * [dict get $scale cross]}] [dict get $cross finger]] \
        cross_p [mos sg13_hv_pmos [dict get $cross pmos_l] \
            [expr {$first_width * [dict get $scale cross] * [dict get $cross ratio]}] [dict get $cross finger]]]
    set widths {}
    foreach key {nmos pmos cross_n cross_p} {
        set entry [dict get $devices $key]
        dict set widths $key [format "%.2f um (%d x %s um)" [width $entry] [dict get $entry nf] [dict get $entry wf]]
    }
    say [format "bit switches NMOS %s and PMOS %s, aimed at %.2f %% of 2R; cross switch NMOS %s and PMOS %s, aimed at %.0f Ohm" \
        [dict get $widths nmos] [dict get $widths pmos] [expr {100 * $aim}] \
        [dict get $widths cross_n] [dict get $widths cross_p] [dict get $cross ron]]

    # the sized switches at every corner
    set measured {}
    foreach corner $corners {
        set name [dict get $corner name]
        set found [measure $kit $corner [file join $folder check_$name] $bars $devices]
        dict set measured $name $found
        set shares [switch_shares $name $found [dict get $switch share]]
        set least [::tcl::mathfunc::min {*}[lmap bar [dict get $found bars] {lindex $bar 0}]]
        say [format "%s: 2R %.0f Ohm, Ron %.1f Ohm to refn and %.1f Ohm to refp (%.2f and %.2f %% of 2R), cross switch %.0f Ohm" \
            $name [expr {2 * $least}] [dict get $found ron_n] [dict get $found ron_p] \
            [expr {100 * [dict get $shares ron_n]}] [expr {100 * [dict get $shares ron_p]}] [dict get $found ron_cross]]
    }

    # the bar width, from the ladder's predicted DNL at every corner
    set mismatch [rppd_mismatch [mismatch_file $kit]]
    say [format "rppd mismatch of the kit: %s %% um on the sheet, %s um^1.5 on w and on l" \
        [dict get $mismatch rsh] [dict get $mismatch w] [dict get $mismatch l]]
    set chosen [narrowest $candidates $measured $mismatch [dict get $ladder sigmas] [dict get $ladder aim]]
    set w [dict get $chosen w]
    set l [dict get $candidates $w l]
    set index [lsearch -exact [dict keys $candidates] $w]
    say [format "predicted DNL sigma %.4f LSB (the step to %d), with %.3f LSB of DNL from the switches at worst" \
        [dict get $chosen sigma] [dict get $chosen sigma_code] [dict get $chosen systematic]]
    variable sensitivities
    dict for {name found} $measured {
        set key [list [lindex [dict get $found bars] $index 0] [dict get $found ron_p] [dict get $found ron_n]]
        set steps [dict get $sensitivities $key steps]
        set spreads [dict get $sensitivities $key spreads]
        say [format "%s: the step to 32 has %.4f LSB of DNL from the switches and a sigma of %.4f LSB" \
            $name [lindex $steps 31] [expr {[dict get $chosen unit_sigma] * [lindex $spreads 31]}]]
    }

    # output plates and the settling at every corner
    set output [dict get $section output]
    set side [::nicktrim::size::plate_side [dict get $candidates $w fit] [dict get $output capacitance] 1]
    set allowed [expr {[dict get $output share] * [dict get $output time]}]
    dict for {name found} $measured {
        lassign [lindex [dict get $found bars] $index] r bar_c
        set c_out [expr {[dict get $output capacitance] + [dict get $found c_cross]}]
        settle_time $name [settling $r $bar_c [dict get $found ron_p] [dict get $found ron_n] [dict get $found ron_cross] $c_out] \
            [dict get $output within] $allowed
    }

    # entries in the topology's order
    set driver [dict get $section driver]
    set bar [dict create device rppd w $w l $l]
    set driver_n [::nicktrim::size::mos sg13_hv_nmos [dict get $driver l] [dict get $driver nmos_w] 1 1]
    set driver_p [::nicktrim::size::mos sg13_hv_pmos [dict get $driver l] [dict get $driver pmos_w] 1 1]
    set entries {}
    dict for {name nodes} [dict get [::nicktrim::netlist::topology dac] entries] {
        switch -glob -- $name {
            rl* - rt { set entry [dict replace $bar units 2] }
            rs*      { set entry [dict replace $bar units 1] }
            mp*      { set entry [dict get $devices pmos] }
            mn*      { set entry [dict get $devices nmos] }
            dp* - sp* { set entry $driver_p }
            dn* - sn* { set entry $driver_n }
            x?n      { set entry [dict get $devices cross_n] }
            x?p      { set entry [dict get $devices cross_p] }
            cp - cn  { set entry [dict create device cap_cmim w $side l $side units 1] }
            default  { fail "the topology's entry '$name' is no part that the sizing knows" }
        }
        dict set entries $name $entry
    }
    dict set sizes dac $entries
    return $sizes
}

# Sizes the DAC from a targets file into the sizes read from a file
proc ::nicktrim::dac::run {targets_path sizes_path limits configuration folder} {
    return [size [::nicktrim::size::read_targets $targets_path] [::nicktrim::sizes::read $sizes_path] \
        [dict create limits $limits configuration $configuration folder $folder]]
}
