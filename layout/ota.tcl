source nicktrim/number.tcl
source nicktrim/sizes.tcl
source nicktrim/netlist.tcl

set sizes [::nicktrim::sizes::read design/sizes.tcl]
set parts [dict get $sizes ota]
set topology [::nicktrim::netlist::topology ota]
set wiring [dict get $topology entries]
set ports [dict get $topology ports]

# Floorplan, top row first. Each row holds groups, and the pair is the
# common-centroid input array.
set floorplan {
    out   {{mos p {m6a m5 m6b}}}
    input {{mos p {mc1 mc5}} {pair p {m1a m1b}} {mos p {mb2 mc2}}}
    nmos  {{mos n {m7a m3a m4a mb0 mc3 mc4 mb1 m4b m3b m7b}}}
    res   {{res a {rsa rza}} {res b {rsb rzb}}}
    caps  {{cap a {cca}} {cap a {csa}} {cap b {csb}} {cap b {ccb}}}
}

# Spacings in um
set device_gap 1.0
set unit_gap 0.8
set group_gap 2.0
set ring_side 0.8
set ring_top 1.0
set ring_width 0.36
set well_margin 0.62
set bar_pitch 1.6
set bar_reach 2.5
set plate_gap 1.2
set track_pitch 0.7
set channel_margin 0.6
set clearance 0.3
set step 0.05

units microns
snap internal

# Painting

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

array set shapes {m2 {} m3 {} m4 {}}
set cuts {}

proc wire {layer net x0 y0 x1 y1} {
    paint_box $layer $x0 $y0 $x1 $y1
    if {[info exists ::shapes($layer)]} {
        lappend ::shapes($layer) [list $net $x0 $y0 $x1 $y1]
    }
}

# Cuts go in last, so that no later metal lands on a via.
proc cut {layer x y} {
    lappend ::cuts [list $layer $x $y]
}

# A shape of the same net may only share a column, one inside the other,
# because a near miss leaves a notch or two vias too close together.
proc clear {layer net x0 y0 x1 y1} {
    set margin $::clearance
    foreach shape $::shapes($layer) {
        lassign $shape other a b c d
        if {$other eq $net && (($a <= $x0 && $c >= $x1) || ($x0 <= $a && $x1 >= $c))} continue
        if {$x0 < $c + $margin && $x1 > $a - $margin && $y0 < $d + $margin && $y1 > $b - $margin} {
            return 0
        }
    }
    return 1
}

# Kit cells

array set made {}

