# Unity frequency and phase margin of a loop gain from the loop bench

namespace eval ::nicktrim::loop {
    variable columns {frequency re_diff im_diff re_cm im_cm}
}

proc ::nicktrim::loop::fail {message} {
    return -code error -errorcode {NICKTRIM LOOP} "loop: $message"
}

# The bench's wrdata file as a dict of column lists
proc ::nicktrim::loop::read_data {path} {
    variable columns
    if {![file readable $path]} {
        fail "cannot read '$path'"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        fail "'$path' is empty"
    }
    set lines [split $text \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $columns} {
        fail "'$path' does not start with the columns $columns"
    }
    set data [dict create]
    foreach name $columns {
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail "'$path' line $number cannot be read"
        }
        foreach name $columns field $fields {
            if {![::nicktrim::finite $field]} {
                fail "'$path' line $number holds '$field'"
            }
            dict lappend data $name $field
        }
        if {$number > 2 && [lindex $fields 0] <= [lindex [dict get $data frequency] end-1]} {
            fail "'$path' line $number does not rise in frequency"
        }
    }
    if {[llength [dict get $data frequency]] < 2} {
        fail "'$path' holds fewer than two frequencies"
    }
    return $data
}

# Phase in degrees along the sweep, without jumps of 360
proc ::nicktrim::loop::phases {re im} {
    set result {}
    set previous {}
    foreach real $re imaginary $im {
        set phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
        if {$previous ne {}} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# The highest frequency where |T| falls through 1, and 180 degrees plus
# the phase of T there. With reset open |T| rises from zero at low
# frequency and crosses 1 twice, so the last crossing is the loop's unity.
proc ::nicktrim::loop::margin {frequencies re im name} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $re] != $count || [llength $im] != $count} {
        fail "$name: the sweep needs equal lists of two or more points"
    }
    set levels [lmap real $re imaginary $im {
        set size [expr {hypot($real, $imaginary)}]
        if {$size <= 0} {
            fail "$name: the loop gain is zero at a point of the sweep"
        }
        expr {20 * log10($size)}
    }]
    set phases [phases $re $im]
    if {[lindex $levels end] >= 0} {
        fail "$name: the loop gain is still at or above 0 dB at the top of the sweep"
    }
    set found -1
    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        if {[lindex $levels $index] >= 0} {
            set found $index
            break
        }
    }
    if {$found < 0} {
        fail "$name: the loop gain never reaches 0 dB"
    }
    set low [lindex $levels $found]
    set high [lindex $levels [expr {$found + 1}]]
    set weight [expr {$low / ($low - $high)}]
    set f0 [lindex $frequencies $found]
    set f1 [lindex $frequencies [expr {$found + 1}]]
    set unity [expr {exp((1 - $weight) * log($f0) + $weight * log($f1))}]
    set phase [expr {(1 - $weight) * [lindex $phases $found] + $weight * [lindex $phases [expr {$found + 1}]]}]
    return [dict create unity_hz $unity phase_margin_deg [expr {180 + $phase}]]
}

# The figures that the loop bench prints, from its data file
proc ::nicktrim::loop::figures {path} {
    set data [read_data $path]
    set frequencies [dict get $data frequency]
    set differential [margin $frequencies [dict get $data re_diff] [dict get $data im_diff] differential]
    set common [margin $frequencies [dict get $data re_cm] [dict get $data im_cm] "common mode"]
    return [dict create \
        unity_mhz [expr {[dict get $differential unity_hz] / 1e6}] \
        phase_margin_deg [dict get $differential phase_margin_deg] \
        cm_unity_mhz [expr {[dict get $common unity_hz] / 1e6}] \
        cm_phase_margin_deg [dict get $common phase_margin_deg]]
}
