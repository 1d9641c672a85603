source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff subpath.limits.toml]
set folder [file join $root build tests verify_cases]
set right [file join $cases verify right]
file delete -force $folder
file mkdir $folder

# failed flag, ratio to four places and difference to two, of one row
proc judged {figure predicted simulated} {
    set row [::nicktrim::verify::judge $figure item tt $predicted $simulated]
    list [dict get $row failed] [::nicktrim::verify::value [dict get $row ratio] %.4f] \
        [::nicktrim::verify::value [dict get $row difference] %.2f]
}

# item of the worst row of one figure, from item, predicted and
# simulated triples in the given order
proc picked {figure triples} {
    set rows [lmap triple $triples {
        lassign $triple item predicted simulated
        ::nicktrim::verify::judge $figure $item tt $predicted $simulated
    }]
    set worst [::nicktrim::verify::worst $rows]
    if {![dict exists $worst $figure]} {
        return none
    }
    return [dict get $worst $figure item]
}

# the picks of the triples as given and reversed
proc both_orders {figure triples} {
    list [picked $figure $triples] [picked $figure [lreverse $triples]]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of the benches under folder/NAME/root/benches, each bench
# changed by its string map in changes
proc bench_root {name changes} {
    set benches [file join $::folder $name root benches]
    foreach bench {ota_ac loop} {
        set mapping {}
        if {[dict exists $changes $bench]} {
            set mapping [dict get $changes $bench]
        }
        write [file join $benches $bench.sp] [string map $mapping [text_of [file join $::root benches $bench.sp]]]
    }
    return [file dirname $benches]
}

# a copy of the cells' netlists under folder/NAME/cells, each changed
# by its string map in changes
proc cells_of {name changes} {
    set cells [file join $::folder $name cells]
    foreach cell {ota integrator_network} {
        set mapping {}
        if {[dict exists $changes $cell]} {
            set mapping [dict get $changes $cell]
        }
        write [file join $cells $cell.spice] [string map $mapping [text_of [file join [four_plate_cells] $cell.spice]]]
    }
    return $cells
}

# verify run of the named corners: the failed count, the lines of the
# checks that could not run, with this suite's folder written FOLDER,
# and the last line
proc verified {name corners predictions {bench_root ""} {cells ""}} {
    if {$bench_root eq ""} { set bench_root $::root }
    if {$cells eq ""} { set cells [four_plate_cells] }
    set ::printed {}
    set failed [::nicktrim::verify::run $bench_root $::limits $corners $cells $predictions \
        [file join $::folder $name build] 2 {lappend ::printed}]
    set failures [lmap line [lsearch -all -inline -regexp $::printed {^FAIL [a-z]+: }] {
        string map [list $::folder FOLDER] $line
    }]
    list $failed $failures [lindex $::printed end]
}

set ota_lines {"# corner tt" "figure,item,value" "gm,m1a_1,9.5e-05"}

# Limits of each gated figure

test verify-cases-judge-1 {a gm 0.01 % past 20 % fails and 0.01 % inside passes, predicted above and below} -body {
    list [judged gm 1.2001e-4 1e-4] [judged gm 1.1999e-4 1e-4] [judged gm 0.8001e-4 1e-4] [judged gm 0.7999e-4 1e-4]
} -result {{1 1.2001 -} {0 1.1999 -} {0 0.8001 -} {1 0.7999 -}}

# 20 log10(1.2) = 1.5836 dB and 20 log10(0.8) = -1.9382 dB
test verify-cases-judge-2 {the DC gain just past and just inside 20 % as a linear gain, above and below} -body {
    list [judged dc_gain_db 69.2846 67.7] [judged dc_gain_db 69.2826 67.7] \
        [judged dc_gain_db 65.7628 67.7] [judged dc_gain_db 65.7608 67.7]
} -result {{1 1.2001 -} {0 1.1999 -} {0 0.8001 -} {1 0.7999 -}}

test verify-cases-judge-3 {the OTA's unity just past and just inside 20 %, above and below} -body {
    list [judged unity_mhz 480.04 400] [judged unity_mhz 479.96 400] [judged unity_mhz 320.04 400] [judged unity_mhz 319.96 400]
} -result {{1 1.2001 -} {0 1.1999 -} {0 0.8001 -} {1 0.7999 -}}

test verify-cases-judge-4 {the loop unity just past and just inside 20 %, above and below} -body {
    list [judged loop_unity_mhz 420.035 350] [judged loop_unity_mhz 419.965 350] \
        [judged loop_unity_mhz 280.035 350] [judged loop_unity_mhz 279.965 350]
} -result {{1 1.2001 -} {0 1.1999 -} {0 0.8001 -} {1 0.7999 -}}

test verify-cases-judge-5 {a phase margin 5.01 degrees off fails and 4.99 passes, above and below} -body {
    list [judged phase_margin_deg 75.01 70] [judged phase_margin_deg 74.99 70] \
        [judged phase_margin_deg 64.99 70] [judged phase_margin_deg 65.01 70]
} -result {{1 1.0716 5.01} {0 1.0713 4.99} {1 0.9284 -5.01} {0 0.9287 -4.99}}

test verify-cases-judge-6 {a common-mode phase margin 5.01 degrees off fails and 4.99 passes, above and below} -body {
    list [judged cm_phase_margin_deg 61.01 56] [judged cm_phase_margin_deg 60.99 56] \
        [judged cm_phase_margin_deg 50.99 56] [judged cm_phase_margin_deg 51.01 56]
} -result {{1 1.0895 5.01} {0 1.0891 4.99} {1 0.9105 -5.01} {0 0.9109 -4.99}}

test verify-cases-judge-7 {a ratio of 1.2 or 0.8 and a margin 5 degrees off lie on the limit and pass} -body {
    list [judged gm 1.2e-4 1e-4] [judged gm 0.8e-4 1e-4] [judged unity_mhz 480 400] [judged unity_mhz 320 400] \
        [judged phase_margin_deg 75 70] [judged cm_phase_margin_deg 51 56]
} -result {{0 1.2000 -} {0 0.8000 -} {0 1.2000 -} {0 0.8000 -} {0 1.0714 5.00} {0 0.9107 -5.00}}

# ngspice gives a negative gm for the network's PMOS switches when they are off
test verify-cases-judge-8 {a negative simulated gm or unity fails against a positive prediction and is a ratio against a negative one} -body {
    list [judged gm 1e-4 -1e-4] [judged unity_mhz 400 -400] [judged loop_unity_mhz 350 -350] \
        [judged gm -1.1e-4 -1e-4] [judged gm -1.3e-4 -1e-4]
} -result {{1 -1.0000 -} {1 -1.0000 -} {1 -1.0000 -} {0 1.1000 -} {1 1.3000 -}}

test verify-cases-judge-9 {a unity or loop unity simulated as zero fails with a note} -body {
    lmap figure {unity_mhz loop_unity_mhz} {
        set row [::nicktrim::verify::judge $figure ota tt 400 0]
        list [dict get $row failed] [dict get $row note]
    }
} -result {{1 {simulated value is zero}} {1 {simulated value is zero}}}

test verify-cases-judge-10 {a DC gain simulated at or below 0 dB is still judged as a linear gain} -body {
    list [judged dc_gain_db -1.4 -3] [judged dc_gain_db -3 -3] [judged dc_gain_db 1.5846 0] \
        [judged dc_gain_db 1.5826 0] [judged dc_gain_db -1.9392 0]
} -result {{1 1.2023 -} {0 1.0000 -} {1 1.2001 -} {0 1.1999 -} {1 0.7999 -}}

test verify-cases-judge-11 {a margin simulated at zero or below is judged by its difference alone} -body {
    list [judged phase_margin_deg 4.99 0] [judged phase_margin_deg -5.01 0] \
        [judged cm_phase_margin_deg -6.99 -2] [judged cm_phase_margin_deg 3.01 -2]
} -result {{0 - 4.99} {1 - -5.01} {0 3.4950 -4.99} {1 -1.5050 5.01}}

# The worst of each gated figure

test verify-cases-worst-1 {of a gm ratio above 1 and one below, the one further from 1 is picked in either order} -body {
    list [both_orders gm {{a 1.16e-4 1e-4} {b 0.85e-4 1e-4}}] [both_orders gm {{a 1.14e-4 1e-4} {b 0.85e-4 1e-4}}]
} -result {{a a} {b b}}

# the judge's window is |ratio - 1|, so both are 15 % off; in doubles
# |0.85 - 1| is 0.15000000000000002 and |1.15 - 1| is 0.1499999999999999
test verify-cases-worst-2 {a gm ratio of 0.85 is picked over 1.15 in either order} -body {
    both_orders gm {{a 1.15e-4 1e-4} {b 0.85e-4 1e-4}}
} -result {b b}

# +1.5 dB is a ratio of 1.189 and -1.5 dB one of 0.841
test verify-cases-worst-3 {the DC gain furthest off as a linear gain is picked in either order} -body {
    list [both_orders dc_gain_db {{a 69.2 67.7} {b 66.2 67.7}}] [both_orders dc_gain_db {{a 68.9 67.7} {b 66.2 67.7}}]
} -result {{a a} {b b}}

test verify-cases-worst-4 {of an OTA unity above and one below, the one further off is picked in either order} -body {
    list [both_orders unity_mhz {{a 440 400} {b 340 400}}] [both_orders unity_mhz {{a 472 400} {b 340 400}}]
} -result {{b b} {a a}}

test verify-cases-worst-5 {of a loop unity above and one below, the one further off is picked in either order} -body {
    list [both_orders loop_unity_mhz {{a 385 350} {b 297.5 350}}] [both_orders loop_unity_mhz {{a 413 350} {b 297.5 350}}]
} -result {{b b} {a a}}

test verify-cases-worst-6 {of a common-mode margin above and one below, the one further off is picked in either order} -body {
    list [both_orders cm_phase_margin_deg {{a 60 56} {b 53 56}}] [both_orders cm_phase_margin_deg {{a 59 56} {b 52 56}}]
} -result {{a a} {b b}}

test verify-cases-worst-7 {a tie keeps the first row for every gated figure, so the pick follows the order} -body {
    list [both_orders gm {{a 1.25 1} {b 0.75 1}}] \
        [both_orders dc_gain_db {{a 61.5 60} {b 71.5 70}}] \
        [both_orders unity_mhz {{a 500 400} {b 300 400}}] \
        [both_orders loop_unity_mhz {{a 437.5 350} {b 262.5 350}}] \
        [both_orders phase_margin_deg {{a 63 60} {b 57 60}}] \
        [both_orders cm_phase_margin_deg {{a 59 56} {b 53 56}}]
} -result {{a b} {a b} {a b} {a b} {a b} {a b}}

test verify-cases-worst-8 {a row without a ratio or difference is passed over for one with, in either order} -body {
    list [both_orders gm {{a 1e-4 0} {b 1.05e-4 1e-4}}] \
        [both_orders dc_gain_db {{a "" 60} {b 61 60}}] \
        [both_orders unity_mhz {{a 400 ""} {b 420 400}}] \
        [both_orders loop_unity_mhz {{a "" 350} {b 360 350}}] \
        [both_orders phase_margin_deg {{a "" 60} {b 61 60}}] \
        [both_orders cm_phase_margin_deg {{a 56 ""} {b 57 56}}]
} -result {{b b} {b b} {b b} {b b} {b b} {b b}}

# Prediction files

test verify-cases-read-1 {an empty prediction file fails} -body {
    error_of {::nicktrim::verify::read_predictions [write [file join $folder empty tt.csv] ""] tt}
} -match glob -result {verify: '*/empty/tt.csv' names no corner}

test verify-cases-read-2 {a prediction file with its corner and header and no rows fails} -body {
    set path [write [file join $folder rowless tt.csv] "# corner tt\nfigure,item,value\n"]
    error_of {::nicktrim::verify::read_predictions $path tt}
} -match glob -result {verify: '*/rowless/tt.csv' has no rows}

test verify-cases-read-3 {a prediction file with its corner alone fails} -body {
    error_of {::nicktrim::verify::read_predictions [write [file join $folder bare tt.csv] "# corner tt\n"] tt}
} -match glob -result {verify: '*/bare/tt.csv' has no header 'figure,item,value'}

test verify-cases-read-4 {inf and a value past the range of a double fail} -body {
    lmap {name value} {inf inf huge 1e400} {
        set path [write [file join $folder $name tt.csv] [join [lreplace $ota_lines 2 2 "gm,m1a_1,$value"] \n]]
        string map [list $folder FOLDER] [error_of {::nicktrim::verify::read_predictions $path tt}]
    }
} -result {{verify: 'FOLDER/inf/tt.csv' line 3: gm of m1a_1 is 'inf', not a number} {verify: 'FOLDER/huge/tt.csv' line 3: gm of m1a_1 is '1e400', not a number}}

test verify-cases-read-5 {four fields, an upper-case figure and an empty figure each fail} -body {
    lmap {name line} {four gm,m1a_1,9.5e-05,1 upper GM,m1a_1,9.5e-05 blank ,m1a_1,9.5e-05} {
        set path [write [file join $folder $name tt.csv] [join [lreplace $ota_lines 2 2 $line] \n]]
        string map [list $folder FOLDER] [error_of {::nicktrim::verify::read_predictions $path tt}]
    }
} -result {{verify: 'FOLDER/four/tt.csv' line 3: cannot read 'gm,m1a_1,9.5e-05,1'} {verify: 'FOLDER/upper/tt.csv' line 3: cannot read 'GM,m1a_1,9.5e-05'} {verify: 'FOLDER/blank/tt.csv' line 3: cannot read ',m1a_1,9.5e-05'}}

test verify-cases-read-6 {a prediction file that names two corners fails} -body {
    set path [write [file join $folder two tt.csv] [join [linsert $ota_lines 0 "# corner slow"] \n]]
    error_of {::nicktrim::verify::read_predictions $path tt}
} -match glob -result {verify: '*/two/tt.csv' line 2: names corner tt after slow}

test verify-cases-read-7 {of three corners, a garbled and a missing prediction file fail their own corners and tt is compared} -body {
    set predictions [file join $folder many predictions]
    file mkdir $predictions
    file copy -force [file join $right tt.csv] $predictions
    write [file join $predictions slow.csv] [join [lreplace $ota_lines 0 0 "# corner slow"] \n]\ngm,m7a,fast\n
    lassign [verified many {tt slow fast} $predictions] failed failures last
    list $failed $failures $last [file exists [file join $folder many build tt ota_ac op.txt]] \
        [file exists [file join $folder many build slow]]
} -result {2 {{FAIL verify: 'FOLDER/many/predictions/slow.csv' line 4: gm of m7a is 'fast', not a number} {FAIL verify: no prediction file 'FOLDER/many/predictions/fast.csv' (run nicktrim predict)}} {verify: 108 rows, 2 failed} 1 0}

test verify-cases-read-8 {a corner that the limits file lacks fails before its prediction file is read} -body {
    lassign [verified nocorner {nocorner} $right] failed failures last
    list $failed $failures $last
} -match glob -result {1 {{FAIL limits: no corner 'nocorner' in '*' (it has tt, slow, fast*)}} {verify: 1 rows, 1 failed}}

# Netlists

test verify-cases-netlist-1 {a missing netlist fails} -body {
    error_of {::nicktrim::verify::instances [file join $folder none ota.spice] ota}
} -match glob -result {verify: cannot read '*/none/ota.spice'}

test verify-cases-netlist-2 {a netlist without the subcircuit, without a MOS device or without its .ends fails} -body {
    set cases [list \
        other ".subckt other a b\nXM1 a b b b sg13_hv_nmos w=1u l=1u\n.ends other\n" \
        empty ".subckt ota a b\nXR1 a b b rppd w=1u l=1u\n.ends ota\n" \
        open ".subckt ota a b\nXM1 a b b b sg13_hv_nmos w=1u l=1u\n.subckt other a b\nXM2 a b b b sg13_hv_pmos w=1u l=1u\n.ends other\n"]
    lmap {name text} $cases {
        set path [write [file join $folder netlists $name.spice] $text]
        string map [list $folder FOLDER] [error_of {::nicktrim::verify::instances $path ota}]
    }
} -result {{verify: 'FOLDER/netlists/other.spice' has no subcircuit ota} {verify: 'FOLDER/netlists/empty.spice': subcircuit ota has no MOS device} {verify: 'FOLDER/netlists/open.spice': subcircuit ota has no .ends}}

test verify-cases-netlist-3 {a run without the network's netlist fails its corner before any simulation} -body {
    set cells [cells_of nonetwork {}]
    file delete [file join $cells integrator_network.spice]
    lassign [verified nonetwork {tt} $right "" $cells] failed failures last
    list $failed $failures $last [file exists [file join $folder nonetwork build]]
} -result {1 {{FAIL verify: cannot read 'FOLDER/nonetwork/cells/integrator_network.spice'}} {verify: 1 rows, 1 failed} 0}

test verify-cases-netlist-4 {a run on an OTA netlist without its .ends fails its corner} -body {
    set cells [cells_of openota {ota {".ends ota" ""}}]
    lassign [verified openota {tt} $right "" $cells] failed failures last
    list $failed $failures $last
} -result {1 {{FAIL verify: 'FOLDER/openota/cells/ota.spice': subcircuit ota has no .ends}} {verify: 1 rows, 1 failed}}

# Benches

test verify-cases-bench-1 {a missing bench and a bench without an op line fail} -body {
    set path [write [file join $folder benches noop.sp] "* noop\n.control\nac dec 10 1 1G\n.endc\n.end\n"]
    lmap bench [list [file join $folder benches none.sp] $path] {
        string map [list $folder FOLDER] [error_of {::nicktrim::verify::deck $bench "* header" {} {}}]
    }
} -result {{verify: cannot read bench 'FOLDER/benches/none.sp'} {verify: bench 'FOLDER/benches/noop.sp' has no op line}}

test verify-cases-bench-2 {a run without the loop bench fails its corner} -body {
    set benches [bench_root noloop {}]
    file delete [file join $benches benches loop.sp]
    lassign [verified noloop {tt} $right $benches] failed failures last
    list $failed $failures $last
} -result {1 {{FAIL verify: cannot read bench 'FOLDER/noloop/root/benches/loop.sp'}} {verify: 1 rows, 1 failed}}

# Operating points in op.txt

set gm7 {@n.xdut.xm7a.nsg13_hv_nmos[gm]}
set ids7 {@n.xdut.xm7a.nsg13_hv_nmos[ids]}
set map [list {gm m7a} $gm7 {id m7a} $ids7]

proc read_op {name text} {
    set run [file join $::folder op $name]
    file mkdir $run
    if {$text ne "missing"} {
        write [file join $run op.txt] $text
    }
    string map [list $::folder FOLDER] [error_of {::nicktrim::verify::read_vectors $run $::map}]
}

test verify-cases-op-1 {a run folder without op.txt fails} -body {
    read_op none missing
} -result {verify: no operating point in FOLDER/op/none}

test verify-cases-op-2 {an empty op.txt fails on its first vector} -body {
    read_op empty ""
} -result {verify: the run in FOLDER/op/empty gives no number for @n.xdut.xm7a.nsg13_hv_nmos[gm]}

test verify-cases-op-3 {an op.txt without one of the vectors fails on that vector} -body {
    read_op short "$gm7 = 1.0e-04\n"
} -result {verify: the run in FOLDER/op/short gives no number for @n.xdut.xm7a.nsg13_hv_nmos[ids]}

test verify-cases-op-4 {a word, inf and a value past the range of a double in op.txt fail} -body {
    list [read_op word "$gm7 = high\n$ids7 = 1e-5\n"] [read_op inf "$gm7 = inf\n$ids7 = 1e-5\n"] \
        [read_op huge "$gm7 = 1e-4\n$ids7 = 1e400\n"]
} -result {{verify: the run in FOLDER/op/word gives no number for @n.xdut.xm7a.nsg13_hv_nmos[gm]} {verify: the run in FOLDER/op/inf gives 'inf' for @n.xdut.xm7a.nsg13_hv_nmos[gm]} {verify: the run in FOLDER/op/huge gives '1e400' for @n.xdut.xm7a.nsg13_hv_nmos[ids]}}

test verify-cases-op-5 {an op.txt that holds both vectors is read} -body {
    ::nicktrim::verify::read_vectors [file join $folder op good] $map
} -setup {
    write [file join $folder op good op.txt] "$gm7 = 1.0e-04\n$ids7 = 2.5e-05\n"
} -result {{gm m7a} 1.0e-04 {id m7a} 2.5e-05}

test verify-cases-op-6 {a run whose ota_ac bench leaves no op.txt fails its corner} -body {
    set benches [bench_root noop {ota_ac {"\nop\n" "\nop\nshell rm -f op.txt\n"}}]
    verified noop {tt} $right $benches
} -result {1 {{FAIL verify: no operating point in FOLDER/noop/build/tt/ota_ac}} {verify: 1 rows, 1 failed}}

test verify-cases-op-7 {a run whose loop bench garbles op.txt fails its corner} -body {
    set benches [bench_root garbledop {loop {"\nop\n" "\nop\necho garbled > op.txt\n"}}]
    verified garbledop {tt} $right $benches
} -result {1 {{FAIL verify: the run in FOLDER/garbledop/build/tt/loop gives no number for @n.xnet.xswna.nsg13_hv_nmos[ids]}} {verify: 1 rows, 1 failed}}

# A corner whose loop bench garbles op.txt fails alone; the bench calls a
# script so that ngspice does not read the shell's $ as its own.
test verify-cases-op-8 {a corner whose outputs do not read fails alone, and the other corner is still compared} -body {
    set script [write [file join $folder onefast garble.sh] "case \"\$PWD\" in */fast/*) echo garbled > op.txt ;; esac\n"]
    set benches [bench_root onefast [list loop [list "\nop\n" "\nop\nshell sh $script\n"]]]
    set predictions [file join $folder onefast predictions]
    file mkdir $predictions
    file copy -force [file join $right tt.csv] [file join $predictions tt.csv]
    write [file join $predictions fast.csv] [string map {"# corner tt" "# corner fast"} [text_of [file join $right tt.csv]]]
    lassign [verified onefast {tt fast} $predictions $benches] failed failures last
    set rows [lsearch -all -inline -regexp $::printed {^\s+\S+\s+\S+\s+(tt|fast)\s}]
    list $failed $failures [llength [lsearch -all -regexp $rows {\stt\s}]] [llength [lsearch -all -regexp $rows {\sfast\s}]] $last
} -match glob -result {1 {{FAIL verify: the run in FOLDER/onefast/build/fast/loop gives no number for *}} 106 0 {verify: 107 rows, 1 failed}}

# The ota_ac bench's figures

test verify-cases-ota-1 {a run whose ota_ac bench prints no unity fails its corner} -body {
    set benches [bench_root nounity {ota_ac {"echo \"unity_mhz = $&unity_mhz\"\n" ""}}]
    verified nounity {tt} $right $benches
} -result {1 {{FAIL verify: the run in FOLDER/nounity/build/tt/ota_ac gives no number for unity_mhz}} {verify: 1 rows, 1 failed}}

test verify-cases-ota-2 {a run whose ota_ac bench prints a word for the unity fails its corner} -body {
    set benches [bench_root wordunity {ota_ac {"unity_mhz = $&unity_mhz" "unity_mhz = fast"}}]
    verified wordunity {tt} $right $benches
} -result {1 {{FAIL verify: the run in FOLDER/wordunity/build/tt/ota_ac gives no number for unity_mhz}} {verify: 1 rows, 1 failed}}

test verify-cases-ota-3 {a run whose ota_ac bench prints nan for the DC gain fails its corner} -body {
    set benches [bench_root nangain {ota_ac {"dc_gain_db = $&dc_gain_db" "dc_gain_db = nan"}}]
    verified nangain {tt} $right $benches
} -result {1 {{FAIL verify: the run in FOLDER/nangain/build/tt/ota_ac gives 'nan' for dc_gain_db}} {verify: 1 rows, 1 failed}}

# The loop bench's margins file

test verify-cases-loop-1 {a run whose loop bench writes no loop.txt fails its corner} -body {
    set benches [bench_root nodata {loop {"wrdata loop.txt re_diff im_diff re_cm im_cm\n" ""}}]
    verified nodata {tt} $right $benches
} -result {1 {{FAIL loop: cannot read 'FOLDER/nodata/build/tt/loop/loop.txt'}} {verify: 1 rows, 1 failed}}

test verify-cases-loop-2 {a run whose loop bench garbles loop.txt fails its corner} -body {
    set benches [bench_root garbleddata {loop {"wrdata loop.txt re_diff im_diff re_cm im_cm\n"
        "wrdata loop.txt re_diff im_diff re_cm im_cm\necho garbled > loop.txt\n"}}]
    verified garbleddata {tt} $right $benches
} -result {1 {{FAIL loop: 'FOLDER/garbleddata/build/tt/loop/loop.txt' does not start with the columns frequency re_diff im_diff re_cm im_cm}} {verify: 1 rows, 1 failed}}

# Table and summary

test verify-cases-report-1 {a row with a missing side prints - for it and for its ratio and difference} -body {
    set rows [list [::nicktrim::verify::judge gm m7a tt "" 1e-3] [::nicktrim::verify::judge phase_margin_deg integrator tt 70 ""]]
    lmap line [lrange [::nicktrim::verify::table $rows] 1 end] {regexp -all -inline {\S+} $line}
} -result {{FAIL gm m7a tt - 0.001 - - no prediction} {FAIL phase_margin_deg integrator tt 70 - - - not simulated}}

test verify-cases-report-2 {a gated figure with no row, or with rows that have no ratio, is none compared} -body {
    set rows [list [::nicktrim::verify::judge gm m7a tt 1e-4 0] [::nicktrim::verify::judge unity_mhz ota tt 400 410]]
    lmap line [::nicktrim::verify::summary $rows] {regexp -all -inline {\S+} $line}
} -result {{worst gm none compared} {worst dc_gain_db none compared} {worst unity_mhz ratio 0.976 (ota at tt)} {worst loop_unity_mhz none compared} {worst phase_margin_deg none compared} {worst cm_phase_margin_deg none compared}}

test verify-cases-report-3 {a run of no corner compares nothing and fails on each gated figure} -body {
    lassign [verified nothing {} $right] failed failures last
    list $failed $failures [lsearch -all -inline $::printed {worst *}] $last
} -result {6 {{FAIL verify: no row compares gm} {FAIL verify: no row compares dc_gain_db} {FAIL verify: no row compares unity_mhz} {FAIL verify: no row compares loop_unity_mhz} {FAIL verify: no row compares phase_margin_deg} {FAIL verify: no row compares cm_phase_margin_deg}} {{worst gm                   none compared} {worst dc_gain_db           none compared} {worst unity_mhz            none compared} {worst loop_unity_mhz       none compared} {worst phase_margin_deg     none compared} {worst cm_phase_margin_deg  none compared}} {verify: 6 rows, 6 failed}}

test verify-cases-report-4 {a run whose every corner fails to read counts those failures, and compares nothing} -body {
    lassign [verified unread {slow fast} [file join $folder unread]] failed failures last
    list $failed [llength $failures] [llength [lsearch -all $::printed {worst * none compared}]] $last
} -result {2 2 6 {verify: 2 rows, 2 failed}}

cleanupTests
