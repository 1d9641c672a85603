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
    # holds both loops' margins at the worst corner of the configuration.
    # The extracted integrator with six plates a half and its driver kept
    # 7.5 degrees less common-mode margin at slow_bcs than predicted, so
    # 55.5 predicted leaves about 48.
    rsa  {resistor 50e3 w 0.5 units 4}
    rsb  {same rsa}
    csa  {capacitor 97e-15 units 1}
    csb  {same csa}
    rza  {nulling m7a times 2.8 w 0.5}
    rzb  {same rza}
    cca  {miller 68 common 55.5 from 5.0 to 12.0 step 0.25}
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
    plates {plates auto from 4 to 6 aim 0.8e-3}

    # Parasitic capacitance on each summing node of the extracted
    # integrator, devices excluded, that the count is balanced over, and
    # the band either side. make pairs fails when a summing node leaves the
    # band, and the figure is then renewed from that run (design review C3).
    wiring {wiring 47e-15 band 15e-15 run {make pairs after signoff run with the network beside the OTA: integrator sump 46.73 fF, sumn 47.05 fF}}

    # Edges of rst and rstb at the switch gates (10 to 90 %) and rstb's 50 %
    # crossing after rst's, per corner: the reset bench's ideal pulses
    # until the reset driver gives its own
    edges {edges {
        tt        {66.6e-12 69.7e-12 -3.7e-12}
        slow      {72.6e-12 77.0e-12 -10.4e-12}
        fast      {60.0e-12 67.3e-12 3.1e-12}
        slow_bcs  {72.5e-12 77.0e-12 -10.4e-12}
        fast_hot  {65.3e-12 64.8e-12 -8.5e-12}
        slow_cold {62.0e-12 73.0e-12 1.6e-12}
    }}
}

# Reset driver. Every edge is 10 to 90 % at the switch gates, which carry
# the network's switches, and the logic-level reset arrives with a ramp
# of 100 ps. Each opening edge aims at 80 ps at tt and must lie within 64
# to 96 ps with a spread of at most 1.3 to 1 over the corners of the
# configuration, and the skew within the bound of doc/integrator.md
# (Reset driver). The reset bench on the last extraction read the skew
# 4.6 ps below the sizing's transient at tt (-5.4 against -0.8 ps, from
# `signoff sim signoff/subpath.toml reset --corner tt`), which the offset
# carries; a new layout renews it with the wiring.
reset_driver {
    gates {aims tt edge 80e-12 low 64e-12 high 96e-12 spread 1.3 skew 12e-12 ramp 100e-12 offset -4.6e-12}

    # Wiring of the driver's nets in the last layout, which the sizing's
    # transient adds to the schematic: from `tclsh bin/nicktrim wiring
    # build/signoff/subpath/netlists/integrator.spice` after `signoff run
    # signoff/subpath.toml --only drc,lvs,pex`. A new layout renews them.
    wire_a        {wire a c 19.64e-15}
    wire_a1       {wire a1 c 11.15e-15}
    wire_a2       {wire a2 c 13.32e-15}
    wire_b        {wire b c 29.86e-15}
    wire_b1       {wire b1 c 18.56e-15}
    wire_b2       {wire b2 c 12.76e-15}
    wire_b3       {wire b3 c 21.15e-15}
    wire_nbias    {wire nbias c 76.45e-15}
    wire_pbias    {wire pbias c 91.76e-15}
    wire_rst      {wire rst c 19.93e-15}
    wire_rstb     {wire rstb c 18.40e-15}
    wire_xn       {wire xn c 5.98e-15}
    wire_xp       {wire xp c 13.55e-15}
    couple_b_b3   {coupling b to b3 c 8.28e-15}
    couple_b_xp   {coupling b to xp c 6.32e-15}
    couple_b1_b2  {coupling b1 to b2 c 6.24e-15}
    couple_b2_b3  {coupling b2 to b3 c 6.12e-15}
    couple_rst_rstb {coupling rst to rstb c 5.04e-15}
    couple_a1_a2  {coupling a1 to a2 c 5.01e-15}
    couple_b_rstb {coupling b to rstb c 4.31e-15}
    couple_rst_xn {coupling rst to xn c 3.71e-15}
    couple_rstb_xp {coupling rstb to xp c 3.06e-15}
    couple_a_a2   {coupling a to a2 c 2.73e-15}
    couple_pbias_rstb {coupling pbias to rstb c 1.83e-15}
    couple_nbias_rst {coupling nbias to rst c 1.81e-15}
    couple_a_rst  {coupling a to rst c 1.80e-15}
    couple_nbias_pbias {coupling nbias to pbias c 1.62e-15}
    couple_nbias_xn {coupling nbias to xn c 1.44e-15}
    couple_pbias_xp {coupling pbias to xp c 1.44e-15}
    couple_a_xn   {coupling a to xn c 0.78e-15}
    couple_nbias_rstb {coupling nbias to rstb c 0.53e-15}

    # Bias: a copy of the OTA's reference for 40 uA, and a long diode of
    # each type whose gate voltage runs its final stage's source at about
    # 60 uA/um. At that density a source for the edge is small, so its
    # coupling to the bias is small, and the MOS capacitors take the rest
    # of it.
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
