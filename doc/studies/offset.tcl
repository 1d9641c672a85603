#!/usr/bin/env tclsh
# OTA input offset by Monte Carlo at tt, and the second stage's headroom at slow

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require nicktrim
source [file join $root doc studies files.tcl]

set limits [file join $root signoff subpath.limits.toml]
set kit [::nicktrim::limits::kit $limits]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set build [file join $root build studies offset]
# draws a set, 40 unless given
set samples [expr {$argc > 0 ? [lindex $argv 0] : 40}]

# mismatched devices and seed of each set
set sets {
    all   {seed 4101 devices {*}}
    loads {seed 4102 devices {m3a m3b m4a m4b}}
    pair  {seed 4103 devices {m1a_* m1b_*}}
}

set cell [read_text [file join $root cells ota.spice]]

# The servo drives the inputs with 100 times the error of outp - outn against
# the target, so at a target of 0 the input difference is the offset to within
# 1 / (100 A). The inputs stay at vcm and the CMFB is closed, as in the integrator.
set bench {
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcm 0 {vdd/2}
vtarget target 0 0
eerror error 0 outp outn 1
eip inp vcm error target -50
ein inn vcm error target 50
xdut vdd vss ibias vcm inp inn outp outn outp outn ota
}

proc deck {title corner body} {
    return [join [list "* $title" \
        [::nicktrim::ngspice::header $::kit $corner] \
        ".include ota.spice" $::bench $body ".end"] \n]\n
}

proc run {name corner patterns body} {
    set folder [file join $::build $name]
    write_file [file join $folder ota.spice] [mismatch_only $::cell $patterns]
    return [::nicktrim::ngspice::run $::kit $folder [deck "offset study: $name" $corner $body]]
}

# Monte Carlo at tt
set typical [::nicktrim::limits::corner $limits tt]
set mismatched [dict replace $typical process "[dict get $typical process]_mismatch"]
set names {}
for {set sample 0} {$sample < $samples} {incr sample} {
    lappend names vos_$sample
}
set figures {}
foreach {name group} $sets {
    # The deck is parsed, and every agauss drawn, before the control section
    # seeds the generator, so a reset follows setseed to draw the first
    # sample from the seed as well.
    set body [join [list .control \
        "setseed [dict get $group seed]" \
        reset \
        "let k = 0" \
        "dowhile k < $samples" \
        "  op" \
        "  let vos = v(inp) - v(inn)" \
        {  echo "vos_$&k = $&vos"} \
        "  reset" \
        "  let k = k + 1" \
        end \
        .endc] \n]
    set output [run $name $mismatched [dict get $group devices] $body]
    set values [::nicktrim::ngspice::values $output $names]
    set vos [lmap sample $names { dict get $values $sample }]
    dict set figures $name [list [::nicktrim::oze::mean $vos] [::nicktrim::oze::sigma $vos]]
}

# operating point at tt without mismatch
set units [dict get $sizes ota m1a units]
set probes {}
for {set unit 1} {$unit <= $units} {incr unit} {
    lappend probes "@n.xdut.xm1a_$unit.nsg13_hv_pmos\[gm\]"
}
foreach device {m3a m4a} {
    foreach quantity {gm ids} {
        lappend probes "@n.xdut.x$device.nsg13_hv_nmos\[$quantity\]"
    }
}
set body [join [list .control op {*}[lmap probe $probes { list print $probe }] \
    "let vos = v(inp) - v(inn)" {echo "vos = $&vos"} .endc] \n]
set point [::nicktrim::ngspice::values [run nominal $typical {*} $body] [list {*}$probes vos]]
proc probe {name} { dict get $::point $name }

set gm1 0.0
for {set unit 1} {$unit <= $units} {incr unit} {
    set gm1 [expr {$gm1 + [probe "@n.xdut.xm1a_$unit.nsg13_hv_pmos\[gm\]"]}]
}
set gm3 [probe {@n.xdut.xm3a.nsg13_hv_nmos[gm]}]
set gm4 [probe {@n.xdut.xm4a.nsg13_hv_nmos[gm]}]