proc make {device args} {
    set name [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
    if {![info exists ::made($name)]} {
        load $name
        select top cell
        set ::made($name) [box values]
    }
    return $name
}

proc bounds {cell} {
    return $::made($cell)
}

proc mos_cell {entry} {
    return [make [dict get $entry device] w [dict get $entry wf] l [dict get $entry l] \
        nf [dict get $entry nf] guard 0 topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1]
}

# Diffusion of a MOS cell in its own coordinates. The kit draws the p
# cells inside their n-well and the n cells up to the gate contact.
proc mos_frame {cell kind entry} {
    lassign [bounds $cell] x0 y0 x1 y1
    if {$kind eq "p"} {
        set x0 [expr {$x0 + $::well_margin}]
        set x1 [expr {$x1 - $::well_margin}]
        set top [expr {$y1 - $::well_margin}]
    } else {
        set top [expr {$y1 - 0.37}]
    }
    set nf [dict get $entry nf]
    return [dict create x0 $x0 x1 $x1 top $top bottom [expr {$top - [dict get $entry wf]}] \
        nf $nf pitch [expr {($x1 - $x0 - 0.3) / $nf}]]
}

# Group plans, in local coordinates

proc plan_mos {kind devices} {
    set x 0
    set top 0
    set items {}
    set nets {}
    foreach device $devices {
        lassign $device label cell entry nodes
        set frame [mos_frame $cell $kind $entry]
        set ox [expr {$x - [dict get $frame x0]}]
        set oy [expr {-[dict get $frame bottom]}]
        lappend items [list mos $label $cell $ox $oy $frame $nodes]
        set width [expr {[dict get $frame x1] - [dict get $frame x0]}]
        set top [expr {max($top, [dict get $frame top] - [dict get $frame bottom])}]
        set x [expr {$x + $width + [lindex $device 4]}]
        lappend nets {*}[lrange $nodes 0 2]
    }
    set x [expr {$x - [lindex $devices end 4]}]
    set inner [list [expr {-$::ring_side}] [expr {-$::ring_side}] \
        [expr {$x + $::ring_side}] [expr {$top + $::ring_top}]]
    set outer [grow $inner $::ring_width]
    set ring [expr {$kind eq "p" ? "n" : "p"}]
    set net [expr {$kind eq "p" ? "vdd" : "vss"}]
    set outline [expr {$kind eq "p" ? [grow $outer $::well_margin] : $outer}]
    lappend nets $net
    return [dict create items $items ring [list $ring $net $outer] outline $outline \
        well [expr {$kind eq "p"}] nets [lsort -unique $nets]]
}

proc grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc mos_devices {names} {
    set devices {}
    foreach name $names {
        set entry [dict get $::parts $name]
        set cell [mos_cell $entry]
        set nodes [dict get $::wiring $name]
        set units [dict get $entry units]
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend devices [list $name $cell $entry $nodes $::unit_gap]
        }
        lset devices end 4 $::device_gap
    }
    return $devices
}

# Input pair: A B B A repeated, a dummy at each end with every node on vdd
proc pair_devices {names} {
    lassign $names first second
    set entry [dict get $::parts $first]
    set cell [mos_cell $entry]
    set units [dict get $entry units]
    set order {}
    for {set index 0} {$index < 2 * $units} {incr index} {
        lappend order [lindex {0 1 1 0} [expr {$index % 4}]]
    }
    set dummy [list dummy $cell $entry {vdd vdd vdd vdd} $::unit_gap]
    set devices [list $dummy]
    foreach side $order {
        set name [lindex $names $side]
        lappend devices [list $name $cell $entry [dict get $::wiring $name] $::unit_gap]
    }
    lappend devices $dummy
    return $devices
}

# Resistor bars lie along x, stacked downwards, joined end to end.
proc plan_res {side names} {
    set bars {}
    set length 0
    foreach name $names {
        set entry [dict get $::parts $name]
        set cell [make rppd w [dict get $entry w] l [dict get $entry l] guard 0 bar 0 vias 0]
        set half [lindex [bounds $cell] 3]
        set length [expr {max($length, 2 * $half)}]
        lappend bars [list $name $cell $half [dict get $entry units] [dict get $::wiring $name]]
    }
    set items {}
    set nets {}
    set y 0
    foreach bar $bars {
        lassign $bar name cell half units nodes
        set x [expr {$side eq "a" ? $half : $length - $half}]
        lappend items [list res $name $cell $x $y $half $units $nodes]
        set y [expr {$y - $units * $::bar_pitch}]
        lappend nets {*}[lrange $nodes 0 1]
    }
    set bottom [expr {$y + $::bar_pitch - 0.45}]
    set content [list [expr {-$::bar_reach - 0.3}] $bottom [expr {$length + $::bar_reach + 0.3}] 0.45]
    set outer [grow [grow $content $::ring_side] $::ring_width]
    lappend nets vss
    return [dict create items $items ring [list plv vss $outer] outline $outer well 0 \
        nets [lsort -unique $nets]]
}

