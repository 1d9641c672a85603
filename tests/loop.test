source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests loop]
file mkdir $folder

# A loop gain from poles and zeros at the given frequencies: k times the
# zeros at the origin, times 1 / (1 + j f / p) for each pole p, in the
# form that the loop bench writes, one point a decade fifth
proc response {k origin poles {from 1e3} {to 1e10}} {
    set frequencies {}
    set re {}
    set im {}
    for {set exponent [expr {log10($from)}]} {$exponent <= log10($to) + 1e-9} {set exponent [expr {$exponent + 0.05}]} {
        set f [expr {pow(10, $exponent)}]
        # k (j f)^origin
        set real $k
        set imaginary 0.0
        for {set count 0} {$count < $origin} {incr count} {
            lassign [list [expr {-$imaginary * $f}] [expr {$real * $f}]] real imaginary
        }
        foreach pole $poles {
            set a [expr {$f / $pole}]
            set size [expr {1 + $a * $a}]
            lassign [list [expr {($real + $imaginary * $a) / $size}] [expr {($imaginary - $real * $a) / $size}]] real imaginary
        }
        lappend frequencies $f
        lappend re $real
        lappend im $imaginary
    }
    return [list $frequencies $re $im]
}

proc data_file {name lines} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc bench_file {name differential common} {
    lassign $differential frequencies re_diff im_diff
    lassign $common - re_cm im_cm
    set lines [list "frequency re_diff im_diff re_cm im_cm"]
    foreach f $frequencies a $re_diff b $im_diff c $re_cm d $im_cm {
        lappend lines [format "%.7e %.7e %.7e %.7e %.7e" $f $a $b $c $d]
    }
    return [data_file $name $lines]
}

proc rounded {figures} {
    dict map {name value} $figures {format %.3g $value}
}

# One pole at 1 kHz and a gain of 1e5: unity near 100 MHz with 90
# degrees; a second pole at 100 MHz takes the unity to 78.6 MHz with
# 51.8 degrees, which is atan(100 / 78.6) in degrees.
test loop-margin-1 {a single crossing gives the unity and 180 plus the phase there} -body {
    lassign [response 1e5 0 {1e3 1e8}] frequencies re im
    rounded [::nicktrim::loop::margin $frequencies $re $im test]
} -result {unity_hz 7.86e+07 phase_margin_deg 51.8}

# T = 1e-3 j f / ((1 + j f / 10 kHz) (1 + j f / 100 MHz)), the shape of
# the integrator's loop with reset open: |T| rises through 0 dB at
# 1 kHz, levels at 10 and falls through 0 dB again where
# 10 / sqrt(1 + x^2) = 1 with x = f / 100 MHz, so at 995 MHz, with
# 90 - 90 - atan(9.95) = -84.3 degrees, a margin of 95.7 degrees. Only
# the upper crossing is the loop's unity (R5).
test loop-margin-2 {of two crossings the highest is taken} -body {
    lassign [response 1e-3 1 {1e4 1e8} 1e0 1e10] frequencies re im
    set above [lmap a $re b $im {expr {hypot($a, $b) >= 1}}]
    set crossings 0
    foreach before [lrange $above 0 end-1] after [lrange $above 1 end] {
        if {$before != $after} { incr crossings }
    }
    list $crossings [rounded [::nicktrim::loop::margin $frequencies $re $im test]]
} -result {2 {unity_hz 9.95e+08 phase_margin_deg 95.7}}

test loop-margin-3 {a loop gain that never reaches 0 dB fails} -body {
    lassign [response 1e-2 0 {1e3}] frequencies re im
    error_of {::nicktrim::loop::margin $frequencies $re $im differential}
} -result {loop: differential: the loop gain never reaches 0 dB}

test loop-margin-4 {a loop gain still above 0 dB at the top fails} -body {
    lassign [response 1e5 0 {1e3} 1e3 1e7] frequencies re im
    error_of {::nicktrim::loop::margin $frequencies $re $im differential}
} -result {loop: differential: the loop gain is still at or above 0 dB at the top of the sweep}

# the crossing just above and just below a grid point
test loop-margin-5 {a crossing between two points is interpolated in log f and dB} -body {
    set frequencies {1e6 1e7}
    # 20 dB at 1 MHz, -20 dB at 10 MHz: the crossing is at 3.16 MHz
    rounded [::nicktrim::loop::margin $frequencies {10 0.1} {0 0} test]
} -result {unity_hz 3.16e+06 phase_margin_deg 180}

