# Sizing of the OTA and the integrator network from design/targets.tcl

namespace eval ::nicktrim::size {
    # command that takes each line of the sizing's account
    variable report {}
    variable kinds {reference copy sink pair single same resistor capacitor nulling miller switch pmos_of offset
        plates wiring edges}
    # keys that each kind takes after its value
    variable keys {
        reference {l current gm_id vds vsb fingers}
        copy {current}
        sink {current share corner pair}
        pair {l current gm_id vds vsb units fingers}
        single {l current gm_id vds vsb finger}
        same {}
        resistor {w units}
        capacitor {units}
        nulling {times w}
        miller {from to step common}
        switch {residual from hold margin nmos_l pmos_l ratio fingers}
        pmos_of {}
        offset {pair loads}
        plates {from to aim}
        wiring {band run}
        edges {}
    }
    # kinds whose value names another entry of the same cell
    variable naming {copy sink same nulling pmos_of}
    # a first-stage output held here cuts m7 off, while a sink stays saturated
    variable held 0.5
    # widths and lengths snap to this grid in um
    variable grid 0.05
    # narrowest finger that a sink may be cut to, in um
    variable narrowest 0.5
}

proc ::nicktrim::size::fail {message} {
    return -code error -errorcode {NICKTRIM SIZE} "size: $message"
}

proc ::nicktrim::size::say {text} {
    variable report
    if {$report ne {}} {
        {*}$report "size: $text"
    }
}

proc ::nicktrim::size::fingers {count} {
    return [expr {$count == 1 ? "1 finger" : "$count fingers"}]
}

proc ::nicktrim::size::snap {value} {
    variable grid
    # a halfway value such as 1.025 divides to just under .5, so it is
    # nudged up to round the same way as the others
    return [format %.2f [expr {max($grid, round($value / $grid + 1e-9) * $grid)}]]
}

# Targets

proc ::nicktrim::size::read_targets {path} {
    set body [::nicktrim::sizes::dict_file $path ::nicktrim::size::fail "cannot read '$path'"]
    foreach key {kit corner} {
        if {![dict exists $body $key]} {
            fail "'$path' names no $key"
        }
    }
    ::nicktrim::sizes::check_kit [dict get $body kit]
    variable kinds
    # the driver's and the DAC's sections are read by nicktrim/driver.tcl
    # and nicktrim/dac.tcl
    dict for {cell entries} [dict remove $body kit corner reset_driver dac] {
        if {[catch {dict size $entries}]} {
            fail "'$path': cell '$cell' is not a list of entries"
        }
        dict for {name entry} $entries {
            if {[catch {lindex $entry 0} kind]} {
                fail "'$path': $cell $name is not a kind, a value and key-value pairs"
            }
            if {$kind ni $kinds} {
                fail "'$path': $cell $name has kind '$kind', not one of $kinds"
            }
            if {[llength $entry] % 2 != 0} {
                fail "'$path': $cell $name is not a kind, a value and key-value pairs"
            }
            set value [lindex $entry 1]
            if {$kind in {resistor capacitor miller offset wiring} && (![::nicktrim::finite $value] || $value <= 0)} {
                fail "'$path': $cell $name: the $kind value must be a positive number, not '$value'"
            }
            variable naming
            if {$kind in $naming && ![dict exists $entries $value]} {
                fail "'$path': $cell $name: '$value' is no entry of $cell"
            }
            variable keys
            foreach {key field} [lrange $entry 2 end] {
                if {$key ni [dict get $keys $kind]} {
                    fail "'$path': $cell $name: a $kind entry takes no '$key'"
                }
                if {$key in {units fingers} && (![string is integer -strict $field] || $field < 1)} {
                    fail "'$path': $cell $name: '$key' must be a whole number of 1 or more, not '$field'"
                }
            }
        }
    }
    return $body
}

# A key of a target entry, which must be a number unless told
proc ::nicktrim::size::field {cell name entry key {type number}} {
    if {![dict exists [lrange $entry 2 end] $key]} {
        fail "$cell $name: missing '$key'"
    }
    set value [dict get [lrange $entry 2 end] $key]
    if {$type eq "number" && (![::nicktrim::finite $value] || $value <= 0)} {
        fail "$cell $name: '$key' must be a positive number, not '$value'"
    }
    return $value
}

# Passives of the kit, measured with ngspice at a corner: an rppd bar is
# a + b l Ohm for its width, a square cap_cmim plate of side s um is
# c2 s^2 + c1 s F

