# Predicted injection of the reset bench: switch term, summing-node term and channel-charge split

namespace eval ::nicktrim::injection {
    # full-scale differential input of the reset bench, in V
    variable full 0.13

    # an ideal ramp that stands for an edge runs 1.25 times its 10 to 90 % time
    variable ramp 1.25

    # gate sweep step in V, and the time step of the switch's opening in s
    variable gate_step 5e-3
    variable time_step 0.05e-12

    # share of the switch's channel charge that leaves into the summing node
    variable share 0.5

    # The summing node's error a few ns after the opening is that of a
    # settled ramp, set by the OTA's |A(f)| f below the integrating band's
    # droop, so it is read from 1 to 10 MHz.
    variable plateau_from 1e6
    variable plateau_to 10e6
    variable plateau_points 11

    # the switch's sweeps, per kit, corner and network
    variable sweeps
    array set sweeps {}
}

proc ::nicktrim::injection::fail {message} {
    return -code error -errorcode {NICKTRIM INJECTION} "injection: $message"
}

proc ::nicktrim::injection::positive {name value} {
    if {![::nicktrim::finite $value] || $value <= 0} {
        fail "$name must be a positive number, not '$value'"
    }
}

# Terms

# The switch stops conducting dt before the reference instant, so each
# Cf holds current dt more than the bench's reference expects; the bench
# reads both halves, hence the 2
proc ::nicktrim::injection::switch_term {current dt cf} {
    positive "the input current" $current
    positive "Cf" $cf
    if {![::nicktrim::finite $dt]} {
        fail "dt_sw must be a number, not '$dt'"
    }
    return [expr {2.0 * $current * $dt / $cf}]
}

# The OTA needs k I0 / (Cf wb) on each summing node to ramp its output,
# and the summing node's capacitance keeps that charge from Cf
proc ::nicktrim::injection::node_term {csum k current cf wb} {
    if {![::nicktrim::finite $csum] || $csum < 0} {
        fail "the summing-node capacitance must be a number of 0 or more, not '$csum'"
    }
    foreach {name value} [list k $k "the input current" $current Cf $cf wb $wb] {
        positive $name $value
    }
    return [expr {-2.0 * $csum * $k * $current / ($cf * $cf * $wb)}]
}

# With current flowing the channel sits I0 Ron / 2 below the summing
# node, and share of its charge difference lands on Cf when it opens
proc ::nicktrim::injection::split_term {channel current ron cf {part ""}} {
    variable share
    if {$part eq ""} {
        set part $share
    }
    foreach {name value} [list "the channel capacitance" $channel "the input current" $current Ron $ron Cf $cf] {
        positive $name $value
    }
    return [expr {-$part * $channel * $current * $ron / $cf}]
}

# Switch sweep

# A network's parts at the summing node, as a key of the memo and a label
proc ::nicktrim::injection::parts {network} {
    foreach name {swna swpa rina} {
        if {![dict exists $network $name]} {
            fail "the network has no $name"
        }
    }
    return [list [dict get $network swna] [dict get $network swpa] [dict get $network rina]]
}

proc ::nicktrim::injection::mos_line {label drain gate source bulk entry} {
    return [format "x%s %s %s %s %s %s w=%gu l=%gu ng=%d" $label $drain $gate $source $bulk \
        [dict get $entry device] [expr {[dict get $entry wf] * [dict get $entry nf]}] \
        [dict get $entry l] [dict get $entry nf]]
}

