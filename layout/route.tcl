# Layout library: floorplan and routing

# Starts a cell. Options: -sizes FILE (NICKTRIM_SIZES, or else
# design/sizes.tcl), -topology
# FOLDER (design/topology) and -output FOLDER (build/layout/CELL), where
# the GDS and the placement report go.
proc ::layout::begin {cell args} {
    variable parts
    variable wiring
    variable ports
    variable rows
    variable shapes
    variable cuts
    variable terminals
    variable placements
    variable made
    array unset made
    variable cell_name $cell
    variable output
    set sizes_path design/sizes.tcl
    if {[info exists ::env(NICKTRIM_SIZES)]} {
        set sizes_path $::env(NICKTRIM_SIZES)
    }
    set options [dict merge [dict create -sizes $sizes_path -topology "" -output [file join build layout $cell]] $args]
    foreach key [dict keys $options] {
        if {$key ni {-sizes -topology -output}} {
            return -code error "layout: unknown option '$key'"
        }
    }
    set output [file normalize [dict get $options -output]]
    set sizes [::nicktrim::sizes::read [dict get $options -sizes]]
    set topology [::nicktrim::netlist::topology $cell [dict get $options -topology]]
    set parts [expr {[dict exists $sizes $cell] ? [dict get $sizes $cell] : {}}]
    set wiring [dict get $topology entries]
    set ports [dict get $topology ports]
    set rows {}
    variable pins {}
    variable towards {}
    variable plates_used {}
    variable straps {}
    variable rings {}
    variable mirrored 0
    variable twins {}
    variable flip ""
    array unset shapes
    array set shapes {m2 {} m3 {} m4 {}}
    set cuts {}
    set terminals {}
    set placements {}
    units microns
    snap internal
}

proc ::layout::row {name groups} {
    variable rows
    dict set rows $name groups $groups
}

# Nets that get a track in a channel along the top or bottom edge, where
# their ports are labelled. A net pinned on the left or right side takes
# no track: its one terminal leaves straight out of that side on metal2.
proc ::layout::pins {side nets} {
    variable pins
    if {$side ni {top bottom left right}} {
        return -code error "layout: pins go on the top, bottom, left or right edge, not '$side'"
    }
    dict set pins $side $nets
}

# The side, left or right, that a net leaves by, or nothing
proc ::layout::side_pin {net} {
    variable pins
    foreach side {left right} {
        if {[dict exists $pins $side] && $net in [dict get $pins $side]} {
            return $side
        }
    }
    return ""
}

# Rows side by side across x, the middle group centred on x = 0

proc ::layout::place_row {plans} {
    variable group_gap
    set widths {}
    foreach plan $plans {
        lassign [dict get $plan outline] x0 y0 x1 y1
        lappend widths [expr {$x1 - $x0}]
    }
    set count [llength $plans]
    set middle [expr {$count / 2}]
    if {$count % 2 == 0} {
        set x [expr {-$group_gap / 2.0}]
        for {set index [expr {$middle - 1}]} {$index >= 0} {incr index -1} {
            set x [expr {$x - [lindex $widths $index]}]
            set left($index) $x
            set x [expr {$x - $group_gap}]
        }
        set x [expr {$group_gap / 2.0}]
        for {set index $middle} {$index < $count} {incr index} {
            set left($index) $x
            set x [expr {$x + [lindex $widths $index] + $group_gap}]
        }
    } else {
        set x [expr {-[lindex $widths $middle] / 2.0}]
        for {set index $middle} {$index >= 0} {incr index -1} {
            if {$index < $middle} { set x [expr {$x - $group_gap - [lindex $widths $index]}] }
            set left($index) $x
        }
        set x [expr {[lindex $widths $middle] / 2.0}]
        for {set index [expr {$middle + 1}]} {$index < $count} {incr index} {
            set left($index) [expr {$x + $group_gap}]
            set x [expr {$left($index) + [lindex $widths $index]}]
        }
    }
    set shifts {}
    set top -1e9
    for {set index 0} {$index < $count} {incr index} {
        lassign [dict get [lindex $plans $index] outline] x0 y0 x1 y1
        lappend shifts [list [expr {$left($index) - $x0}] [expr {-$y0}]]
        set top [expr {max($top, $y1 - $y0)}]
    }
    return [list $shifts $top]
}

# Channel k lies under row k. A row sends a net up if the net is found
# only above it, otherwise down, and the last row sends all up.
proc ::layout::channel_for {index net} {
    variable net_rows
    variable row_count
    if {$index == 0} { return 0 }
    if {$index == $row_count - 1} { return [expr {$index - 1}] }
    set above 0
    set below 0
    foreach other [dict get $net_rows $net] {
        if {$other < $index} { set above 1 }
        if {$other > $index} { set below 1 }
    }
    if {$above && !$below} { return [expr {$index - 1}] }
    return $index
}

# A terminal of a net on layer, from x0 to x1 at y. Only the source and
# drain bars of a drawn device and the ends of a resistor carry current,
# so only they take the heavy net's pairs of cuts.
#
# toward (up or down) sends the terminal to the channel on that side of
# its row, where the net's rows would send it elsewhere.
#
# A terminal of a strapped supply is cut into pieces no longer than
# tie_pitch, at least least of them, each with a stub of its own.
proc ::layout::terminal {index net layer x0 x1 y {carries 0} {toward ""} {least 1} {optional 0}} {
    variable terminals
    variable straps
    variable tie_pitch
    lassign [fspan $x0 $x1] x0 x1
    set cuts [expr {$carries ? [cuts_for $net] : 1}]
    set pieces 1
    if {$net in $straps} {
        set pieces [expr {max($least, int(ceil(($x1 - $x0) / $tie_pitch - 1e-9)))}]
    }
    set length [expr {($x1 - $x0) / $pieces}]
    for {set piece 0} {$piece < $pieces} {incr piece} {
        set low [expr {$x0 + $piece * $length}]
        set high [expr {$pieces > 1 ? $low + $length : $x1}]
        if {$pieces > 1} {
            # pieces keep a stub's width apart from each other
            set low [expr {$low + ($piece > 0 ? 0.4 : 0)}]
            set high [expr {$high - ($piece < $pieces - 1 ? 0.4 : 0)}]
        }
        lappend terminals [list $index $net $layer $low $high $y $cuts $toward $carries $optional]
    }
}

