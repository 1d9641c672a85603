source [file join [file dirname [file normalize [info script]]] common.tcl]

# valid input
test sizes-valid-1 {the small case reads with its kit and entries} -body {
    set sizes [::nicktrim::sizes::read [file join $cases sizes_small.tcl]]
    list [dict get $sizes kit] [dict keys [dict get $sizes ota]]
} -result {ihp-sg13g2 {mb0 m1a rsa cca}}

test sizes-valid-2 {the design's own sizes read} -body {
    set sizes [::nicktrim::sizes::read [file join $root design sizes.tcl]]
    dict exists $sizes ota m1a
} -result 1

# missing and garbled files
test sizes-missing-1 {a missing file fails} -body {
    error_of {::nicktrim::sizes::read [file join $cases no_such_sizes.tcl]}
} -match glob -result {sizes: cannot read *no_such_sizes.tcl'}

test sizes-garbled-1 {an unbalanced brace fails} -body {
    error_of {::nicktrim::sizes::read [file join $cases sizes_garbled.tcl]}
} -match glob -result {sizes: '*sizes_garbled.tcl' is not a Tcl dict}

test sizes-garbled-2 {an entry that is no key-value list fails} -body {
    set path [sizes_file odd.tcl "kit ihp-sg13g2\nota {mb0 {device sg13_hv_nmos l}}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: ota mb0: entry is not a key-value list}

test sizes-garbled-3 {a cell with no entries fails} -body {
    set path [sizes_file empty.tcl "kit ihp-sg13g2\nota {}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: cell 'ota' has no entries}

# kit
test sizes-kit-1 {a kit that is not on this machine fails} -body {
    error_of {::nicktrim::sizes::read [file join $cases sizes_nokit.tcl]}
} -match glob -result {sizes: kit 'nokit' is not on this machine*}

test sizes-kit-2 {a file without a kit fails} -body {
    set path [sizes_file nokitline.tcl "ota {mb0 {device sg13_hv_nmos l 1 wf 2 nf 2 units 1}}"]
    error_of {::nicktrim::sizes::read $path}
} -match glob -result {sizes: '*' names no kit}

test sizes-kit-3 {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set message [error_of {::nicktrim::sizes::read [file join $cases sizes_small.tcl]}]
    set ::env(PDK_ROOT) $saved
    set message
} -result {sizes: PDK_ROOT is not set, so kit 'ihp-sg13g2' cannot be found}

# entries
test sizes-entry-1 {an unknown device fails} -body {
    set path [sizes_file device.tcl "kit ihp-sg13g2\nota {mb0 {device nokit_nmos l 1 wf 2 nf 2 units 1}}"]
    error_of {::nicktrim::sizes::read $path}
} -match glob -result {sizes: ota mb0: device 'nokit_nmos' is not one of *}

test sizes-entry-2 {a missing key fails} -body {
    set path [sizes_file nokey.tcl "kit ihp-sg13g2\nota {mb0 {device sg13_hv_nmos l 1 wf 2 units 1}}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: ota mb0: missing 'nf'}

test sizes-entry-3 {an unknown key fails} -body {
    set path [sizes_file extra.tcl "kit ihp-sg13g2\nota {mb0 {device sg13_hv_nmos l 1 wf 2 nf 2 units 1 m 2}}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: ota mb0: unknown key 'm'}

test sizes-entry-4 {no device fails} -body {
    set path [sizes_file nodevice.tcl "kit ihp-sg13g2\nota {mb0 {l 1 wf 2 nf 2 units 1}}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: ota mb0: no device given}

# limits of values: one just inside, one just past
test sizes-value-1 {one finger passes} -body {
    set path [sizes_file nf1.tcl "kit ihp-sg13g2\nota {mb0 {device sg13_hv_nmos l 1 wf 2 nf 1 units 1}}"]
    dict get [::nicktrim::sizes::read $path] ota mb0 nf
} -result 1

test sizes-value-2 {zero fingers fail} -body {
    set path [sizes_file nf0.tcl "kit ihp-sg13g2\nota {mb0 {device sg13_hv_nmos l 1 wf 2 nf 0 units 1}}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: ota mb0: 'nf' must be a whole number of 1 or more, not '0'}

test sizes-value-3 {a fractional unit count fails} -body {
    set path [sizes_file units.tcl "kit ihp-sg13g2\nota {rsa {device rppd w 0.5 l 24 units 1.5}}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: ota rsa: 'units' must be a whole number of 1 or more, not '1.5'}

test sizes-value-4 {a zero length fails} -body {
    set path [sizes_file l0.tcl "kit ihp-sg13g2\nota {mb0 {device sg13_hv_nmos l 0 wf 2 nf 2 units 1}}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: ota mb0: 'l' must be a positive number, not '0'}

test sizes-value-5 {a small positive length passes the reader} -body {
    set path [sizes_file lsmall.tcl "kit ihp-sg13g2\nota {mb0 {device sg13_hv_nmos l 0.001 wf 2 nf 2 units 1}}"]
    dict get [::nicktrim::sizes::read $path] ota mb0 l
} -result 0.001

test sizes-value-6 {a word for a width fails} -body {
    set path [sizes_file word.tcl "kit ihp-sg13g2\nota {cca {device cap_cmim w wide l 11 units 1}}"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: ota cca: 'w' must be a positive number, not 'wide'}

test sizes-value-7 {inf and nan are no width or length} -body {
    list [error_of {::nicktrim::sizes::check_entry ota m1 {device sg13_hv_nmos l 1 wf Inf nf 1 units 1}}] \
        [error_of {::nicktrim::sizes::check_entry ota r1 {device rppd w 0.5 l NaN units 1}}]
} -result {{sizes: ota m1: 'wf' must be a positive number, not 'Inf'} {sizes: ota r1: 'l' must be a positive number, not 'NaN'}}

test sizes-value-8 {a negative width fails} -body {
    error_of {::nicktrim::sizes::check_entry ota c1 {device cap_cmim w -5 l 5 units 1}}
} -result {sizes: ota c1: 'w' must be a positive number, not '-5'}

test sizes-value-9 {a unit count written as a real number fails} -body {
    error_of {::nicktrim::sizes::check_entry ota m1 {device sg13_hv_nmos l 1 wf 2 nf 1 units 2.0}}
} -result {sizes: ota m1: 'units' must be a whole number of 1 or more, not '2.0'}

test sizes-value-10 {an entry named twice in one cell fails} -body {
    set path [sizes_file twice.tcl "kit ihp-sg13g2\nota {\n m1 {device sg13_hv_nmos l 1 wf 2 nf 1 units 1}\n m1 {device sg13_hv_nmos l 2 wf 2 nf 1 units 1}\n}\n"]
    error_of {::nicktrim::sizes::read $path}
} -result {sizes: cell 'ota' names 'm1' twice}

test sizes-value-11 {a cell named twice fails} -body {
    set path [sizes_file cell_twice.tcl "kit ihp-sg13g2\nota {\n m1 {device sg13_hv_nmos l 1 wf 2 nf 1 units 1}\n}\nota {\n m2 {device sg13_hv_nmos l 1 wf 2 nf 1 units 1}\n}\n"]
    error_of {::nicktrim::sizes::read $path}
} -match glob -result {sizes: '*cell_twice.tcl' names 'ota' twice}

test sizes-value-12 {a width past the range of a double fails} -body {
    error_of {::nicktrim::sizes::check_entry ota m1 {device sg13_hv_nmos l 1 wf 1e400 nf 1 units 1}}
} -result {sizes: ota m1: 'wf' must be a positive number, not '1e400'}

cleanupTests
