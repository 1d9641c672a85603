package ifneeded nicktrim 0.1 [list apply {{dir} {
    source [file join $dir sizes.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir ngspice.tcl]
    source [file join $dir limits.tcl]
    source [file join $dir tables.tcl]
    source [file join $dir loop.tcl]
    source [file join $dir reset.tcl]
    source [file join $dir startup.tcl]
    source [file join $dir predict.tcl]
    source [file join $dir verify.tcl]
    source [file join $dir size.tcl]
    package provide nicktrim 0.1
}} $dir]
