# Layout library: pure planning, no Magic command is called here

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
