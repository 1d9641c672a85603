# Layout library: group plans and their drawing

# Group plans, in local coordinates. A plan holds its items, its rings,
# its n-wells, its outline and its nets.

# lines: device lines from the top, each a list of
# {label cell kind wf nf nodes gap}. Each line is centred across the
# group. align bottom puts the diffusions of a line on one edge, and
# centre on one centre line, so that elements of different widths keep a
# common centroid in y. With reflect, a device right of the group's
# centre is drawn reflected, as the group stands on the axis of a
# mirrored cell. The second line of two is reflected the other way, so
# that its drains stand where the first line has sources, and its stubs
# find room past the first line.
proc ::layout::plan_mos {kind lines {align bottom} {reflect 0}} {
    variable ring_side
    variable ring_top
    variable ring_width
    variable well_margin
    variable line_gap
    set widths {}
    set heights {}
    foreach devices $lines {
        set x 0
        set height 0
        foreach device $devices {
            lassign $device label cell - wf nf nodes gap
            set frame [mos_frame $cell $kind $wf $nf]
            set x [expr {$x + [dict get $frame x1] - [dict get $frame x0] + $gap}]
            set height [expr {max($height, [dict get $frame top] - [dict get $frame bottom])}]
        }
        lappend widths [expr {$x - [lindex $devices end 6]}]
        lappend heights $height
    }
    set width [tcl::mathfunc::max {*}$widths]

    set items {}
    set nets {}
    set currents {}
    set base 0
    set line [llength $lines]
    foreach devices [lreverse $lines] line_width [lreverse $widths] height [lreverse $heights] {
        incr line -1
        set x [expr {($width - $line_width) / 2.0}]
        foreach device $devices {
            lassign $device label cell - wf nf nodes gap
            set frame [mos_frame $cell $kind $wf $nf]
            set ox [expr {$x - [dict get $frame x0]}]
            if {$align eq "centre"} {
                set oy [expr {$base + $height / 2.0 - ([dict get $frame top] + [dict get $frame bottom]) / 2.0}]
            } else {
                set oy [expr {$base - [dict get $frame bottom]}]
            }
            set centre [expr {$x + ([dict get $frame x1] - [dict get $frame x0]) / 2.0}]
            set right [expr {$centre > $width / 2.0 + 1e-6}]
            set left [expr {$centre < $width / 2.0 - 1e-6}]
            set reflected [expr {$line % 2 ? ($reflect ? $left : 1) : ($reflect && $right)}]
            set facing [expr {[llength $lines] < 2 ? "" : ($line == 0 ? "up" : "down")}]
            lappend items [list mos $label $cell [grid $ox] [grid $oy] $frame $nodes $kind $wf $reflected $facing]
            set x [expr {$x + [dict get $frame x1] - [dict get $frame x0] + $gap}]
            lappend nets {*}[lrange $nodes 0 2]
            if {$label ne "dummy"} {
                lappend currents [lindex $nodes 0] [lindex $nodes 2]
            }
        }
        set base [expr {$base + $height + $line_gap}]
    }
    set top [expr {$base - $line_gap}]

    set inner [list [expr {-$ring_side}] [expr {-$ring_side}] [expr {$width + $ring_side}] [expr {$top + $ring_top}]]
    set outer [grow $inner $ring_width]
    set net [rail $kind]
    lappend nets $net
    if {$kind eq "p"} {
        set outline [grow $outer $well_margin]
        set wells [list $outline]
        set ring n
    } else {
        set outline $outer
        set wells {}
        set ring p
    }
    # the terminals of two lines leave each line on its own side, unless
    # their net is found on one side only (see plan_channels)
    set result [dict create items $items rings [list [list $ring $net $outer]] wells $wells \
        outline $outline nets [lsort -unique $nets] currents [lsort -unique $currents]]
    if {[llength $lines] > 1} {
        dict set result lines [llength $lines]
        set sides {}
        foreach item $items {
            set facing [lindex $item 10]
            foreach node [lrange [lindex $item 6] 0 2] {
                if {![dict exists $sides $node] || $facing ni [dict get $sides $node]} {
                    dict lappend sides $node $facing
                }
            }
        }
        dict set result sides $sides
    }
    return $result
}

proc ::layout::entry {name} {
    variable parts
    if {![dict exists $parts $name]} {
        return -code error "layout: no size for '$name'"
    }
    return [dict get $parts $name]
}

proc ::layout::nodes {name} {
    variable wiring
    return [dict get $wiring $name]
}

proc ::layout::kind_of {name} {
    return [expr {[dict get [entry $name] device] eq "sg13_hv_pmos" ? "p" : "n"}]
}

# Every unit of each entry in turn, as the sizes draw them
proc ::layout::mos_devices {names} {
    variable unit_gap
    variable device_gap
    set devices {}
    foreach name $names {
        set entry [entry $name]
        set kind [kind_of $name]
        set cell [mos_cell [dict get $entry device] [dict get $entry wf] [dict get $entry l] [dict get $entry nf]]
        for {set unit 1} {$unit <= [dict get $entry units]} {incr unit} {
            lappend devices [list $name $cell $kind [dict get $entry wf] [dict get $entry nf] [nodes $name] $unit_gap]
        }
        lset devices end 6 $device_gap
    }
    return $devices
}