# One deck per corner for the given networks: the conductance of each
# switch device at 1 mV across, its gate swept over the supply with both
# sides at vcm, and at 1 MHz the open pair at one side, the closed and
# open pair with both sides driven, and Rin's bars at their summing end
proc ::nicktrim::injection::sweep_deck {kit corner networks} {
    variable gate_step
    set vdd [dict get $corner vdd]
    set lines [list "* nicktrim injection: switch sweep at [dict get $corner name]" \
        [::nicktrim::ngspice::header $kit $corner] \
        "vdd vdd 0 {vdd}" "vcm cm 0 {vdd/2}" "vg g 0 0"]
    set sweep {}
    set measures {}
    set index 0
    foreach network $networks {
        incr index
        lassign $network nmos pmos bar
        lappend lines "vn$index n$index 0 {vdd/2 + 1m}" [mos_line n$index n$index g cm 0 $nmos] \
            "vp$index p$index 0 {vdd/2 + 1m}" [mos_line p$index p$index g cm vdd $pmos] \
            "va$index a$index cm dc 0 ac 1" [mos_line na$index a$index 0 cm 0 $nmos] [mos_line pa$index a$index vdd cm vdd $pmos] \
            "vc$index c$index cm dc 0 ac 1" [mos_line nc$index c$index vdd c$index 0 $nmos] [mos_line pc$index c$index 0 c$index vdd $pmos] \
            "vo$index o$index cm dc 0 ac 1" [mos_line no$index o$index 0 o$index 0 $nmos] [mos_line po$index o$index vdd o$index vdd $pmos] \
            "vr$index r$index cm dc 0 ac 1"
        set units [dict get $bar units]
        for {set unit 1} {$unit <= $units} {incr unit} {
            set from [expr {$unit == 1 ? "r$index" : "r${index}_$unit"}]
            set to [expr {$unit == $units ? "cm" : "r${index}_[expr {$unit + 1}]"}]
            lappend lines [format "xr%s_%d %s %s 0 rppd w=%gu l=%gu" $index $unit $from $to [dict get $bar w] [dict get $bar l]]
        }
        lappend sweep "gn$index" "gp$index"
        foreach {name source} {open va closed vc opened vo bar vr} {
            lappend measures "let $name$index = -imag(i($source$index)) / (2 * pi * 1e6)"
        }
    }
    lappend lines ".control" "dc vg 0 $vdd $gate_step"
    for {set network 1} {$network <= $index} {incr network} {
        lappend lines "let gn$network = -i(vn$network) / 1m" "let gp$network = -i(vp$network) / 1m"
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=8" "wrdata sweep.txt [join $sweep]" \
        "ac lin 1 1meg 1meg" {*}$measures
    for {set network 1} {$network <= $index} {incr network} {
        foreach name {open closed opened bar} {
            lappend lines "print $name$network >> values.txt"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The sweeps of one run as a list of dicts, one a network: vdd, step,
# gn and gp along the gate, open (the open pair at the summing node),
# channel (closed less open) and bar (Rin at its summing end)
proc ::nicktrim::injection::read_sweeps {folder vdd count} {
    variable gate_step
    set path [file join $folder sweep.txt]
    if {![file readable $path]} {
        fail "the sweep in $folder wrote no sweep.txt"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != 2 * $count + 1} {
        fail "'$path' has the columns '$names', not a sweep of $count networks"
    }
    set columns [lrepeat [expr {2 * $count}] {}]
    set gates {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count + 1} {
            fail "'$path' holds the line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "'$path' holds '$field'"
            }
        }
        lappend gates [lindex $fields 0]
        # an open device reads a few nA either way from its junctions
        for {set column 0} {$column < 2 * $count} {incr column} {
            lset columns $column [list {*}[lindex $columns $column] [expr {max(0.0, [lindex $fields $column+1])}]]
        }
    }
    set points [expr {int(round($vdd / $gate_step)) + 1}]
    if {[llength $gates] != $points || abs([lindex $gates end] - $vdd) > 1e-6} {
        fail "'$path' does not sweep the gate from 0 to $vdd V in $gate_step V steps"
    }
    set path [file join $folder values.txt]
    if {![file readable $path]} {
        fail "the sweep in $folder wrote no values.txt"
    }
    set channel [open $path]
    set names {}
    for {set network 1} {$network <= $count} {incr network} {
        lappend names open$network closed$network opened$network bar$network
    }
    set values [::nicktrim::ngspice::values [read $channel] $names]
    close $channel
    set result {}
    for {set network 1} {$network <= $count} {incr network} {
        set gn [lindex $columns [expr {2 * $network - 2}]]
        set gp [lindex $columns [expr {2 * $network - 1}]]
        # NMOS at vdd and PMOS at 0 together
        set on [expr {[lindex $gn end] + [lindex $gp 0]}]
        if {$on <= 0} {
            fail "the switch of network $network does not conduct at [dict get $values closed$network]"
        }
        lappend result [dict create vdd $vdd step $gate_step gn $gn gp $gp ron [expr {1.0 / $on}] \
            open [dict get $values open$network] bar [dict get $values bar$network] \
            channel [expr {[dict get $values closed$network] - [dict get $values opened$network]}]]
    }
    return $result
}

proc ::nicktrim::injection::sweep_key {kit corner network} {
    return [list $kit [lmap key {process res cap vdd temp} {dict get $corner $key}] [parts $network]]
}

# Sweeps every network at every corner that the memo does not hold yet,
# one ngspice run a corner, at most workers at a time
proc ::nicktrim::injection::prepare {kit corners networks folder {workers 2}} {
    variable sweeps
    set jobs {}
    set wanted {}
    foreach corner $corners {
        set missing {}
        foreach network $networks {
            set key [sweep_key $kit $corner $network]
            if {![info exists sweeps($key)] && [parts $network] ni $missing} {
                lappend missing [parts $network]
            }
        }
        if {![llength $missing]} continue
        set run [file join $folder sweep_[dict get $corner name]]
        lappend jobs [list $run [sweep_deck $kit $corner $missing]]
        dict set wanted $run [list $corner $missing]
    }
    if {![llength $jobs]} return
    ::nicktrim::ngspice::run_all $kit $jobs $workers {apply {{folder output} {}}}
    dict for {run job} $wanted {
        lassign $job corner missing
        foreach found [read_sweeps $run [dict get $corner vdd] [llength $missing]] network $missing {
            set sweeps([list $kit [lmap key {process res cap vdd temp} {dict get $corner $key}] $network]) $found
        }
    }
}

proc ::nicktrim::injection::sweep {kit corner network folder} {
    variable sweeps
    set key [sweep_key $kit $corner $network]
    if {![info exists sweeps($key)]} {
        prepare $kit [list $corner] [list $network] $folder 1
    }
    return $sweeps($key)
}

# Switch time

# Conductance of one device at a gate voltage, on the sweep's grid
proc ::nicktrim::injection::along {values step gate} {
    set last [expr {[llength $values] - 1}]
    set place [expr {$gate / $step}]
    if {$place <= 0} {
        return [lindex $values 0]
    }
    if {$place >= $last} {
        return [lindex $values end]
    }
    set index [expr {int($place)}]
    set weight [expr {$place - $index}]
    return [expr {(1 - $weight) * [lindex $values $index] + $weight * [lindex $values $index+1]}]
}

# dt_sw of a swept switch whose NMOS gate (rst) falls and PMOS gate
# (rstb) rises along linear edges of the given 10 to 90 % times, rstb's
# 50 % crossing skew after rst's. Cf takes a constant current while the
# switch closes across it, and dt_sw is the charge that Cf then holds
# beyond an ideal switch opening at the mean of the two 50 % crossings,
# over the current.
proc ::nicktrim::injection::switch_time {sweep rst rstb skew cf} {
    variable ramp
    variable time_step
    positive "the rst edge" $rst
    positive "the rstb edge" $rstb
    positive "Cf" $cf
    if {![::nicktrim::finite $skew]} {
        fail "the skew must be a number, not '$skew'"
    }
    set vdd [dict get $sweep vdd]
    set step [dict get $sweep step]
    set gn [dict get $sweep gn]
    set gp [dict get $sweep gp]
    set fall [expr {$ramp * $rst}]
    set rise [expr {$ramp * $rstb}]
    set falling [expr {-$skew / 2.0}]
    set rising [expr {$skew / 2.0}]
    set start [expr {min($falling - $fall / 2, $rising - $rise / 2)}]
    set end [expr {max($falling + $fall / 2, $rising + $rise / 2)}]

    # unit current: the voltage across the switch starts at Ron
    set voltage [expr {1.0 / ([lindex $gn end] + [lindex $gp 0])}]
    set first $voltage
    set steps [expr {int(ceil(($end - $start) / $time_step))}]
    set h [expr {($end - $start) / $steps}]
    for {set index 0} {$index < $steps} {incr index} {
        set t [expr {$start + ($index + 0.5) * $h}]
        set gate_n [expr {$vdd * min(1.0, max(0.0, 0.5 - ($t - $falling) / $fall))}]
        set gate_p [expr {$vdd * min(1.0, max(0.0, 0.5 + ($t - $rising) / $rise))}]
        set g [expr {[along $gn $step $gate_n] + [along $gp $step $gate_p]}]
        set decay [expr {$g * $h / $cf}]
        if {$decay > 1e-9} {
            # exact for a conductance held over the step
            set voltage [expr {1.0 / $g + ($voltage - 1.0 / $g) * exp(-$decay)}]
        } else {
            set voltage [expr {$voltage + $h / $cf}]
        }
    }
    return [expr {$cf * ($voltage - $first) - $end}]
}

# OTA and network at a corner

# The OTA's |A(f)| f in the integrator below its band: the mean over
# points spaced evenly in log f
proc ::nicktrim::injection::plateau {devices parts rin cf} {
    variable plateau_from
    variable plateau_to
    variable plateau_points
    set circuit [::nicktrim::predict::system [::nicktrim::predict::loaded_ota $devices $parts $rin $cf]]
    set sum 0.0
    for {set step 0} {$step < $plateau_points} {incr step} {
        set f [expr {$plateau_from * pow($plateau_to / $plateau_from, double($step) / ($plateau_points - 1))}]
        set values [::nicktrim::predict::response $circuit $f]
        lassign [::nicktrim::predict::cdiv [dict get $values out] [dict get $values in]] real imaginary
        set sum [expr {$sum + hypot($real, $imaginary) * $f}]
    }
    return [expr {$sum / $plateau_points}]
}

# The figure of the sizes at a corner, with the edges {rst rstb skew} of
# the switch gates and wiring farads on each summing node: the switch
# term, the summing-node term and the channel-charge split for a
# positive input, their sum (figure) and its size (injection)
proc ::nicktrim::injection::corner {sizes tables corner edges wiring folder} {
    variable full
    ::nicktrim::predict::check_sizes $sizes
    if {[llength $edges] != 3} {
        fail "the edges must be {rst rstb skew}, not '$edges'"
    }
    lassign $edges rst rstb skew
    if {![::nicktrim::finite $wiring] || $wiring < 0} {
        fail "the wiring must be a capacitance of 0 or more, not '$wiring'"
    }
    set kit [dict get $sizes kit]
    set network [dict get $sizes integrator_network]
    set solved [::nicktrim::predict::operating_point $sizes $tables $corner [::nicktrim::netlist::topology ota]]
    set devices [dict get $solved devices]
    set values [::nicktrim::predict::passives $sizes $corner [file join $folder passives_[dict get $corner name]]]
    set rin [dict get $values rina]
    set cf [dict get $values cfa]
    set gbw [plateau $devices $values $rin $cf]
    set k [::nicktrim::predict::gain_factor $gbw [expr {$rin * $cf}]]
    set wb [expr {2 * acos(-1) * $gbw}]
    set swept [sweep $kit $corner $network [file join $folder sweep_[dict get $corner name]]]

    set current [expr {$full / 2.0 / $rin}]
    set dt [switch_time $swept $rst $rstb $skew $cf]
    set native [expr {[dict get $devices m1a cgg] + [dict get $swept open] + [dict get $swept bar]}]
    set csum [expr {$native + $wiring}]
    set switch [switch_term $current $dt $cf]
    set node [node_term $csum $k $current $cf $wb]
    set split [split_term [dict get $swept channel] $current [dict get $swept ron] $cf]
    set figure [expr {$switch + $node + $split}]
    return [dict create switch_mv [expr {$switch * 1e3}] node_mv [expr {$node * 1e3}] split_mv [expr {$split * 1e3}] \
        figure_mv [expr {$figure * 1e3}] injection_mv [expr {abs($figure) * 1e3}] \
        dt_sw_ps [expr {$dt * 1e12}] current_ua [expr {$current * 1e6}] cf_pf [expr {$cf * 1e12}] rin_ohm $rin \
        ron_ohm [dict get $swept ron] k $k gbw_mhz [expr {$gbw / 1e6}] native_ff [expr {$native * 1e15}] \
        channel_ff [expr {[dict get $swept channel] * 1e15}] wiring_ff [expr {$wiring * 1e15}]]
}

# Plate-count rule

# The rule's targets from the integrator network's entries: the plates
# entry (auto or pinned, the counts to try, the aim), the wiring on each
# summing node with its band and the run that measured it, and the edges
# {rst rstb skew} at each corner, one or a list of them. Returns {} when
# the targets hold no plates entry.
proc ::nicktrim::injection::setting {targets corners} {
    set cell integrator_network
    if {![dict exists $targets $cell]} {
        fail "the targets have no $cell"
    }
    set entries [dict get $targets $cell]
    set found {}
    dict for {name entry} $entries {
        dict set found [lindex $entry 0] [list $name $entry]
    }
    if {![dict exists $found plates]} {
        return {}
    }
    lassign [dict get $found plates] name entry
    set mode [lindex $entry 1]
    if {$mode ni {auto pinned}} {
        fail "$cell $name: the plate count is auto or pinned, not '$mode'"
    }
    set options [lrange $entry 2 end]
    foreach key {from to aim} {
        if {![dict exists $options $key]} {
            fail "$cell $name: missing '$key'"
        }
    }
    set from [dict get $options from]
    set to [dict get $options to]
    foreach value [list $from $to] {
        if {![string is integer -strict $value] || $value < 1} {
            fail "$cell $name: the counts tried must be whole numbers of 1 or more, not '$value'"
        }
    }
    if {$from > $to} {
        fail "$cell $name: the counts run from $from to $to"
    }
    set aim [dict get $options aim]
    positive "$cell $name: the aim" $aim
    set setting [dict create mode $mode from $from to $to aim $aim]

    if {![dict exists $found wiring]} {
        fail "$cell: the plate count needs a wiring entry"
    }
    lassign [dict get $found wiring] name entry
    set options [lrange $entry 2 end]
    foreach key {band run} {
        if {![dict exists $options $key]} {
            fail "$cell $name: missing '$key'"
        }
    }
    set centre [lindex $entry 1]
    set band [dict get $options band]
    positive "$cell $name: the wiring" $centre
    if {![::nicktrim::finite $band] || $band < 0} {
        fail "$cell $name: the band must be a capacitance of 0 or more, not '$band'"
    }
    if {$band > $centre} {
        fail [format "%s %s: the band of %.4g fF reaches below 0 fF from %.4g fF" $cell $name \
            [expr {$band * 1e15}] [expr {$centre * 1e15}]]
    }
    if {[string trim [dict get $options run]] eq ""} {
        fail "$cell $name: the run that measured the wiring is empty"
    }
    dict set setting centre $centre
    dict set setting band $band
    dict set setting run [dict get $options run]

    if {![dict exists $found edges]} {
        fail "$cell: the plate count needs an edges entry"
    }
    lassign [dict get $found edges] name entry
    set given [lindex $entry 1]
    if {[catch {dict size $given}]} {
        fail "$cell $name: the edges are not a list of corners and edges"
    }
    set edges {}
    foreach corner $corners {
        set corner_name [dict get $corner name]
        if {![dict exists $given $corner_name]} {
            fail "$cell $name: no edges at $corner_name"
        }
        set list [dict get $given $corner_name]
        if {[llength $list] == 3 && [llength [lindex $list 0]] == 1} {
            set list [list $list]
        }
        foreach triple $list {
            lassign $triple rst rstb skew
            if {[llength $triple] != 3 || ![::nicktrim::finite $rst] || $rst <= 0 || ![::nicktrim::finite $rstb] || $rstb <= 0
                    || ![::nicktrim::finite $skew]} {
                fail "$cell $name: at $corner_name, '$triple' is not a rst edge, a rstb edge and a skew"
            }
        }
        dict set edges $corner_name $list
    }
    dict set setting edges $edges
    return $setting
}

# Target entries of Cf and Rin for count plates a half: the plate of the
# targets' Cf, and Rin cut and its bars widened by the same ratio, which
# keeps tau_i
proc ::nicktrim::injection::scaled {entries count} {
    foreach name {cfa rina} kind {capacitor resistor} {
        if {![dict exists $entries $name] || [lindex [dict get $entries $name] 0] ne $kind} {
            fail "integrator_network $name must be a $kind entry"
        }
    }
    set cf [dict get $entries cfa]
    set rin [dict get $entries rina]
    set units [dict get [lrange $cf 2 end] units]
    set ratio [expr {double($count) / $units}]
    set width [::nicktrim::size::snap [expr {[dict get [lrange $rin 2 end] w] * $ratio}]]
    set capacitance [format %.6g [expr {[lindex $cf 1] * $ratio}]]
    set resistance [format %.6g [expr {[lindex $rin 1] / $ratio}]]
    return [list [list capacitor $capacitance units $count] \
        [list resistor $resistance w $width units [dict get [lrange $rin 2 end] units]]]
}

# The network's entries for count plates a half, by nicktrim size's own
# steps: Rin and Cf from the scaled targets, then the switch for them
proc ::nicktrim::injection::network {targets context count} {
    set cell integrator_network
    set kit [dict get $targets kit]
    set folder [file join [dict get $context folder] plates_$count]
    lassign [scaled [dict get $targets $cell] $count] cf rin
    dict set targets $cell cfa $cf
    dict set targets $cell rina $rin
    set width [dict get [lrange $rin 2 end] w]
    if {![dict exists $context passives $width]} {
        set sizing [::nicktrim::limits::corner [dict get $context limits] [dict get $targets corner]]
        dict set context passives $width [::nicktrim::size::passives $kit $sizing [file join $folder passives] $width]
    }
    set entries [::nicktrim::size::cell_entries $targets $cell $context]

    # Cf and Rin at each switch's corner, as nicktrim size takes them
    set bar [dict get $entries rina]
    set plate [dict get $entries cfa]
    dict for {name entry} [dict get $targets $cell] {
        if {[lindex $entry 0] ne "switch"} continue
        set corner [::nicktrim::limits::corner [dict get $context limits] [lindex $entry 1]]
        set corner_name [dict get $corner name]
        set fits [::nicktrim::size::passives $kit $corner [file join $folder passives_$corner_name] $width]
        dict set context rin $corner_name [expr {[dict get $bar units] * ([dict get $fits a] + [dict get $fits b] * [dict get $bar l])}]
        set side [dict get $plate w]
        dict set context cf $corner_name [expr {[dict get $plate units] * ([dict get $fits c2] * $side * $side + [dict get $fits c1] * $side)}]
    }
    return [::nicktrim::size::switches $targets $cell $entries $context]
}

# The worst figure of full sizes at a corner over the wiring band's ends
# and the corner's edges: a dict of injection_mv, wiring (F), edges and
# the terms of that case
proc ::nicktrim::injection::worst_at {sizes tables corner setting folder} {
    set centre [dict get $setting centre]
    set band [dict get $setting band]
    set worst {}
    foreach wiring [lsort -unique -real [list [expr {$centre - $band}] [expr {$centre + $band}]]] {
        foreach edges [dict get $setting edges [dict get $corner name]] {
            set figures [corner $sizes $tables $corner $edges $wiring $folder]
            if {$worst eq {} || [dict get $figures injection_mv] > [dict get $worst injection_mv]} {
                set worst [dict replace $figures wiring $wiring edges $edges]
            }
        }
    }
    return $worst
}

# The count whose worst figure is least, the smaller count on a tie;
# worsts maps each count to its worst figure
proc ::nicktrim::injection::choose {worsts} {
    if {[catch {dict size $worsts}] || [dict size $worsts] == 0} {
        fail "no plate count to choose from"
    }
    set best {}
    foreach count [lsort -integer [dict keys $worsts]] {
        set figure [dict get $worsts $count]
        if {![::nicktrim::finite $figure]} {
            fail "the worst figure of $count plates is '$figure'"
        }
        if {$best eq {} || $figure < [dict get $worsts $best]} {
            set best $count
        }
    }
    return $best
}

# Corners whose worst figure lies above the aim in V; found maps each
# corner to its worst case
proc ::nicktrim::injection::over_aim {found aim} {
    set corners {}
    dict for {corner_name worst} $found {
        if {[dict get $worst injection_mv] > $aim * 1e3} {
            lappend corners $corner_name
        }
    }
    return $corners
}

proc ::nicktrim::injection::say {text} {
    ::nicktrim::size::say "plates: $text"
}

# nicktrim size's step for the plate count of Cf. sizes are the
# network's entries as sized from the targets, and context is the
# sizing's (tables, limits, corners, all, passives, wu, folder). Each
# count from the plates entry is sized with its own switch, and its
# worst predicted injection over the corners, the wiring band and the
# edges is printed. auto returns the count with the least worst figure;
# pinned returns the targets' own count and reports against it.
proc ::nicktrim::injection::rule {targets sizes context} {
    set cell integrator_network
    set corners [dict get $context corners]
    set setting [setting $targets $corners]
    if {$setting eq {}} {
        return $sizes
    }
    set tables [dict get $context tables]
    set kit [dict get $targets kit]
    set folder [file join [dict get $context folder] injection]
    set own [dict get [lrange [dict get $targets $cell cfa] 2 end] units]
    set counts {}
    for {set count [dict get $setting from]} {$count <= [dict get $setting to]} {incr count} {
        lappend counts $count
    }
    if {[dict get $setting mode] eq "pinned" && $own ni $counts} {
        lappend counts $own
    }
    set counts [lsort -integer $counts]

    # every count's network, then the sweeps and bars of all at once
    set networks {}
    foreach count $counts {
        if {$count == $own} {
            dict set networks $count $sizes
        } else {
            dict set networks $count [network $targets $context $count]
        }
    }
    prepare $kit $corners [dict values $networks] $folder
    set bars [dict get $context all]
    dict for {count entries} $networks {
        dict set bars $cell rin_$count [dict get $entries rina]
    }
    foreach corner $corners {
        ::nicktrim::predict::passives $bars $corner [file join $folder passives_[dict get $corner name]]
    }

    say [format "wiring %.0f to %.0f fF on each summing node (%.0f fF +/- %.0f fF, %s), edges from the targets, aim %.2f mV" \
        [expr {([dict get $setting centre] - [dict get $setting band]) * 1e15}] \
        [expr {([dict get $setting centre] + [dict get $setting band]) * 1e15}] \
        [expr {[dict get $setting centre] * 1e15}] [expr {[dict get $setting band] * 1e15}] \
        [dict get $setting run] [expr {[dict get $setting aim] * 1e3}]]
    set worsts {}
    set details {}
    dict for {count entries} $networks {
        set full [dict replace [dict get $context all] $cell $entries]
        set parts {}
        set worst 0.0
        foreach corner $corners {
            set found [worst_at $full $tables $corner $setting $folder]
            dict set details $count [dict get $corner name] $found
            set worst [expr {max($worst, [dict get $found injection_mv])}]
            lappend parts [format "%s %.2f" [dict get $corner name] [dict get $found injection_mv]]
        }
        dict set worsts $count $worst
        set switch [dict get $entries swna]
        say [format "%d plates (Rin %s um wide, switch NMOS %s um): worst predicted injection %s mV" $count \
            [dict get $entries rina w] [expr {[dict get $switch wf] * [dict get $switch nf]}] [join $parts {, }]]
    }

    set best [choose $worsts]
    if {[dict get $setting mode] eq "auto"} {
        set chosen $best
        say [format "%d plates a half, worst %.2f mV" $chosen [dict get $worsts $chosen]]
    } else {
        set chosen $own
        say [format "%d plates a half pinned, worst %.2f mV; the rule would take %d plates, worst %.2f mV" \
            $chosen [dict get $worsts $chosen] $best [dict get $worsts $best]]
    }
    set above {}
    foreach corner_name [over_aim [dict get $details $chosen] [dict get $setting aim]] {
        set found [dict get $details $chosen $corner_name]
        lassign [dict get $found edges] rst rstb skew
        lappend above [format "%s (%.2f mV at %.0f fF, rst %.0f ps, rstb %.0f ps, skew %.0f ps)" $corner_name \
            [dict get $found injection_mv] [expr {[dict get $found wiring] * 1e15}] \
            [expr {$rst * 1e12}] [expr {$rstb * 1e12}] [expr {$skew * 1e12}]]
    }
    if {[llength $above] && [dict get $setting mode] eq "auto"} {
        say "above the aim at [join $above {, }]: narrow the reset driver's edge spread there rather than the wiring band"
    } elseif {[llength $above]} {
        say "the pinned count is above the aim at [join $above {, }]"
    }
    return [dict get $networks $chosen]
}
