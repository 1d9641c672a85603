# Sizing

nicktrim sizes the OTA and the integrator's network from design/targets.tcl, which we write by hand, and the gm/ID tables (doc/tables.md). `tclsh bin/nicktrim size` sizes both cells together until the sizes repeat, and `make sizes` runs it into build/design/sizes.tcl. `make` draws the netlists and layouts from those fresh sizes, so one `make` after a changed target gives the new block. `make update-sizes` and `make cells` copy the fresh sizes and netlists over design/sizes.tcl and cells/*.spice, which signoff's [[rebuilt]] holds equal to a fresh run. `tclsh bin/nicktrim size ota` and `tclsh bin/nicktrim size integrator` still size one cell against the other's sizes in a file. Every run prints an account of its steps, and the examples below are lines of that account from `tclsh bin/nicktrim size` on the targets of four plates a half, before the plate-count rule took six.

The threshold DAC is sized after the fixed point, from its own section of the targets (doc/dac.md).

`nicktrim predict` then gives the figures that the sizes should reach at each corner, and `nicktrim verify` (`make verify-op`) holds them against ngspice.

## Targets

Each entry of design/targets.tcl names a kind of step and its values:

| kind | what it sizes | from |
| --- | --- | --- |
| reference | a mirror's reference device | its current, gm/ID, L, the bias point of the lookup and a finger count |
| copy | a device of the same mirror family | its current, in whole fingers of the reference |
| sink | a first-stage sink of a mirror family | as a copy, then bounded by the power-up rule: its current at a named corner at most a share of what the starved pair delivers, first by fewer fingers, then by a narrower one |
| pair, single | a device of its own | its current, gm/ID, L and bias point; a pair in common-centroid units |
| same | the matched twin of an entry | that entry |
| resistor | an rppd string | its resistance, bar width and bar count |
| capacitor | a cap_cmim array | its capacitance and plate count, square plates |
| nulling | the Miller zero's resistor | a multiple of 1/gm of the second-stage device |
| miller | the Miller plates | the differential and common-mode loop margins to hold at the worst corner of the configuration, and the plate sides to try |
| switch, pmos_of | a reset transmission gate | the corner, the residual allowed after the reset half, a margin and the PMOS to NMOS width ratio |
| offset | no device: a check of the input offset | the limit on its sigma at the sizing corner, the pair and the load entries |
| plates | the plate count of Cf, with Rin and the switches | auto or pinned, the counts to try and the aim for the worst predicted reset injection |
| wiring | no device: the band of summing-node wiring that the plate count covers | its centre, the half-width of the band and the run that measured the centre |
| edges | no device: the reset edges that the plate count covers | rst's and rstb's edge (10 to 90 % at the gates) and rstb's skew after rst at every corner, one set or a list |

All lookups are at the sizing corner (tt), at the drain and body voltages that the entry gives. Widths and lengths snap to 0.05 um. A corner that a rule names, such as slow_cold for the sinks, is read from signoff/subpath.toml, which holds the project's crossing corners beside those of the specification. The margins are predicted at all six corners of that file, so `make tables` builds the tables of every one.

## Steps

**Mirror references.** The reference's width is its current over the tables' ID/W at its gm/ID, split into its fingers:

    mb0: gm/ID 6.3 at L 2.0 um gives 2.2 uA/um, so 20 uA needs 9.08 um, 2 fingers of 4.55 um
    mb2: gm/ID 4.6 at L 1.0 um gives 2.68 uA/um, so 20 uA needs 7.45 um, 2 fingers of 3.70 um

**Copies.** A copy takes its reference's finger and the nearest whole number of fingers for its current, so every mirror ratio is a finger count and matches in layout:

    m5: 8 fingers of mb2 for 80 uA
    m6a: 20 fingers of mb2 for 200 uA

**Devices of their own.** The input pair, the second stage and the CMFB pair are sized the same way from their own gm/ID. The pair is split into four units of two fingers a side for its common-centroid row:

    m1a: gm/ID 11.0 at L 0.6 um needs 65.05 um for 40 uA, 4 x 2 fingers of 8.15 um
    m7a: gm/ID 6.0 at L 0.6 um needs 18.38 um for 200 uA, 1 x 10 fingers of 1.85 um