proc plan_cap {side names} {
    set name [lindex $names 0]
    set entry [dict get $::parts $name]
    set cell [make cap_cmim w [dict get $entry w] l [dict get $entry l]]
    lassign [bounds $cell] x0 y0 x1 y1
    set half_x [expr {($x1 - $x0) / 2.0}]
    set half_y [expr {($y1 - $y0) / 2.0}]
    set units [dict get $entry units]
    set width [expr {$units * 2 * $half_x + ($units - 1) * $::plate_gap}]
    set items [list [list cap $name $cell $half_x $half_y $units $side [dict get $::wiring $name]]]
    return [dict create items $items ring {} outline [list 0 0 $width [expr {2 * $half_y + 2.92}]] \
        well 0 nets [dict get $::wiring $name]]
}

proc plan_group {group} {
    lassign $group type side names
    switch -- $type {
        mos  { return [plan_mos $side [mos_devices $names]] }
        pair { return [plan_mos $side [pair_devices $names]] }
        res  { return [plan_res $side $names] }
        cap  { return [plan_cap $side $names] }
    }
}

# Plans and nets of every row

cellname create ota
load ota

set rows {}
set row_index 0
foreach {row groups} $floorplan {
    set plans {}
    foreach group $groups {
        lappend plans [plan_group $group]
    }
    dict set rows $row plans $plans
    dict set rows $row index $row_index
    foreach plan $plans {
        foreach net [dict get $plan nets] {
            dict lappend net_rows $net $row_index
        }
    }
    incr row_index
}
set row_count $row_index
load ota

# Channel k lies under row k. A row sends a net up if the net is found
# only above it, otherwise down, and the last row sends all up.
proc channel_for {row net} {
    set index [dict get $::rows $row index]
    if {$index == 0} { return 0 }
    if {$index == $::row_count - 1} { return [expr {$index - 1}] }
    set above 0
    set below 0
    foreach other [dict get $::net_rows $net] {
        if {$other < $index} { set above 1 }
        if {$other > $index} { set below 1 }
    }
    if {$above && !$below} { return [expr {$index - 1}] }
    return $index
}

set channel_nets {}
dict for {row info} $rows {
    foreach plan [dict get $info plans] {
        foreach net [dict get $plan nets] {
            dict lappend channel_nets [channel_for $row $net] $net
        }
    }
}
for {set channel 0} {$channel < $row_count - 1} {incr channel} {
    dict set channel_nets $channel [lsort -unique [dict get $channel_nets $channel]]
}

# Rows side by side across x, the middle group centred on x = 0

proc place_row {plans} {
    set widths {}
    foreach plan $plans {
        lassign [dict get $plan outline] x0 y0 x1 y1
        lappend widths [expr {$x1 - $x0}]
    }
    set middle [expr {[llength $plans] / 2}]
    if {[llength $plans] % 2 == 0} {
        set x [expr {-$::group_gap / 2.0}]
        for {set index [expr {$middle - 1}]} {$index >= 0} {incr index -1} {
            set x [expr {$x - [lindex $widths $index]}]
            set left($index) $x
            set x [expr {$x - $::group_gap}]
        }
        set x [expr {$::group_gap / 2.0}]
        for {set index $middle} {$index < [llength $plans]} {incr index} {
            set left($index) $x
            set x [expr {$x + [lindex $widths $index] + $::group_gap}]
        }
    } else {
        set x [expr {-[lindex $widths $middle] / 2.0}]
        for {set index $middle} {$index >= 0} {incr index -1} {
            if {$index < $middle} { set x [expr {$x - $::group_gap - [lindex $widths $index]}] }
            set left($index) $x
        }
        set x [expr {[lindex $widths $middle] / 2.0}]
        for {set index [expr {$middle + 1}]} {$index < [llength $plans]} {incr index} {
            set left($index) [expr {$x + $::group_gap}]
            set x [expr {$left($index) + [lindex $widths $index]}]
        }
    }
    set shifts {}
    set bottom 1e9
    set top -1e9
    foreach plan $plans index [lsort -integer [array names left]] {
        lassign [dict get $plan outline] x0 y0 x1 y1
        lappend shifts [list [expr {$left($index) - $x0}] [expr {-$y0}]]
        set top [expr {max($top, $y1 - $y0)}]
    }
    return [list $shifts $top]
}

