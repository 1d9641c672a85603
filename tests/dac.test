source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests dac]
file delete -force $folder
file mkdir $folder

# An ideal DAC's bench output, 5 mV a code on a 320 mV reference, with
# levels changed by name
proc measured {args} {
    set values [dict create ref 0.32]
    foreach name $::nicktrim::dac::names {
        dict set values $name [expr {0.005 * [::nicktrim::dac::value $name]}]
    }
    dict set values half0 0.0025
    dict set values half63 0.3175
    return [dict merge $values $args]
}

# The levels with every code from a signed code up moved by volts
proc shifted {values from volts} {
    foreach name $::nicktrim::dac::names {
        if {[::nicktrim::dac::value $name] >= $from && !($from > 0 && $name eq "n0")} {
            dict set values $name [expr {[dict get $values $name] + $volts}]
        }
    }
    return $values
}

# A DAC of 1 V a code on a 64 V reference, so that its steps are exact
proc exact {args} {
    set values [dict create ref 64 half0 0.5 half63 63.5]
    foreach name $::nicktrim::dac::names {
        dict set values $name [::nicktrim::dac::value $name].0
    }
    return [dict merge $values $args]
}

proc figure {values name} {
    format %.4g [dict get [::nicktrim::dac::figures $values] $name]
}

# an ideal ladder and one with known steps
test dac-figures-1 {an ideal DAC has no DNL or INL, rises everywhere, and its half-LSB leg is half an LSB} -body {
    set figures [::nicktrim::dac::figures [measured]]
    list [expr {[dict get $figures dnl_lsb] < 1e-9 && [dict get $figures inl_lsb] < 1e-9}] \
        [dict map {name value} [dict remove $figures dnl_lsb dnl_code inl_lsb] { format %.4g $value }]
} -result {1 {monotonic 1 inl_n63 0 inl_n32 0 inl_n1 0 inl_p1 0 inl_p32 0 inl_p63 0 half_lsb 0.5 half63_lsb 0.5 lsb_mv 5}}

test dac-figures-2 {a step of 4.5 mV to +32 reads -0.1 LSB there, and every code above it 0.1 LSB low} -body {
    set values [shifted [measured] 32 -0.0005]
    list [figure $values dnl_lsb] [figure $values dnl_code] [figure $values inl_lsb] [figure $values inl_p32] \
        [figure $values inl_p63] [figure $values inl_n63] [figure $values monotonic]
} -result {0.1 32 0.1 -0.1 -0.1 0 1}

test dac-figures-3 {a step of 7.49 mV reads 0.498 LSB and one of 7.51 mV 0.502 LSB, the same for 2.51 and 2.49 mV} -body {
    list [figure [shifted [measured] 17 0.00249] dnl_lsb] [figure [shifted [measured] 17 0.00251] dnl_lsb] \
        [figure [shifted [measured] -17 -0.00249] dnl_lsb] [figure [shifted [measured] -17 -0.00251] dnl_lsb]
} -result {0.498 0.502 0.498 0.502}

# the worst of unequal steps in both orders, and a tie
test dac-figures-4 {DNL of +0.3 at +10 and -0.4 at -20 reads 0.4 at -20, and swapped 0.4 at +10} -body {
    set first [shifted [shifted [measured] 10 0.0015] -20 -0.002]
    set second [shifted [shifted [measured] 10 -0.002] -20 0.0015]
    list [figure $first dnl_lsb] [figure $first dnl_code] [figure $second dnl_lsb] [figure $second dnl_code]
} -result {0.4 -20 0.4 10}

test dac-figures-5 {two equal steps of 0.25 LSB read 0.25 at the lower code, whichever is planted first} -body {
    list [figure [shifted [shifted [exact] 10 0.25] -20 0.25] dnl_code] \
        [figure [shifted [shifted [exact] -20 0.25] 10 0.25] dnl_code] \
        [figure [shifted [shifted [exact] 10 0.25] -20 0.25] dnl_lsb]
} -result {-20 -20 0.25}