The second stage runs at 200 uA a side, above the 150 uA of design review R1.

**Passives.** Bars and plates are sized from the kit's own models. One small ngspice run at the sizing corner measures two rppd bars and two cap_cmim plates, and gives a bar as a + b l and a plate as c2 s^2 + c1 s:

    rppd 0.50 um wide at tt: 140.1 Ohm + 507.81 Ohm/um; cap_cmim: 1.5 fF/um2 x s^2 + 0.16 fF/um x s

So a 12.5 kOhm bar of a sense string is (12500 - 140) / 508 = 24.35 um long. The nulling resistor is 2.8 times 1/gm7, which puts the Miller zero in the left half-plane:

    rza: 2.8 / gm of m7a (1.2 mS) is 2333 Ohm, one bar 4.30 um long

**Power-up.** A first-stage sink whose gate sits on ibias takes its current whatever the CMFB does. When a power-up leaves the outputs high and the input pair starved, such a sink can hold the first-stage outputs low and keep the integrator there (design review R15). The sink entry is first sized as a copy. One operating point of the integrator at the entry's corner, with the reset closed and both first-stage outputs held at 0.5 V, where m7 is off and the sink is saturated, then gives the pair's current and the sink's. Fingers are taken off until the sink takes at most its share of the pair's current:

    m4a: 1 finger sink 9.74 uA at slow_cold with the first-stage outputs held at 0.5 V, 0.45 of the pair's 21.7 uA (at most 0.8)

If one finger still takes too much, the finger is made narrower at the same length and gate, which scales its current down, and the integrator is run again. Up to three widths are tried, each scaled by the share over the measured ratio with 5 % to spare, down to 0.5 um. Only when none holds does the sizing stop, and its message names the share, the corner and the best figure reached. In tests/size.test a share of 0.44 takes a 4.25 um finger, and a share of 0.06 stops at 0.60 um with 0.10 of the pair.

The netlists of the run are written from the sizes as they stand, with the network from the sizes file, and the Miller plates, which do not matter at DC, at 5 um.

**Miller plates.** The plate is the smallest on a 0.25 um grid from 5 um to 12 um whose worst predicted differential margin holds 68 degrees, about the 70 degrees that design review R1 asks for, and whose worst common-mode margin holds 55.5 degrees. Both are taken over the six corners of the configuration, the crossings included. The extracted integrator with six plates a half and its reset driver kept 44.8 degrees of common-mode margin at slow_bcs with a 9.25 um plate, 7.5 degrees under the prediction, so 55.5 predicted leaves about 48 degrees after extraction (48.9 measured with the 10.25 um plate it takes, doc/integrator.md). The first target was 52, from the four-plate integrator, which lost 6 degrees. Both margins grow with the plate, so a bisection finds it. Each line gives the differential and the common-mode margin:

    cca: a 9.25 um plate gives tt 71.0/61.5, slow 74.9/62.2, fast 66.4/59.9, slow_bcs 71.0/54.5, fast_hot 68.9/55.3, slow_cold 73.7/66.2 degrees (differential/common-mode)
    cca: a 9.50 um plate gives tt 73.5/62.6, slow 77.2/63.2, fast 69.1/61.0, slow_bcs 73.3/55.6, fast_hot 71.3/56.4, slow_cold 76.4/67.3 degrees (differential/common-mode)

On the committed targets the differential margin at fast sets the plate. With six plates a half the common-mode margin at slow_bcs sets it (see below).

**Offset.** The offset entry checks the sized OTA against a limit on its input-referred offset sigma at the sizing corner (design review R16). Each matched group gives sqrt(2) times its sigma of VTH from the kit's A_VT (read from the kit's mismatch file), and a load is referred to the input through its gm over the pair's gm at the predicted operating point. The groups add in quadrature, and the sizing stops above the limit:

    vos: offset sigma at tt from A_VT: m1a 1.02 mV, m3a 1.16 mV, m4a 0.46 mV, together 1.61 mV (at most 2.00 mV)

