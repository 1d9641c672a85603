source [file join [file dirname [file normalize [info script]]] common.tcl]

# The tails of the input pair and of the CMFB pair at the corners with
# the lowest supply, from the ota_ac bench's operating point
set devices {m5 mc5}
proc tails {name} {
    set corner [::nicktrim::limits::corner [file join $::root signoff subpath.toml] $name]
    set probes {}
    foreach device $::devices {
        foreach quantity {vds vdss} {
            lappend probes "@n.xdut.x$device.nsg13_hv_pmos\[$quantity\]"
        }
    }
    set deck [string map [list "op\n" "op\n[join [lmap probe $probes {string cat "print " $probe}] \n]\n"] \
        [bench_deck ota_ac $corner ota]]
    set values [::nicktrim::ngspice::values \
        [::nicktrim::ngspice::run ihp-sg13g2 [file join $::root build tests headroom $name] $deck] $probes]
    set result {}
    foreach device $::devices {
        set vds [expr {abs([dict get $values "@n.xdut.x$device.nsg13_hv_pmos\[vds\]"])}]
        set vdss [expr {abs([dict get $values "@n.xdut.x$device.nsg13_hv_pmos\[vdss\]"])}]
        puts [format "headroom at %s: %s keeps %.3f V against %.3f V of vdss" $name $device $vds $vdss]
        dict set result $device [expr {$vds - $vdss}]
    }
    return $result
}

foreach name {slow slow_bcs fast_hot slow_cold} {
    set margins [tails $name]
    foreach device $devices {
        test headroom-$name-$device "$device stays 50 mV or more above vdss at $name" -body {
            expr {[dict get $margins $device] >= 0.05}
        } -result 1
    }
}

cleanupTests
