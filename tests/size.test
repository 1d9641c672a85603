source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests size]
file mkdir $folder
set tables [file join $root build tables]
set limits [file join $root signoff subpath.limits.toml]
set targets_path [file join $root design targets.tcl]

proc targets_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the real targets with one entry of the OTA replaced
proc changed_targets {name entry text} {
    set targets [::nicktrim::size::read_targets $::targets_path]
    dict set targets ota $entry $text
    return $targets
}

set context [dict create tables $tables passives {0.50 {a 100.0 b 260.0 c2 1.5e-15 c1 4e-17}} gm {m7a 1.2e-3}]

# targets that cannot be read
test size-targets-1 {a missing targets file fails} -body {
    error_of {::nicktrim::size::read_targets [file join $folder missing.tcl]}
} -match glob -result {size: cannot read '*missing.tcl'}

test size-targets-2 {a garbled targets file fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file garbled.tcl "kit ihp-sg13g2\ncorner tt\nota \{mb0 \{reference\}\n"]}
} -match glob -result {size: '*garbled.tcl' is not a Tcl dict}

test size-targets-3 {a kit that is not on this machine fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file nokit.tcl "kit nokit\ncorner tt\nota {}\n"]}
} -match glob -result {sizes: kit 'nokit' is not on this machine*}

test size-targets-4 {an unknown kind of entry fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file kind.tcl "kit ihp-sg13g2\ncorner tt\nota {mb0 {guess sg13_hv_nmos}}\n"]}
} -match glob -result {size: '*kind.tcl': ota mb0 has kind 'guess', not one of *}

test size-targets-5 {a missing key fails} -body {
    set targets [changed_targets missing mb0 {reference sg13_hv_nmos l 1.0 current 20e-6 vds 0.9 vsb 0 fingers 2}]
    error_of {::nicktrim::size::cell_entries $targets ota $context}
} -result {size: ota mb0: missing 'gm_id'}

test size-targets-6 {an unknown device fails} -body {
    set targets [changed_targets device mb0 {reference nokit l 1.0 current 20e-6 gm_id 6.3 vds 0.9 vsb 0 fingers 2}]
    error_of {::nicktrim::size::cell_entries $targets ota $context}
} -result {size: ota mb0: unknown device 'nokit'}

# the tables' range bounds the targets
test size-range-1 {a gm/ID above what the device reaches fails} -body {
    set targets [changed_targets high mb0 {reference sg13_hv_nmos l 1.0 current 20e-6 gm_id 40 vds 0.9 vsb 0 fingers 2}]
    error_of {::nicktrim::size::cell_entries $targets ota $context}
} -match glob -result {tables: gm_id 40 is outside the table*}

test size-range-2 {a length outside the tables fails} -body {
    set targets [changed_targets length m7a {single sg13_hv_nmos l 0.3 current 200e-6 gm_id 6.0 vds 1.65 vsb 0 finger 2.0}]
    error_of {::nicktrim::size::cell_entries $targets ota $context}
} -match glob -result {tables: l 0.3 is outside the table (0.45 to 4.0)}

# widths, copies and passives
test size-mos-1 {a reference's width is its current over the tables' ID/W at its gm/ID} -body {
    set targets [::nicktrim::size::read_targets $targets_path]
    set sizes [::nicktrim::size::cell_entries $targets ota $context]
    set point [::nicktrim::tables::lookup $tables sg13_hv_nmos tt 2.0 0.9 0 gm_id 6.3]
    set width [expr {20e-6 / [dict get $point id_w]}]
    set drawn [expr {[dict get $sizes mb0 wf] * [dict get $sizes mb0 nf]}]
    expr {abs($drawn - $width) <= 0.1 ? "ok" : "drawn $drawn um against $width um"}
} -result ok

test size-mos-2 {copies take whole fingers of their reference} -body {
    set targets [::nicktrim::size::read_targets $targets_path]
    set sizes [::nicktrim::size::cell_entries $targets ota $context]
    list [dict get $sizes m5 nf] [dict get $sizes mc5 nf] [dict get $sizes m6a nf] \
        [expr {[dict get $sizes m5 wf] == [dict get $sizes mb2 wf]}]
} -result {8 8 20 1}

test size-mos-3 {a copy rounds to the nearer whole finger, up or down} -body {
    set up [changed_targets up m5 {copy mb2 current 85.1e-6}]
    set down [changed_targets down m5 {copy mb2 current 84.9e-6}]
    list [dict get [::nicktrim::size::cell_entries $up ota $context] m5 nf] \
        [dict get [::nicktrim::size::cell_entries $down ota $context] m5 nf]
} -result {9 8}

# (12500 - 100) / 260 = 47.69 um, on the 0.05 um grid
test size-passive-1 {a bar's length inverts a + b l} -body {
    ::nicktrim::size::bar_length {a 100.0 b 260.0} 50e3 4
} -result 47.70

