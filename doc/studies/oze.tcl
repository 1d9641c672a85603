#!/usr/bin/env tclsh
# Output zero error draws at tt: the offset model's weights by least squares, and the draws with mismatch on the model's devices alone

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require nicktrim
source [file join $root doc studies files.tcl]
package require math::linearalgebra

set limits [file join $root signoff subpath.limits.toml]
set kit [::nicktrim::limits::kit $limits]
set build [file join $root build studies oze]
set typical [::nicktrim::limits::corner $limits tt]
set mismatched [dict replace $typical process tt_mismatch]
set header [list [::nicktrim::ngspice::header $kit $mismatched]]
set vdd [dict get $typical vdd]
set seeds $::nicktrim::oze::seeds
set draws $::nicktrim::oze::draws

# cells of the integrator in folder, with mm_ok=0 on every MOS outside
# patterns of OTA devices; * keeps the reset switches mismatched too
proc cells {folder patterns} {
    foreach cell {ota integrator_network reset_driver integrator} {
        set kept [expr {$cell eq "ota" ? $patterns : [lsearch -all -inline -exact $patterns *]}]
        write_file [file join $folder $cell.spice] \
            [mismatch_only [read_text [file join $::root cells $cell.spice]] $kept]
    }
    return [lmap cell {ota integrator_network reset_driver integrator} {string cat ".include " [file join $folder $cell.spice]}]
}

# the draws of every seed, each a dict of shifts and oze
proc draws_of {name patterns} {
    set folder [file join $::build $name]
    set includes [cells [file join $folder cells] $patterns]
    set units [dict create]
    foreach {item device} [::nicktrim::verify::instances [file join $folder cells ota.spice] ota] {
        if {[regexp {^m[134][ab](_\d+)?$} $item]} {
            dict set units $item "@n.xdut.xota.x$item.n$device\[delvto\]"
        }
    }
    set jobs [lmap seed $::seeds {
        list [file join $folder seed_$seed] \
            [::nicktrim::oze::draws_deck $::header $includes $::vdd $seed $::draws $units]
    }]
    array unset ::outputs
    ::nicktrim::ngspice::run_all $::kit $jobs 4 keep
    set result {}
    foreach seed $::seeds {
        set run [file join $folder seed_$seed]
        lappend result {*}[::nicktrim::oze::read_draws $::outputs($run) $run $seed $::draws [dict keys $units]]
    }
    return $result
}

proc keep {folder output} {
    set ::outputs($folder) $output
}

# the side a minus side b mean shift of each group
proc differences {shifts} {
    set result {}
    foreach group {m1 m3 m4} {
        set sides {}
        foreach side {a b} {
            set values [dict values [dict filter $shifts key $group$side $group${side}_*]]
            lappend sides [::nicktrim::oze::mean $values]
        }
        lappend result [expr {[lindex $sides 0] - [lindex $sides 1]}]
    }
    return $result
}

# the model's coefficients at tt, from the prediction file
set prediction [::nicktrim::verify::read_predictions [file join $root build predict tt.csv] tt]
set gm [dict create]
foreach group {m1a m3a m4a} {
    set sum 0.0
    dict for {key value} $prediction {
        if {[lindex $key 0] eq "gm" && [regexp "^$group\(_\\d+)?\$" [lindex $key 1]]} {
            set sum [expr {$sum + $value}]
        }
    }
    dict set gm $group $sum
}
set model [::nicktrim::predict::offset_devices]
set weights [::nicktrim::predict::offset_weights $model $gm]
set factor [dict get $prediction {oze_factor integrator}]
puts [format "model: OZE per V of shift difference %.2f (m1), %.2f (m3), %.2f (m4)" \
    {*}[lmap group {m1a m3a m4a} {expr {-[dict get $weights $group] * $factor}}]]

foreach {name patterns} {all * model {m1* m3* m4*}} {
    set found [draws_of $name $patterns]
    set simulated [lmap draw $found {dict get $draw oze}]
    set modelled [::nicktrim::oze::modelled $found $weights $factor]

    # least squares of the simulated OZE on the three differences and a constant
    set rows [lmap draw $found {concat [differences [dict get $draw shifts]] 1.0}]
    set transposed [::math::linearalgebra::transpose $rows]
    set fit [::math::linearalgebra::solveGauss [::math::linearalgebra::matmul $transposed $rows] \
        [::math::linearalgebra::matmul $transposed $simulated]]
    set residual [lmap row $rows value $simulated {
        expr {$value - [::math::linearalgebra::dotproduct $row $fit]}
    }]
    puts [format "%s mismatched (%s): %d draws, simulated %.2f mV, modelled %.2f mV, ratio %.3f, correlation %.3f" \
        $name $patterns [llength $found] [expr {[::nicktrim::oze::sigma $simulated] * 1e3}] \
        [expr {[::nicktrim::oze::sigma $modelled] * 1e3}] \
        [expr {[::nicktrim::oze::sigma $modelled] / [::nicktrim::oze::sigma $simulated]}] \
        [::nicktrim::oze::correlation $modelled $simulated]]
    puts [format "    fit: %.2f (m1), %.2f (m3), %.2f (m4), constant %.2f mV, residual sigma %.2f mV" \
        {*}[lrange $fit 0 2] [expr {[lindex $fit 3] * 1e3}] [expr {[::nicktrim::oze::sigma $residual] * 1e3}]]
}
