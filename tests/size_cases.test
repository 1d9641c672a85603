source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests size_cases]
file mkdir $folder
set tables [file join $root build tables]
set targets_path [file join $root design targets.tcl]

proc targets_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Stand-in for the loop prediction: each corner's phase margin is its
# base plus slope degrees per um of the cca plate, and its common-mode
# margin its own base (90 unless given) plus half the slope
proc use_margins {bases {slope 0.0} {common {}}} {
    set ::bases $bases
    set ::slope $slope
    set ::common $common
    set ::seen {}
    rename ::nicktrim::predict::corner ::nicktrim::predict::corner_aside
    proc ::nicktrim::predict::corner {sizes tables corner {folder ""}} {
        lappend ::seen [dict get $sizes ota]
        set side [dict get $sizes ota cca w]
        set name [dict get $corner name]
        set base [expr {[dict exists $::common $name] ? [dict get $::common $name] : 90.0}]
        return [dict create phase_margin_deg [expr {[dict get $::bases $name] + $::slope * $side}] \
            cm_phase_margin_deg [expr {$base + $::slope * $side / 2}]]
    }
}

proc restore_margins {} {
    rename ::nicktrim::predict::corner {}
    rename ::nicktrim::predict::corner_aside ::nicktrim::predict::corner
}

proc corner_list {names} {
    return [lmap name $names {dict create name $name}]
}

set plates {cca {miller 68 from 5.0 to 12.0 step 0.25} ccb {same cca}}

# the least differential margin, or with common 1 the least common-mode one
proc worst {names {common 0}} {
    set context [dict create all {ota {}} tables {} corners [corner_list $names]]
    lindex [::nicktrim::size::worst_margin {} $context cca $::plates 8.00] $common
}

# the worst margin over the corners
test size-worst-1 {the least margin is taken when its corner comes first} -setup {
    use_margins {slow 61.5 fast 72.0}
} -body {
    worst {slow fast}
} -cleanup restore_margins -result 61.5

test size-worst-2 {and when its corner comes last} -setup {
    use_margins {slow 61.5 fast 72.0}
} -body {
    worst {fast slow}
} -cleanup restore_margins -result 61.5

test size-worst-3 {two corners with the same margin give that margin} -setup {
    use_margins {slow 65.0 fast 65.0}
} -body {
    worst {slow fast}
} -cleanup restore_margins -result 65.0

test size-worst-4 {a negative margin between two positive ones is the worst} -setup {
    use_margins {tt 70.0 slow -5.0 fast 80.0}
} -body {
    worst {tt slow fast}
} -cleanup restore_margins -result -5.0

test size-worst-5 {the trial plate goes on the matched plate as well} -setup {
    use_margins {slow 61.5}
} -body {
    worst slow
    lmap name {cca ccb} { dict get [lindex $::seen 0] $name }
} -cleanup restore_margins -result {{device cap_cmim w 8.00 l 8.00 units 1} {device cap_cmim w 8.00 l 8.00 units 1}}

# The bisection for the Miller plate. With 3 degrees per um, slow gives
# 40 + 3 s and fast 52 + 3 s, so 64 degrees is met at exactly 8.00 um.
proc plate_for {target names {from 5.0} {to 12.0} {common ""}} {
    set entry [list miller $target from $from to $to step 0.25]
    if {$common ne ""} {
        lappend entry common $common
    }
    set targets [dict create ota [list cca $entry ccb {same cca}]]
    set context [dict create all {ota {}} tables {} corners [corner_list $names]]
    set sizes [::nicktrim::size::miller $targets {} $context]
    if {[dict get $sizes cca] ne [dict get $sizes ccb]} {
        return "cca [dict get $sizes cca] but ccb [dict get $sizes ccb]"
    }
    return [dict get $sizes cca w]
}

test size-miller-1 {a target met exactly at a grid point takes that side} -setup {
    use_margins {slow 40.0 fast 52.0} 3.0
} -body {
    plate_for 64.0 {slow fast}
} -cleanup restore_margins -result 8.00

test size-miller-2 {the same with the worst corner listed last} -setup {
    use_margins {slow 40.0 fast 52.0} 3.0
} -body {
    plate_for 64.0 {fast slow}
} -cleanup restore_margins -result 8.00

