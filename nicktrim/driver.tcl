# Reset driver: its sizes from design/targets.tcl, and its edges and skew
# from a short transient into the network's switch gates

namespace eval ::nicktrim::driver {
    variable cell reset_driver
    variable kinds {aims wire coupling copy fixed same pmos_of balance source}
    # keys that each kind takes after its value
    variable keys {
        aims {edge low high spread skew ramp offset}
        wire {c}
        coupling {to c}
        copy {cell nf}
        fixed {l wf nf}
        same {}
        pmos_of {ratio l}
        balance {l from to step finger}
        source {copy l finger}
    }

    # the logic-level reset falls at this time in the transient, and the
    # opening edges are looked for until the end of the search
    variable falls 1e-9
    variable search 3e-9
    variable stop 4e-9
    variable step 2e-12

    # an edge within this share of its aim needs no more fingers
    variable close 0.02
    variable rounds 8

    # count of the transient runs of one sizing, which name their folders
    variable runs 0
}

proc ::nicktrim::driver::fail {message} {
    return -code error -errorcode {NICKTRIM DRIVER} "driver: $message"
}

proc ::nicktrim::driver::say {text} {
    ::nicktrim::size::say $text
}

# Targets

# The driver's target entries, checked, from the targets dict
proc ::nicktrim::driver::entries {targets} {
    variable cell
    variable kinds
    variable keys
    if {![dict exists $targets $cell]} {
        fail "the targets have no $cell section"
    }
    set entries [dict get $targets $cell]
    if {[catch {dict size $entries}]} {
        fail "$cell is not a list of entries"
    }
    set gates 0
    dict for {name entry} $entries {
        if {[catch {llength $entry} count] || $count < 2 || $count % 2 != 0} {
            fail "$cell $name is not a kind, a value and key-value pairs"
        }
        set kind [lindex $entry 0]
        if {$kind ni $kinds} {
            fail "$cell $name has kind '$kind', not one of $kinds"
        }
        foreach {key value} [lrange $entry 2 end] {
            if {$key ni [dict get $keys $kind]} {
                fail "$cell $name: a $kind entry takes no '$key'"
            }
        }
        foreach key [dict get $keys $kind] {
            if {![dict exists [lrange $entry 2 end] $key]} {
                fail "$cell $name: missing '$key'"
            }
        }
        if {$kind eq "aims"} {
            incr gates
        }
        if {$kind in {same pmos_of} && ![dict exists $entries [lindex $entry 1]]} {
            fail "$cell $name: '[lindex $entry 1]' is no entry of $cell"
        }
        if {$kind eq "source" && [lindex $entry 1] ni {rst rstb}} {
            fail "$cell $name: a source sets the edge of rst or rstb, not '[lindex $entry 1]'"
        }
        if {$kind eq "source" && ![dict exists $entries [dict get [lrange $entry 2 end] copy]]} {
            fail "$cell $name: '[dict get [lrange $entry 2 end] copy]' is no entry of $cell"
        }
        if {$kind in {fixed balance} && [lindex $entry 1] ni {sg13_hv_nmos sg13_hv_pmos}} {
            fail "$cell $name: unknown device '[lindex $entry 1]'"
        }
    }
    if {$gates != 1} {
        fail "$cell needs exactly one aims entry, not $gates"
    }
    return $entries
}

# A positive number from a key of an entry
proc ::nicktrim::driver::number {name entry key} {
    set value [dict get [lrange $entry 2 end] $key]
    if {![::nicktrim::finite $value] || $value <= 0} {
        fail "$::nicktrim::driver::cell $name: '$key' must be a positive number, not '$value'"
    }
    return $value
}

proc ::nicktrim::driver::whole {name entry key} {
    set value [dict get [lrange $entry 2 end] $key]
    if {![string is integer -strict $value] || $value < 1} {
        fail "$::nicktrim::driver::cell $name: '$key' must be a whole number of 1 or more, not '$value'"
    }
    return $value
}

