# Layout library: painting

proc ::layout::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc ::layout::um {value} {
    return [format %.3fum [grid $value]]
}

proc ::layout::paint_box {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc ::layout::wire {layer net x0 y0 x1 y1} {
    variable shapes
    paint_box $layer $x0 $y0 $x1 $y1
    if {[info exists shapes($layer)]} {
        lappend shapes($layer) [list $net $x0 $y0 $x1 $y1]
    }
}

# Cuts go in last, so that no later metal lands on a via.
proc ::layout::cut {layer x y} {
    variable cuts
    lappend cuts [list $layer $x $y]
}

# A shape of the same net may only share a column, one inside the other
# and touching it, because a near miss leaves a notch or two vias too
# close together.
#
# A noisy and a quiet net side by side on metal4 keep class_gap apart, so
# that a clock's stub never runs beside a summing node's. Their short pads at a
# device's own terminals keep the plain clearance.
proc ::layout::clear {layer net x0 y0 x1 y1} {
    variable shapes
    variable clearance
    variable class_gap
    set class [class_of $net]
    foreach shape $shapes($layer) {
        lassign $shape other a b c d
        if {$other eq $net && (($a <= $x0 && $c >= $x1) || ($x0 <= $a && $x1 >= $c)) && $b <= $y1 && $d >= $y0} continue
        set gap [expr {$clearance - 1e-6}]
        if {$layer eq "m4" && $b < $y1 && $d > $y0 && [lsort [list $class [class_of $other]]] eq {noisy quiet}} {
            set gap [expr {$class_gap - 1e-6}]
        }
        if {$x0 < $c + $gap && $x1 > $a - $gap && $y0 < $d + $gap && $y1 > $b - $gap} {
            return 0
        }
    }
    return 1
}

proc ::layout::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc ::layout::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}
