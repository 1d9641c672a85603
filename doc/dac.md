# Threshold DAC

The threshold DAC turns a sign and a 6-bit modulus into a differential threshold, thp - thn, for the comparator. It divides a floating reference of 320 mV (refp - refn, with refn 80 mV below vcm) by 64 in an R-2R ladder, so one LSB is 5 mV and the codes run from -315 mV to +315 mV. The ladder's output goes to thp and refn to thn for a positive sign, and a cross switch swaps the two for a negative one. At code +63 thp sits at refn + 315 mV, 235 mV above vcm. A seventh leg at the bottom of the ladder adds half an LSB. Only the trim uses it, to round its result (design review R9), and it is off for every other use.

The reference comes from outside the sub-path, and refp and refn must come from buffered sources of low output resistance. The DAC draws no DC current from its outputs, and the ladder's current flows from refp to refn only, but it changes with the code, because each bit puts its leg on refp or on refn. Any resistance in series with refp or refn therefore moves refp - refn with the code, and the levels at the carries into the upper legs move with it. The bench drives refp and refn from ideal sources, and every DNL figure below is with those sources. A reference taken from a resistive divider without a buffer fails the DNL row (dac_dnl).

## Ports

| port | direction | use |
| --- | --- | --- |
| vdd, vss | supply | 3.3 V nominal, drivers and wells |
| refp, refn | input | the floating reference, refn = vdd/2 - 80 mV and refp = refn + 320 mV |
| sign | input | logic level; high is a negative code |
| b5 to b0 | input | the modulus, logic levels, b5 the most significant bit |
| half | input | logic level; high adds the half-LSB leg |
| thp, thn | output | the threshold, thp - thn = +/-(32 b5 + 16 b4 + ... + b0 + half/2) x 5 mV |

## Ladder

The ladder has seven junctions, j0 at the bottom to j6 at the output. Every bar is the same rppd unit R, about 10 kOhm. Each junction has a leg of two bars in series (2R) down to its switch, and neighbouring junctions are joined by one bar (R). Below j0 a termination of two bars goes straight to refn. Looking down from any junction the ladder is 2R, so each leg weighs half the one above it. Leg 6 at the output weighs 32 LSB and leg 1 one LSB. Leg 0, the half-LSB leg, sits beside the termination. From j1 it looks like the plain termination when leg 0 is on refn, so it leaves the six bits' weights as they are. That makes 22 bars: 14 in the legs, 2 in the termination and 6 between junctions.

Each leg's switch is an inverter between refp and refn. Its PMOS passes refp and sits in an n-well of its own tied to refp, which takes the body effect off it, and its NMOS passes refn. A driver inverter on vdd and vss turns the logic-level bit into the switch's gate, so a high bit puts refp on its leg. The cross switch is four transmission gates. With sign low, j6 goes to thp and refn to thn, and with sign high the other way round. Two inverters make the inverse and a copy of sign for its gates. A 50 fF cap_cmim plate on each output holds the threshold against the comparator's kickback.

The circuit is in design/topology/dac.tcl, and the netlist writer draws cells/dac.spice from it with the sizes of design/sizes.tcl.

## Bit-to-leg table

Which bit drives which leg is given once, in design/dac_legs.tcl:

| bit | leg | weight |
| --- | --- | --- |
| b5 | leg6 | 32 LSB |
| b4 | leg5 | 16 LSB |
| b3 | leg4 | 8 LSB |
| b2 | leg3 | 4 LSB |
| b1 | leg2 | 2 LSB |
| b0 | leg1 | 1 LSB |
| half | leg0 | 0.5 LSB |

In the topology, legK is the logic input of leg K's driver. The topology names the table with its `table` key, and the reader of the topology (::nicktrim::netlist::topology) puts each bit in place of its leg's node. The netlist writer and the layout both read the topology through that reader, so they always agree on the table (design review R6). The reader fails when a key is no port, a leg is no inner node of the cell, two bits share a leg, or the file is missing, garbled or empty (tests/netlist_table.test).

