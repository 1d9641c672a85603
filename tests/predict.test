source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests predict]
set limits [file join $root signoff subpath.limits.toml]
set pi [expr {acos(-1)}]

# a small-signal MOS of made-up values
proc made {gm gds {cgg 0} {cdd 0}} {
    dict create gm $gm gds $gds cgg $cgg cdd $cdd
}

# "ok", or how far a value is from its hand figure
proc within {percent value hand} {
    set off [expr {100.0 * ($value - $hand) / $hand}]
    if {abs($off) <= $percent} { return ok }
    return [format "%.6g against %.6g by hand, off by %.2f %%" $value $hand $off]
}

proc rounded {pairs} {
    lmap pair $pairs {lmap part $pair {format %.6f $part}}
}

# Complex solver

# (1 + j) x + 2 y = 1 + 3j and 3 x + (4 - j) y = 4 + 4j hold for x = 1, y = j
test predict-solve-1 {a 2x2 complex system gives its known answer} -body {
    rounded [::nicktrim::predict::solve {{{1 1} {2 0}} {{3 0} {4 -1}}} {{1 3} {4 4}}]
} -result {{1.000000 0.000000} {0.000000 1.000000}}

# a zero on the diagonal needs a row swap: y = 2, x = 3, 2j z = 4
test predict-solve-2 {a 3x3 system with a zero pivot gives its known answer} -body {
    rounded [::nicktrim::predict::solve {{{0 0} {1 0} {0 0}} {{1 0} {0 0} {0 0}} {{0 0} {0 0} {0 2}}} \
        {{2 0} {3 0} {4 0}}]
} -result {{3.000000 0.000000} {2.000000 0.000000} {0.000000 -2.000000}}

test predict-solve-3 {a singular system fails} -body {
    error_of {::nicktrim::predict::solve {{{1 0} {2 0}} {{2 0} {4 0}}} {{1 0} {1 0}}}
} -result {predict: the system is singular}

test predict-solve-4 {a matrix that does not fit its unknowns fails} -body {
    error_of {::nicktrim::predict::solve {{{1 0} {2 0}}} {{1 0} {1 0}}}
} -result {predict: the matrix has 1 rows for 2 unknowns}

# Circuits

# 1 kOhm into 1 nF at 1 / (2 pi R C): 1 / (1 + j)
test predict-circuit-1 {an RC low-pass reads 1 / (1 + j) at its corner} -body {
    set elements {{v drive in 0 1.0} {r in out 1e3} {c out 0 1e-9}}
    set values [::nicktrim::predict::response [::nicktrim::predict::system $elements] [expr {1 / (2 * $pi * 1e-6)}]]
    rounded [list [dict get $values out]]
} -result {{0.500000 -0.500000}}

# gm1 / (gds1 + gds3 + gds4) times gm7 / (gds6 + gds7 + 1/Rsense) with
# the figures of doc/ota.md: 379 / 4.8 = 79 and 1350 / 43.6 = 31, 67.8 dB
test predict-gain-1 {the two-stage gain is the product of the stages} -body {
    set gain [::nicktrim::predict::two_stage_gain 379e-6 4.8e-6 1.35e-3 [expr {22e-6 + 1.6e-6 + 20e-6}]]
    format %.1f [expr {20 * log10($gain)}]
} -result 67.8

# Miller unity: gm1 / (2 pi Cc) is 63.7 MHz, and the second stage drives
# 200 Ohm, so a2 = 50 mS x 200 Ohm = 10 and the unity is 63.7 x 10 / 11
# = 57.9 MHz with the second pole far away
test predict-miller-1 {the nodal unity matches gm1 / (2 pi Cc) x a2 / (1 + a2)} -body {
    set devices [dict create m1a [made 400e-6 0] m3a [made 0 1e-6] m4a [made 0 1e-6] \
        m7a [made 50e-3 0] m6a [made 0 5e-3]]
    set elements [::nicktrim::predict::half_ota $devices {cca 1e-12 rza 1.0} in out 0]
    lappend elements {v drive in 0 1.0} {c out 0 10e-15}
    set found [::nicktrim::predict::margin [::nicktrim::predict::transfer $elements in out] test]
    within 1 [dict get $found unity_hz] [expr {400e-6 / (2 * $pi * 1e-12) * 10 / 11.0}]
} -result ok

