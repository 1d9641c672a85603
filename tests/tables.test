source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build tables]
set folder [file join $root build tests tables]
set limits [file join $root signoff subpath.limits.toml]
set hand [file join $cases tables]

# width of the table's one finger in um
set width 5

# ID and gm of the table's finger at one bias, from its own ngspice run
proc direct {name device l vds vsb vgs} {
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set instance "@n.xm.n$device"
    set corner [::nicktrim::limits::corner $::limits tt]
    set deck [join [list \
        "* tables test $name: $device l $l vds $vds vsb $vsb vgs $vgs" \
        [::nicktrim::ngspice::header ihp-sg13g2 $corner] \
        "vg g 0 [expr {$sign * $vgs}]" \
        "vd d 0 [expr {$sign * $vds}]" \
        "vb b 0 [expr {-$sign * $vsb}]" \
        "xm d g 0 b $device w=${::width}u l=${l}u ng=1" \
        ".control" \
        "op" \
        "print $instance\[ids\]" \
        "print $instance\[gm\]" \
        ".endc" \
        ".end"] \n]
    set output [::nicktrim::ngspice::run ihp-sg13g2 [file join $::folder $name] $deck]
    set values [::nicktrim::ngspice::values $output [list "$instance\[ids\]" "$instance\[gm\]"]]
    return [dict create \
        id [expr {abs([dict get $values "$instance\[ids\]"])}] \
        gm [expr {abs([dict get $values "$instance\[gm\]"])}]]
}

# the same figures from a lookup in the tt tables
proc tabled {device l vds vsb by value} {
    set point [::nicktrim::tables::lookup $::tables $device tt $l $vds $vsb $by $value]
    set id [expr {[dict get $point id_w] * $::width}]
    dict set point id $id
    dict set point gm [expr {[dict get $point gm_id] * $id}]
    return $point
}

# "ok", or how far a figure is from its reference
proc within {percent value reference} {
    set off [expr {100.0 * ($value - $reference) / $reference}]
    if {abs($off) <= $percent} { return ok }
    return [format "off by %.2f %%" $off]
}

# ID and gm of a lookup by vgs against the direct run
proc against_direct {name percent device l vds vsb vgs} {
    set table [tabled $device $l $vds $vsb vgs $vgs]
    set op [direct $name $device $l $vds $vsb $vgs]
    return [list [within $percent [dict get $table id] [dict get $op id]] \
        [within $percent [dict get $table gm] [dict get $op gm]]]
}

# the hand table with lines changed, as its own root
proc variant {name pattern replacement} {
    set channel [open [file join $::hand tt sg13_hv_nmos.csv]]
    set text [read $channel]
    close $channel
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "variant $name: '$pattern' matches no line"
    }
    set copy [file join $::folder $name]
    file delete -force $copy
    file mkdir [file join $copy tt]
    set channel [open [file join $copy tt sg13_hv_nmos.csv] w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

# one curve of the tt tables over vgs
proc curve_of {device l vds vsb quantity} {
    set table [::nicktrim::tables::load $::tables tt $device]
    return [dict get $table curves [list [expr {double($l)}] [expr {double($vsb)}] [expr {double($vds)}]] $quantity]
}

proc peak_of {values} {
    return [lsearch -exact -real $values [tcl::mathfunc::max {*}$values]]
}

# real tables
test tables-present-1 {the tt tables are built} -body {
    lmap device {sg13_hv_nmos sg13_hv_pmos} {file readable [file join $tables tt $device.csv]}
} -result {1 1}

# grid points against ngspice
test tables-grid-nmos {an NMOS grid point matches its operating point within 1 %} -body {
    against_direct grid_nmos 1 sg13_hv_nmos 0.6 1.0 0 1.2
} -result {ok ok}

test tables-grid-pmos {a PMOS grid point with body bias matches its operating point within 1 %} -body {
    against_direct grid_pmos 1 sg13_hv_pmos 1 1.4 0.5 1.5
} -result {ok ok}

# between grid points, one axis at a time from l 0.6, vds 1.0, vsb 0, vgs 1.2
foreach {axis l vds vsb vgs} {
    l   0.7 1.0 0    1.2
    vds 0.6 1.2 0    1.2
    vsb 0.6 1.0 0.25 1.2
    vgs 0.6 1.0 0    1.2125
} {
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        set kind [lindex [split $device _] end]
        test tables-between-$axis-$kind "$kind between grid points in $axis is within 2 % of its operating point" \
            -body [list against_direct between_${axis}_$kind 2 $device $l $vds $vsb $vgs] \
            -result {ok ok}
    }
}

