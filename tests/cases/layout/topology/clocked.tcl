# A reset switch on a summing node over a tapped resistor string

ports {vdd vss sum out mid rst rstb}

entries {
    sn {sum rst out vss}
    sp {sum rstb out vdd}
    ra {sum mid vss}
    rb {mid out vss}
}
