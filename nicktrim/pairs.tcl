# Parasitic capacitance of named net pairs, quiet nets and clock coupling
# in an extracted netlist, against the aims in design/pairs.tcl

namespace eval ::nicktrim::pairs {
    variable file [file join [file dirname [file dirname [file normalize [info script]]]] design pairs.tcl]
    variable aims {pair summing imbalance}
    variable lists {pairs quiet summing clocks coupling}
}

proc ::nicktrim::pairs::fail {message} {
    return -code error -errorcode {NICKTRIM PAIRS} "pairs: $message"
}

# The extracted capacitors of a flat netlist as {path P nets {NET {OTHER fF ...}}},
# summed over every C element between the same two nets. Devices (X, M, R
# and D lines) are not counted, so a cap_cmim plate stays out.
proc ::nicktrim::pairs::read_netlist {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # continuation lines joined to the line they continue
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set raw [string trim $raw]
        if {[string index $raw 0] eq "+"} {
            if {$lines eq {}} {
                fail "'$path' line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $raw 1 end]"
            continue
        }
        lappend lines [list $number $raw]
    }

    set cell [string tolower $cell]
    set found 0
    set inside 0
    set names {}
    set nets {}
    foreach entry $lines {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {$fields eq {} || [string index $line 0] eq "*"} continue
        set where "'$path' line $number"
        set first [lindex $fields 0]
        switch -glob -- $first {
            .subckt {
                if {$found} {
                    fail "$where opens a second subcircuit; an extracted netlist is flat"
                }
                if {[lindex $fields 1] ne $cell} {
                    fail "$where opens subcircuit '[lindex $fields 1]', not '$cell'"
                }
                set found 1
                set inside 1
            }
            .ends {
                if {!$inside} {
                    fail "$where closes no subcircuit"
                }
                set inside 0
            }
            .end {}
            c* {
                if {!$inside} {
                    fail "$where: capacitor '$first' lies outside subcircuit '$cell'"
                }
                if {[llength $fields] != 4} {
                    fail "$where: a capacitor takes two nets and a value, not '$line'"
                }
                lassign $fields name a b value
                if {![::nicktrim::finite $value] || $value < 0} {
                    fail "$where: capacitor '$name' has '$value', not a plain number of farads of 0 or more"
                }
                if {[dict exists $names $name]} {
                    fail "$where names capacitor '$name' twice"
                }
                dict set names $name 1
                # a capacitor from a net to itself holds no charge
                if {$a eq $b} continue
                set femto [expr {$value * 1e15}]
                foreach {one other} [list $a $b $b $a] {
                    set sum 0.0
                    if {[dict exists $nets $one $other]} {
                        set sum [dict get $nets $one $other]
                    }
                    dict set nets $one $other [expr {$sum + $femto}]
                }
            }
            x* - r* - m* - d* {
                if {!$inside} {
                    fail "$where: element '$first' lies outside subcircuit '$cell'"
                }
            }
            default {
                fail "$where is not a capacitor, device or subcircuit line: '$first'"
            }
        }
    }
    if {!$found} {
        fail "'$path' holds no subcircuit '$cell'"
    }
    if {$inside} {
        fail "'$path' ends inside subcircuit '$cell', with no .ends"
    }
    if {[dict size $names] == 0} {
        fail "'$path' holds no extracted capacitor"
    }
    return [dict create path $path nets $nets]
}

proc ::nicktrim::pairs::known {netlist net} {
    if {![dict exists $netlist nets [string tolower $net]]} {
        fail "net '$net' is touched by no extracted capacitor in '[dict get $netlist path]'"
    }
    return [string tolower $net]
}

# Every extracted capacitor on a net, to ground and coupling, in fF
proc ::nicktrim::pairs::total {netlist net} {
    set net [known $netlist $net]
    set sum 0.0
    foreach value [dict values [dict get $netlist nets $net]] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Capacitance between two nets in fF, 0 where no capacitor joins them
proc ::nicktrim::pairs::coupling {netlist a b} {
    set a [known $netlist $a]
    set b [known $netlist $b]
    if {[dict exists $netlist nets $a $b]} {
        return [dict get $netlist nets $a $b]
    }
    return 0.0
}

# The larger of two figures over the smaller, minus one
proc ::nicktrim::pairs::ratio {a b} {
    set smaller [expr {min($a, $b)}]
    if {$smaller <= 0} {
        fail "no ratio of $a and $b fF"
    }
    return [expr {max($a, $b) / $smaller - 1}]
}

# A list of pairs of two different nets
proc ::nicktrim::pairs::two_nets {path cell key value} {
    foreach pair $value {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            fail "'$path': $cell $key: '$pair' is not two different nets"
        }
    }
}