# The aims entry: edges in seconds and the sizing corner's name under
# corner. offset is what the reset bench on the last extraction reads
# above the transient's skew at the sizing corner. wires maps each net that a wire entry names to its capacitance
# to ground in farads, and couplings lists net, other net and farads.
proc ::nicktrim::driver::gates {entries} {
    variable cell
    set nets {}
    dict for {name nodes} [dict get [::nicktrim::netlist::topology $cell] entries] {
        lappend nets {*}$nodes
    }
    lappend nets {*}[dict get [::nicktrim::netlist::topology $cell] ports]
    set result {}
    set wires {}
    set couplings {}
    dict for {name entry} $entries {
        switch -- [lindex $entry 0] {
            aims {
                dict set result corner [lindex $entry 1]
                foreach key {edge low high spread skew ramp} {
                    dict set result $key [number $name $entry $key]
                }
                set offset [dict get [lrange $entry 2 end] offset]
                if {![::nicktrim::finite $offset]} {
                    fail "$cell $name: 'offset' must be a number, not '$offset'"
                }
                dict set result offset $offset
            }
            wire - coupling {
                set ends [lindex $entry 1]
                if {[lindex $entry 0] eq "coupling"} {
                    lappend ends [dict get [lrange $entry 2 end] to]
                }
                foreach net $ends {
                    if {$net ni $nets} {
                        fail "$cell $name: '$net' is no net of $cell"
                    }
                }
                if {[lindex $entry 0] eq "wire"} {
                    dict set wires [lindex $entry 1] [number $name $entry c]
                } else {
                    lappend couplings [list {*}$ends [number $name $entry c]]
                }
            }
        }
    }
    if {[dict get $result low] >= [dict get $result high]} {
        fail "$cell gates: low must lie below high"
    }
    if {[dict get $result edge] < [dict get $result low] || [dict get $result edge] > [dict get $result high]} {
        fail "$cell gates: the edge must lie between low and high"
    }
    if {[dict get $result spread] < 1} {
        fail "$cell gates: a spread is 1 or more, not [dict get $result spread]"
    }
    return [dict replace $result wires $wires couplings $couplings]
}

# Wiring

# The wiring of the driver's nets in an extracted netlist of the
# integrator, which holds the driver's inner nets as xdriver_NET, in
# farads. A capacitor between two of the driver's nets stays a coupling
# when the pair has at least couple in all, because the inverters' input
# and output move in opposite ways; every other capacitor counts to
# ground. The reset input is left out, because the logic that drives it
# carries its wiring.
proc ::nicktrim::driver::wiring {path {couple 0.5e-15}} {
    variable cell
    if {![file readable $path]} {
        fail "cannot read '$path'"
    }
    set topology [::nicktrim::netlist::topology $cell]
    set inner {}
    dict for {name nodes} [dict get $topology entries] {
        foreach node $nodes {
            if {$node ni [dict get $topology ports] && $node ni $inner} {
                lappend inner $node
            }
        }
    }
    set names [dict create rst rst rstb rstb]
    foreach node $inner {
        dict set names xdriver_$node $node
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set grounded [dict create]
    set pairs [dict create]
    set count 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $fields 0]]} continue
        lassign $fields - first second value
        if {[llength $fields] != 4 || ![::nicktrim::finite $value] || $value < 0} {
            fail "'$path' line $number is no capacitor of two nets and a value: '$line'"
        }
        incr count
        set ends [lmap net [list $first $second] {
            expr {[dict exists $names $net] ? [dict get $names $net] : ""}
        }]
        if {[lindex $ends 0] ne "" && [lindex $ends 1] ne "" && [lindex $ends 0] ne [lindex $ends 1]} {
            set pairs [add $pairs [lsort $ends] $value]
            continue
        }
        foreach net $ends {
            if {$net ne ""} {
                set grounded [add $grounded $net $value]
            }
        }
    }
    if {$count == 0} {
        fail "'$path' holds no capacitor"
    }
    set couplings {}
    dict for {pair c} $pairs {
        if {$c >= $couple} {
            lappend couplings [list {*}$pair $c]
            continue
        }
        foreach net $pair {
            set grounded [add $grounded $net $c]
        }
    }
    foreach net [list rst rstb {*}$inner] {
        if {![dict exists $grounded $net]} {
            fail "'$path' gives no wiring of the driver's net $net"
        }
    }
    return [dict create wires $grounded couplings [lsort -real -decreasing -index 2 $couplings]]
}

