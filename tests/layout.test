source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout library.tcl]

set folder [file join $root build tests layout]
file delete -force $folder
file mkdir $folder
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# mean position of each name in an order
proc centres {order} {
    set sums {}
    set index 0
    foreach name $order {
        dict lappend sums $name $index
        incr index
    }
    dict map {name places} $sums {expr {[tcl::mathop::+ {*}$places] / double([llength $places])}}
}

# Planning

test layout-elements-1 {units are arrayed by unit, an odd count by halves, and a single unit as two one-finger halves} -body {
    ::layout::elements {
        m1a {device sg13_hv_pmos l 0.6 wf 8.15 nf 2 units 4}
        m3a {device sg13_hv_nmos l 1.5 wf 1.85 nf 3 units 1}
        m4a {device sg13_hv_nmos l 2.0 wf 4.55 nf 1 units 1}
        mx  {device sg13_hv_nmos l 1.0 wf 2.00 nf 2 units 3}
    }
} -result {{name m1a count 4 fingers 2 width 8.15} {name m3a count 2 fingers 1 width 2.775} {name m4a count 2 fingers 1 width 2.275} {name mx count 6 fingers 2 width 1.0}}

test layout-sequence-1 {two names of two units each make ABBA} -body {
    ::layout::sequence {a 2 b 2}
} -result {a b b a}

test layout-sequence-2 {every name's centre is the array's, for any even counts and in either order of names} -body {
    set results {}
    foreach counts {{a 4 b 4} {a 6 b 6 c 2 d 2} {d 2 c 2 b 6 a 6} {a 2 b 8}} {
        set order [::layout::sequence $counts]
        set middle [expr {([llength $order] - 1) / 2.0}]
        lappend results [lsort -unique [dict values [centres $order]]] [expr {$middle}]
    }
    set results
} -result {3.5 3.5 7.5 7.5 7.5 7.5 4.5 4.5}

test layout-sequence-3 {an odd count fails, and so does a count of zero} -body {
    list [error_of {::layout::sequence {a 3 b 3}}] [error_of {::layout::sequence {a 2 b 0}}]
} -result {{layout: a has 3 units, not an even count of 2 or more} {layout: b has 0 units, not an even count of 2 or more}}

test layout-rail-1 {an NMOS dummy sits on vss and a PMOS dummy on vdd, as do their rings} -body {
    list [::layout::dummy_rail n] [::layout::dummy_rail p] [::layout::rail n] [::layout::rail p]
} -result {vss vdd vss vdd}

# class of each neighbour pair of an order, for the checks below
proc touching {order} {
    set pairs {}
    foreach upper [lrange $order 0 end-1] lower [lrange $order 1 end] {
        lappend pairs [lsort [list [::layout::class_of $upper] [::layout::class_of $lower]]]
    }
    return [expr {{noisy quiet} in $pairs}]
}

test layout-track-1 {a clock and a summing node with no supply in the channel get a shield between, in either order} -setup {
    set ::layout::quiet {sump sumn}
    set ::layout::noisy {rst rstb}
} -body {
    set orders [list [::layout::track_order {rst sump x}] [::layout::track_order {x sump rst}]]
    list {*}$orders [touching [lindex $orders 0]] [touching [lindex $orders 1]]
} -cleanup {
    set ::layout::quiet {}
    set ::layout::noisy {}
} -result {{rst vss x sump} {rst vss x sump} 0 0}

test layout-track-2 {a channel without clocks gets no added shield} -setup {
    set ::layout::quiet {inp inn}
} -body {
    ::layout::track_order {inp tail x1a inn}
} -cleanup {
    set ::layout::quiet {}
} -result {tail x1a inn inp}

test layout-track-3 {within a class the net mostly above the channel takes the higher track, either way round} -body {
    list [::layout::track_order {a b} {a 0.25 b 0.75}] [::layout::track_order {a b} {a 0.75 b 0.25}] \
        [::layout::track_order {a b} {a 0.5 b 0.5}]
} -result {{b a} {a b} {a b}}