test size-miller-3 {a target just missed at a grid point takes the next side} -setup {
    use_margins {slow 40.0 fast 52.0} 3.0
} -body {
    plate_for 64.01 {slow fast}
} -cleanup restore_margins -result 8.25

test size-miller-4 {a target met already at 'from' takes 'from'} -setup {
    use_margins {slow 40.0 fast 52.0} 3.0
} -body {
    plate_for 55.0 {slow fast}
} -cleanup restore_margins -result 5.00

test size-miller-5 {a target met exactly at 'to' takes 'to'} -setup {
    use_margins {slow 40.0 fast 52.0} 3.0
} -body {
    plate_for 76.0 {slow fast}
} -cleanup restore_margins -result 12.00

test size-miller-6 {a target just above what 'to' gives fails} -setup {
    use_margins {slow 40.0 fast 52.0} 3.0
} -body {
    error_of {plate_for 76.01 {slow fast}}
} -cleanup restore_margins -result {size: ota cca: no plate up to 12.00 um holds 76.01 degrees (the differential loop keeps 76.0 and the common-mode loop 108.0 there)}

test size-miller-7 {a range of one side takes it} -setup {
    use_margins {slow 40.0 fast 52.0} 3.0
} -body {
    plate_for 55.0 {slow fast} 5.0 5.0
} -cleanup restore_margins -result 5.00

# The common-mode margin: with base 40 at slow_bcs and 1.5 degrees per
# um it is 52 degrees at exactly 8.00 um, where the differential margin
# already holds 55 from 5.00 um.
test size-miller-9 {a common-mode target met exactly at a grid point takes that side} -setup {
    use_margins {slow 40.0 slow_bcs 52.0} 3.0 {slow_bcs 40.0 slow 70.0}
} -body {
    plate_for 55.0 {slow slow_bcs} 5.0 12.0 52.0
} -cleanup restore_margins -result 8.00

test size-miller-10 {the same with the common-mode corner listed first} -setup {
    use_margins {slow 40.0 slow_bcs 52.0} 3.0 {slow_bcs 40.0 slow 70.0}
} -body {
    plate_for 55.0 {slow_bcs slow} 5.0 12.0 52.0
} -cleanup restore_margins -result 8.00

test size-miller-11 {a common-mode target just missed at a grid point takes the next side} -setup {
    use_margins {slow 40.0 slow_bcs 52.0} 3.0 {slow_bcs 40.0 slow 70.0}
} -body {
    plate_for 55.0 {slow slow_bcs} 5.0 12.0 52.01
} -cleanup restore_margins -result 8.25

test size-miller-12 {without a common-mode target the differential one alone sets the plate} -setup {
    use_margins {slow 40.0 slow_bcs 52.0} 3.0 {slow_bcs 40.0 slow 70.0}
} -body {
    plate_for 55.0 {slow slow_bcs}
} -cleanup restore_margins -result 5.00

test size-miller-13 {a common-mode target that no plate holds fails and names both margins} -setup {
    use_margins {slow 40.0 slow_bcs 52.0} 3.0 {slow_bcs 40.0 slow 70.0}
} -body {
    error_of {plate_for 55.0 {slow slow_bcs} 5.0 12.0 58.01}
} -cleanup restore_margins -result {size: ota cca: no plate up to 12.00 um holds 55.0 degrees with 58.01 degrees of common-mode margin (the differential loop keeps 76.0 and the common-mode loop 58.0 there)}

test size-worst-6 {the least common-mode margin is taken at its own corner, not at the differential one's} -setup {
    use_margins {slow 61.5 fast 72.0} 0.0 {slow 80.0 fast 47.0}
} -body {
    list [worst {slow fast}] [worst {slow fast} 1] [worst {fast slow} 1]
} -cleanup restore_margins -result {61.5 47.0 47.0}

test size-miller-8 {a range whose 'to' is below 'from' fails} -setup {
    use_margins {slow 40.0 fast 52.0} 3.0
} -body {
    error_of {plate_for 55.0 {slow fast} 5.0 4.95}
} -cleanup restore_margins -result {size: ota cca: no side from 5.0 to 4.95 um}

