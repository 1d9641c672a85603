# small valid sizing for the reader and writer tests
kit ihp-sg13g2
ota {
    mb0  {device sg13_hv_nmos l 1.0 wf 2.0 nf 2 units 1}
    m1a  {device sg13_hv_pmos l 0.6 wf 5.0 nf 2 units 3}
    rsa  {device rppd w 0.5 l 24.0 units 3}
    cca  {device cap_cmim w 11.0 l 11.0 units 2}
}
