source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff subpath.limits.toml]
set folder [file join $root build tests limits]
file mkdir [file join $folder signoff]

# a limits file in the suite's own signoff/ folder
proc limits_file {name text} {
    set path [file join $::folder signoff $name.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a corner block with one line replaced or left out
proc corner_text {name {changes {}}} {
    set fields [dict create name "\"$name\"" process "\"tt\"" vdd 3.3 temp 27 res "\"typ\"" cap "\"typ\""]
    dict for {key value} $changes {
        dict set fields $key $value
    }
    set lines {{[[corner]]}}
    dict for {key value} $fields {
        if {$value eq "-"} continue
        lappend lines "$key = $value"
    }
    return [join $lines \n]\n
}

set top "kit = \"ihp-sg13g2\"\n\n"

# the specification's file
test limits-read-1 {the limits file names the kit and three corners} -body {
    list [::nicktrim::limits::kit $limits] \
        [lmap corner [::nicktrim::limits::corners $limits] {dict get $corner name}]
} -result {ihp-sg13g2 {tt slow fast}}

test limits-read-2 {a corner reads as its six fields} -body {
    ::nicktrim::limits::corner $limits slow
} -result {name slow process ss vdd 3.0 temp 85 res wcs cap wcs}

test limits-read-3 {comments and spec sections around the corners are passed over} -body {
    set path [limits_file commented "$top[corner_text one]# a note\n\n\[\[spec\]\]\nname = \"row\"\nmin = 60 # dB\n[corner_text two {temp -40}]"]
    lmap corner [::nicktrim::limits::corners $path] {list [dict get $corner name] [dict get $corner temp]}
} -result {{one 27} {two -40}}

test limits-corner-1 {a corner absent from the limits file fails} -body {
    error_of {::nicktrim::limits::corner $limits nokit}
} -match glob -result {limits: no corner 'nokit' in '*' (it has tt, slow, fast)}

test limits-corner-2 {nicktrim tables on an absent corner exits non-zero and says why} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin nicktrim] tables --corner nokit \
        --limits $limits --out [file join $folder nokit] 2>@1} message options]
    list $status [lindex [dict get $options -errorcode] end] [lindex [split $message \n] 0]
} -match glob -result {1 1 {nicktrim: limits: no corner 'nokit' in *}}

test limits-corner-3 {a file with no corner fails} -body {
    error_of {::nicktrim::limits::corners [limits_file cornerless "$top\[\[spec\]\]\nname = \"row\"\n"]}
} -match glob -result {limits: '*cornerless.toml' has no corner}

test limits-corner-4 {a corner name given twice fails, whichever comes first} -body {
    list [error_of {::nicktrim::limits::corners [limits_file twice_a "$top[corner_text tt][corner_text tt {temp 85}]"]}] \
        [error_of {::nicktrim::limits::corners [limits_file twice_b "$top[corner_text tt {temp 85}][corner_text tt]"]}]
} -match glob -result {{limits: '*twice_a.toml': corner 'tt' is given twice} {limits: '*twice_b.toml': corner 'tt' is given twice}}

# each field of a corner is needed
test limits-field-1 {a corner without any one of its fields fails, naming it} -body {
    lmap key {name process vdd temp res cap} {
        error_of {::nicktrim::limits::corners [limits_file no_$key "$top[corner_text tt [list $key -]]"]}
    }
} -match glob -result {{limits: '*no_name.toml': a corner has no 'name'} {limits: '*no_process.toml': a corner has no 'process'} {limits: '*no_vdd.toml': a corner has no 'vdd'} {limits: '*no_temp.toml': a corner has no 'temp'} {limits: '*no_res.toml': a corner has no 'res'} {limits: '*no_cap.toml': a corner has no 'cap'}}

test limits-field-2 {a field given twice in one corner fails} -body {
    error_of {::nicktrim::limits::corners [limits_file doubled "$top[corner_text tt]temp = 85\n"]}
} -match glob -result {limits: *doubled.toml line 10: 'temp' given twice in one corner}

test limits-field-3 {a temperature or supply that is a word fails} -body {
    list [error_of {::nicktrim::limits::corners [limits_file temp_word "$top[corner_text tt {temp {"hot"}}]"]}] \
        [error_of {::nicktrim::limits::corners [limits_file vdd_word "$top[corner_text tt {vdd {"high"}}]"]}]
} -match glob -result {{limits: '*temp_word.toml': corner tt has 'temp' that is not a number} {limits: '*vdd_word.toml': corner tt has 'vdd' that is not a number}}

