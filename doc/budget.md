# Time budget

The budget is kept in CPU-minutes for a two-core machine (architecture, Budget). These figures were measured on this 8-core machine at the commit that draws the integrator and its network on the layout library, on a fresh clone with the shared folder beside it, unless a row says otherwise. Each step was timed with /usr/bin/time, and `make test` once more held to two cores by `taskset -c 0,1`. signoff runs DRC, LVS and extraction of the OTA, the network and the integrator, then the ota_ac, loop, reset and startup benches at six corners on the extracted cells, and the halved_cc and pmos_reads_nmos_table faults.

| step | wall time | CPU time |
| --- | --- | --- |
| `make bench-tables` (tables of three corners, 126 sweeps) | 10.6 s | 22.2 s |
| `make` from an empty build/ (tables, sizes, netlists, Magic layout, fix-up) | 59.1 s | 68.7 s |
| `make layouts` from an empty build/layout and build/gds (three cells in Magic, their placement checks and fix-ups) | 3.1 s | 3.1 s |
| `make sizes`, that is `tclsh bin/nicktrim size` on the committed targets (one pass to the fixed point, tables of six corners loaded) | 38.4 s | 38.4 s |
| `tclsh bin/nicktrim size` on a changed target (three passes: six_plates, rin_2k) | 73.1 s, 81.7 s | 73.1 s, 81.6 s |
| `tclsh tests/retarget.test` (both changed-target cases at once, each one `make`, `make update-sizes cells`, a second sizing and signoff's rebuilt, drc, lvs and pex) | 143.5 s | 337.7 s |
| `make test` on this machine at the commit that added the changed-target cases | 507.1 s | 985 s |
| `make verify-op` (predict, then ota_ac, loop and the window gain at three corners, and 40 OZE draws at tt) | 39.8 s | 76.2 s |
| one OZE draw at tt (a 10-draw run of `nicktrim verify` in 7.8 s) | 0.78 s | 0.77 s |
| one window-gain run of `nicktrim verify` | 0.76 s | 0.73 s |
| unit tests (`tclsh tests/all.tcl`, 784 cases) | 123.0 s | 128.3 s |
| `signoff run --only lock` | 0.7 s | 1.5 s |
| `signoff run --only rebuilt` | 0.5 s | 1.4 s |
| `signoff run --only drc` (KLayout deck on three cells) | 6.8 s | 16.3 s |
| `signoff run --only lvs` | 1.5 s | 3.3 s |
| `signoff run --only pex` | 1.4 s | 3.2 s |
| `signoff run --only spec` (extraction, then ota_ac, loop, reset and startup at six corners) | 46.0 s | 262.8 s |
| `signoff sim ... loop --corner tt` (one loop run, four AC sweeps) | 3.1 s | 3.6 s |
| `signoff sim ... reset --corner tt` (one 280 ns transient on the extracted integrator) | 27.8 s | 28.2 s |
| `signoff sim ... startup --corner tt` (an operating point and a 2 us transient on the extracted integrator) | 11.8 s | 12.4 s |
| `signoff run --only faults` (halved_cc, and pmos_reads_nmos_table through make verify-op) | 62.8 s | 139.8 s |
| one sample of the dac bench (128 codes and two half-LSB points as operating points), its deck from a sign-off run rerun alone with ngspice, at tt, slow and fast, three runs each with the machine's load near 5 | 1.3 to 2.0 s, 1.3 to 1.6 s, 2.0 to 2.5 s | 1.2 to 1.8 s, 1.2 to 1.5 s, 1.8 to 2.4 s |
| `tclsh bin/nicktrim size dac` (passives of six bar widths, two switch runs at six corners, the ladder model) | 4.6 s | 4.4 s |
| `signoff run signoff/subpath.toml -j 2 --only spec,faults` with the dac bench over 40 samples at tt, slow and fast, and the swapped_msb_weights fault over the same 120 samples | 580 s (spec 275 s, faults 304 s) | 917 s |
| `make test` on two cores | 424.7 s | 577.8 s |
| `.ci/run` on a clean clone, with apt-get | 342.3 s | 605.8 s |

The rows for the tables, `make`, lock, rebuilt and faults are from the commit that re-sized the first stage, the sizing rows from the one that sized to a fixed point, and `make verify-op` and the OZE draws from the one that added the OZE comparison (doc/integrator.md), the draws as one ngspice run of ten. In the last CI run the faults step took 99 s, because the pmos_reads_nmos_table fault runs `make verify-op` with its 40 OZE draws and the halved_cc fault now builds and extracts all three layouts.

The changed-target cases of tests/retarget.test run inside the unit tests. Each builds its copy from nothing, tables of six corners included, and the sizing of three passes is most of its time. They add about 340 CPU-seconds, near the plan's 6 CPU-minutes for them. The tables now cover the three crossings as well, which doubles their 22 CPU-seconds.

The plate-count rule of `nicktrim size` (doc/sizing.md) adds about 4 s a sizing pass. At the commit that adds it, `tclsh bin/nicktrim size` on the committed targets took 50.5 s, and 47.0 s with the rule's three entries taken out, both in one pass while other work shared the machine. With the count set to auto it takes three passes from the committed sizes, 94 s. Its suites add 49 s of unit tests (tests/injection.test 5.5 s, tests/injection_rule.test 43.5 s). The injection study (doc/studies/injection.md) runs outside CI.

The integrator's layout moved the reset and start-up benches from the schematic to the extracted cells, which made them three to five times slower. The spec step went from 65 to 263 CPU-seconds, most of it in the six reset transients. The own checks' cases (doc/verification.md) added 348 unit tests and 22 CPU-seconds, the OZE cases 40 more and 32 CPU-seconds, and the layout library's cases (tests/layout.test, tests/placement.test and tests/child.test) 5.8 s. The whole CI run takes about 10 CPU-minutes, and `make test` 7.1 minutes on two cores. The plan's figures for the steps still to come (sizing and layouts 3, verify 6, DRC, LVS and extraction of the other cells 8, benches 15, trim 30 and faults 12 CPU-minutes) stand until those steps exist.

The reset driver added about 45 s to `make sizes` (about 35 short transients of the driver, about 1.2 s each), 10 s to `nicktrim predict` (one transient at each of the six corners) and about 40 s to the unit tests (tests/driver.test, tests/driver_hand.test and tests/reset_skew.test). The reset bench through the driver on the extracted integrator took 60 s at tt against 28 s before, because the deck's tighter time step and the driver's nodes and edges add time points. `signoff run signoff/subpath.toml -j 2` took 275 s of wall time for the spec step. These are single timings from `time` and from signoff's own report, not yet measured on a clean clone on two cores.

The DAC's rows add 120 samples of its bench to the spec step, and the swapped_msb_weights fault runs the same 120 again. One sample takes 1.2 to 2.4 CPU-seconds, so the 120 take about 3 to 4 CPU-minutes a pass and twice that with the fault, against the plan's 6 for the bench and its share of the faults' 10. Before the bench shunted every node with a teraohm, each operating point at fast needed ngspice's gmin stepping and a sample there took 5.2 CPU-seconds. The DAC rows are judged on the schematic until the DAC is laid out.