proc ::nicktrim::size::passives {kit corner folder width} {
    set deck [join [list "* nicktrim size: passives at [dict get $corner name]" \
        [::nicktrim::ngspice::header $kit $corner] \
        "v1 a 0 1" "xr1 a 0 0 rppd w=${width}u l=5u" \
        "v2 b 0 1" "xr2 b 0 0 rppd w=${width}u l=20u" \
        "v3 c 0 dc 0 ac 1" "xc1 c 0 cap_cmim w=5u l=5u" \
        "v4 d 0 dc 0 ac 1" "xc2 d 0 cap_cmim w=15u l=15u" \
        ".control" "op" "let r5 = -1 / i(v1)" "let r20 = -1 / i(v2)" "print r5 r20" \
        "ac lin 1 1meg 1meg" \
        "let c5 = abs(imag(i(v3)) / (2 * pi * 1e6))" "let c15 = abs(imag(i(v4)) / (2 * pi * 1e6))" \
        "print c5 c15" ".endc" ".end"] \n]
    set values [::nicktrim::ngspice::values [::nicktrim::ngspice::run $kit $folder $deck] {r5 r20 c5 c15}]
    set b [expr {([dict get $values r20] - [dict get $values r5]) / 15.0}]
    set a [expr {[dict get $values r5] - 5 * $b}]
    # c = c2 s^2 + c1 s through the two plates
    set c5 [dict get $values c5]
    set c15 [dict get $values c15]
    set c2 [expr {($c15 / 15.0 - $c5 / 5.0) / 10.0}]
    set c1 [expr {$c5 / 5.0 - 5 * $c2}]
    return [dict create a $a b $b c2 $c2 c1 $c1]
}

proc ::nicktrim::size::bar_length {fit resistance units} {
    set length [expr {($resistance / $units - [dict get $fit a]) / [dict get $fit b]}]
    if {$length < 1.0} {
        fail "a bar of [format %.0f [expr {$resistance / $units}]] Ohm would be shorter than 1 um"
    }
    return [snap $length]
}

proc ::nicktrim::size::plate_side {fit capacitance units} {
    set c2 [dict get $fit c2]
    set c1 [dict get $fit c1]
    set share [expr {$capacitance / $units}]
    set side [expr {(-$c1 + sqrt($c1 * $c1 + 4 * $c2 * $share)) / (2 * $c2)}]
    if {$side < 2.0} {
        fail "a plate of [format %.3g $share] F would be smaller than 2 um"
    }
    return [snap $side]
}

# MOS entries

proc ::nicktrim::size::mos {device l wf nf units} {
    return [dict create device $device l [snap $l] wf [snap $wf] nf $nf units $units]
}

# Width per um of a device at a gm/ID, from the tables
proc ::nicktrim::size::density {tables corner cell name entry} {
    set device [lindex $entry 1]
    if {$device ni {sg13_hv_nmos sg13_hv_pmos}} {
        fail "$cell $name: unknown device '$device'"
    }
    set point [::nicktrim::tables::lookup $tables $device $corner \
        [field $cell $name $entry l] [field $cell $name $entry vds] \
        [field $cell $name $entry vsb text] gm_id [field $cell $name $entry gm_id]]
    return [dict get $point id_w]
}