test layout-track-4 {the old alphabetical order would put rstb beside sump} -setup {
    set ::layout::quiet {sump}
    set ::layout::noisy {rst rstb}
} -body {
    list [touching [lsort {rst rstb sump vss}]] [touching [::layout::track_order {rst rstb sump vss}]]
} -cleanup {
    set ::layout::quiet {}
    set ::layout::noisy {}
} -result {1 0}

test layout-track-5 {an edge channel puts a supply on its outer side and the quiet nets innermost, on either edge} -setup {
    set ::layout::quiet {sump sumn}
    set ::layout::noisy {rst rstb}
} -body {
    list [::layout::track_order {vdd vss sump sumn outp rst rstb} {} top] [::layout::track_order {vdd vss sump sumn outp rst rstb} {} bottom]
} -cleanup {
    set ::layout::quiet {}
    set ::layout::noisy {}
} -result {{vss rst rstb vdd outp sumn sump} {sump sumn outp vdd rstb rst vss}}

test layout-track-6 {an edge with clocks and one supply gets the other supply too, so a supply stands on each side of the clocks} -setup {
    set ::layout::quiet {inp inn}
    set ::layout::noisy {rst rstb}
} -body {
    list [::layout::track_order {vss inp inn rst rstb} {} top] [touching [::layout::track_order {vss inp inn rst rstb} {} top]]
} -cleanup {
    set ::layout::quiet {}
    set ::layout::noisy {}
} -result {{vss rst rstb vdd inn inp} 0}

test layout-track-7 {an edge without clocks keeps one supply outside and adds none} -setup {
    set ::layout::quiet {inp inn}
} -body {
    ::layout::track_order {vss inp inn outp} {} bottom
} -cleanup {
    set ::layout::quiet {}
} -result {inp inn outp vss}

test layout-cuts-1 {a heavy net takes two cuts a via and any other one} -setup {
    set ::layout::heavy {vdd outp}
} -body {
    list [::layout::cuts_for vdd] [::layout::cuts_for outp] [::layout::cuts_for inp]
} -cleanup {
    set ::layout::heavy {}
} -result {2 2 1}

test layout-elements-2 {a single unit of an even finger count is split into halves of its fingers, and one of wide odd fingers into halves of its width} -body {
    ::layout::elements {
        m7a {device sg13_hv_nmos l 0.6 wf 1.85 nf 10 units 1}
        mc1 {device sg13_hv_pmos l 0.45 wf 3.95 nf 3 units 1}
        m3a {device sg13_hv_nmos l 1.5 wf 1.85 nf 3 units 1}
    }
} -result {{name m7a count 2 fingers 5 width 1.85} {name mc1 count 2 fingers 3 width 1.975} {name m3a count 2 fingers 1 width 2.775}}

test layout-elements-3 {counts share a name's fingers out, or split each finger into one-finger elements of equal width} -body {
    ::layout::elements {
        m6a {device sg13_hv_pmos l 1.0 wf 3.70 nf 20 units 1}
        mb0 {device sg13_hv_nmos l 2.0 wf 4.55 nf 2 units 1}
    } {m6a 4 mb0 4}
} -result {{name m6a count 4 fingers 5 width 3.7} {name mb0 count 4 fingers 1 width 2.275}}

test layout-elements-4 {a count that the fingers do not share out into, one off the 5 nm grid, and a count below 2 fail} -body {
    list [error_of {::layout::elements {m3a {device sg13_hv_nmos l 1.5 wf 1.85 nf 3 units 1}} {m3a 4}}] \
        [error_of {::layout::elements {m4a {device sg13_hv_nmos l 2.0 wf 4.55 nf 1 units 1}} {m4a 4}}] \
        [error_of {::layout::elements {m4a {device sg13_hv_nmos l 2.0 wf 4.55 nf 1 units 1}} {m4a 1}}]
} -result {{layout: the 3 fingers of 1.85 um of m3a do not share out into 4 elements} {layout: the 1 fingers of 4.55 um of m4a do not share out into 4 elements} {layout: m4a cannot be drawn as '1' elements}}

