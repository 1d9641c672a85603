# sizing with an unbalanced brace
kit ihp-sg13g2
ota {
    mb0  {device sg13_hv_nmos l 1.0 wf 2.0 nf 2 units 1
}
