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
} -result {driver: reset_driver mpr has kind 'wide', not one of aims copy fixed same pmos_of balance source}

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
    error_of {::nicktrim::driver::entries [changed mns {source a copy mnb finger 2.0}]}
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
    lmap key {corner edge low high spread skew ramp rst rstb} {dict get $gates $key}
} -result {tt 80e-12 64e-12 96e-12 1.3 8e-12 100e-12 20e-15 20e-15}

test driver-aims-2 {a low bound that is not below the high one, or an aim outside them, fails} -body {
    list [error_of {::nicktrim::driver::gates [aims low 96e-12]}] [error_of {::nicktrim::driver::gates [aims edge 97e-12]}]
} -result {{driver: reset_driver gates: low must lie below high} {driver: reset_driver gates: the edge must lie between low and high}}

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
} -result {{sg13_hv_nmos 2.00 4.55 4 1} {sg13_hv_pmos 0.45 0.70 1 1} {sg13_hv_pmos 0.40 8.00 1 1} {sg13_hv_nmos 0.45 6.75 2 1} {sg13_hv_pmos 0.40 13.50 2 1} {sg13_hv_nmos 0.45 6.75 2 1} {sg13_hv_nmos 0.45 2.00 12 1} {sg13_hv_pmos 0.45 2.00 41 1}}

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
    ::nicktrim::driver::misses [corner_figures {tt {80 80 0} slow {64.0 96.0 8.0} fast {74 74 -8.0}}] $gates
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
    list [::nicktrim::driver::misses [corner_figures {tt {80 80 8.1}}] $gates] \
        [::nicktrim::driver::misses [corner_figures {tt {80 80 -8.1}}] $gates]
} -result {{{the skew at tt is +8.1 ps, beyond 8.0 ps}} {{the skew at tt is -8.1 ps, beyond 8.0 ps}}}

# one transient of the committed driver at tt
set corner [::nicktrim::limits::corner $configuration tt]

test driver-figures-1 {the committed driver holds its aims at tt} -body {
    set figures [::nicktrim::driver::figures $design ihp-sg13g2 $corner $gates [file join $folder tt]]
    list [expr {abs([dict get $figures rst_fall] / 80e-12 - 1) <= 0.05}] \
        [expr {abs([dict get $figures rstb_rise] / 80e-12 - 1) <= 0.05}] \
        [expr {abs([dict get $figures skew]) <= 8e-12}] [expr {[dict get $figures delay] > 0}]
} -result {1 1 1 1}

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