# order of an array with twins, and the twins reset afterwards
proc with_twins {pairs script} {
    set ::layout::twins {}
    foreach {a b} $pairs {
        dict set ::layout::twins $a $b
        dict set ::layout::twins $b $a
    }
    set failed [catch {uplevel 1 $script} result]
    set ::layout::twins {}
    if {$failed} {
        return -code error $result
    }
    return $result
}

# centre of each name across the lines of an array, in element pitches
proc centres_2d {lines} {
    set sums {}
    set line 0
    foreach order $lines {
        set index 0
        foreach name $order {
            dict lappend sums $name [list $index $line]
            incr index
        }
        incr line
    }
    dict map {name places} $sums {
        list [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 0}]] / double([llength $places])}] \
            [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]] / double([llength $places])}]
    }
}

test layout-sequence-4 {twins in one line take blocks of a b b a, so the array is its own mirror image with the twins swapped and every centre is the middle} -body {
    with_twins {a b} {
        set order [::layout::sequence {a 4 b 4 c 2}]
        list $order [expr {[::layout::twins_of [lreverse $order]] eq $order}] [lsort -unique [dict values [centres $order]]]
    }
} -result {{a b b a c c b a a b} 1 4.5}

test layout-sequence-5 {twins of two units each cannot share one line, and a twin without its partner fails} -body {
    with_twins {a b} {
        list [error_of {::layout::sequence {a 2 b 2}}] [error_of {::layout::sequence {a 4 c 4}}] [error_of {::layout::sequence {a 4 b 2}}]
    }
} -result {{layout: a and b have 2 units each, and one line of a mirrored array takes them four at a time; draw them in two lines} {layout: a is arrayed without its twin b} {layout: a has 4 units and its twin b 2}}

test layout-cross-1 {two lines cross-couple any even count of twins: the lower line is the upper with twins swapped, and every name's centre is the array's} -body {
    with_twins {a b c d} {
        set lines [::layout::cross {a 2 b 2 c 2 d 2 e 4}]
        list $lines [expr {[lindex $lines 1] eq [::layout::twins_of [lindex $lines 0]]}] \
            [lsort -unique [dict values [centres_2d $lines]]]
    }
} -result {{{a d e e c b} {b c e e d a}} 1 {{2.5 0.5}}}

test layout-cross-2 {one name of its own with an odd count a line takes the centre of both lines, and a second one fails} -body {
    with_twins {a b} {
        list [::layout::cross {a 2 b 2 m 2}] [error_of {::layout::cross {a 2 b 2 m 2 n 2}}]
    }
} -result {{{a m b} {b m a}} {layout: m and n both have an odd count a line, and only one can take the centre}}

test layout-cross-3 {without twins both lines are the same mirror-symmetric order, the old single line's} -body {
    ::layout::cross {a 4 b 4}
} -result {{a b b a} {a b b a}}

test layout-mirror-1 {a row mirrors when each right-hand group is its left twin reflected, and an axis group mirrors itself} -body {
    with_twins {ra rb csa csb m1a m1b m7a m7b} {
        list [error_of {::layout::check_row strings {{res a {ra}} {centroid p {m1a m1b mc}} {res b {rb}}}}] \
            [error_of {::layout::check_row caps {{cap a {csa}} {mos n {m7a m5 m7b}} {cap b {csb}}}}] \
            [::layout::mirror_group {caprow {csa m7a} {vss vdd} down}]
    }
} -result {{no error} {no error} {caprow {m7b csb} {vdd vss} down}}

test layout-mirror-2 {a side left unswapped, a twin left out and an axis group that is not its own mirror image fail} -body {
    with_twins {ra rb m1a m1b} {
        list [error_of {::layout::check_row strings {{res a {ra}} {res a {rb}}}}] \
            [error_of {::layout::check_row pair {{centroid p {m1a mc}}}}] \
            [error_of {::layout::check_row pair {{res a {ra}}}}]
    }
} -result {{layout: row strings is not a mirror image: 'res a {rb}' should read 'res b rb' to mirror 'res a {ra}'} {layout: row pair has 'centroid p {m1a mc}' on the axis, which is not its own mirror image} {layout: row pair has 'res a {ra}' on the axis, which is not its own mirror image}}

