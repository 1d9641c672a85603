source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff subpath.limits.toml]
set kit [::nicktrim::limits::kit $limits]
set corner [::nicktrim::limits::corner $limits tt]
set header [::nicktrim::ngspice::header $kit $corner]
set includes [list ".include [file join $root cells ota.spice]" \
    ".include [file join $root cells integrator_network.spice]"]
set folder [file join $root build tests loop_check]
set pi [expr {acos(-1)}]

# complex numbers as {real imaginary}
proc product {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc scaled {a factor} {
    lassign $a ar ai
    list [expr {$factor * $ar}] [expr {$factor * $ai}]
}

proc magnitude {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc degrees {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)} }
proc polar {a} { format "%.4g at %.1f deg" [magnitude $a] [degrees $a] }

# the probe against an estimate: 10 % in magnitude, 5 degrees in phase
proc magnitude_check {loop estimate} {
    set off [expr {100.0 * ([magnitude $loop] / [magnitude $estimate] - 1)}]
    if {abs($off) <= 10.0} { return ok }
    return [format "off by %.1f %%" $off]
}

proc phase_check {loop estimate} {
    set off [degrees [quotient $loop $estimate]]
    if {abs($off) <= 5.0} { return ok }
    return [format "off by %.1f degrees" $off]
}

# loop bench at tt, built as signoff builds it
set deck [bench_deck loop $corner {ota integrator_network}]
set path [file join $folder probe loop.txt]
file delete $path
::nicktrim::ngspice::run $kit [file join $folder probe] $deck
set unity_hz [expr {[dict get [::nicktrim::loop::figures $path] unity_mhz] * 1e6}]

# the sweep point nearest the unity, and T there
set data [::nicktrim::loop::read_data $path]
set nearest 0
set distance Inf
set index 0
foreach frequency [dict get $data frequency] {
    set gap [expr {abs(log($frequency / $unity_hz))}]
    if {$gap < $distance} {
        set distance $gap
        set nearest $index
    }
    incr index
}
set f0 [lindex [dict get $data frequency] $nearest]
set omega [expr {2 * $pi * $f0}]
set loop [list [lindex [dict get $data re_diff] $nearest] [lindex [dict get $data im_diff] $nearest]]

# Rin, Cf and the switches' share of the summing node, from the network's
# own devices at f0: one half driven at its output into a shorted summing
# node, the other driven at its summing node with its output held
set deck [join [list "* loop_check: the integrator network at f0" $header [lindex $includes 1] \
    "vdd vdd 0 {vdd}" \
    "vss vss 0 0" \
    "vcm vcm 0 {vdd/2}" \
    "vrst rst 0 0" \
    "vrstb rstb 0 {vdd}" \
    "vdrive outn vcm dc 0 ac 1" \
    "vshort sump vcm dc 0 ac 0" \
    "vhold outp vcm dc 0 ac 0" \
    "vself sumn vcm dc 0 ac 1" \
    "xnet vdd vss vcm vcm sump sumn outp outn rst rstb integrator_network" \
    ".control" \
    "op" \
    "ac lin 1 $f0 $f0" \
    "let transfer_re = real(i(vshort))" \
    "let transfer_im = imag(i(vshort))" \
    "let self_re = real(-i(vself))" \
    "let self_im = imag(-i(vself))" \
    "print transfer_re transfer_im self_re self_im" \
    ".endc" \
    ".end"] \n]
set output [::nicktrim::ngspice::run $kit [file join $folder network] $deck]
set network [::nicktrim::ngspice::values $output {transfer_re transfer_im self_re self_im}]
set cf [expr {[dict get $network transfer_im] / $omega}]
set rin [expr {1.0 / [dict get $network self_re]}]
set csum [expr {[dict get $network self_im] / $omega - $cf}]