# A common-centroid array of the entries, as its device lines, with a
# one-finger dummy of the end element's width and length at each end of
# every line, on its own rail. options: lines 1 or 2 (see sequence and
# cross), counts, the elements of a name where elements would choose
# otherwise, and through 1, which lets a net found on one side of the row
# only leave both lines that way, its stubs passing through the other
# line (see plan_channels), and gap, the space between elements.
proc ::layout::centroid_devices {names {options {}}} {
    variable unit_gap
    foreach key [dict keys $options] {
        if {$key ni {lines counts through gap}} {
            return -code error "layout: unknown option '$key' of a common-centroid array"
        }
    }
    set options [dict merge [dict create lines 1 counts {} gap $unit_gap] $options]
    set gap [dict get $options gap]
    set entries [dict create]
    foreach name $names {
        dict set entries $name [entry $name]
    }
    set cells [dict create]
    set counts [dict create]
    foreach element [elements $entries [dict get $options counts]] {
        set name [dict get $element name]
        set entry [dict get $entries $name]
        set wf [dict get $element width]
        set fingers [dict get $element fingers]
        set device [dict get $entry device]
        set l [dict get $entry l]
        dict set cells $name [list [mos_cell $device $wf $l $fingers] $wf $fingers [mos_cell $device $wf $l 1]]
        dict set counts $name [dict get $element count]
    }
    switch -- [dict get $options lines] {
        1 { set orders [list [sequence $counts]] }
        2 { set orders [cross $counts] }
        default { return -code error "layout: a common-centroid array has 1 or 2 lines, not '[dict get $options lines]'" }
    }
    set lines {}
    foreach order $orders {
        set devices {}
        foreach name $order {
            lassign [dict get $cells $name] cell wf fingers
            lappend devices [list $name $cell [kind_of $name] $wf $fingers [nodes $name] $gap]
        }
        foreach end {0 end} {
            set name [lindex $order $end]
            lassign [dict get $cells $name] - wf - cell
            set kind [kind_of $name]
            set net [dummy_rail $kind]
            set dummy [list dummy $cell $kind $wf 1 [list $net $net $net $net] $gap]
            if {$end eq "0"} {
                set devices [linsert $devices 0 $dummy]
            } else {
                lappend devices $dummy
            }
        }
        lappend lines $devices
    }
    return $lines
}

# A transmission gate: the NMOS in its p-tap ring and the PMOS in its
# n-tap ring and n-well, side by side in the order given
proc ::layout::plan_tgate {names} {
    variable group_gap
    lassign $names first second
    set kinds [list [kind_of $first] [kind_of $second]]
    if {[lsort $kinds] ne {n p}} {
        return -code error "layout: a transmission gate is an NMOS and a PMOS, not $first and $second"
    }
    set left [plan_mos [lindex $kinds 0] [list [mos_devices [list $first]]]]
    set right [plan_mos [lindex $kinds 1] [list [mos_devices [list $second]]]]
    lassign [dict get $left outline] lx0 ly0 lx1 ly1
    lassign [dict get $right outline] rx0 ry0 rx1 ry1
    set dx [expr {$lx1 + $group_gap - $rx0}]
    set dy [expr {$ly0 - $ry0}]
    set items [dict get $left items]
    foreach item [dict get $right items] {
        lset item 3 [expr {[lindex $item 3] + $dx}]
        lset item 4 [expr {[lindex $item 4] + $dy}]
        lappend items $item
    }
    set rings [dict get $left rings]
    foreach ring [dict get $right rings] {
        lset ring 2 [shift [lindex $ring 2] $dx $dy]
        lappend rings $ring
    }
    set wells [dict get $left wells]
    foreach well [dict get $right wells] {
        lappend wells [shift $well $dx $dy]
    }
    lassign [shift [dict get $right outline] $dx $dy] x0 y0 x1 y1
    set outline [list $lx0 [expr {min($ly0, $y0)}] $x1 [expr {max($ly1, $y1)}]]
    return [dict create items $items rings $rings wells $wells outline $outline \
        nets [lsort -unique [concat [dict get $left nets] [dict get $right nets]]] \
        currents [lsort -unique [concat [dict get $left currents] [dict get $right currents]]]]
}

# The outer edge of the vss ring around bars of length from x = 0, the
# first at y = 0 and the last at y = last, with room for their reaches
proc ::layout::bar_ring {length last} {
    variable bar_reach
    variable ring_side
    variable ring_width
    set content [list [expr {-$bar_reach - 0.3}] [expr {$last - 0.45}] [expr {$length + $bar_reach + 0.3}] 0.45]
    return [grow [grow $content $ring_side] $ring_width]
}

# Resistor bars lie along x, stacked downwards, joined end to end.
proc ::layout::plan_res {side names} {
    variable bar_pitch
    set bars {}
    set length 0
    foreach name $names {
        set entry [entry $name]
        set cell [make rppd w [dict get $entry w] l [dict get $entry l] guard 0 bar 0 vias 0]
        set half [lindex [bounds $cell] 3]
        set length [expr {max($length, 2 * $half)}]
        lappend bars [list $name $cell $half [dict get $entry units] [nodes $name]]
    }
    set items {}
    set nets {}
    set y 0
    foreach bar $bars {
        lassign $bar name cell half units nodes
        set x [expr {$side eq "a" ? $half : $length - $half}]
        lappend items [list res $name $cell $x $y $half $units $nodes]
        set y [expr {$y - $units * $bar_pitch}]
        lappend nets {*}[lrange $nodes 0 1]
    }
    set outer [bar_ring $length [expr {$y + $bar_pitch}]]
    set currents [lsort -unique $nets]
    lappend nets vss
    return [dict create items $items rings [list [list plv vss $outer]] wells {} outline $outer \
        nets [lsort -unique $nets] currents $currents]
}

# A unit-resistor array: one bar a unit of each entry in the given order,
# joined in a snake with a tap on every junction where one bar's end is the
# next one's start, and a dummy bar at each end whose heads join the ring
# (vss)
proc ::layout::plan_resarray {names} {
    variable bar_pitch
    set first [entry [lindex $names 0]]
    set cell [make rppd w [dict get $first w] l [dict get $first l] guard 0 bar 0 vias 0]
    set half [lindex [bounds $cell] 3]
    set bars {}
    set nets {}
    foreach name $names {
        set entry [entry $name]
        if {[dict get $entry w] != [dict get $first w] || [dict get $entry l] != [dict get $first l]} {
            return -code error "layout: $name is not the unit bar of [lindex $names 0]"
        }
        lassign [nodes $name] from to
        set units [dict get $entry units]
        for {set unit 1} {$unit <= $units} {incr unit} {
            set low [expr {$unit == 1 ? $from : "${name}_[expr {$unit - 1}]"}]
            set high [expr {$unit == $units ? $to : "${name}_$unit"}]
            lappend bars [list $name $low $high]
            lappend nets $low $high
        }
    }
    set count [expr {[llength $bars] + 2}]
    set outer [bar_ring [expr {2 * $half}] [expr {-($count - 1) * $bar_pitch}]]
    lappend nets vss
    set items [list [list resarray [lindex $names 0] $cell $half 0 $half $bars $outer]]
    return [dict create items $items rings [list [list plv vss $outer]] wells {} outline $outer \
        nets [lsort -unique $nets] currents [lsort -unique [lrange $nets 0 end-1]]]
}

