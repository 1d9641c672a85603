# OTA: ports in order, then the nodes of each entry
# (MOS drain gate source bulk, rppd ends and body, cap_cmim top and bottom plate)

ports {vdd vss ibias vcm inp inn outp outn sensep sensen}

entries {
    mb0 {ibias ibias vss vss}
    mb1 {pbias ibias vss vss}
    mb2 {pbias pbias vdd vdd}
    m5  {tail pbias vdd vdd}
    m1a {x1a inp tail vdd}
    m1b {x1b inn tail vdd}
    m3a {x1a cmo vss vss}
    m3b {x1b cmo vss vss}
    m4a {x1a ibias vss vss}
    m4b {x1b ibias vss vss}
    m6a {outp pbias vdd vdd}
    m6b {outn pbias vdd vdd}
    m7a {outp x1a vss vss}
    m7b {outn x1b vss vss}
    cca {x1a za}
    rza {za outp vss}
    ccb {x1b zb}
    rzb {zb outn vss}
    rsa {sensep vcms vss}
    rsb {sensen vcms vss}
    csa {sensep vcms}
    csb {sensen vcms}
    mc5 {ctail pbias vdd vdd}
    mc1 {cmo vcms ctail vdd}
    mc2 {cmr vcm ctail vdd}
    mc3 {cmo cmo vss vss}
    mc4 {cmr cmr vss vss}
}
