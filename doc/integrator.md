# Integrator

The integrator is the OTA (doc/ota.md) closed by an RC network. Each input drives a summing node, which is an input of the OTA, through Rin, and a feedback capacitor Cf runs from that summing node to the opposite output. A reset switch across each Cf empties it between windows. With inp driving sump (the OTA's inp) and Cf from sump to outn, a positive differential input gives a rising differential output:

    outp - outn = (inp - inn) k t / (Rin Cf)

where t is the time since the reset opened and k is the gain factor of the architecture (Signal path, Targets), a little below 1 because the loop gain in the signal band is only a few.

The cell is built from three children. integrator_network holds Rin, Cf and the switches, so that the loop can be probed, reset_driver makes the switch gates' rst and rstb from the logic-level reset, and integrator joins both to the OTA. The OTA's common-mode sense ports are tied to the outputs on the network's side.

## Ports

| port | direction | use |
| --- | --- | --- |
| vdd, vss | supply | 3.3 V nominal |
| ibias | input | 20 uA into the OTA's bias mirror |
| vcm | input | output common mode, vdd/2, and the input common mode |
| inp, inn | input | differential input |
| outp, outn | output | differential output, each 0.5 V either side of vcm at full scale. Each output drives the comparator's input, at most 50 fF, which is the load with which the loop rows are judged. The loop bench probes with the reset open, and the closed reset switch raises the differential loop's feedback factor, so a much heavier load fails the phase_margin row with the reset closed |
| reset | input | logic-level reset clock, 0 V or vdd; the reset switches are closed while it is high |

integrator_network has vdd, vss, inp, inn, sump, sumn, outp, outn, rst and rstb, and reset_driver has vdd, vss, ibias, reset, rst and rstb.

## Network

| entry | device | size | value at tt |
| --- | --- | --- | --- |
| rina, rinb | rppd | one bar, 1.5 um by 9.4 um | 1.66 kOhm (1.84 kOhm at slow, 1.49 kOhm at fast) |
| cfa, cfb | cap_cmim | six plates of 12.85 um square in parallel | 1.50 pF (1.65 pF at slow, 1.35 pF at fast) |
| swna, swnb | sg13_hv_nmos | 2 fingers of 4.55 um, L 0.45 um | |
| swpa, swpb | sg13_hv_pmos | 2 fingers of 9.05 um, L 0.4 um | |

tau_i = Rin Cf is 2.49 ns at tt. The plate count and the width of Rin come from the plate-count rule (doc/sizing.md, Plate count of Cf). With a summing node at vcm and the output 0.5 V away, the switch pair is 652 Ohm at slow with the output above vcm and 509 Ohm below it (384 and 319 Ohm at tt). nicktrim size sets the switch width at slow (see Reset switches below), and the reset bench checks what it leaves on Cf. The values come from tests/network.test, which simulates one bar, one plate and one switch pair of the sizes at each corner and prints them. It holds Rin Cf to 2.5 ns and Cf to 0.25 pF a plate, each within 2 % at tt.

## Loop bench

benches/loop.sp composes the OTA and integrator_network in the deck with the reset open and 50 fF on each output for the comparator. A Tian probe sits between the OTA's outputs (dp, dn) and their load (outp, outn): a series voltage source in each output and a current source into each load node. Four AC runs inject a differential voltage, a differential current, a common-mode voltage and a common-mode current. For each mode the two injections give

    Tv = -v(OTA side) / v(load side)       from the voltage injection
    Ti = -i(OTA side) / i(load side)       from the current injection
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

which is the loop's return ratio whatever the impedances on each side of the break. The common-mode loop passes the probe only because the OTA senses its output common mode at sensep and sensen, on the load side. With the sense strings tied to the outputs inside the OTA, the common-mode probe would have seen only the weak path through Cf and the input pair.

The deck writes T of both modes to loop.txt, and signoff's post step `tclsh bin/nicktrim margins` prints unity_mhz and phase_margin_deg of the differential loop and cm_unity_mhz and cm_phase_margin_deg of the common-mode loop. With the reset open there is no DC path through Cf, so |T| of the differential loop rises from zero, crosses 0 dB near a few kHz, and crosses again near the real unity. The margin is read at the highest crossing (design review R5), interpolated in log frequency and dB, with the phase unwrapped along the sweep.

## Loop figures

From `signoff sim signoff/subpath.toml loop --corner CORNER --schematic`, on the schematics of both cells, with the first stage re-sized for power-up and offset (doc/ota.md):

| corner | unity_mhz | phase_margin_deg | cm_unity_mhz | cm_phase_margin_deg |
| --- | --- | --- | --- | --- |
| tt | 304 | 75.2 | 70.6 | 63.9 |
| slow | 238 | 77.8 | 57.7 | 63.6 |
| fast | 409 | 72.1 | 88.6 | 64.1 |
| slow_bcs | 249 | 74.4 | 67.5 | 56.1 |
| fast_hot | 266 | 72.9 | 69.9 | 57.2 |
| slow_cold | 368 | 78.8 | 72.5 | 69.7 |

slow_bcs (ss devices with bcs passives, 3.0 V, 85 C) and fast_hot (ff devices with bcs passives, 3.0 V, 85 C) are crossings of the specification's ranges where the first OTA's common-mode margin fell to 41.8 and 42.7 degrees. slow_cold (ss devices with wcs passives, 3.0 V, -40 C) is the crossing where the first OTA's integrator rested in a second state (Start-up below). All three are corners of the project's configuration, so every row is judged there too. doc/ota.md says how the common-mode loop was mended and held through the re-sizing.

The same with both Miller plates halved in area (the halved_cc fault's patch applied to design/sizes.tcl and the cells rebuilt):

| corner | unity_mhz | phase_margin_deg | cm_unity_mhz | cm_phase_margin_deg |
| --- | --- | --- | --- | --- |
| tt | 451 | 46.4 | 113 | 52.5 |
| slow | 360 | 50.1 | 92.5 | 52.7 |
| fast | 589 | 41.9 | 140 | 52.0 |
| slow_bcs | 376 | 48.3 | 103 | 44.3 |
| fast_hot | 398 | 46.3 | 106 | 45.7 |
| slow_cold | 527 | 47.8 | 120 | 57.9 |

The halved plates leave 42 to 50 degrees, well under the 60 degrees of phase_margin and under the 55 degrees that design review R1 asks for. On the extracted integrator the halved_cc fault leaves 41.5 to 48.4 degrees, and signoff's fault check finds phase_margin failed at every corner. `signoff run` judges the loop rows on the extracted OTA and network (see Layout below).

## Reset switches

Each reset switch is a transmission gate across its Cf, closed while rst is high. It must empty Cf in the reset half that follows a window, including one in which the input was out of range and the outputs clipped, and it must leave little behind when it opens. The two pull in opposite directions: a wider switch discharges faster but carries more channel charge.

With the reset closed, Cf is shunted by Ron between the summing node and the output, Rin still feeds the summing node, and the OTA moves the output to hold the summing node. The plan's bound on the time constant (design review R2) adds the two parts:

    tau = Ron Cf + (1 + Ron/Rin) / (2 pi GBW)

For example at slow, with the switch at vcm (Ron = 512 Ohm), Cf = 1.648 pF, Rin = 1.84 kOhm and the OTA's unity at 238 MHz, as tests/reset_hand.test prints them:

    tau = 0.84 ns + 1.28 x 0.67 ns = 1.70 ns

After a window that clips, Cf holds up to 2.8 V. Leaving under 0.5 mV in the 23.5 ns of the reset half (25 ns - td) needs tau below 23.5 ns / ln(2.8 V / 0.5 mV) = 2.72 ns, so Ron may be as high as 1.02 kOhm at slow. `nicktrim size` works out the same limit with the OTA's predicted unity (1023 Ohm), aims the switch at half of it (511 Ohm) and draws 2 fingers of 4.55 um NMOS at L = 0.45 um with 2 fingers of 9.05 um PMOS at L = 0.4 um. That switch gives 512 Ohm at vcm. Through the driver after extraction it leaves 3.7e-8 V on Cf in the reset bench at slow (reset_residual in `signoff run signoff/subpath.toml`). The bound is pessimistic: the two parts are the two poles of the loop, and the slower one alone is 1.24 ns by hand and 1.14 ns in the bench on the schematic (tests/reset_hand.test).

nicktrim size aims only at the residual and does not weigh the step that the opening switch leaves, so the reset bench must be run again after every new sizing of the switch or of the OTA. With the first OTA and four plates a half, the step was 0.94 mV at fast against the 1.0 mV limit, and with the re-sized OTA 0.59 mV at fast_hot at most, both with ideal pulses on the schematic. We have not separated the causes of that change. The present network through the driver after extraction is in Layout below (Six plates and the reset driver).

## Reset driver

reset_driver turns the logic-level reset into rst for the NMOS switch gates and rstb for the PMOS ones, beside the network in the integrator. rst runs through three inverters and rstb through four, so that rst falls and rstb rises when reset falls and the switches open. The opening edge of each gate line is drawn by a current source on that line, mns sinking rst's charge and mps sourcing rstb's, and each source is switched at its rail end by a wide device (mnw, mpw). The closing edges come from small plain devices (mpr, mnr), since nothing is measured across them.

| entries | use | size |
| --- | --- | --- |
| mr | copy of the OTA's mb0 on ibias, 40 uA | 4 fingers of 4.55 um, L 2 um |
| mpb, mpc | PMOS diode of the sources' bias, and its copy into mnb | 2.8 um, L 1.8 um |
| mnb | NMOS diode of the sources' bias | 2.0 um, L 1.8 um |
| cdp, cdn | MOS capacitors on pbias and nbias, about 2 pF each | 11 fingers of 20 um, L 2 um |
| ma1 to ma3 | rst's inverters (NMOS, PMOS of twice as many fingers) | 4, 10 and 30 um NMOS |
| mb1 to mb4 | rstb's inverters, the first three set by the skew | 21.5, 21.5, 21.5 and 60 um NMOS |
| mns, mnw | rst's source and its rail switch | 8 fingers of 4 um at L 0.45 um; 30 um |
| mps, mpw | rstb's source and its rail switch | 10 fingers of 4 um at L 0.45 um; 160 um |
| mpr, mnr | closing devices | 4 um PMOS, 2 um NMOS |

The sources sit on the gate lines rather than under a series switch. We sized a current-starved inverter first, with the source at the rail and the switch on the line. At the opening its switch node took the line's charge at once, rst fell from 3.2 V to 1.1 V in about 25 ps, and the slope through the switches' thresholds was set by charge sharing, not by the current. Its 10 to 90 % edges looked well controlled, but the injection on the schematic at tt rose from 0.24 mV with an ideal 80 ps edge to 1.9 mV. With the source on the line, each gate is a ramp of I/C through the switches' thresholds, and in our study the time from the NMOS switch's threshold (vdd/2 + 0.8 V) to the 50 % point varied about 1.25 to 1 over the corners, like the edge itself, where the current-starved inverter's varied 1.8 to 1. The price is the bias: the edges kick pbias and nbias through the sources' gate capacitance, so the sources run at about 60 uA/um from long diodes, which keeps them small, and cdp and cdn take the rest of the kick. In a sizing without the layout's wiring, halving the capacitors slowed rstb's edge at tt from 80 to 87 ps and widened the skew's spread over the corners from 14 to 20 ps.

### Sizing

`nicktrim size reset_driver` sizes the driver from the reset_driver section of design/targets.tcl, after the network, whose switch gates are its load. Every edge is 10 to 90 % of the supply at the switch gates. Each step runs a short transient of the driver into the network's switch gates at one corner, with the network's other nodes at vcm, the OTA's mb0 on ibias and the logic-level reset falling in a 100 ps ramp:

1. The fingers of mns and mps bring each opening edge to 80 ps at tt.
2. The width of mb1 to mb3 brings the skew (rstb's 50 % crossing less rst's) to zero at tt, then the fingers are fitted again.
3. The skew moves with the corner, so the width is set once more to centre the skews of all six corners on zero.
4. Every corner of the configuration is judged: each edge within 64 to 96 ps (the bench's 80 to 120 ps ramps of design review R21), each edge's spread over the corners at most 1.3 to 1, and the skew within 12 ps. A miss stops the sizing.

The transient models the last layout, because the layout's wiring moved the skew by 50 ps at tt when we first extracted the driver. The devices run as extracted (pre_layout=0, which drops the kit's own estimate of overlap and fringe capacitance), with the wiring of each of the driver's nets to ground and the couplings of 0.5 fF or more between them, which `tclsh bin/nicktrim wiring build/signoff/subpath/netlists/integrator.spice` writes as target entries after `signoff run signoff/subpath.toml --only drc,lvs,pex`. The reset bench on that extraction still read the skew 4.6 ps below the transient at tt (-5.4 against -0.8 ps), and the targets carry that as an offset. A new layout renews the wiring and the offset, and one more sizing settles them: after the second round the wiring moved by less than 0.7 fF and the sizes did not change. `nicktrim predict` runs the same transient at every corner of the configuration and writes build/predict/reset_driver.csv.

From `make sizes`:

| corner | rst falls (ps) | rstb rises (ps) | skew (ps) | skew in the transient (ps) | delay from reset (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | 79.7 | 81.3 | -0.5 | +4.1 | 284 |
| slow | 86.1 | 88.7 | -5.4 | -0.8 | 360 |
| fast | 72.0 | 78.3 | +6.3 | +10.9 | 231 |
| slow_bcs | 86.1 | 88.7 | -5.4 | -0.8 | 360 |
| fast_hot | 77.6 | 75.3 | -6.0 | -1.4 | 294 |
| slow_cold | 73.8 | 83.4 | +6.6 | +11.2 | 307 |

rst's edge spreads 1.20 to 1 and rstb's 1.18 to 1 over the corners, against 1.75 to 1 for the reviewer's plain two-stage driver (design review B2). The driver's delay is counted from the middle of reset's ramp to the reference instant below. The skew's spread of 13 ps over the corners comes from the final stages, an NMOS source against a PMOS one, and from the paths' unequal inverters: in our study the final stages alone differed by 30 to 43 ps over the corners, the most at slow_cold.

tests/driver_hand.test holds rst's edge at tt in the reset bench on the schematic against a hand model within 10 %: the source's current from the tables at the gate voltage that mnb sets, less the kick that the edge gives nbias through mns's gate (61 mV, shared with cdn) and the drop across mnw (49 Ohm), discharging the switch gates (their table capacitance at each gate voltage) and the drains on rst from 90 % to 10 % of the supply. The bench reads 42.0 ps and the hand model 40.7 ps. The schematic has no wiring, so its edges are shorter than those after extraction.

### Reference instant and skew

The reference instant of the injection figure is the mean of the measured 50 % crossings of rst and rstb at the switch gates, in the row's text, the bench and `nicktrim reset` alike. With simultaneous ideal pulses it is the middle of the ramp, the instant used before the driver, so no figure moves (tests/reset_skew.test, 1.55 ns in both full-scale cycles). A reference taken from the logic-level input would run ahead of the gates by the driver's delay, and at fast_hot each ps of reference moves the figure by 2 I0 / Cf = 0.063 mV (I0 = 28.6 uA, Cf = 0.901 pF in that test).

A skew s moves the reference by s/2, while the end of conduction moves by s times the PMOS's share of the pair's conductance. The switch term therefore moves by

    (2 I0 / Cf) (wn - 1/2)

per second of skew, where wn is the NMOS's share of the pair's conductance with both switches on at vcm. The plan took half the reference rate, which assumes that the later switch alone ends the conduction. tests/reset_skew.test runs the reset bench at fast_hot with ideal pulses and rstb -20, 0 and +20 ps behind rst: the figure reads 0.752, 0.553 and 0.318 mV, 0.0108 mV/ps, against 0.0126 mV/ps by hand with wn = 0.699. The NMOS carries about 70 % of the conductance, so the figure follows rst more than rstb, and a late rstb lowers the figure wherever the summing nodes' term is the larger.

The largest rate over the corners was at fast, where wn = 0.769 and 2 I0 / Cf = 0.0645 mV/ps with four plates a half (Rin 2.24 kOhm, Cf 0.90 pF), which gives 0.0174 mV/ps. 2 I0 / Cf is the full-scale input over tau_i, so six plates keep it: 0.13 V / (1.49 kOhm x 1.35 pF) = 0.0646 mV/ps at fast. Their switch keeps the NMOS to PMOS width ratio of about 1 to 2, and wn was not recomputed for it. We give the skew 0.2 mV of the row, so its bound is 0.2 / 0.0174 = 11.5 ps, and we hold 12 ps. nicktrim size holds the driver to it at every corner, and the project's row reset_skew (-12 to +12 ps) holds the extracted integrator to it in `signoff run`.

## Reset bench

benches/reset.sp runs the integrator cell through six 50 ns cycles. The logic-level reset, a pulse from vdd to 0 V with 100 ps ramps, falls td = 1.5 ns after each cycle starts and rises one 25 ns window later, and the driver opens and closes the switches after its own delay:

| cycle | input |
| --- | --- |
| 0 | none, the reference |
| 1, 2 | +0.4 V and -0.4 V during the window, which clips the outputs |
| 3 | none |
| 4, 5 | +0.13 V and -0.13 V, full scale, from 8 ns before the window to its end |

The deck writes the differential voltage on Cf, (sump - outn) - (sumn - outp), the differential input current and the switch gates rst and rstb, and echoes td, the window and the supply. signoff's post step `tclsh bin/nicktrim reset` prints:

| figure | meaning |
| --- | --- |
| residual_mv | the voltage on Cf at the end of the reset half (at the start of the next cycle) after each over-range window, against the same after the reference window, the larger of the two |
| injection_mv | the step that the opening switches leave on Cf with a full-scale current flowing, the larger of the two signs: the change of the voltage on Cf from 0.25 ns before the reference instant to 2.95 ns after it, less the input charge that arrives after the reference instant divided by Cf |
| rst_fall_ps, rstb_rise_ps | each gate's opening edge, 10 to 90 % of the supply, the longer of the two full-scale cycles |
| skew_ps | rstb's 50 % crossing less rst's at the opening, the one of the two cycles furthest from zero |
| reference_ns_4, reference_ns_5 | the reference instant of each full-scale cycle, the mean of the 50 % crossings of rst and rstb, from the start of the cycle |
| cf_pf_4, cf_pf_5 | Cf, from the input charge between 4.95 ns and 19.95 ns after the reference instant |

With simultaneous ideal pulses of 100 ps ramp the windows are those that the bench used before the driver, counted from the start of the ramp. With no input the step is the same on both sides of the symmetric schematic, so only the step with current flowing shows on the differential output. It holds both the charge that the channels release and the part of the edge during which the switches already conduct less than they would at the reference instant.

The gates' crossings are read to a picosecond, and the 20 ps steps that `tran 20p` allows left 3 ps of error in them and about 0.3 mV in the injection, so the deck sets trtol = 0.5, which puts its time points a few ps apart along the edges at a cost of 10 to 20 % in run time. With ideal pulses on the schematic this moved the figure at fast_hot from 0.59 mV (the table below) to 0.553 mV (tests/reset_skew.test). The extracted integrator's operating point needs ngspice's transient fallback, whose default steps failed at fast after the driver joined the cell, so both the reset and the start-up bench set it to 1 ns steps over 200 ns.

Before the driver, with four plates a half and ideal pulses of 100 ps ramp on rst and rstb, `signoff sim signoff/subpath.toml reset --corner CORNER --schematic` gave:

| corner | residual_mv | injection_mv | Cf (pF) |
| --- | --- | --- | --- |
| tt | 1e-9 | 0.24 | 1.00 |
| slow | 3e-6 | 0.33 | 1.10 |
| fast | 7e-10 | 0.14 | 0.90 |
| slow_bcs | 3e-6 | 0.44 | 0.90 |
| fast_hot | 2e-9 | 0.59 | 0.90 |
| slow_cold | 6e-10 | 0.04 | 1.10 |

These are from `signoff sim signoff/subpath.toml reset --corner CORNER --schematic`. The two rows reset_residual (at most 0.5 mV) and reset_injection (at most 1.0 mV), and reset_skew (-12 to +12 ps, Reset driver above), are the project's own. The figures through the driver after extraction are in Layout below.

## Output zero error and gain factor

With no input, the integrator's output at the decision instant is its output zero error (OZE), and the trim takes it out per path. An input offset vos of the OTA is already on the output when the reset opens, amplified by 1 + Ron/Rin because the closed switch and Rin make a non-inverting stage. The ramp then integrates it for 25 ns - td. The seed paper's relation (A BiCMOS Synchronous Pulse Discriminator for the LHCb Calorimeter System, Section IV.A) recomputed for our CMOS active-RC integrator is

    OZE = -vos (1 + Ron/Rin) - vos k (25 ns - td) / tau_i

where vos is the differential input that the OTA itself needs for zero output. The gain factor k = 1 / (1 + 1 / (2 pi GBW tau_i)) counts the finite loop gain during the ramp. Its GBW is the OTA's |A(f)| f in the integrating band, from 10 to 60 MHz, with the OTA loaded by its Cf in series with Rin. `nicktrim predict` takes it as the mean over eleven points spaced in log f. The loop unity would give a k 5 to 10 % low (design review R18 and A7).

At tt, `nicktrim predict` gives tau_i = 2.49 ns, k = 0.853 and a factor of 9.21. Of that, k (25 ns - td) / tau_i = 0.853 x 23.5 ns / 2.49 ns = 8.04, and 1 + Ron/Rin is the remaining 1.17, with Ron the switch pair at vcm predicted from the tables. So an input offset sigma of 1.61 mV from the kit's A_VT (doc/ota.md) gives an OZE sigma of 14.85 mV.

`nicktrim verify` checks both parts against ngspice on the integrator's schematic. At tt, slow and fast the window gain of a 100 mV differential input is read from just before the opening to the decision, and k is that gain over (25 ns - td) / tau_i, with tau_i from the prediction. At tt, 40 draws of the kit's mismatch (four runs of ten draws, seeds 1729 to 1732) run the same window with zero input. Each draw prints the delvto of every unit that the offset model holds (the pair's eight units, m3a, m3b, m4a and m4b), and nicktrim evaluates its model on those shifts. The model is the pair's mean shift difference with weight -1, and each load's with weight gm / gm1, times the factor above. The sigma of the 40 modelled values is compared with the sigma of the 40 simulated ones within 20 % (design review R3). The closed-form sigma, the 90 % interval of the simulated one from chi-square with 39 degrees of freedom, and the correlation of the two sets are printed beside them.

Each draw first takes its operating point with the reset closed and with a nodeset of vcm on the summing nodes and outputs. A draw whose outputs rest more than 50 mV from vcm there fails and runs no window (design review R19). None of the 40 draws did.

From `make verify-op` in CI on a clean clone of main at 09cfe38 (six plates a half):

| figure | corner | predicted | simulated | ratio |
| --- | --- | --- | --- | --- |
| k | tt | 0.853 | 0.850 | 1.004 |
| k | slow | 0.841 | 0.842 | 0.998 |
| k | fast | 0.863 | 0.857 | 1.007 |
| OZE sigma (mV) | tt | 13.13 | 13.55 | 0.969 |

The closed form gives 14.85 mV, and the 90 % interval of the simulated sigma is 11.46 to 16.70 mV. The modelled and simulated OZE of the 40 draws correlate at 0.873. The OZE study (doc/studies/oze.md) fits the simulated OZE of the same draws on the three groups' shift differences by least squares. It gives 8.40 for the pair and -2.82 and -1.03 for m3 and m4, where the model has 9.21, -3.12 and -1.29 (its weights of 0.339 and 0.140 times the factor). The fit leaves 6.6 mV, from draws that the A_VT model does not hold. The kit also draws each device's L and W by a fixed 3 nm and its current factor, and 3 nm of L is 0.5 % of the pair's 0.6 um. With mismatch on m1, m3 and m4 alone the fit leaves 7.5 mV, so that residual lies in the model's own devices rather than elsewhere in the OTA. The model reads 3 % low, inside the 20 % window.

One draw takes 0.78 s (a 10-draw run in 7.8 s on one core), and one window-gain run 0.76 s. The whole `make verify-op` takes 40 s wall and 76 CPU-s on this machine.

tests/oze.test holds the offset model, the factor, the band GBW, k, the statistics and the readers against hand values, and three short runs at tt on one seed. tests/oze_hand.test puts a known DC offset in series with the OTA's input and compares the OZE with the relation.

## Layout

The network, the reset driver and the integrator are drawn on the layout library (doc/layout.md) by layout/integrator_network.tcl, layout/reset_driver.tcl and layout/integrator.tcl.

The network is a mirrored cell about x = 0. Its b half (rinb, cfb, swnb and swpb, on sumn and outp) is on the left, the side where the OTA has outp, and its a half is the mirror image on the right. The top row holds the six plates of cfb as one block of three rows of two, the transmission gate swnb and swpb (NMOS outside, PMOS inside), its mirror swpa and swna, and the block of cfa. In a block the top plates are bridged on TopMetal1 and the bottom plates joined by one Metal5 sheet, so each summing node reaches its plates at one pad on the block's inner corner, and the output at one pad on the same plate. The bottom row holds rinb and rina, one bar each in its own ring, with the summing node at the inner head and the input at the outer head. The resistors sit right above the OTA's input pins and the switches 8 um higher. The summing nodes and outputs leave at the bottom edge towards the OTA. The clocks leave at the top, since the switches' gates face up, and a reset driver placed above the network can reach them there. The inputs leave by the sides, inn on the left and inp on the right, on Metal2 at the height of the resistors, so they share no channel with the clocks.

The halves' plates are no longer interleaved. Each half's block lies on its own side, and the two are mirror images with a common centroid in height. Interleaving across the axis would take each summing node to the other side, which is what the first network did (Rin crossed, the summing tracks 63 um side by side). Cf of the two halves now matches by symmetry instead of by a common centroid across the cell.

Both cells are guarded (doc/layout.md, Routing), so every quiet track has a supply track on each side, or borders a row. In the network's channels the summing nodes of both halves share one height, each on its own side of the axis, and a vss or vdd track lies between them and the outputs. The switches draw their summing-node bar below their output bar, so the summing node's stubs from the switches are 6 um long instead of 8 and 11 um.

The integrator reads the finished network and OTA read-only (`::layout::child`) and places the network above the OTA. They are joined in one channel, where each summing node drops from the network's bottom edge onto the OTA's input pin. The integrator's clocks are pinned on its top edge and its inputs carry on out of its sides from the network's. vdd and vss are strapped at both sides of the integrator, and its rails tie each child's supply pins at every 6 um. LVS compares each cell with its schematic (cells/integrator.spice holds the OTA and the network as instances), and no cell is a black box.

From `make` (bounds) and `signoff run signoff/subpath.toml` (the sum of every C element in each extracted netlist, build/signoff/subpath/netlists):

| cell | size | area | extracted capacitance |
| --- | --- | --- | --- |
| integrator_network | 88.0 by 48.5 um | 4270 um2 | 116 fF |
| ota (doc/ota.md, Layout) | 82.7 by 96.2 um | 7960 um2 | 541 fF |
| integrator | 96.8 by 158.1 um | 15307 um2 | 743 fF |

Before the network was redrawn, it was 95.0 by 65.2 um (6196 um2) and the integrator 103.8 by 178.0 um (18473 um2). The planned integrator is 110 by 90 um. It cannot be 90 um tall while the OTA alone is 96.2 um and the network stands above it.

### Extracted net pairs

From `make pairs` after `signoff run signoff/subpath.toml`, before the redraw (main at c41acc4) and after it. Capacitances are in fF, devices excluded.

| cell | pair | before, a and b | ratio | after, a and b | ratio |
| --- | --- | --- | --- | --- | --- |
| integrator_network | sump, sumn | 35.755, 35.264 | 1.39 % | 20.238, 20.238 | 0.00 % |
| integrator_network | inp, inn | 1.465, 2.638 | 80.07 % | 2.658, 2.658 | 0.00 % |
| integrator_network | outp, outn | 57.037, 57.031 | 0.01 % | 25.470, 25.469 | 0.00 % |
| integrator | sump, sumn | 62.491, 62.103 | 0.63 % | 46.729, 47.046 | 0.68 % |
| integrator | inp, inn | 3.327, 4.502 | 35.33 % | 3.199, 3.196 | 0.09 % |
| integrator | outp, outn | 117.508, 116.442 | 0.92 % | 86.577, 87.160 | 0.67 % |
| integrator | xota_x1a, xota_x1b | 49.505, 49.456 | 0.10 % | 49.505, 49.456 | 0.10 % |

Every pair is within the 5 % aim. Each clock's coupling to each net of a quiet pair, and the difference:

| cell | clock | to sump and sumn, before | after | to inp and inn, before | after |
| --- | --- | --- | --- | --- | --- |
| integrator_network | rst | 0.320, 0.319 | 0.224, 0.224 | 0, 0 | 0, 0 |
| integrator_network | rstb | 0.389, 0.389 | 0.285, 0.285 | 0.023, 0.040 | 0, 0 |
| integrator | rst | 0.320, 0.319 | 0.224, 0.224 | 0.077, 0.041 | 0, 0 |
| integrator | rstb | 0.389, 0.389 | 0.285, 0.285 | 0.088, 0.142 | 0, 0 |

Every imbalance is now below the 0.1 aF that the check prints, against the aim of 0.05 fF, and the clocks no longer couple to the inputs at all.

The summing nodes carry 20.2 fF in the network alone and 46.7 and 47.0 fF in the integrator, which misses the 35 fF aim by 12 fF. Most of it does not come from wiring. The OTA's own input carries 20.6 fF inside the OTA. Of the network's 20.2 fF, 10.1 fF is to outn and 8.3 fF to vss, and most of both is the four top plates themselves, because the extraction counts their TopMetal1 to both the bottom plate and the substrate: the block of cfb cut out of the network's flat GDS and extracted once by hand with signoff's Magic script gives 7.3 fF to the bottom plate and 4.7 fF to the substrate. The remaining 2.8 fF to outn and 3.6 fF to vss, 1.2 fF to vdd and 0.5 fF to the clocks are the switches' bars and the wiring. The join in the integrator adds about 6 fF, because each summing node's stub crosses the nine tracks of that channel: sump has 9.7 fF to vdd in the integrator against 5.6 fF in the OTA and 1.2 fF in the network, and 3.9 fF to vcm against the OTA's 2.3 fF. With the OTA's 20.6 fF and the plates' 12 fF, 35 fF would leave about 2 fF for all the wiring of a summing node, so the aim cannot be met with this OTA and four plates a half.

### Rows after extraction

From `signoff run signoff/subpath.toml` on the extracted cells (the same figures come from `signoff sim signoff/subpath.toml BENCH --corner CORNER`), with the schematic's figures (the tables above) in brackets:

| corner | loop_unity (MHz) | phase_margin (deg) | cmfb_phase_margin (deg) | reset_residual (mV) | reset_injection (mV) | startup |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 266 (304) | 69.8 (75.2) | 55.8 (63.9) | 2.1e-5 (1e-9) | 0.29 (0.24) | 1 (1) |
| slow | 209 (238) | 72.5 (77.8) | 55.7 (63.6) | 1.4e-5 (3e-6) | 0.37 (0.33) | 1 (1) |
| fast | 354 (409) | 66.8 (72.1) | 55.9 (64.1) | 2.3e-5 (7e-10) | 0.19 (0.14) | 1 (1) |
| slow_bcs | 214 (249) | 71.0 (74.4) | 47.4 (56.1) | 9.3e-5 (3e-6) | 0.51 (0.44) | 1 (1) |
| fast_hot | 230 (266) | 69.6 (72.9) | 48.7 (57.2) | 5.7e-5 (2e-9) | 0.60 (0.59) | 1 (1) |
| slow_cold | 323 (368) | 71.4 (78.8) | 62.1 (69.7) | 9.4e-6 (6e-10) | 0.006 (0.04) | 1 (1) |

Every row holds at every corner. loop_unity is 209.4 MHz at its worst (slow), phase_margin 66.8 degrees (fast), cmfb_phase_margin 47.4 degrees (slow_bcs), reset_residual 0.09 uV (slow_bcs), reset_injection 0.60 mV (fast_hot) and startup reads 1 everywhere. The halved_cc fault is still caught, with phase_margin at 41.2 to 48.6 degrees. Before the redraw loop_unity was 200.7 MHz at slow and reset_injection 1.22 mV at fast_hot.

Loop unity at slow after extraction is 209.4 MHz against 237.5 MHz on the schematic (`signoff sim signoff/subpath.toml loop --corner slow` and the same with `--schematic`), 11.8 % below it, which misses the aim of 10 %. The rest is the OTA's: the same deck run by hand with every extracted capacitor of the network deleted, so with the extracted OTA and a network without wiring, gives 212.8 MHz, still 10.4 % below the schematic.

### Reset injection after extraction

The bench's injection figure is the change of the voltage on Cf across the opening less the input charge that arrives after the switches' mid-edge. When the switches open with a full-scale current flowing, the summing nodes move from the virtual ground that the closed reset holds to the error that the OTA needs to ramp the output. Every capacitance from a summing node to a node that does not follow it then takes some of the input charge, and Cf misses it. With the schematic's network at fast_hot, 50 fF more on each summing node raised the figure from 0.59 mV to 1.59 mV, and at fast 30 fF raised it from 0.14 mV to 0.63 mV. Clock coupling that differs between the halves adds an offset-like step on top.

The first extracted integrator read 8.0 mV at fast. The clocks' tracks and stubs ran beside the inputs, and the bench's current meter counted that coupling as input charge. The layout went through these steps, each measured at fast_hot unless said:

| step, each kept unless said | reset_injection |
| --- | --- |
| first drawing, clocks routed like any net | 8.0 mV at fast |
| clocks sent up to their pins, 2 um between clock and summing-node stubs | 2.1 mV at fast |
| pin tracks only as long as needed, plates in AABB/BBAA rows | 1.46 mV at fast |
| dummy plates tied to the outputs | 1.08 mV at fast, 1.66 mV |
| the OTA's input row at its bottom edge, next to its pins | 1.92 mV |
| summing-node tracks 1.6 um apart | 1.92 mV |
| network above the OTA, its clocks and inputs pinned at the top, the OTA's input row at its top edge | 1.80 mV |
| both supplies on an edge that carries clocks | 1.18 mV |
| lower plates facing the bottom edge | 1.20 mV |
| the OTA mirrored and strapped (doc/ota.md, Layout) | 1.22 mV |
| the network redrawn beside the OTA, summing nodes at 46.7 fF | 0.60 mV |
| the reset driver in the integrator, four plates a half | 1.58 mV |
| six plates a half from the plate-count rule, Miller plate 10.25 um | 0.77 mV |

The clock coupling to the two summing nodes is now equal to within 1 aF (the table above), and what is left is the summing nodes' 62 fF of wiring. A smaller input pair does not help enough: on the schematic with 50 fF added, a pair of 0.7 times the width gave 1.19 mV and one of half the width 0.92 mV, at the cost of the offset of design review R16. The injection study (doc/studies/injection.md) shows that the figure is the sum of this term and an opposite one from the switches, and that more plates with Rin widened to keep tau_i shrink the first and keep the second. Meeting the row needs either the summing-node wiring well under 30 fF or a design that sets the two terms against each other at every corner. Neither is made here.

The row now holds at every corner, with 0.40 mV to spare at fast_hot, and has left the pending list. The summing nodes carry 15.8 fF less than before, and the clocks' imbalance to the summing nodes and inputs is below 0.1 aF. The reset driver and the rule that sets the plate count are still to come, and each changes what the summing nodes carry, so the reset bench must be run again after either.

### Six plates and the reset driver

With the driver in the integrator and four plates a half, the opening edges came out at 60 to 77 ps (10 to 90 % at the gates) on the redrawn network, faster than the 80 ps that the driver was sized for on the older layout's wiring, and reset_injection read 1.58 mV at fast_hot, 1.50 mV at slow_bcs and 1.05 mV at slow. Shorter edges shrink the switch term, so the summing-node term wins. The plate-count rule (doc/sizing.md, Plate count of Cf), given those measured edges and skews in design/targets.tcl, takes six plates a half with Rin 1.5 um wide. Eight plates read 0.42 mV at worst, but their 2 um Rin bars fail the salicide-block rules (Sal.d, Sal.e) in the network's layout, so the rule's range stops at six. With six plates the common-mode margin at slow_bcs fell to 44.8 degrees with the Miller plate at 9.25 um, so the Miller search now holds 55.5 degrees of predicted common-mode margin, which takes a 10.25 um plate.

From `signoff run signoff/subpath.toml` at the commit that takes six plates (the reset and loop benches after extraction):

| corner | rst falls (ps) | rstb rises (ps) | skew (ps) | reset_injection (mV) | rule's worst prediction over the band (mV) | loop_unity (MHz) | phase_margin (deg) | cmfb_phase_margin (deg) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 73.6 | 71.9 | -4.9 | 0.29 | 0.81 | 217 | 80.5 | 57.0 |
| slow | 79.9 | 79.1 | -10.2 | 0.44 | 0.88 | 168 | 82.9 | 56.5 |
| fast | 66.6 | 69.2 | +1.3 | 0.15 | 0.75 | 295 | 77.6 | 57.5 |
| slow_bcs | 79.8 | 79.2 | -10.2 | 0.62 | 1.23 | 170 | 82.0 | 48.9 |
| fast_hot | 72.3 | 66.8 | -9.3 | 0.77 | 1.43 | 185 | 80.7 | 50.2 |
| slow_cold | 67.9 | 74.2 | +1.3 | 0.14 | 0.50 | 268 | 82.0 | 63.1 |

Every row holds at every corner, startup reads 1 everywhere, and the halved_cc fault (10.25 um to 7.25 um a side) still fails phase_margin. The rule's prediction is its worst over 32 to 62 fF of summing-node wiring, and it reads 0.36 to 0.66 mV above the bench, partly because the band reaches 62 fF. The extracted summing nodes carry 53.3 and 55.0 fF of parasitic capacitance (`make pairs`). In the four-plate layout 10.1 fF of sump's 46.7 fF was to outn, which lies across Cf rather than to ground, and the rule counts all of it as grounded. The rule therefore errs on the safe side here, and a better split of the pair check's figure is left for later. The skew stays within the 12 ps bound, but rstb now rises faster than rst falls at fast_hot, and the driver's wiring targets still come from the layout before the network's redraw.


## Start-up

With its reset closed, the integrator has one normal operating point, with the outputs and summing nodes at vcm. The first OTA's integrator also had a second stable state at ss, 3.0 V and -40 C with wcs passives (design review R15). The outputs rested at 2.25 V, held up by the second-stage loads m6a and m6b through the reset switches and Rin into vcm, and the summing nodes followed them to 2.08 V. That left the input pair's tail at 2.94 V with m5 out of saturation, so the pair delivered 16.4 uA a side, less than the 20 uA that the fixed sinks m4a and m4b took. The first-stage outputs fell to 0.17 V, m7a and m7b stayed off, and the CMFB, which sees the outputs high, turned the other loads off as well. A plain operating point and a 1 us supply ramp both landed there.

The re-sized first stage removes that state. Its fixed sinks take 10 uA each, and `nicktrim size` keeps them at 0.8 or less of what the starved pair delivers at slow_cold, which is now 0.45 (doc/ota.md). With the sinks below the pair's current, the first-stage outputs rise until m7 conducts, the outputs come down, and the pair leaves its starved state.

### Start-up bench

benches/startup.sp holds the reset closed, the inputs at vcm, 20 uA into ibias and 50 fF on each output, and runs two copies of the integrator. The first starts from an operating point seeded in the second state (summing nodes at vdd - 0.9 V, outputs at vdd - 0.75 V, first-stage outputs at 0.2 V). The second is powered up from 0 V by a 1 us ramp of vdd, ibias, vcm and rst together and run to 2 us. The deck takes no nodeset at vcm, because that would pull the seeded nodes back to the normal state (design review A2), and it reads every seeded net after the operating point, because ngspice ignores a nodeset on a net that does not exist with only a warning. signoff's post step `tclsh bin/nicktrim startup` prints ok, which is 1 only when both outputs end within 50 mV of vcm in both runs, and the outputs and supply current of each run. The project's own row startup asks for ok = 1 at every corner.

From `signoff sim signoff/subpath.toml startup --corner CORNER`, which simulates the schematic of the whole integrator until it is laid out (outputs in V, supply in uA):

| corner | ok | op outputs | op supply | ramp outputs | ramp supply |
| --- | --- | --- | --- | --- | --- |
| tt | 1 | 1.644 | 624 | 1.644 | 624 |
| slow | 1 | 1.493 | 613 | 1.493 | 613 |
| fast | 1 | 1.792 | 635 | 1.792 | 635 |
| slow_bcs | 1 | 1.493 | 613 | 1.493 | 613 |
| fast_hot | 1 | 1.494 | 620 | 1.494 | 620 |
| slow_cold | 1 | 1.494 | 615 | 1.494 | 615 |

With the first OTA the same bench read 0 at slow_cold, with both runs at 2.249 V and 539 uA. tests/startup_bench.test keeps that OTA (tests/cases/startup/ota_unrepaired.spice) as a case that must read 0 at slow_cold, so the bench is shown to see the state, and the committed OTA must read 1 there.

doc/studies/startup.md runs the bench at all 40 combinations of process (tt, ss, ff, sf, fs), supply (3.0 and 3.6 V), temperature (-40 and 85 C) and passives (wcs, bcs). With the first OTA two of them stuck, slow_cold and fs at 3.0 V and -40 C with wcs passives. With the re-sized OTA every combination reads 1, on the schematic and on the extracted OTA.

### Other start-up cases

tests/startup.test also runs the integrator at slow, fast and slow_cold from an operating point started with the outputs and summing nodes at vdd, from supply ramps of 10 ns and 1 us with the reset closed, and from a 1 us ramp with the reset open, and every run ends in the normal state. Before the driver joined the integrator, the open-reset ramp at fast stopped with "timestep too small" at 411 ns with a 10 ns maximum step, and it was a listed miss. With the driver it runs to the end and ends at vcm (startup-open-fast). Run with 1 ns steps (startup-openfine-fast), it shows the outputs' common mode ringing down as the CMFB takes over near vdd = 1.5 V, and it ends at vcm. The reset loop broken at the OTA's inputs has one crossing at each of the three corners, and above vcm + 0.3 V its return stays 0.12 V or more below the input at slow_cold and 0.24 V at slow, against 60 mV at slow with the first OTA. During the 1 us ramp with the reset closed the outputs are released when the supply reaches 2.28 V at slow and 2.74 V at slow_cold, where the first OTA needed 2.89 V at slow and stuck at slow_cold.

The OTA alone, wired as a unity-gain follower, still has a second DC state with both outputs at vdd and the input pair cut off (122 uA at tt). That wiring is not used in the sub-path. An operating point from a nodeset at vcm on the outputs alone now finds that state (the listed miss startup-follower-2), and a step power-up reaches the normal one (startup-follower-3).
