# Reset injection and summing-node capacitance

The reset bench's injection figure is the change of the voltage on Cf across the switches' opening, less the input charge that arrives after their mid-edge, divided by Cf. With a full-scale current I0 flowing on each side, it is the sum of three terms, and `nicktrim size` predicts each of them (nicktrim/injection.tcl) without running the bench.

- The switch term S = 2 I0 dt_sw / Cf. The transmission gate stops conducting a time dt_sw before the reference instant (the mean of the 50 % crossings of rst and rstb), so Cf holds I0 dt_sw more than the bench's reference expects. The factor 2 is the two halves of the differential figure.
- The summing-node term T = -2 Csum k I0 / (Cf^2 w_b). Once the switch is open, the OTA needs an error of k I0 / (Cf w_b) on each summing node to ramp its output, and the summing node's capacitance Csum keeps that much charge away from Cf.
- The channel-charge split. With the current flowing, the channel sits I0 Ron / 2 below the summing node, so each half's channel holds Cch I0 Ron / 2 less charge than with no input. Half of that leaves into the summing node when the switch opens and lands on Cf, which gives -Cch I0 Ron / (2 Cf) on the differential figure.

For a positive input S is positive and the other two are negative. The bench prints the larger of the two signs, which for the symmetric schematic is the size of S + T + split.

## Where each quantity comes from

dt_sw comes from one ngspice run a corner. It sweeps the gate of each switch device over the supply with both sides at vcm and 1 mV across, which gives the conductance Gn and Gp along the gate. The gates then move along linear edges: rst falls on the NMOS and rstb rises on the PMOS, each an ideal ramp of 1.25 times its 10 to 90 % time, with rstb's 50 % crossing a skew after rst's. Cf dV/dt = I0 - G(t) V is integrated through the opening, and dt_sw is the charge that Cf then holds beyond an ideal switch opening at the reference instant, over I0. dt_sw does not depend on I0 and hardly on Cf (38.89 ps at 0.90 pF and 38.91 ps at 1.5 pF at fast_hot), so it is set by the edge and the thresholds. At fast_hot it is 31.1, 38.9 and 46.7 ps for edges of 64, 80 and 96 ps, which is 0.031 mV per ps of edge at four plates.

The same run measures at 1 MHz the open switch pair at the summing node, the closed and the open pair with both sides driven together, and Rin's bars at their summing end. The channel capacitance Cch is the closed pair less the open one (32.9 fF at fast_hot for the committed switch), and Ron is the swept conductance at full gate drive.

Csum is the input pair's gate capacitance from `nicktrim predict`'s operating point (cgg of m1a, all units), the open switch pair and Rin's end, plus the wiring on the summing node. At fast_hot it is 129.0 + 5.6 + 0.7 = 135.3 fF before any wiring. I0 is 0.065 V over Rin at the corner, from predict's passives (28.6 uA at fast_hot, where Rin is 2.28 kOhm).

w_b is 2 pi times the OTA's |A(f)| f from predict's half circuit, loaded as in the integrator, and k follows from it as in predict (k = 1 / (1 + 1 / (w_b tau_i))). The mean is taken from 1 to 10 MHz, not over predict's integrating band from 10 to 60 MHz. The error that the summing node keeps 3 ns after the opening is that of a settled ramp, which the OTA's low-frequency asymptote sets, while over the band the non-dominant poles already pull |A(f)| f down. The table compares, in MHz, the reset bench's output ramp over the change of the summing-node error across the opening (from 0.2 ns before to 3 ns after, cycle 4, the schematic cells) with the OTA's |A(f)| f in the ota_ac bench and in predict's half circuit, each averaged over 11 points spaced in log f:

