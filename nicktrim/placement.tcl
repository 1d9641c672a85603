# Checks of the placement report that layout/library.tcl writes for a cell

namespace eval ::nicktrim::placement {
    variable device_fields {group label kind x y w drain gate source bulk}
    variable track_fields {channel net y class}
    variable classes {quiet noisy shield plain}
    variable types {mos centroid tgate res resarray cap caprow plates cell}

    # Sums of decimals in doubles can land a few ulps past an exact grid
    # step, so a centroid offset may exceed the step by this much, in um.
    variable rounding 1e-9
}

proc ::nicktrim::placement::fail {message} {
    return -code error -errorcode {NICKTRIM PLACEMENT} "placement: $message"
}

# Each named field of a line's entry must be a finite number
proc ::nicktrim::placement::finite_fields {entry names where} {
    foreach name $names {
        if {![::nicktrim::finite [dict get $entry $name]]} {
            fail "$where: [string toupper $name] '[dict get $entry $name]' is not a finite number"
        }
    }
}

# The report as {devices LIST tracks LIST}, each element a dict of fields
proc ::nicktrim::placement::read {path} {
    variable device_fields
    variable track_fields
    variable classes
    variable types
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set devices {}
    set tracks {}
    set pins {}
    set shapes {}
    set bounds ""
    set groups [dict create]
    set twins [dict create]
    set currents [dict create]
    set rings {}
    set guarded 0
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {} || [string match #* [lindex $fields 0]]} continue
        set where "'$path' line $number"
        set kind [lindex $fields 0]
        switch -- $kind {
            device { set names $device_fields }
            track { set names $track_fields }
            group { set names {group type} }
            bounds { set names {x0 y0 x1 y1} }
            pin { set names {net side x0 x1 y} }
            shape { set names {layer net x0 y0 x1 y1} }
            twin { set names {a b} }
            current { set names {channel net} }
            ring { set names {net x y channel track ties} }
            guarded { set names {} }
            default { fail "$where is not a group, device, track, pin, shape, twin, current, ring, guarded or bounds line: '$kind'" }
        }
        set count [llength [lrange $fields 1 end]]
        if {$count != [llength $names]} {
            fail "$where: a $kind line has [llength $names] fields after '$kind', this one has $count"
        }
        set entry [dict create]
        foreach name $names field [lrange $fields 1 end] {
            dict set entry $name $field
        }

        if {$kind in {bounds pin shape}} {
            finite_fields $entry [lsearch -all -inline -regexp $names {^(x0|x1|y0|y1|y)$}] $where
            if {$kind eq "bounds"} {
                if {$bounds ne ""} {
                    fail "$where: a second bounds line"
                }
                set bounds $entry
            } elseif {$kind eq "pin"} {
                if {[dict get $entry side] ni {top bottom left right}} {
                    fail "$where: pin side '[dict get $entry side]' is not top, bottom, left or right"
                }
                lappend pins $entry
            } else {
                if {[dict get $entry layer] ni {m2 m3 m4}} {
                    fail "$where: shape layer '[dict get $entry layer]' is not m2, m3 or m4"
                }
                lappend shapes $entry
            }
            continue
        }

        if {$kind in {current ring}} {
            if {![regexp {^(0|[1-9][0-9]*)$} [dict get $entry channel]]} {
                fail "$where: channel '[dict get $entry channel]' is not a whole number"
            }
            if {$kind eq "ring"} {
                finite_fields $entry {x y} $where
                if {![regexp {^(0|[1-9][0-9]*)$} [dict get $entry ties]]} {
                    fail "$where: ties '[dict get $entry ties]' is not a whole number"
                }
                lappend rings $entry
            } else {
                dict set currents [list [dict get $entry channel] [dict get $entry net]] 1
            }
            continue
        }

        if {$kind eq "guarded"} {
            set guarded 1
            continue
        }

        if {$kind eq "twin"} {
            set a [dict get $entry a]
            set b [dict get $entry b]
            if {$a eq $b || [dict exists $twins $a] || [dict exists $twins $b]} {
                fail "$where: $a and $b cannot be twins"
            }
            dict set twins $a $b
            dict set twins $b $a
            continue
        }

        if {$kind eq "group"} {
            set group [dict get $entry group]
            if {[dict get $entry type] ni $types} {
                fail "$where: group type '[dict get $entry type]' is not one of [join $types {, }]"
            }
            if {[dict exists $groups $group]} {
                fail "$where: group $group is declared twice"
            }
            dict set groups $group [dict get $entry type]
            continue
        }

        if {$kind eq "device"} {
            finite_fields $entry {x y w} $where
            if {[dict get $entry w] <= 0} {
                fail "$where: W '[dict get $entry w]' is not positive"
            }
            if {[dict get $entry kind] ni {n p}} {
                fail "$where: kind '[dict get $entry kind]' is not n or p"
            }
            lappend devices $entry
            continue
        }

        set lane [dict get $entry channel]
        set y [dict get $entry y]
        if {![regexp {^(0|[1-9][0-9]*)$} $lane]} {
            fail "$where: channel '$lane' is not a whole number"
        }
        finite_fields $entry y $where
        if {[dict get $entry class] ni $classes} {
            fail "$where: class '[dict get $entry class]' is not one of [join $classes {, }]"
        }
        lappend lines $where
        lappend tracks $entry
    }

    # two tracks of a channel share a Y only as twins, each on its own
    # side of the axis
    set places [dict create]
    foreach entry $tracks where $lines {
        set lane [dict get $entry channel]
        set y [dict get $entry y]
        set net [dict get $entry net]
        if {[dict exists $places $lane]} {
            foreach other [dict get $places $lane] {
                if {[dict get $other y] == $y && !([dict exists $twins $net] && [dict get $twins $net] eq [dict get $other net])} {
                    fail "$where: track $net has the Y $y of track [dict get $other net] on line [dict get $other line] in channel $lane"
                }
            }
        }
        regexp {line (\d+)$} $where -> line
        dict lappend places $lane [dict merge $entry [dict create line $line]]
    }

    if {$devices eq {} && $tracks eq {}} {
        fail "'$path' is empty"
    }
    if {$devices eq {} && [dict size $groups] == 0} {
        fail "'$path' holds no device and no group"
    }
    return [dict create devices $devices tracks $tracks groups $groups pins $pins shapes $shapes bounds $bounds twins $twins \
        currents $currents rings $rings guarded $guarded]
}

