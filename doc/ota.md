# Integrator OTA

The OTA is a fully differential two-stage Miller amplifier. A PMOS pair (m1a, m1b) with split NMOS loads forms the first stage (m3a and m3b on the common-mode feedback node, m4a and m4b on ibias), and NMOS common-source devices (m7a, m7b) with PMOS current-source loads (m6a, m6b) form the second. Each output is compensated by a cap_cmim Cc (cca, ccb) with an rppd nulling resistor Rz (rza, rzb) in series, from the output back to the gate of its second-stage device. The output common mode is sensed by two rppd strings (rsa, rsb) and compared with vcm in a small PMOS pair (mc1, mc2), whose diode loads (mc3, mc4) set the gates of the first-stage loads. All currents are mirrored from the one 20 uA input current at ibias.

The sizes are in design/sizes.tcl, the circuit is in design/topology/ota.tcl, and the netlist writer builds cells/ota.spice from the two. nicktrim takes the sizing over in a later issue. This page gives the arithmetic behind the first sizes.

## Ports

| port | direction | use |
| --- | --- | --- |
| vdd, vss | supply | 3.3 V nominal, 3.0 V to 3.6 V over the corners |
| ibias | input | 20 uA sunk into the cell from a source at vdd |
| vcm | input | output common-mode reference, vdd/2 from outside |
| inp, inn | input | differential input, common mode near vcm |
| outp, outn | output | outp - outn = A (inp - inn) |
| sensep, sensen | input | common-mode sense, tied to outp and outn at their load |

The sense strings hang from sensep and sensen rather than from the outputs inside the cell. The integrator ties them to outp and outn on the network's side, so a probe placed between the OTA's outputs and their load breaks the common-mode loop as well as the differential one. The loop bench needs that to measure the common-mode margin (doc/integrator.md). The ota_ac bench ties them to the outputs directly.

## Bias

ibias flows into the diode mb0. mb1 copies it into the PMOS diode mb2, whose gate (pbias) feeds every PMOS current source. Every PMOS source uses 4 um fingers at L = 1 um like mb2, so the mirror ratios are finger counts.

| device | fingers of 4 um | current at tt | use |
| --- | --- | --- | --- |
| mb2 | 2 | 21.7 uA | reference diode |
| m5 | 8 | 86 uA | input pair tail |
| mc5 | 4 | 43 uA | CMFB pair tail |
| m6a, m6b | 20 each | 218 uA each | second-stage loads |

m4a and m4b copy mb0 (two 2 um fingers at L = 1 um each, like mb0) and sink 20 uA each. The supply current is 607 uA at tt, 589 uA at slow and 633 uA at fast (tests/startup.test prints them). The reference is 8 % above 20 uA because mb1 sits at 2.2 V drain voltage against 0.9 V on mb0. That is left as it is, since every current scales together.

## First stage

The pair is sized for gain and input headroom at 3.0 V. With 43 uA a side at L = 0.6 um, W = 40 um gives gm/ID of 8.8 at tt (7.9 at slow), below the target of 12 that the plan started from. A pair twice as wide would reach about 11 but would double its gate area and the input capacitance that the feedback factor sees, so we keep 40 um and buy the bandwidth with a small Cc instead. Each half is drawn as four units of two 5 um fingers in a common-centroid row.

    gm1 = 4 x 94.7 uS = 379 uS per side (four units, tt)
    gds1 + gds3 + gds4 = 1.5 uS + 1.65 uS + 1.64 uS = 4.8 uS
    A1 = 379 / 4.8 = 79, which is 38.0 dB

The first-stage loads are split in two. m3a and m3b (2 um, L = 1 um) carry 23.1 uA at tt with their gates on the CMFB node, and m4a and m4b (two 2 um fingers, L = 1 um) copy ibias at 20.0 uA. The split halves the gain of the common-mode loop (see Common-mode feedback below). Referred to the input through gm / gm1, the loads give 2.5 mV of offset sigma against 1.3 mV for the pair. A 40-run Monte Carlo at tt gives 2.6 mV for the loads alone, 1.3 mV for the pair alone and 2.3 mV with every device mismatched (doc/studies/offset.md), so the loads set most of the offset.