proc ::nicktrim::driver::add {sums key value} {
    if {[dict exists $sums $key]} {
        set value [expr {[dict get $sums $key] + $value}]
    }
    return [dict replace $sums $key $value]
}

# The wiring as target entries for design/targets.tcl, in fF
proc ::nicktrim::driver::wiring_text {wiring} {
    set lines {}
    foreach net [lsort [dict keys [dict get $wiring wires]]] {
        lappend lines [format "    wire_%-8s {wire %s c %.2fe-15}" $net $net [expr {[dict get $wiring wires $net] * 1e15}]]
    }
    foreach coupling [dict get $wiring couplings] {
        lassign $coupling net other c
        lappend lines [format "    couple_%-6s {coupling %s to %s c %.2fe-15}" ${net}_$other $net $other [expr {$c * 1e15}]]
    }
    return [join $lines \n]
}

# Sizes

# The sizes of every device entry for the balanced width and the
# sources' fingers given in knobs, a dict from entry name to value
proc ::nicktrim::driver::resolve {entries sizes knobs} {
    set result {}
    dict for {name entry} $entries {
        set kind [lindex $entry 0]
        set device [lindex $entry 1]
        switch -- $kind {
            copy {
                set other [dict get [lrange $entry 2 end] cell]
                if {![dict exists $sizes $other $device]} {
                    fail "$::nicktrim::driver::cell $name: the sizes have no $other $device"
                }
                dict set result $name [dict replace [dict get $sizes $other $device] nf [whole $name $entry nf] units 1]
            }
            fixed {
                dict set result $name [::nicktrim::size::mos $device [number $name $entry l] \
                    [number $name $entry wf] [whole $name $entry nf] 1]
            }
            balance {
                set width [dict get $knobs $name]
                set fingers [expr {max(1, int(ceil($width / [number $name $entry finger] - 1e-9)))}]
                dict set result $name [::nicktrim::size::mos $device [number $name $entry l] \
                    [expr {$width / $fingers}] $fingers 1]
            }
            source {
                set copy [dict get [lrange $entry 2 end] copy]
                set diode [lindex [dict get $entries $copy] 0]
                if {$diode ne "fixed"} {
                    fail "$::nicktrim::driver::cell $name: its copy '$copy' must be a fixed entry"
                }
                dict set result $name [::nicktrim::size::mos [lindex [dict get $entries $copy] 1] \
                    [number $name $entry l] [number $name $entry finger] [dict get $knobs $name] 1]
            }
        }
    }
    # twins after the entries they follow, which may be twins themselves
    for {set round 0} {$round < [dict size $entries]} {incr round} {
        dict for {name entry} $entries {
            set kind [lindex $entry 0]
            if {$kind ni {same pmos_of} || [dict exists $result $name]} continue
            set twin [lindex $entry 1]
            if {![dict exists $result $twin]} continue
            if {$kind eq "same"} {
                dict set result $name [dict get $result $twin]
            } else {
                set nmos [dict get $result $twin]
                if {[dict get $nmos device] ne "sg13_hv_nmos"} {
                    fail "$::nicktrim::driver::cell $name: '$twin' is no NMOS"
                }
                # the NMOS's finger and as many more fingers as the ratio
                # asks, which keeps the rows of both types equally tall
                set fingers [expr {max(1, int(round([number $name $entry ratio] * [dict get $nmos nf])))}]
                dict set result $name [::nicktrim::size::mos sg13_hv_pmos [number $name $entry l] \
                    [dict get $nmos wf] $fingers 1]
            }
        }
    }
    dict for {name entry} $entries {
        if {[lindex $entry 0] in {same pmos_of} && ![dict exists $result $name]} {
            fail "$::nicktrim::driver::cell $name: '[lindex $entry 1]' has no size"
        }
    }
    return $result
}

# Edges

# A MOS line of the netlist as extraction writes it. The kit's models
# add their own estimate of overlap and fringe capacitance unless
# pre_layout is 0, and the wiring of the last layout takes its place.
proc ::nicktrim::driver::extracted {line} {
    if {[regexp {^X\S+ .* sg13_hv_[np]mos } $line]} {
        return "$line pre_layout=0"
    }
    return $line
}

