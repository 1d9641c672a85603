# Layout library: rows of device groups, channel routing between rows,
# and the placement report. A cell's script names its rows and groups
# and calls ::layout::finish.

source [file join [file dirname [file dirname [file normalize [info script]]]] nicktrim number.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] nicktrim sizes.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] nicktrim netlist.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] nicktrim placement.tcl]
source [file join [file dirname [file normalize [info script]]] child.tcl]

namespace eval ::layout {
    # spacings in um
    variable device_gap 1.0
    variable unit_gap 0.8
    variable group_gap 2.0
    variable ring_side 0.8
    variable ring_top 1.0
    variable ring_width 0.36
    variable well_margin 0.62
    variable bar_pitch 1.6
    variable bar_reach 2.5
    variable plate_gap 1.2
    # room beside a row of plates for risers
    variable plate_side 4.0
    variable track_pitch 0.7
    variable quiet_pitch 1.6
    variable channel_margin 0.6
    variable clearance 0.3
    # between a noisy and a quiet net's metal
    variable class_gap 2.0
    variable step 0.05
    # how far a blocked metal2 terminal may jog along its level
    variable jog 1.5
    # how far a pin's track runs past its risers
    variable pin_reach 4.0

    # the source bar of a device this wide or wider spans all its fingers
    variable spanning 1.4

    # a pair of cuts on heavy nets sits this far either side of the centre
    variable cut_offset 0.21

    # the two lines of a common-centroid array stand this far apart
    variable line_gap 1.8

    # supply straps: rails of rail_width across every channel, joined at
    # both sides of the cell by vertical metal4 straps of strap_width, and
    # a supply terminal longer than tie_pitch tied at several points
    variable straps {}
    variable rail_width 0.72
    variable strap_width 1.8
    variable strap_gap 0.4
    variable tie_pitch 6.0

    # a mirrored cell: twins maps each net and entry to its twin, and a
    # right-hand group is drawn reflected about flip
    variable mirrored 0
    variable twins {}
    variable flip ""

    # net classes: quiet nets (summing nodes, amplifier and comparator
    # inputs) and noisy ones (clocks, switch gates) never share a track
    # edge; heavy nets carry more than 100 uA and take two cuts a via
    variable quiet {}
    variable noisy {}
    variable heavy {}
    variable shield vss

    # a guarded cell keeps a grounded track on both sides of every quiet
    # track, so that a summing node or an input never lies beside the
    # other half's, an output or a clock
    variable guarded 0

    variable cell ""
    variable rows {}
    # nets labelled on a channel along the top or bottom edge, for a
    # parent cell to reach, nets that leave straight out of a side, and
    # nets sent up or down from their rows
    variable pins {}
    variable towards {}
}

# the sections of the library
source [file join [file dirname [file normalize [info script]]] plan.tcl]
source [file join [file dirname [file normalize [info script]]] paint.tcl]
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] groups.tcl]
source [file join [file dirname [file normalize [info script]]] route.tcl]
source [file join [file dirname [file normalize [info script]]] report.tcl]
