# Time budget

The budget is kept in CPU-minutes for a two-core machine (architecture, Budget). These figures were measured on this 8-core machine at the commit that re-sizes the first stage and adds the start-up bench and the corner slow_cold, on a fresh clone with the shared folder beside it. Each step was timed with /usr/bin/time, `make` from an empty build/, and `make test` once more held to two cores by `taskset -c 0,1`. signoff runs DRC, LVS and extraction of the OTA's layout, then the ota_ac, loop, reset and startup benches at six corners, and the halved_cc and pmos_reads_nmos_table faults.

| step | wall time | CPU time |
| --- | --- | --- |
| `make bench-tables` (tables of three corners, 126 sweeps) | 10.6 s | 22.2 s |
| `make` from an empty build/ (tables, sizes, netlists, Magic layout, fix-up) | 59.1 s | 68.7 s |
| `make sizes` (nicktrim size ota, then integrator) | 47.8 s | 47.8 s |
| `make verify-op` (predict, then ota_ac, loop and the window gain at three corners, and 40 OZE draws at tt) | 39.8 s | 76.2 s |
| one OZE draw at tt (a 10-draw run of `nicktrim verify` in 7.8 s) | 0.78 s | 0.77 s |
| one window-gain run of `nicktrim verify` | 0.76 s | 0.73 s |
| unit tests (`tclsh tests/all.tcl`, 778 cases) | 108.5 s | 112.9 s |
| the OTA's layout on the library (`make build/gds/ota.gds`: Magic, the placement check, the fix-up) | 1.6 s | 1.6 s |
| `signoff run --only lock` | 0.7 s | 1.5 s |
| `signoff run --only rebuilt` | 0.5 s | 1.4 s |
| `signoff run --only drc` (KLayout deck on ota) | 7.3 s | 16.6 s |
| `signoff run --only lvs` | 1.4 s | 2.2 s |
| `signoff run --only pex` | 1.5 s | 2.2 s |
| `signoff run --only spec` (extraction, then ota_ac, loop, reset and startup at six corners) | 10.8 s | 65.2 s |
| `signoff sim ... loop --corner tt` (one loop run, four AC sweeps) | 4.2 s | 4.9 s |
| `signoff sim ... reset --corner tt` (one 280 ns transient) | 8.2 s | 9.0 s |
| `signoff sim ... startup --corner tt` (an operating point and a 2 us transient) | 1.6 s | 2.4 s |
| `signoff sim ... startup --corner slow_cold` | 2.6 s | 3.3 s |
| `signoff run --only faults` (halved_cc, and pmos_reads_nmos_table through make verify-op) | 62.8 s | 139.8 s |
| `make test` on two cores | 256.8 s | 318.3 s |
| `.ci/run` on a clean clone, with apt-get | 282.1 s | 379.7 s |

Some rows were timed again, with `time`, after the first stage's re-sizing. `make verify-op` and the OZE draws were timed when the OZE comparison was added (doc/integrator.md), the draws as one ngspice run of ten. The unit tests, the OTA's layout and `.ci/run` were timed once the OTA was drawn on the layout library (doc/layout.md). The own checks' cases (doc/verification.md) added 348 unit tests and 22 CPU-seconds, most of it in the second simulations of the table quantities and the hand figures of predict. The OZE cases added 40 more and 32 CPU-seconds, and the layout library's cases 7 s (five small cells drawn in Magic, and the placement and child cases). The faults step now runs `make verify-op` with its 40 OZE draws for the pmos_reads_nmos_table fault, which took it from 56 s to 92 s in the last CI run. The other rows are from the earlier commit. The corner slow_cold costs 8.2 CPU-seconds in the spec step (63.8 s against 55.6 s of user time without it) and 32 CPU-seconds in the faults step (135.1 s against 103.0 s), so about 0.7 CPU-minutes together. The start-up bench runs in 2 to 3 CPU-seconds a corner. The sizing takes 20 CPU-seconds more than before, for the power-up rule's operating points and the larger tables, and the unit tests 30 more, for the sizing rules, the offset Monte Carlo and the start-up cases at slow_cold. The whole CI run takes about 5 CPU-minutes, and `make test` 4.3 minutes on two cores. The plan's figures for the steps still to come (sizing and layouts 3, verify 6, DRC, LVS and extraction of the other four cells 8, benches 15, trim 30 and faults 12 CPU-minutes) stand until those steps exist.