# Rows and channels upwards from y = 0

set y 0
set row_names [dict keys $rows]
for {set index [expr {$row_count - 1}]} {$index >= 0} {incr index -1} {
    set row [lindex $row_names $index]
    lassign [place_row [dict get $rows $row plans]] shifts height
    dict set rows $row shifts $shifts
    dict set rows $row y $y
    set y [expr {$y + $height}]
    if {$index > 0} {
        set channel [expr {$index - 1}]
        set nets [dict get $channel_nets $channel]
        set y [expr {$y + $channel_margin}]
        foreach net $nets {
            dict set tracks $channel $net [expr {$y + 0.15}]
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y - $track_pitch + 0.3 + $channel_margin}]
    }
}

# Drawing

set terminals {}

proc terminal {row net layer x0 x1 y} {
    lappend ::terminals [list $row $net $layer $x0 $x1 $y]
}

proc ring {row kind net x0 y0 x1 y1} {
    switch -- $kind {
        p   { set diffusion hvpsd; set contact hvpsc }
        n   { set diffusion hvnsd; set contact hvnsc }
        plv { set diffusion psd; set contact psc }
    }
    set t $::ring_width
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
    set index [dict get $::rows $row index]
    set middle [expr {$t / 2.0}]
    if {[channel_for $row $net] < $index} {
        terminal $row $net m1 [expr {$x0 + 0.6}] [expr {$x1 - 0.6}] [expr {$y1 - $middle}]
    } else {
        terminal $row $net m1 [expr {$x0 + 0.6}] [expr {$x1 - 0.6}] [expr {$y0 + $middle}]
    }
}

# Source and drain strips are joined by a metal2 bar each, sources low
# and drains high across the diffusion.
proc draw_mos {row item dx dy} {
    lassign $item type label cell ox oy frame nodes
    lassign $nodes drain gate source
    set x [expr {$dx + $ox}]
    set y [expr {$dy + $oy}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    set left [expr {$x + [dict get $frame x0]}]
    set top [expr {$y + [dict get $frame top]}]
    set bottom [expr {$y + [dict get $frame bottom]}]
    set nf [dict get $frame nf]
    set pitch [dict get $frame pitch]
    set low [expr {$bottom + 0.07}]
    set high [expr {$top - 0.07}]
    foreach {net level} [list $source $low $drain [expr {$high - 0.38}]] parity {0 1} {
        set centers {}
        for {set finger $parity} {$finger <= $nf} {incr finger 2} {
            lappend centers [expr {$left + 0.15 + $finger * $pitch}]
        }
        set x0 [expr {[lindex $centers 0] - 0.2}]
        set x1 [expr {[lindex $centers end] + 0.2}]
        set middle [expr {$level + 0.19}]
        wire m2 $net $x0 $level $x1 [expr {$level + 0.38}]
        foreach center $centers {
            cut via1 $center $middle
        }
        terminal $row $net m2 [expr {$x0 + 0.2}] [expr {$x1 - 0.2}] $middle
    }
    set first [expr {$left + 0.15}]
    set last [expr {$left + 0.15 + $nf * $pitch}]
    terminal $row $gate m1 $first $last [expr {$top + 0.35}]
}

proc draw_res {row item dx dy} {
    lassign $item type label cell cx cy half units nodes
    lassign $nodes first last
    set reach $::bar_reach
    set ends {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$dx + $cx}]
        set y [expr {$dy + $cy - $unit * $::bar_pitch}]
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
    paint_box m1 [expr {$left - $reach}] [expr {$y - 0.21}] [expr {$left + 0.13}] [expr {$y + 0.21}]
    terminal $row $first m1 [expr {$left - $reach + 0.2}] [expr {$left - 0.4}] $y
    lassign [lindex $ends end] left right y
    if {$units % 2 == 0} {
        paint_box m1 [expr {$left - $reach}] [expr {$y - 0.21}] [expr {$left + 0.13}] [expr {$y + 0.21}]
        terminal $row $last m1 [expr {$left - $reach + 0.2}] [expr {$left - 0.4}] $y
    } else {
        paint_box m1 [expr {$right - 0.13}] [expr {$y - 0.21}] [expr {$right + $reach}] [expr {$y + 0.21}]
        terminal $row $last m1 [expr {$right + 0.4}] [expr {$right + $reach - 0.2}] $y
    }
}

