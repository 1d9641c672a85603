source [file join [file dirname [file normalize [info script]]] common.tcl]

set configuration [file join $root signoff subpath.toml]
set limits [file join $root signoff subpath.limits.toml]
set tables [file join $root build tables]
set folder [file join $root build tests injection_rule]
file delete -force $folder
file mkdir $folder
set corners [::nicktrim::limits::corners $configuration]
set targets [::nicktrim::size::read_targets [file join $root design targets.tcl]]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]

# the targets with some of the network's entries replaced
proc retargeted {args} {
    set changed $::targets
    foreach {name entry} $args {
        if {$entry eq ""} {
            dict unset changed integrator_network $name
        } else {
            dict set changed integrator_network $name $entry
        }
    }
    return $changed
}

set edges {edges {tt {80e-12 80e-12 0} slow {80e-12 80e-12 0} fast {80e-12 80e-12 0}
    slow_bcs {80e-12 80e-12 0} fast_hot {80e-12 80e-12 0} slow_cold {80e-12 80e-12 0}}}

# Choice of the count

test injection-rule-choose-1 {the least worst figure is chosen, whatever the order given} -body {
    list [::nicktrim::injection::choose {4 1.5 5 0.7 6 0.5 7 0.6}] \
        [::nicktrim::injection::choose {7 0.6 6 0.5 5 0.7 4 1.5}]
} -result {6 6}

test injection-rule-choose-2 {a tie goes to the smaller count, whatever the order given} -body {
    list [::nicktrim::injection::choose {5 0.5 6 0.5}] [::nicktrim::injection::choose {6 0.5 5 0.5}]
} -result {5 5}

test injection-rule-choose-3 {a figure a hair below another's wins} -body {
    ::nicktrim::injection::choose {5 0.5 6 0.4999}
} -result 6

test injection-rule-choose-4 {nothing to choose from, or a garbled figure, fails} -body {
    list [error_of {::nicktrim::injection::choose {}}] [error_of {::nicktrim::injection::choose {4 0.5 5 nan}}]
} -result {{injection: no plate count to choose from} {injection: the worst figure of 5 plates is 'nan'}}

test injection-rule-aim-1 {a corner just above the aim is reported, one at it is not} -body {
    ::nicktrim::injection::over_aim {tt {injection_mv 0.8} fast {injection_mv 0.8001} slow {injection_mv 0.2}} 0.8e-3
} -result fast

# Targets of the rule

test injection-rule-setting-1 {the committed targets let the rule choose from four to six plates over 32 to 62 fF at every corner} -body {
    set setting [::nicktrim::injection::setting $targets $corners]
    list [dict get $setting mode] [dict get $setting from] [dict get $setting to] \
        [format %.4g [expr {[dict get $setting centre] - [dict get $setting band]}]] [dict size [dict get $setting edges]]
} -result {auto 4 6 3.2e-14 6}

test injection-rule-setting-2 {without a plates entry the rule is off} -body {
    ::nicktrim::injection::setting [retargeted plates {}] $corners
} -result {}

test injection-rule-setting-3 {a band that reaches exactly 0 fF is taken, and one just past it fails} -body {
    list [dict get [::nicktrim::injection::setting [retargeted wiring {wiring 35e-15 band 35e-15 run {a run}}] $corners] band] \
        [error_of {::nicktrim::injection::setting [retargeted wiring {wiring 35e-15 band 35.1e-15 run {a run}}] $corners}]
} -result {35e-15 {injection: integrator_network wiring: the band of 35.1 fF reaches below 0 fF from 35 fF}}

test injection-rule-setting-4 {a wiring target without its run, or with an empty one, fails} -body {
    list [error_of {::nicktrim::injection::setting [retargeted wiring {wiring 35e-15 band 15e-15}] $corners}] \
        [error_of {::nicktrim::injection::setting [retargeted wiring {wiring 35e-15 band 15e-15 run { }}] $corners}]
} -result {{injection: integrator_network wiring: missing 'run'} {injection: integrator_network wiring: the run that measured the wiring is empty}}

test injection-rule-setting-5 {a count that is neither auto nor pinned, or counts that run backwards, fail} -body {
    list [error_of {::nicktrim::injection::setting [retargeted plates {plates 6 from 4 to 8 aim 0.8e-3}] $corners}] \
        [error_of {::nicktrim::injection::setting [retargeted plates {plates auto from 8 to 4 aim 0.8e-3}] $corners}]
} -result {{injection: integrator_network plates: the plate count is auto or pinned, not '6'} {injection: integrator_network plates: the counts run from 8 to 4}}

test injection-rule-setting-6 {a corner without edges fails} -body {
    error_of {::nicktrim::injection::setting [retargeted edges {edges {tt {80e-12 80e-12 0}}}] $corners}
} -result {injection: integrator_network edges: no edges at slow}