# The description file as {path P aims {...} cells {CELL {KEY LIST ...}}}
proc ::nicktrim::pairs::description {{path ""}} {
    variable file
    variable aims
    variable lists
    if {$path eq ""} {
        set path $file
    }
    set body [::nicktrim::sizes::dict_file $path ::nicktrim::pairs::fail "cannot read '$path'"]
    if {![dict exists $body aims]} {
        fail "'$path' gives no aims"
    }
    set given [dict get $body aims]
    if {[catch {dict size $given}] || [lsort [dict keys $given]] ne [lsort $aims] || [::nicktrim::sizes::repeated $given] ne ""} {
        fail "'$path': aims must give each of $aims once"
    }
    dict for {name value} $given {
        if {![::nicktrim::finite $value] || $value <= 0} {
            fail "'$path': aim $name must be a positive number, not '$value'"
        }
    }

    set cells [dict remove $body aims]
    if {[dict size $cells] == 0} {
        fail "'$path' describes no cell"
    }
    dict for {cell entry} $cells {
        if {[catch {dict size $entry}] || [dict size $entry] == 0} {
            fail "'$path': cell '$cell' is not a list of keys and nets"
        }
        set twice [::nicktrim::sizes::repeated $entry]
        if {$twice ne ""} {
            fail "'$path': $cell names '$twice' twice"
        }
        dict for {key value} $entry {
            if {$key ni $lists} {
                fail "'$path': $cell: unknown key '$key', not one of $lists"
            }
            if {[catch {llength $value}] || [llength $value] == 0} {
                fail "'$path': $cell $key names no net"
            }
            if {$key in {pairs coupling}} {
                two_nets $path $cell $key $value
            }
        }
        if {[dict exists $entry clocks] != [dict exists $entry coupling]} {
            fail "'$path': $cell needs both clocks and coupling, or neither"
        }
    }
    return [dict create path $path aims $given cells $cells]
}

proc ::nicktrim::pairs::listed {entry key} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return {}
}

# One row of the table
proc ::nicktrim::pairs::row {kind nets values figure aim verdict} {
    return [dict create kind $kind nets $nets values $values figure $figure aim $aim verdict $verdict]
}

# The band of summing-node wiring that the sizes assumed, {CENTRE HALF} in
# fF, from the wiring entry of the network's targets (design review C3)
proc ::nicktrim::pairs::target_band {targets_path} {
    set targets [::nicktrim::size::read_targets $targets_path]
    if {![dict exists $targets integrator_network]} {
        fail "'$targets_path' has no integrator_network targets"
    }
    dict for {name entry} [dict get $targets integrator_network] {
        if {[lindex $entry 0] ne "wiring"} continue
        set centre [lindex $entry 1]
        set fields [lrange $entry 2 end]
        if {![dict exists $fields band]} {
            fail "'$targets_path': the wiring entry $name gives no band"
        }
        set half [dict get $fields band]
        foreach value [list $centre $half] {
            if {![::nicktrim::finite $value] || $value <= 0} {
                fail "'$targets_path': the wiring entry $name needs positive farads, not '$value'"
            }
        }
        return [list [expr {$centre * 1e15}] [expr {$half * 1e15}]]
    }
    fail "'$targets_path' has no wiring entry in integrator_network"
}

