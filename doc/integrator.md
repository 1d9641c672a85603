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
| rina, rinb | rppd | one bar, 1 um by 9.45 um | 2.50 kOhm (2.77 kOhm at slow, 2.24 kOhm at fast) |
| cfa, cfb | cap_cmim | four plates of 12.85 um square in parallel | 1.0 pF (1.1 pF at slow, 0.90 pF at fast) |
| swna, swnb | sg13_hv_nmos | 2 fingers of 2.70 um, L 0.45 um | |
| swpa, swpb | sg13_hv_pmos | 2 fingers of 5.45 um, L 0.4 um | |

With a summing node at vcm and the output 0.5 V away, the switch pair is 1.05 kOhm at slow with the output above vcm and 850 Ohm below it (620 and 530 Ohm at tt). nicktrim size sets the switch width at slow (see Reset switches below), and the reset bench checks what it leaves on Cf. The values come from tests/network.test, which simulates one bar, one plate and one switch pair of the sizes at each corner and holds Rin and Cf to 2 % at tt.

## Loop bench

benches/loop.sp composes the OTA and integrator_network in the deck with the reset open and 50 fF on each output for the comparator. A Tian probe sits between the OTA's outputs (dp, dn) and their load (outp, outn): a series voltage source in each output and a current source into each load node. Four AC runs inject a differential voltage, a differential current, a common-mode voltage and a common-mode current. For each mode the two injections give

    Tv = -v(OTA side) / v(load side)       from the voltage injection
    Ti = -i(OTA side) / i(load side)       from the current injection
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

which is the loop's return ratio whatever the impedances on each side of the break. The common-mode loop passes the probe only because the OTA senses its output common mode at sensep and sensen, on the load side. With the sense strings tied to the outputs inside the OTA, the common-mode probe would have seen only the weak path through Cf and the input pair.

The deck writes T of both modes to loop.txt, and signoff's post step `tclsh bin/nicktrim margins` prints unity_mhz and phase_margin_deg of the differential loop and cm_unity_mhz and cm_phase_margin_deg of the common-mode loop. With the reset open there is no DC path through Cf, so |T| of the differential loop rises from zero, crosses 0 dB near a few kHz, and crosses again near the real unity. The margin is read at the highest crossing (design review R5), interpolated in log frequency and dB, with the phase unwrapped along the sweep.

## Loop figures

From `signoff sim signoff/subpath.toml loop --corner CORNER --schematic`, on the schematics of both cells:

| corner | unity_mhz | phase_margin_deg | cm_unity_mhz | cm_phase_margin_deg |
| --- | --- | --- | --- | --- |
| tt | 348 | 73.7 | 74.9 | 66.4 |
| slow | 270 | 76.1 | 59.7 | 65.0 |
| fast | 470 | 71.1 | 96.0 | 67.5 |
| slow_bcs | 285 | 73.5 | 69.8 | 58.6 |
| fast_hot | 307 | 71.9 | 72.8 | 60.5 |

slow_bcs (ss devices with bcs passives, 3.0 V, 85 C) and fast_hot (ff devices with bcs passives, 3.0 V, 85 C) are crossings of the specification's ranges where the first OTA's common-mode margin fell to 41.8 and 42.7 degrees. They are corners of the project's configuration, so every row is judged there too. doc/ota.md says how the common-mode loop was mended.