## Second stage

m7a and m7b are 20 um at L = 0.6 um and carry 218 uA each, which puts the second pole well above the loop unity (design review R1 asks for 150 uA a side or more). The load at DC is the two PMOS sources and the sense string.

    gm7 = 1.35 mS, gds7 = 22 uS, gds6 = 1.6 uS
    Rsense = 4 x 48 squares x 260 Ohm = 50 kOhm, so 20 uS
    A2 = 1.35 mS / (22 + 1.6 + 20) uS = 31, which is 29.8 dB

The sum is 67.8 dB at tt. tests/ota_hand.test takes the same terms from the operating point of the ota_ac bench and gives 67.7 dB, as does the bench. The second stage's NMOS and the sense string set most of the output conductance, so a longer m7 or a longer string is where more gain would come from.

Each output swings 0.5 V either side of vcm. At slow (3.0 V, 85 C) the outputs' common mode sits at 1.485 V, so at the bottom of the swing m7 keeps 0.985 V of drain voltage against 0.29 V of vdss, and at the top m6 keeps 1.015 V of source-drain voltage against 0.33 V (doc/studies/offset.md).

## Compensation

The loop is closed through Cf = 1 pF and Rin = 2.5 kOhm, so above 64 MHz each output drives about 2.5 kOhm. The second stage then gives a gain of only gm7 x 2.5 kOhm = 3.4, and the Miller unity drops by the factor a2 / (1 + a2).

    Cc = 8 um x 8 um x 1.5 fF/um2 + 32 um x 0.04 fF/um = 97 fF
    unity = gm1 / (2 pi Cc) x 3.4 / 4.4 = 479 MHz (hand), 401 MHz (ota_ac at tt)

The plate is the smallest that keeps about 70 degrees in the integrator's loop at every corner, with the halved plate well under 55 degrees (design review R1). The loop bench measures it with a Tian probe at the OTA outputs, Rin and Cf as in the integrator, reset open and the highest 0 dB crossing taken (design review R5). With the plate at 8 um and Rz at 8 squares (about 2.1 kOhm), `signoff sim signoff/subpath.toml loop --corner CORNER --schematic` gives:

| corner | loop unity MHz | phase margin deg | halved Cc: unity MHz | halved Cc: margin deg |
| --- | --- | --- | --- | --- |
| tt | 354 | 71.1 | 514 | 44.8 |
| slow | 276 | 73.6 | 409 | 48.2 |
| fast | 477 | 68.4 | 675 | 40.8 |
| slow_bcs | 292 | 71.1 | 429 | 47.5 |
| fast_hot | 314 | 69.5 | 455 | 45.4 |

The halved columns are the same run with the halved_cc fault's patch applied to design/sizes.tcl and the cells rebuilt. doc/integrator.md has the common-mode figures and those after extraction.

Rz is above 1/gm7 (740 Ohm at tt), so the Miller zero lies in the left half-plane and adds lead near the loop unity.

## Common-mode feedback

The outputs' common mode is taken from the middle of the two 50 kOhm sense strings (vcms). An 8 um cap_cmim plate across each string (csa, csb) passes the fast part of the output to vcms. The CMFB pair mc1 (vcms) and mc2 (vcm) shares 43 uA, and both of its loads are diodes. m3a and m3b mirror the diode mc3 on the vcms side at a ratio of 1. A higher output common mode lowers the current in mc1 and mc3, so m3a and m3b sink less, the first-stage outputs rise, and m7 pulls the outputs back down. Both CMFB loads being diodes keeps that node at low impedance, so the common-mode loop has one high-impedance node fewer than the differential one.

The first OTA had unsplit loads at a mirror ratio of 2 and a CMFB pair of 20 um at L = 1 um. Its common-mode margin was 49 to 51 degrees at tt, slow and fast, but 41.8 degrees at slow_bcs and 42.7 degrees at fast_hot (the loop bench on the schematic), below the 45 degrees of cmfb_phase_margin. Two things set it:

