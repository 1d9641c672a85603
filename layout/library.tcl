# Layout library: rows of device groups, channel routing between rows,
# and the placement report. A cell's script names its rows and groups
# and calls ::layout::finish.

source [file join [file dirname [file dirname [file normalize [info script]]]] nicktrim number.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] nicktrim sizes.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] nicktrim netlist.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] nicktrim placement.tcl]
source [file join [file dirname [file normalize [info script]]] child.tcl]

namespace eval ::layout {
    # spacings in um
    variable device_gap 1.0
    variable unit_gap 0.8
    variable group_gap 2.0
    variable ring_side 0.8
    variable ring_top 1.0
    variable ring_width 0.36
    variable well_margin 0.62
    variable bar_pitch 1.6
    variable bar_reach 2.5
    variable plate_gap 1.2
    # room beside a row of plates for risers
    variable plate_side 4.0
    variable track_pitch 0.7
    variable quiet_pitch 1.6
    variable channel_margin 0.6
    variable clearance 0.3
    # between a noisy and a quiet net's metal
    variable class_gap 2.0
    variable step 0.05
    # how far a blocked metal2 terminal may jog along its level
    variable jog 1.5
    # how far a pin's track runs past its risers
    variable pin_reach 4.0

    # the source bar of a device this wide or wider spans all its fingers
    variable spanning 1.4

    # a pair of cuts on heavy nets sits this far either side of the centre
    variable cut_offset 0.21

    # net classes: quiet nets (summing nodes, amplifier and comparator
    # inputs) and noisy ones (clocks, switch gates) never share a track
    # edge; heavy nets carry more than 100 uA and take two cuts a via
    variable quiet {}
    variable noisy {}
    variable heavy {}
    variable shield vss

    variable cell ""
    variable rows {}
    # nets labelled on a channel along the top or bottom edge, for a
    # parent cell to reach, and nets sent up or down from their rows
    variable pins {}
    variable towards {}
}

# Pure planning: no Magic command is called here

# Elements of each entry of a common-centroid array, as name, count,
# fingers and width of one element (in um). An entry of several units is
# arrayed by unit, and an odd count of units is drawn as twice as many of
# half the width, so that every name can be mirrored about the array's
# centre. A single unit is drawn as two one-finger halves of its whole
# width, which keeps the array short and its wiring light.
proc ::layout::elements {entries} {
    set result {}
    dict for {name entry} $entries {
        set units [dict get $entry units]
        set nf [dict get $entry nf]
        set wf [dict get $entry wf]
        if {$units == 1} {
            set element [dict create name $name count 2 fingers 1 width [grid [expr {$nf * $wf / 2.0}]]]
        } elseif {$units % 2} {
            set element [dict create name $name count [expr {2 * $units}] fingers $nf width [grid [expr {$wf / 2.0}]]]
        } else {
            set element [dict create name $name count $units fingers $nf width [expr {double($wf)}]]
        }
        lappend result $element
    }
    return $result
}

# A mirror-symmetric order of names with even counts: the first half takes
# the names in turn, and the second half is the first reversed, so the
# centroid of every name is the array's centre
proc ::layout::sequence {counts} {
    set left [dict map {name count} $counts {
        if {$count % 2 || $count < 2} {
            return -code error "layout: $name has $count units, not an even count of 2 or more"
        }
        expr {$count / 2}
    }]
    set half {}
    while {[tcl::mathop::+ {*}[dict values $left]] > 0} {
        dict for {name count} $left {
            if {$count > 0} {
                lappend half $name
                dict incr left $name -1
            }
        }
    }
    return [concat $half [lreverse $half]]
}

# Rail of a ring: its own type's bulk
proc ::layout::rail {kind} {
    return [expr {$kind eq "p" ? "vdd" : "vss"}]
}

# A dummy sits on the rail of its own type
proc ::layout::dummy_rail {kind} {
    return [rail $kind]
}

proc ::layout::class_of {net} {
    variable quiet
    variable noisy
    variable shield
    if {$net in $quiet} { return quiet }
    if {$net in $noisy} { return noisy }
    if {$net in {vdd vss}} { return shield }
    return plain
}