test layout-slots-1 {twins that cross the axis nest between two supplies, and twins on their own sides share a slot} -setup {
    set ::layout::mirrored 1
    set ::layout::net_sides {x1a both x1b both outp both outn both sp left sn right vss both vdd both tail both}
} -body {
    with_twins {x1a x1b outp outn sp sn} {
        ::layout::slots {tail x1a x1b vdd sp sn outp outn vss} {tail 0.75}
    }
} -cleanup {
    set ::layout::mirrored 0
    set ::layout::net_sides {}
} -result {tail vdd x1a outp outn x1b vss {sp sn}}

test layout-guard-1 {a guarded channel moves a supply between the outputs and the summing nodes, on an inner channel and the bottom edge} -setup {
    set ::layout::quiet {sump sumn}
} -body {
    list [::layout::guard_slots {vdd vss {outp outn} {sump sumn}}] [::layout::guard_slots {{sump sumn} {outp outn} vdd vss} bottom]
} -cleanup {
    set ::layout::quiet {}
} -result {{vdd {outp outn} vss {sump sumn}} {{sump sumn} vdd {outp outn} vss}}

test layout-guard-2 {quiet nets of two halves that do not share a height get a supply between them too, the nearest supplies first} -setup {
    set ::layout::quiet {sump sumn}
} -body {
    ::layout::guard_slots {vcm outp vss:taps vss vdd sump sumn}
} -cleanup {
    set ::layout::quiet {}
} -result {vcm outp vss:taps vss sump vdd sumn}

test layout-guard-3 {a missing supply is added, and a channel with none left fails without taking an edge's outer supply} -setup {
    set ::layout::quiet {sump sumn inp}
    set ::layout::noisy {rst}
} -body {
    list [::layout::guard_slots {outp sump}] [::layout::guard_slots {vss rst outp sump} top] \
        [error_of {::layout::guard_slots {vss rst vdd outp sump sumn inp} top}]
} -cleanup {
    set ::layout::quiet {}
    set ::layout::noisy {}
} -result {{outp vss sump} {vss rst outp vdd sump} {layout: a guarded channel of vss rst vdd outp sump sumn inp has too few supplies to keep its quiet tracks apart}}

test layout-guard-4 {a channel without quiet nets is left as it is} -setup {
    set ::layout::noisy {rst rstb}
} -body {
    ::layout::guard_slots {vss rst rstb vdd} top
} -cleanup {
    set ::layout::noisy {}
} -result {vss rst rstb vdd}

test layout-plates-1 {a block of plates mirrors to the other side with its twin and keeps its options} -body {
    with_twins {cfa cfb} {
        list [::layout::mirror_group {plates b {cfb} {rows 2}}] [::layout::twin_group {plates b {cfb}}]
    }
} -result {{plates a cfa {rows 2}} {plates b cfa}}

test layout-plates-2 {a block of two entries, an unknown side or option, rows past the count and pads facing sideways fail} -setup {
    set ::layout::parts {cfa {device cap_cmim w 5 l 5 units 3} cfb {device cap_cmim w 5 l 5 units 3}}
} -body {
    list [error_of {::layout::plan_plates a {cfa cfb}}] [error_of {::layout::plan_plates c {cfa}}] \
        [error_of {::layout::plan_plates a {cfa} {columns 2}}] [error_of {::layout::plan_plates a {cfa} {rows 4}}] \
        [error_of {::layout::plan_plates a {cfa} {rows 0}}] [error_of {::layout::plan_plates a {cfa} {facing left}}]
} -cleanup {
    set ::layout::parts {}
} -result {{layout: a block of plates holds one entry, not 'cfa cfb'} {layout: the side of a block of plates is a or b, not 'c'} {layout: unknown option 'columns' of a block of plates} {layout: cfa has 3 plates, which cannot fill '4' rows} {layout: cfa has 3 plates, which cannot fill '0' rows} {layout: the pads of a block of plates face up or down, not 'left'}}