# Width-weighted centroids of the labels that must share one. In a group
# declared a common-centroid array every label does, and each is paired
# with the first in dictionary order. A group declared of another type
# holds mirrored twins and is passed over. In an undeclared group, every
# a/b pair of labels is checked.
proc ::nicktrim::placement::centroids {report} {
    set types [expr {[dict exists $report groups] ? [dict get $report groups] : {}}]
    set sums [dict create]
    foreach device [dict get $report devices] {
        set group [dict get $device group]
        set label [dict get $device label]
        if {$label eq "dummy"} continue
        if {[dict exists $types $group]} {
            if {[dict get $types $group] ne "centroid"} continue
        } elseif {![regexp {^(.+)[ab]$} $label]} {
            continue
        }
        set key [list $group $label]
        if {![dict exists $sums $key]} {
            dict set sums $key {0.0 0.0 0.0}
        }
        lassign [dict get $sums $key] width moment_x moment_y
        set w [dict get $device w]
        dict set sums $key [list [expr {$width + $w}] \
            [expr {$moment_x + $w * [dict get $device x]}] [expr {$moment_y + $w * [dict get $device y]}]]
    }

    set pairs {}
    set firsts {}
    foreach key [lsort -dictionary [dict keys $sums]] {
        lassign $key group label
        if {[dict exists $types $group]} {
            if {![dict exists $firsts $group]} {
                dict set firsts $group $label
                continue
            }
            lappend pairs [list $group [dict get $firsts $group] $label]
        } elseif {[regexp {^(.+)a$} $label -> stem] && [dict exists $sums [list $group ${stem}b]]} {
            lappend pairs [list $group $label ${stem}b]
        }
    }

    set result {}
    foreach pair $pairs {
        lassign $pair group a b
        lassign [dict get $sums [list $group $a]] width_a moment_xa moment_ya
        lassign [dict get $sums [list $group $b]] width_b moment_xb moment_yb
        lappend result [dict create group $group a $a b $b \
            dx [expr {$moment_xa / $width_a - $moment_xb / $width_b}] \
            dy [expr {$moment_ya / $width_a - $moment_yb / $width_b}]]
    }
    return $result
}

proc ::nicktrim::placement::check_centroids {report {step 0.005}} {
    variable rounding
    if {![::nicktrim::finite $step] || $step <= 0} {
        fail "centroid step '$step' is not a positive number"
    }
    foreach pair [centroids $report] {
        dict with pair {
            if {abs($dx) - $step > $rounding || abs($dy) - $step > $rounding} {
                fail [format "group %s: the centroids of %s and %s are dx %.4g dy %.4g um apart, past the %g um step" \
                    $group $a $b $dx $dy $step]
            }
        }
    }
}

# Every dummy has its four terminals on the rail of its kind
proc ::nicktrim::placement::check_dummies {report} {
    foreach device [dict get $report devices] {
        if {[dict get $device label] ne "dummy"} continue
        set rail [dict get {n vss p vdd} [dict get $device kind]]
        set nets [lmap name {drain gate source bulk} {dict get $device $name}]
        if {[lsort -unique $nets] ne $rail} {
            fail [format "group %s: the %s dummy at (%s, %s) has the nets %s, not all %s" \
                [dict get $device group] [dict get $device kind] [dict get $device x] [dict get $device y] $nets $rail]
        }
    }
}

