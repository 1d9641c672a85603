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
# their ports are labelled
proc ::layout::pins {side nets} {
    variable pins
    if {$side ni {top bottom}} {
        return -code error "layout: pins go on the top or bottom edge, not '$side'"
    }
    dict set pins $side $nets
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
# drain bars of a drawn device carry current, so only they take the
# heavy net's pairs of cuts.
#
# toward (up or down) sends the terminal to the channel on that side of
# its row, where the net's rows would send it elsewhere.
proc ::layout::terminal {index net layer x0 x1 y {carries 0} {toward ""}} {
    variable terminals
    set cuts [expr {$carries ? [cuts_for $net] : 1}]
    lappend terminals [list $index $net $layer $x0 $x1 $y $cuts $toward]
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

proc ::layout::stack_fits {net cuts layer x y} {
    set pad [pad_box $cuts $x $y]
    if {($layer eq "m1" || ($layer eq "m2" && $cuts > 1)) && ![clear m2 $net {*}$pad]} {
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
    return [expr {[cuts_for $net] > 1 ? 0.36 : 0.15}]
}

# Plans, rows, channels, drawing and routing of the floorplan, then the
# ports, the GDS and the placement report
proc ::layout::finish {} {
    variable rows
    variable net_rows
    variable row_count
    variable channel_margin
    variable track_pitch
    variable quiet_pitch
    variable jog
    variable terminals
    variable placements
    variable cuts
    variable ports
    variable cell_name
    variable output

    # plans and the rows that hold each net
    set net_rows {}
    set index 0
    dict for {name info} $rows {
        set plans [lmap group [dict get $info groups] {plan_group $group}]
        dict set rows $name plans $plans
        dict set rows $name index $index
        foreach plan $plans {
            foreach net [dict get $plan nets] {
                dict lappend net_rows $net $index
            }
        }
        incr index
    }
    set row_count $index
    variable plates_used
    dict for {name count} $plates_used {
        if {$count != [dict get [entry $name] units]} {
            return -code error "layout: $name has [dict get [entry $name] units] plates, and the rows of plates draw $count"
        }
    }
    cellname create $cell_name
    load $cell_name

    # the edge channels: -1 above the top row, row_count - 1 below the last
    variable pins
    set channel_nets {}
    set edges {}
    if {[dict exists $pins top]} {
        dict lappend channel_nets -1 {*}[dict get $pins top]
        dict set edges -1 top
    }
    if {[dict exists $pins bottom]} {
        dict lappend channel_nets [expr {$row_count - 1}] {*}[dict get $pins bottom]
        dict set edges [expr {$row_count - 1}] bottom
    }

    # nets of each channel, in track order; a group whose terminals all
    # face one way says so in its plan
    dict for {name info} $rows {
        set index [dict get $info index]
        foreach plan [dict get $info plans] {
            set toward [expr {[dict exists $plan toward] ? [dict get $plan toward] : ""}]
            foreach net [dict get $plan nets] {
                if {[dict exists $plan sides]} {
                    # a child's pins: each side that reaches a track
                    foreach side [lsort -unique [dict get $plan sides $net]] {
                        if {[reaches $index $net $side]} {
                            dict lappend channel_nets [terminal_channel $index $net $side] $net
                        }
                    }
                    continue
                }
                dict lappend channel_nets [terminal_channel $index $net $toward] $net
            }
        }
    }
    foreach channel [dict keys $channel_nets] {
        set shares {}
        foreach net [lsort -unique [dict get $channel_nets $channel]] {
            if {![dict exists $net_rows $net]} {
                return -code error "layout: pin $net is in no group"
            }
            set rows_of [dict get $net_rows $net]
            set above [llength [lmap row $rows_of {if {$row <= $channel} {set row} else continue}]]
            dict set shares $net [expr {double($above) / [llength $rows_of]}]
        }
        set edge [expr {[dict exists $edges $channel] ? [dict get $edges $channel] : ""}]
        dict set channel_nets $channel [track_order [dict get $channel_nets $channel] $shares $edge]
    }

    # rows and channels upwards from y = 0
    set tracks {}
    set y 0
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
    foreach part $stack {
        lassign $part kind index
        if {$kind eq "row"} {
            set name [lindex $names $index]
            lassign [place_row [dict get $rows $name plans]] shifts height
            dict set rows $name shifts $shifts
            dict set rows $name y $y
            set y [expr {$y + $height}]
            continue
        }
        set y [expr {$y + $channel_margin}]
        set previous ""
        set last ""
        if {![dict exists $channel_nets $index]} {
            # a channel that no net needs keeps only its margins
            set y [expr {$y + $channel_margin}]
            continue
        }
        foreach net [lreverse [dict get $channel_nets $index]] {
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
            dict set tracks $index $net $y
            set previous $half
            set last $net
        }
        set y [expr {$y + $previous + $channel_margin}]
    }

    # groups, rings and wells
    dict for {name info} $rows {
        set index [dict get $info index]
        set row_y [dict get $info y]
        set wells {}
        set number 0
        foreach plan [dict get $info plans] shift [dict get $info shifts] {
            incr number
            lassign $shift dx dy
            set dy [expr {$dy + $row_y}]
            lappend placements [format "group %s %s" $name.$number [lindex [dict get $info groups] $number-1 0]]
            foreach item [dict get $plan items] {
                draw_[lindex $item 0] $index $name.$number $item $dx $dy
            }
            foreach ring [dict get $plan rings] {
                lassign $ring kind net outer
                ring $index $kind $net {*}[shift $outer $dx $dy]
            }
            foreach well [dict get $plan wells] {
                lappend wells [shift $well $dx $dy]
            }
        }
        # Each group has a well of its own. Groups stand 2 um apart, past
        # the 0.62 um that separate wells need, and a row-wide well would
        # take in the NMOS groups of a row that mixes both.
        foreach well $wells {
            paint_box nwell {*}$well
        }
    }

    # stubs from every terminal to its net's track on metal4, narrow
    # terminals first
    set reach {}
    set order [lsort -real -index 0 [lmap terminal $terminals {
        list [expr {[lindex $terminal 4] - [lindex $terminal 3]}] $terminal
    }]]
    foreach pair $order {
        lassign [lindex $pair 1] index net layer low high y count toward
        set channel [terminal_channel $index $net $toward]
        set track [dict get $tracks $channel $net]
        set placed 0
        foreach x [candidates $low $high [expr {($low + $high) / 2.0}]] {
            if {![stack_fits $net $count $layer $x $y]} continue
            if {![clear m4 $net {*}[stub_box $count $x $y $track]]} continue
            stub $net $count $layer $x $y $track
            dict lappend reach [list $channel $net] $x
            set placed 1
            break
        }
        # a metal2 or metal4 terminal may jog sideways along its own level
        if {!$placed && $layer in {m2 m4}} {
            set half [expr {$layer eq "m2" ? 0.19 : 0.3}]
            set margin [expr {$layer eq "m2" ? 0.2 : 0.3}]
            foreach x [candidates [expr {$low - $jog}] [expr {$high + $jog}] [expr {($low + $high) / 2.0}]] {
                if {$x >= $low && $x <= $high} continue
                set strip [list [expr {min($x, $low) - $margin}] [expr {$y - $half}] [expr {max($x, $high) + $margin}] [expr {$y + $half}]]
                if {![clear $layer $net {*}$strip]} continue
                if {![stack_fits $net $count $layer $x $y]} continue
                if {![clear m4 $net {*}[stub_box $count $x $y $track]]} continue
                wire $layer $net {*}$strip
                stub $net $count $layer $x $y $track
                dict lappend reach [list $channel $net] $x
                set placed 1
                break
            }
        }
        if {!$placed} {
            return -code error "layout: no room for a stub of $net in row $index at y $y from x $low to $high,\
                near [blockers [list $low [expr {min($y, $track)}] $high [expr {max($y, $track)}]]]"
        }
    }

    # risers join a net's tracks in neighbouring channels, anywhere within
    # the groups' outlines, margins included
    set cell_x0 1e9
    set cell_x1 -1e9
    dict for {name info} $rows {
        foreach plan [dict get $info plans] shift [dict get $info shifts] {
            lassign [dict get $plan outline] x0 - x1
            set cell_x0 [expr {min($cell_x0, $x0 + [lindex $shift 0])}]
            set cell_x1 [expr {max($cell_x1, $x1 + [lindex $shift 0])}]
        }
    }
    set net_channels {}
    dict for {channel nets} $tracks {
        foreach net [dict keys $nets] {
            dict lappend net_channels $net $channel
        }
    }
    dict for {net channels} $net_channels {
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
        foreach upper [lrange $channels 0 end-1] lower [lrange $channels 1 end] {
            set y0 [dict get $tracks $upper $net]
            set y1 [dict get $tracks $lower $net]
            set placed 0
            set count [cuts_for $net]
            foreach x [candidates [expr {$cell_x0 + 0.5}] [expr {$cell_x1 - 0.5}] $prefer] {
                if {![clear m4 $net {*}[stub_box $count $x $y0 $y1]]} continue
                wire m4 $net {*}[stub_box $count $x $y0 $y1]
                landing $count $x $y0
                landing $count $x $y1
                dict lappend reach [list $upper $net] $x
                dict lappend reach [list $lower $net] $x
                set placed 1
                break
            }
            if {!$placed} {
                return -code error "layout: no room for a riser of $net from y $y0 to $y1 across x $cell_x0 to $cell_x1,\
                    near [blockers [list [expr {$cell_x0 + 0.5}] [expr {min($y0, $y1)}] [expr {$cell_x0 + 8}] [expr {max($y0, $y1)}]]]"
            }
        }
    }

    # tracks on metal3, at least 1 um long; a shield spans its channel
    set extent {}
    dict for {channel nets} $tracks {
        dict for {net y} $nets {
            if {![dict exists $reach [list $channel $net]]} {
                return -code error "layout: track $net in channel $channel is joined to nothing"
            }
            set xs [dict get $reach [list $channel $net]]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25 - [track_half $net] + 0.15}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25 + [track_half $net] - 0.15}]
            if {$x1 - $x0 < 1.0} {
                set x1 [expr {$x0 + 1.0}]
            }
            dict set extent $channel $net [list $x0 $x1]
        }
    }
    # a pin's track reaches pin_reach past its risers on either side, so
    # that the parent has room, and no further, to keep it light
    variable pin_reach
    foreach channel [dict keys $edges] {
        dict for {net y} [dict get $tracks $channel] {
            lassign [dict get $extent $channel $net] x0 x1
            dict set extent $channel $net [list [expr {max($cell_x0 + 0.5, $x0 - $pin_reach)}] \
                [expr {min($cell_x1 - 0.5, $x1 + $pin_reach)}]]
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
    }

    # a cut that a stub and a stack both ask for is drawn once, and one
    # closer than a cut pitch to another of its layer is left out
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

    # ports on their tracks
    set number 1
    foreach net $ports {
        if {![info exists label_at($net)]} {
            return -code error "layout: port $net has no track"
        }
        lassign $label_at($net) x y
        box [um $x] [um $y] [um $x] [um $y]
        label $net c metal3
        select area label
        port make $number
        incr number
    }

    write_cell $report
}
