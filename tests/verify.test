source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff subpath.limits.toml]
set folder [file join $root build tests verify]
set hand [file join $cases verify]
file mkdir $folder

# failed flag, ratio to three places and difference to one, of one row
proc judged {figure predicted simulated} {
    set row [::nicktrim::verify::judge $figure item tt $predicted $simulated]
    list [dict get $row failed] [::nicktrim::verify::value [dict get $row ratio] %.3f] \
        [::nicktrim::verify::value [dict get $row difference] %.1f]
}

# rows of one figure with the given predicted values against 1.0, or
# for a phase margin against 60 degrees
proc rows_of {figure values} {
    set reference [expr {[string match *margin* $figure] ? 60.0 : 1.0}]
    set index 0
    lmap value $values {
        ::nicktrim::verify::judge $figure d[incr index] tt $value $reference
    }
}

proc worst_item {rows figure} {
    dict get [dict get [::nicktrim::verify::worst $rows] $figure] item
}

# a prediction file of the given lines under folder/NAME/CORNER.csv
proc prediction {name corner lines} {
    set path [file join $::folder cases $name $corner.csv]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [file dirname $path]
}

# verify run of the named corners; the failed count and the printed lines
proc verified {name corners predictions} {
    set ::printed {}
    set failed [::nicktrim::verify::run $::root $::limits $corners [four_plate_cells] \
        $predictions [file join $::folder $name] 2 {lappend ::printed}]
    list $failed $::printed
}

# The limits

test verify-judge-1 {a gm 19 % off either way passes and 21 % off either way fails} -body {
    list [judged gm 1.19 1] [judged gm 0.81 1] [judged gm 1.21 1] [judged gm 0.79 1]
} -result {{0 1.190 -} {0 0.810 -} {1 1.210 -} {1 0.790 -}}

# 20 log10(1.19) = 1.51 dB, 20 log10(0.81) = -1.83 dB
test verify-judge-2 {the DC gain is judged as a linear gain} -body {
    list [judged dc_gain_db 61.51 60] [judged dc_gain_db 58.17 60] \
        [judged dc_gain_db 61.70 60] [judged dc_gain_db 57.90 60]
} -result {{0 1.190 -} {0 0.810 -} {1 1.216 -} {1 0.785 -}}

test verify-judge-3 {both unity frequencies have the same 20 % window} -body {
    list [judged unity_mhz 476 400] [judged unity_mhz 324 400] [judged unity_mhz 484 400] \
        [judged loop_unity_mhz 284 350] [judged loop_unity_mhz 276 350] [judged loop_unity_mhz 423 350]
} -result {{0 1.190 -} {0 0.810 -} {1 1.210 -} {0 0.811 -} {1 0.789 -} {1 1.209 -}}

test verify-judge-4 {a phase margin 4.9 degrees off passes and 5.1 degrees off fails, either way} -body {
    list [judged phase_margin_deg 74.9 70] [judged phase_margin_deg 65.1 70] \
        [judged phase_margin_deg 75.1 70] [judged phase_margin_deg 64.9 70] \
        [judged cm_phase_margin_deg 60.9 56] [judged cm_phase_margin_deg 50.9 56]
} -result {{0 1.070 4.9} {0 0.930 -4.9} {1 1.073 5.1} {1 0.927 -5.1} {0 1.087 4.9} {1 0.909 -5.1}}

test verify-judge-5 {id, gds and vdsat are printed with their ratio but not judged} -body {
    list [judged id 2e-5 1e-5] [judged gds 1e-7 1e-6] [judged vdsat 0.3 0.1]
} -result {{0 2.000 -} {0 0.100 -} {0 3.000 -}}

test verify-judge-6 {a gated figure simulated as zero fails} -body {
    set row [::nicktrim::verify::judge gm m1a_1 tt 1e-4 0]
    list [dict get $row failed] [dict get $row note]
} -result {1 {simulated value is zero}}

# The worst of each kind

test verify-worst-1 {the gm furthest from a ratio of 1 is picked in either order} -body {
    list [worst_item [rows_of gm {0.85 1.1}] gm] [worst_item [rows_of gm {1.1 0.85}] gm] \
        [worst_item [rows_of gm {1.18 0.84}] gm] [worst_item [rows_of gm {0.84 1.18}] gm]
} -result {d1 d2 d1 d2}

test verify-worst-2 {the phase margin furthest off in degrees is picked in either order} -body {
    list [worst_item [rows_of phase_margin_deg {63 56}] phase_margin_deg] \
        [worst_item [rows_of phase_margin_deg {56 63}] phase_margin_deg]
} -result {d2 d1}

