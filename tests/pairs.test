source [file join [file dirname [file normalize [info script]]] common.tcl]

set here [file join $cases pairs]
set fixture [file join $root tests fixtures pairs integrator_network.spice]
set nicktrim [file join $root bin nicktrim]

proc netlist {name} {
    return [::nicktrim::pairs::read_netlist [file join $::here $name.spice] cell]
}

proc rows {name {band {}}} {
    set description [::nicktrim::pairs::description [file join $::here pairs.tcl]]
    return [::nicktrim::pairs::check [netlist $name] cell $description $band]
}

# kind, nets, figure to 4 decimals and verdict of each row
proc table {rows} {
    lmap row $rows {
        list [dict get $row kind] [join [dict get $row nets] /] [format %.4f [dict get $row figure]] [dict get $row verdict]
    }
}

proc described {name text} {
    return [::nicktrim::pairs::description [makeFile $text $name]]
}

# exit status and output of the front end
proc front {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::nicktrim pairs {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# aims

test pairs-aim-1 {every figure just inside its aim is met} -body {
    table [rows inside]
} -result {{pair p/n 0.0499 met} {quiet q 1.0000 -} {summing s 34.9990 met} {clock clk/p/n 0.0490 met}}

test pairs-aim-2 {every figure just past its aim is a miss} -body {
    table [rows past]
} -result {{pair p/n 0.0501 miss} {quiet q 1.0000 -} {summing s 35.0010 miss} {clock clk/p/n 0.0510 miss}}

test pairs-aim-3 {the larger net second gives the same ratio and imbalance} -body {
    table [rows swapped]
} -result {{pair p/n 0.0501 miss} {quiet q 1.0000 -} {summing s 35.0010 miss} {clock clk/p/n 0.0510 miss}}

test pairs-aim-4 {each pair's two figures are kept in the order named} -body {
    list [lmap value [dict get [lindex [rows past] 0] values] {format %.3f $value}] \
        [lmap value [dict get [lindex [rows swapped] 0] values] {format %.3f $value}]
} -result {{10.501 10.000} {10.000 10.501}}

test pairs-aim-5 {the ratio is the larger over the smaller minus one, either way, and zero for a tie} -body {
    lmap pair {{10.5 10} {10 10.5} {10 10}} {format %.4f [::nicktrim::pairs::ratio {*}$pair]}
} -result {0.0500 0.0500 0.0000}

test pairs-aim-6 {a pair with a net of no capacitance has no ratio} -body {
    error_of {::nicktrim::pairs::ratio 0 1.5}
} -result {pairs: no ratio of 0 and 1.5 fF}

test pairs-aim-7 {the misses are named} -body {
    ::nicktrim::pairs::verdicts [rows past] miss
} -result {{pair p/n} {summing s} {clock clk/p/n}}

test pairs-aim-8 {the report prints every row and names the misses} -body {
    set text [::nicktrim::pairs::report cell past.spice [rows past]]
    list [llength [split $text \n]] [lindex [split $text \n] 2] [lindex [split $text \n] end]
} -result {7 {pair     -          p          n             10.501    10.000      5.01 %       <= 5 %  miss} {pairs: cell: 4 rows, 3 missed the aim (pair p/n, summing s, clock clk/p/n)}}

# band of the summing node

test pairs-band-1 {a summing node inside its band is met} -body {
    table [lrange [rows inside {34 1.0}] 2 3]
} -result {{summing s 34.9990 met} {band s 34.9990 met}}

test pairs-band-2 {a summing node just above or just below its band fails} -body {
    list [lindex [table [rows inside {34 0.998}]] 3] [lindex [table [rows inside {36 1.0}]] 3]
} -result {{band s 34.9990 fail} {band s 34.9990 fail}}

test pairs-band-3 {a band that is not a positive centre and half-width fails} -body {
    lmap band {{35} {35 1 2} {35 -1} {x 1} {0 1}} {error_of {rows inside $band}}
} -result {{pairs: a band is a centre and a half-width in fF, not '35'} {pairs: a band is a centre and a half-width in fF, not '35 1 2'} {pairs: a band needs a positive centre and half-width in fF, not '35 -1'} {pairs: a band needs a positive centre and half-width in fF, not 'x 1'} {pairs: a band needs a positive centre and half-width in fF, not '0 1'}}

# netlist reader

test pairs-netlist-1 {plates, transistors and resistors are not counted, and a continued line is} -body {
    set netlist [netlist devices]
    list [format %.3f [::nicktrim::pairs::total $netlist p]] [format %.3f [::nicktrim::pairs::coupling $netlist n p]] \
        [lsort [dict keys [dict get $netlist nets]]]
} -result {1.500 0.500 {n p vss}}

test pairs-netlist-2 {a net on no capacitor fails} -body {
    error_of {rows missing}
} -match glob -result {pairs: net 'n' is touched by no extracted capacitor in '*missing.spice'}

test pairs-netlist-3 {a net that is nowhere in the netlist fails} -body {
    error_of {::nicktrim::pairs::total [netlist inside] sumq}
} -match glob -result {pairs: net 'sumq' is touched by no extracted capacitor in '*inside.spice'}

test pairs-netlist-4 {a value with a stray letter fails} -body {
    error_of {netlist garbled}
} -match glob -result {pairs: '*garbled.spice' line 4: capacitor 'c2' has '2.0e-15x', not a plain number of farads of 0 or more}

test pairs-netlist-5 {a capacitor without its value fails} -body {
    error_of {netlist short}
} -match glob -result {pairs: '*short.spice' line 4: a capacitor takes two nets and a value, not 'C2 p n'}

test pairs-netlist-6 {a plate written as a C element with its model fails instead of counting} -body {
    error_of {netlist plate}
} -match glob -result {pairs: '*plate.spice' line 4: capacitor 'c2' has 'cap_cmim', not a plain number of farads of 0 or more}

test pairs-netlist-7 {a netlist of devices only fails} -body {
    error_of {netlist empty}
} -match glob -result {pairs: '*empty.spice' holds no extracted capacitor}

test pairs-netlist-8 {a missing netlist fails} -body {
    error_of {::nicktrim::pairs::read_netlist [file join $here no_such.spice] cell}
} -match glob -result {pairs: cannot read '*no_such.spice'}

test pairs-netlist-9 {a file of no bytes fails} -body {
    set path [makeFile "" nothing.spice]
    close [open $path w]
    error_of {::nicktrim::pairs::read_netlist $path cell}
} -match glob -result {pairs: '*nothing.spice' holds no subcircuit 'cell'}

test pairs-netlist-10 {another cell's netlist fails} -body {
    error_of {::nicktrim::pairs::read_netlist [file join $here inside.spice] ota}
} -match glob -result {pairs: '*inside.spice' line 3 opens subcircuit 'cell', not 'ota'}

test pairs-netlist-11 {a netlist cut before .ends fails} -body {
    error_of {::nicktrim::pairs::read_netlist [makeFile ".subckt cell p vss\nC1 p vss 1e-15" cut.spice] cell}
} -match glob -result {pairs: '*cut.spice' ends inside subcircuit 'cell', with no .ends}

test pairs-netlist-12 {a source, a negative value, a second subcircuit and a name given twice fail} -body {
    lmap text {
        ".subckt cell p vss\nC1 p vss 1e-15\nV1 p vss 1\n.ends"
        ".subckt cell p vss\nC1 p vss -1e-15\n.ends"
        ".subckt cell p vss\nC1 p vss 1e-15\n.ends\n.subckt cell p vss\n.ends"
        ".subckt cell p vss\nC1 p vss 1e-15\nC1 p vss 2e-15\n.ends"
        "C1 p vss 1e-15\n.subckt cell p vss\n.ends"
    } {
        string map [list [file join [temporaryDirectory] bad.spice] BAD] \
            [error_of {::nicktrim::pairs::read_netlist [makeFile $text bad.spice] cell}]
    }
} -result {{pairs: 'BAD' line 3 is not a capacitor, device or subcircuit line: 'v1'} {pairs: 'BAD' line 2: capacitor 'c1' has '-1e-15', not a plain number of farads of 0 or more} {pairs: 'BAD' line 4 opens a second subcircuit; an extracted netlist is flat} {pairs: 'BAD' line 3 names capacitor 'c1' twice} {pairs: 'BAD' line 1: capacitor 'c1' lies outside subcircuit 'cell'}}

test pairs-netlist-13 {capacitors between the same two nets add, either way round} -body {
    set netlist [::nicktrim::pairs::read_netlist [makeFile ".subckt cell p n vss\nC1 p n 1e-15\nC2 n p 2e-15\nC3 P VSS 4e-15\n.ends" sum.spice] cell]
    lmap figure [list [::nicktrim::pairs::coupling $netlist p n] [::nicktrim::pairs::coupling $netlist n p] \
        [::nicktrim::pairs::total $netlist p] [::nicktrim::pairs::coupling $netlist n vss]] {format %.3f $figure}
} -result {3.000 3.000 7.000 0.000}

# description

test pairs-description-1 {the project's description reads} -body {
    set description [::nicktrim::pairs::description]
    list [dict get $description aims] [dict keys [dict get $description cells]]
} -result {{pair 0.05 summing 35 imbalance 0.05} {ota integrator_network integrator reset_driver}}

test pairs-description-2 {a missing description fails} -body {
    error_of {::nicktrim::pairs::description [file join $here no_such.tcl]}
} -match glob -result {pairs: cannot read '*no_such.tcl'}

test pairs-description-3 {a cell that is not described fails} -body {
    set description [::nicktrim::pairs::description [file join $here pairs.tcl]]
    error_of {::nicktrim::pairs::check [netlist inside] comparator $description}
} -match glob -result {pairs: '*pairs.tcl' describes no cell 'comparator'}

test pairs-description-4 {garbled descriptions fail} -body {
    lmap text {
        "cell {pairs {{p n}}}"
        "aims {pair 0.05 summing 35} cell {pairs {{p n}}}"
        "aims {pair 0.05 summing 35 imbalance x} cell {pairs {{p n}}}"
        "aims {pair 0.05 summing 35 imbalance 0.05}"
        "aims {pair 0.05 summing 35 imbalance 0.05} cell {pairs {{p n q}}}"
        "aims {pair 0.05 summing 35 imbalance 0.05} cell {pairs {{p p}}}"
        "aims {pair 0.05 summing 35 imbalance 0.05} cell {pairs {{p n}} nets {q}}"
        "aims {pair 0.05 summing 35 imbalance 0.05} cell {clocks {clk}}"
        "aims {pair 0.05 summing 35 imbalance 0.05} cell {quiet {}}"
        "aims {pair 0.05 summing 35 imbalance 0.05} cell \{pairs"
    } {
        string map [list [file join [temporaryDirectory] bad.tcl] BAD] [error_of {described bad.tcl $text}]
    }
} -result {{pairs: 'BAD' gives no aims} {pairs: 'BAD': aims must give each of pair summing imbalance once} {pairs: 'BAD': aim imbalance must be a positive number, not 'x'} {pairs: 'BAD' describes no cell} {pairs: 'BAD': cell pairs: 'p n q' is not two different nets} {pairs: 'BAD': cell pairs: 'p p' is not two different nets} {pairs: 'BAD': cell: unknown key 'nets', not one of pairs quiet summing clocks coupling} {pairs: 'BAD': cell needs both clocks and coupling, or neither} {pairs: 'BAD': cell quiet names no net} {pairs: 'BAD' is not a Tcl dict}}

# the extracted network against a sum by hand

test pairs-hand-1 {sump of the extracted network is the sum of its twelve capacitors} -body {
    # grep -E '^C\S* (\S+ sump|sump \S+) ' tests/fixtures/pairs/integrator_network.spice,
    # in fF: Cw6 to inn, Cw15 inp, Cw21, Cw26 and Cw30 the floating
    # resistor junctions, Cw39 outn, Cw45 outp, Cw50 rst, Cw54 rstb,
    # Cw57 sumn, Cw60 vdd, Cw61 vss
    #   0.44911 + 0.01826 + 0.01195 + 0.01154 + 0.05862 + 10.1893 + 2.56072
    #   + 0.3198 + 0.38948 + 6.41533 + 1.18941 + 13.8105 = 35.42402
    set netlist [::nicktrim::pairs::read_netlist $fixture integrator_network]
    format %.5f [::nicktrim::pairs::total $netlist sump]
} -result 35.42402

test pairs-hand-2 {the reset clocks' imbalance to the summing nodes by hand} -body {
    # rst: Cw50 to sump 0.3198 fF, Cw49 to sumn 0.31987 fF, 0.00007 apart;
    # rstb: Cw54 to sump 0.38948 fF, Cw53 to sumn 0.38981 fF, 0.00033 apart
    set description [::nicktrim::pairs::description]
    set netlist [::nicktrim::pairs::read_netlist $fixture integrator_network]
    lmap row [::nicktrim::pairs::check $netlist integrator_network $description] {
        if {[dict get $row kind] ne "clock" || [lindex [dict get $row nets] 1] ne "sump"} continue
        format %.5f [dict get $row figure]
    }
} -result {0.00007 0.00033}

# front end

test pairs-front-1 {a miss is printed and exits 0, and fails with --strict} -body {
    set description [file join $here pairs.tcl]
    set loose [front cell [file join $here past.spice] --pairs $description]
    set strict [front cell [file join $here past.spice] --pairs $description --strict]
    list [lindex $loose 0] [lindex [split [lindex $loose 1] \n] end] [lindex $strict 0]
} -result {0 {pairs: cell: 4 rows, 3 missed the aim (pair p/n, summing s, clock clk/p/n)} 1}

test pairs-front-2 {every aim met exits 0 with --strict} -body {
    set result [front cell [file join $here inside.spice] --pairs [file join $here pairs.tcl] --strict]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} -result {0 {pairs: cell: 4 rows, every aim met}}

test pairs-front-3 {a summing node outside its band fails without --strict} -body {
    set result [front cell [file join $here inside.spice] --pairs [file join $here pairs.tcl] --band 36 1]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} -result {1 {pairs: cell: 5 rows, 1 outside the band (band s)}}

test pairs-front-4 {a missing netlist, a missing net and a garbled line fail} -body {
    lmap name {no_such missing garbled} {
        lindex [front cell [file join $here $name.spice] --pairs [file join $here pairs.tcl]] 0
    }
} -result {1 1 1}

test pairs-front-5 {a missing argument or an unknown option prints the usage} -body {
    list [lindex [front cell] 0] [lindex [front cell [file join $here inside.spice] --loose] 0] \
        [lindex [front cell [file join $here inside.spice] --band 35] 0]
} -result {2 2 2}

# the band from the wiring entry of the network's targets (design review C3)
proc targets_with {name wiring} {
    set channel [open [file join $::root design targets.tcl]]
    set text [read $channel]
    close $channel
    if {[regsub -line {^(\s+)wiring\s+\{.*\}\s*$} $text "\\1$wiring" text] != 1} {
        error "no wiring line in design/targets.tcl"
    }
    return [makeFile $text $name]
}

test pairs-target-1 {the band is read from the wiring entry in fF} -body {
    ::nicktrim::pairs::target_band [targets_with centred.tcl {wiring {wiring 35e-15 band 15e-15 run test}}]
} -result {35.0 15.0}

test pairs-target-2 {a summing node just inside the band read from the targets is met, and one just outside fails} -body {
    set inside [front cell [file join $here inside.spice] --pairs [file join $here pairs.tcl] \
        --targets [targets_with inside_band.tcl {wiring {wiring 36e-15 band 1.0011e-15 run test}}]]
    set outside [front cell [file join $here inside.spice] --pairs [file join $here pairs.tcl] \
        --targets [targets_with outside_band.tcl {wiring {wiring 36e-15 band 1.0009e-15 run test}}]]
    list [lindex $inside 0] [lindex $outside 0] [lindex [split [lindex $outside 1] \n] end]
} -result {0 1 {pairs: cell: 5 rows, 1 outside the band (band s)}}

test pairs-target-3 {a wiring entry without a band, or with a band that is no positive number, fails} -body {
    list [error_of {::nicktrim::pairs::target_band [targets_with no_band.tcl {wiring {wiring 35e-15 run test}}]}] \
        [error_of {::nicktrim::pairs::target_band [targets_with bad_band.tcl {wiring {wiring 35e-15 band wide run test}}]}]
} -match glob -result {{pairs: '*no_band.tcl': the wiring entry wiring gives no band} {pairs: '*bad_band.tcl': the wiring entry wiring needs positive farads, not 'wide'}}

test pairs-target-4 {targets without a wiring entry fail, and so does a band given twice} -body {
    set plain [targets_with no_wiring.tcl {# no wiring}]
    list [error_of {::nicktrim::pairs::target_band $plain}] \
        [lindex [front cell [file join $here inside.spice] --pairs [file join $here pairs.tcl] --band 35 1 --targets $plain] 0]
} -match glob -result {{pairs: '*no_wiring.tcl' has no wiring entry in integrator_network} 2}

cleanupTests