test limits-field-4 {nan and inf are no supply or temperature} -body {
    list [error_of {::nicktrim::limits::corners [limits_file temp_nan "$top[corner_text tt {temp nan}]"]}] \
        [error_of {::nicktrim::limits::corners [limits_file vdd_inf "$top[corner_text tt {vdd inf}]"]}]
} -match glob -result {{limits: *temp_nan.toml line 7: cannot read value 'nan'} {limits: *vdd_inf.toml line 6: cannot read value 'inf'}}

test limits-field-6 {a quoted inf or a number past the range of a double is no supply} -body {
    list [error_of {::nicktrim::limits::corners [limits_file vdd_quoted "$top[corner_text tt {vdd {"inf"}}]"]}] \
        [error_of {::nicktrim::limits::corners [limits_file vdd_huge "$top[corner_text tt {vdd 3e400}]"]}]
} -match glob -result {{limits: '*vdd_quoted.toml': corner tt has 'vdd' that is not a number} {limits: *vdd_huge.toml line 6: cannot read value '3e400'}}

test limits-field-5 {a supply of zero or below fails, one just above zero reads} -body {
    list [error_of {::nicktrim::limits::corners [limits_file vdd_zero "$top[corner_text tt {vdd 0}]"]}] \
        [dict get [lindex [::nicktrim::limits::corners [limits_file vdd_small "$top[corner_text tt {vdd 0.01}]"]] 0] vdd]
} -match glob -result {{limits: '*vdd_zero.toml': corner tt has a supply of 0 V} 0.01}

# lines that do not read
test limits-garbled-1 {a corner line with a unit after its number fails} -body {
    error_of {::nicktrim::limits::corners [file join $cases limits_garbled.toml]}
} -match glob -result {limits: *limits_garbled.toml line 7: cannot read value '3.3 V'}

test limits-garbled-2 {a corner line without = fails} -body {
    error_of {::nicktrim::limits::corners [limits_file no_equals "$top[corner_text tt {temp -}]temp 27\n"]}
} -match glob -result {limits: *no_equals.toml line 9: cannot read 'temp 27'}

test limits-garbled-3 {a line without = outside the corners fails too} -body {
    error_of {::nicktrim::limits::corners [limits_file spec_line "$top[corner_text tt]\n\[\[spec\]\]\nname \"row\"\n"]}
} -match glob -result {limits: *spec_line.toml line 12: cannot read 'name "row"'}

test limits-garbled-4 {a string without its closing quote fails} -body {
    error_of {::nicktrim::limits::corners [limits_file open_quote "$top[corner_text tt {res {"typ}}]"]}
} -match glob -result {limits: *open_quote.toml line 8: cannot read value '"typ'}

test limits-garbled-5 {a section header that does not close fails} -body {
    error_of {::nicktrim::limits::corners [limits_file open_section "$top\[\[corner\n[lrange [split [corner_text tt] \n] 1 end]"]}
} -match glob -result {limits: *open_section.toml line 3: cannot read '\[\[corner'}

test limits-missing-1 {a missing file fails} -body {
    error_of {::nicktrim::limits::corners [file join $folder signoff nokit.toml]}
} -match glob -result {limits: cannot read '*nokit.toml'}

# the kit line
test limits-kit-1 {a file that names no kit fails} -body {
    error_of {::nicktrim::limits::kit [limits_file kitless [corner_text tt]]}
} -match glob -result {limits: '*kitless.toml' names no kit}

test limits-kit-2 {a kit named inside a section is not the file's kit} -body {
    error_of {::nicktrim::limits::kit [limits_file kit_late "[corner_text tt]kit = \"ihp-sg13g2\"\n"]}
} -match glob -result {limits: '*kit_late.toml' names no kit}

test limits-kit-3 {a missing file fails} -body {
    error_of {::nicktrim::limits::kit [file join $folder signoff nokit.toml]}
} -match glob -result {limits: cannot read '*nokit.toml'}

# includes
test limits-include-1 {a configuration's corners follow those of the file it includes} -body {
    lmap corner [::nicktrim::limits::corners [file join $root signoff subpath.toml]] {dict get $corner name}
} -result {tt slow fast slow_bcs fast_hot slow_cold}

test limits-include-2 {an include that is not there fails} -body {
    error_of {::nicktrim::limits::corners [limits_file broken "include = \"signoff/nokit.limits.toml\"\n"]}
} -match glob -result {limits: cannot read '*signoff/nokit.limits.toml'}

test limits-include-3 {a corner of the including file that repeats an included one fails} -body {
    limits_file base "$top[corner_text tt]"
    error_of {::nicktrim::limits::corners [limits_file over "include = \"signoff/base.toml\"\n\n[corner_text tt {temp 85}]"]}
} -match glob -result {limits: '*over.toml': corner 'tt' is given twice}

cleanupTests