# Declares a mirrored cell: pairs of nets that are each other's twins.
# Entries named NAMEa and NAMEb are twins too, and each must connect to
# the twins of the other's nets.
proc ::layout::mirror {pairs} {
    variable twins
    variable mirrored
    variable parts
    variable wiring
    if {[llength $pairs] % 2} {
        return -code error "layout: twin nets come in pairs, and '$pairs' has an odd count"
    }
    set mirrored 1
    foreach {a b} $pairs {
        if {$a eq $b || [dict exists $twins $a] || [dict exists $twins $b]} {
            return -code error "layout: $a and $b cannot be twins"
        }
        dict set twins $a $b
        dict set twins $b $a
    }
    foreach name [dict keys $parts] {
        if {[regexp {^(.+)a$} $name -> stem] && [dict exists $parts ${stem}b]} {
            dict set twins $name ${stem}b
            dict set twins ${stem}b $name
        }
    }
    foreach name [dict keys $parts] {
        set other [twin $name]
        if {$other eq $name || ![dict exists $wiring $name]} continue
        set expected [twins_of [dict get $wiring $name]]
        if {$expected ne [dict get $wiring $other]} {
            return -code error "layout: $name is on [dict get $wiring $name], so its twin $other should be on $expected, not [dict get $wiring $other]"
        }
    }
}

# Supply nets strapped at both sides of the cell, innermost first
proc ::layout::strap {nets} {
    variable straps
    set straps $nets
}

# The channel of a net's terminals in a row. A net given a direction by
# ::layout::toward, or else a terminal's own, goes to the channel on that
# side, the top edge's included; otherwise the net's rows decide.
proc ::layout::terminal_channel {index net toward} {
    variable row_count
    variable towards
    variable pins
    if {[dict exists $towards $net]} {
        set toward [dict get $towards $net]
    }
    if {$toward eq "up"} {
        if {$index > 0} {
            return [expr {$index - 1}]
        }
        if {[dict exists $pins top] && $net in [dict get $pins top]} {
            return -1
        }
    }
    if {$toward eq "down"} {
        if {$index < $row_count - 1} {
            return $index
        }
        if {[dict exists $pins bottom] && $net in [dict get $pins bottom]} {
            return $index
        }
    }
    return [channel_for $index $net]
}

# Nets whose terminals go up or down from their rows, such as clocks that
# should reach their edge pins without running down beside a summing node
proc ::layout::toward {direction nets} {
    variable towards
    if {$direction ni {up down}} {
        return -code error "layout: a net goes up or down, not '$direction'"
    }
    foreach net $nets {
        dict set towards $net $direction
    }
}

# Routed shapes within a micron of a box, for the messages of a stub or
# riser that found no room
proc ::layout::blockers {area} {
    variable shapes
    lassign [grow $area 1.0] x0 y0 x1 y1
    set found {}
    foreach layer {m2 m3 m4} {
        foreach shape $shapes($layer) {
            lassign $shape net a b c d
            if {$a < $x1 && $c > $x0 && $b < $y1 && $d > $y0} {
                lappend found [format "%s %s (%.2f %.2f %.2f %.2f)" $layer $net $a $b $c $d]
            }
        }
    }
    return [join $found ", "]
}

# Points on the routing step from low to high, nearest to prefer first.
# They lie on multiples of the step, so that two stubs of one net can
# share a column exactly.
proc ::layout::candidates {low high prefer} {
    variable step
    set list {}
    set first [expr {int(ceil($low / $step - 1e-6))}]
    set last [expr {int(floor($high / $step + 1e-6))}]
    for {set index $first} {$index <= $last} {incr index} {
        set x [grid [expr {$index * $step}]]
        lappend list [list [expr {abs($x - $prefer)}] $x]
    }
    # a point terminal off the step keeps its own place
    if {$list eq {}} {
        return [list [grid $low]]
    }
    return [lmap pair [lsort -real -index 0 $list] {lindex $pair 1}]
}

# Pads of a stack at a terminal: one cut a level, or two across x on a
# heavy net
proc ::layout::pad_box {cuts x y} {
    variable cut_offset
    if {$cuts > 1} {
        set across [expr {$cut_offset + 0.19}]
        set along [expr {$cut_offset + 0.21}]
    } else {
        set across 0.19
        set along 0.21
    }
    return [list [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]]
}

proc ::layout::cut_xs {cuts x} {
    variable cut_offset
    if {$cuts > 1} {
        return [list [expr {$x - $cut_offset}] [expr {$x + $cut_offset}]]
    }
    return [list $x]
}

proc ::layout::cut_ys {cuts y} {
    variable cut_offset
    if {$cuts > 1} {
        return [list [expr {$y - $cut_offset}] [expr {$y + $cut_offset}]]
    }
    return [list $y]
}

proc ::layout::stack_fits {net cuts layer x y {joined {}}} {
    set pad [pad_box $cuts $x $y]
    if {($layer eq "m1" || ($layer eq "m2" && $cuts > 1)) && ![clear m2 $net {*}$pad $joined]} {
        return 0
    }
    if {$layer ne "m4" && ![clear m3 $net {*}$pad]} {
        return 0
    }
    return 1
}

# From the terminal's layer up to metal4. On a heavy net the cuts of
# via1 and via2 stand side by side, and those of via3 one above the other
# inside the stub.
proc ::layout::stack {net cuts layer x y} {
    set pad [pad_box $cuts $x $y]
    if {$layer eq "m1"} {
        paint_box m1 {*}$pad
        wire m2 $net {*}$pad
        foreach cx [cut_xs $cuts $x] {
            cut via1 $cx $y
        }
    }
    if {$layer eq "m2" && $cuts > 1} {
        wire m2 $net {*}$pad
    }
    if {$layer in {m1 m2}} {
        wire m3 $net {*}$pad
        foreach cx [cut_xs $cuts $x] {
            cut via2 $cx $y
        }
    }
    if {$layer eq "m3"} {
        wire m3 $net {*}$pad
    }
    if {$layer ne "m4"} {
        landing $cuts $x $y
    }
}

proc ::layout::stub_box {cuts x y0 y1} {
    set reach [expr {$cuts > 1 ? 0.42 : 0.2}]
    return [list [expr {$x - 0.15}] [expr {min($y0, $y1) - $reach}] [expr {$x + 0.15}] [expr {max($y0, $y1) + $reach}]]
}

