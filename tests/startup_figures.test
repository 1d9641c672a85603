source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $root build tests startup_figures]
file mkdir $folder

# What the bench measures, with both runs at vcm = 1.5 V unless changed
proc measured {args} {
    set values {
        op_outp 1.5 op_outn 1.5 op_vcm 1.5 op_supply 600e-6
        ramp_outp 1.5 ramp_outn 1.5 ramp_vcm 1.5 ramp_supply 600e-6
    }
    return [dict merge $values $args]
}

proc ok {args} {
    dict get [::nicktrim::startup::figures [measured {*}$args]] ok
}

# at vcm, just inside and just past 50 mV
test startup-figures-1 {both runs at vcm read 1, with the figures in V and uA} -body {
    dict map {name value} [::nicktrim::startup::figures [measured op_supply 539.3e-6 ramp_outn 1.52]] {
        format %.4g $value
    }
} -result {ok 1 op_outp_v 1.5 op_outn_v 1.5 op_supply_ua 539.3 ramp_outp_v 1.5 ramp_outn_v 1.52 ramp_supply_ua 600}

test startup-figures-2 {49.5 mV on any output of either run still reads 1} -body {
    lmap name {op_outp op_outn ramp_outp ramp_outn} {
        list [ok $name 1.5495] [ok $name 1.4505]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test startup-figures-3 {50.5 mV on any output of either run reads 0} -body {
    lmap name {op_outp op_outn ramp_outp ramp_outn} {
        list [ok $name 1.5505] [ok $name 1.4495]
    }
} -result {{0 0} {0 0} {0 0} {0 0}}

# either run alone fails the row, in both orders
test startup-figures-4 {the operating point stuck and the ramp at vcm reads 0} -body {
    ok op_outp 2.249 op_outn 2.249
} -result 0

test startup-figures-5 {the ramp stuck and the operating point at vcm reads 0} -body {
    ok ramp_outp 2.249 ramp_outn 2.249
} -result 0

test startup-figures-6 {each run is judged against its own vcm} -body {
    list [ok ramp_vcm 1.65 ramp_outp 1.62 ramp_outn 1.62] [ok ramp_vcm 1.65]
} -result {1 0}

# files the bench may leave
set good [join [lmap {name value} [measured] {string cat "$name = $value"}] \n]

proc run_folder {name text} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    if {$text ne "none"} {
        set channel [open [file join $path startup.txt] w]
        puts $channel $text
        close $channel
    }
    return $path
}

test startup-files-1 {a whole file is read} -body {
    dict get [::nicktrim::startup::run_figures [run_folder whole $good]] ok
} -result 1

test startup-files-2 {a folder without the file fails} -body {
    error_of {::nicktrim::startup::run_figures [run_folder missing none]}
} -match glob -result {startup: cannot read '*startup.txt'}

test startup-files-3 {an empty file fails} -body {
    error_of {::nicktrim::startup::run_figures [run_folder empty ""]}
} -match glob -result {startup: '*startup.txt' is empty}

test startup-files-4 {a garbled line fails} -body {
    set text [string map {"ramp_outn = 1.5" "ramp_outn 1.5"} $good]
    error_of {::nicktrim::startup::run_figures [run_folder garbled $text]}
} -match glob -result {startup: '*startup.txt' line 6 cannot be read: 'ramp_outn 1.5'}

test startup-files-5 {a value that is no number fails} -body {
    set text [string map {"op_outn = 1.5" "op_outn = 1.5x"} $good]
    error_of {::nicktrim::startup::run_figures [run_folder number $text]}
} -match glob -result {startup: '*startup.txt' line 2 holds '1.5x' for op_outn}

test startup-files-6 {nan fails} -body {
    set text [string map {"ramp_supply = 600e-6" "ramp_supply = nan"} $good]
    error_of {::nicktrim::startup::run_figures [run_folder nan $text]}
} -match glob -result {startup: '*startup.txt' line 8 holds 'nan' for ramp_supply}

test startup-files-7 {a file cut short of a figure fails} -body {
    set text [join [lrange [split $good \n] 0 end-1] \n]
    error_of {::nicktrim::startup::run_figures [run_folder short $text]}
} -match glob -result {startup: '*startup.txt' gives no ramp_supply}

test startup-files-8 {a run without its vcm fails} -body {
    set text [join [lsearch -all -inline -not [split $good \n] op_vcm*] \n]
    error_of {::nicktrim::startup::run_figures [run_folder no_vcm $text]}
} -match glob -result {startup: '*startup.txt' gives no op_vcm}

test startup-files-9 {a figure given twice fails} -body {
    error_of {::nicktrim::startup::run_figures [run_folder twice "$good\nop_outp = 2.249"]}
} -match glob -result {startup: '*startup.txt' gives op_outp twice}

test startup-files-10 {a name the bench does not measure fails} -body {
    error_of {::nicktrim::startup::run_figures [run_folder unknown "$good\nop_sump = 2.077"]}
} -match glob -result {startup: '*startup.txt' line 9 names 'op_sump', which the bench does not measure}

# the front end prints figures, or nothing on stdout and exits 1
proc front_end {folder} {
    set failed [catch {exec tclsh [file join $::root bin nicktrim] startup $folder 2>@1} output]
    list $failed $output
}

test startup-front-1 {the front end prints ok first, then the figures} -body {
    front_end [run_folder front_good [string map {"op_outp = 1.5" "op_outp = 2.249"} $good]]
} -result {0 {ok = 0
op_outp_v = 2.249
op_outn_v = 1.5
op_supply_ua = 600
ramp_outp_v = 1.5
ramp_outn_v = 1.5
ramp_supply_ua = 600}}

test startup-front-2 {the front end fails on a garbled file and prints no ok} -body {
    lassign [front_end [run_folder front_garbled [string map {"op_vcm = 1.5" "op_vcm ="} $good]]] failed output
    list $failed [string match {nicktrim: startup:*} $output] [string match {*ok =*} $output]
} -result {1 1 0}

test startup-front-3 {the front end fails on a missing file} -body {
    lassign [front_end [run_folder front_missing none]] failed output
    list $failed [string match {nicktrim: startup: cannot read*} $output]
} -result {1 1}

cleanupTests
