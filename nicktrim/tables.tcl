# gm/ID tables of the HV devices: sweeps, CSV files and lookups

namespace eval ::nicktrim::tables {
    # the kit whose HV devices the tables hold
    variable kit ihp-sg13g2
    variable devices {sg13_hv_nmos sg13_hv_pmos}

    # channel lengths in um, each device from its own minimum
    variable lengths {
        sg13_hv_nmos {0.45 0.6 0.8 1 1.5 2 4}
        sg13_hv_pmos {0.4 0.6 0.8 1 1.5 2 4}
    }

    # one finger of this width in um stands for every table
    variable width 5

    # biases in V, as magnitudes for the PMOS
    variable vgs_step 0.025
    variable vgs_last 3.3
    variable vds_first 0.2
    variable vds_step 0.4
    variable vds_last 3.0
    variable vsb_values {0 0.5 1}

    variable columns {l_um vsb vds vgs id_w gm_id gm_gds ft cgg_w cdd_w vth}
    variable quantities {id_w gm_id gm_gds ft cgg_w cdd_w vth}

    # tables read so far, by file
    variable loaded
    array set loaded {}
}

proc ::nicktrim::tables::fail {message} {
    return -code error -errorcode {NICKTRIM TABLES} "tables: $message"
}

proc ::nicktrim::tables::check_device {device} {
    variable devices
    if {$device ni $devices} {
        fail "unknown device '$device' (the tables hold [join $devices {, }])"
    }
}

# Grid values as printed, so that 0.1 steps do not drift
proc ::nicktrim::tables::steps {first step last} {
    set count [expr {int(round(($last - $first) / $step))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.4g [expr {$first + $index * $step}]]
    }
    return $values
}

proc ::nicktrim::tables::vgs_values {} {
    variable vgs_step
    variable vgs_last
    return [steps 0 $vgs_step $vgs_last]
}

proc ::nicktrim::tables::vds_values {} {
    variable vds_first
    variable vds_step
    variable vds_last
    return [steps $vds_first $vds_step $vds_last]
}

# Kit model file that sets a device's mismatch
proc ::nicktrim::tables::mismatch_file {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    return [file join $::env(PDK_ROOT) $kit libs.tech ngspice models sg13g2_moshv_mismatch.lib]
}

# A_VT of a device in V um, from the kit's delvto mismatch parameter
proc ::nicktrim::tables::avt {kit device} {
    check_device $device
    set path [mismatch_file $kit]
    if {![file readable $path]} {
        fail "cannot read the kit's mismatch parameters '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set model [string map {sg13_ sg13g2_} $device]
    set pattern "^\\.param\[ \t\]+${model}_delvto_mm\[ \t\]*=\[ \t\]*(\\S+)"
    set values [lmap {line value} [regexp -all -line -inline $pattern $text] {set value}]
    if {[llength $values] == 0} {
        fail "no ${model}_delvto_mm in '$path'"
    }
    if {[llength [lsort -unique $values]] > 1} {
        fail "'$path' gives ${model}_delvto_mm more than once: [join $values {, }]"
    }
    set value [lindex $values 0]
    if {![::nicktrim::finite $value] || $value <= 0} {
        fail "'$path' gives ${model}_delvto_mm as '$value', not a positive number of V um"
    }
    return $value
}

# Sigma of VTH in V for one device of w by l um
proc ::nicktrim::tables::sigma_vth {kit device w l} {
    foreach {name value} [list w $w l $l] {
        if {![::nicktrim::finite $value] || $value <= 0} {
            fail "$name must be a positive number of um, not '$value'"
        }
    }
    return [expr {[avt $kit $device] / sqrt($w * $l)}]
}

# What the header records of the kit
proc ::nicktrim::tables::kit_version {kit} {
    set top [file join $::env(PDK_ROOT) $kit]
    set release unknown
    set log [file join $top CHANGELOG.md]
    if {[file readable $log]} {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^## (.+)$} $line -> release]} break
        }
        close $channel
    }
    package require md5
    set models [file join $top libs.tech ngspice models]
    set sum [md5::md5 -hex -file [file join $models sg13g2_moshv_mod.lib]]
    append sum [md5::md5 -hex -file [file join $models sg13g2_moshv_parm.lib]]
    return "$kit at $top, changelog $release, models md5 [md5::md5 -hex $sum]"
}