test tables-between-gm_id {a lookup by gm_id gives a VGS where ngspice has that gm/ID within 2 %} -body {
    set wanted [dict get [tabled sg13_hv_nmos 0.6 1.2 0 vgs 1.2125] gm_id]
    set point [tabled sg13_hv_nmos 0.6 1.2 0 gm_id $wanted]
    set op [direct between_gm_id sg13_hv_nmos 0.6 1.2 0 [dict get $point vgs]]
    list [format %.4f [dict get $point vgs]] \
        [within 2 [expr {[dict get $op gm] / [dict get $op id]}] $wanted]
} -result {1.2125 ok}

# neighbours on a grid of unequal steps
test tables-neighbours-1 {just below a grid value} -body {
    lassign [::nicktrim::tables::neighbours {0.45 0.6 0.8} 0.5999 l] low high weight
    list $low $high [format %.4f $weight]
} -result {0.45 0.6 0.9993}

test tables-neighbours-2 {just above a grid value} -body {
    lassign [::nicktrim::tables::neighbours {0.45 0.6 0.8} 0.6001 l] low high weight
    list $low $high [format %.4f $weight]
} -result {0.6 0.8 0.0005}

test tables-neighbours-3 {on a grid value} -body {
    ::nicktrim::tables::neighbours {0.45 0.6 0.8} 0.6 l
} -result {0.6 0.6 0.0}

test tables-neighbours-4 {a descending grid gives the same answers} -body {
    lmap value {0.5999 0.6 0.6001} {
        expr {[::nicktrim::tables::neighbours {0.8 0.6 0.45} $value l]
            eq [::nicktrim::tables::neighbours {0.45 0.6 0.8} $value l]}
    }
} -result {1 1 1}

test tables-neighbours-5 {a quarter of the way weighs a quarter, in both orders} -body {
    lmap grid {{0.45 0.6 0.8} {0.8 0.6 0.45}} {
        lmap value {0.4875 0.65} {
            lassign [::nicktrim::tables::neighbours $grid $value l] low high weight
            list $low $high [format %.4f $weight]
        }
    }
} -result {{{0.45 0.6 0.2500} {0.6 0.8 0.2500}} {{0.45 0.6 0.2500} {0.6 0.8 0.2500}}}

test tables-neighbours-6 {a value past the grid fails} -body {
    error_of {::nicktrim::tables::neighbours {0.8 0.6 0.45} 0.44 l}
} -result {tables: l 0.44 is outside the table (0.45 to 0.8)}

# interpolation on the hand table: at l 1.25 um the weight of l 2 um is
# 0.4 in 1/L, and 0.25 along vds and vgs, so id_w is 2.25e-6 at l 1 um,
# 4.25e-6 at l 2 um, and 3.05e-6 between
test tables-hand-1 {weights go to the nearer curves in l, vds and vgs} -body {
    set point [::nicktrim::tables::lookup $hand sg13_hv_nmos tt 1.25 1.25 0 vgs 0.25]
    format %.4g [dict get $point id_w]
} -result 3.05e-06

test tables-hand-2 {a lookup by id_w finds the gate voltage between grid points} -body {
    set point [::nicktrim::tables::lookup $hand sg13_hv_nmos tt 1 1 0 id_w 4e-6]
    list [format %.4f [dict get $point vgs]] [format %.4f [dict get $point gm_id]]
} -result {0.7500 12.5000}