# A terminal's stack, its metal4 stub and the landing on its track
proc ::layout::stub {net count layer x y track} {
    stack $net $count $layer $x $y
    wire m4 $net {*}[stub_box $count $x $y $track]
    landing $count $x $track
}

# via3 between a metal4 stub and its metal3 track
proc ::layout::landing {cuts x y} {
    foreach cy [cut_ys $cuts $y] {
        cut via3 $x $cy
    }
}

proc ::layout::track_half {net} {
    variable straps
    variable rail_width
    if {$net in $straps} {
        return [expr {$rail_width / 2.0}]
    }
    return [expr {[cuts_for $net] > 1 ? 0.36 : 0.15}]
}

# The track of a supply's taps: rings, dummies and gates, which carry no
# current, keep off the track that carries a stage's current
proc ::layout::tap_track {net} {
    return $net:taps
}

# The side that a terminal of net in row index leaves by: one side for
# the whole row where plan_channels chose one, or else its line's own
proc ::layout::facing_of {index net facing} {
    variable facings
    if {[dict exists $facings [list $index $net]]} {
        return [dict get $facings [list $index $net]]
    }
    return $facing
}

# The net that a terminal is routed as: its supply's tap track where it
# carries no current and its channel has one
proc ::layout::routed_net {index net carries {toward ""}} {
    variable tapped
    if {!$carries && [dict exists $tapped [list [terminal_channel $index $net $toward] $net]]} {
        return [tap_track $net]
    }
    return $net
}

# Plans, rows, channels, drawing and routing of the floorplan, then the
# ports, the GDS and the placement report
proc ::layout::finish {} {
    variable cell_name
    plan_rows
    cellname create $cell_name
    load $cell_name
    plan_channels
    stack_rows
    draw_rows
    route_stubs
    route_risers
    set report [lay_tracks]
    lappend report {*}[route_sides]
    if {$::layout::guarded} {
        lappend report guarded
    }
    draw_cuts
    label_ports
    write_cell $report
}

# Plans of every row, placed across x, the rows that hold each net, and
# the span of the groups
proc ::layout::plan_rows {} {
    variable rows
    variable net_rows
    variable row_count
    variable mirrored
    variable plates_used
    variable cell_x0
    variable cell_x1
    set net_rows {}
    set cell_x0 1e9
    set cell_x1 -1e9
    set index 0
    dict for {name info} $rows {
        set groups [dict get $info groups]
        if {$mirrored} {
            check_row $name $groups
        }

        # a group right of the axis is planned as its twin on the left
        set count [llength $groups]
        set plans {}
        set reflected {}
        for {set number 0} {$number < $count} {incr number} {
            set twin_number [expr {$count - 1 - $number}]
            if {$mirrored && $number > $twin_number} {
                lappend plans [plan_group [twin_group [lindex $groups $twin_number]]]
                lappend reflected 1
            } else {
                lappend plans [plan_group [lindex $groups $number] [expr {$mirrored && $number == $twin_number}]]
                lappend reflected 0
            }
        }
        lassign [place_row $plans] shifts height
        dict set rows $name plans $plans
        dict set rows $name reflected $reflected
        dict set rows $name shifts $shifts
        dict set rows $name height $height
        dict set rows $name index $index
        foreach plan $plans shift $shifts {
            foreach net [dict get $plan nets] {
                dict lappend net_rows $net $index
            }
            lassign [dict get $plan outline] x0 - x1
            set cell_x0 [expr {min($cell_x0, $x0 + [lindex $shift 0])}]
            set cell_x1 [expr {max($cell_x1, $x1 + [lindex $shift 0])}]
        }
        incr index
    }
    set row_count $index
    dict for {name count} $plates_used {
        if {$count != [dict get [entry $name] units]} {
            return -code error "layout: $name has [dict get [entry $name] units] plates, and the rows of plates draw $count"
        }
    }
}

# Side of the axis that a net keeps to: left or right when every group
# that holds it lies on that side, and both otherwise
proc ::layout::side_of {net} {
    variable net_sides
    set sides [lsort -unique [dict get $net_sides $net]]
    return [expr {[llength $sides] == 1 ? [lindex $sides 0] : "both"}]
}

# Whether a net shares its tracks' height with its twin: each keeps to
# its own side of the axis, so their tracks are mirror images
proc ::layout::shares_height {net} {
    variable mirrored
    variable net_sides
    set other [twin $net]
    if {!$mirrored || $other eq $net || ![dict exists $net_sides $other]} {
        return 0
    }
    return [expr {[side_of $net] ne "both" && [lsort [list [side_of $net] [side_of $other]]] eq {left right}}]
}