# Tracks of one channel from the top: noisy nets, the grounded shields,
# the other nets, then the quiet nets, each group in name order. When a
# channel holds both noisy and quiet nets and no shield, the shield net
# is added, so that a grounded track always stands between them.
#
# Within a class, a net with the larger share of its terminals above the
# channel takes the higher track (shares maps a net to that share, 0.5 if
# not given), so that fewer stubs cross.
#
# A channel along the cell's top or bottom edge (edge) puts a supply on
# its outer side as well, because a parent's tracks will lie beside it.
proc ::layout::track_order {nets {shares {}} {edge ""}} {
    variable shield
    set groups [dict create noisy {} shield {} plain {} quiet {}]
    foreach net [lsort -unique $nets] {
        set share [expr {[dict exists $shares $net] ? [dict get $shares $net] : 0.5}]
        dict lappend groups [class_of $net] [list $net $share]
    }
    if {[llength [dict get $groups noisy]] && [llength [dict get $groups quiet]]
            && ![llength [dict get $groups shield]]} {
        dict set groups shield [list [list $shield 0.5]]
    }
    set order {}
    dict for {class members} $groups {
        foreach member [lsort -real -decreasing -index 1 $members] {
            lappend order [lindex $member 0]
        }
    }
    if {$edge eq ""} {
        return $order
    }

    # From the outer side: one supply, the noisy nets, the other supplies,
    # then the rest, with the quiet nets innermost. With noisy nets on the
    # edge both supplies are needed, so the missing one is added.
    set supplies [lsort [lmap member [dict get $groups shield] {lindex $member 0}]]
    if {[llength [dict get $groups noisy]] && [llength $supplies] == 1} {
        lappend supplies [expr {$supplies eq "vss" ? "vdd" : "vss"}]
    }
    set outer [lindex [lsort -decreasing $supplies] 0]
    set inward [concat [lrange [lsort -decreasing $supplies] 0 0] \
        [lmap member [dict get $groups noisy] {lindex $member 0}] \
        [lrange [lsort -decreasing $supplies] 1 end] \
        [lmap member [dict get $groups plain] {lindex $member 0}] \
        [lmap member [dict get $groups quiet] {lindex $member 0}]]
    return [expr {$edge eq "top" ? $inward : [lreverse $inward]}]
}

proc ::layout::cuts_for {net} {
    variable heavy
    return [expr {$net in $heavy ? 2 : 1}]
}

# Painting

proc ::layout::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc ::layout::um {value} {
    return [format %.3fum [grid $value]]
}