# passives at the edge of what can be drawn
test size-passive-4 {a bar just over 1 um is kept} -body {
    ::nicktrim::size::bar_length {a 100.0 b 260.0} 361 1
} -result 1.00

test size-passive-5 {a bar just under 1 um fails} -body {
    error_of {::nicktrim::size::bar_length {a 100.0 b 260.0} 718 2}
} -result {size: a bar of 359 Ohm would be shorter than 1 um}

# a 2 um plate is 6.0 fF + 0.08 fF
test size-passive-6 {a plate just over 2 um is kept} -body {
    ::nicktrim::size::plate_side {c2 1.5e-15 c1 4e-17} 6.09e-15 1
} -result 2.00

test size-passive-7 {a plate just under 2 um fails} -body {
    error_of {::nicktrim::size::plate_side {c2 1.5e-15 c1 4e-17} 12.14e-15 2}
} -result {size: a plate of 6.07e-15 F would be smaller than 2 um}

# The switch's limit is gone once the OTA alone takes the time constant,
# here 2.72 ns for 2.8 V down to 0.5 mV in 23.5 ns.
set tau [expr {23.5e-9 / log(2.8 / 0.5e-3)}]

test size-switch-3 {an OTA just faster than the time constant leaves a small Ron} -body {
    set ron [::nicktrim::size::ron_limit 1.1e-12 2780 [expr {1.001 / $tau}] 2.8 0.5e-3 23.5e-9]
    expr {$ron > 0 && $ron < 2 ? "ok" : "Ron $ron Ohm"}
} -result ok

test size-switch-4 {an OTA just slower than the time constant fails} -body {
    error_of {::nicktrim::size::ron_limit 1.1e-12 2780 [expr {0.999 / $tau}] 2.8 0.5e-3 23.5e-9}
} -result {size: no switch is fast enough: the OTA alone takes 2.73 ns of the 2.72 ns allowed}

# the 0.05 um grid
test size-snap-1 {halfway values go up, on whichever side of them the division falls} -body {
    # 1.025 / 0.05 is a little under 20.5, and 7.525 / 0.05 is 150.5
    lmap value {1.025 7.525 0.025} { ::nicktrim::size::snap $value }
} -result {1.05 7.55 0.05}

test size-snap-2 {values just off halfway go to the nearer step} -body {
    lmap value {1.0249 1.0251} { ::nicktrim::size::snap $value }
} -result {1.00 1.05}

# Whole fingers of a copy. mb2 has two fingers for 20 uA, so 10 uA each.
set context [dict create tables $tables passives {0.50 {a 100.0 b 260.0 c2 1.5e-15 c1 4e-17}} gm {m7a 1.2e-3}]

proc copy_fingers {current} {
    set targets [::nicktrim::size::read_targets $::targets_path]
    dict set targets ota m5 [list copy mb2 current $current]
    dict get [::nicktrim::size::cell_entries $targets ota $::context] m5 nf
}

test size-copy-1 {exactly half a finger more rounds up, on whichever side the division falls} -body {
    # 85 / 10 is 8.5, and 35 / 10 a little under 3.5
    lmap current {85e-6 35e-6} { copy_fingers $current }
} -result {9 4}

test size-copy-2 {exactly half a finger of current takes one finger} -body {
    copy_fingers 5e-6
} -result 1

test size-copy-3 {just under half a finger fails} -body {
    error_of {copy_fingers 4.9e-6}
} -result {size: ota m5: its current is under half a finger of mb2}

# the targets reader and its keys
test size-targets-7 {a targets file that names no kit fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file nokit_key.tcl "corner tt\nota {}\n"]}
} -match glob -result {size: '*nokit_key.tcl' names no kit}

test size-targets-8 {a targets file that names no corner fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file nocorner.tcl "kit ihp-sg13g2\nota {}\n"]}
} -match glob -result {size: '*nocorner.tcl' names no corner}

test size-targets-9 {an entry with an odd count of words fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file odd.tcl "kit ihp-sg13g2\ncorner tt\nota {m5 {copy mb2 current}}\n"]}
} -match glob -result {size: '*odd.tcl': ota m5 is not a kind, a value and key-value pairs}

