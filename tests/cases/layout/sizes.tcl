# Sizes of the layout library's test cells

kit ihp-sg13g2

oddpair {
    mt {device sg13_hv_pmos l 1.00 wf 2.00 nf 2 units 1}
    ma {device sg13_hv_nmos l 1.00 wf 2.00 nf 1 units 3}
    mb {device sg13_hv_nmos l 1.00 wf 2.00 nf 1 units 3}
}

clocked {
    sn {device sg13_hv_nmos l 0.45 wf 2.00 nf 2 units 1}
    sp {device sg13_hv_pmos l 0.40 wf 4.00 nf 2 units 1}
    ra {device rppd w 0.50 l 4.00 units 2}
    rb {device rppd w 0.50 l 4.00 units 1}
}

mirrored {
    ma {device sg13_hv_nmos l 1.00 wf 2.00 nf 4 units 1}
    mb {device sg13_hv_nmos l 1.00 wf 2.00 nf 4 units 1}
    mt {device sg13_hv_nmos l 1.00 wf 2.00 nf 8 units 1}
    pa {device sg13_hv_pmos l 1.00 wf 2.00 nf 6 units 1}
    pb {device sg13_hv_pmos l 1.00 wf 2.00 nf 6 units 1}
    ra {device rppd w 0.50 l 4.00 units 1}
    rb {device rppd w 0.50 l 4.00 units 1}
}

switched {
    rina {device rppd w 0.50 l 4.00 units 1}
    rinb {device rppd w 0.50 l 4.00 units 1}
    cfa  {device cap_cmim w 5.00 l 5.00 units 3}
    cfb  {device cap_cmim w 5.00 l 5.00 units 3}
    swna {device sg13_hv_nmos l 0.45 wf 2.00 nf 2 units 1}
    swpa {device sg13_hv_pmos l 0.40 wf 4.00 nf 2 units 1}
    swnb {device sg13_hv_nmos l 0.45 wf 2.00 nf 2 units 1}
    swpb {device sg13_hv_pmos l 0.40 wf 4.00 nf 2 units 1}
}