| corner | reset bench | ngspice 1 to 10 MHz | ngspice 10 to 60 MHz | predict 1 to 10 MHz | predict 10 to 60 MHz |
| --- | --- | --- | --- | --- | --- |
| tt | 474 | 465 | 434 | 484 | 448 |
| slow | 377 | 369 | 339 | 375 | 343 |
| fast | 613 | 600 | 569 | 628 | 590 |
| slow_bcs | 452 | 442 | 404 | 452 | 411 |
| fast_hot | 476 | 464 | 427 | 486 | 445 |
| slow_cold | 478 | 470 | 445 | 478 | 448 |

These come from `tclsh doc/studies/injection_band.tcl` (about 60 s). The bench follows ngspice's low-frequency figure within 3 % at every corner. predict's band would make T 4 to 10 % too large, which is 0.1 to 0.3 mV with 60 fF added, while its low-frequency figure lies within 2.5 % of the bench.

The share of the channel charge is taken as one half. It is not fitted, and the check below shows no need to fit it.

## Check against the bench

The study runs the reset bench on the schematic cells at every corner of the configuration, with 0, 30 and 60 fF from each summing node to vss. It does so for the committed network (four plates a half) and for six plates a half with Rin 1.5 um wide (1.5 pF and 1.67 kOhm at tt), whose switch `nicktrim size integrator` draws for that network (2 fingers of 4.25 um NMOS and 8.55 um PMOS, against 2.75 and 5.50 um for four plates). The edges are the bench's, an 80 ps edge (its 100 ps ramp) with no skew. Every figure below comes from

    tclsh doc/studies/injection.tcl

run from the project root after `make`. It takes about 140 s of wall time on two cores and leaves its runs under build/studies/injection. S, T and split are the predicted terms for a positive input, in mV.