# hand figures: A_VT / sqrt(W L) of each side, loads referred through gm / gm1
proc gate {device} {
    set entry [dict get $::sizes ota $device]
    set width [expr {[dict get $entry wf] * [dict get $entry nf] * [dict get $entry units]}]
    list $width [dict get $entry l]
}
proc sigma_vth {device} {
    set model [dict get $::sizes ota $device device]
    ::nicktrim::tables::sigma_vth $::kit $model {*}[gate $device]
}
set hand_pair [expr {sqrt(2) * [sigma_vth m1a]}]
set hand_loads [expr {sqrt(2) * hypot($gm3 * [sigma_vth m3a], $gm4 * [sigma_vth m4a]) / $gm1}]

# headroom at slow, outputs 0.5 V either side of their common mode
set slow [::nicktrim::limits::corner $limits slow]
set node {a outp b outn}
set lines {.control}
set headroom_names {}
foreach {case target bottom top} {1 -1 a b 2 1 b a} {
    set quantities [list \
        m7${bottom}_vds "v([dict get $node $bottom])" \
        m7${bottom}_vdss "@n.xdut.xm7$bottom.nsg13_hv_nmos\[vdss\]" \
        m6${top}_vsd "v(vdd) - v([dict get $node $top])" \
        m6${top}_vdss "@n.xdut.xm6$top.nsg13_hv_pmos\[vdss\]" \
        common_$case "(v(outp) + v(outn)) / 2"]
    lappend lines "alter vtarget dc = $target" op
    foreach {name expression} $quantities {
        lappend lines "let $name = $expression" "echo \"$name = \$&$name\""
        lappend headroom_names $name
    }
}
lappend lines .endc
set headroom [::nicktrim::ngspice::values [run headroom $slow {*} [join $lines \n]] $headroom_names]
proc headroom {name {less ""}} {
    set value [dict get $::headroom $name]
    if {$less ne ""} { set value [expr {$value - [dict get $::headroom $less]}] }
    format %.3f $value
}

# report
puts [format "%-6s %5s %9s %10s %21s" set seed "mean mV" "sigma mV" "90 % interval mV"]
foreach {name group} $sets {
    lassign [dict get $figures $name] average spread
    lassign [::nicktrim::oze::interval $spread $samples] low high
    puts [format "%-6s %5d %9.3f %10.3f %10.3f to %6.3f" $name [dict get $group seed] \
        [expr {$average * 1e3}] [expr {$spread * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}]]
}
set split [expr {hypot([lindex [dict get $figures loads] 1], [lindex [dict get $figures pair] 1])}]
puts [format "loads and pair in quadrature: %.3f mV" [expr {$split * 1e3}]]
puts ""
puts [format "without mismatch: vos %.3f mV" [expr {[probe vos] * 1e3}]]
puts [format "gm at tt: m1a %.1f uS (%d units), m3a %.1f uS at %.1f uA, m4a %.1f uS at %.1f uA" \
    [expr {$gm1 * 1e6}] $units [expr {$gm3 * 1e6}] [expr {[probe {@n.xdut.xm3a.nsg13_hv_nmos[ids]}] * 1e6}] \
    [expr {$gm4 * 1e6}] [expr {[probe {@n.xdut.xm4a.nsg13_hv_nmos[ids]}] * 1e6}]]
puts [format "hand: pair %.3f mV, loads %.3f mV, both %.3f mV" [expr {$hand_pair * 1e3}] \
    [expr {$hand_loads * 1e3}] [expr {hypot($hand_pair, $hand_loads) * 1e3}]]
puts ""
puts [format "headroom at slow (vdd %s V, %s C):" [dict get $slow vdd] [dict get $slow temp]]
foreach {case bottom top} {1 a b 2 b a} {
    puts "  common mode [headroom common_$case] V"
    puts "    m7$bottom drain [headroom m7${bottom}_vds] V, vdss [headroom m7${bottom}_vdss] V,\
        [headroom m7${bottom}_vds m7${bottom}_vdss] V above it"
    puts "    m6$top source-drain [headroom m6${top}_vsd] V, vdss [headroom m6${top}_vdss] V,\
        [headroom m6${top}_vsd m6${top}_vdss] V above it"
}