proc ::layout::draw_resarray {index group item dx dy} {
    variable bar_pitch
    variable bar_reach
    variable ring_width
    lassign $item type label cell cx cy half bars outer
    set x [expr {$dx + $cx}]
    set left [expr {$x - $half + 0.15}]
    set right [expr {$x + $half - 0.15}]
    set count [expr {[llength $bars] + 2}]
    set ys {}
    for {set bar 0} {$bar < $count} {incr bar} {
        set y [expr {$dy + $cy - $bar * $bar_pitch}]
        place $cell $x $y 90
        lappend ys $y
    }

    # dummies: both heads up or down into the ring
    lassign [shift $outer $dx $dy] - ring_bottom - ring_top
    foreach y [list [lindex $ys 0] [lindex $ys end]] edge [list [expr {$ring_top - $ring_width / 2}] [expr {$ring_bottom + $ring_width / 2}]] {
        foreach head [list $left $right] {
            paint_box m1 [expr {$head - 0.13}] [expr {min($y, $edge) - 0.21}] [expr {$head + 0.13}] [expr {max($y, $edge) + 0.21}]
        }
    }

    # the snake: bar k runs left to right when k is even, and each
    # junction is a joint on its side with a tap reaching out; a bar that
    # does not continue its neighbour's chain has terminals at both heads
    set last [expr {[llength $bars] - 1}]
    set k -1
    foreach bar $bars y [lrange $ys 1 end-1] position [lrange $ys 2 end] {
        incr k
        lassign $bar name low high
        set from [expr {$k % 2 == 0 ? $left : $right}]
        set to [expr {$k % 2 == 0 ? $right : $left}]
        if {$k == 0} {
            reach_out $index $low $from $y [expr {$from == $left ? -1 : 1}]
        }
        if {$k == $last || [lindex $bars $k+1 1] ne $high} {
            # the next bar starts a chain of its own
            reach_out $index $high $to $y [expr {$to == $left ? -1 : 1}]
            if {$k < $last} {
                set start [lindex $bars $k+1 1]
                reach_out $index $start $to $position [expr {$to == $left ? -1 : 1}]
            }
        } else {
            paint_box m1 [expr {$to - 0.13}] [expr {$position - 0.23}] [expr {$to + 0.13}] [expr {$y + 0.23}]
            reach_out $index $high $to $y [expr {$to == $left ? -1 : 1}]
        }
    }
}

# A metal1 strip from a bar's head outwards by the reach, as a terminal
proc ::layout::reach_out {index net head y sign} {
    variable bar_reach
    set far [expr {$head + $sign * $bar_reach}]
    paint_box m1 [expr {min($head, $far) - 0.13}] [expr {$y - 0.21}] [expr {max($head, $far) + 0.13}] [expr {$y + 0.21}]
    set near [expr {$head + $sign * 0.4}]
    set end [expr {$far - $sign * 0.2}]
    terminal $index $net m1 [expr {min($near, $end)}] [expr {max($near, $end)}] $y 1
}

proc ::layout::plan_cap {side names} {
    variable plate_gap
    set items {}
    set nets {}
    set x 0
    set height 0
    foreach name $names {
        set entry [entry $name]
        set cell [make cap_cmim w [dict get $entry w] l [dict get $entry l]]
        lassign [bounds $cell] x0 y0 x1 y1
        set half_x [expr {($x1 - $x0) / 2.0}]
        set half_y [expr {($y1 - $y0) / 2.0}]
        set units [dict get $entry units]
        set width [expr {$units * 2 * $half_x + ($units - 1) * $plate_gap}]
        lappend items [list cap $name $cell [expr {$x + $half_x}] $half_y $half_x $half_y $units $side [nodes $name]]
        set x [expr {$x + $width + 2 * $plate_gap}]
        set height [expr {max($height, 2 * $half_y + 2.92)}]
        lappend nets {*}[nodes $name]
    }
    set x [expr {$x - 2 * $plate_gap}]
    return [dict create items $items rings {} wells {} outline [list 0 0 $x $height] nets [lsort -unique $nets]]
}

# A row of plates of the entries in the order given, one plate a name,
# with a dummy plate at each end. Each plate's top and bottom rise to
# pads above the row; a dummy's are joined there and go to its net in
# dummies (left and right, vss unless given). Side
# margins leave room for risers beside the plates, because metal4 is kept
# out from under them.
proc ::layout::plan_caprow {names {dummies {vss vss}} {facing up}} {
    variable plate_gap
    variable plate_side
    variable plates_used
    set first [entry [lindex $names 0]]
    set cell [make cap_cmim w [dict get $first w] l [dict get $first l]]
    lassign [bounds $cell] x0 y0 x1 y1
    set half_x [expr {($x1 - $x0) / 2.0}]
    set half_y [expr {($y1 - $y0) / 2.0}]
    lassign $dummies left right
    set plates [list [list dummy $left $left]]
    set nets [list $left $right]
    foreach name $names {
        set entry [entry $name]
        if {[dict get $entry w] != [dict get $first w] || [dict get $entry l] != [dict get $first l]} {
            return -code error "layout: $name is not the plate of [lindex $names 0]"
        }
        dict incr plates_used $name
        lassign [nodes $name] top bottom
        lappend plates [list $name $top $bottom]
        lappend nets $top $bottom
    }
    lappend plates [list dummy $right $right]
    set width [expr {2 * $plate_side + [llength $plates] * 2 * $half_x + ([llength $plates] - 1) * $plate_gap}]
    if {$facing ni {up down}} {
        return -code error "layout: the pads of a row of plates face up or down, not '$facing'"
    }
    set items [list [list caprow [lindex $names 0] $cell $half_x $half_y $plates $facing]]
    return [dict create items $items rings {} wells {} outline [list 0 0 $width [expr {2 * $half_y + 2.92}]] \
        nets [lsort -unique $nets] toward $facing]
}

# Two rows of plates for the matched entries a and b, from their unit
# counts: the upper row holds a then b, and the lower row b then a, so
# that both halves see the same plates around them. An odd count puts the
# extra plate of each half in the upper row.
proc ::layout::plate_rows {a b} {
    set count [dict get [entry $a] units]
    if {[dict get [entry $b] units] != $count} {
        return -code error "layout: $a has $count plates and $b [dict get [entry $b] units]"
    }
    set upper [expr {($count + 1) / 2}]
    set lower [expr {$count / 2}]
    return [list [concat [lrepeat $upper $a] [lrepeat $upper $b]] \
        [concat [lrepeat $lower $b] [lrepeat $lower $a]]]
}