The swapped_msb_weights fault (tests/faults/swapped_msb_weights.patch) swaps the table's first two entries, so b5 drives the 16 LSB leg and b4 the 32 LSB leg. Code 31 then gives 47 LSB and code 32 gives 16 LSB, and the output falls. The faulted netlist and layout still match each other.

## Sizing

`tclsh bin/nicktrim size` sizes the DAC after the OTA and the network reach their fixed point, and `tclsh bin/nicktrim size dac` sizes it alone into the sizes file. Both call ::nicktrim::dac::size (nicktrim/dac.tcl) with the targets, the sizes and a context that names the limits file, the configuration and a folder for the ngspice runs. The targets are the dac section of design/targets.tcl:

    ladder {unit 10e3 widths {0.5 1.0 1.5 2.0 2.5 3.0} aim 0.25 sigmas 4}
    switch {share 0.005 margin 1.25 nmos_l 0.45 pmos_l 0.40 finger 10.0}
    cross  {ron 500 nmos_l 0.45 pmos_l 0.40 ratio 2.0 finger 5.0}
    driver {nmos_w 2.0 pmos_w 4.0 l 0.45}
    output {capacitance 50e-15 time 37.5e-9 share 0.5 within 0.1}

The lines quoted below are from `tclsh bin/nicktrim size` on the committed targets.

**Bars.** For each width, the kit's rppd is fitted as a + b l at tt (doc/sizing.md, Passives), and the bar is made 10 kOhm long. A 2 um bar is 77.10 um long.

**Switches.** The bit switches carry the ladder's current, so their Ron adds to the 2R of their leg. Each must stay under 0.5 % of 2R at every corner of the configuration, and the sizing aims at 0.4 %. The tables do not reach a switch with 1 mV across it and its body 1.4 V or more from its source, so the widths come from ngspice. Ron goes as 1/W, so one run at every corner with 10 um devices sets each width from the worst corner, and a second run checks the sized switches. The limit is taken against the shortest bar of that corner:

    dac: bit switches NMOS 77.20 um (8 x 9.65 um) and PMOS 143.25 um (15 x 9.55 um), aimed at 0.40 % of 2R; cross switch NMOS 10.65 um (3 x 3.55 um) and PMOS 21.50 um (5 x 4.30 um), aimed at 500 Ohm

| corner | 2R (Ohm) | Ron to refn (Ohm) | Ron to refp (Ohm) | share of 2R | cross switch (Ohm) |
| --- | --- | --- | --- | --- | --- |
| tt | 19983 | 43.2 | 52.0 | 0.22 %, 0.26 % | 273 |
| slow | 22181 | 72.7 | 72.9 | 0.33 %, 0.33 % | 486 |
| fast | 17836 | 25.8 | 35.9 | 0.14 %, 0.20 % | 154 |
| slow_bcs | 18196 | 72.7 | 72.9 | 0.40 %, 0.40 % | 486 |
| fast_hot | 18196 | 53.7 | 53.9 | 0.30 %, 0.30 % | 319 |
| slow_cold | 21763 | 47.3 | 59.8 | 0.22 %, 0.27 % | 371 |

slow_bcs (ss devices with the low bcs sheet resistance at 85 C) sets both widths. A PMOS with its well on vdd would need about 1.7 times the width, which is why its well is tied to refp. The cross switch carries no DC current and only sets the output's settling, so it is sized to 500 Ohm.