# Sizes of one cell's MOS and passive entries, except the Miller plates
# and the switches
proc ::nicktrim::size::cell_entries {targets cell context} {
    set entries [dict get $targets $cell]
    set corner [dict get $targets corner]
    set tables [dict get $context tables]
    set sizes {}
    set finger_current {}
    dict for {name entry} $entries {
        set kind [lindex $entry 0]
        switch -- $kind {
            reference {
                set current [field $cell $name $entry current]
                set fingers [field $cell $name $entry fingers]
                set id_w [density $tables $corner $cell $name $entry]
                set width [expr {$current / $id_w}]
                dict set sizes $name [mos [lindex $entry 1] [field $cell $name $entry l] \
                    [expr {$width / $fingers}] $fingers 1]
                dict set finger_current $name [expr {$current / $fingers}]
                say [format "%s: gm/ID %s at L %s um gives %.3g uA/um, so %.3g uA needs %.2f um, %s of %s um" \
                    $name [field $cell $name $entry gm_id] [field $cell $name $entry l] [expr {$id_w * 1e6}] \
                    [expr {$current * 1e6}] $width [fingers $fingers] [dict get $sizes $name wf]]
            }
            pair - single {
                set current [field $cell $name $entry current]
                set width [expr {$current / [density $tables $corner $cell $name $entry]}]
                if {$kind eq "pair"} {
                    set units [field $cell $name $entry units]
                    set fingers [field $cell $name $entry fingers]
                } else {
                    set units 1
                    set fingers [expr {max(1, int(ceil($width / [field $cell $name $entry finger] - 1e-9)))}]
                }
                dict set sizes $name [mos [lindex $entry 1] [field $cell $name $entry l] \
                    [expr {$width / ($units * $fingers)}] $fingers $units]
                say [format "%s: gm/ID %s at L %s um needs %.2f um for %.3g uA, %d x %d fingers of %s um" \
                    $name [field $cell $name $entry gm_id] [field $cell $name $entry l] $width \
                    [expr {$current * 1e6}] $units $fingers [dict get $sizes $name wf]]
            }
        }
    }
    dict for {name entry} $entries {
        set kind [lindex $entry 0]
        switch -- $kind {
            copy - sink {
                set reference [lindex $entry 1]
                if {![dict exists $finger_current $reference]} {
                    fail "$cell $name copies '$reference', which is no reference"
                }
                # exactly half a finger rounds up, whichever way the division falls
                set fingers [expr {int(round([field $cell $name $entry current] / [dict get $finger_current $reference] + 1e-9))}]
                if {$fingers < 1} {
                    fail "$cell $name: its current is under half a finger of $reference"
                }
                set base [dict get $sizes $reference]
                dict set sizes $name [dict replace $base nf $fingers]
                say [format "%s: %s of %s for %.3g uA" $name [fingers $fingers] $reference \
                    [expr {[field $cell $name $entry current] * 1e6}]]
            }
            resistor {
                set fit [dict get $context passives [snap [field $cell $name $entry w]]]
                set units [field $cell $name $entry units]
                dict set sizes $name [dict create device rppd w [snap [field $cell $name $entry w]] \
                    l [bar_length $fit [lindex $entry 1] $units] units $units]
            }
            capacitor {
                set fit [dict get $context passives [snap 0.5]]
                set units [field $cell $name $entry units]
                set side [plate_side $fit [lindex $entry 1] $units]
                dict set sizes $name [dict create device cap_cmim w $side l $side units $units]
            }
            nulling {
                set device [lindex $entry 1]
                set times [field $cell $name $entry times]
                set width [field $cell $name $entry w]
                if {![dict exists $context gm $device]} {
                    fail "$cell $name: '$device' is no single or pair entry"
                }
                set gm [dict get $context gm $device]
                set fit [dict get $context passives [snap $width]]
                dict set sizes $name [dict create device rppd w [snap $width] \
                    l [bar_length $fit [expr {$times / $gm}] 1] units 1]
                say [format "%s: %s / gm of %s (%.3g mS) is %.0f Ohm, one bar %s um long" \
                    $name $times $device [expr {$gm * 1e3}] [expr {$times / $gm}] [dict get $sizes $name l]]
            }
        }
    }
    # the other side of each matched entry
    dict for {name entry} $entries {
        if {[lindex $entry 0] eq "same"} {
            set twin [lindex $entry 1]
            if {[dict exists $sizes $twin]} {
                dict set sizes $name [dict get $sizes $twin]
            }
        }
    }
    return $sizes
}

# Reset switches

# Ron of a switch pair at vcm, both sides within a millivolt of it
proc ::nicktrim::size::switch_ron {kit corner folder nmos pmos} {
    set lines [list "* nicktrim size: switch at [dict get $corner name]" \
        [::nicktrim::ngspice::header $kit $corner] \
        "vdd vdd 0 {vdd}" "vs s 0 {vdd/2}" "va a 0 {vdd/2 + 1m}"]
    foreach {label entry gate bulk} [list n $nmos vdd 0 p $pmos 0 vdd] {
        lappend lines [format "x%s a %s s %s %s w=%gu l=%gu ng=%d" $label $gate $bulk \
            [dict get $entry device] [expr {[dict get $entry wf] * [dict get $entry nf]}] \
            [dict get $entry l] [dict get $entry nf]]
    }
    lappend lines ".control" "op" "let ron = -1m / i(va)" "print ron" ".endc" ".end"
    set values [::nicktrim::ngspice::values [::nicktrim::ngspice::run $kit $folder [join $lines \n]] {ron}]
    return [dict get $values ron]
}

