# Output zero error and gain factor k of the integrator against ngspice

namespace eval ::nicktrim::oze {
    # Monte Carlo of the kit's mismatch at tt: four runs of ten draws,
    # each run with its own fixed seed
    variable corner tt
    variable seeds {1729 1730 1731 1732}
    variable draws 10

    # The logic-level reset falls at opening with a ramp of edge, and the
    # output is read window - td after the reference instant, the mean of
    # the 50 % crossings of rst and rstb at the switch gates. The runs go
    # on for late after the nominal decision, which covers the driver's
    # delay.
    variable opening 2e-9
    variable edge 0.1e-9
    variable late 1.5e-9

    # differential input of the window-gain run, in V
    variable input 0.1

    # a draw whose outputs rest further than this from vcm with the reset
    # closed has found another state and fails (R19)
    variable resting 0.05

    # the figures that this check compares; verify's own table leaves them
    variable figures {gain_factor_k tau_i_ns oze_factor vos_sigma_mv oze_sigma_mv}
    variable ratio_limit 0.2
}

proc ::nicktrim::oze::fail {message} {
    return -code error -errorcode {NICKTRIM OZE} "oze: $message"
}

proc ::nicktrim::oze::decision {} {
    variable opening
    variable edge
    return [expr {$opening + $edge / 2 + $::nicktrim::predict::window - $::nicktrim::predict::td}]
}

# Decks

# The integrator with its reset closed until opening and its inputs at
# vcm plus and minus half of input, with the outputs and summing nodes
# nodeset to vcm
proc ::nicktrim::oze::bench {header includes vdd input} {
    variable opening
    variable edge
    set vcm [expr {$vdd / 2.0}]
    set half [expr {$input / 2.0}]
    return [list {*}$header {*}$includes \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "ib vdd ibias 20u" "vcm vcm 0 {vdd/2}" \
        "vinp inp vcm $half" "vinn inn vcm [expr {-$half}]" \
        "vreset reset 0 pulse({vdd} 0 $opening $edge $edge 1u 2u)" \
        "xdut vdd vss ibias vcm inp inn outp outn reset integrator" \
        "cop outp 0 50f" "con outn 0 50f" \
        ".nodeset v(xdut.sump)=$vcm v(xdut.sumn)=$vcm v(outp)=$vcm v(outn)=$vcm"]
}

# Control lines that set decision to the decision instant, window - td
# after the reference instant of the run just made
proc ::nicktrim::oze::decision_lines {vdd indent} {
    variable opening
    set window $::nicktrim::predict::window
    set td $::nicktrim::predict::td
    return [lmap line [list \
        "meas tran rstmiddle when v(xdut.rst)=[expr {$vdd / 2.0}] fall=1 from=$opening" \
        "meas tran rstbmiddle when v(xdut.rstb)=[expr {$vdd / 2.0}] rise=1 from=$opening" \
        "let decision = (rstmiddle + rstbmiddle) / 2 + [expr {$window - $td}]"] {string cat $indent $line}]
}

# Window gain at one corner without mismatch: the output's change from
# just before the opening to the decision
proc ::nicktrim::oze::window_deck {header includes vdd} {
    variable opening
    variable input
    variable late
    set stop [expr {[decision] + $late}]
    return [join [list "* nicktrim verify: window gain" \
        {*}[bench $header $includes $vdd $input] \
        ".control" "tran 20p $stop" "let vdiff = v(outp) - v(outn)" \
        "meas tran before find vdiff at=[expr {$opening - 0.1e-9}]" \
        {*}[decision_lines $vdd ""] \
        {meas tran after find vdiff at=$&decision} \
        {echo "before = $&before"} {echo "after = $&after"} ".endc" ".end"] \n]\n
}

# Draws of the kit's mismatch with zero input. Each draw first takes the
# operating point with the reset closed and runs its window only when
# both outputs rest near vcm. units maps a unit's name to the vector of
# its delvto, so that the offset model reads the same draw.
proc ::nicktrim::oze::draws_deck {header includes vdd seed draws units} {
    variable resting
    variable late
    set stop [expr {[decision] + $late}]
    set lines [list "* nicktrim verify: output zero error, seed $seed" \
        {*}[bench $header $includes $vdd 0] \
        ".control" "setseed $seed" "let draw = 0" "dowhile draw < $draws" "  reset" "  op" \
        "  let restp = v(outp) - v(vcm)" "  let restn = v(outn) - v(vcm)" \
        {  echo "restp_$&draw = $&restp"} {  echo "restn_$&draw = $&restn"}]
    dict for {unit vector} $units {
        lappend lines "  let shift = $vector" "  echo \"${unit}_\$&draw = \$&shift\""
    }
    lappend lines "  let far = (abs(restp) gt $resting) + (abs(restn) gt $resting)" \
        "  if far lt 0.5" "    tran 20p $stop" "    let vdiff = v(outp) - v(outn)" \
        {*}[decision_lines $vdd "    "] \
        {    meas tran oze find vdiff at=$&decision} {    echo "oze_$&draw = $&oze"} "  end" \
        "  let draw = draw + 1" "end" ".endc" ".end"
    return [join $lines \n]\n
}