# A noisy track must not lie directly beside a quiet one in a channel. In
# a guarded cell a quiet track has only supplies beside it, its twin at
# its own height aside.
proc ::nicktrim::placement::check_tracks {report} {
    set channels [dict create]
    foreach track [dict get $report tracks] {
        dict lappend channels [dict get $track channel] $track
    }
    foreach lane [lsort -integer [dict keys $channels]] {
        set sorted [lmap entry [lsort -real -index 0 [lmap track [dict get $channels $lane] {
            list [dict get $track y] $track
        }]] {lindex $entry 1}]
        foreach lower [lrange $sorted 0 end-1] upper [lrange $sorted 1 end] {
            set low [dict get $lower net]
            set high [dict get $upper net]
            if {[dict get $lower y] == [dict get $upper y]} {
                set twins [expr {[dict exists $report twins] ? [dict get $report twins] : {}}]
                if {[dict exists $twins $low] && [dict get $twins $low] eq $high} continue
                fail "channel $lane: tracks $low and $high share the Y [dict get $lower y]"
            }
            set pair [list [dict get $lower class] [dict get $upper class]]
            if {$pair eq {noisy quiet}} {
                fail "channel $lane: noisy track $low lies directly beside quiet track $high"
            }
            if {$pair eq {quiet noisy}} {
                fail "channel $lane: noisy track $high lies directly beside quiet track $low"
            }
        }
        if {![dict exists $report guarded] || ![dict get $report guarded]} continue
        set levels {}
        foreach track $sorted {
            dict lappend levels [dict get $track y] $track
        }
        set heights [dict keys $levels]
        foreach lower [lrange $heights 0 end-1] upper [lrange $heights 1 end] {
            foreach {here there} [list $lower $upper $upper $lower] {
                foreach track [dict get $levels $here] {
                    if {[dict get $track class] ne "quiet"} continue
                    foreach other [dict get $levels $there] {
                        if {[dict get $other class] ne "shield"} {
                            fail "channel $lane: [dict get $other class] track [dict get $other net] lies beside quiet track [dict get $track net] in a guarded cell"
                        }
                    }
                }
            }
        }
    }
}

# In a mirrored cell, one with twin lines, every device has its mirror
# image about x = 0: its twin, or a dummy for a dummy, of the same kind
# and width at the same height, on the twins of its nets
proc ::nicktrim::placement::check_mirror {report {step 0.005}} {
    set twins [expr {[dict exists $report twins] ? [dict get $report twins] : {}}]
    if {[dict size $twins] == 0} return
    set devices [dict get $report devices]
    foreach device $devices {
        set label [dict get $device label]
        set image [expr {[dict exists $twins $label] ? [dict get $twins $label] : $label}]
        set nets [lmap name {drain gate source bulk} {
            set net [dict get $device $name]
            expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}
        }]
        set found 0
        foreach other $devices {
            if {[dict get $other label] eq $image && [dict get $other kind] eq [dict get $device kind]
                    && abs([dict get $other x] + [dict get $device x]) - $step <= 1e-9
                    && abs([dict get $other y] - [dict get $device y]) - $step <= 1e-9
                    && abs([dict get $other w] - [dict get $device w]) < 1e-9
                    && [lmap name {drain gate source bulk} {dict get $other $name}] eq $nets} {
                set found 1
                break
            }
        }
        if {!$found} {
            fail [format "group %s: %s at (%s, %s) has no mirror image %s at (%s, %s) on %s" \
                [dict get $device group] $label [dict get $device x] [dict get $device y] $image \
                [expr {-[dict get $device x]}] [dict get $device y] $nets]
        }
    }
}

# A ring of a strapped supply is tied at two points or more, and on a
# track that takes no stage's current
proc ::nicktrim::placement::check_supplies {report} {
    set currents [expr {[dict exists $report currents] ? [dict get $report currents] : {}}]
    set rings [expr {[dict exists $report rings] ? [dict get $report rings] : {}}]
    foreach ring $rings {
        dict with ring {
            if {$ties < 2} {
                fail "the $net ring at ($x, $y) is tied at $ties point[expr {$ties == 1 ? {} : {s}}], not at 2 or more"
            }
            if {[dict exists $currents [list $channel $track]]} {
                fail "the $net ring at ($x, $y) is tied to track $track of channel $channel, which takes a stage's current"
            }
        }
    }
}

proc ::nicktrim::placement::check {path} {
    set report [read $path]
    check_centroids $report
    check_dummies $report
    check_tracks $report
    check_mirror $report
    check_supplies $report
    return [format "placement: %d devices, %d pairs, %d tracks, no fault" \
        [llength [dict get $report devices]] [llength [centroids $report]] [llength [dict get $report tracks]]]
}