# The largest Ron that the plan's time constant allows (design review R2):
# tau = Ron Cf + (1 + Ron/Rin) / wu must bring from volts down to residual
# within hold seconds
proc ::nicktrim::size::ron_limit {cf rin wu from residual hold} {
    set tau [expr {$hold / log($from / $residual)}]
    set ron [expr {($tau - 1.0 / $wu) / ($cf + 1.0 / ($rin * $wu))}]
    if {$ron <= 0} {
        fail [format "no switch is fast enough: the OTA alone takes %.3g ns of the %.3g ns allowed" \
            [expr {1e9 / $wu}] [expr {$tau * 1e9}]]
    }
    return $ron
}

proc ::nicktrim::size::switches {targets cell sizes context} {
    set kit [dict get $targets kit]
    set entries [dict get $targets $cell]
    dict for {name entry} $entries {
        if {[lindex $entry 0] ne "switch"} continue
        set pmos_name ""
        dict for {other twin} $entries {
            if {[lindex $twin 0] eq "pmos_of" && [lindex $twin 1] eq $name} {
                set pmos_name $other
            }
        }
        if {$pmos_name eq ""} {
            fail "$cell $name: no pmos_of entry names it"
        }
        set corner [::nicktrim::limits::corner [dict get $context limits] [lindex $entry 1]]
        set limit [ron_limit [dict get $context cf [dict get $corner name]] [dict get $context rin [dict get $corner name]] \
            [dict get $context wu [dict get $corner name]] [field $cell $name $entry from] \
            [field $cell $name $entry residual] [field $cell $name $entry hold]]
        set target [expr {$limit / [field $cell $name $entry margin]}]
        set fingers [field $cell $name $entry fingers]
        set ratio [field $cell $name $entry ratio]

        # Ron goes as 1/W: two rounds from a 4 um NMOS
        set width 4.0
        for {set round 1} {$round <= 2} {incr round} {
            set nmos [mos sg13_hv_nmos [field $cell $name $entry nmos_l] [expr {$width / $fingers}] $fingers 1]
            set pmos [mos sg13_hv_pmos [field $cell $name $entry pmos_l] [expr {$ratio * $width / $fingers}] $fingers 1]
            set ron [switch_ron $kit $corner [file join [dict get $context folder] switch_$round] $nmos $pmos]
            set width [expr {$width * $ron / $target}]
        }
        set nmos [mos sg13_hv_nmos [field $cell $name $entry nmos_l] [expr {$width / $fingers}] $fingers 1]
        set pmos [mos sg13_hv_pmos [field $cell $name $entry pmos_l] [expr {$ratio * $width / $fingers}] $fingers 1]
        dict set sizes $name $nmos
        dict set sizes $pmos_name $pmos
        say [format "%s: Ron may be %.0f Ohm at %s, aim at %.0f Ohm; %s um and %s um give %.0f Ohm" $name $limit \
            [dict get $corner name] $target [expr {[dict get $nmos wf] * $fingers}] [expr {[dict get $pmos wf] * $fingers}] \
            [switch_ron $kit $corner [file join [dict get $context folder] switch_check] $nmos $pmos]]
    }
    dict for {name entry} $entries {
        if {[lindex $entry 0] eq "same" && ![dict exists $sizes $name]} {
            set twin [lindex $entry 1]
            if {![dict exists $sizes $twin]} {
                fail "$cell $name: '$twin' has no size"
            }
            dict set sizes $name [dict get $sizes $twin]
        }
    }
    return $sizes
}

# Miller plates: the smallest square plate, on the step grid, whose worst
# predicted margins over the corners hold the targets, the differential
# loop's always and the common-mode loop's where the entry gives one
# (common). Both margins rise with the plate, so a bisection over the
# grid finds it.
proc ::nicktrim::size::miller {targets sizes context} {
    set entries [dict get $targets ota]
    set found {}
    dict for {name entry} $entries {
        if {[lindex $entry 0] ne "miller"} continue
        set margin [lindex $entry 1]
        set from [field ota $name $entry from]
        set to [field ota $name $entry to]
        set step [field ota $name $entry step]
        set common -1e9
        if {[dict exists [lrange $entry 2 end] common]} {
            set common [field ota $name $entry common]
        }
        set sides {}
        for {set side $from} {$side <= $to + 1e-9} {set side [expr {$side + $step}]} {
            lappend sides [snap $side]
        }
        if {![llength $sides]} {
            fail "ota $name: no side from $from to $to um"
        }
        set worst_of [list ::nicktrim::size::worst_margin $sizes $context $name $entries]
        set holds [list ::nicktrim::size::holds $margin $common]
        set low 0
        set high [expr {[llength $sides] - 1}]
        set last [{*}$worst_of [lindex $sides $high]]
        if {![{*}$holds $last]} {
            lassign $last differential common_mode
            set wanted "$margin degrees"
            if {$common > -1e9} {
                append wanted " with $common degrees of common-mode margin"
            }
            fail [format "ota %s: no plate up to %s um holds %s (the differential loop keeps %.1f and the common-mode loop %.1f there)" \
                $name [lindex $sides $high] $wanted $differential $common_mode]
        }
        while {$low < $high} {
            set middle [expr {($low + $high) / 2}]
            if {[{*}$holds [{*}$worst_of [lindex $sides $middle]]]} {
                set high $middle
            } else {
                set low [expr {$middle + 1}]
            }
        }
        set side [lindex $sides $low]
        dict set found $name [dict create device cap_cmim w $side l $side units 1]
    }
    dict for {name plate} $found {
        dict set sizes $name $plate
    }
    dict for {name entry} $entries {
        if {[lindex $entry 0] eq "same" && [dict exists $found [lindex $entry 1]]} {
            dict set sizes $name [dict get $found [lindex $entry 1]]
        }
    }
    return $sizes
}