# Rz = 1/gm7 removes the zero. The second pole gm7 Cc / (C1 CL + Cc (C1 +
# CL)) is 14.3 MHz against 15.9 MHz of gm1 / (2 pi Cc), so the two-pole
# unity solves f^2 (1 + f^2 / p2^2) = fu^2 at 12.1 MHz, with 90 -
# atan(12.1 / 14.3) = 49.7 degrees of margin
test predict-miller-2 {a near second pole lowers the unity and margin as two poles by hand} -body {
    set devices [dict create m1a [made 100e-6 0] m3a [made 0 0.5e-6] m4a [made 0 0.5e-6] \
        m7a [made 1e-3 0] m6a [made 0 1e-6]]
    set elements [::nicktrim::predict::half_ota $devices {cca 1e-12 rza 1e3} in out 0]
    lappend elements {v drive in 0 1.0} {c out 0 10e-12} {c x1 0 0.1e-12}
    set found [::nicktrim::predict::margin [::nicktrim::predict::transfer $elements in out] test]
    list [within 2 [dict get $found unity_hz] 12.14e6] [format %.0f [dict get $found phase_margin_deg]]
} -result {ok 50}

# A single-pole OTA, gm / (g + s C), with an ideal follower at its output,
# closed by the network: Cf to the summing node, Rin and Cin from there to
# ground. The probe's return ratio must be A(s) beta(s) with
# beta(s) = s Rin Cf / (1 + s Rin (Cf + Cin)), here at 100 MHz.
test predict-loop-1 {the probe's loop gain is a single-pole OTA times beta(s)} -body {
    set elements {{vccs x 0 s 0 1e-3} {g x 0 1e-6} {c x 0 0.5e-12} {vccs side 0 0 x 1e3} {g side 0 1e3}
        {v probe side out 1.0} {i 0 out 1.0} {c out s 1e-12} {r s 0 2.5e3} {c s 0 0.1e-12}}
    lassign [::nicktrim::predict::return_ratio $elements side out] frequencies re im
    set index [lsearch -sorted -real -bisect $frequencies 1.0001e8]
    set omega [expr {2 * $pi * [lindex $frequencies $index]}]
    set gain [::nicktrim::predict::cdiv {1e-3 0} [list 1e-6 [expr {$omega * 0.5e-12}]]]
    set beta [::nicktrim::predict::cdiv [list 0 [expr {$omega * 2.5e3 * 1e-12}]] [list 1 [expr {$omega * 2.5e3 * 1.1e-12}]]]
    lassign [::nicktrim::predict::cmul $gain $beta] real imaginary
    list [within 0.5 [lindex $re $index] $real] [within 0.5 [lindex $im $index] $imaginary]
} -result {ok ok}

# The same OTA with 1 kOhm behind its follower: the probe must count the
# divider from that resistance into the load Zl = 1/(s Cf) + Rin || Cin,
# so T = A(s) Zl / (1 kOhm + Zl) beta(s)
test predict-loop-2 {the probe's loop gain counts the OTA's output resistance} -body {
    set elements {{vccs x 0 s 0 1e-3} {g x 0 1e-6} {c x 0 0.5e-12} {vccs side 0 0 x 1e-3} {g side 0 1e-3}
        {v probe side out 1.0} {i 0 out 1.0} {c out s 1e-12} {r s 0 2.5e3} {c s 0 0.1e-12}}
    lassign [::nicktrim::predict::return_ratio $elements side out] frequencies re im
    set index [lsearch -sorted -real -bisect $frequencies 1.0001e8]
    set omega [expr {2 * $pi * [lindex $frequencies $index]}]
    set gain [::nicktrim::predict::cdiv {1e-3 0} [list 1e-6 [expr {$omega * 0.5e-12}]]]
    set beta [::nicktrim::predict::cdiv [list 0 [expr {$omega * 2.5e3 * 1e-12}]] [list 1 [expr {$omega * 2.5e3 * 1.1e-12}]]]
    set shunt [::nicktrim::predict::cdiv {2.5e3 0} [list 1 [expr {$omega * 2.5e3 * 0.1e-12}]]]
    set load [list [lindex $shunt 0] [expr {[lindex $shunt 1] - 1.0 / ($omega * 1e-12)}]]
    set divider [::nicktrim::predict::cdiv $load [list [expr {[lindex $load 0] + 1e3}] [lindex $load 1]]]
    lassign [::nicktrim::predict::cmul [::nicktrim::predict::cmul $gain $divider] $beta] real imaginary
    list [within 0.5 [lindex $re $index] $real] [within 0.5 [lindex $im $index] $imaginary]
} -result {ok ok}