# table edges: just outside fails, just inside passes
foreach {name device l vds vsb vgs outside} {
    l-low     sg13_hv_nmos 0.449 1.0   0      1.2   {l 0.449 is outside the table (0.45 to 4.0)}
    l-low     sg13_hv_nmos 0.451 1.0   0      1.2   {}
    l-pmos    sg13_hv_pmos 0.399 1.0   0      1.2   {l 0.399 is outside the table (0.4 to 4.0)}
    l-pmos    sg13_hv_pmos 0.401 1.0   0      1.2   {}
    l-high    sg13_hv_nmos 4.001 1.0   0      1.2   {l 4.001 is outside the table (0.45 to 4.0)}
    l-high    sg13_hv_nmos 3.999 1.0   0      1.2   {}
    vds-low   sg13_hv_nmos 0.6   0.199 0      1.2   {vds 0.199 is outside the table (0.2 to 3.0)}
    vds-low   sg13_hv_nmos 0.6   0.201 0      1.2   {}
    vds-high  sg13_hv_nmos 0.6   3.001 0      1.2   {vds 3.001 is outside the table (0.2 to 3.0)}
    vds-high  sg13_hv_nmos 0.6   2.999 0      1.2   {}
    vsb-low   sg13_hv_nmos 0.6   1.0   -0.001 1.2   {vsb -0.001 is outside the table (0.0 to 1.0)}
    vsb-low   sg13_hv_nmos 0.6   1.0   0.001  1.2   {}
    vsb-high  sg13_hv_nmos 0.6   1.0   1.001  1.2   {vsb 1.001 is outside the table (0.0 to 1.0)}
    vsb-high  sg13_hv_nmos 0.6   1.0   0.999  1.2   {}
    vgs-low   sg13_hv_nmos 0.6   1.0   0      -0.001 {vgs -0.001 is outside the table (0.0 to 3.3)}
    vgs-low   sg13_hv_nmos 0.6   1.0   0      0.001 {}
    vgs-high  sg13_hv_nmos 0.6   1.0   0      3.301 {vgs 3.301 is outside the table (0.0 to 3.3)}
    vgs-high  sg13_hv_nmos 0.6   1.0   0      3.299 {}
} {
    if {$outside eq {}} {
        set side inside
        set result {no error}
    } else {
        set side outside
        set result "tables: $outside"
    }
    test tables-edge-$name-$side "$device at l $l, vds $vds, vsb $vsb, vgs $vgs is $side the table" \
        -body [list error_of [list ::nicktrim::tables::lookup $tables $device tt $l $vds $vsb vgs $vgs]] \
        -result $result
}

foreach {side factor} {outside 1.001 inside 0.999} {
    test tables-edge-id_w-$side "id_w by a factor $factor of the largest in the curve" -body {
        set largest [tcl::mathfunc::max {*}[curve_of sg13_hv_nmos 0.6 1.0 0 id_w]]
        error_of {::nicktrim::tables::lookup $tables sg13_hv_nmos tt 0.6 1.0 0 id_w [expr {$factor * $largest}]}
    } -match glob -result [expr {$side eq "outside" ? "tables: id_w * is outside the table*" : "no error"}]

    test tables-edge-gm_id-peak-$side "gm_id by a factor $factor of its peak" -body {
        set values [curve_of sg13_hv_nmos 0.6 1.0 0 gm_id]
        set peak [lindex $values [peak_of $values]]
        error_of {::nicktrim::tables::lookup $tables sg13_hv_nmos tt 0.6 1.0 0 gm_id [expr {$factor * $peak}]}
    } -match glob -result [expr {$side eq "outside" ? "tables: gm_id * is outside the table*" : "no error"}]

    test tables-edge-gm_id-least-$side "gm_id by a factor [expr {2 - $factor}] of its least above the peak" -body {
        set values [curve_of sg13_hv_nmos 0.6 1.0 0 gm_id]
        set least [tcl::mathfunc::min {*}[lrange $values [peak_of $values] end]]
        error_of {::nicktrim::tables::lookup $tables sg13_hv_nmos tt 0.6 1.0 0 gm_id [expr {(2 - $factor) * $least}]}
    } -match glob -result [expr {$side eq "outside" ? "tables: gm_id * is outside the table*" : "no error"}]
}

