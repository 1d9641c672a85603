# Sizing targets of the OTA, the integrator network and the reset driver, read by
# bin/nicktrim size. Currents in A, lengths and widths in um, resistances
# in Ohm, capacitances in F. doc/sizing.md explains each step.

kit ihp-sg13g2

# corner of the gm/ID lookups, and the bias point they assume
corner tt

ota {
    # bias families: a reference sized from gm/ID, and copies that take
    # its finger and a whole number of fingers for their current
    mb0  {reference sg13_hv_nmos l 2.0 current 20e-6 gm_id 6.3 vds 0.9 vsb 0 fingers 2}
    mb1  {copy mb0 current 20e-6}
    mb2  {reference sg13_hv_pmos l 1.0 current 20e-6 gm_id 4.6 vds 1.1 vsb 0 fingers 2}
    m5   {copy mb2 current 80e-6}
    mc5  {copy mb2 current 80e-6}
    m6a  {copy mb2 current 200e-6}
    m6b  {copy mb2 current 200e-6}

    # input pair: four units a side in the common-centroid row, wide
    # enough that its gm holds the loads' share of the offset down
    m1a  {pair sg13_hv_pmos l 0.6 current 40e-6 gm_id 11.0 vds 1.0 vsb 0.65 units 4 fingers 2}
    m1b  {same m1a}

    # second stage, at least 150 uA a side (design review R1)
    m7a  {single sg13_hv_nmos l 0.6 current 200e-6 gm_id 6.0 vds 1.65 vsb 0 finger 2.0}
    m7b  {same m7a}

    # First-stage loads. The sinks on ibias take no part in the
    # common-mode loop, so they may take only what the pair delivers when
    # a power-up leaves it starved at slow_cold (design review R15), and
    # the CMFB-driven loads m3a and m3b carry the rest. Both are long for
    # matching.
    m4a  {sink mb0 current 10e-6 share 0.8 corner slow_cold pair m1a}
    m4b  {same m4a}
    mc3  {reference sg13_hv_nmos l 1.5 current 40e-6 gm_id 5.0 vds 1.0 vsb 0 fingers 4}
    mc4  {same mc3}
    m3a  {copy mc3 current 30e-6}
    m3b  {copy mc3 current 30e-6}

    # common-mode feedback pair, short for a small load on the sense node
    mc1  {single sg13_hv_pmos l 0.45 current 40e-6 gm_id 6.2 vds 1.0 vsb 0.5 finger 5.0}
    mc2  {same mc1}

    # passives: the sense strings, the plates across them, the nulling
    # resistor as a multiple of 1/gm7, and the smallest Miller plate that
    # holds the loop's margin at the worst corner
    rsa  {resistor 50e3 w 0.5 units 4}
    rsb  {same rsa}
    csa  {capacitor 97e-15 units 1}
    csb  {same csa}
    rza  {nulling m7a times 2.8 w 0.5}
    rzb  {same rza}
    cca  {miller 68 from 5.0 to 12.0 step 0.25}
    ccb  {same cca}

    # input offset at tt from the kit's A_VT (design review R16)
    vos  {offset 2e-3 pair m1a loads {m3a m4a}}
}

integrator_network {
    rina {resistor 2.5e3 w 1.0 units 1}
    rinb {same rina}
    cfa  {capacitor 1e-12 units 4}
    cfb  {same cfa}

    # reset switches sized at slow so that the plan's time constant leaves
    # under 0.5 mV of a clipped 2.8 V on Cf after 23.5 ns, with margin
    swna {switch slow residual 0.5e-3 from 2.8 hold 23.5e-9 margin 2.0 nmos_l 0.45 pmos_l 0.4 ratio 2.0 fingers 2}
    swpa {pmos_of swna}
    swnb {same swna}
    swpb {same swpa}
}

# Reset driver. Every edge is 10 to 90 % at the switch gates, which carry
# the network's switches and the wire given for each line (rst, rstb),
# and the logic-level reset arrives with a ramp of 100 ps. Each opening
# edge aims at 80 ps at tt and must lie within 64 to 96 ps with a spread
# of at most 1.3 to 1 over the corners of the configuration, and the skew
# within the bound of doc/integrator.md (Reset driver).
reset_driver {
    gates {aims tt edge 80e-12 low 64e-12 high 96e-12 spread 1.3 skew 8e-12 ramp 100e-12 rst 20e-15 rstb 20e-15}

    # Bias: a copy of the OTA's reference for 40 uA, and narrow diodes
    # that run the sources at 60 to 80 uA/um. At that density a source
    # for the edge is small, so its coupling to the bias is small, and
    # the MOS capacitors take the rest of it.
    mr   {copy mb0 cell ota nf 4}
    mpb  {fixed sg13_hv_pmos l 1.8 wf 2.8 nf 1}
    mpc  {same mpb}
    mnb  {fixed sg13_hv_nmos l 1.8 wf 2.0 nf 1}
    cdn  {fixed sg13_hv_nmos l 2.0 wf 20.0 nf 11}
    cdp  {fixed sg13_hv_pmos l 2.0 wf 20.0 nf 11}

    # rst: three inverters to its final stage
    ma1n {fixed sg13_hv_nmos l 0.45 wf 2.0 nf 2}
    ma1p {pmos_of ma1n ratio 2.0 l 0.4}
    ma2n {fixed sg13_hv_nmos l 0.45 wf 5.0 nf 2}
    ma2p {pmos_of ma2n ratio 2.0 l 0.4}
    ma3n {fixed sg13_hv_nmos l 0.45 wf 10.0 nf 3}
    ma3p {pmos_of ma3n ratio 2.0 l 0.4}

    # rstb: four inverters, the first three as wide as makes the path as
    # fast as rst's at the sizing corner
    mb1n {balance sg13_hv_nmos l 0.45 from 4.0 to 40.0 step 0.5 finger 10.0}
    mb1p {pmos_of mb1n ratio 2.0 l 0.4}
    mb2n {same mb1n}
    mb2p {same mb1p}
    mb3n {same mb1n}
    mb3p {same mb1p}
    mb4n {fixed sg13_hv_nmos l 0.45 wf 10.0 nf 6}
    mb4p {pmos_of mb4n ratio 2.0 l 0.4}

    # final stages: a source on each gate line, with the fingers that
    # give the edge, switched at its rail by a wide device, and a small
    # device for the closing edge
    mpr  {fixed sg13_hv_pmos l 0.4 wf 2.0 nf 2}
    mns  {source rst copy mnb l 0.45 finger 4.0}
    mnw  {fixed sg13_hv_nmos l 0.45 wf 10.0 nf 3}
    mnr  {fixed sg13_hv_nmos l 0.45 wf 2.0 nf 1}
    mps  {source rstb copy mpb l 0.45 finger 4.0}
    mpw  {fixed sg13_hv_pmos l 0.4 wf 10.0 nf 16}
}
