# Sizing targets of the OTA and the integrator network, read by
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
    # holds both loops' margins at the worst corner of the configuration.
    # The extracted integrator keeps about 6 degrees less common-mode
    # margin at slow_bcs than predicted, so 52 predicted leaves 45.
    rsa  {resistor 50e3 w 0.5 units 4}
    rsb  {same rsa}
    csa  {capacitor 97e-15 units 1}
    csb  {same csa}
    rza  {nulling m7a times 2.8 w 0.5}
    rzb  {same rza}
    cca  {miller 68 common 52 from 5.0 to 12.0 step 0.25}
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

    # Plates of Cf a half, on the worst predicted reset injection over the
    # corners, the wiring band and the edges below (doc/sizing.md). auto
    # takes the count with the least worst figure from "from" to "to",
    # each with the plate of cfa, Rin widened to keep tau_i and its own
    # switch; pinned keeps cfa and rina as written and reports against them.
    plates {plates pinned from 4 to 8 aim 0.8e-3}

    # Parasitic capacitance on each summing node of the extracted
    # integrator, devices excluded, that the count is balanced over, and
    # the band either side. make pairs fails when a summing node leaves the
    # band, and the figure is then renewed from that run (design review C3).
    wiring {wiring 47e-15 band 15e-15 run {make pairs after signoff run with the network beside the OTA: integrator sump 46.73 fF, sumn 47.05 fF}}

    # Edges of rst and rstb at the switch gates (10 to 90 %) and rstb's 50 %
    # crossing after rst's, per corner: the reset bench's ideal pulses
    # until the reset driver gives its own
    edges {edges {
        tt        {80e-12 80e-12 0}
        slow      {80e-12 80e-12 0}
        fast      {80e-12 80e-12 0}
        slow_bcs  {80e-12 80e-12 0}
        fast_hot  {80e-12 80e-12 0}
        slow_cold {80e-12 80e-12 0}
    }}
}

# Threshold DAC (doc/dac.md). The unit bar is near unit Ohm at the
# narrowest of the widths whose predicted worst step, its own DNL plus
# sigmas times its mismatch sigma, holds aim LSB at every corner. Each
# bit switch's Ron stays under share of 2R at every corner and is aimed
# at share / margin. The cross switch carries no DC current, and the
# outputs must settle to within 0.1 LSB in a share of the 37.5 ns before
# the next decision. Capacitance in F, time in s.
dac {
    ladder {unit 10e3 widths {0.5 1.0 1.5 2.0 2.5 3.0} aim 0.25 sigmas 4}
    switch {share 0.005 margin 1.25 nmos_l 0.45 pmos_l 0.40 finger 10.0}
    cross  {ron 500 nmos_l 0.45 pmos_l 0.40 ratio 2.0 finger 5.0}
    driver {nmos_w 2.0 pmos_w 4.0 l 0.45}
    # a plate on each output holds the threshold against the comparator's kickback
    output {capacitance 50e-15 time 37.5e-9 share 0.5 within 0.1}
}
