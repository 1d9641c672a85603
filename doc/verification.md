# Verification of nicktrim's own checks

signoff judges the design. Everything that nicktrim computes or reads on its own is product code with its own tcltest cases: the readers of our files and of the benches' outputs, the figures that the post steps hand to signoff, and the rules that size and predict. This note lists each of them with its cases, so that a gap can be seen at a glance.

Each check needs four kinds of case. The first is a case just past each limit, on both sides. The second gives unequal values in both orders, and a tie, wherever a worst, least or greatest is picked. The third and fourth are a missing input and a garbled input for every file read, which must fail with a message that names the file and the fault. Each kind of figure that signoff does not simulate is also compared once with a hand calculation or a second simulation. A dash in the table means that the kind does not apply. The cases are named by suite (tests/SUITE.test) and number.

## Checks and their cases

| check or reader | just past a limit | both orders and a tie | missing input | garbled input | hand or second simulation |
| --- | --- | --- | --- | --- | --- |
| loop margins (loop.tcl) | loop-margin-8, 9 (a point at exactly 0 dB, inside and at the top), loop-margin-3, 4 | loop-margin-7 (two falling crossings, either one with the larger margin), loop-figures-1, 2 (columns swapped); no tie, because two crossings cannot share a frequency | loop-figures-3, 8, 9 | loop-figures-4 to 7, 10 to 12, loop-margin-10, 11 | loop-margin-1, 2, 12 (poles and weights by hand), loop_check (the probe against A beta from two more simulations) |
| reset figures (reset.tcl) | reset-figures-1 (0.49 and 0.51 mV), reset-figures-3 (0.99 and 1.01 mV), reset-timing-7 | reset-figures-4, 5, 7 | reset-files-1, 2, 5, 9, 10, reset-timing-1, 6 | reset-files-3, 4, 6 to 8, 11, reset-timing-2 to 5, reset-figures-8, 9 | reset-figures-6 (Cf from the input charge), reset_hand-1 to 3 |
| gate edges, skew and reference instant (reset.tcl) | reset-gates-6 (a gate that stops at 85 % of the supply), reset-crossing-3 (a crossing just outside the window) | reset-gates-3 (the longer edge in either cycle), reset-gates-4 (the skew furthest from zero in either cycle, with its sign) | reset-gates-5 (a gate that never opens), reset-files-5 (no supply echoed) | reset-files-12, reset-timing-8, reset-crossing-2 | reset-gates-1, 2, 7, reset-crossing-1 by hand, reset-skew-1 to 3 (ideal pulses with known skews), driver-hand-1 (rst's edge at tt) |
| the driver's judgement of the corners (driver::misses) | driver-misses-2 to 4 (63.9 and 96.1 ps, a spread of 1.301, a skew of 12.1 ps of either sign) | driver-misses-2, 3 (the miss at either corner) | - | - | driver-misses-1 (every value on its bound) |
| the driver's targets, sizes and wiring reader (driver.tcl) | driver-wiring-1 (couplings of 0.5 and 0.49 fF) | - | driver-targets-1, 3, 8, driver-figures-2, driver-wiring-3, 4 | driver-targets-2, 4 to 7, 9, driver-aims-2 to 5, driver-resolve-3, 4, driver-wiring-4, driver-size-1, driver-figures-3 | driver-resolve-1, driver-aims-6, driver-wiring-2, driver-extracted-1, driver-figures-1, driver-predict-1 |
| start-up figures (startup.tcl) | startup-figures-2, 3 (49.5 and 50.5 mV) | startup-figures-4 to 6 (either run stuck) | startup-files-2, 3, 7, 8 | startup-files-4 to 6, 9, 10, startup-front-2, 3 | startup-bench-1 to 3, and the startup-op and startup-ramp1u cases, which read the same states from decks of their own |
| verify's judge (verify.tcl) | verify-cases-judge-1 to 7, verify-judge-1, 4 | - | verify-compare-2, 3 | verify-cases-judge-8 to 11 (a zero or negative simulation) | verify-run-3, 4 against the hand-rounded files in tests/cases/verify |
| verify's worst pick | - | verify-cases-worst-1 to 8, verify-worst-1 to 3 | verify-cases-worst-8 (a row without a ratio) | - | - |
| verify's readers: predictions, netlists, benches, op.txt, ota_ac figures, loop.txt | - | - | verify-read-2, verify-run-1, and of verify-cases read-7, 8, netlist-1, 3, bench-1, 2, op-1, 6, ota-1 and loop-1 | verify-read-3 to 7, verify-run-2, verify-vectors-1, and of verify-cases read-1 to 6, netlist-2, 4, op-2 to 5, 7, 8, ota-2, 3 and loop-2 | - |
| verify's count and report | verify-cases-report-3 (a run of no corner fails) | - | verify-cases-report-1, 2, 4 | - | - |
| predict's figures (predict::corner) | - | - | - | - | predict-hand-tt-1 to 7, predict-hand-slow-1 to 7 (DC gain, OTA unity and margin, loop unity and margin, Rin and Cf), predict-hand-swap-1 (another corner's tables), predict-hand-reach-1, 2, predict-miller-1, 2, predict-loop-1, 2, predict-reset-1, 2 |
| predict's margin pick (predict::margin) | predict-margin-4 | predict-margin-1 to 3 | predict-margin-5 | predict-margin-6 | predict-circuit-1 |
| predict's inputs and writer | - | - | predict-sizes-1, 2, 4, predict-fail-1, 5, predict-write-2 | predict-sizes-3, 5, 6, predict-fail-2 to 4, 6 to 9, predict-write-3 to 7 | - |
| OZE and k check (oze.tcl) | oze-row-1 (a sigma ratio 0.01 % past 20 % either way), oze-read-4 (a draw resting 49.9 mV and 50.1 mV either way from vcm), oze-hand-9 | - | oze-read-2, 5 to 7, oze-row-2, oze-run-4 | oze-read-2, 6, oze-k-2, oze-run-3, oze-hand-10, 11 | oze-model-1 to 3, oze-factor-1, oze-band-1, 2, oze-k-1, oze-sigma-1, 3, 4, oze-hand-1 to 8 (a known offset in series with the OTA's input), oze-run-1, 2, and the window gain against predict's k in `make verify-op` |
| predicted reset injection (injection.tcl) | injection-terms-4 (no summing-node capacitance, and 1 aF below none), injection-input-3 (wiring 1 aF below 0) | injection-time-3 (rst 20 ps before and after rstb), injection-time-4 (the longer edge on either gate) | injection-input-4, 7, 8 | injection-input-1, 2, 5, 6, injection-terms-5 | injection-hand-1 to 5 (dt_sw, S and T at fast_hot against the hand figures, an edge off by 1.25 either way, the bench's figures at three edges), injection-time-1, 2 (a switch that opens at a known gate voltage), injection-hand-7 (the bench's full scale), and the reset bench at six corners in the injection study |
| plate-count rule (injection.tcl) | injection-rule-aim-1 (0.8 and 0.8001 mV against an aim of 0.8 mV), injection-rule-setting-3 (a band reaching exactly 0 fF, and 0.1 fF past it), injection-rule-choose-3 | injection-rule-choose-1, 2 (either order, and a tie), injection-rule-worst-1 (a corner's edges in either order) | injection-rule-setting-2, 4, 6, 9 | injection-rule-setting-5, 7, 10, injection-rule-choose-4, injection-rule-scaled-2 | injection-rule-scaled-1, injection-rule-size-1, 2 (pinned and auto inside nicktrim size) |
| size's worst margin and Miller search (size.tcl) | size-miller-1, 3 to 8 | size-worst-1 to 4, size-miller-1, 2 | - | - | every case against hand values through a stand-in for predict |
| size's rules: bars, plates, switches, grid, copies, sinks, offset | size-passive-4 to 7, size-switch-3, 4, size-snap-1, 2, size-copy-1 to 3, size-mos-3, size-sink-1 to 3, size-offset-2, 3 | size-sink-1, 2 | size-sink-4, 5 | size-sink-6, size-offset-4 | size-passive-1 to 3, size-switch-1, size-mos-1, size-offset-1, size-sink-7 |
| targets reader (size::read_targets, field) | size-targets-13 to 15 (zero, below and just above it) | - | size-targets-1, 5, 7, 8, 20, 22 | size-targets-2 to 4, 6, 9 to 12, 16 to 19, 21, 23 to 25 | - |
| table lookup (tables.tcl) | tables-neighbours-6, the tables-edge cases, the tables-cases edge-pmos, gm_id, id_w and eight-reach cases | tables-neighbours-4, 5, tables-cases-eight-2, neighbours, read, crossing and peak cases | tables-missing-corner, tables-cases-load-missing | tables-device-unknown, tables-device-swapped, tables-cases-argument cases | tables-grid-nmos, pmos, tables-between-gm_id, tables-hand-1, 2, tables-ft-1, tables-ratio-1, tables-cases-gain, cdd, cdd-ac, vth (gm/gds, cdd and vth off the grid), tables-cases-mixed and mirror (L, VSB and VDS mixed), tables-cases-eight-1 (a hand table of eight curves) |
| table reader and sweep reader (tables::load, rows) | - | tables-cases-load-device-twice cases and load-device-tie | tables-cases-load-empty, no-rows, short-row, cut, rows-missing, empty, short, cut, old | tables-garbled cases, tables-cases-load and rows cases (word, nan, inf, 1e999, hex, octal, another kit or corner, rows out of order or doubled) | tables-cases-rows-hand, rows-pmos |
| A_VT reader (tables::avt, sigma_vth) | tables-cases-avt-small, sigma-small, sigma-l-zero, sigma-w-huge | tables-cases-avt-twice cases and avt-twice-tie | tables-cases-avt-unset, blank, missing, empty, no-value | tables-sigma-3 to 5, tables-cases-avt-word, nan, zero, negative, hex | tables-sigma-1, 2, tables-cases-sigma-hand |
| limits reader (limits.tcl) | limits-field-5 (a supply of 0 V and of 0.01 V) | limits-corner-4 (a corner named twice, either one first), limits-include-3 | limits-missing-1, limits-kit-1, 3, limits-corner-3, limits-field-1, limits-include-2 | limits-garbled-1 to 5, limits-field-2 to 4, 6, limits-kit-2 | limits-read-2 (a corner read field by field) |
| sizes reader (sizes.tcl) | sizes-value-1, 2 (one and zero fingers), sizes-value-5 | sizes-value-10, 11 (a name given twice) | sizes-missing-1, sizes-kit-2, 3, sizes-entry-2, 4 | sizes-garbled-1 to 3, sizes-entry-1, 3, sizes-value-3, 4, 6 to 9, 12, sizes-kit-1 | sizes-valid-1, 2 |
| topology reader and netlist writer (netlist.tcl) | netlist-topology-4, 8 (one node short and one over), netlist-topology-5, 9 (the same for an instance) | netlist-topology-16, 18 (a name given twice) | netlist-cell-4, 5, netlist-topology-3, 7, 12, 14, netlist-front-2 | netlist-topology-6, 10, 11, 13, 15, netlist-front-1, 3 | netlist-units-1 to 4, netlist-topology-1, 2, 17 |
| ngspice's printed values (ngspice.tcl) | - | ngspice-values-5 (a value printed twice) | ngspice-values-2 | ngspice-values-3, 4, 6 | ngspice-run-1 |
| placement checks (nicktrim/placement.tcl) | placement-centroid-2 to 4 (0.01, 0.006, 0.005 and 0.004 um off a 5 nm step), placement-centroid-8, placement-guard-3 (a supply on one side of a quiet track only) | placement-read-15 (a tie in Y), placement-centroid-7, placement-odd-3, 4, placement-weight-2, placement-pairs-3, 4, placement-tracks-1, 2, 4 to 7, 9, placement-guard-1, 2 (each with its lines in both orders) | placement-read-2 to 6, placement-front-2 | placement-read-7 to 14, placement-group-3, placement-front-3, placement-guard-4, placement-pins-1 | placement-odd-1 to 4 and placement-weight-1, 2 (centroids by hand) |
| extracted net pairs (pairs.tcl) | pairs-aim-1, 2 (a ratio of 4.99 and 5.01 %, a summing node of 34.999 and 35.001 fF, a clock imbalance of 0.049 and 0.051 fF), pairs-band-2 (just above and just below the band), pairs-front-1 to 3 | pairs-aim-3, 4 (the larger net first or second), pairs-aim-5 (both orders and a tie) | pairs-netlist-2, 3, 8, pairs-description-2, 3, pairs-front-4 | pairs-netlist-4 to 7, 9 to 12, pairs-description-4, pairs-band-3, pairs-front-5 | pairs-hand-1, 2 (sump and the reset clocks of the extracted network summed by hand), pairs-netlist-1 (plates, transistors and resistors left out), pairs-netlist-13 |
| DAC figures (dac.tcl: figures, read) | dac-figures-3 (steps of 7.49 and 7.51 mV, 2.51 and 2.49 mV), dac-figures-8 (zeros 2.49 and 2.51 mV apart), dac-figures-6, 7 (a code 0.1 mV below its neighbour, a flat step and one a quarter LSB down) | dac-figures-4 (+0.3 and -0.4 LSB in both orders), dac-figures-5 (a tie) | dac-read-2 to 5, dac-front-2, 3 | dac-read-6 to 10 | dac-figures-1, 2, 9 to 13 (levels by hand), dac-bench-1 to 3 (a ladder of ideal bars through the bench with its MSB leg 1, 2 and 4 % high against the hand figures 0.3134, 0.6238 and 1.235 LSB) |
| DAC sizing (dac.tcl: targets, rppd_mismatch, bar_sigma, the ladder model, judge, narrowest, switch_shares, settle_time) | dac-targets-6, 7, dac-width-1 (an aim just above and just below the worst step), dac-switch-1 (89.99 and 90.01 Ohm against 18 kOhm), dac-settle-3 | dac-mismatch-3, dac-judge-1, 2, dac-width-2, 3, dac-switch-2 | dac-targets-2 to 4, dac-mismatch-2, 5 | dac-targets-3, 5, dac-mismatch-4, dac-sigma-3, dac-model-4 | dac-sigma-1, dac-model-1 to 3 (the ideal ladder, the MSB leg 2 % high and one bar's slope of -15.75 by hand), dac-settle-1 ((R + Ron) C by hand), dac-bench-6 (the settling estimate against a transient at slow) |
| bit-to-leg table (netlist.tcl: joined) | - | netlist-table-5 (two bits on one leg, in either order) | netlist-table-7 | netlist-table-3, 4, 6, 7 | netlist-table-1, 2, 8, 9 |
| layout library planning (layout/library.tcl) | layout-sequence-3 (an odd count and a count of zero), layout-guard-3 (a channel one supply short), layout-plates-2 (rows of 0 and one past the count) | layout-sequence-2 (names in either order), layout-track-1 (nets in either order), layout-track-3 (shares either way, and a tie), layout-track-5 (either edge), layout-guard-1 (an inner channel and the bottom edge) | - | layout-plates-2 (two entries, an unknown side, option or facing) | layout-sequence-2 (every name's centre by hand), layout-draw-1 to 6 (small floorplans drawn in Magic, clean in its DRC, with a planted unmirrored order, dummies on vdd and unshielded clocks that each fail), layout-draw-13 to 16 (a guarded, mirrored network drawn clean, and without its guards, with both inputs on one side and with a group in an input's way, each of which fails) |
| layout fix-up (layout/fixup.py) | fixup-2 (a gap just under and just over 0.31 um), fixup-8 (a child's block over half a bar) | - | fixup-5 | fixup-4, 6 | fixup-1, 3, 7, 9, 10, child-6, 7 |
| child cells read as GDS (layout/child.tcl) | - | - | child-8 | child-9 to 11, 14, 15 | child-1 to 5 (the parent's GDS read back with KLayout, and the .mag route that loses EXTBlock), child-12, 13 |

Every reader takes numbers by one rule (`::nicktrim::ngspice::finite`). A number must be a plain decimal that a double can hold, so nan, inf, 1e400, 0x10 and 017 all fail. The rule has its own cases in each suite that reads numbers.

## Planted changes

A probe planted single changes in these checks and ran the unit tests. Each of the changes below survived the unit tests before this note was written. Each was planted again afterwards, one at a time in the working tree, and the suites named here fail on it.

| file | change | failing cases |
| --- | --- | --- |
| nicktrim/loop.tcl | the lowest falling crossing instead of the highest | loop-margin-7 |
| nicktrim/reset.tcl | a missing td read as 0 | reset-timing-1, reset-files-5 |
| nicktrim/reset.tcl | a garbled timing line skipped | reset-timing-2, 3 |
| nicktrim/limits.tcl | a line without = skipped | limits-garbled-2, 3, 5 |
| nicktrim/limits.tcl | a corner without temp gets temp 0 | limits-field-1 |
| nicktrim/netlist.tcl | an entry with more nodes than its device accepted | netlist-topology-8 |
| nicktrim/netlist.tcl | an instance with more nodes than its cell's ports accepted | netlist-topology-5 |
| nicktrim/size.tcl | the Miller plate sized on the best corner instead of the worst | size-worst-1, 2, 4, size-miller-1 to 3, 5, 6 |
| nicktrim/predict.tcl | 1/Rsense dropped from the second-stage load | predict-hand-tt-1, predict-hand-slow-1 (5.8 dB above the hand figure) |

## Known gaps

These are open and have no case yet, or have a case that is a listed miss:

- The table lookup is held to 2 % only in saturated strong inversion. At VDS = 0.3 V its gm/gds reads 90 % high, and this is the listed miss tables-cases-reach-low-vds (tables notes, Lookup).
- The table reader checks the kit, device and corner names of a table, but not its process, supply and temperature line against the limits file, nor the models' checksum against the kit on the machine. `make tables` rebuilds the tables when the limits file or the table code changes, but not when the kit does.
- predict's common-mode loop margin has no hand figure, and the hand comparison runs at tt and slow but not at fast.
- The ota_ac bench prints dc_gain_db twice, once from its measure and once from its echo. A bench that lost the echo would still be read.
- The pair check sums C elements by net name, which suits the capacitance-only extraction of the sub-path. A cell extracted with wire resistance has each net split into nodes of their own names, which the check would not add to the net.
- An unreadable file is not tested, because the tests run as a user who can read every file.
- The sizing's ngspice steps (passives, switch Ron and the starved pair) are checked by their figures, not by missing or garbled runs.
- The driver's sizing transient holds the network's switch nodes at vcm and leaves the OTA out. With the layout's wiring it read the skew 4.6 ps above the reset bench on the extraction at tt (4.0 to 6.6 ps at tt, slow, fast and fast_hot), and the targets carry that as a measured offset rather than a modelled one.
- The sizing's ngspice steps (passives, switch Ron and the starved pair, and the DAC's bar and switch runs) are checked by their figures, not by missing or garbled runs.
- The DAC's settling is sized from the first moment of each step, which reads the code's step 7 % short of a transient at slow (dac-bench-6 holds the two within 15 %).