# Rows of one cell. band is {} or {CENTRE HALF} in fF, and a summing node
# outside it fails; every other figure that misses its aim is a miss.
proc ::nicktrim::pairs::check {netlist cell description {band {}}} {
    set cells [dict get $description cells]
    if {![dict exists $cells $cell]} {
        fail "'[dict get $description path]' describes no cell '$cell'"
    }
    set entry [dict get $cells $cell]
    set aims [dict get $description aims]
    if {$band ne {}} {
        if {[llength $band] != 2} {
            fail "a band is a centre and a half-width in fF, not '$band'"
        }
        lassign $band centre half
        if {![::nicktrim::finite $centre] || $centre <= 0 || ![::nicktrim::finite $half] || $half <= 0} {
            fail "a band needs a positive centre and half-width in fF, not '$band'"
        }
    }
    set rows {}
    foreach pair [listed $entry pairs] {
        set values [lmap net $pair {total $netlist $net}]
        set figure [ratio {*}$values]
        set aim [dict get $aims pair]
        lappend rows [row pair $pair $values $figure $aim [expr {$figure <= $aim ? "met" : "miss"}]]
    }
    foreach net [listed $entry quiet] {
        set value [total $netlist $net]
        lappend rows [row quiet [list $net] [list $value] $value {} -]
    }
    foreach net [listed $entry summing] {
        set value [total $netlist $net]
        set aim [dict get $aims summing]
        lappend rows [row summing [list $net] [list $value] $value $aim [expr {$value <= $aim ? "met" : "miss"}]]
        if {$band ne {}} {
            set inside [expr {abs($value - $centre) <= $half}]
            lappend rows [row band [list $net] [list $value] $value $band [expr {$inside ? "met" : "fail"}]]
        }
    }
    foreach clock [listed $entry clocks] {
        foreach pair [listed $entry coupling] {
            set values [lmap net $pair {coupling $netlist $clock $net}]
            set figure [expr {abs([lindex $values 0] - [lindex $values 1])}]
            set aim [dict get $aims imbalance]
            lappend rows [row clock [list $clock {*}$pair] $values $figure $aim [expr {$figure < $aim ? "met" : "miss"}]]
        }
    }
    return $rows
}

# Rows whose verdict is the one given
proc ::nicktrim::pairs::verdicts {rows verdict} {
    set found {}
    foreach row $rows {
        if {[dict get $row verdict] eq $verdict} {
            lappend found "[dict get $row kind] [join [dict get $row nets] /]"
        }
    }
    return $found
}

# The table of one cell as text
proc ::nicktrim::pairs::report {cell path rows} {
    set lines [list "pairs: $cell, extracted capacitors of '$path' in fF, devices excluded" \
        [format "%-8s %-10s %-10s %-10s %9s %9s %11s %12s  %s" item clock "net a" "net b" a b figure aim verdict]]
    foreach row $rows {
        set nets [dict get $row nets]
        set values [lmap value [dict get $row values] {format %.3f $value}]
        set figure [dict get $row figure]
        set aim [dict get $row aim]
        switch -- [dict get $row kind] {
            pair {
                set nets [list - {*}$nets]
                set figure [format "%.2f %%" [expr {100 * $figure}]]
                set aim [format "<= %g %%" [expr {100 * $aim}]]
            }
            quiet {
                set nets [list - {*}$nets -]
                lappend values -
                set figure [format "%.3f fF" $figure]
                set aim -
            }
            summing {
                set nets [list - {*}$nets -]
                lappend values -
                set figure [format "%.3f fF" $figure]
                set aim [format "<= %g fF" $aim]
            }
            band {
                set nets [list - {*}$nets -]
                lappend values -
                set figure [format "%.3f fF" $figure]
                set aim [format "%g +/- %g fF" {*}$aim]
            }
            clock {
                set figure [format "%.4f fF" $figure]
                set aim [format "< %g fF" $aim]
            }
        }
        lappend lines [format "%-8s %-10s %-10s %-10s %9s %9s %11s %12s  %s" \
            [dict get $row kind] {*}$nets {*}$values $figure $aim [dict get $row verdict]]
    }
    set misses [verdicts $rows miss]
    set fails [verdicts $rows fail]
    set summary "pairs: $cell: [llength $rows] rows"
    if {$misses ne {}} {
        append summary ", [llength $misses] missed the aim ([join $misses {, }])"
    }
    if {$fails ne {}} {
        append summary ", [llength $fails] outside the band ([join $fails {, }])"
    }
    if {$misses eq {} && $fails eq {}} {
        append summary ", every aim met"
    }
    lappend lines $summary
    return [join $lines \n]
}
