# Integrator

The integrator is the OTA (doc/ota.md) closed by an RC network. Each input drives a summing node, which is an input of the OTA, through Rin, and a feedback capacitor Cf runs from that summing node to the opposite output. A reset switch across each Cf empties it between windows. With inp driving sump (the OTA's inp) and Cf from sump to outn, a positive differential input gives a rising differential output:

    outp - outn = (inp - inn) k t / (Rin Cf)

where t is the time since the reset opened and k is the gain factor of the architecture (Signal path, Targets), a little below 1 because the loop gain in the signal band is only a few.

The cell is split in two so that the loop can be probed. integrator_network holds Rin, Cf and the switches, and integrator joins it to the OTA. The OTA's common-mode sense ports are tied to the outputs on the network's side.

## Ports

| port | direction | use |
| --- | --- | --- |
| vdd, vss | supply | 3.3 V nominal |
| ibias | input | 20 uA into the OTA's bias mirror |
| vcm | input | output common mode, vdd/2, and the input common mode |
| inp, inn | input | differential input |
| outp, outn | output | differential output, each 0.5 V either side of vcm at full scale |
| rst, rstb | input | reset switches closed while rst is high and rstb low |

integrator_network has vdd, vss, inp, inn, sump, sumn, outp, outn, rst and rstb.

## Network

| entry | device | size | value at tt |
| --- | --- | --- | --- |
| rina, rinb | rppd | one bar, 1 um by 9.5 um | 2.51 kOhm (2.78 kOhm at slow, 2.25 kOhm at fast) |
| cfa, cfb | cap_cmim | four plates of 12.85 um square in parallel | 1.0 pF (1.1 pF at slow, 0.90 pF at fast) |
| swna, swnb | sg13_hv_nmos | 2 fingers of 3 um, L 0.45 um | |
| swpa, swpb | sg13_hv_pmos | 2 fingers of 6 um, L 0.4 um | |

With a summing node at vcm and the output 0.5 V away, the switch pair is 950 Ohm at slow with the output above vcm and 760 Ohm below it (560 and 480 Ohm at tt). Its final size, and the bench that proves the residual left on Cf, come with the reset issue. The values come from tests/network.test, which simulates one bar, one plate and one switch pair of the sizes at each corner and holds Rin and Cf to 2 % at tt.

## Loop bench

benches/loop.sp composes the OTA and integrator_network in the deck with the reset open and 50 fF on each output for the comparator. A Tian probe sits between the OTA's outputs (dp, dn) and their load (outp, outn): a series voltage source in each output and a current source into each load node. Four AC runs inject a differential voltage, a differential current, a common-mode voltage and a common-mode current. For each mode the two injections give

    Tv = -v(OTA side) / v(load side)       from the voltage injection
    Ti = -i(OTA side) / i(load side)       from the current injection
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

which is the loop's return ratio whatever the impedances on each side of the break. The common-mode loop passes the probe only because the OTA senses its output common mode at sensep and sensen, on the load side. With the sense strings tied to the outputs inside the OTA, the common-mode probe would have seen only the weak path through Cf and the input pair.

The deck writes T of both modes to loop.txt, and signoff's post step `tclsh bin/nicktrim margins` prints unity_mhz and phase_margin_deg of the differential loop and cm_unity_mhz and cm_phase_margin_deg of the common-mode loop. With the reset open there is no DC path through Cf, so |T| of the differential loop rises from zero, crosses 0 dB near a few kHz, and crosses again near the real unity. The margin is read at the highest crossing (design review R5), interpolated in log frequency and dB, with the phase unwrapped along the sweep.

## Figures

From `signoff sim signoff/subpath.toml loop --corner CORNER --schematic`, on the schematics of both cells:

| corner | unity_mhz | phase_margin_deg | cm_unity_mhz | cm_phase_margin_deg |
| --- | --- | --- | --- | --- |
| tt | 356 | 71.2 | 122 | 50.7 |
| slow | 277 | 73.7 | 97 | 51.5 |
| fast | 479 | 68.5 | 158 | 49.2 |

The same with both Miller plates halved in area (the halved_cc fault's patch applied to design/sizes.tcl and the cells rebuilt):

| corner | unity_mhz | phase_margin_deg | cm_unity_mhz | cm_phase_margin_deg |
| --- | --- | --- | --- | --- |
| tt | 518 | 44.9 | 190 | 31.5 |
| slow | 412 | 48.2 | 153 | 33.4 |
| fast | 680 | 40.9 | 243 | 28.5 |

The halved plates leave 41 to 48 degrees, well under the 60 degrees of phase_margin and under the 55 degrees that design review R1 asks for. `signoff run` judges the loop rows on the extracted OTA with the network's schematic until the integrator is laid out, and there the margins are about 2 degrees lower:

| corner | unity_mhz | phase_margin_deg | cm_unity_mhz | cm_phase_margin_deg |
| --- | --- | --- | --- | --- |
| tt | 331 | 69.8 | 116 | 47.3 |
| slow | 258 | 72.1 | 93 | 48.1 |
| fast | 446 | 67.3 | 151 | 46.0 |

The common-mode margin is the thinnest figure, 46 degrees at fast after extraction against the 45 degrees of cmfb_phase_margin. The reset issue mends the common-mode loop, which also falls short at two crossings of the corners.
