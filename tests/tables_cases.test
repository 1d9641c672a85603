source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build tables]
set folder [file join $root build tests tables_cases]
set limits [file join $root signoff subpath.limits.toml]
set hand [file join $cases tables]
file mkdir $folder

# width of the table's one finger in um
set width 5

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# "ok", or how far a figure is from its reference
proc within {percent value reference} {
    set off [expr {100.0 * ($value - $reference) / $reference}]
    if {abs($off) <= $percent} { return ok }
    return [format "off by %.2f %%" $off]
}

# Second simulation

# One ngspice run of the table's finger at one bias: the operating point
# as the sweep reads it, and the drain admittance at 100 kHz with the
# gate, source and bulk held. Runs are kept by name for the later cases.
proc measured {name device l vds vsb vgs} {
    variable runs
    if {[info exists runs($name)]} { return $runs($name) }
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set instance "@n.xm.n$device"
    set quantities {ids gm gds cgg cgsol cgdol cdd cjd vth}
    set names [lmap quantity $quantities {format "%s\[%s\]" $instance $quantity}]
    set frequency 1e5
    set deck [join [list \
        "* tables_cases $name: $device l $l vds $vds vsb $vsb vgs $vgs" \
        [::nicktrim::ngspice::header ihp-sg13g2 [::nicktrim::limits::corner $::limits tt]] \
        "vg g 0 [expr {$sign * $vgs}]" \
        "vd d 0 dc [expr {$sign * $vds}] ac 1" \
        "vb b 0 [expr {-$sign * $vsb}]" \
        "xm d g 0 b $device w=${::width}u l=${l}u ng=1" \
        ".control" \
        "op" \
        {*}[lmap name $names {format "print %s" $name}] \
        "ac lin 1 $frequency $frequency" \
        "print imag(i(vd))" \
        ".endc" \
        ".end"] \n]
    set output [::nicktrim::ngspice::run ihp-sg13g2 [file join $::folder $name] $deck]
    set values [::nicktrim::ngspice::values $output [list {*}$names imag(i(vd))]]
    set result {}
    foreach quantity $quantities name $names {
        dict set result $quantity [expr {abs([dict get $values $name])}]
    }
    dict set result drain_ac [expr {abs([dict get $values imag(i(vd))]) / (2 * acos(-1) * $frequency)}]
    set runs($name) $result
    return $result
}

proc looked_up {device l vds vsb vgs} {
    return [::nicktrim::tables::lookup $::tables $device tt $l $vds $vsb vgs $vgs]
}

# every axis between grid points: l, vds, vsb and vgs
set off_grid {
    sg13_hv_nmos {0.7 1.2 0.25 1.2125}
    sg13_hv_pmos {1.2 1.6 0.25 1.1125}
}

foreach {device bias} $off_grid {
    set kind [lindex [split $device _] end]

    # The gain is the quantity that the lookup follows least closely
    # between VDS and L curves (within 4 % here), so 10 % is allowed. A
    # factor of 2, or gm/ID (ten times smaller here) in its place, fails.
    test tables-cases-gain-$kind "$kind gm/gds off the grid is within 10 % of its operating point" -body {
        set op [measured off_grid_$kind $device {*}$bias]
        set point [looked_up $device {*}$bias]
        within 10 [dict get $point gm_gds] [expr {[dict get $op gm] / [dict get $op gds]}]
    } -result ok

    # The sweep's own sum, so only the interpolation separates the two.
    # Leaving out the overlap or the junction, or taking the source
    # junction for the drain's, moves it by more than 8 % at these biases.
    test tables-cases-cdd-$kind "$kind cdd off the grid is within 2 % of cdd + cgdol + cjd at its operating point" -body {
        set op [measured off_grid_$kind $device {*}$bias]
        set point [looked_up $device {*}$bias]
        set drain [expr {([dict get $op cdd] + [dict get $op cgdol] + [dict get $op cjd]) / $width}]
        list [within 2 [dict get $point cdd_w] $drain] [expr {[dict get $point cgg_w] > 2 * [dict get $point cdd_w]}]
    } -result {ok 1}

    # The admittance holds all of the model's drain charge, which for the
    # NMOS here comes out about 3 % above the sum of the three printed
    # capacitances, so 5 % is allowed.
    test tables-cases-cdd-ac-$kind "$kind cdd off the grid is within 5 % of its drain admittance" -body {
        set op [measured off_grid_$kind $device {*}$bias]
        set point [looked_up $device {*}$bias]
        within 5 [dict get $point cdd_w] [expr {[dict get $op drain_ac] / $width}]
    } -result ok

    # The lookup mixes the threshold in 1/L and sqrt(0.8 V + VSB) and
    # comes within about 1 mV here. A factor of 2, or the other device's
    # threshold at the same bias, is more than 50 mV away.
    test tables-cases-vth-$kind "$kind vth off the grid is within 3 mV of its operating point" -body {
        set op [measured off_grid_$kind $device {*}$bias]
        set point [looked_up $device {*}$bias]
        expr {abs([dict get $point vth] - [dict get $op vth]) <= 3e-3 ? "ok" : "off by [dict get $point vth] - [dict get $op vth] V"}
    } -result ok
}

# Mixed curves

# l 0.65 um lies 0.31 of the way from 0.6 to 0.8 um in 1/L, vsb 0.1 V lies
# 0.22 of the way from 0 to 0.5 V in sqrt(0.8 V + VSB), vds 1.1 V lies a
# quarter of the way from 1.0 to 1.4 V
set mixed {0.65 1.1 0.1 1.0125}