- The sense strings and the gate capacitance of the CMFB pair (about 70 fF) make a pole near 24 MHz at vcms, which csa and csb only partly cancel. With the fast passives (bcs) the strings and plates are smaller and the cancellation is worse. mc1 and mc2 are now 10 um at L = 0.5 um, which keeps W/L and the tail headroom but halves the gate capacitance.
- The common-mode loop crossed at 97 to 158 MHz, where the poles beyond the first add more lag. Splitting the loads lets only half of each first-stage load follow the CMFB node, which halves the common-mode gain and brings the crossing down to 61 to 98 MHz.

Each change alone gave about 50 degrees at the two crossings, and the two together give 58 to 67 degrees on the schematic and 53.7 degrees or more with the extracted OTA (doc/integrator.md). The differential loop moved by less than 0.2 degrees. At slow the tail mc5 keeps 0.44 V of drain voltage against 0.32 V of vdss (tests/headroom.test).

## Layout

layout/ota.tcl draws the cell in Magic from design/sizes.tcl and the netlist writer's topology, so a new sizing redraws it. Every device comes from the kit's generators. The cell is five rows, top to bottom:

| row | contents | ring |
| --- | --- | --- |
| out | m6a, m5, m6b | n-tap, in one n-well |
| input | mc1 and mc5, the pair, mb2 and mc2 | n-tap around each group, one n-well across the row |
| nmos | m7a, m3a, m4a, mb0, mc3, mc4, mb1, m4b, m3b, m7b | p-tap |
| res | rsa with rza, rsb with rzb, straight rppd bars joined on Metal1 | p-tap |
| caps | cca, csa, csb, ccb | none |

The input pair is one row of units in the order A B B A A B B A with a dummy at each end, so both halves share their centroid. The dummies have every terminal on vdd, and signoff drops them from the comparison. Each MOS has its sources joined on a Metal2 bar along the bottom of its diffusion and its drains on a bar along the top.

Between rows lie routing channels with one horizontal Metal3 track a net. Each terminal rises or drops to its track on a vertical Metal4 stub, and a net found in more than one channel is joined by Metal4 risers. The router tries positions in 50 nm steps outward from the middle of a terminal and keeps 0.3 um from metal of other nets. A stub of the same net must share a column exactly, because two Metal4 stubs of one net a little apart leave a notch or two vias closer than 0.22 um. The ports are labelled on their Metal3 tracks.

The ring diffusion is 0.36 um wide. With a 0.3 um ring, a group whose devices differ in width leaves a hole in ThickGateOx above the shorter device, and the strip between that hole and the ring's edge is 0.84 um, under the 0.86 um of TGO.f.

Magic writes rppd without EXTBlock, so layout/fixup.py adds it to the GDS over the resistor poly and its heads, grown by 0.18 um, with gaps under 0.31 um closed (Magic's own output rule). `make` writes build/gds/ota.gds. The cell is 72.7 um by 65.6 um (4768 um2), and Magic extracts 271 fF of wiring capacitance.

## Figures

Open-loop figures of benches/ota_ac.sp on the extracted layout, from `signoff sim signoff/subpath.toml ota_ac --corner CORNER` on build/gds/ota.gds:

| corner | dc_gain_db | unity_mhz | phase_deg |
| --- | --- | --- | --- |
| tt | 67.7 | 371 | 65.4 |
| slow | 67.2 | 277 | 66.8 |
| fast | 68.2 | 527 | 63.4 |
| slow_bcs | 66.3 | 310 | 60.6 |
| fast_hot | 65.7 | 336 | 60.4 |

The same bench on the schematic (`--schematic`):

| corner | dc_gain_db | unity_mhz | phase_deg |
| --- | --- | --- | --- |
| tt | 67.7 | 401 | 68.2 |
| slow | 67.2 | 297 | 69.6 |
| fast | 68.2 | 572 | 66.0 |
| slow_bcs | 66.3 | 338 | 62.8 |
| fast_hot | 65.7 | 366 | 62.4 |

The wiring lowers the unity by 7 to 8 % and the phase by 2 to 3 degrees. The phase here is that of the open loop with the integrator's load, not the integrator's loop margin. The lowest gain, 65.7 dB at fast_hot, is above our aim of 63 dB.
