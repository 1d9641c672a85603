# SPICE netlist writer for the sized cells; each cell's circuit is in
# design/topology/CELL.tcl

namespace eval ::nicktrim::netlist {
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] design topology]

    # nodes of each kind of device
    variable node_counts {sg13_hv_nmos 4 sg13_hv_pmos 4 rppd 3 cap_cmim 2}
}

proc ::nicktrim::netlist::fail {message} {
    return -code error -errorcode {NICKTRIM NETLIST} "netlist: $message"
}

proc ::nicktrim::netlist::um {value} {
    return [format %.4gu $value]
}

# The topology of a cell as a dict of ports, entries and instances
proc ::nicktrim::netlist::topology {cell {folder ""}} {
    if {$folder eq ""} {
        set folder $::nicktrim::netlist::folder
    }
    set path [file join $folder $cell.tcl]
    set body [::nicktrim::sizes::dict_file $path ::nicktrim::netlist::fail "no topology for cell '$cell' ($path)"]
    foreach key [dict keys $body] {
        if {$key ni {ports entries instances table}} {
            fail "'$path': unknown key '$key'"
        }
    }
    if {![dict exists $body ports] || [llength [dict get $body ports]] == 0} {
        fail "'$path' names no ports"
    }
    set ports [dict get $body ports]
    set twice [::nicktrim::sizes::repeated [concat {*}[lmap port $ports {list $port -}]]]
    if {$twice ne ""} {
        fail "'$path' names port '$twice' twice"
    }
    set result [dict create ports $ports entries {} instances {}]
    foreach key {entries instances} {
        if {![dict exists $body $key]} continue
        if {[catch {dict size [dict get $body $key]}]} {
            fail "'$path': $key is not a list of names and nodes"
        }
        set twice [::nicktrim::sizes::repeated [dict get $body $key]]
        if {$twice ne ""} {
            fail "'$path': $key names '$twice' twice"
        }
        dict set result $key [dict get $body $key]
    }
    dict for {name instance} [dict get $result instances] {
        if {[llength $instance] != 2} {
            fail "'$path': instance '$name' must give a cell and its nodes"
        }
    }
    if {[dict exists $body table]} {
        dict set result entries [joined $path [dict get $result entries] $ports \
            [file join $folder [dict get $body table]]]
    }
    if {[dict size [dict get $result entries]] + [dict size [dict get $result instances]] == 0} {
        fail "'$path' holds no entry and no instance"
    }
    return $result
}

# Entries with the nodes that a table joins to ports put in their place.
# The table maps each port to one node of the entries, so the netlist and
# the layout, which both read the topology, take the same joins.
proc ::nicktrim::netlist::joined {path entries ports table} {
    set joins [::nicktrim::sizes::dict_file $table ::nicktrim::netlist::fail "'$path': cannot read its table '$table'"]
    if {[dict size $joins] == 0} {
        fail "'$path': its table '$table' joins nothing"
    }
    set used [lsort -unique [concat {*}[dict values $entries]]]
    set nodes {}
    dict for {port node} $joins {
        if {$port ni $ports} {
            fail "table '$table': '$port' is no port of '$path'"
        }
        if {[llength $node] != 1 || $node in $ports || $node ni $used} {
            fail "table '$table': '$port' goes to '$node', which is no inner node of '$path'"
        }
        if {[dict exists $nodes $node]} {
            fail "table '$table': '$node' takes both [dict get $nodes $node] and $port"
        }
        dict set nodes $node $port
    }
    return [dict map {name wires} $entries {
        lmap node $wires {
            expr {[dict exists $nodes $node] ? [dict get $nodes $node] : $node}
        }
    }]
}

# Name of one drawn unit of an entry: the entry's own name when it has
# one unit, NAME_N otherwise
proc ::nicktrim::netlist::label {name units unit} {
    return [expr {$units > 1 ? "${name}_$unit" : $name}]
}

proc ::nicktrim::netlist::instances {name entry nodes} {
    set device [dict get $entry device]
    set units [dict get $entry units]
    set lines {}
    switch -- $device {
        sg13_hv_nmos - sg13_hv_pmos {
            set nf [dict get $entry nf]
            set w [expr {[dict get $entry wf] * $nf}]
            for {set unit 1} {$unit <= $units} {incr unit} {
                set label [label $name $units $unit]
                lappend lines [format "X%s %s %s w=%s l=%s ng=%d" [string toupper $label] \
                    $nodes $device [um $w] [um [dict get $entry l]] $nf]
            }
        }
        rppd {
            # bars in series, joined by inner nodes
            lassign $nodes first last body
            set from $first
            for {set unit 1} {$unit <= $units} {incr unit} {
                set to [expr {$unit == $units ? $last : "${name}_$unit"}]
                set label [label $name $units $unit]
                lappend lines [format "X%s %s %s %s rppd w=%s l=%s" [string toupper $label] \
                    $from $to $body [um [dict get $entry w]] [um [dict get $entry l]]]
                set from $to
            }
        }
        cap_cmim {
            for {set unit 1} {$unit <= $units} {incr unit} {
                set label [label $name $units $unit]
                lappend lines [format "X%s %s cap_cmim w=%s l=%s" [string toupper $label] \
                    $nodes [um [dict get $entry w]] [um [dict get $entry l]]]
            }
        }
    }
    return $lines
}

# Returns the netlist of one cell as text
proc ::nicktrim::netlist::cell {sizes cell {source design/sizes.tcl} {folder ""}} {
    variable node_counts
    set topology [topology $cell $folder]
    set wiring [dict get $topology entries]
    set entries {}
    if {[dict size $wiring] > 0} {
        if {![dict exists $sizes $cell]} {
            fail "the sizes have no cell '$cell'"
        }
        set entries [dict get $sizes $cell]
    } elseif {[dict exists $sizes $cell]} {
        fail "$cell: the sizes give entries, but the topology has none"
    }
    dict for {name entry} $entries {
        if {![dict exists $wiring $name]} {
            fail "$cell: sized entry '$name' is not in the topology"
        }
    }

    set lines [list "* Generated by bin/nicktrim netlist from [file tail $source]. Do not edit." \
        ".subckt $cell [dict get $topology ports]"]
    dict for {name nodes} $wiring {
        if {![dict exists $entries $name]} {
            fail "$cell: '$name' has no size"
        }
        set entry [dict get $entries $name]
        set count [dict get $node_counts [dict get $entry device]]
        if {[llength $nodes] != $count} {
            fail "$cell: '$name' has [llength $nodes] nodes, but a [dict get $entry device] has $count"
        }
        lappend lines {*}[instances $name $entry $nodes]
    }
    dict for {name instance} [dict get $topology instances] {
        lassign $instance child nodes
        if {$child eq $cell} {
            fail "$cell: instance '$name' is the cell itself"
        }
        set ports [dict get [topology $child $folder] ports]
        if {[llength $nodes] != [llength $ports]} {
            fail "$cell: instance '$name' of $child has [llength $nodes] nodes, but $child has [llength $ports] ports"
        }
        lappend lines [format "X%s %s %s" [string toupper $name] $nodes $child]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}