proc ::layout::draw_caprow {index group item dx dy} {
    variable plate_gap
    variable plate_side
    variable shapes
    lassign $item type label cell half_x half_y plates facing
    set pitch [expr {2 * $half_x + $plate_gap}]
    # sign is 1 with the pads above the plates and -1 with them below
    if {$facing eq "up"} {
        set sign 1
        set low $dy
        set edge [expr {$dy + 2 * $half_y}]
    } else {
        set sign -1
        set low [expr {$dy + 2.92}]
        set edge $low
    }
    set pad [expr {$edge + $sign * 2.1}]
    set rise [expr {$edge + $sign * 0.6}]
    set number 0
    foreach plate $plates {
        lassign $plate name top bottom
        set x [expr {$dx + $plate_side + $half_x + $number * $pitch}]
        set y [expr {$low + $half_y}]
        incr number
        place $cell $x $y
        obstacle m4 plate [expr {$x - $half_x}] [expr {$low + ($sign < 0 ? 0.5 : 0)}] \
            [expr {$x + $half_x}] [expr {$low + 2 * $half_y - ($sign > 0 ? 0.5 : 0)}]

        # top plate: a TopMetal1 tab out to a pad, down to metal4
        set tab [expr {$x - ($half_x - 0.8 - 0.82)}]
        paint_box m6 [expr {$tab - 0.82}] [expr {min($edge - $sign * 1.0, $pad + $sign * 0.82)}] \
            [expr {$tab + 0.82}] [expr {max($edge - $sign * 1.0, $pad + $sign * 0.82)}]
        paint_box m5 [expr {$tab - 0.5}] [expr {$pad - 0.5}] [expr {$tab + 0.5}] [expr {$pad + 0.5}]
        wire m4 $top [expr {$tab - 0.3}] [expr {$pad - 0.3}] [expr {$tab + 0.3}] [expr {$pad + 0.3}]
        cut via5 $tab $pad
        cut via4 $tab $pad

        # bottom plate: a metal5 foot out to metal4
        set foot [expr {$x + ($half_x - 1.1)}]
        if {$name eq "dummy"} {
            paint_box m5 [expr {$foot - 0.5}] [expr {min($edge - $sign * 0.5, $pad + $sign * 0.5)}] \
                [expr {$foot + 0.5}] [expr {max($edge - $sign * 0.5, $pad + $sign * 0.5)}]
            paint_box m5 [expr {$tab - 0.5}] [expr {$pad - 0.5}] [expr {$foot + 0.5}] [expr {$pad + 0.5}]
            terminal $index $top m4 $tab $tab $pad 0 $facing
            continue
        }
        paint_box m5 [expr {$foot - 0.5}] [expr {min($edge - $sign * 0.5, $rise + $sign * 0.4)}] \
            [expr {$foot + 0.5}] [expr {max($edge - $sign * 0.5, $rise + $sign * 0.4)}]
        wire m4 $bottom [expr {$foot - 0.3}] [expr {$rise - 0.3}] [expr {$foot + 0.3}] [expr {$rise + 0.3}]
        cut via4 $foot $rise
        terminal $index $top m4 $tab $tab $pad 0 $facing
        terminal $index $bottom m4 $foot $foot $rise 1 $facing
    }
}

# A block of one entry's plates, in rows of columns, as near square as the
# count allows unless rows is given. Every top plate is bridged to its
# neighbours on TopMetal1 and every bottom plate joined on one Metal5
# sheet under the block, so the top net reaches the block at one pad
# only and most of its metal lies over the bottom net rather than the
# substrate. Both pads sit on the plate at the corner nearest the pads on
# the block's side (left with a, right with b), the top plate's at that
# side's edge and the bottom plate's at the other, as in a cap group.
proc ::layout::plan_plates {side names {options {}}} {
    variable plate_gap
    variable plates_used
    if {[llength $names] != 1} {
        return -code error "layout: a block of plates holds one entry, not '$names'"
    }
    if {$side ni {a b}} {
        return -code error "layout: the side of a block of plates is a or b, not '$side'"
    }
    foreach key [dict keys $options] {
        if {$key ni {rows facing}} {
            return -code error "layout: unknown option '$key' of a block of plates"
        }
    }
    set name [lindex $names 0]
    set entry [entry $name]
    set count [dict get $entry units]
    set rows [expr {[dict exists $options rows] ? [dict get $options rows] : int(ceil(sqrt($count)))}]
    set facing [expr {[dict exists $options facing] ? [dict get $options facing] : "down"}]
    if {![string is entier -strict $rows] || $rows < 1 || $rows > $count} {
        return -code error "layout: $name has $count plates, which cannot fill '$rows' rows"
    }
    if {$facing ni {up down}} {
        return -code error "layout: the pads of a block of plates face up or down, not '$facing'"
    }
    set columns [expr {($count + $rows - 1) / $rows}]
    set cell [make cap_cmim w [dict get $entry w] l [dict get $entry l]]
    lassign [bounds $cell] x0 y0 x1 y1
    set half_x [expr {($x1 - $x0) / 2.0}]
    set half_y [expr {($y1 - $y0) / 2.0}]
    dict incr plates_used $name $count
    set width [expr {$columns * 2 * $half_x + ($columns - 1) * $plate_gap}]
    set height [expr {$rows * 2 * $half_y + ($rows - 1) * $plate_gap + 2.92}]
    set items [list [list plates $name $cell $half_x $half_y $rows $columns $count $side $facing [nodes $name]]]
    return [dict create items $items rings {} wells {} outline [list 0 0 $width $height] \
        nets [lsort -unique [nodes $name]] toward $facing]
}

