source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests ngspice]

test ngspice-values-1 {printed values are read by name} -body {
    ::nicktrim::ngspice::values "a = 1.5\n  b   =  -2e-3 \n" {a b}
} -result {a 1.5 b -2e-3}

test ngspice-values-2 {a name that was not printed fails} -body {
    error_of {::nicktrim::ngspice::values "a = 1.5\n" {a b}}
} -result {ngspice: no value printed for 'b'}

test ngspice-values-3 {a garbled value fails} -body {
    error_of {::nicktrim::ngspice::values "a = 1.5x\n" {a}}
} -result {ngspice: 'a' is printed as '1.5x'}

test ngspice-values-4 {nan, inf and a number past the range of a double fail} -body {
    list [error_of {::nicktrim::ngspice::values "a = nan\n" {a}}] [error_of {::nicktrim::ngspice::values "a = -inf\n" {a}}] \
        [error_of {::nicktrim::ngspice::values "a = 1e400\n" {a}}]
} -result {{ngspice: 'a' is printed as 'nan'} {ngspice: 'a' is printed as '-inf'} {ngspice: 'a' is printed as '1e400'}}

test ngspice-values-5 {a value printed twice reads as the later one, whichever is larger} -body {
    list [::nicktrim::ngspice::values "a = 1\na = 2\n" {a}] [::nicktrim::ngspice::values "a = 2\na = 1\n" {a}]
} -result {{a 2} {a 1}}

test ngspice-values-6 {lines that are not asked for are kept as printed, and a word among them is left out} -body {
    ::nicktrim::ngspice::values "title = some deck\nb = nan\na = 1\n" {a}
} -result {b nan a 1}

test ngspice-header-1 {a corner without a supply fails} -body {
    error_of {::nicktrim::ngspice::header ihp-sg13g2 {process tt res typ cap typ temp 27}}
} -result {ngspice: corner has no 'vdd'}

test ngspice-header-2 {the header names the corner's sections} -body {
    set header [::nicktrim::ngspice::header ihp-sg13g2 {process ss res wcs cap wcs vdd 3.0 temp 85}]
    list [regexp {cornerMOShv.lib mos_ss} $header] [regexp {cornerRES.lib res_wcs} $header] \
        [regexp {cornerCAP.lib cap_wcs} $header] [regexp {\.temp 85} $header]
} -result {1 1 1 1}

test ngspice-run-1 {a divider runs and prints its value} -body {
    set output [::nicktrim::ngspice::run ihp-sg13g2 $folder \
        "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"]
    dict get [::nicktrim::ngspice::values $output {v(b)}] v(b)
} -result 1.000000e+00

test ngspice-run-2 {a deck with an unknown model fails} -body {
    error_of {::nicktrim::ngspice::run ihp-sg13g2 $folder \
        "* broken\nv1 a 0 2\nx1 a 0 nokit_device\n.control\nop\n.endc\n.end\n"}
} -match glob -result {ngspice: run in *}

test ngspice-bench-1 {a bench deck keeps its title line first, then the corner, the includes and the rest} -body {
    set bench [makeFile "* title\nv1 a 0 1\n.end" bench.sp]
    set corner {process tt res typ cap typ vdd 3.3 temp 27}
    set lines [split [string trimright [::nicktrim::ngspice::bench_deck ihp-sg13g2 $bench $corner {".include one.spice"}] \n] \n]
    list [lindex $lines 0] [string match ".lib *mos_tt" [lindex $lines 1]] [lrange $lines end-2 end]
} -result {{* title} 1 {{.include one.spice} {v1 a 0 1} .end}}

test ngspice-bench-2 {a missing bench fails} -body {
    error_of {::nicktrim::ngspice::bench_deck ihp-sg13g2 [file join $folder nobench.sp] {} {}}
} -match glob -result {ngspice: cannot read the bench '*nobench.sp'}

cleanupTests
