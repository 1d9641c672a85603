# Predicted figures against the schematic's operating point, AC and loop gain

namespace eval ::nicktrim::verify {
    # MOS figures of a prediction file and the ngspice vector of each
    variable quantities {id ids gm gm gds gds vdsat vdss}

    # figures printed by the ota_ac bench and by the loop bench's margins
    variable ota_figures {dc_gain_db unity_mhz}
    variable loop_figures {loop_unity_mhz unity_mhz phase_margin_deg phase_margin_deg
        cm_phase_margin_deg cm_phase_margin_deg}

    # figures that only the prediction gives; printed, never judged
    variable predicted_only {reset_tau_ns}

    # A row fails when |predicted / simulated - 1| is above ratio_limit,
    # or a phase margin is more than degree_limit off. The DC gain is
    # compared as a linear gain.
    variable ratio_limit 0.2
    variable degree_limit 5.0
    variable gated {gm dc_gain_db unity_mhz loop_unity_mhz phase_margin_deg cm_phase_margin_deg}
    variable margins {phase_margin_deg cm_phase_margin_deg}
}

proc ::nicktrim::verify::fail {message} {
    return -code error -errorcode {NICKTRIM VERIFY} "verify: $message"
}

# Reading

# A prediction file as a dict from {figure item} to value, in file order
proc ::nicktrim::verify::read_predictions {path corner} {
    if {![file exists $path]} {
        fail "no prediction file '$path' (run nicktrim predict)"
    }
    if {![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set named ""
    set header 0
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match #* $line]} {
            if {[regexp {^#\s*corner\s+(\S+)\s*$} $line -> name]} {
                if {$named ne "" && $name ne $named} {
                    fail "'$path' line $number: names corner $name after $named"
                }
                set named $name
            }
            continue
        }
        if {!$header} {
            if {$line ne "figure,item,value"} {
                fail "'$path' line $number: expected the header 'figure,item,value', not '$line'"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 3} {
            fail "'$path' line $number: cannot read '$line'"
        }
        lassign [lmap field $fields {string trim $field}] figure item value
        if {![regexp {^[a-z][a-z0-9_]*$} $figure] || ![regexp {^[a-z][a-z0-9_]*$} $item]} {
            fail "'$path' line $number: cannot read '$line'"
        }
        if {![::nicktrim::finite $value]} {
            fail "'$path' line $number: $figure of $item is '$value', not a number"
        }
        if {[dict exists $result [list $figure $item]]} {
            fail "'$path' line $number: $figure of $item given twice"
        }
        dict set result [list $figure $item] $value
    }
    if {$named eq ""} {
        fail "'$path' names no corner"
    }
    if {$named ne $corner} {
        fail "'$path' holds corner $named, not $corner"
    }
    if {!$header} {
        fail "'$path' has no header 'figure,item,value'"
    }
    if {[dict size $result] == 0} {
        fail "'$path' has no rows"
    }
    return $result
}

# MOS instances of one subcircuit of a netlist, as item and device
# pairs; the item is the instance name in lower case without its x
proc ::nicktrim::verify::instances {path cell} {
    if {![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set found 0
    set ended 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".subckt"} break
        if {[lindex $words 0] eq ".ends"} {
            set ended 1
            break
        }
        if {![string match x* [lindex $words 0]]} continue
        foreach device {sg13_hv_nmos sg13_hv_pmos} {
            if {$device in $words} {
                lappend result [string range [lindex $words 0] 1 end] $device
            }
        }
    }
    if {!$found} {
        fail "'$path' has no subcircuit $cell"
    }
    if {!$ended} {
        fail "'$path': subcircuit $cell has no .ends"
    }
    if {[llength $result] == 0} {
        fail "'$path': subcircuit $cell has no MOS device"
    }
    return $result
}

# Decks

# ngspice vectors of the MOS figures of instances inside instance prefix
proc ::nicktrim::verify::vectors {prefix instances} {
    variable quantities
    set result {}
    foreach {item device} $instances {
        foreach {figure quantity} $quantities {
            lappend result [list $figure $item] "@n.$prefix.x$item.n$device\[$quantity\]"
        }
    }
    return $result
}

# A bench deck as signoff lays it out, with a print of each vector after
# its op line. The prints go to op.txt, a file of their own, so that no
# other output of the run can fall between them.
proc ::nicktrim::verify::deck {path header includes vectors} {
    if {![file readable $path]} {
        fail "cannot read bench '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    set printed 0
    foreach line [lrange $lines 1 end] {
        lappend body $line
        if {!$printed && [string trim $line] eq "op"} {
            set redirect >
            foreach vector $vectors {
                lappend body "print $vector $redirect op.txt"
                set redirect >>
            }
            set printed 1
        }
    }
    if {!$printed} {
        fail "bench '$path' has no op line"
    }
    return [join [list [lindex $lines 0] $header {*}$includes {*}$body] \n]
}

# Figures of a vector map from the op.txt of a run
proc ::nicktrim::verify::read_vectors {folder map} {
    set path [file join $folder op.txt]
    if {![file readable $path]} {
        fail "no operating point in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [finite [::nicktrim::ngspice::values $text {}] [dict values $map] $folder]
    return [dict map {key vector} $map {dict get $values $vector}]
}

# The named values, each a plain finite number; ngspice's values reader
# takes nan and inf for numbers and leaves out a value that is not one
proc ::nicktrim::verify::finite {values names folder} {
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "the run in $folder gives no number for $name"
        }
        set value [dict get $values $name]
        if {![::nicktrim::finite $value]} {
            fail "the run in $folder gives '$value' for $name"
        }
        dict set result $name $value
    }
    return $result
}

# Simulation

# Runs the ota_ac and loop benches of each corner in parallel, each in
# build/CORNER/BENCH, and returns a dict from corner to its simulated
# figures, keyed as the predictions are
proc ::nicktrim::verify::simulate {root limits corner_names cells build workers} {
    variable ota_figures
    variable loop_figures
    set kit [::nicktrim::limits::kit $limits]
    set cells [file normalize $cells]
    set ota [instances [file join $cells ota.spice] ota]
    set network [instances [file join $cells integrator_network.spice] integrator_network]
    set ota_vectors [vectors xdut $ota]
    set network_vectors [vectors xnet $network]
    set benches [file join $root benches]
    set includes [dict create \
        ota_ac [list ".include [file join $cells ota.spice]"] \
        loop [list ".include [file join $cells ota.spice]" ".include [file join $cells integrator_network.spice]"]]
    set printed [dict create ota_ac [dict values $ota_vectors] loop [dict values $network_vectors]]

    set jobs {}
    foreach name $corner_names {
        set header [::nicktrim::ngspice::header $kit [::nicktrim::limits::corner $limits $name]]
        foreach bench {ota_ac loop} {
            set folder [file join $build $name $bench]
            file delete -force $folder
            lappend jobs [list $folder [deck [file join $benches $bench.sp] $header \
                [dict get $includes $bench] [dict get $printed $bench]]]
        }
    }
    variable outputs
    array unset outputs
    ::nicktrim::ngspice::run_all $kit $jobs $workers ::nicktrim::verify::keep

    # a corner whose outputs do not read fails alone, and the others go on
    set result [dict create]
    set errors [dict create]
    foreach name $corner_names {
        if {[catch {
            set folder [file join $build $name ota_ac]
            set figures [read_vectors $folder $ota_vectors]
            set values [finite [::nicktrim::ngspice::values $outputs($folder) {}] $ota_figures $folder]
            foreach figure $ota_figures {
                dict set figures [list $figure ota] [dict get $values $figure]
            }

            set folder [file join $build $name loop]
            set figures [dict merge $figures [read_vectors $folder $network_vectors]]
            set margins [::nicktrim::loop::figures [file join $folder loop.txt]]
            foreach {figure source} $loop_figures {
                dict set figures [list $figure integrator] [dict get $margins $source]
            }
        } message]} {
            dict set errors $name $message
        } else {
            dict set result $name $figures
        }
    }
    return [dict create figures $result network [dict keys $network] errors $errors]
}

proc ::nicktrim::verify::keep {folder output} {
    variable outputs
    set outputs($folder) $output
}

# Comparison

# One row: its ratio, the difference for a phase margin, and whether it
# fails. predicted or simulated may be "" when that side is missing.
proc ::nicktrim::verify::judge {figure item corner predicted simulated} {
    variable ratio_limit
    variable degree_limit
    variable gated
    variable margins
    variable predicted_only
    set row [dict create figure $figure item $item corner $corner predicted $predicted \
        simulated $simulated ratio "" difference "" failed 0 note ""]
    if {$predicted eq ""} {
        return [dict replace $row failed 1 note "no prediction"]
    }
    if {$simulated eq ""} {
        if {$figure in $predicted_only} {
            return [dict replace $row note "prediction only"]
        }
        return [dict replace $row failed 1 note "not simulated"]
    }
    if {$figure eq "dc_gain_db"} {
        dict set row ratio [expr {pow(10, ($predicted - $simulated) / 20.0)}]
    } elseif {$simulated != 0} {
        dict set row ratio [expr {double($predicted) / $simulated}]
    }
    if {$figure in $margins} {
        dict set row difference [expr {double($predicted) - $simulated}]
        if {abs([dict get $row difference]) > $degree_limit} {
            dict set row failed 1
        }
    } elseif {$figure in $gated} {
        if {[dict get $row ratio] eq ""} {
            return [dict replace $row failed 1 note "simulated value is zero"]
        }
        if {abs([dict get $row ratio] - 1) > $ratio_limit} {
            dict set row failed 1
        }
    }
    return $row
}

# The simulated figures to compare. The reset switches are off in the
# loop bench, so the network's devices are compared only when the
# prediction gives one of them, and then every one of them.
proc ::nicktrim::verify::select {figures network predicted} {
    foreach key [dict keys $predicted] {
        if {[lindex $key 1] in $network} {
            return $figures
        }
    }
    return [dict filter $figures script {key value} {expr {[lindex $key 1] ni $network}}]
}

# Rows of one corner: every simulated figure and the prediction-only
# ones in a fixed order, then predictions that have no simulated twin
proc ::nicktrim::verify::compare {corner predicted simulated} {
    variable predicted_only
    # the gain factor and the output zero error are nicktrim oze's
    set predicted [dict filter $predicted script {key value} {
        expr {[lindex $key 0] ni $::nicktrim::oze::figures}
    }]
    set rows {}
    set keys [dict keys $simulated]
    foreach figure $predicted_only {
        lappend keys [list $figure integrator]
    }
    foreach key [dict keys $predicted] {
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    foreach key $keys {
        lassign $key figure item
        set value ""
        if {[dict exists $predicted $key]} {
            set value [dict get $predicted $key]
        }
        set twin ""
        if {[dict exists $simulated $key]} {
            set twin [dict get $simulated $key]
        }
        lappend rows [judge $figure $item $corner $value $twin]
    }
    return $rows
}

# The row of each gated figure that is furthest off, as figure and row
# pairs; a tie keeps the first
proc ::nicktrim::verify::worst {rows} {
    variable gated
    variable margins
    set result [dict create]
    foreach figure $gated {
        set distance -1
        foreach row $rows {
            if {[dict get $row figure] ne $figure} continue
            if {$figure in $margins} {
                set value [dict get $row difference]
                if {$value eq ""} continue
                set off [expr {abs($value)}]
            } else {
                set value [dict get $row ratio]
                if {$value eq ""} continue
                set off [expr {abs($value - 1)}]
            }
            if {$off > $distance} {
                set distance $off
                dict set result $figure $row
            }
        }
    }
    return $result
}

# Report

proc ::nicktrim::verify::value {text format} {
    if {$text eq ""} {
        return -
    }
    return [format $format $text]
}

# One line a row, failed rows marked FAIL at the start
proc ::nicktrim::verify::table {rows} {
    set pattern "%-4s %-20s %-11s %-6s %11s %11s %7s %7s  %s"
    set lines [list [string trimright [format $pattern "" figure item corner predicted simulated ratio "diff" ""]]]
    foreach row $rows {
        set mark [expr {[dict get $row failed] ? "FAIL" : ""}]
        lappend lines [string trimright [format $pattern $mark [dict get $row figure] [dict get $row item] \
            [dict get $row corner] [value [dict get $row predicted] %.4g] [value [dict get $row simulated] %.4g] \
            [value [dict get $row ratio] %.3f] [value [dict get $row difference] %+.1f] [dict get $row note]]]
    }
    return $lines
}

proc ::nicktrim::verify::summary {rows} {
    variable gated
    variable margins
    set picked [worst $rows]
    set lines {}
    foreach figure $gated {
        if {![dict exists $picked $figure]} {
            lappend lines [format "worst %-20s none compared" $figure]
            continue
        }
        set row [dict get $picked $figure]
        set where "[dict get $row item] at [dict get $row corner]"
        if {$figure in $margins} {
            lappend lines [format "worst %-20s %+.1f deg (%s)" $figure [dict get $row difference] $where]
        } else {
            lappend lines [format "worst %-20s ratio %.3f (%s)" $figure [dict get $row ratio] $where]
        }
    }
    return $lines
}

# Compares the predictions of the named corners with the benches and
# prints the table through the command report. A check that cannot run
# is printed and counted as one failed row. Returns the failed count.
proc ::nicktrim::verify::run {root limits corner_names cells predictions build workers {report puts}} {
    variable gated
    set errors {}
    set ready {}
    set predicted [dict create]
    foreach name $corner_names {
        if {[catch {
            ::nicktrim::limits::corner $limits $name
            dict set predicted $name [read_predictions [file join $predictions $name.csv] $name]
        } message]} {
            lappend errors $message
        } else {
            lappend ready $name
        }
    }

    set rows {}
    if {[llength $ready]} {
        if {[catch {simulate $root $limits $ready $cells $build $workers} simulated]} {
            lappend errors $simulated
        } else {
            dict for {name message} [dict get $simulated errors] {
                lappend errors $message
            }
            foreach name [dict keys [dict get $simulated figures]] {
                set wanted [dict get $predicted $name]
                set figures [select [dict get $simulated figures $name] [dict get $simulated network] $wanted]
                lappend rows {*}[compare $name $wanted $figures]
            }
        }
    }

    # A run in which nothing else failed must have compared every gated
    # figure, or a run of no corner would pass.
    if {[llength $errors] == 0} {
        set picked [worst $rows]
        foreach figure $gated {
            if {![dict exists $picked $figure]} {
                lappend errors "verify: no row compares $figure"
            }
        }
    }

    foreach line [table $rows] {
        {*}$report $line
    }
    foreach message $errors {
        {*}$report "FAIL $message"
    }
    foreach line [summary $rows] {
        {*}$report $line
    }
    set failed [llength $errors]
    foreach row $rows {
        incr failed [dict get $row failed]
    }
    {*}$report "verify: [expr {[llength $rows] + [llength $errors]}] rows, $failed failed"
    return $failed
}