proc ::layout::draw_plates {index group item dx dy} {
    variable plate_gap
    lassign $item type label cell half_x half_y rows columns count side facing nodes
    lassign $nodes top bottom
    set pitch_x [expr {2 * $half_x + $plate_gap}]
    set pitch_y [expr {2 * $half_y + $plate_gap}]
    set sign [expr {$facing eq "up" ? 1 : -1}]
    set span [expr {$rows * 2 * $half_y + ($rows - 1) * $plate_gap}]
    set low [expr {$facing eq "up" ? $dy : $dy + 2.92}]

    # plates fill the row nearest the pads first, each row from the
    # corner of the pads; column 0 is that corner's
    set places {}
    for {set number 0} {$number < $count} {incr number} {
        set row [expr {$number / $columns}]
        set column [expr {$number % $columns}]
        set across [expr {$side eq "a" ? $column : $columns - 1 - $column}]
        set up [expr {$facing eq "up" ? $rows - 1 - $row : $row}]
        set x [expr {$dx + $half_x + $across * $pitch_x}]
        set y [expr {$low + $half_y + $up * $pitch_y}]
        place $cell $x $y
        dict set places [list $row $column] [list $x $y]
    }
    set right [expr {$dx + $columns * $pitch_x - $plate_gap}]
    paint_box m5 $dx $low $right [expr {$low + $span}]
    obstacle m4 plate $dx [expr {$low + ($sign < 0 ? 0.5 : 0)}] $right [expr {$low + $span - ($sign > 0 ? 0.5 : 0)}]

    # TopMetal1 bridges to the next plate along each row and column
    set inset [expr {$half_x - 0.8 - 0.82}]
    dict for {place centre} $places {
        lassign $place row column
        lassign $centre x y
        foreach next [list [list $row [expr {$column + 1}]] [list [expr {$row + 1}] $column]] {
            if {![dict exists $places $next]} continue
            lassign [dict get $places $next] nx ny
            if {$ny == $y} {
                paint_box m6 [expr {min($x, $nx) + $inset}] [expr {$y - 0.82}] [expr {max($x, $nx) - $inset}] [expr {$y + 0.82}]
            } else {
                set reach [expr {$half_y - 0.8 - 0.82}]
                paint_box m6 [expr {$x - 0.82}] [expr {min($y, $ny) + $reach}] [expr {$x + 0.82}] [expr {max($y, $ny) - $reach}]
            }
        }
    }

    # the pads on the corner plate: the top's TopMetal1 tab down to metal4
    # at the outer edge, the bottom's Metal5 foot at the inner edge
    lassign [dict get $places {0 0}] x
    set edge [expr {$facing eq "up" ? $low + $span : $low}]
    set pad [expr {$edge + $sign * 2.1}]
    set rise [expr {$edge + $sign * 0.6}]
    set outward [expr {$side eq "a" ? -1 : 1}]
    set tab [expr {$x + $outward * $inset}]
    paint_box m6 [expr {$tab - 0.82}] [expr {min($edge - $sign * 1.0, $pad + $sign * 0.82)}] \
        [expr {$tab + 0.82}] [expr {max($edge - $sign * 1.0, $pad + $sign * 0.82)}]
    paint_box m5 [expr {$tab - 0.5}] [expr {$pad - 0.5}] [expr {$tab + 0.5}] [expr {$pad + 0.5}]
    wire m4 $top [expr {$tab - 0.3}] [expr {$pad - 0.3}] [expr {$tab + 0.3}] [expr {$pad + 0.3}]
    cut via5 $tab $pad
    cut via4 $tab $pad
    terminal $index $top m4 $tab $tab $pad 0 $facing

    set foot [expr {$x - $outward * ($half_x - 1.1)}]
    paint_box m5 [expr {$foot - 0.5}] [expr {min($edge - $sign * 0.5, $rise + $sign * 0.4)}] \
        [expr {$foot + 0.5}] [expr {max($edge - $sign * 0.5, $rise + $sign * 0.4)}]
    wire m4 $bottom [expr {$foot - 0.3}] [expr {$rise - 0.3}] [expr {$foot + 0.3}] [expr {$rise + 0.3}]
    cut via4 $foot $rise
    terminal $index $bottom m4 $foot $foot $rise 1 $facing
}

# A finished child cell: its GDS read-only, its routed shapes as
# obstacles and its pins as terminals. map renames a child's net to the
# parent's; the child's other inner nets keep to themselves.
proc ::layout::plan_cell {name map} {
    set report [::nicktrim::placement::read [file join build layout $name placement.txt]]
    if {[dict get $report bounds] eq ""} {
        return -code error "layout: the placement report of $name has no bounds"
    }
    if {[dict get $report pins] eq ""} {
        return -code error "layout: $name has no pins for its parent"
    }
    ::layout::child $name [file normalize [file join build gds $name.gds]]
    # a pin takes two cuts only where the child drew its track wide enough
    set pins [lmap pin [dict get $report pins] {
        set wide 0
        foreach shape [dict get $report shapes] {
            if {[dict get $shape layer] eq "m3" && [dict get $shape net] eq [dict get $pin net]
                    && [dict get $shape y0] <= [dict get $pin y] && [dict get $shape y1] >= [dict get $pin y]
                    && [dict get $shape y1] - [dict get $shape y0] >= 0.7} {
                set wide 1
            }
        }
        dict set pin wide $wide
        dict set pin net [expr {[dict exists $map [dict get $pin net]] ? [dict get $map [dict get $pin net]] : [dict get $pin net]}]
    }]
    set pin_nets [lmap pin [dict get $report pins] {dict get $pin net}]
    set shapes [lmap shape [dict get $report shapes] {
        set net [dict get $shape net]
        if {[dict exists $map $net]} {
            dict set shape net [dict get $map $net]
        } elseif {$net ni $pin_nets} {
            dict set shape net $name/$net
        } else {
            set shape
        }
    }]
    set bounds [dict get $report bounds]
    set outline [list [dict get $bounds x0] [dict get $bounds y0] [dict get $bounds x1] [dict get $bounds y1]]
    set sides {}
    foreach pin $pins {
        if {[dict get $pin side] in {left right}} continue
        dict lappend sides [dict get $pin net] [expr {[dict get $pin side] eq "top" ? "up" : "down"}]
    }
    set nets [lsort -unique [lmap pin $pins {dict get $pin net}]]
    return [dict create items [list [list child $name $pins $shapes]] rings {} wells {} outline $outline \
        nets $nets currents $nets sides $sides]
}

# Whether a terminal of net in row index going toward can reach a track:
# one that faces an edge of the cell with no track of its net cannot.
proc ::layout::reaches {index net toward} {
    variable row_count
    set channel [terminal_channel $index $net $toward]
    return [expr {!(($toward eq "up" && $index == 0 && $channel != -1)
        || ($toward eq "down" && $index == $row_count - 1 && $channel != $index))}]
}