# the same weights given to the other neighbour
set mirror_l [expr {1.0 / (1 / 0.6 + (1 - (1 / 0.65 - 1 / 0.6) / (1 / 0.8 - 1 / 0.6)) * (1 / 0.8 - 1 / 0.6))}]
set root_low [expr {sqrt(0.8)}]
set root_high [expr {sqrt(1.3)}]
set mirror_vsb [expr {($root_low + (1 - (sqrt(0.9) - $root_low) / ($root_high - $root_low)) * ($root_high - $root_low)) ** 2 - 0.8}]

proc id_gm {point} {
    set id [expr {[dict get $point id_w] * $::width}]
    return [list $id [expr {[dict get $point gm_id] * $id}]]
}

foreach device {sg13_hv_nmos sg13_hv_pmos} {
    set kind [lindex [split $device _] end]

    test tables-cases-mixed-$kind "$kind between two lengths, two body biases and two VDS is within 2 % of its operating point" -body {
        set op [measured mixed_$kind $device {*}$mixed]
        lassign [id_gm [looked_up $device {*}$mixed]] id gm
        list [within 2 $id [dict get $op ids]] [within 2 $gm [dict get $op gm]]
    } -result {ok ok}

    # A lookup that gave the weight to the wrong neighbour in L or in VSB
    # would return what these lookups at the mirrored length and body bias
    # return, so the case above fails it
    test tables-cases-mirror-l-$kind "$kind with the L weight given to the other length is more than 2 % off in ID" -body {
        set op [measured mixed_$kind $device {*}$mixed]
        lassign $mixed l vds vsb vgs
        lassign [id_gm [looked_up $device $mirror_l $vds $vsb $vgs]] id
        string match "off by*" [within 2 $id [dict get $op ids]]
    } -result 1

    test tables-cases-mirror-vsb-$kind "$kind with the VSB weight given to the other body bias is more than 2 % off in ID" -body {
        set op [measured mixed_$kind $device {*}$mixed]
        lassign $mixed l vds vsb vgs
        lassign [id_gm [looked_up $device $l $vds $mirror_vsb $vgs]] id
        string match "off by*" [within 2 $id [dict get $op ids]]
    } -result 1
}

# Off the saturated strong-inversion biases the lookup follows the model
# less closely. These two cases hold it to the same bounds at a low VDS
# and between the two longest lengths. The low-VDS one is a listed miss.
test tables-cases-reach-low-vds "nmos gm/gds at VDS 0.3 V is within 10 % of its operating point" -body {
    set bias {0.7 0.3 0.25 1.2125}
    set op [measured low_vds sg13_hv_nmos {*}$bias]
    within 10 [dict get [looked_up sg13_hv_nmos {*}$bias] gm_gds] [expr {[dict get $op gm] / [dict get $op gds]}]
} -result ok

test tables-cases-reach-long "nmos ID at L 3 um, between the 2 and 4 um curves, is within 2 % of its operating point" -body {
    set bias {3.0 1.2 0.25 1.2125}
    set op [measured long_l sg13_hv_nmos {*}$bias]
    within 2 [lindex [id_gm [looked_up sg13_hv_nmos {*}$bias]] 0] [dict get $op ids]
} -result ok

# A hand table of eight curves: l 1 and 2 um, vsb 0.2 and 1.45 V, vds 1
# and 2 V, vgs 0 to 3 V by 0.5 V. Each curve has its own slope k in
# uA/um/V, gain and threshold, with id_w = k (VGS - VTH + 1 V).
set eight {
    {1 0.2 1}  2 10   0.5
    {1 0.2 2}  3 20   0.5
    {1 1.45 1} 5 40   0.75
    {1 1.45 2} 7 80   0.75
    {2 0.2 1}  11 160 0.6
    {2 0.2 2}  13 320 0.6
    {2 1.45 1} 17 640 0.85
    {2 1.45 2} 19 1280 0.85
}

proc table_header {device ls vdss vsbs first step last} {
    return [join [list \
        "# Table for the tables_cases suite: round numbers, not a model" \
        "# device $device" \
        "# kit ihp-sg13g2 at (none), written by hand" \
        "# corner tt" \
        "# sweep: one finger of w 5 um, l $ls um, vgs $first to $last V by $step V, vds $vdss V, vsb $vsbs V" \
        "l_um,vsb,vds,vgs,id_w,gm_id,gm_gds,ft,cgg_w,cdd_w,vth"] \n]
}

proc eight_rows {curves} {
    set lines {}
    foreach {key slope gain threshold} $curves {
        lassign $key l vsb vds
        foreach vgs {0 0.5 1 1.5 2 2.5 3} {
            set overdrive [expr {$vgs - $threshold + 1}]
            lappend lines [join [list $l $vsb $vds $vgs [format %.6e [expr {$slope * $overdrive * 1e-6}]] \
                [format %.6e [expr {1 / $overdrive}]] $gain 1e9 2e-15 1e-15 $threshold] ,]
        }
    }
    return $lines
}

proc eight_table {name lines} {
    set path [file join $::folder $name tt sg13_hv_nmos.csv]
    write_file $path [join [list [table_header sg13_hv_nmos {1 2} {1 2} {0.2 1.45} 0 0.5 3] {*}$lines] \n]\n
    return [file join $::folder $name]
}