# open-loop A and the input admittance at f0
# The stand-in summing nodes carry the inputs of a second OTA, because the
# loop's summing nodes are loaded by the OTA's input as well. With Rin alone
# there, A comes out about 8 degrees ahead of the loop at f0.
set deck [join [list "* loop_check: open-loop gain of the OTA at f0, loaded as in the loop" \
    $header {*}$includes \
    "vdd vdd 0 {vdd}" \
    "vss vss 0 0" \
    "ib vdd ibias 20u" \
    "vcm vcm 0 {vdd/2}" \
    "vrst rst 0 0" \
    "vrstb rstb 0 {vdd}" \
    "" \
    "* DC point held as in the ota_ac bench" \
    "eerr err 0 outp outn 1" \
    "rservo err lpf 1meg" \
    "cservo lpf 0 1" \
    "vsp sp vcm dc 0 ac 0.5" \
    "vsn sn vcm dc 0 ac -0.5" \
    "eip inp sp lpf 0 -0.5" \
    "ein inn sn lpf 0 0.5" \
    "" \
    "xota vdd vss ibias vcm inp inn outp outn outp outn ota" \
    "xload vdd vss vcm vcm sump sumn outp outn rst rstb integrator_network" \
    "cop outp 0 50f" \
    "con outn 0 50f" \
    "" \
    "* second OTA on the stand-in summing nodes, loaded the same way" \
    "ibcopy vdd biascopy 20u" \
    "xcopy vdd vss biascopy vcm sump sumn copyp copyn copyp copyn ota" \
    "xcopyload vdd vss vcm vcm copysump copysumn copyp copyn rst rstb integrator_network" \
    "ccopyp copyp 0 50f" \
    "ccopyn copyn 0 50f" \
    "" \
    ".control" \
    "op" \
    "ac lin 1 $f0 $f0" \
    "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))" \
    "let admittance = (i(vsn) - i(vsp)) / (v(inp) - v(inn))" \
    "let gain_re = real(gain)" \
    "let gain_im = imag(gain)" \
    "let admittance_re = real(admittance)" \
    "let admittance_im = imag(admittance)" \
    "print gain_re gain_im admittance_re admittance_im" \
    ".endc" \
    ".end"] \n]
set output [::nicktrim::ngspice::run $kit [file join $folder open] $deck]
set open [::nicktrim::ngspice::values $output {gain_re gain_im admittance_re admittance_im}]
set gain [list [dict get $open gain_re] [dict get $open gain_im]]
set yin [list [dict get $open admittance_re] [dict get $open admittance_im]]

# Each input's admittance to the differential ground sits on its summing
# node next to Rin. Cf runs to the opposite output, so v(sump) - v(sumn)
# is -beta times the output, and the loop gain in the probe's sign is +A beta.
set beta [quotient [list 0 [expr {$omega * $cf}]] \
    [list [expr {1.0 / $rin + [lindex $yin 0]}] [expr {$omega * ($cf + $csum) + [lindex $yin 1]}]]]
set estimate [product $gain $beta]

test loop-check-1 {|T| at f0 within 10 % of |A beta|} -body {
    magnitude_check $loop $estimate
} -result ok

test loop-check-2 {phase of T at f0 within 5 degrees of A beta} -body {
    phase_check $loop $estimate
} -result ok

test loop-check-3 {a loop gain off by a factor of 2 either way fails} -body {
    list [magnitude_check $loop [scaled $estimate 2]] [magnitude_check $loop [scaled $estimate 0.5]]
} -match glob -result {{off by *} {off by *}}

test loop-check-4 {A beta with its sign swapped is about 180 degrees off} -body {
    set swapped [scaled $estimate -1]
    list [phase_check $loop $swapped] [expr {abs([degrees [quotient $loop $swapped]]) > 170}]
} -match glob -result {{off by *} 1}

set ratio [quotient $loop $estimate]
puts [format "f0 %.1f MHz: T %s, A %s, beta %s, A beta %s" \
    [expr {$f0 / 1e6}] [polar $loop] [polar $gain] [polar $beta] [polar $estimate]]
puts [format "T / (A beta) %s (%+.2f %%, %+.2f deg)" [polar $ratio] \
    [expr {100 * ([magnitude $ratio] - 1)}] [degrees $ratio]]
puts [format "Rin %.0f Ohm, Cf %.1f fF, switches %.1f fF, Yin %.2f uS + j %.1f uS per input (%.1f fF)" \
    $rin [expr {$cf * 1e15}] [expr {$csum * 1e15}] [expr {[lindex $yin 0] * 1e6}] \
    [expr {[lindex $yin 1] * 1e6}] [expr {[lindex $yin 1] / $omega * 1e15}]]
cleanupTests