test injection-rule-setting-7 {an edge triple with a zero edge or a word fails} -body {
    list [error_of {::nicktrim::injection::setting [retargeted edges [string map {{tt {80e-12 80e-12 0}} {tt {0 80e-12 0}}} $edges]] $corners}] \
        [error_of {::nicktrim::injection::setting [retargeted edges [string map {{fast {80e-12 80e-12 0}} {fast {80e-12 80e-12 late}}} $edges]] $corners}]
} -result {{injection: integrator_network edges: at tt, '0 80e-12 0' is not a rst edge, a rstb edge and a skew} {injection: integrator_network edges: at fast, '80e-12 80e-12 late' is not a rst edge, a rstb edge and a skew}}

test injection-rule-setting-8 {a corner may list several edges} -body {
    set changed [retargeted edges [string map {{tt {80e-12 80e-12 0}} {tt {{64e-12 64e-12 0} {96e-12 96e-12 10e-12}}}} $edges]]
    dict get [::nicktrim::injection::setting $changed $corners] edges tt
} -result {{64e-12 64e-12 0} {96e-12 96e-12 10e-12}}

test injection-rule-setting-9 {the plate count without a wiring or an edges entry fails} -body {
    list [error_of {::nicktrim::injection::setting [retargeted wiring {}] $corners}] \
        [error_of {::nicktrim::injection::setting [retargeted edges {}] $corners}]
} -result {{injection: integrator_network: the plate count needs a wiring entry} {injection: integrator_network: the plate count needs an edges entry}}

test injection-rule-setting-10 {read_targets takes the rule's entries and refuses a key they do not take} -body {
    set path [makeFile "kit ihp-sg13g2\ncorner tt\nintegrator_network {wiring {wiring 35e-15 guess 1}}\n" wiring_key.tcl]
    error_of {::nicktrim::size::read_targets $path}
} -match glob -result {size: '*wiring_key.tcl': integrator_network wiring: a wiring entry takes no 'guess'}

# Scaled network

test injection-rule-scaled-1 {six plates keep the plate and tau_i, with Rin's bar 1.5 times as wide} -body {
    ::nicktrim::injection::scaled [dict get $targets integrator_network] 6
} -result {{capacitor 1.5e-12 units 6} {resistor 1666.67 w 1.50 units 1}}

test injection-rule-scaled-2 {a Cf that is not a capacitor entry fails} -body {
    error_of {::nicktrim::injection::scaled {cfa {same cfb} rina {resistor 2.5e3 w 1.0 units 1}} 6}
} -result {injection: integrator_network cfa must be a capacitor entry}

# Worst case at a corner

test injection-rule-worst-1 {the worst over a corner's edges is the same in either order} -body {
    set setting [dict create centre 35e-15 band 15e-15 edges [dict create fast_hot {{64e-12 64e-12 0} {96e-12 96e-12 0}}]]
    set corner [::nicktrim::limits::corner $configuration fast_hot]
    set one [::nicktrim::injection::worst_at $sizes $tables $corner $setting $folder]
    dict set setting edges fast_hot {{96e-12 96e-12 0} {64e-12 64e-12 0}}
    set other [::nicktrim::injection::worst_at $sizes $tables $corner $setting $folder]
    list [dict get $one edges] [dict get $other edges] [dict get $one wiring] \
        [expr {[dict get $one injection_mv] == [dict get $other injection_mv]}]
} -result {{64e-12 64e-12 0} {64e-12 64e-12 0} 5e-14 1}

test injection-rule-worst-2 {with no band the centre alone is taken} -body {
    set setting [dict create centre 35e-15 band 0 edges [dict create fast_hot {{80e-12 80e-12 0}}]]
    set corner [::nicktrim::limits::corner $configuration fast_hot]
    dict get [::nicktrim::injection::worst_at $sizes $tables $corner $setting $folder] wiring
} -result 3.5e-14

# The rule inside nicktrim size

proc size_network {changed name} {
    set ::report {}
    set ::nicktrim::size::report {lappend ::report}
    try {
        set result [::nicktrim::size::size_cell integrator $changed $::sizes $::tables $::limits $::configuration \
            [file join $::folder $name]]
    } finally {
        set ::nicktrim::size::report {}
    }
    return $result
}

test injection-rule-size-1 {pinned keeps the targets' four plates and reports what the rule would take} -body {
    set result [size_network [retargeted plates {plates pinned from 4 to 5 aim 0.8e-3}] pinned]
    list [dict get $result integrator_network cfa units] [dict get $result integrator_network swna wf] \
        [llength [lsearch -all -regexp $::report {^size: plates: [45] plates \(}]] \
        [regexp {size: plates: 4 plates a half pinned, worst [0-9.]+ mV; the rule would take 5 plates} [join $::report \n]]
} -result {4 2.95 2 1}

test injection-rule-size-2 {auto takes five plates over four, with Rin and the switch drawn for them} -body {
    set result [size_network [retargeted plates {plates auto from 4 to 5 aim 0.8e-3}] auto]
    set network [dict get $result integrator_network]
    list [dict get $network cfa units] [dict get $network cfb units] [dict get $network rina w] [dict get $network rinb w] \
        [expr {[dict get $network swna wf] > 2.75}] [expr {[dict get $network swnb wf] == [dict get $network swna wf]}] \
        [regexp {size: plates: 5 plates a half, worst [0-9.]+ mV} [join $::report \n]]
} -result {5 5 1.25 1.25 1 1 1}

cleanupTests
