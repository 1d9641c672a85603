source [file join [file dirname [file normalize [info script]]] common.tcl]

# the one number rule of every reader
test number-finite-1 {plain decimals, signs and exponents are numbers} -body {
    lmap text {0 7 -3 +2.5 0.25 .5 1.5e-3 2E6 -4e+2} { ::nicktrim::finite $text }
} -result {1 1 1 1 1 1 1 1 1}

test number-finite-2 {a number with a trailing point is a number, with or without an exponent} -body {
    lmap text {1. 5.e-3 -2.E4} { ::nicktrim::finite $text }
} -result {1 1 1}

test number-finite-3 {nan, inf, hex, octal, a lone point and words are not} -body {
    lmap text {nan inf -Inf 0x10 017 . e3 1e 1.2.3 5mV {} { 1}} { ::nicktrim::finite $text }
} -result {0 0 0 0 0 0 0 0 0 0 0 0}

test number-finite-4 {the largest double is a number and one just past it is not} -body {
    lmap text {1.7976931348623157e308 1.7976931348623159e308 1e999} { ::nicktrim::finite $text }
} -result {1 0 0}

cleanupTests