# Reading

# Values that a run printed, failing with where the run was
proc ::nicktrim::oze::printed {output names where} {
    if {[catch {::nicktrim::ngspice::values $output $names} values]} {
        fail "$where: [regsub {^ngspice: } $values {}]"
    }
    return $values
}

# The window run's before and after, in V
proc ::nicktrim::oze::read_window {output folder} {
    return [printed $output {before after} "the window run in $folder"]
}

# The draws of one run as a list of dicts with rest (outp and outn from
# vcm), shifts (a unit's name to its delvto) and oze. A draw that rests
# away from vcm fails.
proc ::nicktrim::oze::read_draws {output folder seed draws unit_names} {
    variable resting
    set result {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        set names [list restp_$draw restn_$draw {*}[lmap unit $unit_names {string cat $unit _ $draw}]]
        set values [printed $output $names "draw $draw of seed $seed in $folder"]
        set rest [list [dict get $values restp_$draw] [dict get $values restn_$draw]]
        foreach value $rest {
            if {abs($value) > $resting} {
                fail [format "draw %d of seed %d rests with outp %.1f mV and outn %.1f mV from vcm with the reset closed" \
                    $draw $seed {*}[lmap value $rest {expr {$value * 1e3}}]]
            }
        }
        set oze [printed $output [list oze_$draw] "draw $draw of seed $seed in $folder"]
        set shifts [dict create]
        foreach unit $unit_names {
            dict set shifts $unit [dict get $values ${unit}_$draw]
        }
        lappend result [dict create rest $rest shifts $shifts oze [dict get $oze oze_$draw]]
    }
    return $result
}

# Statistics