# Unit plates in a row share one metal5 bottom plate. Their TopMetal1
# tops join in a bar above, which steps down to metal4 on one side; the
# bottom plate rises to metal4 on the other side.
proc draw_cap {row item dx dy} {
    lassign $item type label cell half_x half_y units side nodes
    lassign $nodes top bottom
    set pitch [expr {2 * $half_x + $::plate_gap}]
    set edge [expr {$dy + 2 * $half_y}]
    set pad [expr {$edge + 2.1}]
    set sign [expr {$side eq "a" ? 1 : -1}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$dx + $half_x + $unit * $pitch}]
        set y [expr {$dy + $half_y}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell child 0 0 parent [um $x] [um $y]
        set tab [expr {$x - $sign * ($half_x - 0.8 - 0.82)}]
        lappend tabs $tab
        paint_box m6 [expr {$tab - 0.82}] [expr {$edge - 1.0}] [expr {$tab + 0.82}] [expr {$pad + 0.82}]
        if {$unit > 0} {
            paint_box m5 [expr {$x - $half_x - $::plate_gap}] [expr {$dy}] [expr {$x - $half_x}] [expr {$edge}]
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
    lappend ::cuts [list via5 $tab $pad] [list via4 $tab $pad]
    terminal $row $top m4 $tab $tab $pad

    set x [expr {$dx + $half_x}]
    set foot [expr {$x + $sign * ($half_x - 1.1)}]
    set rise [expr {$edge + 0.6}]
    paint_box m5 [expr {$foot - 0.5}] [expr {$edge - 0.5}] [expr {$foot + 0.5}] [expr {$rise + 0.4}]
    wire m4 $bottom [expr {$foot - 0.3}] [expr {$rise - 0.3}] [expr {$foot + 0.3}] [expr {$rise + 0.3}]
    cut via4 $foot $rise
    terminal $row $bottom m4 $foot $foot $rise
}

dict for {row info} $rows {
    set row_y [dict get $info y]
    set wells {}
    foreach plan [dict get $info plans] shift [dict get $info shifts] {
        lassign $shift dx dy
        set dy [expr {$dy + $row_y}]
        foreach item [dict get $plan items] {
            draw_[lindex $item 0] $row $item $dx $dy
        }
        if {[dict get $plan ring] ne {}} {
            lassign [dict get $plan ring] kind net outer
            lassign $outer x0 y0 x1 y1
            ring $row $kind $net [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
        }
        if {[dict get $plan well]} {
            lassign [dict get $plan outline] x0 y0 x1 y1
            lappend wells [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    # one n-well across the row
    if {$wells ne {}} {
        set x0 [tcl::mathfunc::min {*}[lmap well $wells {lindex $well 0}]]
        set y0 [tcl::mathfunc::min {*}[lmap well $wells {lindex $well 1}]]
        set x1 [tcl::mathfunc::max {*}[lmap well $wells {lindex $well 2}]]
        set y1 [tcl::mathfunc::max {*}[lmap well $wells {lindex $well 3}]]
        paint_box nwell $x0 $y0 $x1 $y1
    }
}

# Stubs from every terminal down or up to its net's track, on metal4

set reach {}

proc candidates {low high prefer} {
    set list {}
    set count [expr {int(floor(($high - $low) / $::step + 1e-6))}]
    for {set index 0} {$index <= $count} {incr index} {
        set x [grid [expr {$low + $index * $::step}]]
        lappend list [list [expr {abs($x - $prefer)}] $x]
    }
    return [lmap pair [lsort -real -index 0 $list] {lindex $pair 1}]
}

proc stack_fits {net layer x y} {
    if {$layer eq "m1" && ![clear m2 $net [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]]} {
        return 0
    }
    if {$layer ne "m4" && ![clear m3 $net [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]]} {
        return 0
    }
    return 1
}

proc stack {net layer x y} {
    if {$layer eq "m1"} {
        paint_box m1 [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]
        wire m2 $net [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]
        cut via1 $x $y
    }
    if {$layer ne "m4"} {
        wire m3 $net [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]
        cut via2 $x $y
        cut via3 $x $y
    }
}

proc stub_box {x y0 y1} {
    return [list [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.2}]]
}

# narrow terminals first
set order [lsort -real -index 0 [lmap terminal $terminals {
    list [expr {[lindex $terminal 4] - [lindex $terminal 3]}] $terminal
}]]
foreach pair $order {
    lassign [lindex $pair 1] row net layer low high y
    set channel [channel_for $row $net]
    set track [dict get $tracks $channel $net]
    set placed 0
    foreach x [candidates $low $high [expr {($low + $high) / 2.0}]] {
        if {![stack_fits $net $layer $x $y]} continue
        if {![clear m4 $net {*}[stub_box $x $y $track]]} continue
        stack $net $layer $x $y
        wire m4 $net {*}[stub_box $x $y $track]
        cut via3 $x $track
        dict lappend reach [list $channel $net] $x
        set placed 1
        break
    }
    if {!$placed} {
        error "no room for a stub of $net in row $row at y $y"
    }
}

# Risers join a net's tracks in neighbouring channels

lassign [box values] dummy
select top cell
lassign [box values] cell_x0 cell_y0 cell_x1 cell_y1
set net_channels {}
dict for {channel nets} $channel_nets {
    foreach net $nets {
        dict lappend net_channels $net $channel
    }
}
dict for {net channels} $net_channels {
    set channels [lsort -integer $channels]
    set xs {}
    foreach channel $channels {
        lappend xs {*}[dict get $reach [list $channel $net]]
    }
    set prefer [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    foreach upper [lrange $channels 0 end-1] lower [lrange $channels 1 end] {
        set y0 [dict get $tracks $upper $net]
        set y1 [dict get $tracks $lower $net]
        set placed 0
        foreach x [candidates [expr {$cell_x0 + 0.5}] [expr {$cell_x1 - 0.5}] $prefer] {
            if {![clear m4 $net {*}[stub_box $x $y0 $y1]]} continue
            wire m4 $net {*}[stub_box $x $y0 $y1]
            cut via3 $x $y0
            cut via3 $x $y1
            dict lappend reach [list $upper $net] $x
            dict lappend reach [list $lower $net] $x
            set placed 1
            break
        }
        if {!$placed} {
            error "no room for a riser of $net"
        }
    }
}

# Tracks on metal3, at least 1 um long

dict for {channel nets} $tracks {
    dict for {net y} $nets {
        set xs [dict get $reach [list $channel $net]]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$x1 - $x0 < 1.0} {
            set x1 [expr {$x0 + 1.0}]
        }
        wire m3 $net $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        if {![info exists label_at($net)]} {
            set label_at($net) [list [expr {($x0 + $x1) / 2.0}] $y]
        }
    }
}

foreach cut $cuts {
    lassign $cut layer x y
    set half [expr {$layer eq "via5" ? 0.31 : 0.1}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Ports on their tracks

set index 1
foreach net $ports {
    lassign $label_at($net) x y
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal3
    select area label
    port make $index
    incr index
}

select top cell
puts "ota size [box values]"
cd build/layout/ota
writeall force
gds write ota.gds
quit -noprompt