# fT and Cgg against the PSP model's own fug and capacitances at the
# same bias: a second simulation of the figures the sweep derives
test tables-ft-1 {fT and Cgg at gm/ID 6.5 agree with the model's fug and its capacitances} -body {
    set point [tabled sg13_hv_nmos 0.45 1.4 0 gm_id 6.5]
    set instance {@n.xm.nsg13_hv_nmos}
    set names [lmap name {gm fug cgg cgsol cgdol} {format "%s\[%s\]" $instance $name}]
    set corner [::nicktrim::limits::corner $limits tt]
    set deck [join [list "* tables test: fT" [::nicktrim::ngspice::header ihp-sg13g2 $corner] \
        "vg g 0 [dict get $point vgs]" "vd d 0 1.4" "vb b 0 0" \
        "xm d g 0 b sg13_hv_nmos w=${width}u l=0.45u ng=1" \
        ".control" "op" {*}[lmap name $names {format "print %s" $name}] ".endc" ".end"] \n]
    set output [::nicktrim::ngspice::run ihp-sg13g2 [file join $folder ft] $deck]
    set values [::nicktrim::ngspice::values $output $names]
    lassign [lmap name $names {dict get $values $name}] gm fug cgg cgsol cgdol
    set total [expr {($cgg + $cgsol + $cgdol) / $width}]
    set intrinsic [expr {$gm / (2 * acos(-1) * $cgg)}]
    puts [format "tables-ft-1: table fT %.3g Hz, model fug %.3g Hz, gm over intrinsic cgg %.3g Hz, overlap share %.2f" \
        [dict get $point ft] $fug $intrinsic [expr {($cgsol + $cgdol) / ($cgg + $cgsol + $cgdol)}]]
    list [within 2 [dict get $point ft] $fug] [within 2 [dict get $point cgg_w] $total]
} -result {ok ok}

# garbled and missing tables
test tables-garbled-word {a row with a word for a number fails} -body {
    set copy [variant garbled_word {^(1,0,1,1,)[^,]+} {\1five}]
    error_of {::nicktrim::tables::load $copy tt sg13_hv_nmos}
} -match glob -result {tables: *: cannot read row '1,0,1,1,five,10,*'}

test tables-garbled-nan {a row with nan for a number fails with the file named} -body {
    set copy [variant garbled_nan {^(1,0,1,1,)[^,]+} {\1nan}]
    error_of {::nicktrim::tables::load $copy tt sg13_hv_nmos}
} -match glob -result {tables: *: cannot read row '1,0,1,1,nan,10,*'}

test tables-garbled-columns {a column line with vds and vsb swapped fails} -body {
    set copy [variant garbled_columns {^l_um,vsb,vds,} {l_um,vds,vsb,}]
    error_of {::nicktrim::tables::load $copy tt sg13_hv_nmos}
} -match glob -result {tables: * does not start with the columns l_um,vsb,vds,vgs,*}

test tables-garbled-curve {a missing curve fails} -body {
    set copy [variant garbled_curve {^2,0,2,.*\n} {}]
    error_of {::nicktrim::tables::load $copy tt sg13_hv_nmos}
} -match glob -result {tables: * has no curve at l 2.0, vsb 0.0, vds 2.0}

test tables-garbled-length {a table without every row of one length fails} -body {
    set copy [variant garbled_length {^2,.*\n} {}]
    error_of {::nicktrim::tables::load $copy tt sg13_hv_nmos}
} -match glob -result {tables: * holds l 1.0, but its sweep line gives 1.0 2.0}