# Small floorplans drawn in Magic. planted is Tcl that replaces a piece of
# the library, to show that the check catches the broken rule.

set floorplans {
    oddpair {
        ::layout::row load {{mos p {mt}}}
        ::layout::row pair {{centroid n {ma mb}}}
    }
    mirrored {
        set ::layout::heavy {vdd vss outp outn}
        ::layout::mirror {inp inn outp outn}
        ::layout::strap {vdd vss}
        ::layout::pins top {vdd vss inp inn outp outn bias pbias cm}
        ::layout::row pair {{centroid n {ma mb mt} {lines 2 counts {mt 4}}}}
        ::layout::row loads {{res a {ra}} {centroid p {pa pb} {lines 2}} {res b {rb}}}
    }
    switched {
        set ::layout::quiet {sump sumn inp inn}
        set ::layout::noisy {rst rstb}
        set ::layout::heavy {vdd vss outp outn}
        set ::layout::guarded 1
        ::layout::mirror {sump sumn inp inn outp outn}
        ::layout::pins top {vdd vss rst rstb}
        ::layout::pins bottom {vdd vss sump sumn outp outn}
        ::layout::pins left {inn}
        ::layout::pins right {inp}
        ::layout::toward up {rst rstb}
        ::layout::toward down {sump sumn outp outn}
        ::layout::row switches {{plates b {cfb} {rows 2}} {tgate {swnb swpb}} {tgate {swpa swna}} {plates a {cfa} {rows 2}}}
        ::layout::row input {{res b {rinb}} {res a {rina}}}
    }
    clocked {
        set ::layout::quiet {sum}
        set ::layout::noisy {rst rstb}
        ::layout::pins top {vss rst rstb sum}
        ::layout::toward up {rst rstb}
        ::layout::row gates {{tgate {sn sp}}}
        ::layout::row bars {{resarray {ra rb}}}
    }
}

