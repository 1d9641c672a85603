# Net pairs, quiet nets and clocks of each extracted cell, read by
# bin/nicktrim pairs. Capacitances in fF. Nets take their flat extracted
# names, so the OTA's x1a inside the integrator is xota_x1a.

# aims: the larger of a pair over the smaller, minus one; the summing
# node's own parasitic capacitance; |C(clock, a) - C(clock, b)|
aims {pair 0.05 summing 35 imbalance 0.05}

ota {
    pairs {{outp outn} {x1a x1b} {sensep sensen}}
    quiet {inp inn}
}

integrator_network {
    pairs {{sump sumn} {inp inn} {outp outn}}
    quiet {inp inn}
    summing {sump sumn}
    clocks {rst rstb}
    coupling {{sump sumn} {inp inn}}
}

# the OTA's sense nodes are outp and outn here
integrator {
    pairs {{sump sumn} {inp inn} {outp outn} {xota_x1a xota_x1b}}
    quiet {inp inn}
    summing {sump sumn}
    clocks {rst rstb}
    coupling {{sump sumn} {inp inn}}
}

# rst and rstb load the driver's two paths alike, so their skew holds
reset_driver {
    pairs {{rst rstb}}
    quiet {ibias}
}