test size-targets-10 {a cell that is not a list of entries fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file cell.tcl "kit ihp-sg13g2\ncorner tt\nota {m5}\n"]}
} -match glob -result {size: '*cell.tcl': cell 'ota' is not a list of entries}

test size-targets-11 {an entry with an unmatched quote fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file quote.tcl "kit ihp-sg13g2\ncorner tt\nota {m5 {copy \"mb2 current 80e-6}}\n"]}
} -match glob -result {size: '*quote.tcl': ota m5 is not a kind, a value and key-value pairs}

test size-targets-12 {a word where a number is needed fails} -body {
    error_of {::nicktrim::size::field ota m5 {copy mb2 current lots} current}
} -result {size: ota m5: 'current' must be a positive number, not 'lots'}

test size-targets-13 {a zero where a positive number is needed fails} -body {
    error_of {::nicktrim::size::field ota m5 {copy mb2 current 0} current}
} -result {size: ota m5: 'current' must be a positive number, not '0'}

test size-targets-14 {a negative number where a positive one is needed fails} -body {
    error_of {::nicktrim::size::field ota m5 {copy mb2 current -80e-6} current}
} -result {size: ota m5: 'current' must be a positive number, not '-80e-6'}

test size-targets-15 {a number just above zero is taken} -body {
    ::nicktrim::size::field ota m5 {copy mb2 current 1e-12} current
} -result 1e-12

proc read_entry {name entry} {
    error_of {::nicktrim::size::read_targets [targets_file $name.tcl "kit ihp-sg13g2\ncorner tt\nota {$entry}\n"]}
}

test size-targets-16 {a Miller target of zero degrees fails} -body {
    read_entry miller_zero {cca {miller 0 from 5.0 to 12.0 step 0.25}}
} -match glob -result {size: '*miller_zero.tcl': ota cca: the miller value must be a positive number, not '0'}

test size-targets-17 {a Miller target that is a word fails} -body {
    read_entry miller_word {cca {miller 6O from 5.0 to 12.0 step 0.25}}
} -match glob -result {size: '*miller_word.tcl': ota cca: the miller value must be a positive number, not '6O'}

test size-targets-18 {a resistance with a unit suffix fails} -body {
    read_entry resistor_word {rsa {resistor 50k w 0.5 units 4}}
} -match glob -result {size: '*resistor_word.tcl': ota rsa: the resistor value must be a positive number, not '50k'}

test size-targets-19 {a negative capacitance fails} -body {
    read_entry capacitor_negative {csa {capacitor -97e-15 units 1}}
} -match glob -result {size: '*capacitor_negative.tcl': ota csa: the capacitor value must be a positive number, not '-97e-15'}

test size-targets-20 {a reference without vsb fails} -body {
    set targets [::nicktrim::size::read_targets $targets_path]
    dict set targets ota mb0 {reference sg13_hv_nmos l 2.0 current 20e-6 gm_id 6.3 vds 0.9 fingers 2}
    error_of {::nicktrim::size::cell_entries $targets ota $context}
} -result {size: ota mb0: missing 'vsb'}

test size-targets-21 {a nulling resistor on a device without a gm target fails} -body {
    set targets [::nicktrim::size::read_targets $targets_path]
    dict set targets ota rza {nulling m6a times 2.8 w 0.5}
    error_of {::nicktrim::size::cell_entries $targets ota $context}
} -result {size: ota rza: 'm6a' is no single or pair entry}

test size-targets-22 {targets without the cell to size fail} -body {
    set path [targets_file nocell.tcl "kit ihp-sg13g2\ncorner tt\nintegrator_network {}\n"]
    error_of {::nicktrim::size::run ota $path [file join $root design sizes.tcl] $tables \
        [file join $root signoff subpath.limits.toml] [file join $root signoff subpath.toml] $folder}
} -result {size: nothing to size for cell 'ota' (ota, integrator or reset_driver)}

test size-targets-23 {a key that the kind does not take fails} -body {
    error_of {::nicktrim::size::read_targets [targets_file stray_key.tcl "kit ihp-sg13g2\ncorner tt\nota {mb0 {reference sg13_hv_nmos l 2.0 current 20e-6 gm_id 6.3 vds 0.9 vsb 0 fingers 2 finger 3}}\n"]}
} -match glob -result {size: '*stray_key.tcl': ota mb0: a reference entry takes no 'finger'}

