source [file join [file dirname [file normalize [info script]]] common.tcl]

# The decay of the voltage on Cf while the reset is closed, at slow,
# against a hand model: Cf shunted by the switch's Ron between the
# summing node and the output, Rin into the summing node, and the OTA as
# an integrator of unity frequency wu. Its two poles solve
#   s^2 + (a + b + wu) s + a wu = 0,  a = 1 / (Ron Cf),  b = 1 / (Rin Cf)
# and the slower one sets the residual. The sum of the two time
# constants, Ron Cf + (1 + Ron/Rin) / wu, is the plan's bound (R2).
set corner [::nicktrim::limits::corner [file join $root signoff subpath.toml] slow]
set folder [file join $root build tests reset_hand]
set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]

# the bench itself
set output [::nicktrim::ngspice::run ihp-sg13g2 [file join $folder bench] \
    [bench_deck reset $corner {ota integrator_network reset_driver integrator}]]
set data [::nicktrim::reset::read_data [file join $folder bench reset.txt]]
set timing [::nicktrim::reset::read_timing [file join $folder bench timing.txt]]
set figures [::nicktrim::reset::figures $data $timing]

# decay after the first over-range window, from 8 ns to 10 ns after the
# switches close, once the OTA has stopped slewing
set times [dict get $data time]
set vcf [dict get $data vcf]
set closing [expr {2 * [dict get $timing window] + [dict get $timing td] + [dict get $timing window]}]
set settled [::nicktrim::reset::value_at $times $vcf [expr {2 * [dict get $timing window]}]]
set early [expr {[::nicktrim::reset::value_at $times $vcf [expr {$closing + 8e-9}]] - $settled}]
set late [expr {[::nicktrim::reset::value_at $times $vcf [expr {$closing + 10e-9}]] - $settled}]
set measured [expr {2e-9 / log($early / $late)}]

# Ron at vcm, Rin, and the OTA's unity frequency at slow
set network [dict get $sizes integrator_network]
set nmos [dict get $network swna]
set pmos [dict get $network swpa]
set rin [dict get $network rina]
set deck [join [list "* reset_hand: switch and Rin at vcm" [::nicktrim::ngspice::header ihp-sg13g2 $corner] \
    "vdd vdd 0 {vdd}" "vs s 0 {vdd/2}" "va a 0 {vdd/2 + 1m}" "vr r 0 1" \
    "xn a vdd s 0 sg13_hv_nmos w=[expr {[dict get $nmos wf] * [dict get $nmos nf]}]u l=[dict get $nmos l]u ng=[dict get $nmos nf]" \
    "xp a 0 s vdd sg13_hv_pmos w=[expr {[dict get $pmos wf] * [dict get $pmos nf]}]u l=[dict get $pmos l]u ng=[dict get $pmos nf]" \
    "xr r 0 0 rppd w=[dict get $rin w]u l=[dict get $rin l]u" \
    ".control" "op" "let ron = -1m / i(va)" "let rin = -1 / i(vr)" "print ron rin" ".endc" ".end"] \n]
set values [::nicktrim::ngspice::values [::nicktrim::ngspice::run ihp-sg13g2 [file join $folder parts] $deck] {ron rin}]
set ron [dict get $values ron]
set rin_value [dict get $values rin]
set ota [::nicktrim::ngspice::values [::nicktrim::ngspice::run ihp-sg13g2 [file join $folder ota_ac] \
    [bench_deck ota_ac $corner {ota}]] {unity_mhz}]
set wu [expr {2 * acos(-1) * [dict get $ota unity_mhz] * 1e6}]
set cf [expr {[dict get $figures cf_pf_4] * 1e-12}]

set a [expr {1.0 / ($ron * $cf)}]
set b [expr {1.0 / ($rin_value * $cf)}]
set sum [expr {$a + $b + $wu}]
set slow_pole [expr {($sum - sqrt($sum * $sum - 4 * $a * $wu)) / 2}]
set hand [expr {1.0 / $slow_pole}]
set bound [expr {$ron * $cf + (1 + $ron / $rin_value) / $wu}]
puts [format "reset_hand: decay %.3f ns measured, %.3f ns by hand (Ron %.0f Ohm, Rin %.0f Ohm, Cf %.3f pF, unity %.0f MHz), Ron Cf %.3f ns, plan's bound %.3f ns" \
    [expr {$measured * 1e9}] [expr {$hand * 1e9}] $ron $rin_value [expr {$cf * 1e12}] [dict get $ota unity_mhz] \
    [expr {$ron * $cf * 1e9}] [expr {$bound * 1e9}]]

# a factor of 2 either way would fall outside 25 %
test reset-hand-1 {the decay time constant is within 25 % of the hand model's slower pole} -body {
    set ratio [expr {$measured / $hand}]
    expr {abs($ratio - 1) < 0.25 ? "ok" : "measured [expr {$measured * 1e9}] ns, hand [expr {$hand * 1e9}] ns"}
} -result ok

test reset-hand-2 {the decay is no slower than the plan's bound} -body {
    expr {$measured <= $bound}
} -result 1

test reset-hand-3 {the residual after 23.5 ns of reset is far below the row's 0.5 mV} -body {
    expr {[dict get $figures residual_mv] < 0.05}
} -result 1

cleanupTests
