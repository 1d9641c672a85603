Design review findings
======================

These are the findings of the review of the sub-path plan (the plan's design review, findings R1 to R14) as the project tracks them. Each row names the test or run that covers the finding. A test marked planned does not exist yet and is built with the part it guards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A flat feedback factor hides the lead of beta(s) in the integrator. With Cc = 0.4 pF the loop is too slow at the slow corner and so well damped that the halved-Cc fault still passes.
     - high
     - Cc is the smallest plate whose predicted margin holds 68 degrees at the worst corner, now 9.5 um (137 fF), with Rz at 2.8 times 1/gm7 (doc/sizing.md). The loop bench's margins with and without the halved plates are in doc/integrator.md. The second stage runs at 209 uA a side.
     - loop bench (loop_unity, phase_margin) at every corner, the halved_cc fault (fails phase_margin), and tests/loop_check.test (the probe's loop gain against the OTA's open-loop gain times beta). `make verify-op` (nicktrim's predicted loop unity and margin against the loop bench at tt, slow and fast).
   * - R2
     - A reset switch sized at tt with no margin leaves 6 to 32 mV on Cf at slow after a full-scale window.
     - high
     - The switch is sized at slow against tau = Ron Cf + (1 + Ron/Rin)/(2 pi GBW), with the output at vcm +/- 0.5 V after a clipped window, and charge injection is checked at fast (doc/integrator.md). nicktrim size aims it at half the largest Ron that the bound allows at slow, and it is 512 Ohm there with the output at vcm and 652 Ohm with the output 0.5 V above.
     - reset bench (the project's rows reset_residual and reset_injection) at every corner, tests/reset_hand.test (the decay against a hand model at slow) and tests/network.test (Ron at slow). Planned: comparator bench after a full-scale window of the other sign, path bench over-range window, nicktrim test of the reset time constant.
   * - R3
     - A 40-run Monte Carlo sigma has 11 % standard error, so an exact predictor fails a 20 % window too often, and the offset relation carried known biases.
     - high
     - The relation is recomputed for the active-RC integrator as OZE = -vos (1 + Ron/Rin) - vos k (25 ns - td) / tau_i, with vos from A_VT, the pair at sqrt(2) times a device's sigma and the CMFB pair left out. nicktrim verify evaluates the offset model on the delvto of each of the same 40 draws at tt and compares the two sigmas, with the closed form and the simulated sigma's 90 % interval printed beside them (doc/integrator.md, Output zero error and gain factor). The modelled sigma is 0.969 of the simulated one.
     - `make verify-op` (the OZE row). tests/oze_hand.test (a known offset in series with the OTA's input against the relation). tests/oze.test (the model, the factor, the statistics and the readers by hand, and short runs). doc/studies/oze.md (what the A_VT model leaves out).
   * - R4
     - CI does not fit 60 minutes on two cores with the first plan's benches.
     - high
     - The budget is kept in CPU-minutes, DAC samples are DC points, trim samples run exactly nine windows from an operating point, and a two-core run is measured.
     - doc/budget.md, measured with `make test` on two cores at each landing that adds a bench.
   * - R5
     - With reset open the loop gain crosses 0 dB twice, and a plain measure returns the low crossing.
     - medium
     - The loop bench takes the highest crossing, read by nicktrim's margin extraction. ota_ac measures its unity with cross=last.
     - tests/loop.test, a two-crossing case (loop-margin-2) and cases that never cross, stay above 0 dB or are garbled.
   * - R6
     - A swapped-weight fault on identical bars, or on one view only, misses the simulated netlist or fails LVS instead.
     - medium
     - One bit-to-leg table (design/dac_legs.tcl) joins each bit to its leg inside the topology reader, which both the netlist writer and the layout read, and the fault's patch swaps the table's two most significant entries (doc/dac.md, Bit-to-leg table).
     - The swapped_msb_weights fault, which signoff's fault check finds failing dac_monotonic/schematic in all 120 samples at tt, slow and fast (`signoff run signoff/subpath.toml -j 2 --only spec,faults`). tests/netlist_table.test (the patch moves b5 to leg 5 and b4 to leg 6 in the topology that the layout reads too) and tests/dac_bench.test, dac-bench-5 (the patched netlist falls at +32 and -32). Planned with the DAC's layout: the faulted copy LVS-clean and failing after extraction.
   * - R7
     - Nine input levels scaled for the ideal gain reach only +/-0.52 to +/-0.82 V at slow, so linearity is judged over too small a span.
     - medium
     - The path bench scales its levels from a gain measured in its first window and prints no figure when the outputs do not span +/-1 V.
     - Planned: path bench (linearity) and a test that a short span gives no figure.
   * - R8
     - If one preamp pair takes the output (outp, outn) and the other the threshold (thp, thn), each pair carries the whole threshold. A pair with 0.2 V of overdrive is fully steered near 0.28 V, so at code +63 (315 mV) both pairs saturate and the latch decides on its own offset. A comparator bench run only at code +1 passes anyway. The second reading of the plan found this case again.
     - high
     - One pair compares outp with thp and the other outn with thn, and the floating reference sits with refn at vcm - 80 mV, so neither pair sees more than about 80 mV of differential input at any code (the architecture, Signal path). The comparator bench repeats its +/-5 mV decisions at codes +63 and -63.
     - Planned: comparator bench at codes +1, +63 and -63 (comparator_5mv).
   * - R9
     - The search truncates, so a pedestal of +5.1 LSB should end at code 5, yet the trial at 5 has only 0.1 LSB of overdrive. With 1.7 mV (0.34 LSB) of output noise 11 % of trims end more than 1 LSB off, and 6 % with 0.8 mV, so trim_yield lands near 90 % against its 95 %. A noise-free trim bench always lands within 1 LSB and hides this. The second reading of the plan found this case again.
     - high
     - A seventh window compares at the found modulus plus half an LSB, from a half-LSB leg at the end of the ladder that only the trim uses, and rounds the code. In the same behavioural model of the search this leaves under 1 % of trims outside 1 LSB at 0.34 LSB of noise. The trim bench adds Gaussian noise at the comparator input once per window, with the rms that the noise bench measures (the architecture, Trim and threshold).
     - The DAC's half-LSB leg exists, and the dac bench prints its step, 0.4995 to 0.5045 LSB over 40 samples at tt, slow and fast on the schematic (doc/dac.md). Planned: trim bench with noise (trim_yield, trim_corners), and a test of the search model in which truncation fails and rounding passes at 0.34 LSB.
   * - R10
     - The trim was scored against a pedestal built from the integrator output and a preamp offset swept at DC. That leaves out the latch offset behind the preamp gain (0.2 to 0.4 LSB) and uneven kickback, and it adds the offset with the wrong sign. An unscored error of 0.3 LSB sigma fails trim_yield on a correct design for 26 % of seed sets.
     - high
     - The noise source is off for two check windows, and the trim passes when the comparator says above at c - 1 and below at c + 1. That is within_1lsb on the sample's own comparator and DAC. The DC figures are printed as diagnostics only.
     - Planned: trim bench (trim_yield), and a test of the scoring on a sample with a planted latch offset.
   * - R11
     - On nominal matching the pedestal is near 0 at every corner. With the compare sense inverted the search sets all six modulus bits (63), rounding asks for 64, and a six-bit increment wraps to 0. The code ends at +/-0 and the inverted_search fault passes trim_corners.
     - high
     - The rounding increment saturates at 63, and the outer check at +/-63 uses the half-LSB leg. trim_corners runs with a fixed input offset that puts the pedestal near +20 LSB.
     - Planned: trim FSM test (a pedestal of +63.7 LSB gives +63), trim_corners with the input offset, and the inverted_search fault.
   * - R12
     - Rounding the code up is wrong for a negative sign. A pedestal of -0.4 LSB ends at +1 or -1 instead of -0, and 13 to 25 % of trims fail at 0.34 LSB of noise.
     - medium
     - The rule works on the magnitude. m is incremented when the comparator says the pedestal lies beyond +/-(m + 1/2).
     - Planned: trim FSM tests at -0.4, -5.3 and -5.7 LSB, which must end at -0, -5 and -6.
   * - R13
     - At codes +/-63 the output ramps at about 13.6 mV/ns, so 0.37 ns between the decision instant and the real sampling instant uses up the whole 5 mV. A preamp of gain 10 at 3.7 GHz GBW lags 0.43 ns and reads 320 mV as 314 mV. The two pairs also sit 315 mV apart in common mode there, so a shared tail fails and separate short tails add 2 to 6 mV of offset. The plan wrongly had thp and thn within 80 mV of vcm.
     - medium
     - Preamp lag and clock skew together are held to 0.15 ns or less at every corner, with the preamp's group delay predicted by nicktrim. Each pair has its own long-channel tail. The plan now has thp reaching vcm + 235 mV at code +63.
     - Planned: comparator bench at codes +63 and -63 (comparator_5mv).
   * - R14
     - A trim sample of ten windows is 500 ns, and a 150-inverter chain took 81 s for that length. The 43 trim samples may then cost 58 CPU-minutes instead of 30, and the whole run about 109 CPU-minutes, which is 55 minutes on two cores before the faults.
     - medium
     - One sample of the schematic sub-path is timed as soon as the sub-path exists, and the budget is reset from that figure. Trim rows use capacitance-only extraction and start from an operating point.
     - Planned: a timed sub-path sample before the trim bench lands, recorded in the time budget.

Second reading of the plan
--------------------------

We checked the two cases of the second reading against the plan, and they match R8 and R9 (a comparator that goes blind at high thresholds when each preamp pair carries the whole threshold, and a truncating trim search that misses 95 % yield with the allowed noise while its bench is noise-free). The comparator, the trim FSM and its bench are not built yet. Their rules stand in the architecture (Signal path, and Trim and threshold), and comparator_5mv and trim_yield stay on the pending list until those parts exist.

Review after the first cells
----------------------------

The OTA and the integrator were measured again at seven corners, on the schematic and on the extracted OTA, and the plan was read once more after that (the plan's findings R15 to R19 and A1 to A7). The rows below are those that the first stage's re-sizing answers. R17 (the layout library), A3 (the trim bench's noise) and A4 (the DAC's extraction) are tracked with the parts they guard.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R15
     - At ss, 3.0 V and -40 C with wcs passives the first OTA's integrator, with its reset closed, rests in a second state: outputs at 2.25 V, summing nodes at 2.08 V, the pair starved to 16.4 uA a side against the 20 uA of the fixed sinks m4a and m4b, m7 off. A plain operating point and a 1 us supply ramp both land there. The corner was not in the configuration.
     - high
     - The fixed sinks take 10 uA, and nicktrim size keeps them at 0.8 or less of what the pair delivers at slow_cold with the first-stage outputs held low (0.45 now). slow_cold is a corner of the configuration (doc/ota.md, Power-up).
     - The start-up bench and the project's row startup at every corner. tests/startup_bench.test (the first OTA reads 0 at slow_cold, the committed one 1). tests/size.test (the sink rule just past its share, and the held outputs against the seeded second state). tests/startup.test at slow_cold.
   * - R16
     - The offset sigma is 1.7 times the plan's (3.4 to 3.5 mV against 2 mV), set mostly by short first-stage loads.
     - medium
     - The pair is 1.75 times as wide (gm/ID 11), m3a and m3b are 1.5 um long and m4a and m4b 2 um, and nicktrim size stops if the predicted sigma from A_VT exceeds 2 mV (1.61 mV now, printed for each group). Interdigitated loads with dummies come with the layout library.
     - tests/size.test (the limit just above and just below the predicted sigma, and a hand calculation of the groups). tests/offset.test (the prediction against 40 draws, 1.59 mV with seed 1729). doc/studies/offset.md (1.69 mV over 200 draws).
   * - A1
     - Four crossing corners on every row would overrun the CI budget.
     - high
     - Only the crossings where a cell has failed are corners: slow_bcs, fast_hot and slow_cold. The other combinations are run in the studies.
     - doc/budget.md, and doc/studies/startup.md for the start-up bench at all 40 combinations.
   * - A2
     - A start-up deck that takes the nodeset at vcm pulls the seeded nodes back to the normal state, and a row that reads 1 proves nothing. A seed on the summing nodes and outputs alone leaves the first-stage outputs free.
     - medium
     - The start-up deck takes no nodeset at vcm and seeds the summing nodes, the outputs and the first-stage outputs. It reads every seeded net after the operating point, because ngspice ignores a nodeset on a missing net. The first OTA stays as a case that must read 0.
     - tests/startup_bench.test on tests/cases/startup/ota_unrepaired.spice at slow_cold, and tests/startup_figures.test.
   * - A5
     - An AC bench from a nodeset at vcm cannot see a second state, so the crossings study of the AC benches misses it. fs at 3.0 V and -40 C was in no corner.
     - medium
     - The start-up bench runs at every combination of process (sf and fs included), supply, temperature and passives. On the first OTA it found fs at 3.0 V and -40 C with wcs stuck as well as slow_cold. On the re-sized OTA all 40 read 1.
     - doc/studies/startup.tcl and its note.
   * - A6
     - The offset sizing came after the power-up repair, although both change the first-stage loads, and moving load current from the fixed sinks to the CMFB-driven loads raises the common-mode loop's gain.
     - low
     - One sizing step sets the pair and the loads for both, with the sinks at 0.45 of the starved pair. The CMFB pair runs at twice its current and a lower gm/ID, which holds the common-mode margin at the crossings (doc/ota.md, Common-mode feedback).
     - The loop bench at every corner (cmfb_phase_margin): 52.5 and 53.8 degrees at slow_bcs and fast_hot with the extracted OTA as re-sized, against 53.8 and 56.0 before, and 50.9 and 52.3 degrees with the OTA drawn on the layout library (R17).

Output zero error and gain factor
---------------------------------

These rows come with the OZE comparison and the gain factor k in nicktrim predict and nicktrim verify.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R18
     - k computed with the loop unity as GBW reads 5 to 10 % below the window gain, so the path bench's input levels and the OZE relation start from a pessimistic gain.
     - low
     - nicktrim predict takes the GBW of k as the mean of the OTA's |A(f)| f from 10 to 60 MHz, loaded by its Cf in series with Rin. It gives 0.853, 0.841 and 0.863 at tt, slow and fast, within 0.7 % of the window gain.
     - `make verify-op` (the gain_factor_k rows at tt, slow and fast against the window gain). tests/oze.test (the band GBW of a gm into a capacitor, and of a pole inside the band, by hand).
   * - R19
     - With the extracted OTA an operating point of a Monte Carlo draw was found only by ngspice's transient fallback, and a draw that lands in the second state of R15 would run its window and be scored.
     - medium
     - The OZE decks give the summing nodes and outputs a nodeset at vcm, take the operating point with the reset closed first, and run the window only when both outputs rest within 50 mV of vcm. A draw outside fails the row. None of the 40 did. The start-up deck stays without the nodeset (A2).
     - tests/oze.test (a draw 49.9 mV from vcm is read and one 50.1 mV either way fails, and a run with the limit at 1 uV fails without running its windows).
   * - A7
     - The plan defined the GBW of k twice, once as the loop unity.
     - low
     - One definition, the OTA's gain in the integrating band, in nicktrim predict, and verify's table no longer prints k as a figure of its own.
     - `make verify-op` (the gain_factor_k rows), and tests/verify.test (verify's own rows leave k to the OZE check).

Layout library
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - The OTA's placer and router would not carry the next cells. Tracks went in name order, so rst and rstb would run beside sump and sumn. Cf plates would lie in a line, a transmission gate's halves in different rows, the pair array was common-centroid for even counts only with its dummies on vdd, resistor chains had taps at their ends only, EXTBlock was added to the final GDS only, 218 uA paths used single vias, and the first-stage loads were mirrored far apart with no dummies.
     - medium
     - One library, layout/library.tcl, draws every cell from its floorplan (doc/layout.md). Tracks go in class order with a vss shield between clocks and quiet nets. Common-centroid arrays take any count, with dummies on their own rail. A transmission gate is one NMOS and PMOS pair with rings side by side. Resistor arrays tap every junction and have a dummy bar at each end. Heavy nets take two cuts a via. Each cell's GDS gets its EXTBlock, and a parent reads the child's GDS read-only. The OTA's loads m3a, m3b, m4a and m4b are one common-centroid array with dummies. The network's Cf plates are interleaved in two rows with a dummy plate at each end, and its clocks leave at the edge away from the OTA (doc/integrator.md, Layout).
     - tests/layout.test (planted floorplans drawn in Magic: an odd-count pair, dummies on the wrong rail and unshielded clocks each fail), tests/placement.test, tests/child.test and tests/fixup.test. `make` checks every cell's placement report. signoff's DRC, LVS and extraction of the OTA, the network and the integrator, and the loop, reset and start-up rows after extraction at every corner.

Integrator layout
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - After extraction the reset step that the bench measures rose from 0.59 mV on the schematic to 8.0 mV (fast), because the clocks ran beside the inputs and summing nodes, and the summing nodes' wiring takes input charge at the opening.
     - medium
     - The clocks leave at the edge away from the OTA, keep 2 um from summing-node stubs and have a supply on each side, and their coupling to the two summing nodes is equal. That left 1.20 mV at fast_hot and 1.12 mV at slow_bcs, set by 55 to 60 fF of summing-node wiring. With the network redrawn beside the OTA (B4) the figure is 0.60 mV at fast_hot and 0.51 mV at slow_bcs, and the row has left the pending list.
     - The reset bench (reset_injection) after extraction at every corner, and the steps in doc/integrator.md (Reset injection after extraction).

Repairs before the comparator
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R23
     - After a changed target, one `make` wrote fresh sizes but built the netlists and layouts from the committed ones, so signoff passed on the old layout. A new Rin or Cf took two sizing runs to settle, six plates a half stopped Magic, which exited 0 and left the old GDS, the sink rule stopped for targets within reach, and the Miller search let the common-mode margin fall to 44.8 degrees at slow_bcs with six plates.
     - high
     - `make` draws from build/design/sizes.tcl (the make variable SIZES). `nicktrim size` sizes the OTA and the network in turn until a pass repeats, five passes at most. A sink that one finger overfills is narrowed in up to three steps before the sizing stops with its best figure. The Miller search holds 68 degrees of differential and 52 degrees of common-mode margin at all six corners of the configuration. The network's plate rows follow the unit count, and layout/run.tcl makes a Magic error fail its step with no GDS left behind (doc/sizing.md, From a changed target to a new layout).
     - tests/retarget.test (six plates of 1.5 pF a half, and Rin at 2.0 kOhm, each built by one `make` in a copy, sized to a fixed point and clean in signoff's rebuilt, DRC, LVS and extraction), tests/size_cases.test (the fixed point and the common-mode target), tests/size.test (the narrowed sink).
   * - C1
     - Once `make` draws from fresh sizes, the halved_cc patch of the committed sizes no longer reaches the layout, and a changed-target copy would hold its new layout against the old netlists.
     - high
     - The halved_cc fault builds with `make cells layouts SIZES=design/sizes.tcl`. A changed-target case runs `make update-sizes cells` before its second sizing and signoff's checks.
     - The halved_cc fault in `signoff run` (fails phase_margin on the extracted layout), and tests/retarget.test.

Mirrored and strapped layout
----------------------------

These rows come from the review of the layouts after the integrator was first extracted (the plan's findings R20 to R23 and B1 to B4). R22 was answered first for the library and the OTA, and B3 with the own check of extracted net pairs. The network's floorplan, with its switches and Rin beside the OTA's inputs, answers B4 and the network's part of R22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R22
     - The halves were not mirror images: outp 22.3 against outn 26.1 fF and sensep 13.3 against sensen 19.3 fF in the OTA, 97.0 against 103.6 fF on the integrator's outputs and 59.0 against 54.2 fF on its summing nodes. vdd and vss reached the cells through one 0.3 um Metal4 riser each, about 22 and 27 mV of drop at 0.62 mA by hand, with the rings tied at one point onto a track that carried m7's current. The CMFB pair stood 60 um apart in two rings, mc3 and mc4 were drawn AAAA BBBB without dummies, and the bias mirror and the second stage were not arrays. Loop unity at slow fell from 238 MHz on the schematic to 209 MHz after extraction.
     - high
     - The library draws a declared differential cell as two mirror images about x = 0, placed and routed in mirrored pairs, and draws common-centroid arrays in one line or two with dummies. The OTA is redrawn on it: the pair with mb2 and the CMFB pair, the loads with mc3, mc4, mb0 and mb1, m7a and m7b, and m6a and m6b with m5 and mc5 are each one array (doc/ota.md, Layout). Every OTA pair is now within 0.5 %, and the integrator's outputs and summing nodes within 1 %. vdd and vss are strapped at both sides of the OTA and the integrator, with a hand-worked drop of 3.0 and 3.3 mV from the OTA's pins to its farthest device, and rings are tied at two points or more onto tap tracks that carry no stage current (doc/layout.md, Supply straps). Open: the OTA grew from 6833 to 7960 um2 and the integrator from 15785 to 18473 um2 against the planned 70 by 60 and 110 by 90 um, loop unity at slow is 201 MHz after extraction, the summing nodes carry 62 fF, and the network's floorplan is not redrawn.
     - tests/layout.test (a mirrored, strapped cell drawn clean; the same cell without reflection, with unswapped lines, with a row that is not its mirror and without tap tracks, and a strapped ring tied once, each of which must fail), tests/placement.test (the mirror, centroid and supply checks with cases just past each rule), `make` (the placement check of every cell), and `signoff run signoff/subpath.toml` (DRC, LVS and extraction of the three cells, every row after extraction at every corner, and halved_cc still caught at 39.5 to 46.8 degrees). `make pairs` (the pair check of every extracted cell).
   * - B3
     - R22 asked for 35 fF or less on a summing node with the OTA's input counted, which one side of the input pair's gates alone exceeds, and "summing-node wiring" named three different quantities.
     - medium
     - One quantity: the parasitic capacitance on the net in the extracted netlist with devices excluded, the sum of the extracted C elements that touch it. The OTA's pair figures in doc/ota.md and the integrator's in doc/integrator.md are of that kind. The summing nodes carry 62.5 and 62.1 fF against the aim of 35 fF, which the network's floorplan has to bring down.
     - `make pairs` after `signoff run` (nicktrim pairs prints this figure for each net of a pair, its ratio, each summing node and each clock's coupling, devices excluded), with tests/pairs.test, whose hand case sums the C elements on sump in an extracted netlist.
   * - B4
     - R22 brought Rin, the reset switches and their clocks to the OTA's input row, and its grounded-track rule named summing nodes and comparator inputs only. The first extracted integrator read 8.0 mV because clocks ran beside inp and inn, and with six plates 0.45 fF of unbalanced clock coupling to the inputs spends the whole 1.0 mV. Before the redraw rstb coupled 0.088 and 0.142 fF to the integrator's inputs, 0.054 fF apart, the inputs differed by 35 %, and each summing node carried 62 fF.
     - medium
     - The network is a mirrored cell beside the OTA: each half's plates in one block bridged on TopMetal1, the switches beside them, and Rin in the bottom row right above the OTA's inputs. The inputs are quiet nets that leave by the sides on Metal2, the clocks leave at the top, and the summing nodes and outputs at the bottom. The network and the integrator are guarded cells, which keep a supply track on each side of every quiet track (doc/layout.md, Routing, and doc/integrator.md, Layout). Every pair is within 0.7 %, every clock's imbalance is below 0.1 aF, the clocks do not couple to the inputs, and reset_injection is 0.60 mV at its worst. Open: the summing nodes carry 46.7 and 47.0 fF against the 35 fF aim, of which 20.6 fF is the OTA's input and about 12 fF the plates themselves, loop unity at slow is 209.4 MHz against 237.5 MHz on the schematic (11.8 % below, against an aim of 10 %), and the integrator is 96.8 by 158.1 um against the planned 110 by 90 um.
     - tests/layout.test (a guarded, mirrored network drawn clean; the same without guards, with both inputs on one side and with a group in an input's way, each of which must fail), tests/placement.test (the guarded track check, with a supply on one side only as the case just past), `make pairs` and `signoff run signoff/subpath.toml` (every row after extraction at every corner, reset_injection 0.60 mV at fast_hot, and halved_cc caught at 41.2 to 48.6 degrees).

Reset driver
------------

The reset bench first drove rst and rstb from ideal, simultaneous pulses. The findings below (the plan's R21 and B2, with the reference instant of C2 and the unit of C4) bring the driver into the integrator.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R21
     - The injection moves with the edge at the switch gates, about 0.031 mV per ps of edge (10 to 90 %) at fast_hot whatever the plate count, and the bench's 100 ps ramp described a driver that did not exist.
     - medium
     - reset_driver in the integrator makes rst and rstb from one logic-level reset, each opening edge drawn by a current source on its gate line, mirrored from ibias. nicktrim size aims each edge at 80 ps at tt and holds it within 64 to 96 ps at all six corners, and the reset bench runs through the driver and prints both edges. Every edge is 10 to 90 % at the gates, and an ideal pulse that stands in for a driver has a ramp of 1.25 times its edge (doc/integrator.md, Reset driver).
     - nicktrim size and nicktrim predict (a transient of the driver at every corner, with the layout's wiring), the reset bench after extraction at every corner (rst_fall_ps, rstb_rise_ps), tests/driver.test, and tests/driver_hand.test (rst's edge at tt against a hand model within 10 %).
   * - B2
     - A plain two-stage inverter driver gave edges of 96 to 168 ps over the corners, a spread of 1.8 to 1, with rstb 58 to 111 ps behind rst.
     - high
     - The final stages' edges are set by mirrored currents, and the rstb path's first inverters are sized so that the skew is centred on zero over the corners. Its bound, 12 ps, follows from the skew's effect on the figure, (2 I0 / Cf) (wn - 1/2) per ps with wn the NMOS's share of the switch conductance, 0.0174 mV/ps at fast, and a share of 0.2 mV of the row. The injection's reference instant is the mean of the measured 50 % crossings of rst and rstb at the gates. After the second sizing on the layout's wiring, the edges spread 1.20 and 1.18 to 1 and the skew lies within -6.0 to +6.6 ps in the sizing's transients.
     - The project's row reset_skew (-12 to +12 ps) and the printed edges in `signoff run` after extraction at every corner, nicktrim size's judgement of every corner, tests/reset_skew.test (ideal pulses with a known skew at fast_hot against the hand rate, and the reference instant of simultaneous pulses), and the reset-gates cases of tests/reset.test.

Plate count of Cf
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R20
     - reset_injection is a switch term and a summing-node term of opposite sign, so the switches alone cannot meet it, and the summing-node wiring moved it past 1.0 mV after extraction.
     - high
     - nicktrim size chooses the plate count of Cf from 4 to 6 a half, Rin widened to keep tau_i and the switch drawn for each count, on the predicted figure (switch term, summing-node term and channel-charge split) at every corner (doc/sizing.md, Plate count of Cf). It takes six plates with the driver's edges.
     - tests/injection.test (the two terms against the hand figures at fast_hot within 10 %, and an edge off by 1.25 fails), tests/injection_rule.test, and reset_injection after extraction at every corner (0.77 mV at fast_hot, doc/integrator.md).
   * - B1
     - The edge moves the figure by about 0.031 mV per ps at any plate count, so the rule must cover the edges of the real driver and a band of wiring, not one ideal edge.
     - high
     - The rule takes each corner's measured edges and skew from design/targets.tcl (from the reset bench through the driver) and the worst over a band of 15 fF either side of the wiring target, and prints the worst figure per corner.
     - tests/injection_rule.test, and the rule's prediction beside the bench's figure in doc/integrator.md (Six plates and the reset driver).
   * - C3
     - The band is centred on the layout's summing-node figure, which exists only after extraction and which the rule's own result changes.
     - high
     - The centre is the wiring entry of design/targets.tcl with the run that measured it, and `make pairs` fails when an extracted summing node of the integrator lies outside the band.
     - tests/pairs.test (pairs-target cases, a node just inside and just outside the band read from the targets), `make test` through `make pairs`.
   * - C5
     - Once the rule chooses the count, a changed-target case of six plates equals the design and tests nothing.
     - medium
     - A pinned count is honoured and reported against. The changed-target cases are restated as pinned changes from the six-plate baseline: four plates of 1 pF pinned, and Rin at 2.0 kOhm with six plates pinned.
     - tests/retarget.test.
