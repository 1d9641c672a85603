# A differential pair with its tail, PMOS loads and a resistor from each
# output to the common mode

ports {vdd vss inp inn outp outn bias pbias cm}

entries {
    ma {outp inp tail vss}
    mb {outn inn tail vss}
    mt {tail bias vss vss}
    pa {outp pbias vdd vdd}
    pb {outn pbias vdd vdd}
    ra {outp cm vss}
    rb {outn cm vss}
}