# monotonicity
test dac-figures-6 {a code 0.1 mV below the one beneath it is not monotonic, on either side of zero} -body {
    list [figure [shifted [measured] 40 -0.0051] monotonic] [figure [shifted [measured] 40 -0.0051] dnl_lsb] \
        [figure [shifted [measured] -40 -0.0051] monotonic]
} -result {0 1.02 0}

test dac-figures-7 {a flat step does not fall, and one a quarter LSB down does} -body {
    list [figure [shifted [exact] 40 -1.0] monotonic] [figure [shifted [exact] 40 -1.0] dnl_lsb] \
        [figure [shifted [exact] 40 -1.25] monotonic]
} -result {1 1 0}

# the two zero codes
test dac-figures-8 {zeros 2.51 mV apart read 0.502 LSB at code 0, and 2.49 mV apart 0.498 LSB} -body {
    list [figure [measured n0 -0.001255 p0 0.001255] dnl_lsb] [figure [measured n0 -0.001255 p0 0.001255] dnl_code] \
        [figure [measured n0 -0.001245 p0 0.001245] dnl_lsb]
} -result {0.502 0 0.498}

test dac-figures-9 {each zero is a neighbour of -1 and +1, so -0 above +1 falls} -body {
    list [figure [measured n0 0.001] monotonic] [figure [measured n0 0.0051] monotonic] \
        [figure [measured p0 -0.0051] monotonic] [figure [measured n0 1e-12 p0 -1e-12] monotonic]
} -result {1 0 0 1}

test dac-figures-10 {-0 1 mV high reads 0.2 LSB, as the zeros against each other and as steps} -body {
    figure [measured n0 0.001] dnl_lsb
} -result 0.2

# the LSB follows the reference
test dac-figures-11 {a 300 mV reference with 4.6875 mV steps has no DNL} -body {
    set values [dict create ref 0.3 half0 0.00234375 half63 [expr {63.5 * 0.0046875}]]
    foreach name $::nicktrim::dac::names {
        dict set values $name [expr {0.0046875 * [::nicktrim::dac::value $name]}]
    }
    list [expr {[figure $values dnl_lsb] < 1e-9}] [figure $values lsb_mv] [figure $values half_lsb]
} -result {1 4.688 0.5}

test dac-figures-12 {the half-LSB leg's steps at +0 and +63 are read apart} -body {
    set values [measured half0 0.0026 half63 0.3174]
    list [figure $values half_lsb] [figure $values half63_lsb]
} -result {0.52 0.48}

test dac-figures-13 {the exact ladder reads no DNL at code 0} -body {
    dict map {name value} [dict filter [::nicktrim::dac::figures [exact]] key dnl* inl_lsb] { format %.4g $value }
} -result {dnl_lsb 0 dnl_code 0 inl_lsb 0}

# names of the codes
test dac-value-1 {code names read as signed codes, and others fail} -body {
    list [::nicktrim::dac::value n63] [::nicktrim::dac::value n0] [::nicktrim::dac::value p0] \
        [::nicktrim::dac::value p08] [error_of {::nicktrim::dac::value half0}]
} -result {-63 0 0 8 {dac: 'half0' is no code}}

test dac-value-2 {the bench's codes run from n63 to p63, 128 of them} -body {
    list [llength $::nicktrim::dac::names] [lindex $::nicktrim::dac::names 0] [lindex $::nicktrim::dac::names 63] \
        [lindex $::nicktrim::dac::names 64] [lindex $::nicktrim::dac::names end]
} -result {128 n63 n0 p0 p63}

