# Layout library: pure planning, no Magic command is called here

# Twin of a net or an entry in a mirrored cell, or the name itself
proc ::layout::twin {name} {
    variable twins
    if {[dict exists $twins $name]} {
        return [dict get $twins $name]
    }
    return $name
}

proc ::layout::twins_of {names} {
    return [lmap name $names {twin $name}]
}

# Elements of each entry of a common-centroid array, as name, count,
# fingers and width of one element (in um). An entry of several units is
# arrayed by unit, and an odd count of units is drawn as twice as many of
# half the width, so that every name can be mirrored about the array's
# centre. A single unit of an even finger count is split into two halves
# of its fingers. One of an odd count is drawn as two units of half the
# width where that leaves a source bar across the device, and otherwise
# as two one-finger halves of its whole width, which keeps the array
# short and its wiring light.
#
# counts may ask for another count of elements of a name: its fingers are
# shared out among them, or each finger is split into one-finger elements
# of equal width on the 5 nm grid.
proc ::layout::elements {entries {counts {}}} {
    set result {}
    dict for {name entry} $entries {
        set units [dict get $entry units]
        set nf [dict get $entry nf]
        set wf [dict get $entry wf]
        set fingers [expr {$units * $nf}]
        if {[dict exists $counts $name]} {
            set count [dict get $counts $name]
            if {![string is entier -strict $count] || $count < 2} {
                return -code error "layout: $name cannot be drawn as '$count' elements"
            }
            if {$fingers % $count == 0} {
                set element [dict create name $name count $count fingers [expr {$fingers / $count}] width [expr {double($wf)}]]
            } elseif {$count % $fingers == 0 && abs([grid [expr {$wf * $fingers / double($count)}]] * $count - $wf * $fingers) < 1e-6} {
                set element [dict create name $name count $count fingers 1 width [grid [expr {$wf * $fingers / double($count)}]]]
            } else {
                return -code error "layout: the $fingers fingers of $wf um of $name do not share out into $count elements"
            }
        } elseif {$units == 1 && $nf % 2 == 0} {
            set element [dict create name $name count 2 fingers [expr {$nf / 2}] width [expr {double($wf)}]]
        } elseif {$units == 1 && $nf > 1 && [grid [expr {$wf / 2.0}]] >= $::layout::spanning} {
            set element [dict create name $name count 2 fingers $nf width [grid [expr {$wf / 2.0}]]]
        } elseif {$units == 1} {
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

# Left half of an array's order. Each round takes one piece of every name
# in turn: for a name and its twin, the block a b b a of one line, or one
# element, alternately a and b, of the upper line of two; for a name of
# its own, one element. counts gives a name's pieces; a twin takes its
# pieces from its partner's entry, so each pair is listed once.
proc ::layout::half_order {pieces blocks} {
    set half {}
    set turn 0
    while {[tcl::mathop::+ {*}[dict values $pieces]] > 0} {
        dict for {name count} $pieces {
            if {$count == 0} continue
            dict incr pieces $name -1
            if {[twin $name] eq $name} {
                lappend half $name
            } elseif {$blocks} {
                lappend half $name [twin $name] [twin $name] $name
            } else {
                lappend half [expr {$turn % 2 ? [twin $name] : $name}]
                incr turn
            }
        }
    }
    return $half
}

# Counts checked for an array: every name even, and a twin's with it
proc ::layout::array_counts {counts} {
    dict for {name count} $counts {
        if {$count % 2 || $count < 2} {
            return -code error "layout: $name has $count units, not an even count of 2 or more"
        }
        set other [twin $name]
        if {$other ne $name} {
            if {![dict exists $counts $other]} {
                return -code error "layout: $name is arrayed without its twin $other"
            }
            if {[dict get $counts $other] != $count} {
                return -code error "layout: $name has $count units and its twin $other [dict get $counts $other]"
            }
        }
    }
}

# A mirror-symmetric order of names with even counts. The first half takes
# the names in turn, and the second half is the first reversed with every
# name swapped for its twin, so the centroid of every name is the array's
# centre, and in a mirrored cell the array is its own mirror image. A twin
# pair fills the first half in blocks of a b b a, which balance about the
# centre only four at a time.
proc ::layout::sequence {counts} {
    array_counts $counts
    set pieces {}
    dict for {name count} $counts {
        set other [twin $name]
        if {$other eq $name} {
            dict set pieces $name [expr {$count / 2}]
        } elseif {![dict exists $pieces $other]} {
            if {$count % 4} {
                return -code error "layout: $name and $other have $count units each, and one line of a mirrored array takes them four at a time; draw them in two lines"
            }
            dict set pieces $name [expr {$count / 4}]
        }
    }
    set half [half_order $pieces 1]
    return [concat $half [twins_of [lreverse $half]]]
}

# A common-centroid array in two lines, upper then lower. The upper line
# is its own mirror image, with twins swapped, and the lower line is the
# upper with twins swapped, so each pair of twins is cross-coupled and any
# even count balances. A name of its own has half its count in each line;
# one such name with an odd count a line takes the centre of both.
proc ::layout::cross {counts} {
    array_counts $counts
    set pieces {}
    set centre {}
    dict for {name count} $counts {
        set other [twin $name]
        set line [expr {$count / 2}]
        if {$other eq $name} {
            if {$line % 2} {
                if {$centre ne ""} {
                    return -code error "layout: $centre and $name both have an odd count a line, and only one can take the centre"
                }
                set centre $name
            }
            dict set pieces $name [expr {$line / 2}]
        } elseif {![dict exists $pieces $other]} {
            dict set pieces $name $line
        }
    }
    set half [half_order $pieces 0]
    set upper [concat $half $centre [twins_of [lreverse $half]]]
    return [list $upper [twins_of $upper]]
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
    if {$net in {vdd vss} || [string match *:taps $net]} { return shield }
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
    set classes $groups

    # Strapped supplies shield nothing in a channel without noisy nets,
    # so they take their place among the other nets by their share, which
    # keeps a stage's current short.
    variable straps
    if {$edge eq "" && [llength $straps] && ![llength [dict get $groups noisy]]} {
        dict set classes plain [concat [dict get $groups shield] [dict get $groups plain]]
        dict set classes shield {}
    }
    set order {}
    dict for {class members} $classes {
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

# Slots of a guarded channel, top first. Every quiet slot gets a grounded
# track on each side where another track lies there, so that no quiet
# track has a clock, an output or another half's quiet net beside it. The
# supplies nearest the quiet slots are moved between them, except the
# outer supply of an edge channel, and a missing supply is added; a
# channel that still has too few fails.
proc ::layout::guard_slots {slots {edge ""}} {
    variable shield
    set quiet_at {}
    set index 0
    foreach slot $slots {
        foreach net $slot {
            if {[class_of $net] eq "quiet"} {
                lappend quiet_at $index
                break
            }
        }
        incr index
    }
    if {![llength $quiet_at]} {
        return $slots
    }
    set first [lindex $quiet_at 0]
    set last [lindex $quiet_at end]
    set quiet [lmap index $quiet_at {lindex $slots $index}]
    set before {}
    set after {}
    set index 0
    foreach slot $slots {
        if {$index < $first} {
            lappend before $slot
        } elseif {$index > $last || ($index > $first && $index ni $quiet_at)} {
            # a plain slot among the quiet ones goes after them
            lappend after $slot
        }
        incr index
    }

    # supplies by distance from the quiet slots; an edge channel keeps
    # its outer one
    set outer [expr {$edge eq "top" ? [lindex $slots 0] : ($edge eq "bottom" ? [lindex $slots end] : "")}]
    set candidates {}
    set count [llength $before]
    foreach slot $before distance [lreverse [range 1 [expr {$count + 1}]]] {
        if {[llength $slot] == 1 && [class_of [lindex $slot 0]] eq "shield" && $slot ne $outer} {
            lappend candidates [list $slot before $distance]
        }
    }
    set distance 0
    foreach slot $after {
        incr distance
        if {[llength $slot] == 1 && [class_of [lindex $slot 0]] eq "shield" && $slot ne $outer} {
            lappend candidates [list $slot after $distance]
        }
    }
    set candidates [lsort -integer -index 2 $candidates]
    set present [concat {*}$slots]
    foreach net [list $shield [expr {$shield eq "vss" ? "vdd" : "vss"}]] {
        if {$net ni $present} {
            lappend candidates [list [list $net] added 2000]
        }
    }

    # one guard between quiet slots, then one on each side where a track
    # other than a supply would lie
    set middle [list [lindex $quiet 0]]
    foreach slot [lrange $quiet 1 end] {
        lappend middle [take_guard $slots] $slot
    }
    set last_before [lindex $before end]
    if {[llength $before] && !([llength $last_before] == 1 && [class_of [lindex $last_before 0]] eq "shield")} {
        set middle [linsert $middle 0 [take_guard $slots]]
    }
    set first_after [lindex $after 0]
    if {[llength $after] && !([llength $first_after] == 1 && [class_of [lindex $first_after 0]] eq "shield")} {
        lappend middle [take_guard $slots]
    }
    return [concat $before $middle $after]
}

# The nearest supply left for guard_slots, taken out of the slots before
# or after the quiet ones
proc ::layout::take_guard {slots} {
    upvar 1 candidates candidates before before after after
    if {![llength $candidates]} {
        return -code error "layout: a guarded channel of [join [lmap slot $slots {join $slot /}] { }] has too few supplies to keep its quiet tracks apart"
    }
    set candidates [lassign $candidates chosen]
    lassign $chosen slot from
    if {$from eq "before"} {
        set before [lsearch -all -inline -not -exact $before $slot]
    } elseif {$from eq "after"} {
        set after [lsearch -all -inline -not -exact $after $slot]
    }
    return $slot
}