proc ::nicktrim::oze::mean {values} {
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample sigma, with n - 1
proc ::nicktrim::oze::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a sigma needs two values or more, not $count"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc ::nicktrim::oze::correlation {xs ys} {
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# The correlation of the modelled and simulated draws. Sigma is blind to
# sign, so a model whose sign is dropped would pass the sigma comparison
# and turns up here as a negative correlation, which fails.
proc ::nicktrim::oze::agreement {corner model simulated} {
    set value [correlation $model $simulated]
    if {$value <= 0} {
        fail [format "at %s the modelled and simulated OZE correlate at %.3f, so the model does not follow the draws" $corner $value]
    }
    return $value
}

# The 90 % interval of the true sigma behind a sample sigma of count
# values, from the 5 % and 95 % points of chi-square with count - 1
# degrees of freedom (Wilson and Hilferty's cube-root form)
proc ::nicktrim::oze::interval {sigma count} {
    set freedom [expr {$count - 1.0}]
    set bounds {}
    foreach z {1.6448536 -1.6448536} {
        set scale [expr {2.0 / (9 * $freedom)}]
        set chi [expr {$freedom * (1 - $scale + $z * sqrt($scale)) ** 3}]
        lappend bounds [expr {$sigma * sqrt($freedom / $chi)}]
    }
    return $bounds
}

# Comparison

# A prediction of one figure, which must be there
proc ::nicktrim::oze::predicted {predictions corner figure item} {
    if {![dict exists $predictions [list $figure $item]]} {
        fail "the prediction of $corner gives no $figure"
    }
    return [dict get $predictions [list $figure $item]]
}

# The measured k of a window gain: the output's change per unit of
# input, over the ideal (25 ns - td) / tau_i
proc ::nicktrim::oze::measured_k {window tau} {
    variable input
    set gain [expr {([dict get $window after] - [dict get $window before]) / $input}]
    return [expr {$gain * $tau / ($::nicktrim::predict::window - $::nicktrim::predict::td)}]
}

# The offset model on each draw: the input offset from the draw's shifts,
# and its output zero error through the predicted factor
proc ::nicktrim::oze::modelled {draws weights factor} {
    return [lmap draw $draws {
        expr {-[::nicktrim::predict::draw_offset $weights [dict get $draw shifts]] * $factor}
    }]
}

# A row in verify's form
proc ::nicktrim::oze::row {figure item corner predicted simulated note} {
    variable ratio_limit
    set ratio [expr {double($predicted) / $simulated}]
    return [dict create figure $figure item $item corner $corner predicted $predicted simulated $simulated \
        ratio $ratio difference "" failed [expr {abs($ratio - 1) > $ratio_limit}] note $note]
}

# Runs the window gain at every named corner and the draws at tt, and
# compares them with the predictions. Prints through report and returns
# the failed count; a check that cannot run is one failed row.
proc ::nicktrim::oze::run {root limits corner_names cells predictions build workers {report puts}} {
    variable corner
    variable seeds
    variable draws
    set kit [::nicktrim::limits::kit $limits]
    set cells [file normalize $cells]
    set includes [lmap cell {ota integrator_network reset_driver integrator} {
        string cat ".include " [file join $cells $cell.spice]
    }]
    set errors {}
    set rows {}

    if {[catch {
        set wanted [dict create]
        set jobs {}
        foreach name $corner_names {
            dict set wanted $name [::nicktrim::verify::read_predictions [file join $predictions $name.csv] $name]
            set settings [::nicktrim::limits::corner $limits $name]
            set header [list [::nicktrim::ngspice::header $kit $settings]]
            lappend jobs [list [file join $build $name window] \
                [window_deck $header $includes [dict get $settings vdd]]]
        }

        # the units of the offset model and their delvto vectors
        set model [::nicktrim::predict::offset_devices]
        set groups [list [dict get $model pair] {*}[dict get $model loads]]
        set units [dict create]
        foreach {item device} [::nicktrim::verify::instances [file join $cells ota.spice] ota] {
            foreach group $groups {
                set twin [regsub {a$} $group b]
                if {[regexp "^($group|$twin)(_\\d+)?\$" $item]} {
                    dict set units $item "@n.xdut.xota.x$item.n$device\[delvto\]"
                }
            }
        }
        if {$corner in $corner_names} {
            set settings [::nicktrim::limits::corner $limits $corner]
            set mismatched [dict replace $settings process "[dict get $settings process]_mismatch"]
            set header [list [::nicktrim::ngspice::header $kit $mismatched]]
            foreach seed $seeds {
                lappend jobs [list [file join $build $corner oze_$seed] \
                    [draws_deck $header $includes [dict get $settings vdd] $seed $draws $units]]
            }
        }
        foreach job $jobs {
            file delete -force [lindex $job 0]
        }
        variable outputs
        array unset outputs
        ::nicktrim::ngspice::run_all $kit $jobs $workers ::nicktrim::oze::keep
    } message]} {
        lappend errors $message
    } else {
        # k at each corner
        foreach name $corner_names {
            if {[catch {
                set folder [file join $build $name window]
                set tau [expr {[predicted [dict get $wanted $name] $name tau_i_ns integrator] * 1e-9}]
                set k [measured_k [read_window $outputs($folder) $folder] $tau]
                lappend rows [row gain_factor_k integrator $name \
                    [predicted [dict get $wanted $name] $name gain_factor_k integrator] $k ""]
            } message]} {
                lappend errors $message
            }
        }

        # output zero error at tt
        if {$corner in $corner_names && [catch {
            set all {}
            foreach seed $seeds {
                set folder [file join $build $corner oze_$seed]
                lappend all {*}[read_draws $outputs($folder) $folder $seed $draws [dict keys $units]]
            }
            set prediction [dict get $wanted $corner]
            set gm [dict create]
            foreach group $groups {
                set sum 0.0
                dict for {key value} $prediction {
                    lassign $key figure item
                    if {$figure eq "gm" && [regexp "^$group\(_\\d+)?\$" $item]} {
                        set sum [expr {$sum + $value}]
                    }
                }
                if {$sum <= 0} {
                    fail "the prediction of $corner gives no gm of $group"
                }
                dict set gm $group $sum
            }
            set weights [::nicktrim::predict::offset_weights $model $gm]
            set factor [predicted $prediction $corner oze_factor integrator]
            set model_oze [modelled $all $weights $factor]
            set simulated_oze [lmap draw $all {dict get $draw oze}]
            set simulated [expr {[sigma $simulated_oze] * 1e3}]
            lassign [interval $simulated [llength $all]] low high
            set note [format "%d draws; closed form %.2f mV; 90 %% interval of the simulated %.2f to %.2f mV; correlation %.3f" \
                [llength $all] [predicted $prediction $corner oze_sigma_mv integrator] $low $high \
                [agreement $corner $model_oze $simulated_oze]]
            lappend rows [row oze_sigma_mv integrator $corner [expr {[sigma $model_oze] * 1e3}] $simulated $note]
        } message]} {
            lappend errors $message
        }
    }

    foreach figure {gain_factor_k oze_sigma_mv} {
        if {[llength $errors] == 0 && [lsearch -exact [lmap row $rows {dict get $row figure}] $figure] < 0} {
            lappend errors "oze: no row compares $figure"
        }
    }
    foreach line [::nicktrim::verify::table $rows] {
        {*}$report $line
    }
    foreach message $errors {
        {*}$report "FAIL $message"
    }
    set failed [llength $errors]
    foreach row $rows {
        incr failed [dict get $row failed]
    }
    {*}$report "oze: [expr {[llength $rows] + [llength $errors]}] rows, $failed failed"
    return $failed
}

proc ::nicktrim::oze::keep {folder output} {
    variable outputs
    set outputs($folder) $output
}
