# Layout library: kit cells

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