test size-passive-2 {a plate's side inverts c2 s^2 + c1 s} -body {
    # 1.5 fF/um2 and 0.04 fF/um: a 10 um plate is 150 fF + 0.4 fF
    ::nicktrim::size::plate_side {c2 1.5e-15 c1 4e-17} 150.4e-15 1
} -result 10.00

test size-passive-3 {the nulling resistor is the rule's multiple of 1/gm7} -body {
    set targets [::nicktrim::size::read_targets $targets_path]
    set sizes [::nicktrim::size::cell_entries $targets ota $context]
    # 2.8 / 1.2 mS = 2333 Ohm in one bar: (2333 - 100) / 260 = 8.59 um, on the grid
    dict get $sizes rza l
} -result 8.60

# the reset switch's limit from the plan's time constant (R2)
test size-switch-1 {the largest Ron leaves exactly the residual} -body {
    set ron [::nicktrim::size::ron_limit 1.1e-12 2780 [expr {2 * acos(-1) * 297e6}] 2.8 0.5e-3 23.5e-9]
    set tau [expr {$ron * 1.1e-12 + (1 + $ron / 2780) / (2 * acos(-1) * 297e6)}]
    list [format %.0f $ron] [format %.3g [expr {2.8 * exp(-23.5e-9 / $tau)}]]
} -result {1692 0.0005}

test size-switch-2 {an OTA too slow for the window fails} -body {
    error_of {::nicktrim::size::ron_limit 1.1e-12 2780 [expr {2 * acos(-1) * 50e6}] 2.8 0.5e-3 23.5e-9}
} -match glob -result {size: no switch is fast enough*}

# the committed sizes came from an earlier run of the same targets, so a
# fresh run from them must give them back byte for byte
test size-repeat-1 {sizing the network again gives the committed file unchanged} -body {
    set again [file join $folder again.tcl]
    exec sh -c {cd "$1" && tclsh bin/nicktrim size integrator -o "$2"} sh $root $again
    set channel [open $again]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $root design sizes.tcl]]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

# the power-up bound on the first-stage sinks (design review R15)
set configuration [file join $root signoff subpath.toml]
# the starved pair's figures below belong to the network of four plates
set committed [four_plate_sizes]

proc sink_run {name entry {nf 1}} {
    set targets [changed_targets $name m4a $entry]
    set sizes [dict get $::committed ota]
    dict set sizes m4a nf $nf
    dict set sizes m4b nf $nf
    set context [dict create configuration $::configuration all $::committed \
        folder [file join $::folder sink_$name]]
    ::nicktrim::size::sinks $targets $sizes $context
}

test size-sink-1 {a sink at 0.45 of the starved pair keeps its finger under a share of 0.46} -body {
    set sizes [sink_run keep {sink mb0 current 10e-6 share 0.46 corner slow_cold pair m1a}]
    list [dict get $sizes m4a nf] [dict get $sizes m4b nf]
} -result {1 1}

test size-sink-2 {the same sink under a share of 0.44 keeps one finger, narrowed} -body {
    set sizes [sink_run past {sink mb0 current 10e-6 share 0.44 corner slow_cold pair m1a}]
    list [dict get $sizes m4a nf] [dict get $sizes m4a wf] [dict get $sizes m4b wf]
} -result {1 4.25 4.25}