# Whether the worst margins {differential common} hold both targets
proc ::nicktrim::size::holds {margin common worst} {
    lassign $worst differential common_mode
    return [expr {$differential >= $margin && $common_mode >= $common}]
}

# The least differential and the least common-mode margin over the
# corners with a trial plate, each taken at its own corner
proc ::nicktrim::size::worst_margin {sizes context name entries side} {
    set margins {}
    set plate [dict create device cap_cmim w $side l $side units 1]
    dict set sizes $name $plate
    dict for {other entry} $entries {
        if {[lindex $entry 0] eq "same" && [lindex $entry 1] eq $name} {
            dict set sizes $other $plate
        }
    }
    set full [dict replace [dict get $context all] ota $sizes]
    set worst 1e9
    set worst_common 1e9
    foreach corner [dict get $context corners] {
        set figures [::nicktrim::predict::corner $full [dict get $context tables] $corner]
        set differential [dict get $figures phase_margin_deg]
        set common_mode [dict get $figures cm_phase_margin_deg]
        set worst [expr {min($worst, $differential)}]
        set worst_common [expr {min($worst_common, $common_mode)}]
        lappend margins [format "%s %.1f/%.1f" [dict get $corner name] $differential $common_mode]
    }
    say [format "%s: a %s um plate gives %s degrees (differential/common-mode)" $name $side [join $margins {, }]]
    return [list $worst $worst_common]
}

# Power-up

# With the reset closed, the integrator can rest with m7 off and the
# outputs high, where the pair is starved by a tail out of saturation.
# A first-stage sink that takes more than the starved pair delivers holds
# it there (design review R15), so each sink keeps at most share of that
# current. One run of the integrator at the entry's corner, with both
# first-stage outputs held low, gives the pair's current and the sink's.
# The deck closes the reset itself, so the driver, which is sized after
# the OTA and takes no part at DC, is left out.
proc ::nicktrim::size::starved {kit corner folder sizes pair sink} {
    variable held
    set netlists {}
    foreach cell {ota integrator_network} {
        lappend netlists [string trimright [::nicktrim::netlist::cell $sizes $cell] \n]
    }
    set units [dict get $sizes ota $pair units]
    set probes {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        set label [::nicktrim::netlist::label $pair $units $unit]
        lappend probes "abs(@n.xdut.xota.x$label.n[dict get $sizes ota $pair device]\[ids\])"
    }
    set lines [list "* nicktrim size: starved pair at [dict get $corner name]" \
        [::nicktrim::ngspice::header $kit $corner] {*}$netlists \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}" \
        ".subckt closed vdd vss ibias vcm outp outn" "xota vdd vss ibias vcm sump sumn outp outn outp outn ota" \
        "xnetwork vdd vss vcm vcm sump sumn outp outn vdd vss integrator_network" ".ends closed" \
        "xdut vdd vss ibias vcm outp outn closed" \
        "vhelda xdut.xota.x1a 0 $held" "vheldb xdut.xota.x1b 0 $held" \
        ".control" "op" \
        "let pair = [join $probes { + }]" \
        "let sink = abs(@n.xdut.xota.x$sink.n[dict get $sizes ota $sink device]\[ids\])" \
        "let outputs = (v(outp) + v(outn)) / 2" \
        "print pair sink outputs" ".endc" ".end"]
    set output [::nicktrim::ngspice::run $kit $folder [join $lines \n]]
    return [::nicktrim::ngspice::values $output {pair sink outputs}]
}

