# Layout library: painting

proc ::layout::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc ::layout::um {value} {
    return [format %.3fum [grid $value]]
}

# A group on the right-hand side of a mirrored cell is drawn as the
# mirror image of its twin: while flip holds an axis, every x given to
# the painting procedures below is reflected about it.
proc ::layout::fx {x} {
    variable flip
    if {$flip eq ""} {
        return $x
    }
    return [expr {2.0 * $flip - $x}]
}

# x0 and x1 reflected, in order
proc ::layout::fspan {x0 x1} {
    set a [fx $x0]
    set b [fx $x1]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc ::layout::paint_box {layer x0 y0 x1 y1} {
    lassign [fspan $x0 $x1] x0 x1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc ::layout::wire {layer net x0 y0 x1 y1} {
    paint_box $layer $x0 $y0 $x1 $y1
    obstacle $layer $net $x0 $y0 $x1 $y1
}

# A routed shape that later stubs and risers must keep clear of
proc ::layout::obstacle {layer net x0 y0 x1 y1} {
    variable shapes
    lassign [fspan $x0 $x1] x0 x1
    if {[info exists shapes($layer)]} {
        lappend shapes($layer) [list $net $x0 $y0 $x1 $y1]
    }
}

# A kit cell or child with its origin at x y, turned by orientation
proc ::layout::place {cell x y {orientation ""}} {
    variable flip
    set x [fx $x]
    if {$flip ne ""} {
        set orientation [dict get {"" h 90 90h h ""} $orientation]
    }
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
}

# Cuts go in last, so that no later metal lands on a via.
proc ::layout::cut {layer x y} {
    variable cuts
    lappend cuts [list $layer [fx $x] $y]
}

# A shape of the same net may only share a column, one inside the other
# and touching it, because a near miss leaves a notch or two vias too
# close together.
#
# A noisy and a quiet net side by side on metal4 keep class_gap apart, so
# that a clock's stub never runs beside a summing node's. Their short pads at a
# device's own terminals keep the plain clearance.
#
# A shape of the net that touches joined, a strip drawn to join the box
# to its own terminal, is passed over.
proc ::layout::clear {layer net x0 y0 x1 y1 {joined {}}} {
    variable shapes
    variable clearance
    variable class_gap
    set class [class_of $net]
    foreach shape $shapes($layer) {
        lassign $shape other a b c d
        if {$other eq $net && (($a <= $x0 + 1e-6 && $c >= $x1 - 1e-6) || ($x0 <= $a + 1e-6 && $x1 >= $c - 1e-6))
                && $b <= $y1 + 1e-6 && $d >= $y0 - 1e-6} continue
        if {$other eq $net && $joined ne ""} {
            lassign $joined p q r t
            if {$a <= $r && $c >= $p && $b <= $t && $d >= $q} continue
        }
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