test tables-garbled-sweep {a table without its sweep line fails} -body {
    set copy [variant garbled_sweep {^# sweep:.*\n} {}]
    error_of {::nicktrim::tables::load $copy tt sg13_hv_nmos}
} -match glob -result {tables: * has no sweep line}

test tables-garbled-inf {a row with inf for a number fails} -body {
    set copy [variant garbled_inf {^(1,0,1,1,)[^,]+} {\1inf}]
    error_of {::nicktrim::tables::load $copy tt sg13_hv_nmos}
} -match glob -result {tables: *: cannot read row '1,0,1,1,inf,10,*'}

test tables-missing-corner {a corner with no folder fails} -body {
    set copy [file join $folder no_corner]
    file delete -force $copy
    file mkdir $copy
    error_of {::nicktrim::tables::lookup $copy sg13_hv_nmos tt 0.6 1.0 0 vgs 1.2}
} -match glob -result {tables: no tables for corner 'tt' in * (run nicktrim tables --corner tt)}

test tables-device-unknown {an unknown device fails} -body {
    error_of {::nicktrim::tables::lookup $tables nokit tt 0.6 1.0 0 vgs 1.2}
} -result {tables: unknown device 'nokit' (the tables hold sg13_hv_nmos, sg13_hv_pmos)}

test tables-device-swapped {an NMOS table in the place of the PMOS one fails} -body {
    set copy [file join $folder swapped]
    file delete -force $copy
    file mkdir [file join $copy tt]
    file copy [file join $tables tt sg13_hv_nmos.csv] [file join $copy tt sg13_hv_pmos.csv]
    error_of {::nicktrim::tables::lookup $copy sg13_hv_pmos tt 0.6 1.0 0 vgs 1.2}
} -match glob -result {tables: * holds device sg13_hv_nmos, not sg13_hv_pmos}

# NMOS against PMOS, so that a swap shows
test tables-ratio-1 {the NMOS to PMOS ratio of ID/W follows the models within 2 %} -body {
    set bias {1 1.8 0 1.5}
    set direct_ratio [expr {[dict get [direct ratio_nmos sg13_hv_nmos {*}$bias] id]
        / [dict get [direct ratio_pmos sg13_hv_pmos {*}$bias] id]}]
    set table_ratio [expr {[dict get [tabled sg13_hv_nmos {*}[lrange $bias 0 2] vgs 1.5] id_w]
        / [dict get [tabled sg13_hv_pmos {*}[lrange $bias 0 2] vgs 1.5] id_w]}]
    list [within 2 $table_ratio $direct_ratio] [expr {$direct_ratio > 2}]
} -result {ok 1}

# mismatch, A_VT of 7 mV um (NMOS) and 4.5 mV um (PMOS) in the kit
test tables-sigma-1 {NMOS of 5 by 0.6 um} -body {
    format %.4f [expr {1000 * [::nicktrim::tables::sigma_vth ihp-sg13g2 sg13_hv_nmos 5 0.6]}]
} -result [format %.4f [expr {7 / sqrt(3)}]]

test tables-sigma-2 {PMOS of 5 by 0.6 um} -body {
    format %.4f [expr {1000 * [::nicktrim::tables::sigma_vth ihp-sg13g2 sg13_hv_pmos 5 0.6]}]
} -result [format %.4f [expr {4.5 / sqrt(3)}]]

test tables-sigma-3 {a zero width fails} -body {
    error_of {::nicktrim::tables::sigma_vth ihp-sg13g2 sg13_hv_nmos 0 0.6}
} -result {tables: w must be a positive number of um, not '0'}

test tables-sigma-4 {a negative width fails} -body {
    error_of {::nicktrim::tables::sigma_vth ihp-sg13g2 sg13_hv_nmos -5 0.6}
} -result {tables: w must be a positive number of um, not '-5'}

test tables-sigma-5 {a kit that is not on this machine fails} -body {
    error_of {::nicktrim::tables::sigma_vth nokit sg13_hv_nmos 5 0.6}
} -match glob -result {tables: cannot read the kit's mismatch parameters '*nokit*'}

cleanupTests
