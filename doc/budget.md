# Time budget

The budget is kept in CPU-minutes for a two-core machine (architecture, Budget). These figures were measured on this 8-core machine at the commit that adds the OTA layout (the one after "Fix-up tests, and the OTA layout with its extracted figures in the design note"). Each step was timed with /usr/bin/time from an empty build/, and `make test` once more held to two cores by `taskset -c 0,1`. signoff runs DRC, LVS and extraction of the OTA's layout, then the ota_ac bench at three corners on the extracted netlist.

| step | wall time | CPU time |
| --- | --- | --- |
| `make` from an empty build/ (netlist, Magic layout, fix-up) | 0.9 s | 0.9 s |
| unit tests (`tclsh tests/all.tcl`, 48 cases, two ngspice runs) | 2.5 s | 2.5 s |
| `signoff run --only lock` | 0.6 s | 1.3 s |
| `signoff run --only rebuilt` | 0.6 s | 1.3 s |
| `signoff run --only drc` (KLayout deck on ota) | 5.8 s | 13.2 s |
| `signoff run --only lvs` | 1.4 s | 2.1 s |
| `signoff run --only pex` | 1.1 s | 1.9 s |
| `signoff run --only spec` (extraction, then ota_ac at three corners) | 2.0 s | 3.9 s |
| `make test` on two cores | 13.4 s | 18.8 s |
| `.ci/run` on a clean clone, with apt-get | 14.7 s | 29.3 s |

The whole run is well under a CPU-minute. The plan's figures for the steps still to come (tables 4, sizing and layouts 3, verify 6, DRC, LVS and extraction of the other four cells 8, benches 15, trim 30 and faults 12 CPU-minutes) stand until those steps exist.