test verify-worst-3 {each kind is picked apart from the others} -body {
    set rows [list {*}[rows_of gm {1.1 0.95}] {*}[rows_of unity_mhz {0.9 1.05}] {*}[rows_of dc_gain_db {1.5 0.2}]]
    set picked [::nicktrim::verify::worst $rows]
    lmap figure {gm unity_mhz dc_gain_db loop_unity_mhz} {
        expr {[dict exists $picked $figure] ? [dict get $picked $figure item] : "none"}
    }
} -result {d1 d1 d2 none}

# Prediction files

set good {"# corner tt" "figure,item,value" "gm,m1a_1,9.5e-05" "dc_gain_db,ota,67.7"}

test verify-read-1 {a prediction file is read as figure and item to value} -body {
    ::nicktrim::verify::read_predictions [file join [prediction good tt $good] tt.csv] tt
} -result {{gm m1a_1} 9.5e-05 {dc_gain_db ota} 67.7}

test verify-read-2 {a missing prediction file fails} -body {
    error_of {::nicktrim::verify::read_predictions [file join $folder cases none tt.csv] tt}
} -match glob -result {verify: no prediction file '*/none/tt.csv' (run nicktrim predict)}

test verify-read-3 {a word for a value fails} -body {
    set lines [lreplace $good 2 2 "gm,m1a_1,high"]
    error_of {::nicktrim::verify::read_predictions [file join [prediction word tt $lines] tt.csv] tt}
} -match glob -result {verify: '*/word/tt.csv' line 3: gm of m1a_1 is 'high', not a number}

test verify-read-4 {nan for a value fails} -body {
    set lines [lreplace $good 3 3 "dc_gain_db,ota,nan"]
    error_of {::nicktrim::verify::read_predictions [file join [prediction nan tt $lines] tt.csv] tt}
} -match glob -result {verify: '*/nan/tt.csv' line 4: dc_gain_db of ota is 'nan', not a number}

test verify-read-5 {a row of the wrong shape and a doubled row fail} -body {
    set short [lreplace $good 2 2 "gm,9.5e-05"]
    set twice [linsert $good 2 "gm,m1a_1,9.6e-05"]
    lmap {name lines} [list short $short twice $twice] {
        error_of {::nicktrim::verify::read_predictions [file join [prediction $name tt $lines] tt.csv] tt}
    }
} -match glob -result {{verify: '*' line 3: cannot read 'gm,9.5e-05'} {verify: '*' line 4: gm of m1a_1 given twice}}

test verify-read-6 {a file of another corner, or of none, fails} -body {
    set other [lreplace $good 0 0 "# corner slow"]
    set unnamed [lrange $good 1 end]
    list [error_of {::nicktrim::verify::read_predictions [file join [prediction other tt $other] tt.csv] tt}] \
        [error_of {::nicktrim::verify::read_predictions [file join [prediction unnamed tt $unnamed] tt.csv] tt}]
} -match glob -result {{verify: '*/other/tt.csv' holds corner slow, not tt} {verify: '*/unnamed/tt.csv' names no corner}}

test verify-read-7 {a file without the header fails} -body {
    set lines [lreplace $good 1 1]
    error_of {::nicktrim::verify::read_predictions [file join [prediction headless tt $lines] tt.csv] tt}
} -match glob -result {verify: '*/headless/tt.csv' line 2: expected the header 'figure,item,value', not 'gm,m1a_1,9.5e-05'}

# Matching the two sides

set simulated {{gm m1a_1} 1e-4 {gm m7a} 1e-3 {unity_mhz ota} 400}
set complete {{gm m1a_1} 1e-4 {gm m7a} 1e-3 {unity_mhz ota} 400 {reset_tau_ns integrator} 1.6
    {gain_factor_k integrator} 0.85}

proc compared {predicted simulated} {
    lmap row [::nicktrim::verify::compare tt $predicted $simulated] {
        list [dict get $row figure] [dict get $row item] [dict get $row failed] [dict get $row note]
    }
}

test verify-compare-1 {a complete prediction passes, with reset_tau_ns printed only and gain_factor_k left to nicktrim oze} -body {
    compared $complete $simulated
} -result {{gm m1a_1 0 {}} {gm m7a 0 {}} {unity_mhz ota 0 {}} {reset_tau_ns integrator 0 {prediction only}}}

test verify-compare-2 {a simulated figure without a prediction fails} -body {
    compared [dict remove $complete {gm m7a}] $simulated
} -result {{gm m1a_1 0 {}} {gm m7a 1 {no prediction}} {unity_mhz ota 0 {}} {reset_tau_ns integrator 0 {prediction only}}}

test verify-compare-3 {a predicted figure without a simulated twin fails} -body {
    compared [dict replace $complete {gm m9} 1e-4] $simulated
} -result {{gm m1a_1 0 {}} {gm m7a 0 {}} {unity_mhz ota 0 {}} {reset_tau_ns integrator 0 {prediction only}} {gm m9 1 {not simulated}}}