The same with both Miller plates halved in area (the halved_cc fault's patch applied to design/sizes.tcl and the cells rebuilt):

| corner | unity_mhz | phase_margin_deg | cm_unity_mhz | cm_phase_margin_deg |
| --- | --- | --- | --- | --- |
| tt | 510 | 47.3 | 118 | 58.9 |
| slow | 405 | 50.6 | 94.1 | 57.8 |
| fast | 670 | 43.4 | 151 | 59.6 |
| slow_bcs | 424 | 49.8 | 104 | 50.5 |
| fast_hot | 451 | 47.7 | 109 | 52.9 |

The halved plates leave 43 to 51 degrees, well under the 60 degrees of phase_margin and under the 55 degrees that design review R1 asks for. `signoff run` judges the loop rows on the extracted OTA with the network's schematic until the integrator is laid out, and there the margins are 1 to 5 degrees lower:

| corner | unity_mhz | phase_margin_deg | cm_unity_mhz | cm_phase_margin_deg |
| --- | --- | --- | --- | --- |
| tt | 323 | 71.8 | 71.0 | 62.4 |
| slow | 251 | 74.1 | 56.7 | 60.8 |
| fast | 436 | 69.4 | 90.8 | 63.5 |
| slow_bcs | 261 | 72.6 | 66.0 | 53.8 |
| fast_hot | 283 | 71.2 | 69.1 | 56.0 |

## Reset switches

Each reset switch is a transmission gate across its Cf, closed while rst is high. It must empty Cf in the reset half that follows a window, including one in which the input was out of range and the outputs clipped, and it must leave little behind when it opens. The two pull in opposite directions: a wider switch discharges faster but carries more channel charge.

With the reset closed, Cf is shunted by Ron between the summing node and the output, Rin still feeds the summing node, and the OTA moves the output to hold the summing node. The plan's bound on the time constant (design review R2) adds the two parts:

    tau = Ron Cf + (1 + Ron/Rin) / (2 pi GBW)

For example at slow, with the switch at vcm (Ron = 831 Ohm), Cf = 1.10 pF, Rin = 2.77 kOhm and the OTA's unity at 289 MHz:

    tau = 0.91 ns + 1.30 x 0.55 ns = 1.63 ns

After a window that clips, Cf holds up to 2.8 V. Leaving under 0.5 mV in the 23.5 ns of the reset half (25 ns - td) needs tau below 23.5 ns / ln(2.8 V / 0.5 mV) = 2.7 ns, so Ron may be as high as 1.7 kOhm at slow. `nicktrim size` works out the same limit with the OTA's predicted unity (1665 Ohm), aims the switch at half of it (833 Ohm) and draws 2 fingers of 2.70 um NMOS at L = 0.45 um with 2 fingers of 5.45 um PMOS at L = 0.4 um. That switch gives 831 Ohm at vcm and leaves 1e-9 V on Cf in the bench at slow. The bound is pessimistic: the two parts are the two poles of the loop, and the slower one alone is 1.21 ns by hand and 1.01 ns in the bench (tests/reset_hand.test).

At fast, where the overdrive is largest, the bench reads 0.94 mV of step against the 1.0 mV limit, so little margin is left. nicktrim size aims only at the residual and does not weigh the step, so the reset bench must be run again after every new sizing of the switch.

## Reset bench

benches/reset.sp runs the integrator cell through six 50 ns cycles, with the reset opening td = 1.5 ns after each cycle starts and closing one 25 ns window later:

| cycle | input |
| --- | --- |
| 0 | none, the reference |
| 1, 2 | +0.4 V and -0.4 V during the window, which clips the outputs |
| 3 | none |
| 4, 5 | +0.13 V and -0.13 V, full scale, from 8 ns before the window to its end |

The deck writes the differential voltage on Cf, (sump - outn) - (sumn - outp), and the differential input current, and signoff's post step `tclsh bin/nicktrim reset` prints:

- residual_mv, the voltage on Cf at the end of the reset half (23.5 ns after the switch closes) after each over-range window, against the same after the reference window, the larger of the two.
- injection_mv, the step that the opening switch leaves on Cf with a full-scale current flowing. It is the change of the voltage on Cf from 0.2 ns before the opening to 3 ns after it, less the input charge that arrives after the middle of the switch's edge divided by Cf, the larger of the two signs. Cf itself is measured later in the same window, from the input charge between 5 ns and 20 ns after the opening.

With no input the step is the same on both sides of the symmetric schematic, so only the step with current flowing shows on the differential output. It holds both the charge that the channels release and the part of the edge during which the switch already conducts less than it would at the middle.

| corner | residual_mv | injection_mv | Cf (pF) |
| --- | --- | --- | --- |
| tt | 8e-10 | 0.72 | 1.00 |
| slow | 1e-6 | 0.53 | 1.10 |
| fast | 1e-9 | 0.94 | 0.90 |
| slow_bcs | 2e-7 | 0.80 | 0.90 |
| fast_hot | 2e-9 | 0.67 | 0.90 |

These are from `signoff sim signoff/subpath.toml reset --corner CORNER --schematic`. The two rows, reset_residual (at most 0.5 mV) and reset_injection (at most 1.0 mV), are the project's own, and stay on the pending list until the integrator is laid out.

## Start-up

The OTA alone, wired as a unity-gain follower, has a second DC state with both outputs at vdd, the input pair cut off and 84.5 uA drawn at tt. tests/startup.test shows that the integrator with its reset closed does not reach it at slow or fast: not from an operating point started with the outputs and summing nodes at vdd, nor from supply ramps of 10 ns and 1 us from 0 V, and with the reset open at power-up the outputs do not stick at a rail either. Rin loads each output, so the PMOS loads cannot lift the summing nodes far enough to cut the pair off. The margin is thin at slow. There the loop broken at the OTA's inputs comes within 60 mV of a second crossing, and during the 1 us ramp the outputs are released only when the supply reaches 2.89 V, 0.11 V under the specification's lowest supply. A keeper from the pair's tail to the first-stage outputs would remove the second state, but the integrator cannot reach it at the specified supplies, so none is added.