# The nets of each channel, as slots of track order from the top. A slot
# holds one net, or a net and its twin when they share a height. Twins
# that cross the axis take neighbouring slots.
proc ::layout::plan_channels {} {
    variable rows
    variable pins
    variable row_count
    variable net_rows
    variable straps
    variable channel_nets
    variable edges
    variable net_sides
    set nets_of {}
    set edges {}
    set net_sides {}
    if {[dict exists $pins top]} {
        dict lappend nets_of -1 {*}[dict get $pins top]
        dict set edges -1 top
    }
    if {[dict exists $pins bottom]} {
        dict lappend nets_of [expr {$row_count - 1}] {*}[dict get $pins bottom]
        dict set edges [expr {$row_count - 1}] bottom
    }

    # each group's nets go to a channel; a group whose terminals all face
    # one way says so in its plan, and a child's pins go where they face
    set uses {}
    set senders {}
    variable facings {}
    dict for {name info} $rows {
        set index [dict get $info index]
        foreach plan [dict get $info plans] shift [dict get $info shifts] {
            set toward [expr {[dict exists $plan toward] ? [dict get $plan toward] : ""}]
            lassign [dict get $plan outline] x0 - x1
            set x0 [expr {$x0 + [lindex $shift 0]}]
            set x1 [expr {$x1 + [lindex $shift 0]}]
            set side [expr {$x1 < 0 ? "left" : ($x0 > 0 ? "right" : "both")}]
            set currents [expr {[dict exists $plan currents] ? [dict get $plan currents] : {}}]
            set ringed [lmap ring [dict get $plan rings] {lindex $ring 1}]
            foreach net [dict get $plan nets] {
                dict lappend net_sides $net $side
                if {[side_pin $net] ne ""} continue
                # In two lines, a net found on one side of the row only
                # leaves both lines that way; a supply, and a net found on
                # both sides, leave each line on its own side.
                if {[dict exists $plan through] && $net ni $straps} {
                    set above 0
                    set below 0
                    foreach row [dict get $net_rows $net] {
                        if {$row < $index} { set above 1 }
                        if {$row > $index} { set below 1 }
                    }
                    # a net of this row alone goes to its pins
                    if {!$above && !$below} {
                        set above [expr {[dict exists $pins top] && $net in [dict get $pins top]}]
                        set below [expr {[dict exists $pins bottom] && $net in [dict get $pins bottom]}]
                    }
                    if {$above != $below} {
                        set way [expr {$above ? "up" : "down"}]
                        dict set plan sides $net [list $way]
                        dict set facings [list $index $net] $way
                    }
                }
                set channels {}
                if {[dict exists $plan sides $net]} {
                    foreach facing [lsort -unique [dict get $plan sides $net]] {
                        if {[reaches $index $net $facing]} {
                            lappend channels [terminal_channel $index $net $facing]
                        }
                    }
                } else {
                    lappend channels [terminal_channel $index $net $toward]
                }
                set weight 0
                foreach item [dict get $plan items] {
                    if {[lindex $item 0] eq "mos"} {
                        incr weight [llength [lsearch -all -exact [lrange [lindex $item 6] 0 2] $net]]
                    }
                }
                set weight [expr {max(1, $weight)}]
                foreach channel $channels {
                    dict lappend nets_of $channel $net
                    dict lappend senders [list $channel $net] [list $index $weight]
                    if {$net in $straps && $net in $currents} {
                        dict set uses [list $channel $net] current 1
                    } elseif {$net in $straps} {
                        dict set uses [list $channel $net] taps 1
                    }
                }
                # rings and dummies are tied on the side their rows choose
                if {$net in $straps && $net in $ringed} {
                    set channel [terminal_channel $index $net ""]
                    dict set uses [list $channel $net] taps 1
                    if {$channel ni $channels} {
                        dict lappend nets_of $channel $net
                    }
                }
            }
        }
    }

    # a channel where a supply carries a stage's current and ties taps as
    # well gets a tap track of that supply
    variable tapped {}
    dict for {key use} $uses {
        lassign $key channel net
        if {[dict exists $use current] && [dict exists $use taps]} {
            dict lappend nets_of $channel [tap_track $net]
            dict set tapped $key 1
        }
    }

    set channel_nets {}
    foreach channel [dict keys $nets_of] {
        # a net's share of terminals that come from above the channel,
        # weighted by the devices that send them
        set shares {}
        foreach net [lsort -unique [dict get $nets_of $channel]] {
            set base [lindex [split $net :] 0]
            if {![dict exists $net_rows $base]} {
                return -code error "layout: pin $net is in no group"
            }
            if {![dict exists $senders [list $channel $base]]} continue
            set above 0
            set all 0
            foreach sender [dict get $senders [list $channel $base]] {
                lassign $sender row weight
                if {$row <= $channel} {
                    incr above $weight
                }
                incr all $weight
            }
            dict set shares $net [expr {double($above) / $all}]
        }
        set edge [expr {[dict exists $edges $channel] ? [dict get $edges $channel] : ""}]
        set order [track_order [dict get $nets_of $channel] $shares $edge]

        # In a strapped cell an edge channel's pins lie between the outer
        # supply and its tap track, so that neither the parent's tracks nor
        # the pins couple to the row below them.
        if {$edge ne "" && [llength $straps]} {
            set guard [tap_track [lindex $straps end]]
            set order [lsearch -all -inline -not -exact $order $guard]
            set order [expr {$edge eq "top" ? [concat $order [list $guard]] : [concat [list $guard] $order]}]
        }
        set channel_slots [slots $order $shares]
        if {$::layout::guarded} {
            set channel_slots [guard_slots $channel_slots $edge]
        }
        dict set channel_nets $channel $channel_slots
    }
}

# Slots of a channel's track order. A net and its twin share a slot when
# each keeps to its own side of the axis. Twins that both cross the axis
# are nested, the first pair outermost and the last pair side by side,
# between two supply tracks where the channel has them, so that each net
# of a pair has its partner's neighbours, mirrored.
proc ::layout::slots {order shares} {
    variable mirrored
    set items {}
    set pairs {}
    set placed {}
    foreach net $order {
        if {$net in $placed} continue
        set other [twin $net]
        if {$other ne $net && $other in $order} {
            if {[shares_height $net]} {
                lappend items [list $net $other]
            } else {
                lappend pairs [list $net $other]
            }
            lappend placed $net $other
            continue
        }
        lappend items [list $net]
        lappend placed $net
    }
    if {!$mirrored || ![llength $pairs]} {
        # in order, each twin next to its partner
        set result {}
        set done {}
        foreach net $order {
            if {$net in $done} continue
            foreach item $items {
                if {$net in $item} {
                    lappend result $item
                    lappend done {*}$item
                }
            }
            foreach pair $pairs {
                if {$net in $pair} {
                    lappend result [list [lindex $pair 0]] [list [lindex $pair 1]]
                    lappend done {*}$pair
                }
            }
        }
        return $result
    }

    # two supplies guard the nest, the rest of the channel keeps its order
    # above it when most of its terminals come from above, below otherwise
    set guards {}
    set rest {}
    foreach item $items {
        if {[llength $guards] < 2 && [llength $item] == 1 && [class_of [lindex $item 0]] eq "shield"} {
            lappend guards $item
        } else {
            lappend rest $item
        }
    }
    # a strapped cell adds the tap track of its outer supply where a guard
    # is missing; the straps join it
    variable straps
    foreach net [lreverse $straps] {
        if {[llength $guards] >= 2} break
        set tap [tap_track $net]
        if {[list $tap] ni $guards && $tap ni $order} {
            lappend guards [list $tap]
        }
    }
    set above {}
    set below {}
    foreach item $rest {
        set net [lindex $item 0]
        set share [expr {[dict exists $shares $net] ? [dict get $shares $net] : 0.5}]
        if {$share > 0.5} {
            lappend above $item
        } else {
            lappend below $item
        }
    }
    set nest [concat [lmap pair $pairs {list [lindex $pair 0]}] [lmap pair [lreverse $pairs] {list [lindex $pair 1]}]]
    return [concat $above [lrange $guards 0 0] $nest [lrange $guards 1 1] $below]
}

