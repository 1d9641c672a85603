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

    # memos: the switch's sweeps, the OTA's operating points
    variable sweeps
    array set sweeps {}
    variable amplifiers
    array set amplifiers {}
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

# The OTA's operating point and the passives of the sizes at a corner,
# kept for later calls with the same OTA
proc ::nicktrim::injection::amplifier {sizes tables corner} {
    variable amplifiers
    set key [list [dict get $sizes kit] [dict get $sizes ota] $tables $corner]
    if {![info exists amplifiers($key)]} {
        set amplifiers($key) [::nicktrim::predict::operating_point $sizes $tables $corner \
            [::nicktrim::netlist::topology ota]]
    }
    return $amplifiers($key)
}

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
    variable share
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
    set solved [amplifier $sizes $tables $corner]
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