proc ::layout::draw_child {index group item dx dy} {
    variable shapes
    lassign $item type name pins child_shapes
    box [um $dx] [um $dy] [um $dx] [um $dy]
    getcell $name child 0 0
    foreach shape $child_shapes {
        dict with shape {
            lappend shapes($layer) [list $net [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    # A pin on the child's left or right side carries on straight out of
    # the parent's same side.
    set edged {}
    foreach pin $pins {
        set side [dict get $pin side]
        if {$side ni {left right}} {
            lappend edged $pin
            continue
        }
        set net [dict get $pin net]
        if {[side_pin $net] ne $side} {
            return -code error "layout: pin $net of $name leaves by its $side side, and the parent does not pin $net on that side"
        }
        dict with pin {
            terminal $index $net m2 [expr {$x0 + $dx}] [expr {$x1 + $dx}] [expr {$y + $dy}]
        }
    }
    set pins $edged

    # A pin that faces an edge of the parent with no track of its net is
    # left out when the child pins the same net on its other side.
    set reachable [lmap pin $pins {
        reaches $index [dict get $pin net] [expr {[dict get $pin side] eq "top" ? "up" : "down"}]
    }]
    foreach pin $pins faces $reachable {
        set net [dict get $pin net]
        if {!$faces} {
            set others [lmap other $pins able $reachable {
                expr {[dict get $other net] eq $net && $able ? 1 : [continue]}
            }]
            if {[llength $others]} continue
            return -code error "layout: pin $net of $name faces an edge of the parent with no track for it"
        }
        dict with pin {
            terminal $index $net m3 [expr {$x0 + $dx + 0.5}] [expr {$x1 + $dx - 0.5}] [expr {$y + $dy}] $wide \
                [expr {$side eq "top" ? "up" : "down"}]
        }
    }
}

# centre: the group stands on the axis of a mirrored cell
proc ::layout::plan_group {group {centre 0}} {
    set names [lassign $group type]
    switch -- $type {
        mos      { return [plan_mos [lindex $names 0] [list [mos_devices [lindex $names 1]]] bottom $centre] }
        centroid {
            set plan [plan_mos [lindex $names 0] [centroid_devices {*}[lrange $names 1 2]] centre $centre]
            set options [lindex $names 2]
            if {[dict exists $options through] && [dict get $options through]} {
                dict set plan through 1
            }
            return $plan
        }
        tgate    { return [plan_tgate [lindex $names 0]] }
        res      { return [plan_res [lindex $names 0] [lindex $names 1]] }
        resarray { return [plan_resarray [lindex $names 0]] }
        cap      { return [plan_cap [lindex $names 0] [lindex $names 1]] }
        caprow   { return [plan_caprow {*}$names] }
        plates   { return [plan_plates {*}$names] }
        cell     { return [plan_cell [lindex $names 0] [lindex $names 1]] }
    }
    return -code error "layout: unknown group type '$type'"
}

proc ::layout::ring {index kind net x0 y0 x1 y1} {
    variable ring_width
    switch -- $kind {
        p   { set diffusion hvpsd; set contact hvpsc }
        n   { set diffusion hvnsd; set contact hvnsc }
        plv { set diffusion psd; set contact psc }
    }
    set t $ring_width
    paint_box $diffusion $x0 $y0 $x1 [expr {$y0 + $t}]
    paint_box $diffusion $x0 [expr {$y1 - $t}] $x1 $y1
    paint_box $diffusion $x0 $y0 [expr {$x0 + $t}] $y1
    paint_box $diffusion [expr {$x1 - $t}] $y0 $x1 $y1
    set e 0.02
    paint_box m1 [expr {$x0 + $e}] [expr {$y0 + $e}] [expr {$x1 - $e}] [expr {$y0 + $t - $e}]
    paint_box m1 [expr {$x0 + $e}] [expr {$y1 - $t + $e}] [expr {$x1 - $e}] [expr {$y1 - $e}]
    paint_box m1 [expr {$x0 + $e}] [expr {$y0 + $e}] [expr {$x0 + $t - $e}] [expr {$y1 - $e}]
    paint_box m1 [expr {$x1 - $t + $e}] [expr {$y0 + $e}] [expr {$x1 - $e}] [expr {$y1 - $e}]
    set s [expr {($t - 0.16) / 2.0}]
    set m 0.5
    paint_box $contact [expr {$x0 + $m}] [expr {$y0 + $s}] [expr {$x1 - $m}] [expr {$y0 + $t - $s}]
    paint_box $contact [expr {$x0 + $m}] [expr {$y1 - $t + $s}] [expr {$x1 - $m}] [expr {$y1 - $s}]
    paint_box $contact [expr {$x0 + $s}] [expr {$y0 + $m}] [expr {$x0 + $t - $s}] [expr {$y1 - $m}]
    paint_box $contact [expr {$x1 - $t + $s}] [expr {$y0 + $m}] [expr {$x1 - $s}] [expr {$y1 - $m}]
    set middle [expr {$t / 2.0}]
    set y [expr {[channel_for $index $net] < $index ? $y1 - $middle : $y0 + $middle}]

    # A strapped ring is tied at both ends, where no device's stub runs,
    # and wherever else there is room, one tie to every tie_pitch.
    set low [expr {$x0 + 0.6}]
    set high [expr {$x1 - 0.6}]
    if {$net ni $::layout::straps} {
        terminal $index $net m1 $low $high $y
        return
    }
    variable terminals
    variable rings
    set first [llength $terminals]
    set pieces [expr {max(2, int(ceil(($high - $low) / $::layout::tie_pitch)))}]
    set end [expr {min(1.5, ($high - $low) / 2.0 - 0.3)}]
    terminal $index $net m1 $low [expr {$low + $end}] $y
    terminal $index $net m1 [expr {$high - $end}] $high $y
    set length [expr {($high - $low) / $pieces}]
    for {set piece 1} {$piece < $pieces - 1} {incr piece} {
        set from [expr {$low + $piece * $length + 0.4}]
        terminal $index $net m1 $from [expr {$from + $length - 0.8}] $y 0 "" 1 1
    }
    lappend rings [list $index $net [fx [expr {($x0 + $x1) / 2.0}]] $y [range $first [llength $terminals]]]
}

# Whole numbers from low up to below high
proc ::layout::range {low high} {
    set result {}
    for {set number $low} {$number < $high} {incr number} {
        lappend result $number
    }
    return $result
}

# Source and drain strips are joined by a metal2 bar each, sources low
# and drains high across the diffusion.
proc ::layout::draw_mos {index group item dx dy} {
    variable placements
    variable flip
    lassign $item type label cell ox oy frame nodes kind wf reflected facing
    lassign $nodes drain gate source bulk
    set x [expr {$dx + $ox}]
    set y [expr {$dy + $oy}]

    # a device right of an array's axis is reflected about its own centre
    set outer $flip
    if {$reflected eq "1"} {
        if {$outer ne ""} {
            return -code error "layout: $label is reflected within a reflected group"
        }
        set flip [expr {$x + ([dict get $frame x0] + [dict get $frame x1]) / 2.0}]
    }
    place $cell $x $y
    set left [expr {$x + [dict get $frame x0]}]
    set right [expr {$x + [dict get $frame x1]}]
    set top [expr {$y + [dict get $frame top]}]
    set bottom [expr {$y + [dict get $frame bottom]}]
    set nf [dict get $frame nf]
    set pitch [dict get $frame pitch]
    lappend placements [format "device %s %s %s %.3f %.3f %.3f %s %s %s %s" $group $label $kind \
        [fx [expr {($left + $right) / 2.0}]] [expr {($top + $bottom) / 2.0}] [expr {$wf * $nf}] $drain $gate $source $bulk]
    # the drain bar keeps 0.36 um below the gate contact's pads
    set low [expr {$bottom + 0.07}]
    set high [expr {$top - 0.6}]
    set first [expr {$left + 0.15}]
    set last [expr {$left + 0.15 + $nf * $pitch}]

    # A dummy has one bar on every strip and its gate tied to its first
    # strip in metal1, so that one stub takes all of it to its rail, on
    # the side its ring is tied.
    if {$label eq "dummy"} {
        set net [routed_net $index $source 0]
        wire m2 $net [expr {$first - 0.2}] $low [expr {$last + 0.2}] [expr {$low + 0.38}]
        for {set finger 0} {$finger <= $nf} {incr finger} {
            cut via1 [expr {$first + $finger * $pitch}] [expr {$low + 0.19}]
        }
        paint_box m1 [expr {$first - 0.08}] [expr {$top - 0.3}] [expr {$first + 0.08}] [expr {$top + 0.35}]
        terminal $index $source m2 $first $last [expr {$low + 0.19}]
        set flip $outer
        return
    }

    # A quiet drain that leaves below the row takes the low bar, so that
    # its stub does not run down the device past the source bar.
    set lower $source
    if {[class_of $drain] eq "quiet" && [class_of $source] ne "quiet"
            && [terminal_channel $index $drain [facing_of $index $drain $facing]] == $index} {
        set lower $drain
    }
    foreach net [list $source $drain] parity {0 1} {
        set level [expr {$net eq $lower ? $low : $high}]
        set centers {}
        for {set finger $parity} {$finger <= $nf} {incr finger 2} {
            lappend centers [expr {$left + 0.15 + $finger * $pitch}]
        }
        # The low bar spans the whole device, so that its terminal has
        # room, unless the diffusion is too narrow to keep the two bars
        # apart. The high bar stays under the gate contact's free edge.
        if {$level == $low && $wf >= $::layout::spanning} {
            set x0 [expr {$left + 0.15 - 0.2}]
            set x1 [expr {$left + 0.15 + $nf * $pitch + 0.2}]
        } else {
            set x0 [expr {[lindex $centers 0] - 0.2}]
            set x1 [expr {[lindex $centers end] + 0.2}]
        }
        set middle [expr {$level + 0.19}]
        wire m2 [routed_net $index $net [expr {$label ne "dummy"}]] $x0 $level $x1 [expr {$level + 0.38}]
        foreach center $centers {
            cut via1 $center $middle
        }
        terminal $index $net m2 [expr {$x0 + 0.2}] [expr {$x1 - 0.2}] $middle 1 [facing_of $index $net $facing]
    }
    terminal $index $gate m1 $first $last [expr {$top + 0.35}] 0 [facing_of $index $gate $facing]
    set flip $outer
}

proc ::layout::draw_res {index group item dx dy} {
    variable bar_pitch
    variable bar_reach
    lassign $item type label cell cx cy half units nodes
    lassign $nodes first last
    set ends {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$dx + $cx}]
        set y [expr {$dy + $cy - $unit * $bar_pitch}]
        place $cell $x $y 90
        lappend ends [list [expr {$x - $half + 0.15}] [expr {$x + $half - 0.15}] $y]
    }
    # inner joints alternate right and left
    for {set unit 0} {$unit < $units - 1} {incr unit} {
        lassign [lindex $ends $unit] left right upper
        set lower [lindex $ends [expr {$unit + 1}] 2]
        set x [expr {$unit % 2 == 0 ? $right : $left}]
        paint_box m1 [expr {$x - 0.13}] [expr {$lower - 0.23}] [expr {$x + 0.13}] [expr {$upper + 0.23}]
    }
    lassign [lindex $ends 0] left right y
    paint_box m1 [expr {$left - $bar_reach}] [expr {$y - 0.21}] [expr {$left + 0.13}] [expr {$y + 0.21}]
    terminal $index $first m1 [expr {$left - $bar_reach + 0.2}] [expr {$left - 0.4}] $y 1
    lassign [lindex $ends end] left right y
    if {$units % 2 == 0} {
        paint_box m1 [expr {$left - $bar_reach}] [expr {$y - 0.21}] [expr {$left + 0.13}] [expr {$y + 0.21}]
        terminal $index $last m1 [expr {$left - $bar_reach + 0.2}] [expr {$left - 0.4}] $y 1
    } else {
        paint_box m1 [expr {$right - 0.13}] [expr {$y - 0.21}] [expr {$right + $bar_reach}] [expr {$y + 0.21}]
        terminal $index $last m1 [expr {$right + 0.4}] [expr {$right + $bar_reach - 0.2}] $y 1
    }
}

# Unit plates in a row share one metal5 bottom plate. Their TopMetal1
# tops join in a bar above, which steps down to metal4 on one side; the
# bottom plate rises to metal4 on the other side.
proc ::layout::draw_cap {index group item dx dy} {
    variable plate_gap
    lassign $item type label cell cx cy half_x half_y units side nodes
    lassign $nodes top bottom
    set dx [expr {$dx + $cx - $half_x}]
    set pitch [expr {2 * $half_x + $plate_gap}]
    set edge [expr {$dy + 2 * $half_y}]
    set pad [expr {$edge + 2.1}]
    set sign [expr {$side eq "a" ? 1 : -1}]
    set tabs {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$dx + $half_x + $unit * $pitch}]
        set y [expr {$dy + $half_y}]
        place $cell $x $y
        set tab [expr {$x - $sign * ($half_x - 0.8 - 0.82)}]
        lappend tabs $tab
        paint_box m6 [expr {$tab - 0.82}] [expr {$edge - 1.0}] [expr {$tab + 0.82}] [expr {$pad + 0.82}]
        if {$unit > 0} {
            paint_box m5 [expr {$x - $half_x - $plate_gap}] [expr {$dy}] [expr {$x - $half_x}] [expr {$edge}]
        }
    }
    if {$units > 1} {
        set low [tcl::mathfunc::min {*}$tabs]
        set high [tcl::mathfunc::max {*}$tabs]
        paint_box m6 [expr {$low - 0.82}] [expr {$pad - 0.82}] [expr {$high + 0.82}] [expr {$pad + 0.82}]
    }
    set tab [lindex $tabs 0]
    paint_box m5 [expr {$tab - 0.5}] [expr {$pad - 0.5}] [expr {$tab + 0.5}] [expr {$pad + 0.5}]
    wire m4 $top [expr {$tab - 0.3}] [expr {$pad - 0.3}] [expr {$tab + 0.3}] [expr {$pad + 0.3}]
    cut via5 $tab $pad
    cut via4 $tab $pad
    terminal $index $top m4 $tab $tab $pad

    set x [expr {$dx + $half_x}]
    set foot [expr {$x + $sign * ($half_x - 1.1)}]
    set rise [expr {$edge + 0.6}]
    paint_box m5 [expr {$foot - 0.5}] [expr {$edge - 0.5}] [expr {$foot + 0.5}] [expr {$rise + 0.4}]
    wire m4 $bottom [expr {$foot - 0.3}] [expr {$rise - 0.3}] [expr {$foot + 0.3}] [expr {$rise + 0.3}]
    cut via4 $foot $rise
    terminal $index $bottom m4 $foot $foot $rise
}