# Reset, gain factor and drain capacitance

# doc/integrator.md at slow: Ron 750 Ohm, Cf 1.10 pF, Rin 2.78 kOhm and a
# unity of 297 MHz give a = 1.21e9/s, b = 3.27e8/s, wu = 1.87e9/s and a
# slower pole of 9.05e8/s, 1.106 ns
test predict-reset-1 {the reset time constant is the slower pole by hand} -body {
    within 0.5 [::nicktrim::predict::reset_tau 750 2780 1.1e-12 [expr {2 * $pi * 297e6}]] 1.106e-9
} -result ok

# the two time constants add up to the plan's bound (design review R2)
test predict-reset-2 {both poles together give Ron Cf + (1 + Ron/Rin) / wu} -body {
    set wu [expr {2 * $pi * 297e6}]
    set slow [::nicktrim::predict::reset_tau 750 2780 1.1e-12 $wu]
    set a [expr {1.0 / (750 * 1.1e-12)}]
    set fast [expr {1.0 / ($slow * $a * $wu)}]
    within 0.1 [expr {$slow + $fast}] [expr {750 * 1.1e-12 + (1 + 750 / 2780.0) / $wu}]
} -result ok

# 2 pi 354 MHz x 2.5 ns = 5.56, so k = 1 / (1 + 1/5.56) = 0.848
test predict-k-1 {the gain factor by hand} -body {
    format %.3f [::nicktrim::predict::gain_factor 354e6 2.5e-9]
} -result 0.848

# the junction (0.4 of cdd for the NMOS, 0.58 for the PMOS) goes with the
# drains: ten fingers share five, three have two, one has its own
test predict-drain-1 {shared drains take their share of the junction} -body {
    lmap entry {{device sg13_hv_nmos wf 2 nf 10 units 1} {device sg13_hv_pmos wf 2 nf 3 units 1}
            {device sg13_hv_nmos wf 20 nf 1 units 1}} {
        format %.4g [::nicktrim::predict::drain_capacitance $entry 1e-15]
    }
} -result {1.6e-14 4.84e-15 2e-14}

# The switch against a square-law table (tests/cases/predict): a 6 um
# device at L = 1 um has b Vov = 120 uA/V2 x (VGS - VTH) at VDS = 0. At
# VSB = 0.5 V that is a table point. At 1.5 V the threshold is carried
# beyond the table's 1 V.
test predict-switch-1 {a switch's conductance at VDS = 0 inside the table} -body {
    set entry {device sg13_hv_nmos l 1 wf 3 nf 2 units 1}
    set vth [expr {0.5 + 0.4 * (sqrt(1.3) - sqrt(0.8))}]
    within 0.1 [::nicktrim::predict::switch_conductance [file join $cases predict tables] {name tt} $entry 2.0 0.5] \
        [expr {120e-6 * (2.0 - $vth)}]
} -result ok

test predict-switch-2 {a switch's conductance at VDS = 0 beyond the table's body bias} -body {
    set entry {device sg13_hv_nmos l 1 wf 3 nf 2 units 1}
    set vth [expr {0.5 + 0.4 * (sqrt(2.3) - sqrt(0.8))}]
    within 1 [::nicktrim::predict::switch_conductance [file join $cases predict tables] {name tt} $entry 2.0 1.5] \
        [expr {120e-6 * (2.0 - $vth)}]
} -result ok

# Prediction file