# The transient deck of the driver into the network's switch gates, with
# the network's other nodes at vcm, the wiring given in the targets, and
# the OTA's reference diode on ibias
proc ::nicktrim::driver::deck {sizes kit corner gates} {
    variable cell
    variable falls
    variable stop
    variable step
    set ramp [dict get $gates ramp]

    # the wiring of the last layout goes inside the driver's subcircuit,
    # where every net of the driver can be reached
    set wiring {}
    dict for {net c} [dict get $gates wires] {
        lappend wiring [format "cwire_%s %s vss %g" $net $net $c]
    }
    foreach coupling [dict get $gates couplings] {
        lassign $coupling net other c
        lappend wiring [format "cwire_%s_%s %s %s %g" $net $other $net $other $c]
    }
    set driver [lmap line [split [string trimright [::nicktrim::netlist::cell $sizes $cell] \n] \n] {extracted $line}]
    set driver [string map [list ".ends $cell" [join [list {*}$wiring ".ends $cell"] \n]] [join $driver \n]]

    set lines [list "* nicktrim driver: edges at [dict get $corner name]" \
        [::nicktrim::ngspice::header $kit $corner] $driver \
        {*}[lmap line [split [string trimright [::nicktrim::netlist::cell $sizes integrator_network] \n] \n] {extracted $line}] \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}" \
        {*}[::nicktrim::netlist::instances mb0 [dict get $sizes ota mb0] {ibias ibias vss vss}] \
        [format "vreset reset 0 pulse({vdd} 0 %g %g %g 1n 4n)" $falls $ramp $ramp] \
        "xdriver vdd vss ibias reset rst rstb $cell" \
        "xnetwork vdd vss vcm vcm vcm vcm vcm vcm rst rstb integrator_network" \
        ".control" [format "tran %g %g" $step $stop] \
        "let rst = v(rst)" "let rstb = v(rstb)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "wrdata driver.txt rst rstb" ".endc" ".end"]
    return [join $lines \n]\n
}

# Edges (10 to 90 %) of rst falling and rstb rising at the gates, and the
# skew, from one transient at a corner, in seconds. The skew is the
# transient's (under transient) with the bench's offset added.
proc ::nicktrim::driver::figures {sizes kit corner gates folder} {
    variable falls
    variable search
    ::nicktrim::ngspice::run $kit $folder [deck $sizes $kit $corner $gates]
    set data [::nicktrim::reset::read_data [file join $folder driver.txt] {time rst rstb}]
    set opening [::nicktrim::reset::opening $data [dict get $corner vdd] $falls $search]
    set input [expr {$falls + [dict get $gates ramp] / 2.0}]
    return [dict create rst_fall [dict get $opening rst_fall] rstb_rise [dict get $opening rstb_rise] \
        skew [expr {[dict get $opening skew] + [dict get $gates offset]}] transient [dict get $opening skew] \
        delay [expr {[dict get $opening reference] - $input}]]
}

proc ::nicktrim::driver::describe {name figures} {
    return [format "%s: rst falls in %.1f ps, rstb rises in %.1f ps, skew %+.1f ps (%+.1f ps in the transient), %.0f ps after the reset input" \
        $name [expr {[dict get $figures rst_fall] * 1e12}] [expr {[dict get $figures rstb_rise] * 1e12}] \
        [expr {[dict get $figures skew] * 1e12}] [expr {[dict get $figures transient] * 1e12}] \
        [expr {[dict get $figures delay] * 1e12}]]
}