# Mirrored cells

# The group that mirrors group about the cell's axis, as a floorplan
# writes it: twins for names, lists across the row reversed, sides
# swapped
proc ::layout::mirror_group {group} {
    set args [lassign $group type]
    switch -- $type {
        mos - tgate {
            lassign $args kind names
            if {$type eq "tgate"} {
                return [list tgate [twins_of [lreverse $kind]]]
            }
            return [list mos $kind [twins_of [lreverse $names]]]
        }
        centroid {
            lassign $args kind names options
            set result [list centroid $kind [twins_of $names]]
            if {[llength $args] > 2} {
                lappend result [twin_options $options]
            }
            return $result
        }
        res - cap - plates {
            lassign $args side names
            set other [dict get {a b b a} $side]
            if {$type eq "cap"} {
                set names [lreverse $names]
            }
            return [list $type $other [twins_of $names] {*}[lrange $args 2 end]]
        }
        resarray {
            return [list resarray [twins_of [lindex $args 0]]]
        }
        caprow {
            lassign $args names dummies facing
            set result [list caprow [twins_of [lreverse $names]]]
            if {[llength $args] > 1} {
                lappend result [twins_of [lreverse $dummies]]
            }
            if {[llength $args] > 2} {
                lappend result $facing
            }
            return $result
        }
    }
    return -code error "layout: a $type group cannot be mirrored"
}

