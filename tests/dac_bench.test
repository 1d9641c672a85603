source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests dac_bench]
file delete -force $folder
file mkdir $folder
set limits [file join $root signoff subpath.limits.toml]
set tt [::nicktrim::limits::corner $limits tt]

# Runs benches/dac.sp at a corner on a netlist of the dac cell and returns
# its figures
proc bench {name corner netlist} {
    set deck [bench_deck dac $corner {dac} [dict create dac $netlist]]
    set path [file join $::folder $name]
    ::nicktrim::ngspice::run ihp-sg13g2 $path $deck
    return [::nicktrim::dac::run_figures $path]
}

# the stand-in ladder of ideal bars with its MSB leg scaled
proc ideal {scale} {
    set channel [open [file join $::cases dac ideal.spice]]
    set text [read $channel]
    close $channel
    set path [file join $::folder ideal_$scale.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map [list ".param msb_scale=1.0" ".param msb_scale=$scale"] $text]
    close $channel
    return $path
}

proc rounded {figures names} {
    lmap name $names { format %.4g [dict get $figures $name] }
}

test dac-bench-1 {an ideal ladder through the bench reads no DNL, rises, and has a half-LSB leg of 0.5 LSB} -body {
    set figures [bench ideal $tt [ideal 1.0]]
    list [expr {[dict get $figures dnl_lsb] < 1e-3 && [dict get $figures inl_lsb] < 1e-3}] \
        [rounded $figures {monotonic half_lsb half63_lsb lsb_mv}]
} -result {1 {1 0.5 0.5 5}}

test dac-bench-2 {the MSB leg 1 % and 2 % high reads 0.3134 and 0.6238 LSB at the step to 32, by hand} -body {
    list [rounded [bench msb_1pct $tt [ideal 1.01]] {dnl_lsb monotonic}] \
        [rounded [bench msb_2pct $tt [ideal 1.02]] {dnl_lsb monotonic}]
} -result {{0.3134 1} {0.6238 1}}

test dac-bench-3 {the MSB leg 4 % high falls at 32 by 0.2353 LSB, so DNL reads 1.235} -body {
    rounded [bench msb_4pct $tt [ideal 1.04]] {dnl_lsb monotonic}
} -result {1.235 0}

test dac-bench-4 {the sized DAC at tt on nominal matching is well inside 0.5 LSB and rises} -body {
    set figures [bench sized $tt [file join $root cells dac.spice]]
    list [expr {[dict get $figures dnl_lsb] < 0.15}] [dict get $figures monotonic] \
        [expr {abs([dict get $figures half_lsb] - 0.5) < 0.02}]
} -result {1 1 1}

test dac-bench-5 {the swapped_msb_weights table's netlist falls at +32 and -32} -body {
    set copy [file join $folder fault]
    file mkdir $copy
    file copy -force [file join $root design] $copy
    exec patch -s -p1 -d $copy < [file join $root tests faults swapped_msb_weights.patch]
    set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
    set netlist [file join $folder swapped.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [::nicktrim::netlist::cell $sizes dac design/sizes.tcl [file join $copy design topology]]
    close $channel
    set figures [bench swapped $tt $netlist]
    list [dict get $figures monotonic] [expr {[dict get $figures dnl_lsb] > 10}]
} -result {0 1}

# The sizing's settling estimate against a transient of the sized DAC at
# slow: every bit rises at 1 ns, and the sign swaps at 40 ns
test dac-bench-6 {at slow the sized DAC settles to 0.1 LSB well inside 37.5 ns, within 15 % of the sizing's estimate} -body {
    set slow [::nicktrim::limits::corner $limits slow]
    set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
    set entries [dict get $sizes dac]
    set bar [dict get $entries rs1]
    set devices [dict create nmos [dict get $entries mn6] pmos [dict get $entries mp6] \
        cross_n [dict get $entries xan] cross_p [dict get $entries xap]]
    set found [::nicktrim::dac::measure ihp-sg13g2 $slow [file join $folder settle_measure] \
        [list [list [dict get $bar w] [dict get $bar l]]] $devices]
    lassign [lindex [dict get $found bars] 0] r bar_c
    set plate [dict get $entries cp]
    # the plate's capacitance from its side, as the sizing's fit gives it
    set fit [::nicktrim::size::passives ihp-sg13g2 [::nicktrim::limits::corner $limits tt] [file join $folder settle_fit] [dict get $bar w]]
    set c_plate [expr {[dict get $fit c2] * [dict get $plate w] ** 2 + [dict get $fit c1] * [dict get $plate w]}]
    set times [::nicktrim::dac::settling $r $bar_c [dict get $found ron_p] [dict get $found ron_n] [dict get $found ron_cross] \
        [expr {$c_plate + [dict get $found c_cross]}]]
    set code_estimate [expr {[dict get $times tau_code] * log(630)}]
    set sign_estimate [expr {[dict get $times tau_sign] * log(1260)}]

    set deck [join [list "* dac settling" [::nicktrim::ngspice::header ihp-sg13g2 $slow] \
        ".include [file join $root cells dac.spice]" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "vrefn refn 0 {vdd/2 - 0.08}" "vrefp refp 0 {vdd/2 + 0.24}" \
        "vsign sign 0 pwl(0 0 40n 0 40.1n {vdd})" "vbits bits 0 pwl(0 0 1n 0 1.1n {vdd})" "vhalf half 0 0" \
        "xdut vdd vss refp refn sign bits bits bits bits bits bits half thp thn dac" \
        ".control" "tran 10p 80n 0 20p" "let d = v(thp) - v(thn)" \
        "meas tran before find d at=39.9n" "let err = abs(d - before)" "meas tran code_end when err=0.5m fall=last" \
        "let last = length(time) - 1" "let after = d\[last\]" "let err2 = abs(d - after)" \
        "meas tran sign_end when err2=0.5m fall=last" "let code_time = code_end - 1n" "let sign_time = sign_end - 40n" \
        "print code_time sign_time" ".endc" ".end"] \n]
    set values [::nicktrim::ngspice::values [::nicktrim::ngspice::run ihp-sg13g2 [file join $folder settle] $deck] {code_time sign_time}]
    set code_time [dict get $values code_time]
    set sign_time [dict get $values sign_time]
    list [expr {$code_time < 18.75e-9 && $sign_time < 18.75e-9}] \
        [expr {abs($code_time / $code_estimate - 1) < 0.15}] [expr {abs($sign_time / $sign_estimate - 1) < 0.15}]
} -result {1 1 1}

cleanupTests