# A single finger of the sink, narrowed in up to three steps until it
# takes at most share of the starved pair. Returns the width and the last
# run's figures, or fails with the best figure reached.
proc ::nicktrim::size::narrower {kit corner folder all pair name share found} {
    variable narrowest
    set width [dict get $all ota $name wf]
    set sink [dict get $found sink]
    set starved [dict get $found pair]
    set tried {}
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set next [snap [expr {$width * 0.95 * $share * $starved / $sink}]]
        if {$next < $narrowest || $next >= $width} break
        set width $next
        dict set all ota $name nf 1
        dict set all ota $name wf $width
        set found [starved $kit $corner ${folder}_narrower_$attempt $all $pair $name]
        set sink [dict get $found sink]
        set starved [dict get $found pair]
        lappend tried $width
        if {$sink <= $share * $starved} {
            say [format "%s: one finger sinks too much, so it is narrowed to %s um" $name $width]
            return [list $width $found]
        }
    }
    set narrowed [expr {[llength $tried] ? "one finger of [lindex $tried end] um" : "one finger of $width um"}]
    fail [format "ota %s: no sink keeps to %s of the starved pair at %s; at best %s sinks %.3g uA, %.2f of the pair's %.3g uA (fingers down to one, then widths down to %s um tried)" \
        $name $share [dict get $corner name] $narrowed [expr {$sink * 1e6}] [expr {$sink / $starved}] \
        [expr {$starved * 1e6}] $narrowest]
}

proc ::nicktrim::size::sinks {targets sizes context} {
    set entries [dict get $targets ota]
    set kit [dict get $targets kit]
    dict for {name entry} $entries {
        if {[lindex $entry 0] ne "sink"} continue
        set share [field ota $name $entry share]
        set pair [field ota $name $entry pair text]
        if {![dict exists $sizes $pair]} {
            fail "ota $name: '$pair' has no size"
        }
        set corner [::nicktrim::limits::corner [dict get $context configuration] [field ota $name $entry corner text]]

        # the Miller plates are not sized yet and do not matter at DC
        set trial $sizes
        dict for {other plate} $entries {
            set kind [lindex $plate 0]
            if {$kind eq "miller" || ($kind eq "same" && [lindex [dict get $entries [lindex $plate 1]] 0] eq "miller")} {
                dict set trial $other [dict create device cap_cmim w 5.0 l 5.0 units 1]
            }
        }
        set all [dict replace [dict get $context all] ota $trial]
        set fingers [dict get $sizes $name nf]
        set folder [file join [dict get $context folder] starved_$name]
        set found [starved $kit $corner $folder $all $pair $name]
        set each [expr {[dict get $found sink] / $fingers}]
        while {$fingers > 0 && $fingers * $each > $share * [dict get $found pair]} {
            incr fingers -1
        }
        if {$fingers < 1} {
            # One finger still takes too much, so it is made narrower at
            # the same length and gate, which scales its current down.
            lassign [narrower $kit $corner $folder $all $pair $name $share $found] width found
            set fingers 1
            dict set sizes $name nf 1
            dict set sizes $name wf $width
        } elseif {$fingers != [dict get $sizes $name nf]} {
            dict set sizes $name nf $fingers
            dict set all ota $name nf $fingers
            set found [starved $kit $corner ${folder}_check $all $pair $name]
        }
        say [format "%s: %s sink %.3g uA at %s with the first-stage outputs held at %s V, %.2f of the pair's %.3g uA (at most %s)" \
            $name [fingers $fingers] [expr {[dict get $found sink] * 1e6}] [dict get $corner name] $::nicktrim::size::held \
            [expr {[dict get $found sink] / [dict get $found pair]}] [expr {[dict get $found pair] * 1e6}] $share]
    }
    dict for {name entry} $entries {
        if {[lindex $entry 0] eq "same" && [lindex [dict get $entries [lindex $entry 1]] 0] eq "sink"} {
            dict set sizes $name [dict get $sizes [lindex $entry 1]]
        }
    }
    return $sizes
}

# Offset