# The group planned for the right-hand side: its left-hand twin with each
# name swapped for its twin, drawn reflected, so the two are mirror images
# whatever the kit cells' own asymmetry
proc ::layout::twin_group {group} {
    set args [lassign $group type]
    switch -- $type {
        mos - res - cap - plates {
            return [lreplace $group 2 2 [twins_of [lindex $group 2]]]
        }
        centroid {
            set result [lreplace $group 2 2 [twins_of [lindex $group 2]]]
            if {[llength $args] > 2} {
                lset result 3 [twin_options [lindex $args 2]]
            }
            return $result
        }
        tgate - resarray {
            return [list $type [twins_of [lindex $args 0]]]
        }
        caprow {
            set result [list caprow [twins_of [lindex $args 0]]]
            if {[llength $args] > 1} {
                lappend result [twins_of [lindex $args 1]] {*}[lrange $args 2 end]
            }
            return $result
        }
    }
    return -code error "layout: a $type group cannot be mirrored"
}

# Options of a common-centroid array with its counts given by twin
proc ::layout::twin_options {options} {
    if {[dict exists $options counts]} {
        set counts {}
        dict for {name count} [dict get $options counts] {
            dict set counts [twin $name] $count
        }
        dict set options counts $counts
    }
    return $options
}

# A group's fields as lists, so that {a} and a compare equal
proc ::layout::canonical {group} {
    return [lmap field $group {lrange $field 0 end}]
}

# A row of a mirrored cell must be its own mirror image: each group on
# the right mirrors its twin on the left, and a group on the axis is a
# common-centroid array or a row of devices that mirrors itself
proc ::layout::check_row {name groups} {
    set count [llength $groups]
    for {set number 0} {$number < $count / 2} {incr number} {
        set left [lindex $groups $number]
        set right [lindex $groups end-$number]
        set expected [mirror_group $left]
        if {[canonical $expected] ne [canonical $right]} {
            return -code error "layout: row $name is not a mirror image: '$right' should read '$expected' to mirror '$left'"
        }
    }
    if {$count % 2} {
        set middle [lindex $groups [expr {$count / 2}]]
        set type [lindex $middle 0]
        set names [lindex $middle 2]
        if {$type eq "centroid"} {
            set same [expr {[lsort [twins_of $names]] eq [lsort $names]}]
        } elseif {$type eq "mos"} {
            set same [expr {[canonical [mirror_group $middle]] eq [canonical $middle]}]
        } else {
            set same 0
        }
        if {!$same} {
            return -code error "layout: row $name has '$middle' on the axis, which is not its own mirror image"
        }
    }
}