set eight_root [eight_table eight [eight_rows $eight]]

# At l 1.25 um, vsb 0.41 V and vds 1.75 V the upper curves weigh 0.4 in
# 1/L, 0.2 in sqrt(0.8 V + VSB) (1.0 to 1.5 V^0.5, read at 1.1) and 0.75
# in VDS. The eight shares, from {1 0.2 1} down the list above, are 0.12,
# 0.36, 0.03, 0.09, 0.08, 0.24, 0.02 and 0.06. The threshold mixes to
# 0.5 + 0.25 * 0.2 + 0.1 * 0.4 = 0.59 V, and the slopes to 7.58, so at
# VGS 1.125 V id_w is 7.58 * (1.125 - 0.59 + 1) = 11.6353 uA/um. The
# gains mix to 1.2 + 7.2 + 1.2 + 7.2 + 12.8 + 76.8 + 12.8 + 76.8 = 196.
test tables-cases-eight-1 {a lookup between eight curves gives the hand mix of id_w, gain and threshold} -body {
    set point [::nicktrim::tables::lookup $eight_root sg13_hv_nmos tt 1.25 1.75 0.41 vgs 1.125]
    lmap quantity {id_w gm_gds vth} {format %.6g [dict get $point $quantity]}
} -result {1.16353e-05 196 0.59}

test tables-cases-eight-2 {the curves in the opposite order give the same lookup} -body {
    set lines [eight_rows $eight]
    set reversed {}
    foreach {first second third fourth fifth sixth seventh} $lines {
        set reversed [list $first $second $third $fourth $fifth $sixth $seventh {*}$reversed]
    }
    set copy [eight_table eight_reversed $reversed]
    set point [::nicktrim::tables::lookup $copy sg13_hv_nmos tt 1.25 1.75 0.41 vgs 1.125]
    lmap quantity {id_w gm_gds vth} {format %.6g [dict get $point $quantity]}
} -result {1.16353e-05 196 0.59}

# Each curve is read at VGS + its own VTH - 0.59 V, so at VGS 0 the curve
# of 0.5 V would be read at -0.09 V and at VGS 3 V the curve of 0.85 V at
# 3.26 V: the lookup reaches from 0.5 to 2.5 V.
foreach {name vgs result} {
    low-inside   0.5   {no error}
    low-outside  0.499 {tables: vgs 0.499 is outside the table (0.5 to 2.5)}
    high-inside  2.5   {no error}
    high-outside 2.501 {tables: vgs 2.501 is outside the table (0.5 to 2.5)}
} {
    test tables-cases-eight-reach-$name "vgs $vgs against the gate range that every curve can be read at" -body {
        error_of {::nicktrim::tables::lookup $eight_root sg13_hv_nmos tt 1.25 1.75 0.41 vgs $vgs}
    } -result $result
}

# Picks of the lookup

test tables-cases-weight-1 {the weights along l, vsb and vds of the hand table} -body {
    lmap weight [list [::nicktrim::tables::weight l 1 2 1.25] [::nicktrim::tables::weight vsb 0.2 1.45 0.41] \
        [::nicktrim::tables::weight vds 1 2 1.75] [::nicktrim::tables::weight l 2 2 2]] {format %.6g $weight}
} -result {0.4 0.2 0.75 0}

test tables-cases-weight-2 {a weight between whole numbers is not rounded down} -body {
    ::nicktrim::tables::weight vds 0 4 1
} -result 0.25

foreach {name grid value result} {
    tie-up       {0.45 0.6 0.8}     0.525        {0.45 0.6 0.5000}
    tie-down     {0.8 0.6 0.45}     0.525        {0.45 0.6 0.5000}
    doubled      {0.45 0.6 0.6 0.8} 0.7          {0.6 0.8 0.5000}
    one          {1}                1            {1 1 0.0000}
    slack-low    {0.45 0.6 0.8}     0.4499999995 {0.45 0.45 0.0000}
    slack-high   {0.8 0.6 0.45}     0.8000000005 {0.8 0.8 0.0000}
    first        {0.45 0.6 0.8}     0.45         {0.45 0.45 0.0000}
    last         {0.8 0.6 0.45}     0.8          {0.8 0.8 0.0000}
    integer      {0 4}              1            {0 4 0.2500}
} {
    test tables-cases-neighbours-$name "neighbours of $value on $grid" -body {
        lassign [::nicktrim::tables::neighbours $grid $value l] low high weight
        list $low $high [format %.4f $weight]
    } -result $result
}

foreach {name grid value result} {
    low-up    {0.45 0.6 0.8} 0.449999998 {l 0.449999998 is outside the table (0.45 to 0.8)}
    low-down  {0.8 0.6 0.45} 0.449999998 {l 0.449999998 is outside the table (0.45 to 0.8)}
    high-up   {0.45 0.6 0.8} 0.800000002 {l 0.800000002 is outside the table (0.45 to 0.8)}
    high-down {0.8 0.6 0.45} 0.800000002 {l 0.800000002 is outside the table (0.45 to 0.8)}
    one       {1}            1.1         {l 1.1 is outside the table (1 to 1)}
} {
    test tables-cases-neighbours-outside-$name "neighbours of $value past the end of $grid fails" -body {
        error_of {::nicktrim::tables::neighbours $grid $value l}
    } -result "tables: $result"
}