The check does not choose a size. The pair's gm/ID and the loads' lengths in design/targets.tcl were chosen to meet it, together with the power-up rule and the common-mode margin (doc/ota.md).

**Reset switches.** The switch is sized at slow from the plan's time constant (design review R2), tau = Ron Cf + (1 + Ron/Rin)/(2 pi GBW). A clipped window leaves up to 2.8 V on Cf, and 0.5 mV may remain after the 23.5 ns of the reset half, so tau may be 23.5 ns / ln(2.8 V / 0.5 mV) = 2.7 ns. With Cf and Rin measured at slow and the OTA's predicted unity there, Ron may be 1624 Ohm. The switch aims at half of that, for margin on the residual. The sizing does not weigh the step that the opening leaves, which the reset bench measures (reset_injection, 0.59 mV of 1.0 mV at fast_hot on the schematic). The tables do not reach the switch's bias (both terminals at vcm, so its body sits 1.5 V or more from its source, and VDS near 0), so the width comes from ngspice: Ron goes as 1/W, and two runs of the transmission gate at slow from a 4 um NMOS settle it.

    swna: Ron may be 1624 Ohm at slow, aim at 812 Ohm; 5.5 um and 11.0 um give 817 Ohm

**Plate count of Cf.** The step that the opening switch leaves (reset_injection) is the sum of a switch term that does not depend on the plate count at a fixed tau_i and a summing-node term that falls with the square of Cf (doc/studies/injection.md). The plates entry tries every count from its "from" to its "to". Each count keeps the plate of cfa, cuts Rin by the same ratio and widens its bar to match, which keeps tau_i, and the switch step above draws its own switch. For each count the predicted figure is taken at every corner of the configuration, at both ends of the wiring band and at every set of edges that the edges entry gives there, and the largest is that corner's worst. auto takes the count whose worst figure over the corners is least, the smaller count on a tie. The least worst figure is chosen over the smallest count under the aim because the prediction is within about 0.13 mV of the bench and the reset driver's edges will spread, and both eat into the margin that the count leaves. pinned keeps cfa and rina as written and reports its figure against them, beside the count that auto would take. The account gives each count's worst figure at each corner, in mV:

    plates: wiring 20 to 50 fF on each summing node (35 fF +/- 15 fF, aim of the layout library, no repaired layout measured), edges from the targets, aim 0.80 mV
    plates: 4 plates (Rin 1.00 um wide, switch NMOS 5.5 um): worst predicted injection tt 0.93, slow 1.08, fast 0.83, slow_bcs 1.52, fast_hot 1.51, slow_cold 0.53 mV
    plates: 6 plates (Rin 1.50 um wide, switch NMOS 8.5 um): worst predicted injection tt 0.27, slow 0.26, fast 0.51, slow_bcs 0.34, fast_hot 0.34, slow_cold 0.40 mV
    plates: 4 plates a half pinned, worst 1.52 mV; the rule would take 6 plates, worst 0.51 mV

Where the chosen count's worst figure stays above the aim (0.8 mV), the account names the corners, and the reset driver's edge spread must be narrowed there. The wiring band is never narrowed to pass. The wiring centre is the summing-node figure that the pair check read on the layout, with the run that measured it. Until a repaired layout is measured it is the layout library's aim of 35 fF. The pair check takes the same band (`nicktrim pairs CELL NETLIST --band CENTRE HALF`, in fF), and an extracted figure outside it means that the centre is renewed from that run and the block re-sized (design review C3). The step costs about 4 s a pass: one ngspice sweep of the switches at each corner, which is kept for later passes, and the switch step for each count.

## Fixed point

The Miller search needs the network's Rin and Cf, and the switches need the OTA's unity. The sink rule runs the whole integrator with its reset closed, so it needs the switches too. `nicktrim size` therefore sizes the OTA against the network of the last pass, then the network against that OTA, and repeats until a pass gives back the sizes it started from. The first pass starts from the sizes file (design/sizes.tcl in `make`), and the result does not depend on it once the passes settle. The sizing fails if they have not settled after five passes (`--passes N`). The account names each pass and the entries it changed:

    size: pass 1 changed rina, rinb, cfa, cfb, swna, swpa, swnb, swpb
    size: pass 2 changed cca, ccb, swna, swpa, swnb, swpb
    size: the sizes repeat after pass 3 of at most 5, so they are a fixed point