proc ::layout::paint_box {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc ::layout::wire {layer net x0 y0 x1 y1} {
    variable shapes
    paint_box $layer $x0 $y0 $x1 $y1
    if {[info exists shapes($layer)]} {
        lappend shapes($layer) [list $net $x0 $y0 $x1 $y1]
    }
}

# Cuts go in last, so that no later metal lands on a via.
proc ::layout::cut {layer x y} {
    variable cuts
    lappend cuts [list $layer $x $y]
}

# A shape of the same net may only share a column, one inside the other
# and touching it, because a near miss leaves a notch or two vias too
# close together.
#
# A noisy and a quiet net side by side on metal4 keep class_gap apart, so
# that a clock's stub never runs beside a summing node's. Their short pads at a
# device's own terminals keep the plain clearance.
proc ::layout::clear {layer net x0 y0 x1 y1} {
    variable shapes
    variable clearance
    variable class_gap
    set class [class_of $net]
    foreach shape $shapes($layer) {
        lassign $shape other a b c d
        if {$other eq $net && (($a <= $x0 && $c >= $x1) || ($x0 <= $a && $x1 >= $c)) && $b <= $y1 && $d >= $y0} continue
        set gap [expr {$clearance - 1e-6}]
        if {$layer eq "m4" && $b < $y1 && $d > $y0 && [lsort [list $class [class_of $other]]] eq {noisy quiet}} {
            set gap [expr {$class_gap - 1e-6}]
        }
        if {$x0 < $c + $gap && $x1 > $a - $gap && $y0 < $d + $gap && $y1 > $b - $gap} {
            return 0
        }
    }
    return 1
}

proc ::layout::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc ::layout::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Kit cells

proc ::layout::make {device args} {
    variable made
    set name [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
    if {![info exists made($name)]} {
        load $name
        select top cell
        set made($name) [box values]
    }
    return $name
}

proc ::layout::bounds {cell} {
    variable made
    return $made($cell)
}

proc ::layout::mos_cell {device wf l nf} {
    return [make $device w [format %.3f $wf] l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1]
}

# Diffusion of a MOS cell in its own coordinates. The kit draws the p
# cells inside their n-well and the n cells up to the gate contact.
proc ::layout::mos_frame {cell kind wf nf} {
    variable well_margin
    lassign [bounds $cell] x0 y0 x1 y1
    if {$kind eq "p"} {
        set x0 [expr {$x0 + $well_margin}]
        set x1 [expr {$x1 - $well_margin}]
        set top [expr {$y1 - $well_margin}]
    } else {
        set top [expr {$y1 - 0.37}]
    }
    return [dict create x0 $x0 x1 $x1 top $top bottom [expr {$top - $wf}] \
        nf $nf pitch [expr {($x1 - $x0 - 0.3) / $nf}]]
}

# Group plans, in local coordinates. A plan holds its items, its rings,
# its n-wells, its outline and its nets.

# devices: a list of {label cell kind wf nf nodes gap}
proc ::layout::plan_mos {kind devices} {
    variable ring_side
    variable ring_top
    variable ring_width
    variable well_margin
    set x 0
    set top 0
    set items {}
    set nets {}
    foreach device $devices {
        lassign $device label cell - wf nf nodes gap
        set frame [mos_frame $cell $kind $wf $nf]
        set ox [expr {$x - [dict get $frame x0]}]
        set oy [expr {-[dict get $frame bottom]}]
        lappend items [list mos $label $cell $ox $oy $frame $nodes $kind $wf]
        set width [expr {[dict get $frame x1] - [dict get $frame x0]}]
        set top [expr {max($top, [dict get $frame top] - [dict get $frame bottom])}]
        set x [expr {$x + $width + $gap}]
        lappend nets {*}[lrange $nodes 0 2]
    }
    set x [expr {$x - [lindex $devices end 6]}]
    set inner [list [expr {-$ring_side}] [expr {-$ring_side}] [expr {$x + $ring_side}] [expr {$top + $ring_top}]]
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
    return [dict create items $items rings [list [list $ring $net $outer]] wells $wells \
        outline $outline nets [lsort -unique $nets]]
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

# A common-centroid array of the entries, with a dummy of the end
# element's size at each end on its own rail
proc ::layout::centroid_devices {names} {
    variable unit_gap
    set entries [dict create]
    foreach name $names {
        dict set entries $name [entry $name]
    }
    set cells [dict create]
    set counts [dict create]
    foreach element [elements $entries] {
        set name [dict get $element name]
        set entry [dict get $entries $name]
        set wf [dict get $element width]
        set fingers [dict get $element fingers]
        dict set cells $name [list [mos_cell [dict get $entry device] $wf [dict get $entry l] $fingers] $wf $fingers]
        dict set counts $name [dict get $element count]
    }
    set devices {}
    foreach name [sequence $counts] {
        lassign [dict get $cells $name] cell wf fingers
        lappend devices [list $name $cell [kind_of $name] $wf $fingers [nodes $name] $unit_gap]
    }
    foreach end {0 end} {
        lassign [lindex $devices $end] - cell kind wf fingers
        set net [dummy_rail $kind]
        set dummy [list dummy $cell $kind $wf $fingers [list $net $net $net $net] $unit_gap]
        if {$end eq "0"} {
            set devices [linsert $devices 0 $dummy]
        } else {
            lappend devices $dummy
        }
    }
    return $devices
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
    set left [plan_mos [lindex $kinds 0] [mos_devices [list $first]]]
    set right [plan_mos [lindex $kinds 1] [mos_devices [list $second]]]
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
        nets [lsort -unique [concat [dict get $left nets] [dict get $right nets]]]]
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
    lappend nets vss
    return [dict create items $items rings [list [list plv vss $outer]] wells {} outline $outer \
        nets [lsort -unique $nets]]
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
        nets [lsort -unique $nets]]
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
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell 90 child 0 0 parent [um $x] [um $y]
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
    terminal $index $net m1 [expr {min($near, $end)}] [expr {max($near, $end)}] $y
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
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell child 0 0 parent [um $x] [um $y]
        lappend shapes(m4) [list plate [expr {$x - $half_x}] [expr {$low + ($sign < 0 ? 0.5 : 0)}] \
            [expr {$x + $half_x}] [expr {$low + 2 * $half_y - ($sign > 0 ? 0.5 : 0)}]]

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
        dict lappend sides [dict get $pin net] [expr {[dict get $pin side] eq "top" ? "up" : "down"}]
    }
    return [dict create items [list [list child $name $pins $shapes]] rings {} wells {} outline $outline \
        nets [lsort -unique [lmap pin $pins {dict get $pin net}]] sides $sides]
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

proc ::layout::plan_group {group} {
    set names [lassign $group type]
    switch -- $type {
        mos      { return [plan_mos [lindex $names 0] [mos_devices [lindex $names 1]]] }
        centroid { return [plan_mos [lindex $names 0] [centroid_devices [lindex $names 1]]] }
        tgate    { return [plan_tgate [lindex $names 0]] }
        res      { return [plan_res [lindex $names 0] [lindex $names 1]] }
        resarray { return [plan_resarray [lindex $names 0]] }
        cap      { return [plan_cap [lindex $names 0] [lindex $names 1]] }
        caprow   { return [plan_caprow {*}$names] }
        cell     { return [plan_cell [lindex $names 0] [lindex $names 1]] }
    }
    return -code error "layout: unknown group type '$type'"
}

# Floorplan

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

# Drawing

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
    if {[channel_for $index $net] < $index} {
        terminal $index $net m1 [expr {$x0 + 0.6}] [expr {$x1 - 0.6}] [expr {$y1 - $middle}]
    } else {
        terminal $index $net m1 [expr {$x0 + 0.6}] [expr {$x1 - 0.6}] [expr {$y0 + $middle}]
    }
}

