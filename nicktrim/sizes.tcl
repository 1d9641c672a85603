# Reader for design/sizes.tcl

namespace eval ::nicktrim::sizes {
    namespace export read device_keys
    variable devices {sg13_hv_nmos sg13_hv_pmos rppd cap_cmim}
}

proc ::nicktrim::sizes::fail {message} {
    return -code error -errorcode {NICKTRIM SIZES} "sizes: $message"
}

# Kits live under $PDK_ROOT, one folder each
proc ::nicktrim::sizes::check_kit {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
    if {![file isdirectory $models]} {
        fail "kit '$kit' is not on this machine (no $models)"
    }
}

proc ::nicktrim::sizes::keys_for {device} {
    switch -- $device {
        sg13_hv_nmos - sg13_hv_pmos { return {l wf nf units} }
        rppd - cap_cmim             { return {w l units} }
    }
    fail "unknown device '$device'"
}

proc ::nicktrim::sizes::check_entry {cell name entry} {
    set where "$cell $name"
    if {[catch {dict size $entry}]} {
        fail "$where: entry is not a key-value list"
    }
    if {![dict exists $entry device]} {
        fail "$where: no device given"
    }
    set device [dict get $entry device]
    variable devices
    if {$device ni $devices} {
        fail "$where: device '$device' is not one of $devices"
    }
    set wanted [keys_for $device]
    foreach key [dict keys $entry] {
        if {$key ne "device" && $key ni $wanted} {
            fail "$where: unknown key '$key'"
        }
    }
    foreach key $wanted {
        if {![dict exists $entry $key]} {
            fail "$where: missing '$key'"
        }
        set value [dict get $entry $key]
        if {$key in {nf units}} {
            if {![string is integer -strict $value] || $value < 1} {
                fail "$where: '$key' must be a whole number of 1 or more, not '$value'"
            }
        } elseif {![::nicktrim::finite $value] || $value <= 0} {
            fail "$where: '$key' must be a positive number, not '$value'"
        }
    }
}

# A hand-written or generated Tcl dict file without its comment lines.
# failure is the caller's own fail command, and unreadable its message
# for a file that cannot be read.
proc ::nicktrim::sizes::dict_file {path failure unreadable} {
    if {![file readable $path]} {
        {*}$failure $unreadable
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string match {#*} [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        {*}$failure "'$path' is not a Tcl dict"
    }
    set twice [repeated $body]
    if {$twice ne ""} {
        {*}$failure "'$path' names '$twice' twice"
    }
    return $body
}

# The first key that a key-value list gives twice, or ""
proc ::nicktrim::sizes::repeated {list} {
    set seen {}
    foreach {key value} $list {
        if {[dict exists $seen $key]} {
            return $key
        }
        dict set seen $key 1
    }
    return ""
}

# Returns the sizes as a dict: kit, then one dict of entries a cell
proc ::nicktrim::sizes::read {path} {
    set body [dict_file $path ::nicktrim::sizes::fail "cannot read '$path'"]
    if {![dict exists $body kit]} {
        fail "'$path' names no kit"
    }
    check_kit [dict get $body kit]

    set cells [dict remove $body kit]
    if {[dict size $cells] == 0} {
        fail "'$path' sizes no cell"
    }
    dict for {cell entries} $cells {
        if {[catch {dict size $entries}] || [dict size $entries] == 0} {
            fail "cell '$cell' has no entries"
        }
        set twice [repeated $entries]
        if {$twice ne ""} {
            fail "cell '$cell' names '$twice' twice"
        }
        dict for {name entry} $entries {
            check_entry $cell $name $entry
        }
    }
    return $body
}