test verify-compare-4 {a prediction without reset_tau_ns fails} -body {
    lindex [compared [dict remove $complete {reset_tau_ns integrator}] $simulated] end
} -result {reset_tau_ns integrator 1 {no prediction}}

test verify-select-1 {the network's devices are compared only when the prediction names one of them} -body {
    set figures {{gm m7a} 1e-3 {gm swna} 1e-12 {gds swna} 1e-15}
    list [dict keys [::nicktrim::verify::select $figures {swna swpa} {{gm m7a} 1e-3}]] \
        [dict keys [::nicktrim::verify::select $figures {swna swpa} {{gm m7a} 1e-3 {gds swna} 1e-15}]]
} -result {{{gm m7a}} {{gm m7a} {gm swna} {gds swna}}}

test verify-instances-1 {the OTA's MOS instances are read from its netlist} -body {
    set instances [::nicktrim::verify::instances [file join $root cells ota.spice] ota]
    list [llength $instances] [lrange $instances 0 1] [dict get $instances m1a_1] [dict get $instances m7a]
} -result {50 {mb0 sg13_hv_nmos} sg13_hv_pmos sg13_hv_nmos}

test verify-deck-1 {each vector is printed to op.txt after the bench's op line} -body {
    set deck [::nicktrim::verify::deck [file join $root benches ota_ac.sp] "* header" {} \
        [dict values [::nicktrim::verify::vectors xdut {m7a sg13_hv_nmos}]]]
    set lines [split $deck \n]
    set at [lsearch -exact $lines op]
    lrange $lines $at [expr {$at + 4}]
} -result {op {print @n.xdut.xm7a.nsg13_hv_nmos[ids] > op.txt} {print @n.xdut.xm7a.nsg13_hv_nmos[gm] >> op.txt} {print @n.xdut.xm7a.nsg13_hv_nmos[gds] >> op.txt} {print @n.xdut.xm7a.nsg13_hv_nmos[vdss] >> op.txt}}

test verify-vectors-1 {a simulated nan is not taken for a figure} -body {
    set run [file join $folder nan_run]
    file mkdir $run
    set channel [open [file join $run op.txt] w]
    puts $channel "@n.xdut.xm7a.nsg13_hv_nmos\[gm\] = nan"
    close $channel
    set message [error_of {::nicktrim::verify::read_vectors $run {{gm m7a} {@n.xdut.xm7a.nsg13_hv_nmos[gm]}}}]
    string map [list $folder FOLDER] $message
} -result {verify: the run in FOLDER/nan_run gives 'nan' for @n.xdut.xm7a.nsg13_hv_nmos[gm]}

# Whole runs

test verify-run-1 {a corner without a prediction file fails without a simulation} -body {
    lassign [verified missing {slow} [file join $hand right]] failed printed
    list $failed [lindex $printed end-7] [lindex $printed end] [file exists [file join $folder missing slow]]
} -match glob -result {1 {FAIL verify: no prediction file '*/right/slow.csv' (run nicktrim predict)} {verify: 1 rows, 1 failed} 0}

test verify-run-2 {a garbled prediction file fails its corner} -body {
    set lines [lreplace $good 2 2 "gm,m1a_1,nan"]
    lassign [verified garbled {tt} [prediction garbled tt $lines]] failed printed
    list $failed [lindex $printed end-7] [lindex $printed end]
} -match glob -result {1 {FAIL verify: '*' line 3: gm of m1a_1 is 'nan', not a number} {verify: 1 rows, 1 failed}}

test verify-run-3 {the tt figures of the cells pass against a right prediction} -body {
    lassign [verified right {tt} [file join $hand right]] failed printed
    list $failed [lsearch -all -inline $printed FAIL*] [lindex $printed end]
} -result {0 {} {verify: 106 rows, 0 failed}}

# the file's gm of m1a_1 is 30 % above the cells' as first made; the
# ratio itself moves a little when the cells are resized
test verify-run-4 {a prediction 30 % high in one gm fails on that row alone} -body {
    lassign [verified gm_off {tt} [file join $hand gm_off]] failed printed
    set row [regexp -all -inline {\S+} [lsearch -inline $printed FAIL*]]
    list $failed [lrange $row 0 3] [expr {[lindex $row 6] > 1.2}] \
        [regexp {^worst gm +ratio [0-9.]+ \(m1a_1 at tt\)$} [lsearch -inline $printed {worst gm *}]] \
        [lindex $printed end]
} -result {1 {FAIL gm m1a_1 tt} 1 1 {verify: 106 rows, 1 failed}}

cleanupTests