# Input-referred offset sigma at the sizing corner from the kit's A_VT:
# each matched group is sqrt(2) times one side's sigma of VTH, the loads
# referred to the input through gm / gm1 at the predicted operating point
proc ::nicktrim::size::offset_groups {kit sizes point pair loads} {
    set groups {}
    set gm1 [dict get $point $pair gm]
    foreach name [list $pair {*}$loads] {
        set entry [dict get $sizes $name]
        set width [expr {[dict get $entry wf] * [dict get $entry nf] * [dict get $entry units]}]
        set sigma [::nicktrim::tables::sigma_vth $kit [dict get $entry device] $width [dict get $entry l]]
        lappend groups $name [expr {sqrt(2) * $sigma * [dict get $point $name gm] / $gm1}]
    }
    return $groups
}

proc ::nicktrim::size::offset {targets sizes context} {
    set kit [dict get $targets kit]
    set corner [::nicktrim::limits::corner [dict get $context limits] [dict get $targets corner]]
    dict for {name entry} [dict get $targets ota] {
        if {[lindex $entry 0] ne "offset"} continue
        set limit [lindex $entry 1]
        if {![::nicktrim::finite $limit] || $limit <= 0} {
            fail "ota $name: the offset limit must be a positive number of V, not '$limit'"
        }
        set pair [field ota $name $entry pair text]
        set loads [field ota $name $entry loads text]
        foreach device [list $pair {*}$loads] {
            if {![dict exists $sizes $device]} {
                fail "ota $name: '$device' has no size"
            }
        }
        set all [dict replace [dict get $context all] ota $sizes]
        set solved [::nicktrim::predict::operating_point $all [dict get $context tables] $corner \
            [::nicktrim::netlist::topology ota]]
        set groups [offset_groups $kit $sizes [dict get $solved devices] $pair $loads]
        set total 0.0
        set parts {}
        dict for {device sigma} $groups {
            set total [expr {hypot($total, $sigma)}]
            lappend parts [format "%s %.2f mV" $device [expr {$sigma * 1e3}]]
        }
        say [format "%s: offset sigma at %s from A_VT: %s, together %.2f mV (at most %.2f mV)" \
            $name [dict get $corner name] [join $parts {, }] [expr {$total * 1e3}] [expr {$limit * 1e3}]]
        if {$total > $limit} {
            fail [format "ota %s: offset sigma %.2f mV is above %.2f mV" $name [expr {$total * 1e3}] [expr {$limit * 1e3}]]
        }
    }
}

# Whole runs

proc ::nicktrim::size::format_entry {entry} {
    set device [dict get $entry device]
    set keys [expr {$device in {rppd cap_cmim} ? {w l units} : {l wf nf units}}]
    set parts [list device $device]
    foreach key $keys {
        lappend parts $key [dict get $entry $key]
    }
    return "{$parts}"
}