On the committed targets, from the committed sizes, the first pass gives them back, in 38 s with the loading of the six corners' tables. Each changed-target case below took three passes in about 75 s (doc/budget.md).

## From a changed target to a new layout

After an edit of design/targets.tcl, one `make` sizes to the fixed point, writes build/cells/*.spice from build/design/sizes.tcl and draws every layout from the same file. A floorplan takes its unit counts from the sizes, so the network's two rows of Cf plates hold as many plates as the sizes give (`::layout::plate_rows`). A Magic script that stops with an error fails its make step through layout/run.tcl, and the step leaves no GDS or placement report of the cell in build/. `make update-sizes cells` then takes the new sizes and netlists into the tree, and signoff's rebuilt, DRC, LVS and extraction judge the new block. The make variable SIZES names the sizes file that the netlists and layouts read. It is build/design/sizes.tcl unless given, and the halved_cc fault builds with `SIZES=design/sizes.tcl`, because its patch halves the committed plate (design review C1).

tests/retarget.test does this for the two changed targets in tests/cases/retarget on copies of the tree, both at once: one `make`, `make update-sizes cells`, a second `nicktrim size` from the result, which must give it back on its first pass, and `signoff run signoff/subpath.toml --only rebuilt,drc,lvs,pex` on the copy. Since the plate-count rule chooses the count, both cases pin theirs (design review C5), so each is a real change from the six-plate design. Its run at the commit that restated them gave:

| case | change | passes | Miller plate | Cf | Rin bar | rebuilt, DRC, LVS, extraction |
| --- | --- | --- | --- | --- | --- | --- |
| four_plates | four plates of 1 pF a half pinned, Rin 2.5 kOhm 1 um wide | 3 | 9.50 um | 4 plates of 12.85 um a half | 9.45 um | pass |
| rin_2k | Rin 2.0 kOhm 1.5 um wide, six plates pinned | 3 | 9.75 um | 6 plates of 12.85 um a half | 11.35 um | pass |

Both cases ran in 236 s of wall time together. Before the rule, the first pair of cases (six plates of 1.5 pF with Rin 1.667 kOhm, and Rin 2.0 kOhm with four plates) each took three passes to a 9.25 um plate and were clean in the same checks. With six plates the common-mode target held the plate at 9.25 um (52.3 degrees predicted at slow_bcs), where the differential target alone would have taken 9.00 um (51.3 degrees).

## Reset driver

`nicktrim size reset_driver` runs after the network, because the network's switch gates are the driver's load. Its targets are its own (the reset_driver section): fixed devices, copies of another cell's entry (mr copies the OTA's mb0), PMOS twins of NMOS inverters with twice the fingers, two current sources whose fingers it fits to an 80 ps edge at tt, and one width (mb1 to mb3) that it sets for the skew, first to zero at tt and then to centre the skews of all six corners. Every figure comes from a short ngspice transient of the driver into the switch gates, with the devices as extracted and the wiring and skew offset of the last layout, and every corner is judged last. The procedure `::nicktrim::driver::size` takes the targets, the sizes and a context of the configuration and a run folder, and returns the sizes, so that a loop over every cell can call it. doc/integrator.md (Reset driver) gives the steps and the figures.

## Against the hand sizing

The first sizing was done by hand (doc/ota.md). The tool keeps its topology, lengths, finger counts and plate sizes, and differs in these points:

- The hand sizing set its PMOS sources with 4 um fingers for the 21.7 uA that the bias mirror really carries. The tool sizes every family for its nominal current (20 uA into ibias), so its fingers are a few percent narrower: 3.70 um for the PMOS sources, 4.65 um for the pair and 1.85 um for m7. The currents scale together and the gm/ID of each device stays at its target.
- The second stage runs at 200 uA a side nominal, against 218 uA.
- Rz is 2.8 times 1/gm7 (4.30 um long) against the hand's 8 squares (4.0 um).
- The reset switches are 5.4 um and 10.9 um against 6 um and 12 um, from the R2 rule with a margin of 2.
- The Miller search arrives at the same 8 um plate.

With these sizes ota_dc_gain, the loop rows and the reset rows held at every corner of the configuration on the schematic.

The first stage was then re-sized for power-up and offset in one step (design review R15, R16 and A6), with the sink and offset rules above. Against the first tool sizing:

- The pair's gm/ID target is 11 instead of 8.8, so it is 65 um wide a side instead of 37 um.
- The NMOS bias family (mb0, mb1, m4a, m4b) is 2 um long instead of 1 um, and the sinks m4a and m4b have one finger (10 uA) instead of two.
- mc3 and mc4 are references of their own at L = 1.5 um, four fingers for 40 uA, and m3a and m3b are three of those fingers (30 uA) instead of one 1 um finger.
- The CMFB tail mc5 has eight fingers instead of four, and mc1 and mc2 are three 3.95 um fingers at L = 0.45 um for a gm/ID of 6.2, instead of two 4.70 um fingers at L = 0.5 um.
- The Miller search arrives at a 9.5 um plate instead of 8 um.

doc/ota.md gives the reasons and doc/integrator.md the figures.

## Predictions and their check

`tclsh bin/nicktrim predict` writes build/predict/CORNER.csv for tt, slow and fast: the current, gm, gds and vdsat of every OTA device, the OTA's DC gain and unity in the ota_ac bench's load, the integrator's loop unity and margin and its common-mode margin, the reset time constant and the gain factor k. The operating point is settled by lookups (each mirror copy at its own drain voltage), and the AC figures come from small-signal half circuits of the OTA and the network, solved over frequency and read through an emulated Tian probe as the loop bench reads its own. Two constants of the model come from ngspice at tt, because the tables do not hold them: the gate-drain transcapacitance is taken as a third of Cgg, and fingers that share drains keep 0.4 (NMOS) and 0.58 (PMOS) of the table's drain capacitance. The gate capacitance runs from gate to source. In the common-mode loop the sources of the input pair and of the CMFB pair follow their gates, so a gate capacitance to ground there loads the summing and sense nodes too much. With it to the source, the re-sized OTA's common-mode margin is predicted 3.0 degrees low at fast (the worst row below).

`make verify-op` runs the ota_ac and loop benches at each corner on the netlists of the same sizes and prints one table of predicted against simulated figures. It fails when a gm, the DC gain (as a linear gain), the OTA's unity or the loop unity is more than 20 % off, or a phase margin more than 5 degrees. With the first stage re-sized, `make verify-op` gives 321 rows with none failed, and these worst rows of each kind (the first tool sizing's in brackets):

| figure | worst | where |
| --- | --- | --- |
| gm | 0.854 (0.859) | mc5 at slow |
| dc_gain_db (linear) | 1.085 (1.135) | slow |
| unity_mhz (OTA) | 1.018 (0.974) | tt (fast) |
| loop_unity_mhz | 1.049 (1.031) | tt |
| phase_margin_deg | -3.0 (-2.5) degrees | fast |
| cm_phase_margin_deg | -3.0 (-1.7) degrees | fast |

The gm of mc5 misses our aim of 10 %. Its drain-voltage grid of 0.4 V is coarse where mc5 sits near the edge of saturation at slow. The DC gain now comes within 10 %. The reset time constant and k are printed from the prediction only. The predicted reset time constant at slow is 1.25 ns, and the reset bench decays with 1.01 ns there (tests/reset_hand.test).

The pmos_reads_nmos_table fault makes every PMOS lookup read the NMOS table. `make verify-op` then fails on the gm of every PMOS device (1.72 for each unit of the pair at tt), and leaves the reset time constant out, because the NMOS table cannot predict the 0.4 um PMOS switch. Every PMOS length in the OTA must therefore lie inside the NMOS table as well, or the fault stops at the lookup instead of at the comparison, which is why mc1 and mc2 are 0.45 um long.