# Source and drain strips are joined by a metal2 bar each, sources low
# and drains high across the diffusion.
proc ::layout::draw_mos {index group item dx dy} {
    variable placements
    lassign $item type label cell ox oy frame nodes kind wf
    lassign $nodes drain gate source bulk
    set x [expr {$dx + $ox}]
    set y [expr {$dy + $oy}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    set left [expr {$x + [dict get $frame x0]}]
    set right [expr {$x + [dict get $frame x1]}]
    set top [expr {$y + [dict get $frame top]}]
    set bottom [expr {$y + [dict get $frame bottom]}]
    set nf [dict get $frame nf]
    set pitch [dict get $frame pitch]
    lappend placements [format "device %s %s %s %.3f %.3f %.3f %s %s %s %s" $group $label $kind \
        [expr {($left + $right) / 2.0}] [expr {($top + $bottom) / 2.0}] [expr {$wf * $nf}] $drain $gate $source $bulk]
    # the drain bar keeps 0.36 um below the gate contact's pads
    set low [expr {$bottom + 0.07}]
    set high [expr {$top - 0.6}]
    foreach {net level} [list $source $low $drain $high] parity {0 1} {
        set centers {}
        for {set finger $parity} {$finger <= $nf} {incr finger 2} {
            lappend centers [expr {$left + 0.15 + $finger * $pitch}]
        }
        # The source bar spans the whole device, so that its terminal has
        # room, unless the diffusion is too narrow to keep the two bars
        # apart. The drain bar stays under the gate contact's free edge.
        if {$parity == 0 && $wf >= $::layout::spanning} {
            set x0 [expr {$left + 0.15 - 0.2}]
            set x1 [expr {$left + 0.15 + $nf * $pitch + 0.2}]
        } else {
            set x0 [expr {[lindex $centers 0] - 0.2}]
            set x1 [expr {[lindex $centers end] + 0.2}]
        }
        set middle [expr {$level + 0.19}]
        wire m2 $net $x0 $level $x1 [expr {$level + 0.38}]
        foreach center $centers {
            cut via1 $center $middle
        }
        terminal $index $net m2 [expr {$x0 + 0.2}] [expr {$x1 - 0.2}] $middle [expr {$label ne "dummy"}]
    }
    set first [expr {$left + 0.15}]
    set last [expr {$left + 0.15 + $nf * $pitch}]
    terminal $index $gate m1 $first $last [expr {$top + 0.35}]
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
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell 90 child 0 0 parent [um $x] [um $y]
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
    terminal $index $first m1 [expr {$left - $bar_reach + 0.2}] [expr {$left - 0.4}] $y
    lassign [lindex $ends end] left right y
    if {$units % 2 == 0} {
        paint_box m1 [expr {$left - $bar_reach}] [expr {$y - 0.21}] [expr {$left + 0.13}] [expr {$y + 0.21}]
        terminal $index $last m1 [expr {$left - $bar_reach + 0.2}] [expr {$left - 0.4}] $y
    } else {
        paint_box m1 [expr {$right - 0.13}] [expr {$y - 0.21}] [expr {$right + $bar_reach}] [expr {$y + 0.21}]
        terminal $index $last m1 [expr {$right + 0.4}] [expr {$right + $bar_reach - 0.2}] $y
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
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell child 0 0 parent [um $x] [um $y]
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

# Routing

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

    select top cell
    lassign [box values] x0 y0 x1 y1
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell_name [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {($x1 - $x0) * ($y1 - $y0)}]]
    lappend report [format "bounds %.3f %.3f %.3f %.3f" $x0 $y0 $x1 $y1]
    variable shapes
    foreach layer {m2 m3 m4} {
        foreach shape $shapes($layer) {
            lassign $shape net a b c d
            lappend report [format "shape %s %s %.3f %.3f %.3f %.3f" $layer $net $a $b $c $d]
        }
    }
    set folder $output
    file mkdir $folder
    set channel [open [file join $folder placement.txt] w]
    puts $channel "# Generated by layout/library.tcl for $cell_name. Do not edit."
    puts $channel [join [concat $placements $report] \n]
    close $channel
    cd $folder
    writeall force
    gds write $cell_name.gds
}
