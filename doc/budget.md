# Time budget

The budget is kept in CPU-minutes for a two-core machine (architecture, Budget). These figures were measured on this 8-core machine at the commit that adds the table lookups at equal overdrive. Each step was timed with /usr/bin/time from an empty build/, and `make test` once more held to two cores by `taskset -c 0,1`. signoff runs DRC, LVS and extraction of the OTA's layout, then the ota_ac bench at three corners on the extracted netlist.

| step | wall time | CPU time |
| --- | --- | --- |
| `make bench-tables` (tables of three corners, 108 sweeps) | 8.0 s | 20.4 s |
| `make` from an empty build/ (tables, netlist, Magic layout, fix-up) | 8.1 s | 19.8 s |
| unit tests (`tclsh tests/all.tcl`, 113 cases, 16 ngspice runs) | 5.7 s | 5.7 s |
| `signoff run --only lock` | 0.6 s | 1.3 s |
| `signoff run --only rebuilt` | 0.6 s | 1.3 s |
| `signoff run --only drc` (KLayout deck on ota) | 5.8 s | 13.2 s |
| `signoff run --only lvs` | 1.4 s | 2.1 s |
| `signoff run --only pex` | 1.1 s | 1.9 s |
| `signoff run --only spec` (extraction, then ota_ac at three corners) | 2.0 s | 3.9 s |
| `make test` on two cores | 31.6 s | 44.6 s |
| `.ci/run` on a clean clone, with apt-get | 27.4 s | 54.1 s |

The tables take 0.34 CPU-minutes of their 4, and the whole run is under a CPU-minute. The signoff rows were timed at the OTA layout's landing and have not changed since. The plan's figures for the steps still to come (sizing and layouts 3, verify 6, DRC, LVS and extraction of the other four cells 8, benches 15, trim 30 and faults 12 CPU-minutes) stand until those steps exist.