# Sweeps

# The deck of one device, length and body bias: a DC sweep of VGS inside VDS
proc ::nicktrim::tables::deck {kit corner device l vsb} {
    variable width
    variable vgs_step
    variable vgs_last
    variable vds_first
    variable vds_step
    variable vds_last
    set instance "n.xm.n$device"
    set names {ids gm gds cgg cgsol cgdol cdd cjd vth}
    set vectors [lmap name $names {format "@%s\[%s\]" $instance $name}]
    # the drain voltage goes along, so that the reader can place each row
    lappend vectors v(d)
    # the PMOS is swept with its source at 0 and negative gate and drain
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set lines [list \
        "* nicktrim tables: $device l $l vsb $vsb at [dict get $corner name]" \
        [::nicktrim::ngspice::header $kit $corner] \
        "vg g 0 0" \
        "vd d 0 0" \
        "vb b 0 [expr {-$sign * $vsb}]" \
        "xm d g 0 b $device w=${width}u l=${l}u ng=1" \
        ".control" \
        "save [join $vectors]" \
        [format "dc vg 0 %s %s vd %s %s %s" [expr {$sign * $vgs_last}] [expr {$sign * $vgs_step}] \
            [expr {$sign * $vds_first}] [expr {$sign * $vds_last}] [expr {$sign * $vds_step}]] \
        "set wr_singlescale" \
        "option numdgt=7" \
        "wrdata sweep.txt [join $vectors]" \
        "echo \"sweep done\"" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# Rows of one finished sweep as CSV lines, VDS outside and VGS inside
proc ::nicktrim::tables::rows {folder l vsb} {
    variable width
    set path [file join $folder sweep.txt]
    if {![file readable $path]} {
        fail "no sweep output in $folder"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set vgs [vgs_values]
    set vds [vds_values]
    set expected [expr {[llength $vgs] * [llength $vds]}]
    if {[llength $lines] != $expected} {
        fail "$path has [llength $lines] rows, not $expected"
    }
    set rows {}
    set index 0
    set pi [expr {acos(-1)}]
    foreach drain $vds {
        foreach gate $vgs {
            set fields [regexp -all -inline {\S+} [lindex $lines $index]]
            incr index
            if {[llength $fields] != 11 || ![string is list $fields]} {
                fail "$path row $index cannot be read"
            }
            foreach field $fields {
                if {![::nicktrim::finite $field]} {
                    fail "$path row $index holds '$field'"
                }
            }
            lassign $fields scale ids gm gds cgg cgsol cgdol cdd cjd vth vd

            # the scale is the gate voltage, signed for the PMOS
            foreach {axis found wanted} [list vgs $scale $gate vds $vd $drain] {
                if {abs(abs($found) - $wanted) > 1e-6} {
                    fail "$path row $index is at $axis [expr {abs($found)}], not $wanted"
                }
            }
            set ids [expr {abs($ids)}]
            set gm [expr {abs($gm)}]
            set gds [expr {abs($gds)}]
            # gate capacitance with both overlaps, drain with overlap and junction
            set gate_cap [expr {abs($cgg) + abs($cgsol) + abs($cgdol)}]
            set drain_cap [expr {abs($cdd) + abs($cgdol) + abs($cjd)}]
            if {$ids <= 0 || $gds <= 0 || $gate_cap <= 0} {
                fail "$path row $index has a zero current, conductance or capacitance"
            }
            lappend rows [join [list $l $vsb $drain $gate \
                [format %.6e [expr {$ids / $width}]] \
                [format %.6e [expr {$gm / $ids}]] \
                [format %.6e [expr {$gm / $gds}]] \
                [format %.6e [expr {$gm / (2 * $pi * $gate_cap)}]] \
                [format %.6e [expr {$gate_cap / $width}]] \
                [format %.6e [expr {$drain_cap / $width}]] \
                [format %.6f [expr {abs($vth)}]]] ,]
        }
    }
    return $rows
}

proc ::nicktrim::tables::header {kit corner device} {
    variable width
    variable lengths
    variable vsb_values
    variable vgs_step
    variable vgs_last
    variable columns
    set avt_mv [expr {1000 * [avt $kit $device]}]
    return [list \
        "# Generated by bin/nicktrim tables. Do not edit." \
        "# device $device" \
        "# corner [dict get $corner name]" \
        "# kit [kit_version $kit]" \
        [format "# process %s, vdd %s V, temp %s C, res %s, cap %s" [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]] \
        "# sweep: one finger of w $width um, l [dict get $lengths $device] um, vgs 0 to $vgs_last V by $vgs_step V, vds [vds_values] V, vsb $vsb_values V (magnitudes for the PMOS)" \
        "# units: id_w A/um, gm_id 1/V, ft Hz, cgg_w and cdd_w F/um, vth V; cgg with both overlaps, cdd with overlap and junction" \
        "# mismatch: A_VT $avt_mv mV um, sigma of VTH = A_VT / sqrt(W L)" \
        [join $columns ,]]
}

# Builds the tables of the named corners into root/CORNER/DEVICE.csv
proc ::nicktrim::tables::build {limits corner_names root workers {progress puts}} {
    variable devices
    variable lengths
    variable vsb_values
    set kit [::nicktrim::limits::kit $limits]
    set corners {}
    foreach name $corner_names {
        lappend corners [::nicktrim::limits::corner $limits $name]
    }

    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        file delete -force [file join $root $name]
        foreach device $devices {
            foreach l [dict get $lengths $device] {
                foreach vsb $vsb_values {
                    set folder [file join $root $name runs "${device}_l${l}_vsb$vsb"]
                    lappend jobs [list $folder [deck $kit $corner $device $l $vsb]]
                    set ::nicktrim::tables::job($folder) [list $name $device $l $vsb]
                }
            }
        }
    }
    set total [llength $jobs]
    set ::nicktrim::tables::finished 0
    ::nicktrim::ngspice::run_all $kit $jobs $workers [list ::nicktrim::tables::swept $total $progress]

    foreach corner $corners {
        set name [dict get $corner name]
        foreach device $devices {
            set lines [header $kit $corner $device]
            foreach l [dict get $lengths $device] {
                foreach vsb $vsb_values {
                    set folder [file join $root $name runs "${device}_l${l}_vsb$vsb"]
                    lappend lines {*}[rows $folder $l $vsb]
                }
            }
            set path [file join $root $name $device.csv]
            set channel [open $path w]
            puts $channel [join $lines \n]
            close $channel
            {*}$progress "tables: wrote $path"
        }
    }
}

proc ::nicktrim::tables::swept {total progress folder output} {
    variable finished
    incr finished
    lassign $::nicktrim::tables::job($folder) corner device l vsb
    {*}$progress "tables: $corner $device l $l um vsb $vsb V swept ($finished of $total)"
}

# Reading

proc ::nicktrim::tables::path {root corner device} {
    return [file join $root $corner $device.csv]
}

# A table as a dict: device, corner, vgs (the common grid), and curves,
# a dict from {l vsb vds} to a dict of quantity lists over vgs
proc ::nicktrim::tables::load {root corner device} {
    variable loaded
    variable columns
    variable quantities
    variable kit
    check_device $device
    set path [path $root $corner $device]
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }
    if {![file isdirectory [file join $root $corner]]} {
        fail "no tables for corner '$corner' in $root (run nicktrim tables --corner $corner)"
    }
    if {![file readable $path]} {
        fail "no table '$path'"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        fail "$path is empty"
    }
    set lines [split $text \n]

    # a header line given twice must say the same both times
    set header {}
    set body {}
    foreach line $lines {
        if {[string match #* $line]} {
            set found {}
            if {[regexp {^# (device|corner) (\S+)$} $line -> key value]
                    || [regexp {^# (kit) (\S+) at } $line -> key value]} {
                set found [list $key $value]
            }
            if {[regexp {^# sweep: .*\ml ([-0-9. ]+) um, .*\mvds ([-0-9. ]+) V, vsb ([-0-9. ]+) V} $line -> ls vdss vsbs]} {
                set found [list sweep [list $ls $vsbs $vdss]]
            }
            if {$found ne ""} {
                lassign $found key value
                if {[dict exists $header $key] && [dict get $header $key] ne $value} {
                    fail "$path gives its $key twice, as '[dict get $header $key]' and '$value'"
                }
                dict set header $key $value
            }
        } else {
            lappend body $line
        }
    }
    if {![dict exists $header sweep]} {
        fail "$path has no sweep line"
    }
    foreach key {kit device corner} wanted [list $kit $device $corner] {
        if {![dict exists $header $key]} {
            fail "$path names no $key"
        }
        if {[dict get $header $key] ne $wanted} {
            fail "$path holds $key [dict get $header $key], not $wanted"
        }
    }
    if {[lindex $body 0] ne [join $columns ,]} {
        fail "$path does not start with the columns [join $columns ,]"
    }

    array set columns_of {}
    set grid {}
    foreach line [lrange $body 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            fail "$path: cannot read row '$line'"
        }
        foreach field $fields {
            if {![::nicktrim::finite $field]} {
                fail "$path: cannot read row '$line'"
            }
        }
        lassign $fields l vsb vds vgs
        set key [list [expr {double($l)}] [expr {double($vsb)}] [expr {double($vds)}]]
        dict lappend grid $key [expr {double($vgs)}]
        foreach quantity $quantities value [lrange $fields 4 end] {
            lappend columns_of([list $key $quantity]) [expr {double($value)}]
        }
    }
    if {[dict size $grid] == 0} {
        fail "$path has no rows"
    }
    set curves {}
    foreach name [array names columns_of] {
        lassign $name key quantity
        dict set curves $key $quantity $columns_of($name)
    }

    # every curve on one gate grid that rises in equal steps, as read_at
    # takes it, and every l, vsb and vds together
    dict for {key values} $grid {
        set step [expr {[llength $values] > 1 ? [lindex $values 1] - [lindex $values 0] : 0}]
        set index 0
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            incr index
            if {$step <= 0 || abs($high - $low - $step) > 1e-6 * $step} {
                fail "$path: the gate voltages of the curve at l, vsb, vds = $key do not rise in equal steps"
            }
        }
        if {$index == 0} {
            fail "$path: the curve at l, vsb, vds = $key has fewer than two gate voltages"
        }
    }
    set vgs [dict get $grid [lindex [dict keys $grid] 0]]
    dict for {key values} $grid {
        if {$values ne $vgs} {
            fail "$path: the curve at l, vsb, vds = $key has its own gate grid"
        }
    }
    set axes {}
    foreach position {0 1 2} {
        lappend axes [lsort -real -unique [lmap key [dict keys $curves] {lindex $key $position}]]
    }
    lassign $axes ls vsbs vdss
    foreach axis {l vsb vds} found $axes swept [dict get $header sweep] {
        set swept [lsort -real -unique [lmap value $swept {expr {double($value)}}]]
        if {$found ne $swept} {
            fail "$path holds $axis $found, but its sweep line gives $swept"
        }
    }
    foreach l $ls {
        foreach vsb $vsbs {
            foreach vds $vdss {
                if {![dict exists $curves [list $l $vsb $vds]]} {
                    fail "$path has no curve at l $l, vsb $vsb, vds $vds"
                }
            }
        }
    }
    set table [dict create device $device corner $corner vgs $vgs l $ls vsb $vsbs vds $vdss curves $curves]
    set loaded($path) $table
    return $table
}

# Lookup

# The two grid points around value and the weight of the upper one.
# A value on a grid point gives that point twice. The grid may be in
# either order.
proc ::nicktrim::tables::neighbours {grid value name} {
    set grid [lsort -real -unique $grid]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    set slack 1e-9
    if {$value < $first - $slack || $value > $last + $slack} {
        fail "$name $value is outside the table ($first to $last)"
    }
    set index 0
    foreach point $grid {
        if {abs($value - $point) <= $slack} {
            return [list $point $point 0.0]
        }
        if {$point > $value} {
            set low [lindex $grid [expr {$index - 1}]]
            return [list $low $point [expr {double($value - $low) / ($point - $low)}]]
        }
        incr index
    }
    fail "$name $value could not be placed on the grid"
}

# Weight of the upper grid point along an axis. ID goes about as 1/L,
# and VTH about as the square root of 2 phi + VSB, so those axes are
# mixed in 1/L and in sqrt(0.8 V + VSB).
proc ::nicktrim::tables::weight {axis low high value} {
    if {$low == $high} {
        return 0.0
    }
    switch -- $axis {
        l {
            return [expr {(1.0 / $value - 1.0 / $low) / (1.0 / $high - 1.0 / $low)}]
        }
        vsb {
            return [expr {(sqrt(0.8 + $value) - sqrt(0.8 + $low)) / (sqrt(0.8 + $high) - sqrt(0.8 + $low))}]
        }
        default {
            return [expr {double($value - $low) / ($high - $low)}]
        }
    }
}

# A list read at a gate voltage on the grid, or "" outside it
proc ::nicktrim::tables::read_at {vgs values gate} {
    set first [lindex $vgs 0]
    set step [expr {[lindex $vgs 1] - $first}]
    set position [expr {double($gate - $first) / $step}]
    set last [expr {[llength $vgs] - 1}]
    if {$position < -1e-9 || $position > $last + 1e-9} {
        return ""
    }
    set low [expr {min($last - 1, max(0, int(floor($position))))}]
    set fraction [expr {$position - $low}]
    return [expr {(1 - $fraction) * [lindex $values $low] + $fraction * [lindex $values [expr {$low + 1}]]}]
}

# Quantity curves over vgs at one l, vds and vsb, mixed from the grid
# curves around it at equal overdrive: the threshold is mixed first, and
# each grid curve is read at the gate voltage that gives its own device
# the same VGS - VTH. Points whose reading falls off a grid curve are
# left out of the list valid.
proc ::nicktrim::tables::curve {table l vds vsb} {
    variable quantities
    set corners {{}}
    foreach axis {l vsb vds} value [list $l $vsb $vds] {
        lassign [neighbours [dict get $table $axis] $value $axis] low high
        set upper [weight $axis $low $high $value]
        set next {}
        foreach corner $corners {
            lappend next [list {*}$corner [list $low [expr {1 - $upper}]]]
            if {$upper > 0} {
                lappend next [list {*}$corner [list $high $upper]]
            }
        }
        set corners $next
    }
    set parts {}
    foreach corner $corners {
        set key {}
        set share 1.0
        foreach pair $corner {
            lappend key [lindex $pair 0]
            set share [expr {$share * [lindex $pair 1]}]
        }
        lappend parts [dict get $table curves $key] $share
    }

    set vgs [dict get $table vgs]
    set result [dict create valid {}]
    foreach quantity $quantities {
        dict set result $quantity {}
    }
    set index 0
    foreach gate $vgs {
        set threshold 0.0
        foreach {part share} $parts {
            set threshold [expr {$threshold + $share * [lindex [dict get $part vth] $index]}]
        }
        set sums [dict create]
        foreach quantity $quantities {
            dict set sums $quantity 0.0
        }
        set valid 1
        foreach {part share} $parts {
            set shifted [expr {$gate + [lindex [dict get $part vth] $index] - $threshold}]
            foreach quantity $quantities {
                set value [read_at $vgs [dict get $part $quantity] $shifted]
                if {$value eq ""} {
                    set valid 0
                    break
                }
                dict set sums $quantity [expr {[dict get $sums $quantity] + $share * $value}]
            }
            if {!$valid} break
        }
        dict lappend result valid $valid
        foreach quantity $quantities {
            dict lappend result $quantity [expr {$valid ? [dict get $sums $quantity] : 0.0}]
        }
        incr index
    }
    return $result
}

# Every quantity at a point between gate grid index low and low + 1
proc ::nicktrim::tables::at {vgs curves low weight} {
    variable quantities
    set high [expr {$weight > 0 ? $low + 1 : $low}]
    set point [dict create vgs [expr {(1 - $weight) * [lindex $vgs $low] + $weight * [lindex $vgs $high]}]]
    foreach quantity $quantities {
        set values [dict get $curves $quantity]
        dict set point $quantity [expr {(1 - $weight) * [lindex $values $low] + $weight * [lindex $values $high]}]
    }
    return $point
}

# The gate grid segment from index from on where values pass value,
# rising for sense 1 and falling for sense -1
proc ::nicktrim::tables::crossing {values value from name sense} {
    set count [llength $values]
    set target [expr {$sense * $value}]
    for {set index $from} {$index < $count - 1} {incr index} {
        set low [expr {$sense * [lindex $values $index]}]
        set high [expr {$sense * [lindex $values [expr {$index + 1}]]}]
        if {$target == $low} {
            return [list $index 0.0]
        }
        if {$target > $low && $target <= $high} {
            return [list $index [expr {double($target - $low) / ($high - $low)}]]
        }
    }
    if {$target == $sense * [lindex $values end]} {
        return [list [expr {$count - 1}] 0.0]
    }
    set part [lrange $values $from end]
    set least [tcl::mathfunc::min {*}$part]
    set most [tcl::mathfunc::max {*}$part]
    if {$value >= $least && $value <= $most} {
        fail [format "%s %s is on no %s part of the table (%.4g to %.4g)" $name $value \
            [expr {$sense > 0 ? "rising" : "falling"}] $least $most]
    }
    fail [format "%s %s is outside the table (%.4g to %.4g)" $name $value $least $most]
}

# Every quantity of a device at l, vds and vsb, where one of vgs, id_w or
# gm_id is given. gm_id is taken on the side of strong inversion, above
# the gate voltage where it peaks.
proc ::nicktrim::tables::lookup {root device corner l vds vsb by value} {
    check_device $device
    foreach {name number} [list l $l vds $vds vsb $vsb $by $value] {
        if {![::nicktrim::finite $number]} {
            fail "$name must be a number, not '$number'"
        }
    }
    set table [load $root $corner $device]
    set curves [curve $table $l $vds $vsb]
    set vgs [dict get $table vgs]

    # the gate range where every grid curve could be read
    set valid [dict get $curves valid]
    set first [lsearch -exact $valid 1]
    set last [lsearch -exact -start $first $valid 0]
    set last [expr {$last < 0 ? [llength $valid] - 1 : $last - 1}]
    if {$first < 0 || $last <= $first} {
        fail "no gate voltage of the table reaches l $l, vds $vds, vsb $vsb"
    }
    set range [lrange $vgs $first $last]
    foreach quantity [dict keys $curves] {
        dict set curves $quantity [lrange [dict get $curves $quantity] $first $last]
    }

    switch -- $by {
        vgs {
            lassign [neighbours $range $value vgs] low high weight
            set index [lsearch -exact -real $range $low]
        }
        id_w {
            lassign [crossing [dict get $curves id_w] $value 0 id_w 1] index weight
        }
        gm_id {
            set values [dict get $curves gm_id]
            set peak [lsearch -exact -real $values [tcl::mathfunc::max {*}$values]]
            lassign [crossing $values $value $peak gm_id -1] index weight
        }
        default {
            fail "a lookup is by vgs, id_w or gm_id, not '$by'"
        }
    }
    set vgs $range
    if {$weight > 0 && $index >= [llength $vgs] - 1} {
        fail "$by $value is outside the table"
    }
    set point [at $vgs $curves $index $weight]
    dict set point device $device
    dict set point corner $corner
    dict set point l $l
    dict set point vds $vds
    dict set point vsb $vsb
    return $point
}
