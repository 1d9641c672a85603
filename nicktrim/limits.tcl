# Corners of the specification, read from its limits file

namespace eval ::nicktrim::limits {}

proc ::nicktrim::limits::fail {message} {
    return -code error -errorcode {NICKTRIM LIMITS} "limits: $message"
}

# TOML scalars that the limits file uses: strings and numbers
proc ::nicktrim::limits::scalar {path number text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> value]} {
        return $value
    }
    if {[::nicktrim::finite $text]} {
        return $text
    }
    fail "$path line $number: cannot read value '$text'"
}

# Lines of a limits file
proc ::nicktrim::limits::lines {path} {
    if {![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# The kit that the file names at its top, or that a file it includes
# names there
proc ::nicktrim::limits::kit {path} {
    foreach line [lines $path] {
        if {[string match {\[*} [string trim $line]]} break
        if {[regexp {^\s*kit\s*=\s*"([^"]+)"\s*$} $line -> kit]} {
            return $kit
        }
        if {[regexp {^\s*include\s*=\s*"([^"]+)"\s*$} $line -> included]} {
            set root [file dirname [file dirname [file normalize $path]]]
            if {![catch {kit [file join $root $included]} kit]} {
                return $kit
            }
        }
    }
    fail "'$path' names no kit"
}

# Returns the corners in file order as a list of dicts with the keys
# name, process, vdd, temp, res and cap
proc ::nicktrim::limits::corners {path} {
    set lines [lines $path]

    set corners {}
    set current {}
    set inside 0
    set number 0
    set section ""
    foreach line $lines {
        incr number
        set line [string trim [regsub {\s+#.*$} $line {}]]
        if {$line eq "" || [string match #* $line]} continue
        if {[regexp {^\[\[?([A-Za-z_.]+)\]?\]$} $line -> section]} {
            if {$inside} { lappend corners $current }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key text]} {
            fail "$path line $number: cannot read '$line'"
        }
        # an include at the top adds its corners first; its path is
        # relative to the project's root, the folder above signoff/
        if {$section eq "" && $key eq "include"} {
            set root [file dirname [file dirname [file normalize $path]]]
            lappend corners {*}[corners [file join $root [scalar $path $number $text]]]
            continue
        }
        if {$inside} {
            if {[dict exists $current $key]} {
                fail "$path line $number: '$key' given twice in one corner"
            }
            dict set current $key [scalar $path $number $text]
        }
    }
    if {$inside} { lappend corners $current }

    if {[llength $corners] == 0} {
        fail "'$path' has no corner"
    }
    set names {}
    foreach corner $corners {
        foreach key {name process vdd temp res cap} {
            if {![dict exists $corner $key]} {
                fail "'$path': a corner has no '$key'"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            fail "'$path': corner '$name' is given twice"
        }
        lappend names $name
        foreach key {vdd temp} {
            if {![::nicktrim::finite [dict get $corner $key]]} {
                fail "'$path': corner $name has '$key' that is not a number"
            }
        }
        if {[dict get $corner vdd] <= 0} {
            fail "'$path': corner $name has a supply of [dict get $corner vdd] V"
        }
    }
    return $corners
}

# One corner by name
proc ::nicktrim::limits::corner {path name} {
    set names {}
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
        lappend names [dict get $corner name]
    }
    fail "no corner '$name' in '$path' (it has [join $names {, }])"
}