**Mismatch.** The kit's rppd model varies each bar's sheet resistance, width and length on its own, with standard deviations smm_rsh = 1.5 % um, smm_w = 0.01 um^1.5 and smm_l = 0.01 um^1.5 (read from the rppd subcircuit of the kit's resistors_mod_mismatch.lib). A bar w by l um then varies by

    sigma_R / R = s sqrt((0.015)^2 / (w l) + (0.01 / (sqrt(l) w))^2 + (0.01 / (sqrt(w) l))^2)

where s is the body's share of the bar's resistance, since the heads do not vary. For the 2 um bar, s = 0.99 and sigma is 0.133 %.

**DNL.** A ladder model in Tcl solves the seven junctions for every code with the 22 bars and the two Ron of the corner. Each step's DNL is its rise times 64 less one LSB. Moving one bar at a time by a small amount gives each step's slope to that bar, and the step's sigma is the bar sigma times the root sum of squares of its slopes. The step to 32 is the worst: its sigma is about 28 times the bar sigma. Equal switches add a systematic shortfall at the same step, because each leg is 2R + Ron against bars of R between junctions. At slow_bcs that is -0.077 LSB. The sizing takes the narrowest width whose worst step, |DNL| + 4 sigma, holds 0.25 LSB at every corner, which leaves the limit of 0.5 LSB twice that far:

    dac: bars 1.50 um wide, 57.90 um long: unit sigma 0.183 %, DNL sigma 0.0515 LSB at the step to 32; worst |DNL| + 4 sigma 0.283 LSB at 32, slow_bcs (aim 0.25)
    dac: bars 2.00 um wide, 77.10 um long: unit sigma 0.133 %, DNL sigma 0.0375 LSB at the step to 32; worst |DNL| + 4 sigma 0.227 LSB at 32, slow_bcs (aim 0.25)
    dac: predicted DNL sigma 0.0375 LSB (the step to 32), with -0.077 LSB of DNL from the switches at worst

A step four sigma out comes in about one sample of 30,000.

**Settling.** The DAC has 37.5 ns between decisions of one path, and the sizing asks that thp come within 0.1 LSB of its end in half of that. The model gives the first moment of two steps at each corner, from a network of the bars (each with half its measured capacitance at either end), the switches, the cross switch, the plate and the cross switches' own capacitance. The step from code 0 to 63 needs ln(63 / 0.1) of its moment, and the sign's swap at 63, which moves thp and thn 63 LSB each, ln(126 / 0.1):

    dac: slow: thp settles to 0.1 LSB in 15.2 ns after code 0 to 63 and 12.0 ns after the sign's swap (at most 18.8 ns)

A transient of cells/dac.spice at slow, with every bit rising at 1 ns and the sign swapping at 40 ns, comes within 0.5 mV in 16.4 ns and 11.9 ns, so the first moment reads the code's step 7 % short (tests/dac_bench.test, dac-bench-6, holds the two within 15 %). With the 100 fF plate first tried, the code's step took 18.9 ns by the model at slow, and the plate was halved.

**Sizes.** 22 bars of 2.00 um by 77.10 um, bit-switch NMOS 8 fingers of 9.65 um at 0.45 um, PMOS 15 fingers of 9.55 um at 0.40 um, cross-switch NMOS 3 fingers of 3.55 um and PMOS 5 fingers of 4.30 um, drivers 2 um NMOS and 4 um PMOS at 0.45 um, and plates of 5.70 um square.

## Bench

benches/dac.sp drives the DAC's inputs from sources and runs an operating point for every signed code, -63 to -0 with sign high and +0 to +63 with sign low, and then the half-LSB leg at +0 and beside +63. A `.control` loop sets the sources with `alter`. The deck shunts every node to ground with 1 TOhm (`.options rshunt=1e12`), because at the fast corner every operating point otherwise needed ngspice's gmin stepping, which made a sample about three times slower. The shunt moves no level by more than 1 uV. Each operating point is a plot of its own, so the loop keeps its vectors in the const plot and drops each point's plot once read. It writes refp - refn and thp - thn at every point to dac.txt, and the post step `tclsh bin/nicktrim dac` prints:

| figure | meaning |
| --- | --- |
| dnl_lsb | the largest \|DNL\| over the steps between neighbouring signed codes, and the two zeros against each other |
| monotonic | 1 when no step falls |
| dnl_code | the signed code above the worst step (0 for the zeros), the lower one of equal steps |
| inl_lsb | the largest \|INL\| over the 128 codes |
| inl_n63 to inl_p63 | INL at -63, -32, -1, +1, +32 and +63 (design review A4) |
| half_lsb, half63_lsb | the half-LSB leg's own step at +0 and at +63 |
| lsb_mv | (refp - refn) / 64 |

The LSB is the bench's own reference over 64, 5 mV. DNL is each step over one LSB, less one. The two zero codes are one level. Each is a neighbour of both -1 and +1, so the steps -1 to -0, -1 to +0, -0 to +1 and +0 to +1 all count, and the difference between the zeros counts against an ideal step of none. Monotonicity is judged on the same steps, so a difference of some tens of pV between -0 and +0, which is what the solver leaves with no current in the ladder, is no fall. INL is each code's level over one LSB less its signed code, against the ideal line through zero, so a gain error shows in it. The bench's own cases are listed in doc/verification.md.

## Figures on the schematic

`signoff run signoff/subpath.toml -j 2 --only spec,faults` judged the rows on the schematic over 40 samples at tt, slow and fast. The worst DNL is 0.1534 LSB, at slow in sample 36, against the limit of 0.5 LSB, and every one of the 120 samples is monotonic. `tclsh doc/studies/dac_steps.tcl` reads that run's folders and gives each corner's figures:

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| dnl_lsb | 0.0178 to 0.1362 | 0.0358 to 0.1534 | 0.0110 to 0.1238 |
| monotonic | 1 | 1 | 1 |
| inl_lsb | 0.020 to 0.076 | 0.024 to 0.081 | 0.016 to 0.071 |
| INL at +1 (LSB) | -0.001 to 0.006 | 0.001 to 0.008 | -0.002 to 0.005 |
| INL at +32 (LSB) | -0.076 to -0.006 | -0.081 to -0.011 | -0.071 to -0.001 |
| INL at +63 (LSB) | -0.009 to -0.003 | -0.010 to -0.004 | -0.008 to -0.002 |
| half_lsb | 0.5001 to 0.5035 | 0.5012 to 0.5045 | 0.4995 to 0.5029 |
| half63_lsb | 0.5006 to 0.5040 | 0.5012 to 0.5046 | 0.5002 to 0.5036 |

The negative codes mirror the INL. The half-LSB leg's step stays within 0.005 LSB of half an LSB at both ends of the range. Both signs share the ladder, so every step comes twice, nearly equal, and dnl_code mostly names the negative one. In 118 of the 120 samples the worst step is the carry into the 32 LSB leg or a 16 LSB leg (dnl_code -31, -15, -47 or 32), and at fast once each the carries into the 8 and 4 LSB legs.

The step to +32 of the same samples against the model's lines of `tclsh bin/nicktrim size`:

| corner | mean, simulated | from the switches, model | sigma, simulated | sigma, model |
| --- | --- | --- | --- | --- |
| tt | -0.0508 | -0.0455 | 0.0325 | 0.0376 |
| slow | -0.0682 | -0.0630 | 0.0325 | 0.0376 |
| fast | -0.0383 | -0.0330 | 0.0325 | 0.0376 |

The simulated means carry a standard error of 0.005 LSB, and a sigma from 40 samples lies within about 19 % of the true one nine times in ten, so the model agrees with both. The three corners share signoff's seeds, which is why the simulated sigma is the same at each.

The swapped_msb_weights fault reads monotonic = 0 in all 120 samples, and signoff's fault check finds dac_monotonic/schematic failed.

The rows dac_dnl and dac_monotonic stay on the pending list until the DAC is laid out, because signoff judges them on the extracted layout and holds the schematic to them (dac_dnl/schematic, dac_monotonic/schematic) while the layout is missing.