foreach {name vgs values gate result} {
    first       {0 1 2} {10 20 40}  0           10.0
    last        {0 1 2} {10 20 40}  2           40.0
    tie         {0 1 2} {10 20 40}  0.5         15.0
    rising      {0 1 2} {10 20 40}  1.25        25.0
    falling     {0 1 2} {40 20 10}  1.25        17.5
    descending  {2 1 0} {40 20 10}  0.5         15.0
    integer     {0 2 4} {10 20 40}  1           15.0
    slack-low   {0 1 2} {10 20 40}  -1e-10      10.0
    low         {0 1 2} {10 20 40}  -0.001      {}
    high        {0 1 2} {10 20 40}  2.001       {}
} {
    test tables-cases-read-$name "read_at $gate on $vgs" -body {
        set value [::nicktrim::tables::read_at $vgs $values $gate]
        expr {$value eq "" ? "" : [format %.1f $value]}
    } -result $result
}

foreach {name values value sense result} {
    rising      {1 2 3}     2.5 1  {1 0.5000}
    falling     {3 2 1}     2.5 -1 {0 0.5000}
    tie-rising  {1 2 3}     2   1  {0 1.0000}
    tie-falling {3 2 1}     2   -1 {0 1.0000}
    first-point {1 2 3}     1   1  {0 0.0000}
    last-point  {1 2 3}     3   1  {1 1.0000}
    flat        {1 2 2 3}   2   1  {0 1.0000}
    two         {1 3 1 3}   2   1  {0 0.5000}
} {
    test tables-cases-crossing-$name "crossing of $value on $values, sense $sense" -body {
        lassign [::nicktrim::tables::crossing $values $value 0 id_w $sense] index weight
        list $index [format %.4f $weight]
    } -result $result
}

test tables-cases-crossing-from {the search starts at the index given} -body {
    ::nicktrim::tables::crossing {1 3 1 3} 2 1 id_w 1
} -result {2 0.5}

foreach {name values value sense result} {
    above-rising  {1 2 3} 3.001 1  {id_w 3.001 is outside the table (1 to 3)}
    below-rising  {1 2 3} 0.999 1  {id_w 0.999 is outside the table (1 to 3)}
    above-falling {3 2 1} 3.001 -1 {id_w 3.001 is outside the table (1 to 3)}
    below-falling {3 2 1} 0.999 -1 {id_w 0.999 is outside the table (1 to 3)}
    wrong-rising  {3 2 1} 2.5   1  {id_w 2.5 is on no rising part of the table (1 to 3)}
    wrong-falling {1 2 3} 2.5   -1 {id_w 2.5 is on no falling part of the table (1 to 3)}
} {
    test tables-cases-crossing-fails-$name "crossing of $value on $values, sense $sense, fails" -body {
        error_of {::nicktrim::tables::crossing $values $value 0 id_w $sense}
    } -result "tables: $result"
}

# one curve at l 1 um, vsb 0 and vds 1 V over vgs 0 to 3 V by 0.5 V,
# with id_w of 1 to 7 uA/um and the gm/ID given
proc one_curve {name gm_ids} {
    set lines [list [table_header sg13_hv_nmos 1 1 0 0 0.5 3]]
    foreach vgs {0 0.5 1 1.5 2 2.5 3} id_w {1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6} gm_id $gm_ids {
        lappend lines [join [list 1 0 1 $vgs $id_w $gm_id 50 1e9 2e-15 1e-15 0.6] ,]
    }
    write_file [file join $::folder $name tt sg13_hv_nmos.csv] [join $lines \n]\n
    return [file join $::folder $name]
}

proc gate_at {root by value} {
    format %.5f [dict get [::nicktrim::tables::lookup $root sg13_hv_nmos tt 1 1 0 $by $value] vgs]
}

# gm/ID 17.5 lies after either peak: after the one at 0.5 V it is reached
# at 0.75 V, after the one at 1.5 V at 1.5 + 0.5 * 2.5 / 8 = 1.65625 V
test tables-cases-peak-1 {gm/ID is searched after its peak when the first maximum is the greater} -body {
    gate_at [one_curve peak_first {10 20 15 19 12 8 5}] gm_id 17.5
} -result 0.75000

test tables-cases-peak-2 {gm/ID is searched after its peak when the second maximum is the greater} -body {
    gate_at [one_curve peak_second {10 19 15 20 12 8 5}] gm_id 17.5
} -result 1.65625

test tables-cases-peak-3 {of two equal maxima of gm/ID the one at the lower gate voltage is taken} -body {
    gate_at [one_curve peak_tie {10 20 15 20 12 8 5}] gm_id 17.5
} -result 0.75000

foreach {name value result} {
    peak-inside   19.98 {no error}
    peak-outside  20.02 {tables: gm_id 20.02 is outside the table (5 to 20)}
    least-inside  5.005 {no error}
    least-outside 4.995 {tables: gm_id 4.995 is outside the table (5 to 20)}
} {
    test tables-cases-gm_id-$name "gm/ID $value against a curve that reaches from 5 to 20 after its peak" -body {
        error_of {gate_at [one_curve peak_edge {10 20 15 12 9 7 5}] gm_id $value}
    } -result $result
}