# the bench's file
proc write_run {name text} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    if {$text ne "none"} {
        set channel [open [file join $path dac.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

proc text_of {values} {
    return [join [lmap {name value} $values {string cat "$name = $value"}] \n]\n
}

test dac-read-1 {a whole file is read, 131 values} -body {
    set path [write_run whole [text_of [measured]]]
    list [dict size [::nicktrim::dac::read [file join $path dac.txt]]] [dict get [::nicktrim::dac::run_figures $path] monotonic]
} -result {131 1}

test dac-read-2 {a folder without the file fails} -body {
    error_of {::nicktrim::dac::run_figures [write_run missing none]}
} -match glob -result {dac: cannot read '*dac.txt'}

test dac-read-3 {an empty file fails} -body {
    error_of {::nicktrim::dac::run_figures [write_run empty "\n"]}
} -match glob -result {dac: '*dac.txt' is empty}

test dac-read-4 {a missing code, reference or half-LSB point fails} -body {
    lmap name {p17 n0 ref half63} {
        error_of {::nicktrim::dac::run_figures [write_run no_$name [text_of [dict remove [measured] $name]]]}
    }
} -match glob -result {{dac: '*dac.txt' gives no p17} {dac: '*dac.txt' gives no n0} {dac: '*dac.txt' gives no ref} {dac: '*dac.txt' gives no half63}}

test dac-read-5 {a file cut after the negative codes fails} -body {
    set lines [split [text_of [measured]] \n]
    error_of {::nicktrim::dac::run_figures [write_run cut [join [lrange $lines 0 64] \n]]}
} -match glob -result {dac: '*dac.txt' gives no p0}

test dac-read-6 {a line without its equals sign fails} -body {
    set text [string map {"p5 = 0.025" "p5 0.025"} [text_of [measured]]]
    error_of {::nicktrim::dac::run_figures [write_run garbled $text]}
} -match glob -result {dac: '*dac.txt' line 71 cannot be read: 'p5 0.025'}

test dac-read-7 {nan, an overflow, a word and hex for a level fail} -body {
    lmap value {nan 1e999 high 0x10} {
        error_of {::nicktrim::dac::run_figures [write_run bad_$value [text_of [measured p5 $value]]]}
    }
} -match glob -result {{dac: * holds 'nan' for p5} {dac: * holds '1e999' for p5} {dac: * holds 'high' for p5} {dac: * holds '0x10' for p5}}

test dac-read-8 {a name that the bench does not print fails} -body {
    error_of {::nicktrim::dac::run_figures [write_run unknown "[text_of [measured]]p64 = 0.32\n"]}
} -match glob -result {dac: '*dac.txt' line 132 names 'p64', which the bench does not measure}

test dac-read-9 {a code given twice fails, whichever value comes first} -body {
    list [error_of {::nicktrim::dac::run_figures [write_run twice "[text_of [measured]]p5 = 0.025\n"]}] \
        [error_of {::nicktrim::dac::run_figures [write_run twice_other "[text_of [measured]]p5 = 0.03\n"]}]
} -match glob -result {{dac: '*dac.txt' gives p5 twice} {dac: '*dac.txt' gives p5 twice}}

test dac-read-10 {a reference of zero or below fails} -body {
    list [error_of {::nicktrim::dac::run_figures [write_run zero_ref [text_of [measured ref 0]]]}] \
        [error_of {::nicktrim::dac::run_figures [write_run negative_ref [text_of [measured ref -0.32]]]}]
} -match glob -result {{dac: '*dac.txt' gives a reference of 0 V} {dac: '*dac.txt' gives a reference of -0.32 V}}

# the post step
proc front_end {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root bin nicktrim] dac {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test dac-front-1 {the post step prints the figures of a run's folder} -body {
    set path [write_run front [text_of [shifted [measured] 32 -0.0005]]]
    lassign [front_end $path] status output
    list $status [lrange [split $output \n] 0 2]
} -result {0 {{dnl_lsb = 0.1} {monotonic = 1} {dnl_code = 32}}}

test dac-front-2 {a folder without the bench's file fails the post step} -body {
    front_end [write_run front_missing none]
} -match glob -result {1 {nicktrim: dac: cannot read '*dac.txt'}}

test dac-front-3 {without a folder or SIGNOFF_DIR the post step fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [front_end]
    array set ::env $saved
    set result
} -result {1 {nicktrim: dac needs a folder or SIGNOFF_DIR}}

test dac-front-4 {the post step reads SIGNOFF_DIR and takes one folder at most} -body {
    set ::env(SIGNOFF_DIR) [write_run front_env [text_of [measured]]]
    set result [list [lindex [front_end] 0] [lindex [front_end a b] 0]]
    unset ::env(SIGNOFF_DIR)
    set result
} -result {0 2}

cleanupTests