test predict-write-1 {the file holds the header, the devices and the figures in order} -body {
    set figures [dict create devices {m1a_1 {id 4.3e-05 gm 9.5e-05 gds 3.8e-07 vdsat 0.15}} \
        phase_margin_deg 71.1 dc_gain_db 67.7 values {rin_ohm 2500}]
    set path [::nicktrim::predict::write [file join $folder write] tt $figures]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -result {# Generated by bin/nicktrim predict from design/sizes.tcl and build/tables. Do not edit.
# corner tt
figure,item,value
id,m1a_1,4.3e-05
gm,m1a_1,9.5e-05
gds,m1a_1,3.8e-07
vdsat,m1a_1,0.15
dc_gain_db,ota,67.7
phase_margin_deg,integrator,71.1
}

# Inputs that must fail

set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set tt [::nicktrim::limits::corner $limits tt]
set slow [::nicktrim::limits::corner $limits slow]

test predict-fail-1 {a corner with no tables fails} -body {
    error_of {::nicktrim::predict::corner $sizes [file join $cases tables] $slow [file join $folder fail]}
} -match glob -result {predict: at slow, ota mb0: tables: no tables for corner 'slow' in *}

test predict-fail-2 {a device named nokit fails} -body {
    set wrong $sizes
    dict set wrong ota m7a device nokit
    error_of {::nicktrim::predict::corner $wrong [file join $root build tables] $tt [file join $folder fail]}
} -result {sizes: ota m7a: device 'nokit' is not one of sg13_hv_nmos sg13_hv_pmos rppd cap_cmim}

test predict-fail-3 {a kit named nokit fails} -body {
    set wrong $sizes
    dict set wrong kit nokit
    error_of {::nicktrim::predict::corner $wrong [file join $root build tables] $tt [file join $folder fail]}
} -match glob -result {sizes: kit 'nokit' is not on this machine*}

test predict-fail-4 {sizes that are no dict fail} -body {
    error_of {::nicktrim::predict::corner "kit ihp-sg13g2 ota \{" [file join $root build tables] $tt [file join $folder fail]}
} -result {predict: the sizes are not a dict}

test predict-fail-5 {sizes without an entry that the OTA needs fail} -body {
    set wrong $sizes
    dict unset wrong ota m7b
    error_of {::nicktrim::predict::corner $wrong [file join $root build tables] $tt [file join $folder fail]}
} -result {predict: ota has no size for 'm7b'}

test predict-fail-6 {a fingers count that is no number fails} -body {
    set wrong $sizes
    dict set wrong ota m7a nf two
    error_of {::nicktrim::predict::corner $wrong [file join $root build tables] $tt [file join $folder fail]}
} -result {sizes: ota m7a: 'nf' must be a whole number of 1 or more, not 'two'}

test predict-fail-7 {a device of the wrong polarity fails} -body {
    set wrong $sizes
    dict set wrong ota m7a device sg13_hv_pmos
    error_of {::nicktrim::predict::corner $wrong [file join $root build tables] $tt [file join $folder fail]}
} -result {predict: ota m7a must be a sg13_hv_nmos, not a sg13_hv_pmos}

test predict-fail-8 {one switch of the pair alone fails} -body {
    set wrong $sizes
    dict unset wrong integrator_network swpa
    error_of {::nicktrim::predict::corner $wrong [file join $root build tables] $tt [file join $folder fail]}
} -result {predict: integrator_network needs both swna and swpa, or neither}

test predict-fail-9 {a corner without its supply fails} -body {
    error_of {::nicktrim::predict::corner $sizes [file join $root build tables] [dict remove $tt vdd] [file join $folder fail]}
} -result {predict: the corner has no 'vdd'}

# Loop margin

# a response from its magnitudes and phases in degrees
proc response {frequencies magnitudes phases} {
    set re [lmap size $magnitudes phase $phases {expr {$size * cos($phase * $::pi / 180)}}]
    set im [lmap size $magnitudes phase $phases {expr {$size * sin($phase * $::pi / 180)}}]
    return [list $frequencies $re $im]
}

proc margin_of {response} {
    set found [::nicktrim::predict::margin $response test]
    list [format %.4g [dict get $found unity_hz]] [format %.1f [dict get $found phase_margin_deg]]
}

# |T| of 2, 0.5, 2, 0.5, 0.25 falls through 0 dB twice, each time halfway
# in log f: at 3.16 MHz and at 316 MHz. The higher one is the unity,
# whichever margin is the smaller.
set decades {1e6 1e7 1e8 1e9 1e10}
set twice {2 0.5 2 0.5 0.25}

test predict-margin-1 {of two crossings the higher is taken when it has the smaller margin} -body {
    margin_of [response $decades $twice {-100 -100 -150 -150 -150}]
} -result {3.162e+08 30.0}

test predict-margin-2 {of two crossings the higher is taken when it has the larger margin} -body {
    margin_of [response $decades $twice {-150 -150 -100 -100 -100}]
} -result {3.162e+08 80.0}

test predict-margin-3 {of two crossings with equal margins the higher is taken} -body {
    margin_of [response $decades $twice {-120 -120 -120 -120 -120}]
} -result {3.162e+08 60.0}

test predict-margin-4 {a point right at 0 dB is the crossing} -body {
    margin_of [response {1e6 1e7 1e8} {2 1 0.5} {-90 -110 -130}]
} -result {1e+07 70.0}

test predict-margin-5 {a response that never reaches 0 dB fails with its name} -body {
    error_of {::nicktrim::predict::margin [response $decades {0.9 0.5 0.3 0.2 0.1} {-90 -90 -90 -90 -90}] \
        "the OTA's gain"}
} -result {predict: loop: the OTA's gain: the loop gain never reaches 0 dB}

test predict-margin-6 {a response with fewer phases than frequencies fails} -body {
    error_of {::nicktrim::predict::margin {{1e6 1e7} {2 0.5} {0}} "the OTA's gain"}
} -result {predict: loop: the OTA's gain: the sweep needs equal lists of two or more points}

# Sizes that predict needs

test predict-sizes-1 {sizes that name no kit fail} -body {
    error_of {::nicktrim::predict::check_sizes [dict remove $sizes kit]}
} -result {predict: the sizes name no kit}

test predict-sizes-2 {sizes without the integrator network fail} -body {
    error_of {::nicktrim::predict::check_sizes [dict remove $sizes integrator_network]}
} -result {predict: the sizes have no cell 'integrator_network'}

test predict-sizes-3 {a cell that is no list of entries fails} -body {
    error_of {::nicktrim::predict::check_sizes [dict replace $sizes ota "m1a \{"]}
} -result {predict: the sizes' cell 'ota' is not a list of names and entries}

test predict-sizes-4 {a network without Cf fails} -body {
    set wrong $sizes
    dict unset wrong integrator_network cfa
    error_of {::nicktrim::predict::check_sizes $wrong}
} -result {predict: integrator_network has no size for 'cfa'}

test predict-sizes-5 {Rin drawn as a plate fails} -body {
    set wrong $sizes
    dict set wrong integrator_network rina device cap_cmim
    error_of {::nicktrim::predict::check_sizes $wrong}
} -result {predict: integrator_network rina must be a rppd, not a cap_cmim}

test predict-sizes-6 {a PMOS switch drawn as an NMOS fails} -body {
    set wrong $sizes
    dict set wrong integrator_network swpa device sg13_hv_nmos
    error_of {::nicktrim::predict::check_sizes $wrong}
} -result {predict: integrator_network swpa must be a sg13_hv_pmos, not a sg13_hv_nmos}

# Prediction file from figures that are missing or garbled

set device {id 4.3e-05 gm 9.5e-05 gds 3.8e-07 vdsat 0.15}

test predict-write-2 {figures without devices fail and write no file} -body {
    set target [file join $folder write_missing]
    file delete -force $target
    list [error_of {::nicktrim::predict::write $target tt {dc_gain_db 67.7}}] [file exists [file join $target tt.csv]]
} -result {{predict: the figures of tt hold no devices} 0}

test predict-write-3 {figures that are no dict fail} -body {
    error_of {::nicktrim::predict::write [file join $folder write_garbled] tt "devices \{"}
} -result {predict: the figures of tt are not a list of names and values}

test predict-write-4 {a device without its vdsat fails} -body {
    error_of {::nicktrim::predict::write [file join $folder write_garbled] tt \
        [dict create devices [dict create m1a_1 [dict remove $device vdsat]]]}
} -result {predict: at tt, m1a_1 has no vdsat}

test predict-write-5 {a device quantity that is no number fails} -body {
    error_of {::nicktrim::predict::write [file join $folder write_garbled] tt \
        [dict create devices [dict create m1a_1 [dict replace $device gm x]]]}
} -result {predict: at tt, the gm of m1a_1 is 'x', not a number}

test predict-write-6 {a figure that is not a number fails} -body {
    error_of {::nicktrim::predict::write [file join $folder write_garbled] slow \
        [dict create devices [dict create m1a_1 $device] dc_gain_db NaN]}
} -result {predict: at slow, dc_gain_db is 'NaN', not a number}

test predict-write-7 {devices that are no dict fail} -body {
    error_of {::nicktrim::predict::write [file join $folder write_garbled] tt {devices m1a_1}}
} -result {predict: the devices of tt are not a list of items and figures}

cleanupTests
