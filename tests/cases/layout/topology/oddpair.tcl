# A PMOS load over an NMOS pair of three units a side

ports {vdd vss ga gb da db gt s}

entries {
    mt {s gt vdd vdd}
    ma {da ga s vss}
    mb {db gb s vss}
}
