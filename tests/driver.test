source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests driver]
file mkdir $folder
set targets [::nicktrim::size::read_targets [file join $root design targets.tcl]]
set design [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set configuration [file join $root signoff subpath.toml]

# the driver's section of the committed targets with one entry replaced
proc changed {name entry} {
    set result $::targets
    dict set result reset_driver $name $entry
    return $result
}

proc without {name} {
    set result $::targets
    dict unset result reset_driver $name
    return $result
}

# targets
test driver-targets-1 {targets without the driver's section fail} -body {
    error_of {::nicktrim::driver::entries [dict remove $targets reset_driver]}
} -result {driver: the targets have no reset_driver section}

test driver-targets-2 {an unknown kind fails} -body {
    error_of {::nicktrim::driver::entries [changed mpr {wide sg13_hv_pmos l 0.4}]}
} -result {driver: reset_driver mpr has kind 'wide', not one of aims wire coupling copy fixed same pmos_of balance source}

test driver-targets-3 {a missing key fails} -body {
    error_of {::nicktrim::driver::entries [changed mpr {fixed sg13_hv_pmos l 0.4 wf 4.0}]}
} -result {driver: reset_driver mpr: missing 'nf'}

test driver-targets-4 {a key that the kind does not take fails} -body {
    error_of {::nicktrim::driver::entries [changed mpr {fixed sg13_hv_pmos l 0.4 wf 4.0 nf 1 units 2}]}
} -result {driver: reset_driver mpr: a fixed entry takes no 'units'}

test driver-targets-5 {an odd count of fields fails} -body {
    error_of {::nicktrim::driver::entries [changed mpr {fixed sg13_hv_pmos l}]}
} -result {driver: reset_driver mpr is not a kind, a value and key-value pairs}

test driver-targets-6 {a source must set the edge of rst or rstb} -body {
    error_of {::nicktrim::driver::entries [changed mns {source a copy mnb l 0.45 finger 2.0}]}
} -result {driver: reset_driver mns: a source sets the edge of rst or rstb, not 'a'}

test driver-targets-7 {a twin or copy that is no entry fails} -body {
    list [error_of {::nicktrim::driver::entries [changed mpc {same mpx}]}] \
        [error_of {::nicktrim::driver::entries [changed mns {source rst copy mnx l 0.45 finger 2.0}]}]
} -result {{driver: reset_driver mpc: 'mpx' is no entry of reset_driver} {driver: reset_driver mns: 'mnx' is no entry of reset_driver}}

test driver-targets-8 {no aims entry, or two, fail} -body {
    list [error_of {::nicktrim::driver::entries [without gates]}] \
        [error_of {::nicktrim::driver::entries [changed more [dict get $targets reset_driver gates]]}]
} -result {{driver: reset_driver needs exactly one aims entry, not 0} {driver: reset_driver needs exactly one aims entry, not 2}}

test driver-targets-9 {a device of another kit fails} -body {
    error_of {::nicktrim::driver::entries [changed mpr {fixed nokit_pmos l 0.4 wf 4.0 nf 1}]}
} -result {driver: reset_driver mpr: unknown device 'nokit_pmos'}

# the aims
proc aims {args} {
    set entry [dict get $::targets reset_driver gates]
    foreach {key value} $args {
        set entry [lreplace $entry [expr {[lsearch -exact $entry $key] + 1}] [expr {[lsearch -exact $entry $key] + 1}] $value]
    }
    return [dict replace [dict get $::targets reset_driver] gates $entry]
}

test driver-aims-1 {the committed aims read in seconds and farads} -body {
    set gates [::nicktrim::driver::gates [dict get $targets reset_driver]]
    lmap key {corner edge low high spread skew ramp offset} {dict get $gates $key}
} -result {tt 80e-12 64e-12 96e-12 1.3 12e-12 100e-12 -4.6e-12}

test driver-aims-2 {a low bound that is not below the high one, or an aim outside them, fails} -body {
    list [error_of {::nicktrim::driver::gates [aims low 96e-12]}] [error_of {::nicktrim::driver::gates [aims edge 97e-12]}]
} -result {{driver: reset_driver gates: low must lie below high} {driver: reset_driver gates: the edge must lie between low and high}}

test driver-aims-4 {an offset that is no number fails, while a negative one is read} -body {
    list [error_of {::nicktrim::driver::gates [aims offset some]}] [dict get [::nicktrim::driver::gates [aims offset -1e-12]] offset]
} -result {{driver: reset_driver gates: 'offset' must be a number, not 'some'} -1e-12}

test driver-aims-5 {a wire on a net that the driver does not have fails} -body {
    error_of {::nicktrim::driver::gates [dict replace [dict get $::targets reset_driver] wire_q {wire q c 1e-15}]}
} -result {driver: reset_driver wire_q: 'q' is no net of reset_driver}

test driver-aims-6 {the wiring is read net by net, with the couplings apart} -body {
    set gates [::nicktrim::driver::gates [dict get $targets reset_driver]]
    list [dict get $gates wires rst] [lsearch -inline -index 0 [lsearch -all -inline -index 1 [dict get $gates couplings] rstb] rst]
} -result {19.93e-15 {rst rstb 5.04e-15}}

test driver-aims-3 {a spread under 1, or a word for a number, fails} -body {
    list [error_of {::nicktrim::driver::gates [aims spread 0.9]}] [error_of {::nicktrim::driver::gates [aims skew small]}]
} -result {{driver: reset_driver gates: a spread is 1 or more, not 0.9} {driver: reset_driver gates: 'skew' must be a positive number, not 'small'}}

# sizes from the knobs
test driver-resolve-1 {each kind gives its size} -body {
    set entries [dict get $targets reset_driver]
    set sizes [::nicktrim::driver::resolve $entries $design {mns 12 mps 41 mb1n 13.5}]
    lmap name {mr mpc ma1p mb1n mb1p mb3n mns mps} {
        lmap key {device l wf nf units} {dict get $sizes $name $key}
    }
} -result {{sg13_hv_nmos 2.00 4.55 4 1} {sg13_hv_pmos 1.80 2.80 1 1} {sg13_hv_pmos 0.40 2.00 4 1} {sg13_hv_nmos 0.45 6.75 2 1} {sg13_hv_pmos 0.40 6.75 4 1} {sg13_hv_nmos 0.45 6.75 2 1} {sg13_hv_nmos 0.45 4.00 12 1} {sg13_hv_pmos 0.45 4.00 41 1}}

test driver-resolve-3 {a copy of an entry that the sizes lack fails} -body {
    set entries [dict replace [dict get $targets reset_driver] mr {copy mb9 cell ota nf 4}]
    error_of {::nicktrim::driver::resolve $entries $design {mns 12 mps 41 mb1n 13.5}}
} -result {driver: reset_driver mr: the sizes have no ota mb9}

test driver-resolve-4 {pmos_of an entry that is no NMOS fails} -body {
    set entries [dict replace [dict get $targets reset_driver] ma1p {pmos_of mpr ratio 2.0 l 0.4}]
    error_of {::nicktrim::driver::resolve $entries $design {mns 12 mps 41 mb1n 13.5}}
} -result {driver: reset_driver ma1p: 'mpr' is no NMOS}

# judging the corners: each edge within its bounds, each edge's spread,
# and the skew, with values just inside and just past every limit
set gates [::nicktrim::driver::gates [dict get $targets reset_driver]]
proc corner_figures {pairs} {
    set result {}
    foreach {name values} $pairs {
        lassign $values fall rise skew
        dict set result $name [dict create rst_fall [expr {$fall * 1e-12}] rstb_rise [expr {$rise * 1e-12}] \
            skew [expr {$skew * 1e-12}] delay 3e-10]
    }
    return $result
}

test driver-misses-1 {edges on their bounds and a skew on its bound pass} -body {
    ::nicktrim::driver::misses [corner_figures {tt {80 80 0} slow {64.0 96.0 12.0} fast {74 74 -12.0}}] $gates
} -result {}

test driver-misses-2 {an edge just past either bound fails, whichever corner holds it} -body {
    list [::nicktrim::driver::misses [corner_figures {tt {80 80 0} slow {63.9 80 0}}] $gates] \
        [::nicktrim::driver::misses [corner_figures {tt {80 96.1 0} slow {80 80 0}}] $gates]
} -result {{{rst's fall at slow is 63.9 ps, outside 64 to 96 ps}} {{rstb's rise at tt is 96.1 ps, outside 64 to 96 ps}}}

test driver-misses-3 {a spread just past 1.3 fails in either order of the corners} -body {
    list [::nicktrim::driver::misses [corner_figures {tt {70 80 0} slow {91.1 80 0}}] $gates] \
        [::nicktrim::driver::misses [corner_figures {tt {91.1 80 0} slow {70 80 0}}] $gates] \
        [::nicktrim::driver::misses [corner_figures {tt {70 80 0} slow {91.0 80 0}}] $gates]
} -result {{{rst's fall spreads 1.301 to 1 over the corners, more than 1.3}} {{rst's fall spreads 1.301 to 1 over the corners, more than 1.3}} {}}

test driver-misses-4 {a skew just past the bound fails with either sign} -body {
    list [::nicktrim::driver::misses [corner_figures {tt {80 80 12.1}}] $gates] \
        [::nicktrim::driver::misses [corner_figures {tt {80 80 -12.1}}] $gates]
} -result {{{the skew at tt is +12.1 ps, beyond 12.0 ps}} {{the skew at tt is -12.1 ps, beyond 12.0 ps}}}

# one transient of the committed driver at tt, with the wiring and the
# bench's offset of the targets
set ::nicktrim::driver::tt_offset [dict get $gates offset]
set corner [::nicktrim::limits::corner $configuration tt]

test driver-figures-1 {the committed driver holds its aims at tt} -body {
    set figures [::nicktrim::driver::figures $design ihp-sg13g2 $corner $gates [file join $folder tt]]
    list [expr {abs([dict get $figures rst_fall] / 80e-12 - 1) <= 0.05}] \
        [expr {abs([dict get $figures rstb_rise] / 80e-12 - 1) <= 0.05}] \
        [expr {abs([dict get $figures skew]) <= 12e-12}] [expr {[dict get $figures delay] > 0}] \
        [expr {abs([dict get $figures skew] - [dict get $figures transient] - $::nicktrim::driver::tt_offset) < 1e-15}]
} -result {1 1 1 1 1}

test driver-figures-2 {sizes without the driver fail} -body {
    error_of {::nicktrim::driver::figures [dict remove $design reset_driver] ihp-sg13g2 $corner $gates [file join $folder none]}
} -result {netlist: the sizes have no cell 'reset_driver'}

test driver-figures-3 {a driver whose rstb never rises fails rather than reading an edge} -body {
    set broken $design
    dict set broken reset_driver mps nf 1
    dict set broken reset_driver mps wf 0.5
    error_of {::nicktrim::driver::figures $broken ihp-sg13g2 $corner $gates [file join $folder weak]}
} -match glob -result {reset: rstb: no rise through * V from *}

# the sizing's balance needs its range to bracket the target
test driver-size-1 {a balance range that cannot reach zero skew fails} -body {
    set narrow [changed mb1n {balance sg13_hv_nmos l 0.45 from 2.0 to 2.5 step 0.5 finger 8.0}]
    set setup [dict create entries [dict get $narrow reset_driver] sizes $design kit ihp-sg13g2 gates $gates \
        folder [file join $folder narrow] sizing $corner]
    error_of {::nicktrim::driver::fit_skew $setup {mns 12 mps 41 mb1n 2.0} mb1n {2.00 2.50} 0.0}
} -match glob -result {driver: reset_driver mb1n: no width from 2.00 to 2.50 um brings the skew to +0.0 ps at tt (+* ps to +* ps)}

# the wiring of an extracted integrator
proc extracted_file {name lines} {
    makeFile [join [list "* integrator, extracted" ".subckt integrator vdd vss" {*}$lines ".ends"] \n] $name
}
set every_net {}
foreach net {a1 a2 a b1 b2 b3 b pbias nbias xn xp} {
    lappend every_net "Cw_$net xdriver_$net vss 1e-15"
}

test driver-wiring-1 {caps to other nets count to ground, a pair of the driver's nets at 0.5 fF or more stays a coupling} -body {
    set path [extracted_file wiring.spice [list {*}$every_net "Cw1 rst vss 20e-15" "Cw2 rstb sump 3e-15" \
        "Cw3 rst rstb 5e-15" "Cw4 xdriver_a xdriver_a2 0.5e-15" "Cw5 xdriver_b xdriver_b3 0.49e-15" \
        "Cw6 reset xdriver_a1 4e-15" "Cw7 inp sump 9e-15"]]
    set wiring [::nicktrim::driver::wiring $path]
    list [lmap net {rst rstb a a2 b b3 a1} {format %.2f [expr {[dict get $wiring wires $net] * 1e15}]}] \
        [lmap coupling [dict get $wiring couplings] {lreplace $coupling 2 2 [format %.2f [expr {[lindex $coupling 2] * 1e15}]]}]
} -result {{20.00 3.00 1.00 1.00 1.49 1.49 5.00} {{rst rstb 5.00} {a a2 0.50}}}

test driver-wiring-2 {the target entries carry each net and coupling in fF} -body {
    ::nicktrim::driver::wiring_text {wires {rst 2e-14 a 1e-15} couplings {{rst rstb 5e-15}}}
} -result {    wire_a        {wire a c 1.00e-15}
    wire_rst      {wire rst c 20.00e-15}
    couple_rst_rstb {coupling rst to rstb c 5.00e-15}}

test driver-wiring-3 {a netlist without one of the driver's nets fails} -body {
    set path [extracted_file short.spice [list {*}[lrange $every_net 1 end] "Cw1 rst vss 20e-15" "Cw2 rstb vss 20e-15"]]
    error_of {::nicktrim::driver::wiring $path}
} -result {driver: '*short.spice' gives no wiring of the driver's net a1} -match glob

test driver-wiring-4 {a garbled capacitor, a netlist without capacitors, and a missing file fail} -body {
    list [error_of {::nicktrim::driver::wiring [extracted_file garbled.spice [list "Cw1 rst vss 2x"]]}] \
        [error_of {::nicktrim::driver::wiring [extracted_file empty.spice {}]}] \
        [error_of {::nicktrim::driver::wiring [file join $folder none.spice]}]
} -match glob -result {{driver: '*garbled.spice' line 3 is no capacitor of two nets and a value: 'Cw1 rst vss 2x'} {driver: '*empty.spice' holds no capacitor} {driver: cannot read '*none.spice'}}

test driver-extracted-1 {MOS lines take pre_layout=0 and other lines stay} -body {
    list [::nicktrim::driver::extracted "XMNW xn a vss vss sg13_hv_nmos w=30u l=0.45u ng=3"] \
        [::nicktrim::driver::extracted ".ends reset_driver"]
} -result {{XMNW xn a vss vss sg13_hv_nmos w=30u l=0.45u ng=3 pre_layout=0} {.ends reset_driver}}

# predict's table, at the corners of a configuration of one corner
test driver-predict-1 {predict writes one row a corner in ps} -body {
    set config [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\nres = \"typ\"\ncap = \"typ\"\n" one.toml]
    set path [file join $folder predict reset_driver.csv]
    ::nicktrim::driver::predict $design $targets $config [file join $folder predict runs] $path
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 1] [llength $lines] [regexp {^tt,[0-9.]+,[0-9.]+,-?[0-9.]+,[0-9.]+$} [lindex $lines 2]]
} -result {corner,rst_fall_ps,rstb_rise_ps,skew_ps,delay_ps 3 1}

cleanupTests