# three points whose phase goes -170, -190 and -210 degrees, the second
# of which atan2 gives as +170: unwrapped, the crossing halfway between
# the first two is at -180 degrees and leaves no margin, where a wrapped
# phase would read 0 degrees and a margin of 180
test loop-margin-6 {a phase past -180 degrees is unwrapped, not read as positive} -body {
    set frequencies {1e6 2e6 4e6}
    set re {}
    set im {}
    foreach degrees {-170 -190 -210} size {2 0.5 0.25} {
        set radians [expr {$degrees * acos(-1) / 180}]
        lappend re [expr {$size * cos($radians)}]
        lappend im [expr {$size * sin($radians)}]
    }
    format %.1f [dict get [::nicktrim::loop::margin $frequencies $re $im test] phase_margin_deg]
} -result 0.0

# points given as dB and degrees, for shapes that poles alone do not make
proc polar_points {points} {
    set frequencies {}
    set re {}
    set im {}
    foreach {f db degrees} $points {
        set size [expr {pow(10, $db / 20.0)}]
        set radians [expr {$degrees * acos(-1) / 180}]
        lappend frequencies $f
        lappend re [expr {$size * cos($radians)}]
        lappend im [expr {$size * sin($radians)}]
    }
    return [list $frequencies $re $im]
}

# |T| falls through 0 dB between 4 and 5 MHz, dips to -3 dB, rises above
# 0 dB again and falls through it for good between 100 and 200 MHz. The
# unity is the last falling crossing, at sqrt(100 MHz x 200 MHz), whichever
# of the two crossings has the larger margin.
test loop-margin-7 {of two falling crossings the highest is taken, whichever margin is larger} -body {
    set first [polar_points {1e6 20 -120 4e6 2 -120 5e6 -2 -120 1e7 -3 -110 2e7 3 -100 1e8 2 -100 2e8 -2 -100 1e9 -20 -150}]
    set second [polar_points {1e6 20 -100 4e6 2 -100 5e6 -2 -100 1e7 -3 -110 2e7 3 -140 1e8 2 -140 2e8 -2 -140 1e9 -20 -150}]
    list [rounded [::nicktrim::loop::margin {*}$first test]] [rounded [::nicktrim::loop::margin {*}$second test]]
} -result {{unity_hz 1.41e+08 phase_margin_deg 80} {unity_hz 1.41e+08 phase_margin_deg 40}}

test loop-margin-8 {a point at exactly 0 dB counts as above, so the crossing starts there} -body {
    rounded [::nicktrim::loop::margin {1e6 1e7 1e8} {10 1 0.1} {0 0 0} test]
} -result {unity_hz 1e+07 phase_margin_deg 180}

test loop-margin-9 {a loop gain at exactly 0 dB at the top of the sweep fails} -body {
    error_of {::nicktrim::loop::margin {1e6 1e7} {10 1} {0 0} test}
} -result {loop: test: the loop gain is still at or above 0 dB at the top of the sweep}

test loop-margin-10 {a point where the loop gain is zero fails} -body {
    error_of {::nicktrim::loop::margin {1e6 1e7 1e8} {10 0 0.1} {0 0 0} test}
} -result {loop: test: the loop gain is zero at a point of the sweep}

test loop-margin-11 {lists of unequal length fail} -body {
    error_of {::nicktrim::loop::margin {1e6 1e7 1e8} {10 0.1} {0 0 0} test}
} -result {loop: test: the sweep needs equal lists of two or more points}

# 10 dB at 1 MHz and -30 dB at 10 MHz put the crossing a quarter of the
# way, at 1.78 MHz, where the phase is a quarter of the way from -90 to
# -170 degrees; weights swapped would read 5.62 MHz and 30 degrees
test loop-margin-12 {the phase is interpolated with the same weight as the crossing} -body {
    rounded [::nicktrim::loop::margin {*}[polar_points {1e6 10 -90 1e7 -30 -170}] test]
} -result {unity_hz 1.78e+06 phase_margin_deg 70}

# the whole bench file; the common-mode response 1e4 / ((1 + j f / 1 kHz)
# (1 + j f / 30 MHz)) crosses where x^2 (1 + x^2) = 1/9 with
# x = f / 30 MHz, at 9.53 MHz with a margin of 90 - atan(0.318) = 72.4
test loop-figures-1 {the differential and common-mode figures come from their own columns} -body {
    set path [bench_file both.txt [response 1e5 0 {1e3 1e8}] [response 1e4 0 {1e3 3e7}]]
    rounded [::nicktrim::loop::figures $path]
} -result {unity_mhz 78.6 phase_margin_deg 51.8 cm_unity_mhz 9.53 cm_phase_margin_deg 72.4}

test loop-figures-2 {the same with the two columns swapped gives the figures swapped} -body {
    set path [bench_file swapped.txt [response 1e4 0 {1e3 3e7}] [response 1e5 0 {1e3 1e8}]]
    rounded [::nicktrim::loop::figures $path]
} -result {unity_mhz 9.53 phase_margin_deg 72.4 cm_unity_mhz 78.6 cm_phase_margin_deg 51.8}