test size-targets-24 {a unit or finger count that is not a whole number fails} -body {
    list [error_of {::nicktrim::size::read_targets [targets_file half_unit.tcl "kit ihp-sg13g2\ncorner tt\nota {m1a {pair sg13_hv_pmos l 0.6 current 40e-6 gm_id 11 vds 1 vsb 0.65 units 3.5 fingers 2}}\n"]}] \
        [error_of {::nicktrim::size::read_targets [targets_file no_finger.tcl "kit ihp-sg13g2\ncorner tt\nota {mb0 {reference sg13_hv_nmos l 2.0 current 20e-6 gm_id 6.3 vds 0.9 vsb 0 fingers 0}}\n"]}]
} -match glob -result {{size: '*half_unit.tcl': ota m1a: 'units' must be a whole number of 1 or more, not '3.5'} {size: '*no_finger.tcl': ota mb0: 'fingers' must be a whole number of 1 or more, not '0'}}

test size-targets-25 {a same, copy or pmos_of entry that names no entry of its cell fails} -body {
    list [error_of {::nicktrim::size::read_targets [targets_file same_orphan.tcl "kit ihp-sg13g2\ncorner tt\nota {m1b {same m1a}}\n"]}] \
        [error_of {::nicktrim::size::read_targets [targets_file copy_orphan.tcl "kit ihp-sg13g2\ncorner tt\nota {m5 {copy mb2 current 80e-6}}\n"]}] \
        [error_of {::nicktrim::size::read_targets [targets_file pmos_orphan.tcl "kit ihp-sg13g2\ncorner tt\nintegrator_network {swpa {pmos_of swna}}\n"]}]
} -match glob -result {{size: '*same_orphan.tcl': ota m1b: 'm1a' is no entry of ota} {size: '*copy_orphan.tcl': ota m5: 'mb2' is no entry of ota} {size: '*pmos_orphan.tcl': integrator_network swpa: 'swna' is no entry of integrator_network}}

# The fixed point, with a stand-in for the sizing of one cell: steps
# lists the Miller plate that each call for the OTA gives, and the
# network is left as it is
proc use_steps {steps} {
    set ::steps $steps
    rename ::nicktrim::size::size_cell ::nicktrim::size::size_cell_aside
    proc ::nicktrim::size::size_cell {cell targets sizes args} {
        if {$cell eq "ota"} {
            set side [lindex $::steps 0]
            set ::steps [lrange $::steps 1 end]
            dict set sizes ota cca w $side
        }
        return $sizes
    }
}

proc restore_steps {} {
    rename ::nicktrim::size::size_cell {}
    rename ::nicktrim::size::size_cell_aside ::nicktrim::size::size_cell
}

proc settle {passes} {
    set sizes [::nicktrim::size::fixed_point $::targets_path [file join $::root design sizes.tcl] {} {} {} $::folder $passes]
    dict get $sizes ota cca w
}

test size-fixed-1 {sizes that change once and then repeat settle on the second pass} -setup {
    use_steps {9.00 9.00 9.00}
} -body {
    list [settle 3] [llength $::steps]
} -cleanup restore_steps -result {9.00 1}

test size-fixed-2 {sizes that repeat the committed ones settle on the first pass} -setup {
    use_steps {10.25 10.25}
} -body {
    list [settle 3] [llength $::steps]
} -cleanup restore_steps -result {10.25 1}

test size-fixed-3 {sizes that settle on the last pass allowed are taken} -setup {
    use_steps {9.00 8.75 8.75}
} -body {
    settle 3
} -cleanup restore_steps -result 8.75

test size-fixed-4 {sizes that still change on the last pass fail} -setup {
    use_steps {9.00 8.75 8.50}
} -body {
    error_of {settle 3}
} -cleanup restore_steps -result {size: the sizes did not settle within 3 passes}

test size-fixed-5 {a pass count that is not a whole number of 1 or more fails} -body {
    set status [catch {exec sh -c {cd "$1" && tclsh bin/nicktrim size --passes 0 -o /dev/null} sh $root 2>@1} message]
    list $status $message
} -match glob -result {1 *size: --passes takes a whole number of 1 or more, not '0'*}

cleanupTests