# The driver's figures at every corner of the configuration from one
# transient each, written to path as a table in ps and returned as a dict
# from corner to figures. targets gives the load and the input's ramp.
proc ::nicktrim::driver::predict {sizes targets configuration folder path} {
    variable cell
    set gates [gates [entries $targets]]
    set kit [dict get $sizes kit]
    set rows [list "# Generated by bin/nicktrim predict from design/sizes.tcl and design/targets.tcl. Do not edit." \
        "corner,rst_fall_ps,rstb_rise_ps,skew_ps,delay_ps"]
    set corners {}
    foreach corner [::nicktrim::limits::corners $configuration] {
        set name [dict get $corner name]
        set figures [figures $sizes $kit $corner $gates [file join $folder $name]]
        dict set corners $name $figures
        lappend rows [join [list $name {*}[lmap key {rst_fall rstb_rise skew delay} {
            format %.2f [expr {[dict get $figures $key] * 1e12}]}]] ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $corners
}

# Judges the figures of every corner against the aims; returns the list
# of what missed, empty when all hold
proc ::nicktrim::driver::misses {corners gates} {
    set missed {}
    foreach {edge text} {rst_fall "rst's fall" rstb_rise "rstb's rise"} {
        set values {}
        dict for {name figures} $corners {
            set value [dict get $figures $edge]
            lappend values $value
            if {$value < [dict get $gates low] || $value > [dict get $gates high]} {
                lappend missed [format "%s at %s is %.1f ps, outside %.0f to %.0f ps" $text $name [expr {$value * 1e12}] \
                    [expr {[dict get $gates low] * 1e12}] [expr {[dict get $gates high] * 1e12}]]
            }
        }
        set spread [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
        if {$spread > [dict get $gates spread]} {
            lappend missed [format "%s spreads %.3f to 1 over the corners, more than %s" $text $spread [dict get $gates spread]]
        }
    }
    dict for {name figures} $corners {
        if {abs([dict get $figures skew]) > [dict get $gates skew]} {
            lappend missed [format "the skew at %s is %+.1f ps, beyond %.1f ps" $name \
                [expr {[dict get $figures skew] * 1e12}] [expr {[dict get $gates skew] * 1e12}]]
        }
    }
    return $missed
}

# Sizing

# Figures of the driver for the given knobs at one corner, in a fresh run
# folder under folder
proc ::nicktrim::driver::trial {setup knobs corner} {
    variable runs
    dict with setup {
        dict set sizes $::nicktrim::driver::cell [resolve $entries $sizes $knobs]
        return [figures $sizes $kit $corner $gates [file join $folder run_[incr runs]]]
    }
}

# Fingers of each source for its edge at the sizing corner: the edge goes
# nearly as one over the source's current
proc ::nicktrim::driver::fit_edges {setup knobs sources} {
    variable close
    variable rounds
    set aim [dict get $setup gates edge]
    for {set round 1} {$round <= $rounds} {incr round} {
        set figures [trial $setup $knobs [dict get $setup sizing]]
        set changed 0
        foreach name $sources {
            set output [lindex [dict get $setup entries $name] 1]
            set edge [dict get $figures [expr {$output eq "rst" ? "rst_fall" : "rstb_rise"}]]
            if {abs($edge / $aim - 1) <= $close} continue
            set fingers [dict get $knobs $name]
            set wanted [expr {max(1, int(round($fingers * $edge / $aim)))}]
            if {$wanted != $fingers} {
                dict set knobs $name $wanted
                set changed 1
            }
        }
        if {!$changed} break
    }
    say [describe "$::nicktrim::driver::cell at [dict get $setup sizing name], [join [lmap name $sources {
        format "%s %d fingers" $name [dict get $knobs $name]}] {, }]" $figures]
    return $knobs
}

# The balanced width from its grid whose skew at the sizing corner comes
# nearest to target. The skew moves one way as the width grows, so the
# two ends of the grid must lie on either side of the target.
proc ::nicktrim::driver::fit_skew {setup knobs name widths target} {
    set sizing [dict get $setup sizing]
    set skews {}
    set low 0
    set high [expr {[llength $widths] - 1}]
    foreach index [list $low $high] {
        dict set knobs $name [lindex $widths $index]
        dict set skews $index [expr {[dict get [trial $setup $knobs $sizing] skew] - $target}]
    }
    set sign [expr {[dict get $skews $low] < 0 ? -1 : 1}]
    if {$sign * [dict get $skews $high] > 0} {
        fail [format "%s %s: no width from %s to %s um brings the skew to %+.1f ps at %s (%+.1f ps to %+.1f ps)" \
            $::nicktrim::driver::cell $name [lindex $widths 0] [lindex $widths end] [expr {$target * 1e12}] \
            [dict get $sizing name] [expr {([dict get $skews $low] + $target) * 1e12}] \
            [expr {([dict get $skews $high] + $target) * 1e12}]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        dict set knobs $name [lindex $widths $middle]
        set skew [expr {[dict get [trial $setup $knobs $sizing] skew] - $target}]
        dict set skews $middle $skew
        if {$sign * $skew > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set index [expr {abs([dict get $skews $low]) <= abs([dict get $skews $high]) ? $low : $high}]
    dict set knobs $name [lindex $widths $index]
    say [format "%s: %s um gives a skew of %+.1f ps at %s" $name [lindex $widths $index] \
        [expr {([dict get $skews $index] + $target) * 1e12}] [dict get $sizing name]]
    return $knobs
}

# Figures at every corner of the configuration, printed
proc ::nicktrim::driver::all_corners {setup knobs configuration} {
    set corners {}
    foreach corner [::nicktrim::limits::corners $configuration] {
        set name [dict get $corner name]
        dict set corners $name [trial $setup $knobs $corner]
        say [describe "$::nicktrim::driver::cell at $name" [dict get $corners $name]]
    }
    return $corners
}

# Sizes the driver for its targets. The sources' fingers give the edge at
# the sizing corner, and the balanced width brings the skew there to
# zero, and the fingers are fitted again. The skew moves with the corner,
# so the width is then set once more to centre the skews of all corners
# on zero. Every corner of the configuration is judged last. context
# gives configuration (the file of the corners) and folder (for the runs).
# Returns sizes with the driver's section in the topology's order.
proc ::nicktrim::driver::size {targets sizes context} {
    variable cell
    variable runs 0
    set entries [entries $targets]
    set gates [gates $entries]
    set configuration [dict get $context configuration]
    set setup [dict create entries $entries sizes $sizes kit [dict get $targets kit] gates $gates \
        folder [dict get $context folder] \
        sizing [::nicktrim::limits::corner $configuration [dict get $gates corner]]]

    # a source's first guess is 8 fingers, a balanced width the middle of its range
    set knobs {}
    set sources {}
    set balanced {}
    dict for {name entry} $entries {
        switch -- [lindex $entry 0] {
            source {
                dict set knobs $name 8
                lappend sources $name
            }
            balance {
                set from [number $name $entry from]
                set to [number $name $entry to]
                set step [number $name $entry step]
                set widths {}
                for {set width $from} {$width <= $to + 1e-9} {set width [expr {$width + $step}]} {
                    lappend widths [::nicktrim::size::snap $width]
                }
                if {[llength $widths] < 2} {
                    fail "$cell $name: from $from to $to um by $step holds fewer than two widths"
                }
                lappend balanced $name $widths
                dict set knobs $name [lindex $widths [expr {[llength $widths] / 2}]]
            }
        }
    }
    if {[dict size $balanced] > 1} {
        fail "$cell: one balance entry sets the skew, not [dict size $balanced]"
    }

    set knobs [fit_edges $setup $knobs $sources]
    dict for {name widths} $balanced {
        set knobs [fit_skew $setup $knobs $name $widths 0.0]
        set knobs [fit_edges $setup $knobs $sources]
        set skews [lmap {corner figures} [all_corners $setup $knobs $configuration] {dict get $figures skew}]
        set middle [expr {([tcl::mathfunc::max {*}$skews] + [tcl::mathfunc::min {*}$skews]) / 2}]
        set here [dict get [trial $setup $knobs [dict get $setup sizing]] skew]
        set knobs [fit_skew $setup $knobs $name $widths [expr {$here - $middle}]]
    }
    set corners [all_corners $setup $knobs $configuration]
    set missed [misses $corners $gates]
    if {[llength $missed]} {
        fail "$cell: [join $missed {; }]"
    }

    set driver [resolve $entries $sizes $knobs]
    set topology [::nicktrim::netlist::topology $cell]
    set ordered {}
    dict for {name nodes} [dict get $topology entries] {
        if {![dict exists $driver $name]} {
            fail "$cell: the targets give no size for '$name'"
        }
        dict set ordered $name [dict get $driver $name]
    }
    dict set sizes $cell $ordered
    return $sizes
}