test loop-figures-3 {a missing file fails} -body {
    error_of {::nicktrim::loop::figures [file join $folder missing.txt]}
} -match glob -result {loop: cannot read '*missing.txt'}

test loop-figures-4 {a garbled number fails} -body {
    set path [data_file garbled.txt {"frequency re_diff im_diff re_cm im_cm" "1e3 1 0 1 0" "1e4 0.5 x 1 0"}]
    error_of {::nicktrim::loop::figures $path}
} -match glob -result {loop: '*garbled.txt' line 3 holds 'x'}

test loop-figures-5 {a short line fails} -body {
    set path [data_file short.txt {"frequency re_diff im_diff re_cm im_cm" "1e3 1 0 1 0" "1e4 0.5 0 1"}]
    error_of {::nicktrim::loop::figures $path}
} -match glob -result {loop: '*short.txt' line 3 cannot be read}

test loop-figures-6 {other columns fail} -body {
    set path [data_file columns.txt {"frequency re_cm im_cm re_diff im_diff" "1e3 1 0 1 0" "1e4 0.5 0 1 0"}]
    error_of {::nicktrim::loop::figures $path}
} -match glob -result {loop: '*columns.txt' does not start with the columns frequency re_diff im_diff re_cm im_cm}

test loop-figures-7 {nan from a failed run fails} -body {
    set path [data_file nan.txt {"frequency re_diff im_diff re_cm im_cm" "1e3 nan 0 1 0" "1e4 0.5 0 1 0"}]
    error_of {::nicktrim::loop::figures $path}
} -match glob -result {loop: '*nan.txt' line 2 holds 'nan'}

test loop-figures-8 {an empty file fails} -body {
    error_of {::nicktrim::loop::figures [data_file empty.txt {""}]}
} -match glob -result {loop: '*empty.txt' is empty}

test loop-figures-9 {a file of the column line alone fails} -body {
    error_of {::nicktrim::loop::figures [data_file header.txt {"frequency re_diff im_diff re_cm im_cm"}]}
} -match glob -result {loop: '*header.txt' holds fewer than two frequencies}

test loop-figures-10 {frequencies that do not rise fail} -body {
    set path [data_file falling.txt {"frequency re_diff im_diff re_cm im_cm" "1e4 1 0 1 0" "1e3 0.5 0 1 0"}]
    error_of {::nicktrim::loop::figures $path}
} -match glob -result {loop: '*falling.txt' line 3 does not rise in frequency}

test loop-figures-12 {two equal frequencies fail as not rising} -body {
    set path [data_file equal.txt {"frequency re_diff im_diff re_cm im_cm" "1e3 2 0 2 0" "1e4 1 0 1 0" "1e4 0.5 0 1 0"}]
    error_of {::nicktrim::loop::figures $path}
} -match glob -result {loop: '*equal.txt' line 4 does not rise in frequency}

test loop-figures-11 {inf from a failed run fails} -body {
    set path [data_file inf.txt {"frequency re_diff im_diff re_cm im_cm" "1e3 1 0 1 0" "1e4 0.5 0 inf 0"}]
    error_of {::nicktrim::loop::figures $path}
} -match glob -result {loop: '*inf.txt' line 3 holds 'inf'}

test loop-figures-12 {a number past the range of a double fails} -body {
    set path [data_file huge.txt {"frequency re_diff im_diff re_cm im_cm" "1e3 1 0 1 0" "1e4 1e400 0 1 0"}]
    error_of {::nicktrim::loop::figures $path}
} -match glob -result {loop: '*huge.txt' line 3 holds '1e400'}

# front end as signoff's post step calls it
test loop-front-1 {the front end prints every figure as name = number} -body {
    set path [bench_file front.txt [response 1e5 0 {1e3 1e8}] [response 1e4 0 {1e3 3e7}]]
    set output [exec tclsh [file join $root bin nicktrim] margins $path]
    set figures {}
    foreach line [split $output \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        lappend figures $name [format %.3g $value]
    }
    set figures
} -result {unity_mhz 78.6 phase_margin_deg 51.8 cm_unity_mhz 9.53 cm_phase_margin_deg 72.4}

test loop-front-2 {the front end fails on a file with no crossing} -body {
    set path [bench_file flat.txt [response 1e-2 0 {1e3}] [response 1e4 0 {1e3 3e7}]]
    list [catch {exec tclsh [file join $root bin nicktrim] margins $path 2>@1} output] $output
} -match glob -result {1 {nicktrim: loop: differential: the loop gain never reaches 0 dB*}}

cleanupTests
