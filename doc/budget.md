# Time budget

The budget is kept in CPU-minutes for a two-core machine (architecture, Budget). These figures were measured on this 8-core machine at the commit that adds nicktrim size, predict and verify, on a fresh clone. The DRC, LVS and extraction rows are from the OTA layout's landing. Each step was timed with /usr/bin/time from an empty build/, and `make test` once more held to two cores by `taskset -c 0,1`. signoff runs DRC, LVS and extraction of the OTA's layout, then the ota_ac, loop and reset benches at five corners, and the halved_cc fault.

| step | wall time | CPU time |
| --- | --- | --- |
| `make bench-tables` (tables of three corners, 108 sweeps) | 8.0 s | 20.4 s |
| `make` from an empty build/ (tables, sizes, netlists, Magic layout, fix-up) | 35.0 s | 44.9 s |
| `make sizes` (nicktrim size ota, then integrator) | 27.1 s | 27.1 s |
| `make verify-op` (predict, then ota_ac and loop at three corners) | 12.0 s | 14.1 s |
| unit tests (`tclsh tests/all.tcl`, 251 cases) | 33.7 s | 34.5 s |
| `signoff run --only lock` | 0.6 s | 1.3 s |
| `signoff run --only rebuilt` | 0.6 s | 1.3 s |
| `signoff run --only drc` (KLayout deck on ota) | 5.8 s | 13.2 s |
| `signoff run --only lvs` | 1.4 s | 2.1 s |
| `signoff run --only pex` | 1.1 s | 1.9 s |
| `signoff run --only spec` (extraction, then ota_ac, loop and reset at five corners) | 8.0 s | 37.6 s |
| `signoff sim ... loop --corner tt` (one loop run, four AC sweeps) | 2.8 s | 3.5 s |
| `signoff sim ... reset --corner tt` (one 280 ns transient) | 8.2 s | 8.8 s |
| `signoff run --only faults` (halved_cc, and pmos_reads_nmos_table through make verify-op) | 37.3 s | 84.2 s |
| `make test` on two cores | 151.8 s | 191.7 s |
| `.ci/run` on a clean clone, with apt-get | 115.8 s | 178.4 s |

The tables take 0.34 CPU-minutes of their 4. At the landing of the reset bench, the two crossing corners, slow_bcs and fast_hot, cost 28 CPU-seconds in the spec step (52.3 s against 24.6 s with the three corners of the specification alone) and 20 CPU-seconds in the faults step (54.3 s against 35.5 s), so about 0.8 CPU-minutes together. The sizing, the unit tests that run it again, verify and the new fault add about 2 CPU-minutes, and the whole CI run takes about 3 CPU-minutes, 2.5 minutes on two cores. The lock, rebuilt, DRC, LVS and extraction rows were timed at the OTA layout's landing and have not changed since. The plan's figures for the steps still to come (sizing and layouts 3, verify 6, DRC, LVS and extraction of the other four cells 8, benches 15, trim 30 and faults 12 CPU-minutes) stand until those steps exist.