test size-sink-10 {a share that a finger narrowed to its last try still misses fails with that try's figure} -body {
    error_of {sink_run narrowed {sink mb0 current 10e-6 share 0.06 corner slow_cold pair m1a}}
} -match glob -result {size: ota m4a: no sink keeps to 0.06 of the starved pair at slow_cold; at best one finger of 0.60 um sinks 2.* uA, 0.10 of the pair's 21.* uA (fingers down to one, then widths down to 0.5 um tried)}

test size-sink-9 {a share that even the narrowest finger misses fails with the best figure} -body {
    error_of {sink_run narrowest {sink mb0 current 10e-6 share 0.02 corner slow_cold pair m1a}}
} -match glob -result {size: ota m4a: no sink keeps to 0.02 of the starved pair at slow_cold; at best one finger of 4.55 um sinks 9.* uA, 0.45 of the pair's 21.* uA (fingers down to one, then widths down to 0.5 um tried)}

test size-sink-3 {two fingers above the share drop to one} -body {
    set sizes [sink_run drop {sink mb0 current 20e-6 share 0.8 corner slow_cold pair m1a} 2]
    list [dict get $sizes m4a nf] [dict get $sizes m4b nf]
} -result {1 1}

test size-sink-4 {a corner that the configuration lacks fails} -body {
    error_of {sink_run corner {sink mb0 current 10e-6 share 0.8 corner nocorner pair m1a}}
} -match glob -result {limits: no corner 'nocorner' in *}

test size-sink-5 {a sink that names no pair fails} -body {
    error_of {sink_run nopair {sink mb0 current 10e-6 share 0.8 corner slow_cold}}
} -result {size: ota m4a: missing 'pair'}

test size-sink-6 {a share that is no number fails} -body {
    error_of {sink_run share {sink mb0 current 10e-6 share most corner slow_cold pair m1a}}
} -result {size: ota m4a: 'share' must be a positive number, not 'most'}

# The held outputs stand in for the second state itself. On the first
# OTA, whose integrator rests there at slow_cold, the pair's current in
# that state from a seeded operating point must agree within 10 %.
test size-sink-7 {the starved pair with held outputs matches the seeded second state of the first OTA} -body {
    set first [::nicktrim::sizes::read [file join $cases startup sizes_unrepaired.tcl]]
    set corner [::nicktrim::limits::corner $configuration slow_cold]
    set held [::nicktrim::size::starved ihp-sg13g2 $corner [file join $folder held_first] $first m1a m4a]
    set netlists [lmap cell {ota integrator_network} {::nicktrim::netlist::cell $first $cell}]
    set units [dict get $first ota m1a units]
    set probes {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend probes "abs(@n.xdut.xota.x[::nicktrim::netlist::label m1a $units $unit].nsg13_hv_pmos\[ids\])"
    }
    set deck [join [list "* size test: seeded second state" [::nicktrim::ngspice::header ihp-sg13g2 $corner] \
        {*}$netlists "vdd vdd 0 {vdd}" "vss vss 0 0" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}" \
        ".subckt closed vdd vss ibias vcm outp outn" "xota vdd vss ibias vcm sump sumn outp outn outp outn ota" \
        "xnetwork vdd vss vcm vcm sump sumn outp outn vdd vss integrator_network" ".ends closed" \
        "xdut vdd vss ibias vcm outp outn closed" \
        ".nodeset v(xdut.sump)=2.1 v(xdut.sumn)=2.1 v(outp)=2.25 v(outn)=2.25 v(xdut.xota.x1a)=0.2 v(xdut.xota.x1b)=0.2" \
        ".control" "op" "let pair = [join $probes { + }]" "let outputs = v(outp)" "print pair outputs" ".endc" ".end"] \n]
    set seeded [::nicktrim::ngspice::values [::nicktrim::ngspice::run ihp-sg13g2 [file join $folder seeded_first] $deck] {pair outputs}]
    set ratio [expr {[dict get $held pair] / [dict get $seeded pair]}]
    expr {[dict get $seeded outputs] > 2.0 && abs($ratio - 1) <= 0.1
        ? "ok" : "held [dict get $held pair] A against seeded [dict get $seeded pair] A, outputs at [dict get $seeded outputs] V"}
} -result ok

test size-sink-8 {on the first OTA the rule cuts the two-finger sinks to one} -body {
    set first [::nicktrim::sizes::read [file join $cases startup sizes_unrepaired.tcl]]
    set targets [changed_targets first m4a {sink mb0 current 20e-6 share 0.8 corner slow_cold pair m1a}]
    set context [dict create configuration $configuration all $first folder [file join $folder sink_first]]
    set sizes [::nicktrim::size::sinks $targets [dict get $first ota] $context]
    list [dict get $first ota m4a nf] [dict get $sizes m4a nf] [dict get $sizes m4b nf]
} -result {2 1 1}

# the offset of each matched group, against a hand calculation
test size-offset-1 {each group is sqrt(2) sigma VTH times gm / gm1} -body {
    # m1a: 4.5 mV um / sqrt(60 x 0.6) = 0.75 mV, times sqrt(2) = 1.061 mV
    # m3a: 7 mV um / sqrt(4 x 1) = 3.5 mV, times 100/400 and sqrt(2) = 1.237 mV
    set sizes {m1a {device sg13_hv_pmos l 0.6 wf 7.5 nf 2 units 4} m3a {device sg13_hv_nmos l 1.0 wf 2.0 nf 2 units 1}}
    set point {m1a {gm 400e-6} m3a {gm 100e-6}}
    lmap {name sigma} [::nicktrim::size::offset_groups ihp-sg13g2 $sizes $point m1a m3a] {
        format "%s %.3f" $name [expr {$sigma * 1e3}]
    }
} -result {{m1a 1.061} {m3a 1.237}}

proc offset_check {name limit} {
    set targets [::nicktrim::size::read_targets $::targets_path]
    dict set targets ota vos [list offset $limit pair m1a loads {m3a m4a}]
    set context [dict create limits $::limits tables $::tables all $::committed]
    ::nicktrim::size::offset $targets [dict get $::committed ota] $context
}

test size-offset-2 {the committed OTA passes a limit just above its predicted offset} -body {
    offset_check above 1.62e-3
} -result {}

test size-offset-3 {and fails one just below it} -body {
    error_of {offset_check below 1.60e-3}
} -result {size: ota vos: offset sigma 1.61 mV is above 1.60 mV}

test size-offset-4 {a limit that is no number fails} -body {
    error_of {offset_check garbled 2mV}
} -result {size: ota vos: the offset limit must be a positive number of V, not '2mV'}

cleanupTests