# Rows and channels upwards from y = 0, and the height of every track
proc ::layout::stack_rows {} {
    variable rows
    variable row_count
    variable edges
    variable channel_nets
    variable channel_margin
    variable track_pitch
    variable quiet_pitch
    variable tracks
    set tracks {}
    set names [dict keys $rows]
    set stack {}
    if {[dict exists $edges [expr {$row_count - 1}]]} {
        lappend stack [list channel [expr {$row_count - 1}]]
    }
    for {set index [expr {$row_count - 1}]} {$index >= 0} {incr index -1} {
        lappend stack [list row $index]
        if {$index > 0 || [dict exists $edges -1]} {
            lappend stack [list channel [expr {$index - 1}]]
        }
    }
    set y 0
    foreach part $stack {
        lassign $part kind index
        if {$kind eq "row"} {
            set name [lindex $names $index]
            dict set rows $name y $y
            set y [expr {$y + [dict get $rows $name height]}]
            continue
        }
        set y [expr {$y + $channel_margin}]
        if {![dict exists $channel_nets $index]} {
            # a channel that no net needs keeps only its margins
            set y [expr {$y + $channel_margin}]
            continue
        }
        set previous ""
        set last ""
        foreach slot [lreverse [dict get $channel_nets $index]] {
            set net [lindex $slot 0]
            set half [track_half $net]
            if {$previous ne ""} {
                set pitch [expr {max($track_pitch, $previous + $half + 0.4)}]
                # two quiet nets, such as the summing nodes, stand further apart
                if {[class_of $net] eq "quiet" && [class_of $last] eq "quiet"} {
                    set pitch [expr {max($pitch, $quiet_pitch)}]
                }
                set y [expr {$y + $pitch}]
            } else {
                set y [expr {$y + $half}]
            }
            foreach member $slot {
                dict set tracks $index $member $y
            }
            set previous $half
            set last $net
        }
        set y [expr {$y + $previous + $channel_margin}]
    }
}

# Groups, rings and wells; a reflected group is drawn about its centre
proc ::layout::draw_rows {} {
    variable rows
    variable placements
    variable flip
    dict for {name info} $rows {
        set index [dict get $info index]
        set row_y [dict get $info y]
        set wells {}
        set number 0
        foreach plan [dict get $info plans] shift [dict get $info shifts] reflected [dict get $info reflected] {
            incr number
            lassign $shift dx dy
            set dy [expr {$dy + $row_y}]
            lappend placements [format "group %s %s" $name.$number [lindex [dict get $info groups] $number-1 0]]
            if {$reflected} {
                lassign [dict get $plan outline] x0 - x1
                set flip [expr {$dx + ($x0 + $x1) / 2.0}]
            }
            foreach item [dict get $plan items] {
                draw_[lindex $item 0] $index $name.$number $item $dx $dy
            }
            foreach ring [dict get $plan rings] {
                lassign $ring kind net outer
                ring $index $kind $net {*}[shift $outer $dx $dy]
            }
            foreach well [dict get $plan wells] {
                lassign [shift $well $dx $dy] x0 y0 x1 y1
                lappend wells [list {*}[fspan $x0 $x1] $y0 $y1]
            }
            set flip ""
        }
        # Each group has a well of its own. Groups stand 2 um apart, past
        # the 0.62 um that separate wells need, and a row-wide well would
        # take in the NMOS groups of a row that mixes both.
        foreach well $wells {
            lassign $well x0 x1 y0 y1
            paint_box nwell $x0 $y0 $x1 $y1
        }
    }
}

# Whether a terminal's stub fits at x, and the shapes it would add
proc ::layout::stub_fits {net count layer x y track {joined {}}} {
    return [expr {[stack_fits $net $count $layer $x $y $joined] && [clear m4 $net {*}[stub_box $count $x $y $track]]}]
}

proc ::layout::stub_shapes {net count layer x y track} {
    set pad [pad_box $count $x $y]
    set result {}
    if {$layer eq "m1" || ($layer eq "m2" && $count > 1)} {
        lappend result [list m2 $net {*}$pad]
    }
    if {$layer ne "m4"} {
        lappend result [list m3 $net {*}$pad]
    }
    lappend result [list m4 $net {*}[stub_box $count $x $y $track]]
    return $result
}

# Runs script in the caller with shapes added for the time being, so that
# a stub's mirror image is tried against the stub before either is drawn
proc ::layout::with_shapes {added script} {
    variable shapes
    set saved [array get shapes]
    foreach shape $added {
        lappend shapes([lindex $shape 0]) [lrange $shape 1 end]
    }
    set failed [catch {uplevel 1 $script} result]
    array set shapes $saved
    if {$failed} {
        return -code error $result
    }
    return $result
}

# Stubs from every terminal to its net's track on metal4, narrow
# terminals first. A terminal of a supply that carries no current goes
# to the supply's tap track where its channel has one. In a mirrored cell
# every terminal is routed with its mirror image, at mirrored places.
proc ::layout::route_stubs {} {
    variable terminals
    variable tracks
    variable mirrored
    variable reach
    set reach {}
    variable placed {}
    variable loaded {}
    set jobs {}
    set number 0
    foreach terminal $terminals {
        lassign $terminal index net layer low high y count toward carries optional
        if {[side_pin $net] ne ""} continue
        set channel [terminal_channel $index $net $toward]
        set net [routed_net $index $net $carries $toward]
        if {![dict exists $tracks $channel $net]} {
            return -code error "layout: no track of $net in channel $channel for its terminal in row $index"
        }
        lappend jobs [list [format %.3f [expr {$high - $low}]] $layer $index $net $layer $low $high $y $count $channel $optional $number $carries]
        incr number
    }
    # of two terminals of one width, a gate goes before a bar, so that the
    # bar's stub, which may jog, leaves the gate its column
    set jobs [lmap job [lsort -real -index 0 [lsort -index 1 $jobs]] {lrange $job 2 end}]

    # terminals by row, layer, height and net, to find mirror images
    set found {}
    set number 0
    foreach job $jobs {
        lassign $job index net layer low high y count channel optional
        dict lappend found [list $index $layer [format %.3f $y] $net $channel] [list $number $low $high]
        incr number
    }
    set done {}
    set number -1
    foreach job $jobs {
        incr number
        if {[dict exists $done $number]} continue
        dict set done $number 1
        if {!$mirrored} {
            route_stub $job
            continue
        }
        lassign $job index net layer low high y count channel
        set key [list $index $layer [format %.3f $y] [twin $net] $channel]
        set image ""
        if {[dict exists $found $key]} {
            foreach candidate [dict get $found $key] {
                lassign $candidate other other_low other_high
                if {abs($other_low + $high) < 1e-3 && abs($other_high + $low) < 1e-3
                        && ($other == $number || ![dict exists $done $other])} {
                    set image $other
                    break
                }
            }
        }
        if {$image eq ""} {
            return -code error [format "layout: the terminal of %s in row %d from x %.3f to %.3f at y %.3f has no mirror image" \
                $net $index $low $high $y]
        }
        dict set done $image 1
        route_stub $job [expr {$image == $number ? "self" : [lindex $jobs $image]}]
    }
}