# the placement report's path and Magic's DRC count, or the error
proc drawn {cell name {planted ""}} {
    set output [file join $::folder $name]
    file delete -force $output
    file mkdir $output
    set script [file join $output draw.tcl]
    set channel [open $script w]
    puts $channel [join [list "source [file join $::root layout library.tcl]" $planted \
        "::layout::begin $cell -sizes [file join $::cases layout sizes.tcl] -topology [file join $::cases layout topology] -output $output" \
        [dict get $::floorplans $cell] "::layout::finish" "drc check" "drc catchup" {puts "DRC [drc list count total]"} \
        "quit -noprompt"] \n]
    close $channel
    set log [exec magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null 2>@1]
    if {[regexp {Error parsing "[^"]*": ([^\n]*)} $log -> message]} {
        return [list error $message]
    }
    if {![regexp {DRC (\d+)} $log -> count]} {
        return [list error "no DRC count in the log"]
    }
    return [list [file join $output placement.txt] $count]
}

test layout-draw-1 {the odd-count pair is drawn clean in Magic's DRC, and its centroids, dummies and tracks pass} -body {
    lassign [drawn oddpair oddpair] path count
    list $count [::nicktrim::placement::check $path]
} -result {0 {placement: 15 devices, 1 pairs, 8 tracks, no fault}}

test layout-draw-2 {the same pair in an order that is not mirrored fails its centroid} -body {
    lassign [drawn oddpair unmirrored {
        proc ::layout::sequence {counts} {
            set order {}
            dict for {name count} $counts {
                lappend order {*}[lrepeat $count $name]
            }
            return $order
        }
    }] path
    error_of {::nicktrim::placement::check_centroids [::nicktrim::placement::read $path]}
} -match glob -result {placement: group pair.1: the centroids of ma and mb are dx * dy 0 um apart, past the 0.005 um step}

test layout-draw-3 {an NMOS dummy on vdd fails} -body {
    lassign [drawn oddpair railed {proc ::layout::dummy_rail {kind} { return vdd }}] path
    error_of {::nicktrim::placement::check_dummies [::nicktrim::placement::read $path]}
} -match glob -result {placement: group pair.1: the n dummy at (*) has the nets vdd vdd vdd vdd, not all vss}

test layout-draw-4 {the transmission gate and resistor array are drawn clean, with the clocks sent up to their pins between two supplies} -body {
    lassign [drawn clocked clocked] path count
    set report [::nicktrim::placement::read $path]
    list $count [::nicktrim::placement::check $path] \
        [lmap track [lsort -real -decreasing -index 1 [lmap track [dict get $report tracks] {list [dict get $track net] [dict get $track y]}]] {lindex $track 0}]
} -result {0 {placement: 2 devices, 0 pairs, 11 tracks, no fault} {vss rst rstb vdd sum vdd vss out mid ra_1 sum}}

test layout-draw-5 {quiet tracks ordered straight after the noisy ones put a clock beside the summing node, which fails} -body {
    lassign [drawn clocked unshielded {
        proc ::layout::track_order {nets {shares {}} {edge ""}} {
            set groups [dict create noisy {} quiet {} shield {} plain {}]
            foreach net [lsort -unique $nets] {
                dict lappend groups [::layout::class_of $net] $net
            }
            return [concat {*}[dict values $groups]]
        }
    }] path
    error_of {::nicktrim::placement::check_tracks [::nicktrim::placement::read $path]}
} -match glob -result {placement: channel *: noisy track rstb lies directly beside quiet track sum}

test layout-draw-6 {the transmission gate's rings lie side by side in one row, its NMOS left of its PMOS} -body {
    lassign [drawn clocked gate] path
    set devices [dict get [::nicktrim::placement::read $path] devices]
    lassign [lmap device $devices {dict get $device x}] nmos pmos
    list [lmap device $devices {dict get $device kind}] [expr {$pmos > $nmos}] [lsort -unique [lmap device $devices {dict get $device group}]]
} -result {{n p} 1 gates.1}

test layout-draw-7 {a mirrored cell with strapped supplies is drawn clean, every device has its mirror image, and every ring is tied twice or more off the stage tracks} -body {
    lassign [drawn mirrored mirrored] path count
    set report [::nicktrim::placement::read $path]
    list $count [::nicktrim::placement::check $path] \
        [lsort -unique [lmap ring [dict get $report rings] {expr {[dict get $ring ties] >= 2}}]] \
        [lsort -unique [lmap ring [dict get $report rings] {dict get $ring track}]]
} -result {0 {placement: 20 devices, 3 pairs, 22 tracks, no fault} 1 {vdd:taps vss:taps}}

test layout-draw-8 {right-hand groups and devices drawn without reflection leave terminals without a mirror image, which fails} -body {
    drawn mirrored unreflected {proc ::layout::fx {x} { return $x }}
} -match glob -result {error {layout: the terminal of * has no mirror image}}

test layout-draw-9 {two lines in the same order, twins unswapped, fail their centroid} -body {
    lassign [drawn mirrored uncrossed {
        rename ::layout::cross ::layout::cross_kept
        proc ::layout::cross {counts} {
            set upper [lindex [::layout::cross_kept $counts] 0]
            return [list $upper $upper]
        }
    }] path
    error_of {::nicktrim::placement::check_centroids [::nicktrim::placement::read $path]}
} -match glob -result {placement: group *: the centroids of * are dx * um apart, past the 0.005 um step}

test layout-draw-10 {a strapped ring tied at one end only fails} -body {
    lassign [drawn clocked untied {
        rename ::layout::begin ::layout::begin_kept
        proc ::layout::begin {args} {
            ::layout::begin_kept {*}$args
            ::layout::strap {vdd vss}
        }
        set ::layout::tie_pitch 1e9
        proc ::layout::ring [info args ::layout::ring] [string map {{terminal $index $net m1 [expr {$high - $end}] $high $y} {}} [info body ::layout::ring]]
    }] path count
    list $count [error_of {::nicktrim::placement::check_supplies [::nicktrim::placement::read $path]}]
} -match glob -result {0 {placement: the * ring at (*) is tied at 1 point, not at 2 or more}}

test layout-draw-11 {rings tied onto the supply track that takes a stage's current fail} -body {
    lassign [drawn mirrored loaded {proc ::layout::tap_track {net} { return $net }}] path count
    list $count [error_of {::nicktrim::placement::check_supplies [::nicktrim::placement::read $path]}]
} -match glob -result {0 {placement: the * ring at (*) is tied to track * of channel *, which takes a stage's current}}

test layout-draw-12 {a row whose right-hand group is not the mirror of its left one fails} -body {
    drawn mirrored lopsided {
        rename ::layout::row ::layout::row_kept
        proc ::layout::row {name groups} {
            ::layout::row_kept $name [string map {{res b {rb}} {res a {rb}}} $groups]
        }
    }
} -result {error {layout: row loads is not a mirror image: 'res a {rb}' should read 'res b rb' to mirror 'res a {ra}'}}

# the lowest metal2 of each net within 2 um of x
proc bars_near {report x nets} {
    lmap net $nets {
        set low 1e9
        foreach shape [dict get $report shapes] {
            if {[dict get $shape layer] eq "m2" && [dict get $shape net] eq $net
                    && abs(([dict get $shape x0] + [dict get $shape x1]) / 2.0 - $x) < 2} {
                set low [expr {min($low, [dict get $shape y0])}]
            }
        }
        set low
    }
}

test layout-draw-13 {a guarded, mirrored network is drawn clean: blocks of three plates, every quiet track between supplies, the inputs leaving by mirrored sides} -body {
    lassign [drawn switched switched] path count
    set report [::nicktrim::placement::read $path]
    set sides [lmap pin [dict get $report pins] {
        if {[dict get $pin side] ni {left right}} continue
        list [dict get $pin net] [dict get $pin side] [expr {[dict get $pin x0] + [dict get $pin x1]}] [dict get $pin y]
    }]
    list $count [::nicktrim::placement::check $path] [dict get $report guarded] [lmap side $sides {lrange $side 0 1}] \
        [expr {abs([lindex $sides 0 2] + [lindex $sides 1 2]) < 1e-6 && [lindex $sides 0 3] == [lindex $sides 1 3]}]
} -result {0 {placement: 4 devices, 0 pairs, 16 tracks, no fault} 1 {{inn left} {inp right}} 1}

test layout-draw-14 {a switch's summing node, a quiet drain that leaves below, takes the low bar and its output the high one} -body {
    set report [::nicktrim::placement::read [file join $folder switched placement.txt]]
    set result {}
    foreach device [dict get $report devices] {
        lassign [bars_near $report [dict get $device x] [list [dict get $device drain] [dict get $device source]]] drain source
        lappend result [dict get $device label] [expr {$drain < $source}]
    }
    set result
} -result {swnb 1 swpb 1 swna 1 swpa 1}

test layout-draw-15 {the same network without its guards puts an output beside a summing node, which fails} -body {
    lassign [drawn switched unguarded {proc ::layout::guard_slots {slots {edge ""}} { return $slots }}] path
    error_of {::nicktrim::placement::check_tracks [::nicktrim::placement::read $path]}
} -match glob -result {placement: channel *: * track * lies beside quiet track sum* in a guarded cell}

test layout-draw-16 {both inputs pinned on one side, and an input whose way out crosses another group of its row, are refused} -body {
    list [drawn switched oneside {
        rename ::layout::pins ::layout::pins_kept
        proc ::layout::pins {side nets} {
            ::layout::pins_kept $side [expr {$side eq "left" ? {inn inp} : ($side eq "right" ? {} : $nets)}]
        }
    }] [drawn switched blocked {
        rename ::layout::row ::layout::row_kept
        proc ::layout::row {name groups} {
            if {$name eq "switches"} {
                ::layout::row_kept $name [list [lindex $groups 0] [lindex $groups 3]]
            } else {
                ::layout::row_kept $name [list {tgate {swnb swpb}} {*}$groups {tgate {swpa swna}}]
            }
        }
    }]
} -match glob -result {{error {layout: inn leaves by the left side, so its twin inp must leave by the other}} {error {layout: inn would leave by the left side at y * across a group of row input}}}

cleanupTests