foreach {name value result} {
    low-inside   1.001e-6 {no error}
    low-outside  0.999e-6 {tables: id_w 0.999e-6 is outside the table (1e-06 to 7e-06)}
    high-inside  6.999e-6 {no error}
    high-outside 7.001e-6 {tables: id_w 7.001e-6 is outside the table (1e-06 to 7e-06)}
} {
    test tables-cases-id_w-$name "id_w $value against a curve of 1 to 7 uA/um" -body {
        error_of {gate_at [one_curve id_edge {20 15 12 10 8 7 6}] id_w $value}
    } -result $result
}

# on the real tables, the smallest id_w of a grid curve, by a factor
foreach device {sg13_hv_nmos sg13_hv_pmos} {
    set kind [lindex [split $device _] end]
    foreach {side factor} {outside 0.999 inside 1.001} {
        test tables-cases-id_w-least-$kind-$side "$kind id_w by a factor $factor of the least in the curve" -body {
            set table [::nicktrim::tables::load $tables tt $device]
            set least [lindex [dict get $table curves {1.0 0.0 1.0} id_w] 0]
            error_of {::nicktrim::tables::lookup $tables $device tt 1 1.0 0 id_w [expr {$factor * $least}]}
        } -match glob -result [expr {$side eq "outside" ? "tables: id_w * is outside the table*" : "no error"}]
    }
    foreach {side factor} {outside 1.001 inside 0.999} {
        test tables-cases-gm_id-peak-$kind-$side "$kind gm/ID by a factor $factor of the largest in the curve" -body {
            set table [::nicktrim::tables::load $tables tt $device]
            set peak [tcl::mathfunc::max {*}[dict get $table curves {1.0 0.0 1.0} gm_id]]
            error_of {::nicktrim::tables::lookup $tables $device tt 1 1.0 0 gm_id [expr {$factor * $peak}]}
        } -match glob -result [expr {$side eq "outside" ? "tables: gm_id * is outside the table*" : "no error"}]
    }
}

# PMOS table edges that the tables suite checks for the NMOS
foreach {name l vds vsb outside} {
    l-high   4.001 1.0   0      {l 4.001 is outside the table (0.4 to 4.0)}
    l-high   3.999 1.0   0      {}
    vds-low  0.6   0.199 0      {vds 0.199 is outside the table (0.2 to 3.0)}
    vds-low  0.6   0.201 0      {}
    vds-high 0.6   3.001 0      {vds 3.001 is outside the table (0.2 to 3.0)}
    vds-high 0.6   2.999 0      {}
    vsb-low  0.6   1.0   -0.001 {vsb -0.001 is outside the table (0.0 to 1.0)}
    vsb-low  0.6   1.0   0.001  {}
    vsb-high 0.6   1.0   1.001  {vsb 1.001 is outside the table (0.0 to 1.0)}
    vsb-high 0.6   1.0   0.999  {}
} {
    set side [expr {$outside eq {} ? "inside" : "outside"}]
    test tables-cases-edge-pmos-$name-$side "PMOS at l $l, vds $vds, vsb $vsb is $side the table" \
        -body [list error_of [list ::nicktrim::tables::lookup $tables sg13_hv_pmos tt $l $vds $vsb vgs 1.2]] \
        -result [expr {$outside eq {} ? "no error" : "tables: $outside"}]
}

foreach {name by value result} {
    l-hex      vgs   1.2   {l must be a number, not '0x1'}
    value-huge gm_id 1e999 {gm_id must be a number, not '1e999'}
    by-vth     vth   0.6   {a lookup is by vgs, id_w or gm_id, not 'vth'}
} {
    set l 1
    if {$name eq "l-hex"} { set l 0x1 }
    test tables-cases-argument-$name "a lookup with $by $value at l $l fails" -body \
        [list error_of [list ::nicktrim::tables::lookup $tables sg13_hv_nmos tt $l 1.0 0 $by $value]] \
        -result "tables: $result"
}

# Table reader

# the hand table of the tables suite with lines changed, as its own root
proc variant {name pattern replacement} {
    set channel [open [file join $::hand tt sg13_hv_nmos.csv]]
    set text [read $channel]
    close $channel
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "variant $name: '$pattern' matches no line"
    }
    set copy [file join $::folder $name]
    file delete -force $copy
    write_file [file join $copy tt sg13_hv_nmos.csv] $text
    return $copy
}

proc load_of {root} {
    error_of {::nicktrim::tables::load $root tt sg13_hv_nmos}
}

test tables-cases-load-missing {a corner folder without the device's table fails} -body {
    set copy [file join $folder no_table]
    file delete -force $copy
    file mkdir [file join $copy tt]
    load_of $copy
} -match glob -result {tables: no table '*no_table/tt/sg13_hv_nmos.csv'}

test tables-cases-load-empty {an empty table fails} -body {
    set copy [file join $folder empty]
    write_file [file join $copy tt sg13_hv_nmos.csv] ""
    load_of $copy
} -match glob -result {tables: *empty/tt/sg13_hv_nmos.csv is empty}

test tables-cases-load-no-rows {a table with its header and no rows fails} -body {
    load_of [variant no_rows {^[0-9].*\n} {}]
} -match glob -result {tables: * has no rows}

test tables-cases-load-short-row {a row cut short fails} -body {
    load_of [variant short_row {^(1,0,2,1,[^,]+,[^,]+),.*$} {\1}]
} -match glob -result {tables: *: cannot read row '1,0,2,1,6e-06,10'}

test tables-cases-load-cut {a table cut inside its last curve fails} -body {
    load_of [variant cut {^2,0,2,2,.*\n} {}]
} -match glob -result {tables: *: the curve at l, vsb, vds = 2.0 0.0 2.0 has its own gate grid}