# One terminal's stub, or a terminal's and its mirror image's. A terminal
# that is its own image takes the axis, or else a stub at each of two
# mirrored places.
#
# An optional terminal, such as a ring's tie between its two ends, is
# left out where it finds no room.
proc ::layout::route_stub {job {image ""}} {
    variable tracks
    variable reach
    variable jog
    variable placed
    variable loaded
    lassign $job index net layer low high y count channel optional number carries
    set track [dict get $tracks $channel $net]
    if {$image ne "" && $image ne "self"} {
        lassign $image - image_net - - - - image_count image_channel
        set image_track [dict get $tracks $image_channel $image_net]
    } elseif {$image eq "self"} {
        lassign [list $net $count $channel $track] image_net image_count image_channel image_track
    }

    # straight up or down from the terminal, then along its own level
    foreach mode {straight jog} {
        if {$mode eq "jog" && $layer ni {m2 m4}} break
        if {$mode eq "straight"} {
            # a column that a stub of the net already takes comes first
            set shared {}
            if {[dict exists $reach [list $channel $net]]} {
                foreach x [lsort -real -unique [dict get $reach [list $channel $net]]] {
                    if {$x >= $low - 1e-6 && $x <= $high + 1e-6} {
                        lappend shared $x
                    }
                }
            }
            set places [concat $shared [candidates $low $high [expr {($low + $high) / 2.0}]]]
        } else {
            set places [lmap x [candidates [expr {$low - $jog}] [expr {$high + $jog}] [expr {($low + $high) / 2.0}]] {
                expr {$x >= $low && $x <= $high ? [continue] : $x}
            }]
        }
        foreach x $places {
            set strip {}
            if {$mode eq "jog"} {
                set half [expr {$layer eq "m2" ? 0.19 : 0.3}]
                set margin [expr {$layer eq "m2" ? 0.2 : 0.3}]
                set strip [list [expr {min($x, $low) - $margin}] [expr {$y - $half}] [expr {max($x, $high) + $margin}] [expr {$y + $half}]]
                if {![clear $layer $net {*}$strip]} continue
            }
            if {![stub_fits $net $count $layer $x $y $track $strip]} continue
            set single [expr {$image eq "" || ($image eq "self" && abs($x) < 1e-6)}]
            if {!$single} {
                set added [stub_shapes $net $count $layer $x $y $track]
                if {$strip ne ""} {
                    lappend added [list $layer $net {*}$strip]
                }
                set mirror_strip {}
                if {$strip ne ""} {
                    lassign $strip a b c d
                    set mirror_strip [list [expr {-$c}] $b [expr {-$a}] $d]
                }
                set fits [with_shapes $added {
                    expr {($mirror_strip eq "" || [clear $layer $image_net {*}$mirror_strip])
                        && [stub_fits $image_net $image_count $layer [expr {-$x}] $y $image_track $mirror_strip]}
                }]
                if {!$fits} continue
            }
            if {$strip ne ""} {
                wire $layer $net {*}$strip
            }
            stub $net $count $layer $x $y $track
            dict lappend reach [list $channel $net] $x
            dict incr placed $number
            if {$carries} {
                dict set loaded [list $channel $net] 1
            }
            if {!$single} {
                if {$mirror_strip ne ""} {
                    wire $layer $image_net {*}$mirror_strip
                }
                stub $image_net $image_count $layer [expr {-$x}] $y $image_track
                dict lappend reach [list $image_channel $image_net] [expr {-$x}]
                lassign $image - - - - - - - - - image_number image_carries
                if {$image eq "self"} {
                    dict incr placed $number
                } else {
                    dict incr placed $image_number
                    if {$image_carries} {
                        dict set loaded [list $image_channel $image_net] 1
                    }
                }
            }
            return
        }
    }
    if {$optional} {
        return
    }
    return -code error "layout: no room for a stub of $net in row $index at y $y from x $low to $high,\
        near [blockers [list $low [expr {min($y, $track)}] $high [expr {max($y, $track)}]]]"
}

