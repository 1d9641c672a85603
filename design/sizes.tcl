# OTA first sizing, worked out in doc/ota.md. Lengths and widths in um.
# MOS: wf is the width of one finger, nf the fingers of one unit, units the
# drawn copies in parallel. rppd: w and l of one bar, units the bars in series.
# cap_cmim: w and l of one plate, units the plates in parallel.

kit ihp-sg13g2

ota {
    mb0  {device sg13_hv_nmos l 1.0 wf 2.0 nf 2 units 1}
    mb1  {device sg13_hv_nmos l 1.0 wf 2.0 nf 2 units 1}
    mb2  {device sg13_hv_pmos l 1.0 wf 4.0 nf 2 units 1}
    m5   {device sg13_hv_pmos l 1.0 wf 4.0 nf 8 units 1}
    m1a  {device sg13_hv_pmos l 0.6 wf 5.0 nf 2 units 4}
    m1b  {device sg13_hv_pmos l 0.6 wf 5.0 nf 2 units 4}
    m3a  {device sg13_hv_nmos l 1.0 wf 2.0 nf 1 units 1}
    m3b  {device sg13_hv_nmos l 1.0 wf 2.0 nf 1 units 1}
    m4a  {device sg13_hv_nmos l 1.0 wf 2.0 nf 2 units 1}
    m4b  {device sg13_hv_nmos l 1.0 wf 2.0 nf 2 units 1}
    m6a  {device sg13_hv_pmos l 1.0 wf 4.0 nf 20 units 1}
    m6b  {device sg13_hv_pmos l 1.0 wf 4.0 nf 20 units 1}
    m7a  {device sg13_hv_nmos l 0.6 wf 2.0 nf 10 units 1}
    m7b  {device sg13_hv_nmos l 0.6 wf 2.0 nf 10 units 1}
    mc5  {device sg13_hv_pmos l 1.0 wf 4.0 nf 4 units 1}
    mc1  {device sg13_hv_pmos l 0.5 wf 5.0 nf 2 units 1}
    mc2  {device sg13_hv_pmos l 0.5 wf 5.0 nf 2 units 1}
    mc3  {device sg13_hv_nmos l 1.0 wf 2.0 nf 1 units 1}
    mc4  {device sg13_hv_nmos l 1.0 wf 2.0 nf 1 units 1}
    cca  {device cap_cmim w 8.0 l 8.0 units 1}
    ccb  {device cap_cmim w 8.0 l 8.0 units 1}
    rza  {device rppd w 0.5 l 4.0 units 1}
    rzb  {device rppd w 0.5 l 4.0 units 1}
    rsa  {device rppd w 0.5 l 24.0 units 4}
    rsb  {device rppd w 0.5 l 24.0 units 4}
    csa  {device cap_cmim w 8.0 l 8.0 units 1}
    csb  {device cap_cmim w 8.0 l 8.0 units 1}
}

integrator_network {
    rina {device rppd w 1.0 l 9.5 units 1}
    rinb {device rppd w 1.0 l 9.5 units 1}
    cfa  {device cap_cmim w 12.85 l 12.85 units 4}
    cfb  {device cap_cmim w 12.85 l 12.85 units 4}
    swna {device sg13_hv_nmos l 0.45 wf 3.0 nf 2 units 1}
    swpa {device sg13_hv_pmos l 0.4 wf 6.0 nf 2 units 1}
    swnb {device sg13_hv_nmos l 0.45 wf 3.0 nf 2 units 1}
    swpb {device sg13_hv_pmos l 0.4 wf 6.0 nf 2 units 1}
}
