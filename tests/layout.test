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

# Small floorplans drawn in Magic. planted is Tcl that replaces a piece of
# the library, to show that the check catches the broken rule.

set floorplans {
    oddpair {
        ::layout::row load {{mos p {mt}}}
        ::layout::row pair {{centroid n {ma mb}}}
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

cleanupTests