# Risers join a net's tracks in neighbouring channels, anywhere within the
# groups' span, or within the net's own half of a mirrored cell when it
# keeps to one side. A twin's risers are the mirror images of its
# partner's. Strapped supplies are joined by their straps instead.
proc ::layout::route_risers {} {
    variable tracks
    variable reach
    variable straps
    variable mirrored
    variable cell_x0
    variable cell_x1
    set net_channels {}
    dict for {channel nets} $tracks {
        foreach net [dict keys $nets] {
            dict lappend net_channels $net $channel
        }
    }
    set routed {}
    dict for {net channels} $net_channels {
        if {[lindex [split $net :] 0] in $straps || $net in $routed} continue
        set other [expr {$mirrored ? [twin $net] : $net}]
        lappend routed $net $other
        set paired [expr {$other ne $net}]
        set channels [lsort -integer $channels]
        set xs {}
        foreach channel $channels {
            if {[dict exists $reach [list $channel $net]]} {
                lappend xs {*}[dict get $reach [list $channel $net]]
            }
        }
        if {$xs eq {}} {
            return -code error "layout: net $net has tracks and no terminal"
        }
        set prefer [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set low [expr {$cell_x0 + 0.5}]
        set high [expr {$cell_x1 - 0.5}]
        if {$mirrored} {
            switch -- [side_of $net] {
                left { set high -1.0 }
                right { set low 1.0 }
            }
        }
        set count [cuts_for $net]
        foreach upper [lrange $channels 0 end-1] lower [lrange $channels 1 end] {
            set y0 [dict get $tracks $upper $net]
            set y1 [dict get $tracks $lower $net]
            if {$paired} {
                set image_y0 [dict get $tracks $upper $other]
                set image_y1 [dict get $tracks $lower $other]
            } else {
                lassign [list $y0 $y1] image_y0 image_y1
            }
            set placed 0
            foreach x [candidates $low $high $prefer] {
                set box [stub_box $count $x $y0 $y1]
                if {![clear m4 $net {*}$box]} continue
                set single [expr {!$mirrored || (!$paired && abs($x) < 1e-6)}]
                set image_box [stub_box $count [expr {-$x}] $image_y0 $image_y1]
                if {!$single && ![with_shapes [list [list m4 $net {*}$box]] {clear m4 $other {*}$image_box}]} continue
                foreach riser [expr {$single ? [list [list $net $x $y0 $y1]] : [list [list $net $x $y0 $y1] [list $other [expr {-$x}] $image_y0 $image_y1]]}] {
                    lassign $riser name at from to
                    wire m4 $name {*}[stub_box $count $at $from $to]
                    landing $count $at $from
                    landing $count $at $to
                    dict lappend reach [list $upper $name] $at
                    dict lappend reach [list $lower $name] $at
                }
                set placed 1
                break
            }
            if {!$placed} {
                return -code error "layout: no room for a riser of $net from y $y0 to $y1 across x $low to $high,\
                    near [blockers [list $low [expr {min($y0, $y1)}] [expr {$low + 8}] [expr {max($y0, $y1)}]]]"
            }
        }
    }
}

# The cell's outer edge on a side: the groups' span, and the straps
# beyond it
proc ::layout::side_edge {side} {
    variable straps
    variable strap_width
    variable strap_gap
    variable cell_x0
    variable cell_x1
    set beyond [expr {[llength $straps] * ($strap_width + $strap_gap)}]
    return [expr {$side eq "left" ? $cell_x0 - $beyond : $cell_x1 + $beyond}]
}

# Nets pinned on a side: each one's terminal rises to metal2 and runs
# straight out to the cell's edge at its own height, past no other group
# of its row. In a mirrored cell a net's twin leaves by the other side.
# Returns the report's pin lines.
proc ::layout::route_sides {} {
    variable terminals
    variable rows
    variable mirrored
    variable label_at
    variable pins
    set report {}
    set found {}
    foreach terminal $terminals {
        lassign $terminal index net layer low high y
        set side [side_pin $net]
        if {$side eq ""} continue
        if {[dict exists $found $net]} {
            return -code error "layout: $net is pinned on the $side side and has more than one terminal"
        }
        dict set found $net 1
        if {$mirrored && [twin $net] ne $net && [side_pin [twin $net]] ne [dict get {left right right left} $side]} {
            return -code error "layout: $net leaves by the $side side, so its twin [twin $net] must leave by the other"
        }
        if {$layer ni {m1 m2}} {
            return -code error "layout: the terminal of $net on $layer cannot leave by a side"
        }
        set x [expr {$side eq "left" ? $low : $high}]
        set edge [side_edge $side]
        set reach [expr {$side eq "left" ? $x + 0.19 : $x - 0.19}]
        set strip [list [expr {min($reach, $edge)}] [expr {$y - 0.21}] [expr {max($reach, $edge)}] [expr {$y + 0.21}]]

        # other groups of the row between the terminal and the edge
        dict for {name info} $rows {
            if {[dict get $info index] != $index} continue
            foreach plan [dict get $info plans] shift [dict get $info shifts] {
                lassign [shift [dict get $plan outline] [lindex $shift 0] [expr {[lindex $shift 1] + [dict get $info y]}]] x0 y0 x1 y1
                if {$y < $y0 || $y > $y1} continue
                if {($side eq "left" && $x1 < $x) || ($side eq "right" && $x0 > $x)} {
                    return -code error [format "layout: %s would leave by the %s side at y %.3f across a group of row %s" $net $side $y $name]
                }
            }
        }
        if {![clear m2 $net {*}$strip $strip]} {
            return -code error [format "layout: no room for %s to leave by the %s side at y %.3f, near %s" $net $side $y [blockers $strip]]
        }
        if {$layer eq "m1"} {
            paint_box m1 {*}[pad_box 1 $x $y]
            cut via1 $x $y
        }
        wire m2 $net {*}$strip
        set label_at($net) [list [expr {$side eq "left" ? $edge + 0.5 : $edge - 0.5}] $y m2]
        lappend report [format "pin %s %s %.3f %.3f %.3f" $net $side [lindex $strip 0] [lindex $strip 2] $y]
    }
    set sided {}
    foreach side {left right} {
        if {[dict exists $pins $side]} {
            lappend sided {*}[dict get $pins $side]
        }
    }
    foreach net $sided {
        if {![dict exists $found $net]} {
            return -code error "layout: $net is pinned on a side and has no terminal"
        }
    }
    return $report
}

# The straps of the supplies, as net, left box and right box, outside the
# groups' span and innermost first
proc ::layout::strap_boxes {} {
    variable straps
    variable strap_width
    variable strap_gap
    variable cell_x0
    variable cell_x1
    variable tracks
    set result {}
    set number 0
    foreach net $straps {
        set low 1e9
        set high -1e9
        dict for {channel nets} $tracks {
            foreach name [list $net [tap_track $net]] {
                if {[dict exists $nets $name]} {
                    set y [dict get $nets $name]
                    set half [track_half $name]
                    set low [expr {min($low, $y - $half)}]
                    set high [expr {max($high, $y + $half)}]
                }
            }
        }
        if {$low > $high} {
            return -code error "layout: strapped net $net has no track"
        }
        set offset [expr {$strap_gap + $number * ($strap_width + $strap_gap)}]
        lappend result [list $net \
            [list [expr {$cell_x0 - $offset - $strap_width}] $low [expr {$cell_x0 - $offset}] $high] \
            [list [expr {$cell_x1 + $offset}] $low [expr {$cell_x1 + $offset + $strap_width}] $high]]
        incr number
    }
    return $result
}

# Tracks on metal3, at least 1 um long, from the places their stubs and
# risers reach; a shield spans its channel, a pin's track reaches past
# its risers for the parent, and a strapped supply's tracks run from
# strap to strap. Returns the report's track and pin lines.
proc ::layout::lay_tracks {} {
    variable tracks
    variable reach
    variable edges
    variable pin_reach
    variable row_count
    variable straps
    variable mirrored
    variable twins
    variable cell_x0
    variable cell_x1
    variable label_at
    array unset label_at
    set straps_at [strap_boxes]
    set rails {}
    foreach strap $straps_at {
        lassign $strap net left right
        dict set rails $net [list [lindex $left 0] [lindex $right 2]]
    }

    set extent {}
    dict for {channel nets} $tracks {
        dict for {net y} $nets {
            set base [lindex [split $net :] 0]
            if {$base in $straps} {
                dict set extent $channel $net [dict get $rails $base]
                continue
            }
            if {![dict exists $reach [list $channel $net]]} {
                return -code error "layout: track $net in channel $channel is joined to nothing"
            }
            set xs [dict get $reach [list $channel $net]]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25 - [track_half $net] + 0.15}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25 + [track_half $net] - 0.15}]
            if {$x1 - $x0 < 1.0} {
                set x1 [expr {$x0 + 1.0}]
            }
            if {[dict exists $edges $channel]} {
                set low [expr {$cell_x0 + 0.5}]
                set high [expr {$cell_x1 - 0.5}]
                if {[shares_height $net]} {
                    if {[side_of $net] eq "left"} {
                        set high [expr {min($high, -0.5)}]
                    } else {
                        set low [expr {max($low, 0.5)}]
                    }
                }
                set x0 [expr {max($low, $x0 - $pin_reach)}]
                set x1 [expr {min($high, $x1 + $pin_reach)}]
            }
            dict set extent $channel $net [list $x0 $x1]
        }
    }

    set report {}
    dict for {channel nets} $tracks {
        set spans [dict values [dict get $extent $channel]]
        set low [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
        set high [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
        set noisy 0
        dict for {net y} $nets {
            if {[class_of $net] eq "noisy"} { set noisy 1 }
        }
        dict for {net y} $nets {
            lassign [dict get $extent $channel $net] x0 x1
            set class [class_of $net]
            if {$class eq "shield" && $noisy} {
                set x0 [expr {min($x0, $low)}]
                set x1 [expr {max($x1, $high)}]
            }
            set half [track_half $net]
            wire m3 $net $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            if {[dict exists $edges $channel]} {
                set label_at($net) [list [expr {($x0 + $x1) / 2.0}] $y]
                lappend report [format "pin %s %s %.3f %.3f %.3f" $net [dict get $edges $channel] $x0 $x1 $y]
            } elseif {![info exists label_at($net)]} {
                set label_at($net) [list [expr {($x0 + $x1) / 2.0}] $y]
            }
            # the report numbers the top edge's channel after the bottom edge's
            lappend report [format "track %d %s %.3f %s" [expr {$channel < 0 ? $row_count : $channel}] $net $y $class]
        }
        # twins at one height keep apart
        dict for {net y} $nets {
            set other [twin $net]
            if {$other eq $net || ![dict exists $nets $other] || [dict get $nets $other] != $y} continue
            lassign [dict get $extent $channel $net] a b
            lassign [dict get $extent $channel $other] c d
            if {$a < $d + 0.3 && $c < $b + 0.3} {
                return -code error "layout: the tracks of $net and $other at y $y in channel $channel meet"
            }
        }
    }

    # straps on metal4, with an array of via3 at every track of their net
    foreach strap $straps_at {
        lassign $strap net left right
        foreach box [list $left $right] {
            wire m4 $net {*}$box
            lassign $box x0 - x1
            dict for {channel nets} $tracks {
                foreach name [list $net [tap_track $net]] {
                    if {![dict exists $nets $name]} continue
                    set y [dict get $nets $name]
                    set half [track_half $name]
                    for {set cy [expr {$y - $half + 0.15}]} {$cy <= $y + $half - 0.15 + 1e-6} {set cy [expr {$cy + 0.42}]} {
                        for {set cx [expr {$x0 + 0.25}]} {$cx <= $x1 - 0.25 + 1e-6} {set cx [expr {$cx + 0.42}]} {
                            cut via3 $cx [expr {$half > 0.15 ? $cy : $y}]
                        }
                        if {$half <= 0.15} break
                    }
                }
            }
        }
    }

    if {$mirrored} {
        dict for {name other} $twins {
            if {[string compare $name $other] < 0} {
                lappend report "twin $name $other"
            }
        }
    }

    # the tracks that take a stage's current, and each strapped ring's
    # ties with the track they land on
    variable loaded
    variable placed
    variable rings
    variable terminals
    dict for {key value} $loaded {
        lassign $key channel net
        lappend report [format "current %d %s" [expr {$channel < 0 ? $row_count : $channel}] $net]
    }
    foreach ring $rings {
        lassign $ring index net x y numbers
        set ties 0
        foreach number $numbers {
            if {[dict exists $placed $number]} {
                incr ties [dict get $placed $number]
            }
        }
        set channel [terminal_channel $index $net ""]
        lappend report [format "ring %s %.3f %.3f %d %s %d" $net $x $y \
            [expr {$channel < 0 ? $row_count : $channel}] [routed_net $index $net 0] $ties]
    }
    return $report
}

# A cut that a stub and a stack both ask for is drawn once, and one
# closer than a cut pitch to another of its layer is left out
proc ::layout::draw_cuts {} {
    variable cuts
    set kept {}
    foreach cut [lsort -unique $cuts] {
        lassign $cut layer x y
        set near 0
        foreach other [dict get [dict merge [dict create $layer {}] $kept] $layer] {
            lassign $other ox oy
            if {abs($ox - $x) < 0.42 - 1e-6 && abs($oy - $y) < 0.42 - 1e-6} {
                set near 1
                break
            }
        }
        if {!$near} {
            dict lappend kept $layer [list $x $y]
        }
    }
    set cuts {}
    dict for {layer points} $kept {
        foreach point $points {
            lappend cuts [list $layer {*}$point]
        }
    }
    foreach cut $cuts {
        lassign $cut layer x y
        set half [expr {$layer eq "via5" ? 0.31 : 0.1}]
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Ports on their tracks
proc ::layout::label_ports {} {
    variable ports
    variable label_at
    set number 1
    foreach net $ports {
        if {![info exists label_at($net)]} {
            return -code error "layout: port $net has no track"
        }
        lassign $label_at($net) x y layer
        box [um $x] [um $y] [um $x] [um $y]
        label $net c [expr {$layer eq "m2" ? "metal2" : "metal3"}]
        select area label
        port make $number
        incr number
    }
}