| corner | plates | added | bench (mV) | predicted (mV) | difference | S | T | split | dt_sw (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 0 fF | 0.241 | 0.172 | -0.069 | +2.048 | -2.025 | -0.195 | 39.3 |
| tt | 4 | 30 fF | 0.701 | 0.627 | -0.075 | +2.048 | -2.479 | -0.195 | 39.3 |
| tt | 4 | 60 fF | 1.161 | 1.081 | -0.080 | +2.048 | -2.934 | -0.195 | 39.3 |
| tt | 6 | 0 fF | 0.463 | 0.470 | +0.008 | +2.072 | -1.398 | -0.203 | 39.7 |
| tt | 6 | 30 fF | 0.154 | 0.164 | +0.010 | +2.072 | -1.705 | -0.203 | 39.7 |
| tt | 6 | 60 fF | 0.155 | 0.142 | -0.013 | +2.072 | -2.011 | -0.203 | 39.7 |
| slow | 4 | 0 fF | 0.326 | 0.349 | +0.022 | +1.767 | -1.856 | -0.260 | 41.3 |
| slow | 4 | 30 fF | 0.760 | 0.784 | +0.024 | +1.767 | -2.292 | -0.260 | 41.3 |
| slow | 4 | 60 fF | 1.194 | 1.220 | +0.026 | +1.767 | -2.727 | -0.260 | 41.3 |
| slow | 6 | 0 fF | 0.302 | 0.225 | -0.076 | +1.779 | -1.285 | -0.269 | 41.5 |
| slow | 6 | 30 fF | 0.010 | 0.069 | +0.058 | +1.779 | -1.579 | -0.269 | 41.5 |
| slow | 6 | 60 fF | 0.281 | 0.363 | +0.081 | +1.779 | -1.873 | -0.269 | 41.5 |
| fast | 4 | 0 fF | 0.135 | 0.026 | -0.109 | +2.390 | -2.267 | -0.149 | 37.0 |
| fast | 4 | 30 fF | 0.629 | 0.509 | -0.119 | +2.390 | -2.750 | -0.149 | 37.0 |
| fast | 4 | 60 fF | 1.122 | 0.992 | -0.130 | +2.390 | -3.233 | -0.149 | 37.0 |
| fast | 6 | 0 fF | 0.666 | 0.726 | +0.059 | +2.444 | -1.562 | -0.157 | 37.8 |
| fast | 6 | 30 fF | 0.334 | 0.400 | +0.066 | +2.444 | -1.887 | -0.157 | 37.8 |
| fast | 6 | 60 fF | 0.003 | 0.075 | +0.072 | +2.444 | -2.213 | -0.157 | 37.8 |
| slow_bcs | 4 | 0 fF | 0.440 | 0.466 | +0.026 | +2.621 | -2.702 | -0.386 | 41.3 |
| slow_bcs | 4 | 30 fF | 1.070 | 1.101 | +0.031 | +2.621 | -3.336 | -0.386 | 41.3 |
| slow_bcs | 4 | 60 fF | 1.697 | 1.735 | +0.038 | +2.621 | -3.971 | -0.386 | 41.3 |
| slow_bcs | 6 | 0 fF | 0.475 | 0.372 | -0.103 | +2.639 | -1.868 | -0.399 | 41.5 |
| slow_bcs | 6 | 30 fF | 0.050 | 0.055 | +0.006 | +2.639 | -2.295 | -0.399 | 41.5 |
| slow_bcs | 6 | 60 fF | 0.375 | 0.483 | +0.108 | +2.639 | -2.723 | -0.399 | 41.5 |
| fast_hot | 4 | 0 fF | 0.587 | 0.517 | -0.070 | +2.469 | -2.688 | -0.298 | 38.9 |
| fast_hot | 4 | 30 fF | 1.189 | 1.113 | -0.076 | +2.469 | -3.284 | -0.298 | 38.9 |
| fast_hot | 4 | 60 fF | 1.788 | 1.709 | -0.079 | +2.469 | -3.880 | -0.298 | 38.9 |
| fast_hot | 6 | 0 fF | 0.343 | 0.328 | -0.015 | +2.488 | -1.856 | -0.305 | 39.2 |
| fast_hot | 6 | 30 fF | 0.063 | 0.074 | +0.011 | +2.488 | -2.258 | -0.305 | 39.2 |
| fast_hot | 6 | 60 fF | 0.468 | 0.476 | +0.009 | +2.488 | -2.660 | -0.305 | 39.2 |
| slow_cold | 4 | 0 fF | 0.045 | 0.066 | +0.021 | +1.818 | -1.583 | -0.169 | 41.8 |
| slow_cold | 4 | 30 fF | 0.311 | 0.291 | -0.020 | +1.818 | -1.940 | -0.169 | 41.8 |
| slow_cold | 4 | 60 fF | 0.666 | 0.648 | -0.019 | +1.818 | -2.297 | -0.169 | 41.8 |
| slow_cold | 6 | 0 fF | 0.585 | 0.564 | -0.021 | +1.848 | -1.093 | -0.191 | 42.4 |
| slow_cold | 6 | 30 fF | 0.346 | 0.323 | -0.023 | +1.848 | -1.333 | -0.191 | 42.4 |
| slow_cold | 6 | 60 fF | 0.109 | 0.083 | -0.027 | +1.848 | -1.574 | -0.191 | 42.4 |

The prediction stays within 0.13 mV of the bench in all 36 cases. The largest differences are at fast with four plates, where the prediction is 0.11 to 0.13 mV low, and at slow_bcs with six plates (0.10 to 0.11 mV). We have not separated their causes. The model's slope per fF of added capacitance is 0.0199 mV at fast_hot with four plates, and the bench's 0.0200. At four plates the summing-node term outweighs the switch term at every corner, so added wiring raises the figure. At six plates T shrinks by the square of Cf while S stays, and the figure passes through zero between 0 and 60 fF at every corner except fast and slow_cold.

## Edges and wiring together

S does not depend on the plate count, so the edge moves the figure by the same 0.031 mV per ps at any count, while T moves with the wiring by 0.020 mV per fF at four plates and about 0.013 mV per fF at six. An edge range and a wiring range together therefore keep a spread of figures that no plate count removes. The plate-count rule in `nicktrim size` (doc/sizing.md) weighs both over the corners, and where its worst figure stays above 0.8 mV the reset driver's edge spread must be narrowed, not the wiring band.