foreach {name word} {minus-inf -inf huge 1e999 hex 0x10 octal 017} {
    test tables-cases-load-$name "a row with $word for a number fails" -body {
        load_of [variant garbled_$name {^(1,0,1,1,)[^,]+} "\\1$word"]
    } -match glob -result "tables: *: cannot read row '1,0,1,1,$word,10,*'"
}

test tables-cases-load-kit {a table of another kit fails} -body {
    load_of [variant other_kit {^# kit ihp-sg13g2 } {# kit nokit }]
} -match glob -result {tables: * holds kit nokit, not ihp-sg13g2}

test tables-cases-load-no-kit {a table that names no kit fails} -body {
    load_of [variant no_kit {^# kit .*\n} {}]
} -match glob -result {tables: * names no kit}

test tables-cases-load-corner {a table of another corner fails} -body {
    load_of [variant other_corner {^# corner tt$} {# corner slow}]
} -match glob -result {tables: * holds corner slow, not tt}

foreach {name first second} {
    pmos-second sg13_hv_nmos sg13_hv_pmos
    pmos-first  sg13_hv_pmos sg13_hv_nmos
} {
    test tables-cases-load-device-twice-$name "a table that names $first and then $second fails" -body {
        load_of [variant device_twice_$name {^# device sg13_hv_nmos$} "# device $first\n# device $second"]
    } -match glob -result "tables: * gives its device twice, as '$first' and '$second'"
}

test tables-cases-load-device-tie {a table that names its device twice alike is read} -body {
    set copy [variant device_tie {^# device sg13_hv_nmos$} "# device sg13_hv_nmos\n# device sg13_hv_nmos"]
    dict get [::nicktrim::tables::load $copy tt sg13_hv_nmos] l
} -result {1.0 2.0}

test tables-cases-load-descending {rows in falling gate order fail} -body {
    load_of [eight_table eight_descending [lreverse [eight_rows $eight]]]
} -match glob -result {tables: *: the gate voltages of the curve at l, vsb, vds = * do not rise in equal steps}

test tables-cases-load-swapped {two rows of one curve swapped fail} -body {
    set copy [variant swapped_rows {^(2,0,1,)1,(.*)\n(2,0,1,)2,(.*)$} "\\12,\\4\n\\31,\\2"]
    load_of $copy
} -match glob -result {tables: *: the gate voltages of the curve at l, vsb, vds = 2.0 0.0 1.0 do not rise in equal steps}

test tables-cases-load-doubled-row {a row given twice fails} -body {
    load_of [variant doubled_row {^(2,0,2,1,.*)$} "\\1\n\\1"]
} -match glob -result {tables: *: the gate voltages of the curve at l, vsb, vds = 2.0 0.0 2.0 do not rise in equal steps}

test tables-cases-load-doubled-first {the first curve given twice fails with that curve named} -body {
    load_of [variant doubled_first {^(1,0,1,2,.*)$} "\\1\n1,0,1,0,1e-06,20,10,1e9,2e-15,1e-15,0.6\n1,0,1,1,5e-06,10,20,2e9,3e-15,1e-15,0.6\n\\1"]
} -match glob -result {tables: *: the gate voltages of the curve at l, vsb, vds = 1.0 0.0 1.0 do not rise in equal steps}

test tables-cases-load-doubled-file {a table written twice over fails} -body {
    set channel [open [file join $hand tt sg13_hv_nmos.csv]]
    set text [read $channel]
    close $channel
    set copy [file join $folder doubled_file]
    write_file [file join $copy tt sg13_hv_nmos.csv] $text$text
    load_of $copy
} -match glob -result {tables: *: cannot read row 'l_um,vsb,vds,vgs,*'}

test tables-cases-load-one-gate {curves of one gate voltage fail} -body {
    load_of [variant one_gate {^[12],0,[12],[12],.*\n} {}]
} -match glob -result {tables: *: the curve at l, vsb, vds = * has fewer than two gate voltages}

# Sweep reader

# ngspice's wrdata columns for one row: gate (the scale), ids, gm, gds,
# cgg, cgsol, cgdol, cdd, cjd, vth and drain, all as magnitudes times sign
proc sweep_row {sign gate drain} {
    set fields [list [expr {$sign * $gate}]]
    foreach value {1e-4 1e-3 1e-5 1e-14 2e-15 3e-15 4e-16 5e-15 0.7} {
        lappend fields [expr {$sign * $value}]
    }
    lappend fields [expr {$sign * $drain}]
    return " [join [lmap field $fields {format %.7e $field}] {  }] "
}

proc sweep_lines {{sign 1}} {
    set lines {}
    foreach drain [::nicktrim::tables::vds_values] {
        foreach gate [::nicktrim::tables::vgs_values] {
            lappend lines [sweep_row $sign $gate $drain]
        }
    }
    return $lines
}

proc sweep_folder {name lines} {
    set run [file join $::folder sweeps $name]
    file delete -force $run
    write_file [file join $run sweep.txt] [join $lines \n]\n
    return $run
}

proc rows_of {run} {
    error_of {::nicktrim::tables::rows $run 0.6 0.5}
}

# ID/W is 1e-4 / 5, gm/ID 1e-3 / 1e-4, the gain 1e-3 / 1e-5, fT is
# 1e-3 / (2 pi 15 fF), Cgg/W 15 fF / 5 and Cdd/W (0.4 + 3 + 5) fF / 5
test tables-cases-rows-hand {a sweep row gives the table row worked by hand} -body {
    set rows [::nicktrim::tables::rows [sweep_folder good [sweep_lines]] 0.6 0.5]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {1064 0.6,0.5,0.2,0,2.000000e-05,1.000000e+01,1.000000e+02,1.061033e+10,3.000000e-15,1.680000e-15,0.700000 0.6,0.5,3,3.3,2.000000e-05,1.000000e+01,1.000000e+02,1.061033e+10,3.000000e-15,1.680000e-15,0.700000}

test tables-cases-rows-pmos {a sweep with the PMOS signs gives the same rows} -body {
    expr {[::nicktrim::tables::rows [sweep_folder negative [sweep_lines -1]] 0.6 0.5]
        eq [::nicktrim::tables::rows [sweep_folder positive [sweep_lines 1]] 0.6 0.5]}
} -result 1

test tables-cases-rows-missing {a run without its sweep output fails} -body {
    set run [file join $folder sweeps missing]
    file delete -force $run
    file mkdir $run
    rows_of $run
} -match glob -result {tables: no sweep output in *sweeps/missing}

test tables-cases-rows-empty {an empty sweep output fails} -body {
    rows_of [sweep_folder empty {}]
} -match glob -result {tables: *sweeps/empty/sweep.txt has 0 rows, not 1064}

test tables-cases-rows-short {a sweep cut short fails} -body {
    rows_of [sweep_folder short [lrange [sweep_lines] 0 999]]
} -match glob -result {tables: *sweep.txt has 1000 rows, not 1064}

test tables-cases-rows-cut {a sweep cut inside its last row fails} -body {
    set lines [sweep_lines]
    lset lines end [join [lrange [lindex $lines end] 0 4]]
    rows_of [sweep_folder cut $lines]
} -match glob -result {tables: *sweep.txt row 1064 cannot be read}

test tables-cases-rows-old {a sweep without the drain column fails} -body {
    rows_of [sweep_folder old [lmap line [sweep_lines] {join [lrange $line 0 end-1]}]]
} -match glob -result {tables: *sweep.txt row 1 cannot be read}

foreach {name word} {word five nan nan inf inf minus-inf -inf huge 1e999 hex 0x10} {
    test tables-cases-rows-$name "a sweep row with $word for a number fails" -body {
        set lines [sweep_lines]
        lset lines 6 [lreplace [lindex $lines 6] 3 3 $word]
        rows_of [sweep_folder $name $lines]
    } -match glob -result "tables: *sweep.txt row 7 holds '$word'"
}

test tables-cases-rows-zero {a sweep row of no current fails} -body {
    set lines [sweep_lines]
    lset lines 6 [lreplace [lindex $lines 6] 1 1 0.0000000e+00]
    rows_of [sweep_folder zero $lines]
} -match glob -result {tables: *sweep.txt row 7 has a zero current, conductance or capacitance}

test tables-cases-rows-swapped {two rows of one drain voltage swapped fail} -body {
    set lines [sweep_lines]
    set lines [lreplace $lines 9 10 [lindex $lines 10] [lindex $lines 9]]
    rows_of [sweep_folder swapped $lines]
} -match glob -result {tables: *sweep.txt row 10 is at vgs 0.25, not 0.225}

test tables-cases-rows-blocks {the rows of two drain voltages swapped fail} -body {
    set lines [sweep_lines]
    set lines [concat [lrange $lines 133 265] [lrange $lines 0 132] [lrange $lines 266 end]]
    rows_of [sweep_folder blocks $lines]
} -match glob -result {tables: *sweep.txt row 1 is at vds 0.6, not 0.2}

test tables-cases-rows-doubled {a row given twice, with the file one row longer, fails} -body {
    set lines [sweep_lines]
    rows_of [sweep_folder doubled [linsert $lines 10 [lindex $lines 9]]]
} -match glob -result {tables: *sweep.txt has 1065 rows, not 1064}

test tables-cases-rows-doubled-over {a row given twice in place of the next fails} -body {
    set lines [sweep_lines]
    rows_of [sweep_folder doubled_over [lreplace $lines 10 10 [lindex $lines 9]]]
} -match glob -result {tables: *sweep.txt row 11 is at vgs 0.225, not 0.25}

# Mismatch reader

# a kit root holding nokit with the mismatch library given, or none
proc mismatch_root {name {text ""} {present 1}} {
    set top [file join $::folder mismatch $name]
    file delete -force $top
    set models [file join $top nokit libs.tech ngspice models]
    file mkdir $models
    if {$present} {
        write_file [file join $models sg13g2_moshv_mismatch.lib] $text
    }
    return $top
}

# the message or value of a call with PDK_ROOT set to top, or unset for ""
proc under {top script} {
    set saved $::env(PDK_ROOT)
    if {$top eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $top
    }
    catch {uplevel 1 $script} message
    set ::env(PDK_ROOT) $saved
    return $message
}

set nmos_line ".param sg13g2_hv_nmos_delvto_mm  = 0.007\n"
set pmos_line ".param sg13g2_hv_pmos_delvto_mm  = 0.0045\n"

test tables-cases-avt-unset {an unset PDK_ROOT fails} -body {
    under "" {::nicktrim::tables::avt ihp-sg13g2 sg13_hv_nmos}
} -result {tables: PDK_ROOT is not set, so kit 'ihp-sg13g2' cannot be found}

test tables-cases-avt-blank {an empty PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
    set message [error_of {::nicktrim::tables::avt ihp-sg13g2 sg13_hv_nmos}]
    set ::env(PDK_ROOT) $saved
    set message
} -result {tables: PDK_ROOT is not set, so kit 'ihp-sg13g2' cannot be found}

test tables-cases-avt-missing {a kit without its mismatch library fails} -body {
    under [mismatch_root missing "" 0] {::nicktrim::tables::avt nokit sg13_hv_nmos}
} -match glob -result {tables: cannot read the kit's mismatch parameters '*missing/nokit/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib'}

test tables-cases-avt-empty {an empty mismatch library fails} -body {
    under [mismatch_root empty ""] {::nicktrim::tables::avt nokit sg13_hv_nmos}
} -match glob -result {tables: no sg13g2_hv_nmos_delvto_mm in '*empty*'}

test tables-cases-avt-other {the other device's line is not taken} -body {
    set top [mismatch_root other $pmos_line]
    list [under $top {::nicktrim::tables::avt nokit sg13_hv_nmos}] [under $top {::nicktrim::tables::avt nokit sg13_hv_pmos}]
} -match glob -result {{tables: no sg13g2_hv_nmos_delvto_mm in '*'} 0.0045}

foreach {name value} {word seven nan nan zero 0 negative -0.007 hex 0x7} {
    test tables-cases-avt-$name "an A_VT of $value fails" -body {
        under [mismatch_root $name ".param sg13g2_hv_nmos_delvto_mm  = $value\n"] {::nicktrim::tables::avt nokit sg13_hv_nmos}
    } -match glob -result "tables: '*' gives sg13g2_hv_nmos_delvto_mm as '$value', not a positive number of V um"
}

test tables-cases-avt-no-value {a line without its value fails} -body {
    under [mismatch_root no_value ".param sg13g2_hv_nmos_delvto_mm =\n$pmos_line"] {::nicktrim::tables::avt nokit sg13_hv_nmos}
} -match glob -result {tables: no sg13g2_hv_nmos_delvto_mm in '*'}

test tables-cases-avt-small {a small positive A_VT is read} -body {
    under [mismatch_root small ".param sg13g2_hv_nmos_delvto_mm  = 1e-9\n"] {::nicktrim::tables::avt nokit sg13_hv_nmos}
} -result 1e-9

foreach {name first second} {greater-first 0.007 0.0045 greater-second 0.0045 0.007} {
    test tables-cases-avt-twice-$name "a library that sets A_VT to $first and then $second fails" -body {
        set text ".param sg13g2_hv_nmos_delvto_mm = $first\n.param sg13g2_hv_nmos_delvto_mm = $second\n"
        under [mismatch_root twice_$name $text] {::nicktrim::tables::avt nokit sg13_hv_nmos}
    } -match glob -result "tables: '*' gives sg13g2_hv_nmos_delvto_mm more than once: $first, $second"
}

test tables-cases-avt-twice-tie {a library that sets A_VT twice alike is read} -body {
    under [mismatch_root twice_tie $nmos_line$nmos_line] {::nicktrim::tables::avt nokit sg13_hv_nmos}
} -result 0.007

test tables-cases-sigma-kit {sigma_vth through a kit whose A_VT is zero fails} -body {
    under [mismatch_root sigma_zero ".param sg13g2_hv_nmos_delvto_mm = 0\n"] {::nicktrim::tables::sigma_vth nokit sg13_hv_nmos 5 0.6}
} -match glob -result {tables: '*' gives sg13g2_hv_nmos_delvto_mm as '0', not a positive number of V um}

# The process specification in libs.doc defines the MOS matching
# coefficient (its method A.am) but quotes no value for the HV devices, so
# the hand figures take A_VT from the kit's mismatch library: 7 mV um for
# the NMOS and 4.5 mV um for the PMOS. For 2 by 8 um, sqrt(W L) is 4 um.
test tables-cases-sigma-hand {sigma of VTH for 2 by 8 um and 8 by 2 um, by hand} -body {
    lmap device {sg13_hv_nmos sg13_hv_pmos} {
        lmap size {{2 8} {8 2}} {
            format %.4f [expr {1000 * [::nicktrim::tables::sigma_vth ihp-sg13g2 $device {*}$size]}]
        }
    }
} -result {{1.7500 1.7500} {1.1250 1.1250}}

foreach {name w l result} {
    l-zero      5     0     {l must be a positive number of um, not '0'}
    l-negative  5     -0.6  {l must be a positive number of um, not '-0.6'}
    w-huge      1e999 0.6   {w must be a positive number of um, not '1e999'}
    w-hex       0x5   0.6   {w must be a positive number of um, not '0x5'}
    l-nan       5     nan   {l must be a positive number of um, not 'nan'}
} {
    test tables-cases-sigma-$name "sigma_vth of $w by $l um fails" -body {
        error_of {::nicktrim::tables::sigma_vth ihp-sg13g2 sg13_hv_nmos $w $l}
    } -result "tables: $result"
}

test tables-cases-sigma-small {sigma_vth of a device just above zero size is read} -body {
    format %.4g [::nicktrim::tables::sigma_vth ihp-sg13g2 sg13_hv_nmos 1e-4 1e-4]
} -result 70

cleanupTests