proc ::nicktrim::size::text {sizes cells} {
    set lines [list "# Generated by bin/nicktrim size from design/targets.tcl. Do not edit." \
        "# Lengths and widths in um. MOS: wf is the width of one finger, nf the" \
        "# fingers of one unit, units the drawn copies in parallel. rppd: w and l" \
        "# of one bar, units the bars in series. cap_cmim: w and l of one plate," \
        "# units the plates in parallel." \
        "" "kit [dict get $sizes kit]"]
    foreach cell $cells {
        if {![dict exists $sizes $cell]} continue
        lappend lines "" "$cell \{"
        dict for {name entry} [dict get $sizes $cell] {
            lappend lines [format "    %-4s %s" $name [format_entry $entry]]
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

# Sizes one cell (ota or integrator) into the sizes dict read from
# sizes_path, and returns the new dict. The sizing corner comes from
# limits, and the corners that the margins must hold at, or that a rule
# names, from the configuration. folder holds the ngspice runs.
proc ::nicktrim::size::run {cell targets_path sizes_path tables limits configuration folder} {
    return [size_cell $cell [read_targets $targets_path] [::nicktrim::sizes::read $sizes_path] \
        $tables $limits $configuration $folder]
}

# Sizes the OTA and the network in turn, each from the other's last
# sizes, until a pass gives back the sizes it started from, then the
# reset driver on them. The sizes in
# sizes_path are only the first pass's start, and passes is the most
# that may be taken before the sizing fails as unsettled.
proc ::nicktrim::size::fixed_point {targets_path sizes_path tables limits configuration folder {passes 5}} {
    set targets [read_targets $targets_path]
    set sizes [::nicktrim::sizes::read $sizes_path]
    set cells {ota integrator_network}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        say "pass $pass"
        set before [text $sizes $cells]
        set pass_folder [file join $folder pass_$pass]
        set sizes [size_cell ota $targets $sizes $tables $limits $configuration [file join $pass_folder ota]]
        set sizes [size_cell integrator $targets $sizes $tables $limits $configuration [file join $pass_folder integrator]]
        if {[text $sizes $cells] eq $before} {
            say "the sizes repeat after pass $pass of at most $passes, so they are a fixed point"
            # the driver loads the switches' gates and changes nothing in
            # the cells above, so it is sized once on their fixed point
            if {[dict exists $targets reset_driver]} {
                set sizes [size_cell reset_driver $targets $sizes $tables $limits $configuration [file join $folder reset_driver]]
            }
            return $sizes
        }
        say "pass $pass changed [join [changed $before [text $sizes $cells]] {, }]"
    }
    fail "the sizes did not settle within $passes passes"
}

# Entries whose line differs between two sizes texts
proc ::nicktrim::size::changed {before after} {
    set names {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new && [regexp {^\s+(\S+)\s+\{} $new -> name]} {
            lappend names $name
        }
    }
    return [expr {[llength $names] ? $names : {the layout of the file}}]
}

proc ::nicktrim::size::size_cell {cell targets sizes tables limits configuration folder} {
    set kit [dict get $targets kit]
    if {$cell eq "reset_driver"} {
        return [::nicktrim::driver::size $targets $sizes [dict create configuration $configuration folder $folder]]
    }
    set name [expr {$cell eq "integrator" ? "integrator_network" : $cell}]
    if {$name ni {ota integrator_network} || ![dict exists $targets $name]} {
        fail "nothing to size for cell '$cell' (ota, integrator or reset_driver)"
    }
    set corners [::nicktrim::limits::corners $configuration]
    set sizing [::nicktrim::limits::corner $limits [dict get $targets corner]]
    set context [dict create tables $tables limits $limits configuration $configuration folder $folder \
        corners $corners all $sizes notes {}]

    # passives of the kit at the sizing corner, for each bar width used
    set widths [list [snap 0.5]]
    dict for {entry_name entry} [dict get $targets $name] {
        if {[lindex $entry 0] in {resistor nulling}} {
            lappend widths [snap [field $name $entry_name $entry w]]
        }
    }
    foreach width [lsort -unique -real $widths] {
        set fit [passives $kit $sizing [file join $folder passives_$width] $width]
        dict set context passives $width $fit
        say [format "rppd %s um wide at %s: %.1f Ohm + %.2f Ohm/um; cap_cmim: %.4g fF/um2 x s^2 + %.4g fF/um x s" \
            $width [dict get $sizing name] [dict get $fit a] [dict get $fit b] [expr {[dict get $fit c2] * 1e15}] [expr {[dict get $fit c1] * 1e15}]]
    }

    # gm of the devices that a rule refers to, at their targets
    dict for {entry_name entry} [dict get $targets $name] {
        if {[lindex $entry 0] in {single pair}} {
            dict set context gm $entry_name [expr {[field $name $entry_name $entry gm_id] * [field $name $entry_name $entry current]}]
        }
    }

    set entries [cell_entries $targets $name $context]
    if {$name eq "ota"} {
        set entries [sinks $targets $entries $context]
        set entries [miller $targets $entries $context]
        offset $targets $entries $context
    } else {
        # Cf, Rin and the OTA's unity at each switch's corner
        foreach corner $corners {
            set corner_name [dict get $corner name]
            set rin [dict get $entries rina]
            set fits [passives $kit $corner [file join $folder passives_$corner_name] [dict get $rin w]]
            set plate [dict get $entries cfa]
            dict set context rin $corner_name [expr {[dict get $rin units] * ([dict get $fits a] + [dict get $fits b] * [dict get $rin l])}]
            set side [dict get $plate w]
            dict set context cf $corner_name [expr {[dict get $plate units] * ([dict get $fits c2] * $side * $side + [dict get $fits c1] * $side)}]
            set figures [::nicktrim::predict::corner [dict replace $sizes integrator_network $entries] $tables $corner]
            dict set context wu $corner_name [expr {2 * acos(-1) * [dict get $figures unity_mhz] * 1e6}]
        }
        set entries [switches $targets $name $entries $context]
        set entries [::nicktrim::injection::rule $targets $entries $context]
    }

    # every entry of the topology needs a size, and keeps its order
    set topology [::nicktrim::netlist::topology $name]
    set ordered {}
    dict for {entry_name nodes} [dict get $topology entries] {
        if {![dict exists $entries $entry_name]} {
            fail "$name: the targets give no size for '$entry_name'"
        }
        dict set ordered $entry_name [dict get $entries $entry_name]
    }
    dict set sizes $name $ordered
    return $sizes
}
