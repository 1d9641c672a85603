# Time budget

The budget is kept in CPU-minutes for a two-core machine (architecture, Budget). These figures were measured on this 8-core machine at the commit that adds the reset bench and the two crossing corners. Each step was timed with /usr/bin/time from an empty build/, and `make test` once more held to two cores by `taskset -c 0,1`. signoff runs DRC, LVS and extraction of the OTA's layout, then the ota_ac, loop and reset benches at five corners, and the halved_cc fault.

| step | wall time | CPU time |
| --- | --- | --- |
| `make bench-tables` (tables of three corners, 108 sweeps) | 8.0 s | 20.4 s |
| `make` from an empty build/ (tables, netlist, Magic layout, fix-up) | 8.1 s | 19.8 s |
| unit tests (`tclsh tests/all.tcl`, 180 cases) | 16.2 s | 16.2 s |
| `signoff run --only lock` | 0.6 s | 1.3 s |
| `signoff run --only rebuilt` | 0.6 s | 1.3 s |
| `signoff run --only drc` (KLayout deck on ota) | 5.8 s | 13.2 s |
| `signoff run --only lvs` | 1.4 s | 2.1 s |
| `signoff run --only pex` | 1.1 s | 1.9 s |
| `signoff run --only spec` (extraction, then ota_ac, loop and reset at five corners) | 13.1 s | 52.3 s |
| `signoff sim ... loop --corner tt` (one loop run, four AC sweeps) | 2.8 s | 3.5 s |
| `signoff sim ... reset --corner tt` (one 280 ns transient) | 8.2 s | 8.8 s |
| `signoff run --only faults` (halved_cc: patch, rebuild, loop at five corners) | 15.7 s | 54.3 s |
| `make test` on two cores | 64.5 s | 93.2 s |
| `.ci/run` on a clean clone, with apt-get | 56.6 s | 126.6 s |

The tables take 0.34 CPU-minutes of their 4. The two crossing corners, slow_bcs and fast_hot, cost 28 CPU-seconds in the spec step (52.3 s against 24.6 s with the three corners of the specification alone) and 20 CPU-seconds in the faults step (54.3 s against 35.5 s), so about 0.8 CPU-minutes together. The whole CI run takes about 2.1 CPU-minutes. The lock, rebuilt, DRC, LVS and extraction rows were timed at the OTA layout's landing and have not changed since. The plan's figures for the steps still to come (sizing and layouts 3, verify 6, DRC, LVS and extraction of the other four cells 8, benches 15, trim 30 and faults 12 CPU-minutes) stand until those steps exist.
